* Hawtern stepped-power compression at 60 GHz
.include $ROOT/spice/coil.spice
.include $ROOT/spice/driver.spice
.include $ROOT/spice/interstage.spice
.include $ROOT/spice/output.spice
.include $ROOT/spice/hawtern.spice
.include $ROOT/spice/controls.spice

* SUPPLY AND REFERENCE
vvcc vcc 0 {vdd}
.param iref_dc=0.5m
iref 0 irefs dc {iref_dc}
rref irefs 0 1meg
cref irefs 0 0.2p
vrefmeter irefs iref 0

* STEPPED SOURCE, 50 OHM PER SIDE
* Steps of 12 carrier cycles, each starting on a zero crossing. The first, at -32 dBm, gives the
* small-signal gain and the idle stage currents. At code 3 the drive then jumps to -23 dBm, a dB under
* the earliest 1-dB point, and rises in 1 dB steps to -14 dBm, past the latest one. The 1-dB point
* comes earlier with fewer mirror legs on, so the jump and the last step lie 1 dB lower for each code
* below 3 (-26 to -17 dBm at code 0).
bpin pin 0 v = time < 12/60e9 ? -32 : {code - 27} + floor(time*60e9/12)
bsp sp 0 v = sqrt(8*100*pow(10, (v(pin) - 30)/10))/2*sin(2*3.14159265358979*60e9*time)
bsn sn 0 v = -sqrt(8*100*pow(10, (v(pin) - 30)/10))/2*sin(2*3.14159265358979*60e9*time)
rsp sp inp 50
rsn sn inn 50

* LOAD
rload outp outn 100
xdut inp inn outp outn iref enable code0 code1 vcc 0 hawtern
xcontrols enable code0 code1 controls

* KLU factors the dense coupling block of the extracted bias several times faster than the default solver.
.option klu

.control
set num_threads=1
* Trapezoidal integration, because gear read the Vce peak up to 33 mV high against a run with a
* quarter of the time step and a tenth of reltol.
option method=trap

* DEVICE CURRENTS
* A save list replaces the default of every node, so it starts with all. [ic] is the static collector
* current (no junction charge), the quantity behind the kit's stated range, and counts every copy of m.
save all
+ @q.xdut.xdriver.xcore.xq1.qnpn13g2[ic]
+ @q.xdut.xdriver.xcore.xq2.qnpn13g2[ic]
+ @q.xdut.xdriver.xcore.xq3.qnpn13g2[ic]
+ @q.xdut.xdriver.xcore.xq4.qnpn13g2[ic]
+ @q.xdut.xinterstage.xcore.xq1.qnpn13g2[ic]
+ @q.xdut.xinterstage.xcore.xq2.qnpn13g2[ic]
+ @q.xdut.xinterstage.xcore.xq3.qnpn13g2[ic]
+ @q.xdut.xinterstage.xcore.xq4.qnpn13g2[ic]
+ @q.xdut.xoutput.xcore.xq1.qnpn13g2[ic]
+ @q.xdut.xoutput.xcore.xq2.qnpn13g2[ic]
+ @q.xdut.xoutput.xcore.xq3.qnpn13g2[ic]
+ @q.xdut.xoutput.xcore.xq4.qnpn13g2[ic]
+ @q.xdut.xbias.xqrefcas.qnpn13g2[ic]
+ @q.xdut.xbias.xqref.qnpn13g2[ic]
+ @q.xdut.xbias.xqfollow.qnpn13g2[ic]
+ @q.xdut.xbias.xqvcas1.qnpn13g2[ic]
+ @q.xdut.xbias.xqsink1.qnpn13g2[ic]
+ @q.xdut.xbias.xqpull1.qnpn13g2[ic]
+ @q.xdut.xbias.xqvcas2.qnpn13g2[ic]
+ @q.xdut.xbias.xqsink2.qnpn13g2[ic]
+ @q.xdut.xbias.xqpull2.qnpn13g2[ic]
+ @q.xdut.xbias.xqvcas3.qnpn13g2[ic]
+ @q.xdut.xbias.xqsink3.qnpn13g2[ic]
+ @q.xdut.xbias.xqpull3.qnpn13g2[ic]
+ @q.xdut.xbias.xqdiode.qnpn13g2[ic]
+ @q.xdut.xbias.xqsense.qnpn13g2[ic]
+ @q.xdut.xbias.xqsenseref.qnpn13g2[ic]
+ @q.xdut.xbias.xqclamp.qnpn13g2[ic]
+ @q.xdut.xbias.xqclamptop.qnpn13g2[ic]
+ @q.xdut.xbias.xqclamptop2.qnpn13g2[ic]
+ @q.xdut.xbias.xqclampdiode.qnpn13g2[ic]
+ @q.xdut.xbias.xqfollowcas.qnpn13g2[ic]
+ @q.xdut.xbias.xqfollowpull.qnpn13g2[ic]
+ @q.xdut.xbias.xqhold.qnpn13g2[ic]
+ @q.xdut.xbias.xqin.qnpn13g2[ic]
+ @q.xdut.xbias.xqleg0.qnpn13g2[ic]
+ @q.xdut.xbias.xqleg1.qnpn13g2[ic]
+ @q.xdut.xbias.xqleg2.qnpn13g2[ic]
+ @q.xdut.xbias.xqleg3.qnpn13g2[ic]
+ @q.xdut.xbias.xqlegcas.qnpn13g2[ic]

tran 0.5p 2.2n 0 1p

let pin_dbm = v(pin)
let vout = v(outp) - v(outn)
let pdc = -v(vcc)*i(vvcc) + v(iref)*i(vrefmeter)
let istage_driver = l.xdut.xdriver.xlfeed.l1#branch
let istage_interstage = l.xdut.xinterstage.xlfeed.l1#branch
let istage_output = l.xdut.xoutput.xlfeed.l1#branch

* EVERY HBT
let vce_driver_lower_p = v(xdut.xdriver.xcore.xp) - v(xdut.xdriver.ep)
let vce_driver_lower_n = v(xdut.xdriver.xcore.xn) - v(xdut.xdriver.en)
let vce_driver_cascode_p = v(xdut.xdriver.cp) - v(xdut.xdriver.xcore.xp)
let vce_driver_cascode_n = v(xdut.xdriver.cn) - v(xdut.xdriver.xcore.xn)
let vce_interstage_lower_p = v(xdut.xinterstage.xcore.xp) - v(xdut.xinterstage.ep)
let vce_interstage_lower_n = v(xdut.xinterstage.xcore.xn) - v(xdut.xinterstage.en)
let vce_interstage_cascode_p = v(xdut.xinterstage.cp) - v(xdut.xinterstage.xcore.xp)
let vce_interstage_cascode_n = v(xdut.xinterstage.cn) - v(xdut.xinterstage.xcore.xn)
let vce_output_lower_p = v(xdut.xoutput.xcore.xp) - v(xdut.xoutput.ep)
let vce_output_lower_n = v(xdut.xoutput.xcore.xn) - v(xdut.xoutput.en)
let vce_output_cascode_p = v(xdut.xoutput.cp) - v(xdut.xoutput.xcore.xp)
let vce_output_cascode_n = v(xdut.xoutput.cn) - v(xdut.xoutput.xcore.xn)
let vce_bias_reference_cascode = v(xdut.xbias.reference) - v(xdut.xbias.refcol)
let vce_bias_reference = v(xdut.xbias.refcol) - v(xdut.xbias.refemit)
let vce_bias_follower = v(xdut.xbias.followcol) - v(xdut.vb3)
let vce_bias_vcas1_cascode = v(xdut.vcas1) - v(xdut.xbias.casemit1)
let vce_bias_vcas1_sink = v(xdut.xbias.casemit1) - v(xdut.xbias.sinkemit1)
let vce_bias_vcas1_pull = v(xdut.xbias.casemit1) - v(xdut.xbias.pulltail1)
let vce_bias_vcas2_cascode = v(xdut.vcas2) - v(xdut.xbias.casemit2)
let vce_bias_vcas2_sink = v(xdut.xbias.casemit2) - v(xdut.xbias.sinkemit2)
let vce_bias_vcas2_pull = v(xdut.xbias.casemit2) - v(xdut.xbias.pulltail2)
let vce_bias_vcas3_cascode = v(xdut.vcas3) - v(xdut.xbias.casemit3)
let vce_bias_vcas3_sink = v(xdut.xbias.casemit3) - v(xdut.xbias.sinkemit3)
let vce_bias_vcas3_pull = v(xdut.xbias.casemit3) - v(xdut.xbias.pulltail3)
let vce_bias_diode = v(xdut.xbias.diode) - v(xdut.gndi)
let vce_bias_sense = v(xdut.xbias.pullbias) - v(xdut.gndi)
let vce_bias_sense_reference = v(xdut.xbias.sensebase) - v(xdut.gndi)
let vce_bias_clamp = v(xdut.xbias.clampcol) - v(xdut.xbias.pullbias)
let vce_bias_clamp_top = v(xdut.vcci) - v(xdut.xbias.clamptop)
let vce_bias_clamp_top2 = v(xdut.xbias.clamptop) - v(xdut.xbias.clampcol)
let vce_bias_clamp_diode = v(xdut.xbias.clampdiode) - v(xdut.gndi)
let vce_bias_follower_cascode = v(xdut.xbias.followcol) - v(xdut.xbias.followpull)
let vce_bias_follower_pull = v(xdut.xbias.followpull) - v(xdut.xbias.pulltail)
let vce_bias_hold = v(xdut.vb3) - v(xdut.gndi)
let vce_bias_input = v(iref) - v(xdut.xbias.inemit)
let vce_bias_leg0 = v(xdut.xbias.legsum) - v(xdut.xbias.leg0emit)
let vce_bias_leg1 = v(xdut.xbias.legsum) - v(xdut.xbias.leg1emit)
let vce_bias_leg2 = v(xdut.xbias.legsum) - v(xdut.xbias.leg2emit)
let vce_bias_leg3 = v(xdut.xbias.legsum) - v(xdut.xbias.leg3emit)
let vce_bias_leg_cascode = v(xdut.xbias.mirror) - v(xdut.xbias.legsum)

* COLLECTOR CURRENT PER EMITTER
* The output pair is Nx = 5 with m = 2 in the schematic and one nx = 10 device in the extraction, 10 emitters either way.
let ic_driver_lower_p = @q.xdut.xdriver.xcore.xq1.qnpn13g2[ic]/3
let ic_driver_lower_n = @q.xdut.xdriver.xcore.xq2.qnpn13g2[ic]/3
let ic_driver_cascode_p = @q.xdut.xdriver.xcore.xq3.qnpn13g2[ic]/3
let ic_driver_cascode_n = @q.xdut.xdriver.xcore.xq4.qnpn13g2[ic]/3
let ic_interstage_lower_p = @q.xdut.xinterstage.xcore.xq1.qnpn13g2[ic]/6
let ic_interstage_lower_n = @q.xdut.xinterstage.xcore.xq2.qnpn13g2[ic]/6
let ic_interstage_cascode_p = @q.xdut.xinterstage.xcore.xq3.qnpn13g2[ic]/6
let ic_interstage_cascode_n = @q.xdut.xinterstage.xcore.xq4.qnpn13g2[ic]/6
let ic_output_lower_p = @q.xdut.xoutput.xcore.xq1.qnpn13g2[ic]/10
let ic_output_lower_n = @q.xdut.xoutput.xcore.xq2.qnpn13g2[ic]/10
let ic_output_cascode_p = @q.xdut.xoutput.xcore.xq3.qnpn13g2[ic]/10
let ic_output_cascode_n = @q.xdut.xoutput.xcore.xq4.qnpn13g2[ic]/10
let ic_bias_reference_cascode = @q.xdut.xbias.xqrefcas.qnpn13g2[ic]/1
let ic_bias_reference = @q.xdut.xbias.xqref.qnpn13g2[ic]/1
let ic_bias_follower = @q.xdut.xbias.xqfollow.qnpn13g2[ic]/8
let ic_bias_vcas1_cascode = @q.xdut.xbias.xqvcas1.qnpn13g2[ic]/1
let ic_bias_vcas1_sink = @q.xdut.xbias.xqsink1.qnpn13g2[ic]/1
let ic_bias_vcas1_pull = @q.xdut.xbias.xqpull1.qnpn13g2[ic]/4
let ic_bias_vcas2_cascode = @q.xdut.xbias.xqvcas2.qnpn13g2[ic]/2
let ic_bias_vcas2_sink = @q.xdut.xbias.xqsink2.qnpn13g2[ic]/2
let ic_bias_vcas2_pull = @q.xdut.xbias.xqpull2.qnpn13g2[ic]/6
let ic_bias_vcas3_cascode = @q.xdut.xbias.xqvcas3.qnpn13g2[ic]/3
let ic_bias_vcas3_sink = @q.xdut.xbias.xqsink3.qnpn13g2[ic]/4
let ic_bias_vcas3_pull = @q.xdut.xbias.xqpull3.qnpn13g2[ic]/9
let ic_bias_diode = @q.xdut.xbias.xqdiode.qnpn13g2[ic]/1
let ic_bias_sense = @q.xdut.xbias.xqsense.qnpn13g2[ic]/5
let ic_bias_sense_reference = @q.xdut.xbias.xqsenseref.qnpn13g2[ic]/1
let ic_bias_clamp = @q.xdut.xbias.xqclamp.qnpn13g2[ic]/1
let ic_bias_clamp_top = @q.xdut.xbias.xqclamptop.qnpn13g2[ic]/1
let ic_bias_clamp_top2 = @q.xdut.xbias.xqclamptop2.qnpn13g2[ic]/1
let ic_bias_clamp_diode = @q.xdut.xbias.xqclampdiode.qnpn13g2[ic]/1
let ic_bias_follower_cascode = @q.xdut.xbias.xqfollowcas.qnpn13g2[ic]/1
let ic_bias_follower_pull = @q.xdut.xbias.xqfollowpull.qnpn13g2[ic]/10
let ic_bias_hold = @q.xdut.xbias.xqhold.qnpn13g2[ic]/2
let ic_bias_input = @q.xdut.xbias.xqin.qnpn13g2[ic]/4
let ic_bias_leg0 = @q.xdut.xbias.xqleg0.qnpn13g2[ic]/2
let ic_bias_leg1 = @q.xdut.xbias.xqleg1.qnpn13g2[ic]/1
let ic_bias_leg2 = @q.xdut.xbias.xqleg2.qnpn13g2[ic]/1
let ic_bias_leg3 = @q.xdut.xbias.xqleg3.qnpn13g2[ic]/1
let ic_bias_leg_cascode = @q.xdut.xbias.xqlegcas.qnpn13g2[ic]/4

set wr_singlescale
set wr_vecnames
wrdata compression.dat pin_dbm vout pdc istage_driver istage_interstage istage_output vce_driver_lower_p vce_driver_lower_n vce_driver_cascode_p vce_driver_cascode_n vce_interstage_lower_p vce_interstage_lower_n vce_interstage_cascode_p vce_interstage_cascode_n vce_output_lower_p vce_output_lower_n vce_output_cascode_p vce_output_cascode_n vce_bias_reference_cascode vce_bias_reference vce_bias_follower vce_bias_vcas1_cascode vce_bias_vcas1_sink vce_bias_vcas1_pull vce_bias_vcas2_cascode vce_bias_vcas2_sink vce_bias_vcas2_pull vce_bias_vcas3_cascode vce_bias_vcas3_sink vce_bias_vcas3_pull vce_bias_diode vce_bias_sense vce_bias_sense_reference vce_bias_clamp vce_bias_clamp_top vce_bias_clamp_top2 vce_bias_clamp_diode vce_bias_follower_cascode vce_bias_follower_pull vce_bias_hold vce_bias_input vce_bias_leg0 vce_bias_leg1 vce_bias_leg2 vce_bias_leg3 vce_bias_leg_cascode ic_driver_lower_p ic_driver_lower_n ic_driver_cascode_p ic_driver_cascode_n ic_interstage_lower_p ic_interstage_lower_n ic_interstage_cascode_p ic_interstage_cascode_n ic_output_lower_p ic_output_lower_n ic_output_cascode_p ic_output_cascode_n ic_bias_reference_cascode ic_bias_reference ic_bias_follower ic_bias_vcas1_cascode ic_bias_vcas1_sink ic_bias_vcas1_pull ic_bias_vcas2_cascode ic_bias_vcas2_sink ic_bias_vcas2_pull ic_bias_vcas3_cascode ic_bias_vcas3_sink ic_bias_vcas3_pull ic_bias_diode ic_bias_sense ic_bias_sense_reference ic_bias_clamp ic_bias_clamp_top ic_bias_clamp_top2 ic_bias_clamp_diode ic_bias_follower_cascode ic_bias_follower_pull ic_bias_hold ic_bias_input ic_bias_leg0 ic_bias_leg1 ic_bias_leg2 ic_bias_leg3 ic_bias_leg_cascode
rusage time
.endc
.end
