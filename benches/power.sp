* Hawtern supply power and power-up stress
.include $ROOT/spice/coil.spice
.include $ROOT/spice/driver.spice
.include $ROOT/spice/interstage.spice
.include $ROOT/spice/output.spice
.include $ROOT/spice/hawtern.spice
.param late=0 on=1 iref_dc=0.5m enable_start=1.2 enable_end=1.2 enable_at=1n

* SUPPLY AND REFERENCE
* vcc ramps in 100 ns, and iref follows after 'late' seconds with a 100 ns edge, or never when on=0
vvcc vcc 0 dc 0 pwl(0 0 100n {vdd})
iref 0 irefs dc 0 pwl(0 0 {late+1n} 0 {late+101n} {iref_dc*on})
rref irefs 0 1meg
cref irefs 0 0.2p
vrefmeter irefs iref 0

* MODE INPUTS, 1.2 V THROUGH 1 KOHM
* enable steps from enable_start to enable_end at enable_at with a 100 ps edge; the code is 3
venable enablein 0 dc {enable_start} pwl(0 {enable_start} {enable_at} {enable_start} {enable_at+100p} {enable_end})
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

* IDLE POWER AT THE CORNER
tran 1n 600n 0 2n uic
let psupply = -v(vcc)*i(vvcc) + v(iref)*i(vrefmeter)
meas tran supply_w avg psupply from=500n to=600n
let pdc_mw = 1e3*supply_w
meas tran driver_a avg l.xdut.xdriver.xlfeed.l1#branch from=500n to=600n
meas tran interstage_a avg l.xdut.xinterstage.xlfeed.l1#branch from=500n to=600n
meas tran output_a avg l.xdut.xoutput.xlfeed.l1#branch from=500n to=600n
let i_driver_ma = 1e3*driver_a
let i_interstage_ma = 1e3*interstage_a
let i_output_ma = 1e3*output_a
meas tran iref_pin_v avg v(iref) from=500n to=600n
print i_driver_ma i_interstage_ma i_output_ma iref_pin_v
set pdc = $&pdc_mw

* POWER-UP STRESS AT 2.625 V, BOTH TEMPERATURE ENDS
* Cases: 1 iref on time, 2 iref 1 us late, 3 iref absent, all with enable high; 4 enable low;
* 5 enable rising 1 us after vcc, with iref on time.
set vce_max = 0
set vce_rf_max = 0
foreach temperature -20 85
  foreach case 1 2 3 4 5
    alterparam late=0
    alterparam on=1
    alterparam enable_start=1.2
    alterparam enable_end=1.2
    alterparam enable_at=1n
    if $case = 2
      alterparam late=1u
    end
    if $case = 3
      alterparam on=0
    end
    if $case = 4
      alterparam enable_start=0
      alterparam enable_end=0
    end
    if $case = 5
      alterparam enable_start=0
      alterparam enable_at=1.1u
    end
    rusage time
    reset
    option temp=$temperature
    tran 2n 1.6u 0 2n uic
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
    set worst_rf = $worst
    if $worst > $vce_rf_max
      set vce_rf_max = $worst
    end

    * bias devices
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
    echo "power-up at $temperature C, case $case (1 on time, 2 late, 3 absent, 4 enable low, 5 enable late): largest Vce $worst_rf V on an RF HBT, $worst V on any HBT"
    if $worst > $vce_max
      set vce_max = $worst
    end
  end
end
echo "pdc_mw = $pdc"
echo "vce_powerup_v = $vce_max"
echo "vce_powerup_rf_v = $vce_rf_max"
rusage time
.endc
.end
