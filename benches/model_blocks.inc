* ----------------------------------------------------------------------------
* model_blocks.inc : bias, mixers and loads of the block sweeps
* ----------------------------------------------------------------------------
* Shared by model_lna.sp, model_preamp.sp and model_mixer.sp, which add the
* stage under test ahead of the mixers and its stepped source. The LO is the
* transistor QVCO's tank swing, fitted by the caller (lo_amp per side, lo_cm).

* supply, reference and enables, on from the operating point
VDD    vdd       0         {vdd}
IREF   vdd       iref      20u
VEN    en_a      0         {vdd}
XEN1   en_a      0 0 vdd vdd en_n      sky130_fd_sc_hd__inv_2
XEN2   en_n      0 0 vdd vdd en        sky130_fd_sc_hd__inv_2
CWEN   en        0         20f

* bias; the QVCO's line ends in the core's mirror level
XBIAS  vdd 0 iref en iblna ibpre ibmxi ibmxq ibvco                       bias
VIBVCO ibvco     0         0.6

* quadrature LO, Q lagging I
* Ideal sources on purpose: they repeat at the mixers' LO pins the swing that
* the transistor run measured at those same pins, the tank nodes.
VLIP   lip       0         SIN({lo_cm} {lo_amp} {f_lo} 0 0 90)
VLIN   lin       0         SIN({lo_cm} {lo_amp} {f_lo} 0 0 270)
VLQP   lqp       0         SIN({lo_cm} {lo_amp} {f_lo} 0 0 0)
VLQN   lqn       0         SIN({lo_cm} {lo_amp} {f_lo} 0 0 180)

* mixers
XMXI   vdd 0 rfp rfn lip lin ip in ibmxi en                              mixer
XMXQ   vdd 0 rfp rfn lqp lqn qp qn ibmxq en                              mixer

* estimated wire loads, as in rx.spice
CWRFP  rfp       0         50f
CWRFN  rfn       0         50f
CWIP   ip        0         30f
CWIN   in        0         30f
CWQP   qp        0         30f
CWQN   qn        0         30f

* baseband pin loads
RLIP   ip        0         10k
CLIP   ip        0         1p
RLIN   in        0         10k
CLIN   in        0         1p
RLQP   qp        0         10k
CLQP   qp        0         1p
RLQN   qn        0         10k
CLQN   qn        0         1p

* amplitude steps, 1 ns edges, off after the eighth
VENV   env       0         PWL(0 0 {t_start} 0 {t_start+1n} {a0}
+                              {t_start+1*t_step} {a0} {t_start+1*t_step+1n} {a1}
+                              {t_start+2*t_step} {a1} {t_start+2*t_step+1n} {a2}
+                              {t_start+3*t_step} {a2} {t_start+3*t_step+1n} {a3}
+                              {t_start+4*t_step} {a3} {t_start+4*t_step+1n} {a4}
+                              {t_start+5*t_step} {a4} {t_start+5*t_step+1n} {a5}
+                              {t_start+6*t_step} {a5} {t_start+6*t_step+1n} {a6}
+                              {t_start+7*t_step} {a6} {t_start+7*t_step+1n} {a7}
+                              {t_start+8*t_step} {a7} {t_start+8*t_step+1n} 0)
