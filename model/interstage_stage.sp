* Hawtern interstage into the output stage, stepped-power table run at 60 GHz
.include $ROOT/spice/coil.spice
.include $ROOT/spice/driver.spice
.include $ROOT/spice/interstage.spice
.include $ROOT/spice/output.spice
.include $ROOT/spice/hawtern.spice
.include $ROOT/spice/controls.spice

* SUPPLY, REFERENCE AND BIAS, AS IN THE CHAIN
* Every stage sits on the chain's feeds and bias, so the shared feed drop and the bias loading
* are those of the chain. Stages that are not driven idle with 50 ohm at their open RF ports.
vvcc vcc 0 {vdd}
iref 0 irefs dc 0.5m
rref irefs 0 1meg
cref irefs 0 0.2p
vrefmeter irefs iref 0
xfeeds vcc vcci 0 gndi feeds
xbias iref enable code0 code1 vb1 vb2 vb3 vcas1 vcas2 vcas3 vcci gndi bias
xcontrols enable code0 code1 controls

* IDLE DRIVER
rtermip idleip 0 50
rtermin idlein 0 50
xdriver idleip idlein idleop idleon vb1 vcas1 vcci gndi driver
rtermop idleop 0 50
rtermon idleon 0 50

* STEPPED SOURCE WITH THE DRIVER OUTPUT IMPEDANCE
* The level in dBV sets the source EMF times the small-signal divider into this stage.
* A first step of 24 carrier cycles settles the bias, then steps of 8, each starting on a zero crossing.
vlevel level 0 pwl(0 -26 0.4000n -26 0.4001n -17 0.5333n -17 0.5334n -14 0.6667n -14 0.6668n -12
+ 0.8000n -12 0.8001n -10 0.9333n -10 0.9334n -9 1.0667n -9 1.0668n -8 1.2000n -8 1.2001n -7
+ 1.3333n -7 1.3334n -6 1.4667n -6 1.4668n -5 1.6000n -5 1.6001n -4 1.7333n -4 1.7334n -3
+ 1.8667n -3 1.8668n -2 2.0000n -2)
.include source.spice
bsp sp 0 v = {emf_scale}*pow(10, v(level)/20)/2*sin(2*3.14159265358979*60e9*time)
bsn sn 0 v = -{emf_scale}*pow(10, v(level)/20)/2*sin(2*3.14159265358979*60e9*time)

* The 2 pF blocks keep the bases at their own DC level, and the source network makes up for their reactance.
* The leaks give the node between the two series capacitors a DC level.
xblockp sourcep meterp cap_cmim w=36.5e-6 l=36.5e-6
xblockn sourcen metern cap_cmim w=36.5e-6 l=36.5e-6
rleakp sourcep 0 1meg
rleakn sourcen 0 1meg
vmeterp meterp inp 0
vmetern metern inn 0

* DRIVEN INTERSTAGE
* The output stage itself loads the interstage, because its input impedance moves under drive.
xdut inp inn outp outn vb2 vcas2 vcci gndi interstage
xoutput outp outn loadp loadn vb3 vcas3 vcci gndi output
rload loadp loadn 100

.option klu

.control
set num_threads=1
option method=trap
tran 0.5p 2.0000n 0 1p

let level = v(level)
let vsource = v(sp) - v(sn)
let vin = v(inp) - v(inn)
let iin = (i(vmeterp) - i(vmetern))/2
let vout = v(outp) - v(outn)

set wr_singlescale
set wr_vecnames
wrdata stage.dat level vsource vin iin vout
rusage time
.endc
.end
