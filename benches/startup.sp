* Hawtern start-up on the drawn bias, supply ramp with iref 1 us late, then a -25 dBm tone at 60 GHz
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
* vcc ramps in 100 ns and iref follows 1 us later with a 100 ns edge
vvcc vcc 0 dc 0 pwl(0 0 100n {vdd})
iref 0 iref dc 0 pwl(0 0 1.001u 0 1.101u 0.5m)
rref iref 0 1meg
cref iref 0 0.2p

* SOURCE, 50 OHM PER SIDE
* -25 dBm available is 50.3 mV differential peak, half on each side, from 1.2 us
vsp sp 0 dc 0 sin(0 25.15m 60e9 1.2u)
vsn sn 0 dc 0 sin(0 -25.15m 60e9 1.2u)
rsp sp inp 50
rsn sn inn 50

* A corner at the tone's start makes the solver stop there, so the tone is not stepped over.
vmark mark 0 dc 0 pwl(0 0 1.2u 0 1.2001u 1)
rmark mark 0 1k

* LOAD
rload outp outn 100
xdut inp inn outp outn iref enable code0 code1 vcc 0 hawtern
xcontrols enable code0 code1 controls

* KLU factors the dense coupling block of the extracted bias several times faster than the default solver.
.option klu

.control
set num_threads=1
option method=gear
save v(outp) v(outn)

tran 0.5p 1.205u 0 50p uic

* FUNDAMENTAL OVER THE LAST 60 CYCLES
let vout = v(outp) - v(outn)
let wt = 2*3.14159265358979*60e9*time
let vcos = vout*cos(wt)
let vsin = vout*sin(wt)
meas tran dft_cos integ vcos from=1.204u to=1.205u
meas tran dft_sin integ vsin from=1.204u to=1.205u
let amplitude = 2*sqrt(dft_cos^2 + dft_sin^2)/1n
let gain_db = 10*log10(amplitude^2/200/(1e-3*10^(-2.5)))
print gain_db
rusage time
.endc
.end
