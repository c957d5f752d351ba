* Interstage cascode with its coils
.subckt interstage ip in op on vb vcas vcc gnd
xcore bp bn ep en tail cp cn op on vb vcas dgnd vl gnd interstage_core

* coils
xlbp ip bp coil l=53p
xlbn in bn coil l=53p
xlep ep tj coil l=60p
xlen en tj coil l=60p
xltail tj tail coil l=60p
xlcp cp vl coil l=345p
xlcn cn vl coil l=345p
xlfeed vcc vl coil l=30p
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
