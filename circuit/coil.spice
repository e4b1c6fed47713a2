* lumped coil
.subckt coil a b l=2n q=5 f0=1.8g
l1 a m {l}
r1 m b {2*3.14159265*f0*l/q}
.ends coil
