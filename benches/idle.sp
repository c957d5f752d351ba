* Hawtern idle stage currents, supply power and reference pin at the set code, against code 3
.include $ROOT/spice/coil.spice
.include $ROOT/spice/driver.spice
.include $ROOT/spice/interstage.spice
.include $ROOT/spice/output.spice
.include $ROOT/spice/hawtern.spice
.include $ROOT/spice/controls.spice
.param iref_dc=0.5m

* SUPPLY AND REFERENCE
vvcc vcc 0 dc 0 pwl(0 0 100n {vdd})
iref 0 irefs dc 0 pwl(0 0 1n 0 101n {iref_dc})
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

* The code is read back from this source, so the figure follows the value that the controls were given.
vcodevalue codevalue 0 {code}

* KLU factors the dense coupling block of the extracted bias several times faster than the default solver.
.option klu

.control
set num_threads=1
option method=gear

* SETTLE
* Idle values come from the end of a power-up transient, because a failed operating point of this
* circuit silently falls back to a transient one.
tran 1n 600n 0 2n uic
let psupply = -v(vcc)*i(vvcc) + v(iref)*i(vrefmeter)

* A failed meas keeps the value it had before, so every result starts from a value no average
* can reach and is checked afterwards.
let supply_w = 1e99
let driver_a = 1e99
let interstage_a = 1e99
let output_a = 1e99
let iref_pin_v = 1e99
meas tran supply_w avg psupply from=500n to=600n
meas tran driver_a avg l.xdut.xdriver.xlfeed.l1#branch from=500n to=600n
meas tran interstage_a avg l.xdut.xinterstage.xlfeed.l1#branch from=500n to=600n
meas tran output_a avg l.xdut.xoutput.xlfeed.l1#branch from=500n to=600n
meas tran iref_pin_v avg v(iref) from=500n to=600n

* CHECKS
* meas averages an empty window to zero without a warning, so the run must have reached 600 ns.
let stop_time = time[length(time) - 1]
if stop_time < 599.999n
  echo "idle: error: the transient stopped at $&stop_time s, before 600 ns"
  quit 1
end
if supply_w = 1e99 | driver_a = 1e99 | interstage_a = 1e99 | output_a = 1e99 | iref_pin_v = 1e99
  echo "idle: error: a measure found no value"
  quit 1
end

* SHARE OF THE DESIGN CURRENTS
let code_value = v(codevalue)[length(time) - 1]
let share = 0
if abs(code_value) < 1e-6
  let share = 0.5
end
if abs(code_value - 1) < 1e-6
  let share = 0.63
end
if abs(code_value - 2) < 1e-6
  let share = 0.8
end
if abs(code_value - 3) < 1e-6
  let share = 1
end
if share = 0
  echo "idle: error: code $&code_value is none of 0, 1, 2 and 3"
  quit 1
end

* FIGURES AT THE SET CODE
let pdc_mw = 1e3*supply_w
let i_driver_ma = 1e3*driver_a
let i_interstage_ma = 1e3*interstage_a
let i_output_ma = 1e3*output_a
let design_driver_pct = 100*abs(i_driver_ma/(share*12) - 1)
let design_interstage_pct = 100*abs(i_interstage_ma/(share*24) - 1)
let design_output_pct = 100*abs(i_output_ma/(share*40) - 1)
compose design_errors values design_driver_pct design_interstage_pct design_output_pct
let stage_current_design_error_pct = vecmax(design_errors)
print code_value design_driver_pct design_interstage_pct design_output_pct

* SHARE OF THE FULL CODE
* The code's own error is its current against its share of the code-3 current at the same corner,
* so the same settling runs again at code 3.
set pdc_code = $&pdc_mw
set driver_code = $&i_driver_ma
set interstage_code = $&i_interstage_ma
set output_code = $&i_output_ma
set share_code = $&share
set design_code = $&stage_current_design_error_pct
rusage time
reset
alterparam code=3
reset
tran 1n 600n 0 2n uic
let full_driver_a = 1e99
let full_interstage_a = 1e99
let full_output_a = 1e99
meas tran full_driver_a avg l.xdut.xdriver.xlfeed.l1#branch from=500n to=600n
meas tran full_interstage_a avg l.xdut.xinterstage.xlfeed.l1#branch from=500n to=600n
meas tran full_output_a avg l.xdut.xoutput.xlfeed.l1#branch from=500n to=600n
let stop_time = time[length(time) - 1]
if stop_time < 599.999n
  echo "idle: error: the code-3 transient stopped at $&stop_time s, before 600 ns"
  quit 1
end
if full_driver_a = 1e99 | full_interstage_a = 1e99 | full_output_a = 1e99
  echo "idle: error: a code-3 measure found no value"
  quit 1
end
let code_driver_pct = 100*abs($driver_code/($share_code*1e3*full_driver_a) - 1)
let code_interstage_pct = 100*abs($interstage_code/($share_code*1e3*full_interstage_a) - 1)
let code_output_pct = 100*abs($output_code/($share_code*1e3*full_output_a) - 1)
compose code_errors values code_driver_pct code_interstage_pct code_output_pct
let stage_current_error_pct = vecmax(code_errors)
print code_driver_pct code_interstage_pct code_output_pct stage_current_error_pct
echo "pdc_mw = $pdc_code"
echo "i_driver_ma = $driver_code"
echo "i_interstage_ma = $interstage_code"
echo "i_output_ma = $output_code"
echo "stage_current_design_error_pct = $design_code"
rusage time
.endc
.end
