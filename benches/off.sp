* Hawtern off state: supply power and settled Vce with enable low or iref absent
.include $ROOT/spice/coil.spice
.include $ROOT/spice/driver.spice
.include $ROOT/spice/interstage.spice
.include $ROOT/spice/output.spice
.include $ROOT/spice/hawtern.spice
.param on=1 iref_dc=0.5m enable_level=0

* SUPPLY AND REFERENCE
* iref is on=1 or absent
vvcc vcc 0 dc {vdd}
iref 0 irefs dc {iref_dc*on}
rref irefs 0 1meg
cref irefs 0 0.2p
vrefmeter irefs iref 0

* MODE INPUTS, 1.2 V THROUGH 1 KOHM
* enable is held at enable_level and the code is 3
venable enablein 0 dc {enable_level}
renable enablein enable 1k
vcode code 0 dc 1.2
rcode0 code code0 1k
rcode1 code code1 1k

* PORTS, 50 OHM PER SIDE
rsp inp 0 50
rsn inn 0 50
rlp outp 0 50
rln outn 0 50
xdut inp inn outp outn iref enable code0 code1 vcc 0 hawtern

* KLU factors the dense coupling block of the extracted bias several times faster than the default solver.
.option klu

.control
set num_threads=1
option method=gear

* OFF-STATE POWER AT THE CORNER
* enable low with iref present, read from the operating point that the settled rows confirm
op
let pdc_off = 1e3*(-v(vcc)*i(vvcc) + v(iref)*i(vrefmeter))
set pdc_off_mw = $&pdc_off
echo "off state at the corner: $pdc_off_mw mW"

* OFF STATE AT 2.625 V, BOTH TEMPERATURE ENDS
* Each case is an operating point, confirmed by 10 us of transient that starts from it, because a
* node left between two off HBTs would settle only through leakage. The largest change of the
* worst Vce between the two is printed. Case 1 has enable low with iref present, case 2 iref absent
* with enable high.
set vce_off_max = 0
set vce_off_drift = 0
alterparam vdd=2.625
foreach temperature -20 85
  foreach case 1 2
    if $case = 1
      alterparam enable_level=0
      alterparam on=1
    end
    if $case = 2
      alterparam enable_level=1.2
      alterparam on=0
    end
    rusage time
    reset
    option temp=$temperature
    op
    set worst = 0
    foreach node driver interstage output
      let vce_lower_p = vecmax(v(xdut.x{$node}.xcore.xp) - v(xdut.x{$node}.ep))
      let vce_lower_n = vecmax(v(xdut.x{$node}.xcore.xn) - v(xdut.x{$node}.en))
      let vce_cascode_p = vecmax(v(xdut.x{$node}.cp) - v(xdut.x{$node}.xcore.xp))
      let vce_cascode_n = vecmax(v(xdut.x{$node}.cn) - v(xdut.x{$node}.xcore.xn))
      let stage_max = max(max(vce_lower_p, vce_lower_n), max(vce_cascode_p, vce_cascode_n))
      if stage_max > $worst
        set worst = $&stage_max
      end
    end
    let vce = vecmax(v(xdut.xbias.reference) - v(xdut.xbias.refcol))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.refcol) - v(xdut.xbias.refemit))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.followcol) - v(xdut.vb3))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.vcas1) - v(xdut.xbias.casemit1))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.casemit1) - v(xdut.xbias.sinkemit1))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.casemit1) - v(xdut.xbias.pulltail1))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.vcas2) - v(xdut.xbias.casemit2))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.casemit2) - v(xdut.xbias.sinkemit2))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.casemit2) - v(xdut.xbias.pulltail2))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.vcas3) - v(xdut.xbias.casemit3))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.casemit3) - v(xdut.xbias.sinkemit3))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.casemit3) - v(xdut.xbias.pulltail3))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.diode) - v(xdut.gndi))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.pullbias) - v(xdut.gndi))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.sensebase) - v(xdut.gndi))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.clampcol) - v(xdut.xbias.pullbias))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.vcci) - v(xdut.xbias.clamptop))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.clamptop) - v(xdut.xbias.clampcol))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.clampdiode) - v(xdut.gndi))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.followcol) - v(xdut.xbias.followpull))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.followpull) - v(xdut.xbias.pulltail))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.vb3) - v(xdut.gndi))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(iref) - v(xdut.xbias.inemit))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.legsum) - v(xdut.xbias.leg0emit))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.legsum) - v(xdut.xbias.leg1emit))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.legsum) - v(xdut.xbias.leg2emit))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.legsum) - v(xdut.xbias.leg3emit))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.mirror) - v(xdut.xbias.legsum))
    if vce > $worst
      set worst = $&vce
    end
    set worst_op = $worst
    tran 1u 10u
    set worst = 0
    foreach node driver interstage output
      let vce_lower_p = vecmax(v(xdut.x{$node}.xcore.xp) - v(xdut.x{$node}.ep))
      let vce_lower_n = vecmax(v(xdut.x{$node}.xcore.xn) - v(xdut.x{$node}.en))
      let vce_cascode_p = vecmax(v(xdut.x{$node}.cp) - v(xdut.x{$node}.xcore.xp))
      let vce_cascode_n = vecmax(v(xdut.x{$node}.cn) - v(xdut.x{$node}.xcore.xn))
      let stage_max = max(max(vce_lower_p, vce_lower_n), max(vce_cascode_p, vce_cascode_n))
      if stage_max > $worst
        set worst = $&stage_max
      end
    end
    let vce = vecmax(v(xdut.xbias.reference) - v(xdut.xbias.refcol))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.refcol) - v(xdut.xbias.refemit))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.followcol) - v(xdut.vb3))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.vcas1) - v(xdut.xbias.casemit1))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.casemit1) - v(xdut.xbias.sinkemit1))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.casemit1) - v(xdut.xbias.pulltail1))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.vcas2) - v(xdut.xbias.casemit2))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.casemit2) - v(xdut.xbias.sinkemit2))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.casemit2) - v(xdut.xbias.pulltail2))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.vcas3) - v(xdut.xbias.casemit3))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.casemit3) - v(xdut.xbias.sinkemit3))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.casemit3) - v(xdut.xbias.pulltail3))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.diode) - v(xdut.gndi))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.pullbias) - v(xdut.gndi))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.sensebase) - v(xdut.gndi))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.clampcol) - v(xdut.xbias.pullbias))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.vcci) - v(xdut.xbias.clamptop))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.clamptop) - v(xdut.xbias.clampcol))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.clampdiode) - v(xdut.gndi))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.followcol) - v(xdut.xbias.followpull))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.followpull) - v(xdut.xbias.pulltail))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.vb3) - v(xdut.gndi))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(iref) - v(xdut.xbias.inemit))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.legsum) - v(xdut.xbias.leg0emit))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.legsum) - v(xdut.xbias.leg1emit))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.legsum) - v(xdut.xbias.leg2emit))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.legsum) - v(xdut.xbias.leg3emit))
    if vce > $worst
      set worst = $&vce
    end
    let vce = vecmax(v(xdut.xbias.mirror) - v(xdut.xbias.legsum))
    if vce > $worst
      set worst = $&vce
    end
    let drift = abs($worst - $worst_op)
    echo "off state at $temperature C, case $case (1 enable low, 2 iref absent): largest Vce $worst_op V at the operating point, $worst V after 10 us"
    if $worst_op > $vce_off_max
      set vce_off_max = $worst_op
    end
    if $worst > $vce_off_max
      set vce_off_max = $worst
    end
    if drift > $vce_off_drift
      set vce_off_drift = $&drift
    end
  end
end

echo "pdc_off_mw = $pdc_off_mw"
echo "vce_off_v = $vce_off_max"
echo "vce_off_drift_v = $vce_off_drift"
rusage time
.endc
.end
