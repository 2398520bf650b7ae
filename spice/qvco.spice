* ------------------------------------------------------------
* qvco.spice : quadrature VCO, core with its two tank coils
* ------------------------------------------------------------
* Decks include coil.spice and qvco_core.spice beside this file.

.subckt qvco VDD VSS LIP LIN LQP LQN VTC VTF IB EN
XCORE   VDD VSS LIP LIN LQP LQN VTC VTF IB EN qvco_core
* 2.75 nH: Rp about 420 ohm at 2.44 GHz, band of the extracted core
XLI     LIP LIN coil l=2.75n  $ the specification's lumped coil, Q of 10
XLQ     LQP LQN coil l=2.75n  $ matched to XLI
.ends qvco
