* ------------------------------------------------------------
* startup.sp : QVCO start-up from seeded tank noise, four cases
* ------------------------------------------------------------
* The QVCO drives two mixers as its LO load (I on LIP/LIN, Q on LQP/LQN,
* RF inputs idle, baseband pins loaded as at the macro's pins). EN rises at
* 2 ns with a 1 ns edge. Only seeded noise currents at the tanks start it
* (startup_noise.inc, 2 to 22 ns; 2.45e-11 A/sqrt(Hz), from .noise at tt, EN
* high, tune 0.9 V, this load: inoise of a 1 A AC current across LIP-LIN at
* 2.44 GHz; see make_qvco_noise.py). Cases: tune centre, both tune extremes,
* and a burst with Q leading I that must still end with Q lagging.
* One raw file per case in the run folder, the I tail's drain in its own
* file, and the tail's Vdsat from an operating point with EN high
* (startup_op.raw); meas/startup.py reads them.
.include ../build/kit/sky130.spice
.include ../spice/coil.spice
.include ../spice/mixer.spice
.include ../spice/qvco_core.spice
.include ../spice/qvco.spice

.param vdd=1.8
.param vtc=0.9 vtf=0.9 kick=0 en_dc=0 t_noise=2n

* supplies: the QVCO on its own source for its current
VDDV   vddv      0         {vdd}
VDDM   vddm      0         {vdd}
VEN    en        0         PWL(0 {en_dc*vdd} 2n {en_dc*vdd} 3n {vdd})

* bias currents from the bias block's mirrors
IBV    vddv      ib        20u
IBMI   vddm      ibmi      50u
IBMQ   vddm      ibmq      50u

* tune pins through 1 kohm
VVTC   vtc_src   0         {vtc}
RVTC   vtc_src   vtc       1k
VVTF   vtf_src   0         {vtf}
RVTF   vtf_src   vtf       1k

* device under test and its LO load
XVCO   vddv 0 lip lin lqp lqn vtc vtf ib en qvco
XMXI   vddm 0 rfp rfn lip lin bip bin ibmi en mixer
XMXQ   vddm 0 rfp rfn lqp lqn bqp bqn ibmq en mixer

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

* seeded tank noise, 2 to 22 ns
.include startup_noise.inc

* wrong-mode burst: Q leading I by 90 deg, decaying in 1 ns (amplitude kick)
IKI    lin       lip       SIN(0 {kick} 2.5e9 3n 1e9 0)
IKQ    lqn       lqp       SIN(0 {kick} 2.5e9 3n 1e9 90)

.control
set num_threads=1
set filetype=binary
* tail Vdsat at the operating point, EN high
alterparam en_dc = 1
reset
op
write startup_op.raw v(xvco.xcore.dti) @m.xvco.xcore.xmti.msky130_fd_pr__nfet_01v8[vdsat]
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
  tran 2p 160n 0 2p
  write startup_{$name}.raw v(lip) v(lin) v(lqp) v(lqn) v(en) i(vddv)
  write startup_{$name}_tail.raw v(xvco.xcore.dti)
  destroy all
  let k = k + 1
end
.endc
.end
