.subckt interstage ip in op on vb vcas vcc gnd
xcore bp bn ep en tail cp cn op on vb vcas dgnd vf gnd vl dampp dampn interstage_core

* L_B resonates the input pair against the driver match
xlbp ip bp coil l=42p
xlbn in bn coil l=42p
* L_E: 12 mA x 22.6 ohm = 0.27 V linear input swing, input near 100 ohm
xlep ep tj coil l=60p
xlen en tj coil l=60p
* tail coil degenerates the common mode only
xltail tj tail coil l=60p
* L_C and the damping branch resonate the collector with the output-stage match
xlcp cp vl coil l=700p
xlcn cn vl coil l=700p
* The damping coil returns through the core's R12 and R13, which load the tank near 19 GHz
* and barely at 60 GHz, so the low band does not rest on the coils' own loss.
xldp cp dampp coil l=700p
xldn cn dampn coil l=700p
* estimated supply feed to this stage
xlfeed vcc vf coil l=30p
* estimated strap from dgnd to gnd
xstrap dgnd gnd coil l=15p

* wire load
cwbp bp gnd 5f
cwbn bn gnd 5f
cwep ep gnd 5f
cwen en gnd 5f
cwcp cp gnd 5f
cwcn cn gnd 5f
cwop op gnd 5f
cwon on gnd 5f
.ends interstage
