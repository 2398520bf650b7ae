* ----------------------------------------------------------------------------
* rx.spice : receiver top, blocks and estimated wire loads
* ----------------------------------------------------------------------------

.subckt rx VDD VSS RFIN IP IN QP QN VTC VTF IREF EN_BIAS EN_VCO EN_MIX

* bias lines
XBIAS  VDD VSS IREF EN_BIAS IBLNA IBPRE IBMXI IBMXQ IBVCO                bias

* RF path
XLNA   VDD VSS RFIN LNAOUT IBLNA EN_BIAS                                 lna
XPRE   VDD VSS LNAOUT RFP RFN IBPRE EN_BIAS                              preamp

* LO
XVCO   VDD VSS LIP LIN LQP LQN VTC VTF IBVCO EN_VCO                      qvco

* mixers, I on LO_I and Q on LO_Q
XMXI   VDD VSS RFP RFN LIP LIN IP IN IBMXI EN_MIX                        mixer
XMXQ   VDD VSS RFP RFN LQP LQN QP QN IBMXQ EN_MIX                        mixer

* estimated wire loads
CWLNA  LNAOUT VSS 30f
CWRFP  RFP    VSS 50f
CWRFN  RFN    VSS 50f
CWLIP  LIP    VSS 40f
CWLIN  LIN    VSS 40f
CWLQP  LQP    VSS 40f
CWLQN  LQN    VSS 40f
CWIP   IP     VSS 30f
CWIN   IN     VSS 30f
CWQP   QP     VSS 30f
CWQN   QN     VSS 30f
.ends rx
