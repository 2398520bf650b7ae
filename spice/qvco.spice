* ------------------------------------------------------------
* qvco.spice : quadrature VCO, core with its two tank coils
* ------------------------------------------------------------
* Decks include coil.spice and qvco_core.spice beside this file.

.subckt qvco VDD VSS LIP LIN LQP LQN VTC VTF IB EN
XCORE   VDD VSS LIP LIN LQP LQN VTC VTF IB EN qvco_core
* 3 nH: Rp about 460 ohm; start-up at ss_cold, swing set by the tail
XLI     LIP LIN coil l=3n
XLQ     LQP LQN coil l=3n
.ends qvco
