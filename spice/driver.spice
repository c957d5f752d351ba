.subckt driver ip in op on vb vcas vcc gnd
xcore ip in dp dn bp bn ep en tail cp cn op on vb vcas dgnd vf gnd tp tn vl driver_core

* L_B resonates the input pair with the input match
xlbp dp bp coil l=42p
xlbn dn bn coil l=42p
* shunt arm of the input match, and with the trap MIMs a notch at 40 GHz
xltp dp tp coil l=203p
xltn dn tn coil l=203p
* L_E: 6 mA x 18.8 ohm = 0.11 V linear input swing, and about 90 ohm input resistance for S11
xlep ep tj coil l=50p
xlen en tj coil l=50p
* tail coil degenerates the common mode only
xltail tj tail coil l=60p
* L_C resonates the collector with the interstage match
xlcp cp vl coil l=187p
xlcn cn vl coil l=187p
* estimated supply feed to this stage
xlfeed vcc vf coil l=30p
* estimated strap from dgnd to gnd
xstrap dgnd gnd coil l=15p

* wire load
cwip ip gnd 5f
cwin in gnd 5f
cwdp dp gnd 5f
cwdn dn gnd 5f
cwtp tp gnd 5f
cwtn tn gnd 5f
cwbp bp gnd 5f
cwbn bn gnd 5f
cwep ep gnd 5f
cwen en gnd 5f
cwcp cp gnd 5f
cwcn cn gnd 5f
cwop op gnd 5f
cwon on gnd 5f
.ends driver
