* ------------------------------------------------------------
* model_rx.sp : receiver model, one or two tones at the port
* ------------------------------------------------------------

* fitted terms and the stimulus, set by the caller
.param t_max=6p t_stop=400n
.param arf=2m frf=2.45e9 arf2=0 frf2=2.451e9
.param f_lo=2.44e9 lo_lag=90 f_ref=2.45e9 r_in=50 v_cm=0.9
.param lna_a1=1 lna_a3=0 lna_phase=0 lna_f0=2.45e9 lna_q=1
.param pre_a1=1 pre_a3=0 pre_phase=0 pre_f0=2.45e9 pre_q=1
.param mxi_a1=1 mxi_a3=0 mxi_phase=0 mxq_a1=1 mxq_a3=0 mxq_phase=0 f_pole=100e6

* model
NRX    rfin ip in qp qn   rxm
.model rxm rx_model r_in={r_in} f_lo={f_lo} lo_lag={lo_lag} f_ref={f_ref} v_cm={v_cm}
+ lna_a1={lna_a1} lna_a3={lna_a3} lna_phase={lna_phase} lna_f0={lna_f0} lna_q={lna_q}
+ pre_a1={pre_a1} pre_a3={pre_a3} pre_phase={pre_phase} pre_f0={pre_f0} pre_q={pre_q}
+ mxi_a1={mxi_a1} mxi_a3={mxi_a3} mxi_phase={mxi_phase}
+ mxq_a1={mxq_a1} mxq_a3={mxq_a3} mxq_phase={mxq_phase} f_pole={f_pole}

* baseband pin loads
RLIP   ip        0         10k
CLIP   ip        0         1p
RLIN   in        0         10k
CLIN   in        0         1p
RLQP   qp        0         10k
CLQP   qp        0         1p
RLQN   qn        0         10k
CLQN   qn        0         1p

* RF port: 50 ohm, tones as EMF peaks
VRF1   rfsrc     mid       DC 0 SIN(0 {arf} {frf})
VRF2   mid       0         DC 0 SIN(0 {arf2} {frf2})
RRF    rfsrc     rfin      50

.save v(ip) v(in) v(qp) v(qn) v(rfin)
.option klu
.tran 5p {t_stop} 0 {t_max}

.control
pre_osdi rx_model.osdi
run
write model_rx.raw v(ip) v(in) v(qp) v(qn) v(rfin)
.endc
.end
