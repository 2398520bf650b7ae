* ------------------------------------------------------------
* qvco_tune.sp : QVCO tuning on held tune steps
* ------------------------------------------------------------
.include ../build/kit/sky130.spice
.include ../spice/coil.spice
.include ../spice/mixer.spice
.include ../spice/bias.spice
.include ../spice/qvco_core.spice
.include ../spice/qvco.spice

* first hold covers bias settling and start-up
.param vdd=1.8
.param t_start=150n t_hold=80n

* supplies: the QVCO on its own source
VDDV   vddv      0         {vdd}
VDDM   vddm      0         {vdd}

* reference current and enables, on from 1 ns
IREF   vddm      iref      PWL(0 0 1n 0 2n 20u)
VEN    en        0         PWL(0 0 1n 0 2n {vdd})

* bias block as in the receiver, unused outputs into diode loads
XBIAS  vddm 0 iref en iblna ibpre ibmxi ibmxq ibvco bias
XDLNA  iblna iblna 0 0 sky130_fd_pr__nfet_01v8 l=1 w=20 nf=4 ad=2.9 as=2.9 pd=24.16 ps=24.16
XDPRE  ibpre ibpre 0 0 sky130_fd_pr__nfet_01v8 l=1 w=20 nf=4 ad=2.9 as=2.9 pd=24.16 ps=24.16

* device under test and its LO load
XVCO   vddv 0 lip lin lqp lqn vtc vtf ibvco en qvco
XMXI   vddm 0 rfp rfn lip lin bip bin ibmxi en mixer
XMXQ   vddm 0 rfp rfn lqp lqn bqp bqn ibmxq en mixer

* idle RF port, baseband pin loads
RRFP   rfp       0         50
RRFN   rfn       0         50
RBIP   bip       0         10k
RBIN   bin       0         10k
RBQP   bqp       0         10k
RBQN   bqn       0         10k
CBIP   bip       0         1p
CBIN   bin       0         1p
CBQP   bqp       0         1p
CBQN   bqn       0         1p

* tune steps with 0.5 ns edges, through 1 kohm
*   step   0    1    2    3    4    5    6    7    8    9    10
*   VTC    0    0.3  0.6  0.9  1.2  1.5  1.8  1.8  0.9  0.9  0
*   VTF    0.9  0.9  0.9  0.9  0.9  0.9  0.9  1.8  1.8  0    0
VVTC   vtc_src   0         PWL(0 0
+   {t_start+0*t_hold} 0   {t_start+0*t_hold+0.5n} 0.3
+   {t_start+1*t_hold} 0.3 {t_start+1*t_hold+0.5n} 0.6
+   {t_start+2*t_hold} 0.6 {t_start+2*t_hold+0.5n} 0.9
+   {t_start+3*t_hold} 0.9 {t_start+3*t_hold+0.5n} 1.2
+   {t_start+4*t_hold} 1.2 {t_start+4*t_hold+0.5n} 1.5
+   {t_start+5*t_hold} 1.5 {t_start+5*t_hold+0.5n} 1.8
+   {t_start+7*t_hold} 1.8 {t_start+7*t_hold+0.5n} 0.9
+   {t_start+9*t_hold} 0.9 {t_start+9*t_hold+0.5n} 0)
VVTF   vtf_src   0         PWL(0 0.9
+   {t_start+6*t_hold} 0.9 {t_start+6*t_hold+0.5n} 1.8
+   {t_start+8*t_hold} 1.8 {t_start+8*t_hold+0.5n} 0)
RVTC   vtc_src   vtc       1k
RVTF   vtf_src   vtf       1k

* seeded tank noise
.include startup_noise.inc

.save v(lip) v(lin) v(lqp) v(lqn) v(vtc) v(vtf)
.option klu
.tran 5p {t_start+10*t_hold} 0 5p

.control
run
write qvco_tune.raw v(lip) v(lin) v(lqp) v(lqn) v(vtc) v(vtf)
rusage time tranpoints
.endc
.end
