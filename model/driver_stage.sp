* Hawtern driver, stepped-power table run at 60 GHz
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

* STEPPED SOURCE, 50 OHM PER SIDE
* A first step of 24 carrier cycles settles the bias, then steps of 8, each starting on a zero crossing.
vpin pin 0 pwl(0 -32 0.4000n -32 0.4001n -26 0.5333n -26 0.5334n -23 0.6667n -23 0.6668n -21
+ 0.8000n -21 0.8001n -20 0.9333n -20 0.9334n -19 1.0667n -19 1.0668n -18 1.2000n -18
+ 1.2001n -17 1.3333n -17 1.3334n -16 1.4667n -16 1.4668n -15 1.6000n -15 1.6001n -14
+ 1.7333n -14 1.7334n -13 1.8667n -13 1.8668n -12 2.0000n -12)
bsp sp 0 v = sqrt(8*100*pow(10, (v(pin) - 30)/10))/2*sin(2*3.14159265358979*60e9*time)
bsn sn 0 v = -sqrt(8*100*pow(10, (v(pin) - 30)/10))/2*sin(2*3.14159265358979*60e9*time)
rsp sp sourcep 50
rsn sn sourcen 50

* The driver core holds its own input DC blocks.
vmeterp sourcep inp 0
vmetern sourcen inn 0

* DRIVEN DRIVER
* loaded with the interstage's small-signal input, from the impedance run at this corner
xdut inp inn outp outn vb1 vcas1 vcci gndi driver
.include load.spice

* IDLE INTERSTAGE AND OUTPUT STAGE
xidleblockp idlesp idlep cap_cmim w=36.5e-6 l=36.5e-6
xidleblockn idlesn idlen cap_cmim w=36.5e-6 l=36.5e-6
rtermsp idlesp 0 50
rtermsn idlesn 0 50
xinterstage idlep idlen a2p a2n vb2 vcas2 vcci gndi interstage
xoutput a2p a2n idleop idleon vb3 vcas3 vcci gndi output
ridleload idleop idleon 100

.option klu

.control
set num_threads=1
option method=trap
tran 0.5p 2.0000n 0 1p

let level = v(pin)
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
