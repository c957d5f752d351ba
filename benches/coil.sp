* Hawtern lumped coil, DC resistance and Q at both ends of its brackets
.include ../../spice/coil.spice
.param inductance=100p
icoil 0 a dc 1 ac 1
xcoil a 0 coil l={inductance}

.control
set num_threads=1
echo "coil_pH coil_shape coil_rdc rdc_ohm rdc_fraction q20 q60 q120 l60_pH"
foreach value 15p 30p 60p 130p 203p 740p
  foreach shape 0 1
    foreach rdc -1 0 0.25
      alterparam inductance=$value
      alterparam coil_shape=$shape
      alterparam coil_rdc=$rdc
      reset
      op
      let rdc_ohm = v(a)
      set rdc_value = $&rdc_ohm
      ac lin 120 1e9 120e9
      let z = v(a)
      let q = imag(z)/real(z)
      let l60 = 1e12*imag(z[59])/(2*3.14159265*frequency[59])
      let fraction = $rdc_value/(2*3.14159265*60e9*l60*1e-12/15)
      let q20 = q[19]
      let q60 = q[59]
      let q120 = q[119]
      echo "$value $shape $rdc $rdc_value $&fraction $&q20 $&q60 $&q120 $&l60"
    end
  end
end
.endc
.end
