.subckt coil a b l=100p
r1 a m {2*3.14159265*60e9*l/15}
l1 m b {l}
.ends coil
