* Hawtern DC levels at the ports after power-up
.include $ROOT/spice/coil.spice
.include $ROOT/spice/driver.spice
.include $ROOT/spice/interstage.spice
.include $ROOT/spice/output.spice
.include $ROOT/spice/hawtern.spice
.include $ROOT/spice/controls.spice

* SUPPLY AND REFERENCE
vvcc vcc 0 dc 0 pwl(0 0 100n {vdd})
iref 0 irefs dc 0 pwl(0 0 1n 0 101n 0.5m)
rref irefs 0 1meg
cref irefs 0 0.2p
vrefmeter irefs iref 0

* PORTS, 50 OHM PER SIDE
rsp inp 0 50
rsn inn 0 50
rlp outp 0 50
rln outn 0 50
xdut inp inn outp outn iref enable code0 code1 vcc 0 hawtern
xcontrols enable code0 code1 controls

.option klu

.control
set num_threads=1
option method=gear

* The operating point is read at the end of a power-up transient, because the HBT self-heating
* stalls a plain .op at zero current.
tran 1n 600n 0 2n uic
let vcc_current_ma = -1e3*i(vvcc)
meas tran vcc_ma avg vcc_current_ma from=500n to=600n
meas tran iref_v avg v(iref) from=500n to=600n
meas tran inp_v avg v(inp) from=500n to=600n
meas tran outp_v avg v(outp) from=500n to=600n
meas tran vb1_v avg v(xdut.vb1) from=500n to=600n
meas tran vb2_v avg v(xdut.vb2) from=500n to=600n
meas tran vb3_v avg v(xdut.vb3) from=500n to=600n
meas tran vcas1_v avg v(xdut.vcas1) from=500n to=600n
meas tran vcas2_v avg v(xdut.vcas2) from=500n to=600n
meas tran vcas3_v avg v(xdut.vcas3) from=500n to=600n
rusage time
.endc
.end
