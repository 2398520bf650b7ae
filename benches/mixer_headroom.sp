* ------------------------------------------------------------
* mixer_headroom.sp : mixer stack VDS less Vdsat
* ------------------------------------------------------------
* Template of meas/mixer_headroom.py, which adds the device saves.
.include ../build/kit/sky130.spice
.include ../build/kit/sky130_fd_sc_hd.spice
.include ../spice/mixer.spice
.include ../spice/bias.spice

.param t_max=5p vdd=1.8 f_lo=2.44e9 lo_amp=0.56 lo_cm=0.9
.param frf=2.45e9 arf=2m t_stop=40n

* supplies: the mixers on their own source for their current
VDD    vdd       0         {vdd}
VDDM   vddm      0         {vdd}

* reference and enables, on from the operating point
IREF   vdd       iref      20u
VEN    en_a      0         {vdd}
XEN1   en_a      0 0 vdd vdd en_n      sky130_fd_sc_hd__inv_2
XEN2   en_n      0 0 vdd vdd en        sky130_fd_sc_hd__inv_2
CWEN   en        0         20f

* bias block as in the receiver; the QVCO's line ends in the core's mirror level
XBIAS  vdd 0 iref en iblna ibpre ibmxi ibmxq ibvco                       bias
VIBLNA iblna     0         0.6
VIBPRE ibpre     0         0.6
VIBVCO ibvco     0         0.6

* quadrature LO at the tank swing, Q lagging I
VLIP   lip       0         SIN({lo_cm} {lo_amp} {f_lo} 0 0 90)
VLIN   lin       0         SIN({lo_cm} {lo_amp} {f_lo} 0 0 270)
VLQP   lqp       0         SIN({lo_cm} {lo_amp} {f_lo} 0 0 0)
VLQN   lqn       0         SIN({lo_cm} {lo_amp} {f_lo} 0 0 180)

* RF: small tone, 50 ohm a side, on the pre-amp coils' level
BRFP   rfsp      vdd       V = {arf / 2} * sin(6.283185307179586 * {frf} * time)
BRFN   rfsn      vdd       V = {-arf / 2} * sin(6.283185307179586 * {frf} * time)
RRFP   rfsp      rfp       50
RRFN   rfsn      rfn       50

* mixers
XMXI   vddm 0 rfp rfn lip lin ip in ibmxi en                             mixer
XMXQ   vddm 0 rfp rfn lqp lqn qp qn ibmxq en                             mixer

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

.option klu
.tran 5p {t_stop} 0 {t_max}

.control
set filetype=binary
op
write mixer_headroom_op.raw
run
write mixer_headroom.raw
.endc
.end
