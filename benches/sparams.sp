* Hawtern four-port S-parameters, 1 to 120 GHz
.include $ROOT/spice/coil.spice
.include $ROOT/spice/driver.spice
.include $ROOT/spice/interstage.spice
.include $ROOT/spice/output.spice
.include $ROOT/spice/hawtern.spice
.include $ROOT/spice/controls.spice

* SUPPLY AND REFERENCE
vvcc vcc 0 {vdd}
iref 0 iref dc 0.5m
rref iref 0 1meg
cref iref 0 0.2p

* PORTS
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
v3 p3 0 dc 0 ac 1 portnum 3 z0 50
v4 p4 0 dc 0 ac 1 portnum 4 z0 50
xdut p1 p2 p3 p4 iref enable code0 code1 vcc 0 hawtern
xcontrols enable code0 code1 controls

.control
set num_threads=1
option method=gear
op
sp lin 120 1e9 120e9
set wr_singlescale
set wr_vecnames
wrdata sparams.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
rusage time
.endc
.end
