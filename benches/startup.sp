* ------------------------------------------------------------
* startup.sp : QVCO start-up, wrong mode, oxide and pushing
* ------------------------------------------------------------
* Template of meas/startup.py, which writes one deck a case with its own
* parameters and windowed tank noise in place of startup_noise.inc.
.include ../build/kit/sky130.spice
.include ../spice/coil.spice
.include ../spice/mixer.spice
.include ../spice/bias.spice
.include ../spice/qvco_core.spice
.include ../spice/qvco.spice

.param vdd=1.8 vtc=0.9 vtf=0.9
.param en_dc=0 t_bias=1n t_en=64n
.param kick=0 drive=0 f_drive=2.44e9 t_release=1
.param dvdd=0 t_step=1
.param t_stop=130n t_max=5p

* supplies, stepped together by dvdd at t_step
VDDV   vddv      0         PWL(0 {vdd} {t_step} {vdd} {t_step+1n} {vdd-dvdd})
VDDM   vddm      0         PWL(0 {vdd} {t_step} {vdd} {t_step+1n} {vdd-dvdd})

* reference and enables; the enables follow the supply as logic levels do
IREF   vddm      iref      PWL(0 {en_dc*20u} {t_bias} {en_dc*20u} {t_bias+1n} 20u)
VENB   en_bias   0         PWL(0 {en_dc*vdd} {t_bias} {en_dc*vdd} {t_bias+1n} {vdd}
+                              {t_step} {vdd} {t_step+1n} {vdd-dvdd})
VEN    en        0         PWL(0 {en_dc*vdd} {t_en} {en_dc*vdd} {t_en+1n} {vdd}
+                              {t_step} {vdd} {t_step+1n} {vdd-dvdd})

* bias block as in the receiver, unused outputs into diode loads
XBIAS  vddm 0 iref en_bias iblna ibpre ibmxi ibmxq ibvco bias
XDLNA  iblna iblna 0 0 sky130_fd_pr__nfet_01v8 l=1 w=20 nf=4 ad=2.9 as=2.9 pd=24.16 ps=24.16
XDPRE  ibpre ibpre 0 0 sky130_fd_pr__nfet_01v8 l=1 w=20 nf=4 ad=2.9 as=2.9 pd=24.16 ps=24.16

* tune pins through 1 kohm
VVTC   vtc_src   0         {vtc}
RVTC   vtc_src   vtc       1k
VVTF   vtf_src   0         {vtf}
RVTF   vtf_src   vtf       1k

* device under test and its LO load
XVCO   vddv 0 lip lin lqp lqn vtc vtf ibvco en qvco
XMXI   vddm 0 rfp rfn lip lin bip bin ibmxi en_bias mixer
XMXQ   vddm 0 rfp rfn lqp lqn bqp bqn ibmxq en_bias mixer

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

* tail replica: one finger of XMTI on the same gate, its drain held at the
* tail drain's voltage by a source outside the core
ETAIL  rep_d     0         xvco.xcore.dti 0 1
XMREP  rep_d ibvco 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* seeded tank noise
.include startup_noise.inc

* wrong-mode burst: Q leading I by 90 deg, decaying in 1 ns; the Q current
* also carries the AC drive of the lag measurement
IKI    lin       lip       SIN(0 {kick} 2.5e9 {t_en+1n} 1e9 0)
IKQ    lqn       lqp       DC 0 AC 1m SIN(0 {kick} 2.5e9 {t_en+1n} 1e9 90)

* wrong-mode hold: Q leading I at full amplitude until t_release
VHOLD  hold      0         PWL(0 1 {t_release} 1 {t_release+0.5n} 0)
BHI    lin       lip       I = v(hold) * {drive} * sin(6.283185307 * {f_drive} * time)
BHQ    lqn       lqp       I = v(hold) * {drive} * cos(6.283185307 * {f_drive} * time)

.save v(lip) v(lin) v(lqp) v(lqn) v(en) i(vddv) v(vddv) v(xvco.xcore.dti) v(xvco.xcore.gip)
.save @m.xmrep.msky130_fd_pr__nfet_01v8[vdsat]
.option klu
.tran 5p {t_stop} 0 {t_max}

.control
set filetype=binary

* operating point and coupling lag at 2.44 GHz
op
write startup_op.raw v(xvco.xcore.dti) @m.xmrep.msky130_fd_pr__nfet_01v8[vdsat]
ac lin 1 2.44e9 2.44e9
let lag_deg = (phase(v(lqp)) - phase(v(xvco.xcore.gip))) * 180 / pi
write startup_lag.raw lag_deg

run
write startup.raw
.endc
.end
