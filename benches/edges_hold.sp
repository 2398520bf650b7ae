* ------------------------------------------------------------
* edges_hold.sp : both band edges held in one run, tone on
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

* tune from the search: the low edge from the start, the high edge from
* t_switch, each measured over two IF periods; the tone follows the LO
.param t_max=6p
.param vdd=1.8 vtc_low=0.8 vtc_high=1.2 vtf=0.9 a_tone=2m f_low=2.41e9 f_high=2.4935e9
.param t_rf=0 iref_dc=20u t_iref=1n t_switch=525n t_stop=870n

* the bench's own tone is off: BTONE below drives the pin through RRF
.param arf=0 frf=2.45e9
.include rx_bench.inc

* every block enabled and biased in the operating point, so the transient
* starts from the receiver's settled bias with the QVCO at rest
VEB    en_bias_a 0         DC {vdd}
VEV    en_vco_a  0         DC {vdd}
VEM    en_mix_a  0         DC {vdd}

* tune pins: one step at t_switch with a 0.5 ns edge
VVTC   vtc_src   0         PWL(0 {vtc_low} {t_switch} {vtc_low} {t_switch+0.5n} {vtc_high})
VVTF   vtf_src   0         {vtf}

* tone in Norton form, 2 mV EMF peak behind RRF's 50 ohm (VRF at zero
* amplitude); it moves to the high edge's frequency with the tune step
BTONE  0         rfin      I = {a_tone}*(time < {t_switch} ? sin(6.283185307179586*{f_low}*time) : sin(6.283185307179586*{f_high}*time))/50

.save v(ip) v(in) v(qp) v(qn) v(xrx.lip) v(xrx.lin) v(xrx.lqp) v(xrx.lqn) v(rfin)
.option klu
.tran 5p {t_stop} 0 {t_max}

.control
run
write edges_hold.raw v(ip) v(in) v(qp) v(qn) v(xrx.lip) v(xrx.lin) v(xrx.lqp) v(xrx.lqn) v(rfin)
.endc
.end
