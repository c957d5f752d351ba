* Hawtern bias reference loop broken at the follower's emitter, Tian's two injections
* benches/bias_loop.py puts the model header and its broken copy of the extracted bias after this
* title. There the follower's emitter sits on bias_loop_e and vb3 reaches bias_loop_b through 0 V.
.include $ROOT/spice/coil.spice
.include $ROOT/spice/driver.spice
.include $ROOT/spice/interstage.spice
.include $ROOT/spice/output.spice
.include $ROOT/spice/hawtern.spice
.include $ROOT/spice/controls.spice
.include $ROOT/build/netlist/driver_core.spice
.include $ROOT/build/netlist/interstage_core.spice
.include $ROOT/build/netlist/output_core.spice

* SUPPLY AND REFERENCE
vvcc vcc 0 dc {vdd}
iref 0 iref dc 0.5m
rref iref 0 1meg
cref iref 0 0.2p

* PORTS, 50 OHM PER SIDE, 100 OHM LOAD
rsp inp 0 50
rsn inn 0 50
rload outp outn 100
xdut inp inn outp outn iref enable code0 code1 vcc 0 hawtern
xcontrols enable code0 code1 controls

* INJECTIONS AT THE BREAK
* The series source drives the follower's emitter side from the vb3 side; the shunt source
* feeds the vb3 side. The first run drives the series source, the second the shunt source.
vinj bias_loop_b bias_loop_e dc 0 ac 1
iinj 0 bias_loop_b dc 0 ac 0

* KLU factors the dense coupling block of the extracted bias several times faster than the default solver.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(iref) v(bias_loop_e) v(bias_loop_b) i(vinj)

* OPERATING POINT
op
let iref_v = v(iref)
let vb3_v = v(bias_loop_b)
let follower_ma = -1000*i(vinj)
print iref_v vb3_v follower_ma

* SERIES VOLTAGE INJECTION
ac dec 40 1e3 100e9
let vp = v(bias_loop_e)
let vq = v(bias_loop_b)
let ip = i(vinj)
wrdata voltage.dat vp vq ip

* SHUNT CURRENT INJECTION
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1e3 100e9
let vp = v(bias_loop_e)
let vq = v(bias_loop_b)
let ip = i(vinj)
wrdata current.dat vp vq ip
rusage time
.endc
.end
