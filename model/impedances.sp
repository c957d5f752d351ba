* Hawtern stage impedances at 60 GHz, small signal
.include $ROOT/spice/coil.spice
.include $ROOT/spice/driver.spice
.include $ROOT/spice/interstage.spice
.include $ROOT/spice/output.spice
.include $ROOT/spice/controls.spice

* Each measurement has its own copy of the stages and of the bias, so that every port sees the
* chain's own source or load. A 1 A differential probe makes the port voltage read in ohms, and
* a 1 Mohm leak gives each port behind a coupling MIM its DC level.
vvcc vcc 0 {vdd}

* DRIVER OUTPUT, FROM 50 OHM PER SIDE
iref1 0 iref1 dc 0.5m
rref1 iref1 0 1meg
cref1 iref1 0 0.2p
xbias1 iref1 enable1 code0_1 code1_1 b11 b12 b13 c11 c12 c13 vcc 0 bias
xcontrols1 enable1 code0_1 code1_1 controls
rs1p in1p 0 50
rs1n in1n 0 50
xdriver1 in1p in1n x1p x1n b11 c11 vcc 0 driver
rleak1p x1p 0 1meg
rleak1n x1n 0 1meg
iprobe1p 0 x1p dc 0 ac 1
iprobe1n 0 x1n dc 0 ac -1

* INTERSTAGE OUTPUT, FROM THE DRIVER
iref2 0 iref2 dc 0.5m
rref2 iref2 0 1meg
cref2 iref2 0 0.2p
xbias2 iref2 enable2 code0_2 code1_2 b21 b22 b23 c21 c22 c23 vcc 0 bias
xcontrols2 enable2 code0_2 code1_2 controls
rs2p in2p 0 50
rs2n in2n 0 50
xdriver2 in2p in2n m2p m2n b21 c21 vcc 0 driver
xinterstage2 m2p m2n x2p x2n b22 c22 vcc 0 interstage
rleak2p x2p 0 1meg
rleak2n x2n 0 1meg
iprobe2p 0 x2p dc 0 ac 1
iprobe2n 0 x2n dc 0 ac -1

* INTERSTAGE INPUT, INTO THE OUTPUT STAGE AND 100 OHM
iref3 0 iref3 dc 0.5m
rref3 iref3 0 1meg
cref3 iref3 0 0.2p
xbias3 iref3 enable3 code0_3 code1_3 b31 b32 b33 c31 c32 c33 vcc 0 bias
xcontrols3 enable3 code0_3 code1_3 controls
xinterstage3 x3p x3n m3p m3n b32 c32 vcc 0 interstage
xoutput3 m3p m3n o3p o3n b33 c33 vcc 0 output
rload3 o3p o3n 100
iprobe3p 0 x3p dc 0 ac 1
iprobe3n 0 x3n dc 0 ac -1

* OUTPUT STAGE INPUT, INTO 100 OHM
iref4 0 iref4 dc 0.5m
rref4 iref4 0 1meg
cref4 iref4 0 0.2p
xbias4 iref4 enable4 code0_4 code1_4 b41 b42 b43 c41 c42 c43 vcc 0 bias
xcontrols4 enable4 code0_4 code1_4 controls
xoutput4 x4p x4n o4p o4n b43 c43 vcc 0 output
rload4 o4p o4n 100
iprobe4p 0 x4p dc 0 ac 1
iprobe4n 0 x4n dc 0 ac -1

.option klu

.control
set num_threads=1
ac lin 1 60e9 60e9
let zout_driver = (v(x1p) - v(x1n))/2
let zout_interstage = (v(x2p) - v(x2n))/2
let zin_interstage = (v(x3p) - v(x3n))/2
let zin_output = (v(x4p) - v(x4n))/2
let zout_driver_re = real(zout_driver)
let zout_driver_im = imag(zout_driver)
let zout_interstage_re = real(zout_interstage)
let zout_interstage_im = imag(zout_interstage)
let zin_interstage_re = real(zin_interstage)
let zin_interstage_im = imag(zin_interstage)
let zin_output_re = real(zin_output)
let zin_output_im = imag(zin_output)
print zout_driver_re zout_driver_im zout_interstage_re zout_interstage_im
print zin_interstage_re zin_interstage_im zin_output_re zin_output_im
rusage time
.endc
.end
