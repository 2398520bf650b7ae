* ----------------------------------------------------------------------------
* coil.spice : lumped on-chip coil, Q of 10 at 2.44 GHz
* ----------------------------------------------------------------------------
* The kit has no inductor model, so every coil of the receiver is this lumped
* model: the inductance with the series loss that gives Q = 10 at 2.44 GHz.

.subckt coil a b l=2n
L1 a mid {l}
R1 mid b {2*3.14159265*2.44e9*l/10}
.ends coil
