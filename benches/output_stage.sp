* Hawtern output stage alone, stepped-power compression at 60 GHz
.include $ROOT/spice/coil.spice
.include $ROOT/spice/output.spice
.include $ROOT/build/netlist/bias.spice
.include $ROOT/spice/controls.spice

* SUPPLY AND BIAS
vvcc vcc 0 {vdd}
iref 0 irefs dc 0.5m
rref irefs 0 1meg
cref irefs 0 0.2p
vrefmeter irefs iref 0
xbias iref enable code0 code1 vb1 vb2 vb3 vcas1 vcas2 vcas3 vcc 0 bias
xcontrols enable code0 code1 controls

* STEPPED SOURCE, 50 OHM PER SIDE
* 1 dB steps of 24 carrier cycles from -14 dBm, each starting on a zero crossing
bpin pin 0 v = -14 + floor(time*60e9/24)
bsp sp 0 v = sqrt(8*100*pow(10, (v(pin) - 30)/10))/2*sin(2*3.14159265358979*60e9*time)
bsn sn 0 v = -sqrt(8*100*pow(10, (v(pin) - 30)/10))/2*sin(2*3.14159265358979*60e9*time)
rsp sp sourcep 50
rsn sn sourcen 50

* The output level has no DC block, so the source reaches it through MIMs of the interstage coupling value.
xcblockp sourcep inp cap_cmim w=17.67e-6 l=17.67e-6
xcblockn sourcen inn cap_cmim w=17.67e-6 l=17.67e-6

* LOAD
rload outp outn 100
xdut inp inn outp outn vb3 vcas3 vcc 0 output

.control
set num_threads=1
option method=trap
* A save list replaces the default of every node, so it starts with all.
save all
save @q.xdut.xcore.xq1.qnpn13g2[ic] @q.xdut.xcore.xq2.qnpn13g2[ic] @q.xdut.xcore.xq3.qnpn13g2[ic] @q.xdut.xcore.xq4.qnpn13g2[ic]
tran 0.5p 9.6n 0 1p

let pin_dbm = v(pin)
let vout = v(outp) - v(outn)
let pdc = -v(vcc)*i(vvcc) + v(iref)*i(vrefmeter)
let istage_output = l.xdut.xlfeed.l1#branch
let vce_output_lower_p = v(xdut.xcore.xp) - v(xdut.ep)
let vce_output_lower_n = v(xdut.xcore.xn) - v(xdut.en)
let vce_output_cascode_p = v(xdut.cp) - v(xdut.xcore.xp)
let vce_output_cascode_n = v(xdut.cn) - v(xdut.xcore.xn)
let ic_output_lower_p = @q.xdut.xcore.xq1.qnpn13g2[ic]/10
let ic_output_lower_n = @q.xdut.xcore.xq2.qnpn13g2[ic]/10
let ic_output_cascode_p = @q.xdut.xcore.xq3.qnpn13g2[ic]/10
let ic_output_cascode_n = @q.xdut.xcore.xq4.qnpn13g2[ic]/10

set wr_singlescale
set wr_vecnames
wrdata compression.dat pin_dbm vout pdc istage_output vce_output_lower_p vce_output_lower_n vce_output_cascode_p vce_output_cascode_n ic_output_lower_p ic_output_lower_n ic_output_cascode_p ic_output_cascode_n
rusage time
.endc
.end
