* Hawtern enable edges, off-state isolation and edge stress
.include $ROOT/spice/coil.spice
.include $ROOT/spice/driver.spice
.include $ROOT/spice/interstage.spice
.include $ROOT/spice/output.spice
.include $ROOT/spice/hawtern.spice

* edge_stress = 0 runs the turn-on and S21 at the corner, 1 the Vce through both edges.
.param edge_stress=0 iref_dc=0.5m
.csparam edge_stress={edge_stress}

* The drive is each row's own: the input 1-dB point at its corner, supply and temperature.
.param drive_dbm=-15.5
.param carrier=0 enabled=0 edge=10n
.param drive={drive_dbm}
.param emf={sqrt(8*100*pow(10, (drive - 30)/10))}

* SUPPLY AND REFERENCE
vvcc vcc 0 {vdd}
iref 0 iref dc {iref_dc}
rref iref 0 1meg
cref iref 0 0.2p

* MODE INPUTS, 1.2 V THROUGH 1 KOHM
* enable holds the level 'enabled' until 'edge', then swings to the other level in 100 ps. Code 3.
venable enablein 0 dc {1.2*enabled} pwl(0 {1.2*enabled} {edge} {1.2*enabled} {edge + 100p} {1.2*(1 - enabled)})
renable enablein enable 1k
vcode0 code0in 0 1.2
rcode0 code0in code0 1k
vcode1 code1in 0 1.2
rcode1 code1in code1 1k

* SOURCE, 50 OHM PER SIDE
* An EMF of 1 V across the pair for .ac, and for the transient a carrier from t = 0 on a zero crossing
vsp sp 0 dc 0 ac 0.5 sin(0 {carrier*emf/2} 60e9 0)
vsn sn 0 dc 0 ac 0.5 180 sin(0 {-carrier*emf/2} 60e9 0)
rsp sp inp 50
rsn sn inn 50

* LOAD
rload outp outn 100
xdut inp inn outp outn iref enable code0 code1 vcc 0 hawtern

* KLU factors the dense coupling block of the extracted bias several times faster than the default solver.
.option klu

.control
set num_threads=1
* Trapezoidal integration, as in the compression testbench, because gear reads the Vce peaks high.
option method=trap
set wr_singlescale
set wr_vecnames
set hbts = ( driver_lower_p driver_lower_n driver_cascode_p driver_cascode_n interstage_lower_p interstage_lower_n interstage_cascode_p interstage_cascode_n output_lower_p output_lower_n output_cascode_p output_cascode_n bias_reference_cascode bias_reference bias_follower bias_vcas1_cascode bias_vcas1_sink bias_vcas1_pull bias_vcas2_cascode bias_vcas2_sink bias_vcas2_pull bias_vcas3_cascode bias_vcas3_sink bias_vcas3_pull bias_diode bias_sense bias_sense_reference bias_clamp bias_clamp_top bias_clamp_top2 bias_clamp_diode bias_follower_cascode bias_follower_pull bias_hold bias_input bias_leg0 bias_leg1 bias_leg2 bias_leg3 bias_leg_cascode )

* OFF AND ON S21
* With 100 ohm at both ports, S21 is twice the output voltage over the 1 V source EMF.
if edge_stress = 0
  ac lin 1 60e9 60e9
  let off_s21_db = db(2*(v(outp) - v(outn)))
  echo "off_s21_db = $&off_s21_db"
  rusage time
  alterparam enabled=1
  reset
  ac lin 1 60e9 60e9
  let on_s21_db = db(2*(v(outp) - v(outn)))
  echo "on_s21_db = $&on_s21_db"
  set runs = ( 0 )
else
  alterparam enabled=1
  reset
  set runs = ( 0 1 2 )
end

* FINAL STAGE CURRENTS
op
let istage_driver = l.xdut.xdriver.xlfeed.l1#branch
let istage_interstage = l.xdut.xinterstage.xlfeed.l1#branch
let istage_output = l.xdut.xoutput.xlfeed.l1#branch
wrdata enable_final.dat istage_driver istage_interstage istage_output
rusage time

set vce_enable = 0
foreach run $runs
  if $run = 0
    set direction = rising
    set figure = vce_rise_v
    alterparam enabled=0
    alterparam carrier=0
    alterparam edge=10n
  end
  if $run = 1
    set direction = falling
    set figure = vce_fall_v
    set peak_figure = vce_fall_peak_ns
    alterparam enabled=1
    alterparam carrier=0
    alterparam edge=10n
  end
  if $run = 2
    set direction = driven
    set figure = vce_fall_drive_v
    set peak_figure = vce_fall_drive_peak_ns
    alterparam enabled=1
    alterparam carrier=1
    alterparam edge=1n
  end
  reset
  save v(enable) v(outp) v(outn)
  save l.xdut.xdriver.xlfeed.l1#branch l.xdut.xinterstage.xlfeed.l1#branch l.xdut.xoutput.xlfeed.l1#branch
  save v(iref) v(xdut.gndi) v(xdut.vb3) v(xdut.vcas1) v(xdut.vcas2) v(xdut.vcas3)
  save v(xdut.xbias.casemit1) v(xdut.xbias.casemit2) v(xdut.xbias.casemit3) v(xdut.xbias.followcol)
  save v(xdut.xbias.inemit) v(xdut.xbias.leg0emit) v(xdut.xbias.leg1emit) v(xdut.xbias.leg2emit)
  save v(xdut.xbias.leg3emit) v(xdut.xbias.legsum) v(xdut.xbias.mirror) v(xdut.xbias.pullbias)
  save v(xdut.xbias.pulltail1) v(xdut.xbias.pulltail2) v(xdut.xbias.pulltail3) v(xdut.xbias.refemit)
  save v(xdut.xbias.reference) v(xdut.xbias.sinkemit1) v(xdut.xbias.sinkemit2) v(xdut.xbias.sinkemit3)
  save v(xdut.xdriver.cn) v(xdut.xdriver.cp) v(xdut.xdriver.en) v(xdut.xdriver.ep)
  save v(xdut.xdriver.xcore.xn) v(xdut.xdriver.xcore.xp)
  save v(xdut.xinterstage.cn) v(xdut.xinterstage.cp) v(xdut.xinterstage.en) v(xdut.xinterstage.ep)
  save v(xdut.xinterstage.xcore.xn) v(xdut.xinterstage.xcore.xp)
  save v(xdut.xoutput.cn) v(xdut.xoutput.cp) v(xdut.xoutput.en) v(xdut.xoutput.ep)
  save v(xdut.xoutput.xcore.xn) v(xdut.xoutput.xcore.xp)
  save v(xdut.xbias.clamptop)
  save v(xdut.xbias.refcol) v(xdut.xbias.diode) v(xdut.xbias.sensebase) v(xdut.xbias.clampcol) v(xdut.vcci) v(xdut.xbias.clampdiode) v(xdut.xbias.followpull) v(xdut.xbias.pulltail)

  * TRANSIENTS
  * The turn-on starts from the operating point with enable low and runs five times the 200 ns
  * allowed, and its measurement fails unless the end meets the operating point above. Without
  * the carrier the bias takes about 1 us to settle after enable falls, and the run must end in the
  * settled off state. Under drive the step is the compression testbench's 1 ps, which costs about
  * 15 CPU s per ns, so that run stops 30 ns after the edge.
  if $run = 0
    tran 0.1n 1u 0 0.5n
    let istage_driver = l.xdut.xdriver.xlfeed.l1#branch
    let istage_interstage = l.xdut.xinterstage.xlfeed.l1#branch
    let istage_output = l.xdut.xoutput.xlfeed.l1#branch
    wrdata enable_on.dat v(enable) istage_driver istage_interstage istage_output
  end
  if $run = 1
    tran 0.1n 2u 0 0.5n
  end
  if $run = 2
    tran 0.5p 31n 0 1p
  end

  * ENABLE EDGE
  * A failed meas keeps the value it had, so each result starts below zero.
  let enable_edge_s = -1
  if $run = 0
    meas tran enable_edge_s when v(enable)=0.6 rise=1
  else
    meas tran enable_edge_s when v(enable)=0.6 fall=1
  end
  if enable_edge_s < 0
    echo "enable: error: enable never crosses 0.6 V in the $direction run"
    quit 1
  end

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

  set worst = 0
  set worst_name = none
  foreach name $hbts
    let peak = vecmax(vce_{$name})
    if peak > $worst
      set worst = $&peak
      set worst_name = $name
    end
  end
  echo "enable $direction: largest Vce $worst V on $worst_name"
  echo "$figure = $worst"
  if $worst > $vce_enable
    set vce_enable = $worst
  end

  * SETTLED OFF STATE
  * The rising run starts in it, and the run without carrier must end in it.
  if $run < 2
    if $run = 0
      let settled = time lt 1e-9
    else
      let settled = time gt 1.9e-6
    end
    set off_worst = 0
    foreach name $hbts
      let peak = vecmax(vce_{$name}*settled - 10*(1 - settled))
      if peak > $off_worst
        set off_worst = $&peak
      end
    end
    if $run = 0
      set vce_off = $off_worst
      echo "vce_off_v = $vce_off"
    else
      let unsettled = abs($off_worst - $vce_off)
      if unsettled > 5e-3
        echo "enable: error: the largest Vce ends at $off_worst V after enable falls, not at the $vce_off V of the off state"
        quit 1
      end
    end
  end

  * TIME OF THE PEAK AFTER ENABLE FALLS
  if $run > 0
    let peak_time_s = -1
    meas tran peak_time_s max_at vce_{$worst_name} from=$&enable_edge_s
    if peak_time_s < 0
      echo "enable: error: no peak found after enable falls in the $direction run"
      quit 1
    end
    let vce_peak_ns = 1e9*(peak_time_s - enable_edge_s)
    echo "$peak_figure = $&vce_peak_ns"
  end

  * DRIVE AND DECAY UNDER THE CARRIER
  * The output swing before enable falls shows the carrier and the largest Vce there what the drive
  * alone gives.
  if $run = 2
    let vout = v(outp) - v(outn)
    let output_swing_v = -1
    meas tran output_swing_v pp vout from=0.5n to=1n
    let output_on_a = -1
    meas tran output_on_a avg l.xdut.xoutput.xlfeed.l1#branch from=0.5n to=1n
    let output_end_a = -1
    meas tran output_end_a avg l.xdut.xoutput.xlfeed.l1#branch from=30n to=31n
    if output_swing_v < 0 | output_on_a < 0 | output_end_a < 0
      echo "enable: error: a measurement of the driven run found no value"
      quit 1
    end
    let drive_out_dbm = 10*log10((output_swing_v/2)^2/200/1e-3)
    let output_current_end_pct = 100*output_end_a/output_on_a
    echo "drive_out_dbm = $&drive_out_dbm"
    echo "output_current_end_pct = $&output_current_end_pct"

    let carrier_only = time lt 1e-9
    set drive_worst = 0
    foreach name $hbts
      let peak = vecmax(vce_{$name}*carrier_only - 10*(1 - carrier_only))
      if peak > $drive_worst
        set drive_worst = $&peak
      end
    end
    echo "vce_drive_v = $drive_worst"
    echo "vce_enable_v = $vce_enable"
  end
  rusage time
end
.endc
.end
