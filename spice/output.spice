* Output cascode, L-match to 100 ohm differential
.subckt output ip in op on vb vcas vcc gnd
xcore bp bn ep en tail cp cn op on vb vcas dgnd vl gnd output_core

* coils
xlbp ip bp coil l=208p
xlbn in bn coil l=208p
xlep ep tj coil l=30p
xlen en tj coil l=30p
xltail tj tail coil l=60p
xlcp cp vl coil l=384p
xlcn cn vl coil l=384p
xlfeed vcc vl coil l=30p
xstrap dgnd gnd coil l=15p

* shunt arm of the L-match
xlshp op gnd coil l=150p
xlshn on gnd coil l=150p

* wire load
cwbp bp gnd 5f
cwbn bn gnd 5f
cwep ep gnd 5f
cwen en gnd 5f
cwcp cp gnd 5f
cwcn cn gnd 5f
cwop op gnd 5f
cwon on gnd 5f
.ends output
