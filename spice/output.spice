.subckt output ip in op on vb vcas vcc gnd
xcore bp bn ep en tail cp cn op on vb vcas dgnd vf gnd vl dampp dampn output_core

* L_B resonates the input pair against the interstage match
xlbp ip bp coil l=80p
xlbn in bn coil l=80p
* L_E: 20 mA x 11.3 ohm = 0.23 V linear input swing, input near 50 ohm
xlep epw tj coil l=30p
xlen enw tj coil l=30p
* tail coil degenerates the common mode only
xltail tj tailw coil l=60p

* DRAWN TAIL PATH
* The extracted core carries no wiring resistance, so the metal and vias of ep, en, tail and gnd
* are estimated from the drawn geometry and added here. The ep rail is longer than the en rail.
rwep ep epw 0.19
rwen en enw 0.11
rwtail tailw tail 0.12

* L_C and the damping branch resonate the collector capacitance
xlcp cp vl coil l=740p
xlcn cn vl coil l=740p
* The damping coil returns through the core's R12 and R13, which load the tank near 19 GHz
* and barely at 60 GHz, so the low band does not rest on the coils' own loss.
xldp cp dampp coil l=740p
xldn cn dampn coil l=740p
* estimated supply feed to this stage
xlfeed vcc vf coil l=30p
* estimated strap from dgnd to gnd
xstrap dgnd gnd coil l=15p

* shunt arm of the step-down L-match, 50 ohm to 25 ohm with the 110 fF series MIM
xlshp op gnd coil l=130p
xlshn on gnd coil l=130p

.ends output
