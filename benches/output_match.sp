* Hawtern output level, load seen at the output collectors
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include ../netlist/output_core.spice
.include ../netlist/bias.spice
.include ../../spice/coil.spice
.include ../../spice/output.spice
.include ../../spice/controls.spice
.param vdd=2.5

* SUPPLY AND REFERENCE
vvcc vcc 0 {vdd}
iref 0 iref dc 0.5m
rref iref 0 1meg
cref iref 0 0.2p
xbias iref enable code0 code1 vb1 vb2 vb3 vcas1 vcas2 vcas3 vcc 0 bias
xcontrols enable code0 code1 controls

* INPUT AND LOAD, 50 OHM PER SIDE
* the large capacitors stand for the interstage coupling MIMs and keep vb3 off the terminations
cip ip tip 10p
cin in tin 10p
rip tip 0 50
rin tin 0 50
rlp outp 0 50
rln outn 0 50
xoutput ip in outp outn vb3 vcas3 vcc 0 output

* PORTS AT THE COLLECTORS
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
ccp p1 xoutput.cp 10p
ccn p2 xoutput.cn 10p

.control
set num_threads=1
option method=gear
op
sp lin 120 1e9 120e9
let zside = (Z_1_1 - Z_1_2 - Z_2_1 + Z_2_2)/2
* point 59 of the 1 GHz grid is 60 GHz
let f60 = real(frequency[59])
let r_collector_ohm = real(zside[59])
let x_collector_ohm = imag(zside[59])
print f60 r_collector_ohm x_collector_ohm
.endc
.end
