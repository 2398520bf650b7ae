* ------------------------------------------------------------
* hold.sp : receiver enabled from the start, tune held, tone on
* ------------------------------------------------------------
.include ../build/kit/sky130.spice
.include ../build/kit/sky130_fd_sc_hd.spice
.include ../spice/lna.spice
.include ../spice/preamp.spice
.include ../spice/mixer.spice
.include ../spice/qvco_core.spice
.include ../spice/bias.spice
.include ../spice/qvco.spice
.include ../spice/rx.spice

* tune from the search; measured over two IF periods after t_meas
.param t_max=6p
.param vdd=1.8 vtc=0.9 vtf=0.9 arf=2m frf=2.45e9 t_rf=0 iref_dc=20u t_iref=1n
.param t_meas=300n t_stop={t_meas+225n}

.include rx_bench.inc

* every block enabled and biased in the operating point, so the transient
* starts from the receiver's settled bias with the QVCO at rest
VEB    en_bias_a 0         DC {vdd}
VEV    en_vco_a  0         DC {vdd}
VEM    en_mix_a  0         DC {vdd}

* tune pins held
VVTC   vtc_src   0         {vtc}
VVTF   vtf_src   0         {vtf}

.save v(ip) v(in) v(qp) v(qn) v(xrx.lip) v(xrx.lin) v(xrx.lqp) v(xrx.lqn) v(rfin)
.option klu
.tran 5p {t_stop} 0 {t_max}

.control
run
write hold.raw v(ip) v(in) v(qp) v(qn) v(xrx.lip) v(xrx.lin) v(xrx.lqp) v(xrx.lqn) v(rfin)
.endc
.end
