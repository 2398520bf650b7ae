* ------------------------------------------------------------
* startup.sp : QVCO start-up from seeded tank noise
* ------------------------------------------------------------
* Fed as in the receiver: the bias block from a 20 uA reference, its IBVCO
* into the core and its mixer outputs into the two mixers, which load the LO.
* The bias and the mixers are enabled at 1 ns and the QVCO at t_en, once the
* tail mirror's gate has charged. Cases: tune centre, both tune extremes, and
* a burst with Q leading I that must still end with Q lagging.
* One raw file per case in the run folder and the I tail's drain in its own
* file. The operating point with every enable high, where start-up begins,
* goes to startup_op.raw with a one-finger replica of the tail for its Vdsat,
* and the coupling lag at 2.44 GHz from the same point to startup_lag.raw.
.include ../build/kit/sky130.spice
.include ../spice/coil.spice
.include ../spice/mixer.spice
.include ../spice/bias.spice
.include ../spice/qvco_core.spice
.include ../spice/qvco.spice

.param vdd=1.8
.param vtc=0.9 vtf=0.9 kick=0 en_dc=0 t_en=64n

* supplies: the QVCO on its own source for its current
VDDV   vddv      0         {vdd}
VDDM   vddm      0         {vdd}

* reference and enables
IREF   vddm      iref      PWL(0 {en_dc*20u} 1n {en_dc*20u} 2n 20u)
VENB   en_bias   0         PWL(0 {en_dc*vdd} 1n {en_dc*vdd} 2n {vdd})
VEN    en        0         PWL(0 {en_dc*vdd} {t_en} {en_dc*vdd} {t_en+1n} {vdd})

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

* wrong-mode burst: Q leading I by 90 deg, decaying in 1 ns (amplitude kick);
* the Q current also carries the AC drive of the lag measurement
IKI    lin       lip       SIN(0 {kick} 2.5e9 {t_en+1n} 1e9 0)
IKQ    lqn       lqp       DC 0 AC 1m SIN(0 {kick} 2.5e9 {t_en+1n} 1e9 90)

.control
set num_threads=1
set filetype=binary

* operating point with every enable high, tail replica and coupling lag
alterparam en_dc = 1
reset
op
write startup_op.raw v(xvco.xcore.dti) @m.xmrep.msky130_fd_pr__nfet_01v8[vdsat]
ac lin 1 2.44e9 2.44e9
let lag_deg = (phase(v(lqp)) - phase(v(xvco.xcore.gip))) * 180 / pi
write startup_lag.raw lag_deg
destroy all
alterparam en_dc = 0

* start-up cases
set names = ( centre low high wrong )
set vtcs  = ( 0.9    0   1.8  0.9 )
set vtfs  = ( 0.9    0   1.8  0.9 )
set kicks = ( 0      0   0    200u )
let k = 1
repeat 4
  set name = $names[$&k]
  alterparam vtc = $vtcs[$&k]
  alterparam vtf = $vtfs[$&k]
  alterparam kick = $kicks[$&k]
  reset
  save v(lip) v(lin) v(lqp) v(lqn) v(en) i(vddv) v(xvco.xcore.dti)
  tran 2p 180n 0 2p
  write startup_{$name}.raw v(lip) v(lin) v(lqp) v(lqn) v(en) i(vddv)
  write startup_{$name}_tail.raw v(xvco.xcore.dti)
  destroy all
  let k = k + 1
end
.endc
.end
