* ------------------------------------------------------------
* bbf_iq.sp : gain and phase match of two filters at 500 kHz
* ------------------------------------------------------------
.include ../build/kit/sky130.spice
.include ../spice/mixer.spice
.include ../spice/bias.spice
.include ../spice/bbf.spice
.param vdd=1.8
.include bbf_bench.inc

* second filter on the same pins, with its own bias current and loads
IBQ    vddf  ibq   20u
XFQ    vddf  0     ip in qp qn ibq en                                       bbf
RLQP   qp    0     10k
RLQN   qn    0     10k
CLQP   qp    0     1p
CLQN   qn    0     1p

.control
ac lin 1 5e5 5e5
let ratio = v(qp,qn)/v(fp,fn)
let gain_ratio_db = db(ratio)
let phase_diff_deg = 180/pi*ph(ratio)
let iq_gain_db = abs(gain_ratio_db)
let iq_phase_deg = abs(phase_diff_deg)
print gain_ratio_db phase_diff_deg iq_gain_db iq_phase_deg
rusage time tranpoints
.endc
.end
