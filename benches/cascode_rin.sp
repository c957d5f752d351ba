* Hawtern input resistance at every cascode base, 1 to 120 GHz
.include $ROOT/spice/coil.spice
.include $ROOT/spice/driver.spice
.include $ROOT/spice/interstage.spice
.include $ROOT/spice/output.spice
.include $ROOT/spice/hawtern.spice
.include $ROOT/spice/controls.spice

* SUPPLY AND REFERENCE
vvcc vcc 0 {vdd}
iref 0 iref dc 0.5m
rref iref 0 1meg
cref iref 0 0.2p

* PORTS, 50 OHM PER SIDE
rsp inp 0 50
rsn inn 0 50
rlp outp 0 50
rln outn 0 50
xdut inp inn outp outn iref enable code0 code1 vcc 0 hawtern
xcontrols enable code0 code1 controls

* PROBE CURRENTS, ONE STAGE AND MODE AT A TIME
idp 0 xdut.xdriver.xcore.kbp dc 0 ac 0
idn 0 xdut.xdriver.xcore.kbn dc 0 ac 0
iip 0 xdut.xinterstage.xcore.kbp dc 0 ac 0
iin 0 xdut.xinterstage.xcore.kbn dc 0 ac 0
iop 0 xdut.xoutput.xcore.kbp dc 0 ac 0
ion 0 xdut.xoutput.xcore.kbn dc 0 ac 0

.control
set num_threads=1
option method=gear
op
set rin_min = 1e9

foreach stage 1 2 3
  foreach mode 1 -1
    if $stage = 1
      set name = driver
      alter idp acmag=1
      alter idn acmag=$mode
    end
    if $stage = 2
      set name = interstage
      alter iip acmag=1
      alter iin acmag=$mode
    end
    if $stage = 3
      set name = output
      alter iop acmag=1
      alter ion acmag=$mode
    end
    ac dec 40 1e9 120e9
    let rside = real((v(xdut.x{$name}.xcore.kbp) + $mode*v(xdut.x{$name}.xcore.kbn))/2)
    let rlow = vecmin(rside)
    echo "$name mode $mode lowest resistance $&rlow ohm"
    if rlow < $rin_min
      set rin_min = $&rlow
    end
    alter idp acmag=0
    alter idn acmag=0
    alter iip acmag=0
    alter iin acmag=0
    alter iop acmag=0
    alter ion acmag=0
  end
end
echo "rin_min_ohm = $rin_min"
rusage time
.endc
.end
