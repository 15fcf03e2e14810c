* coil.spice  lumped coil with a Q of 12 at 14 GHz
.subckt coil a b l=1n
Rloss a m {2*3.14159265*14e9*l/12}
Lcoil m b {l}
.ends coil
