* ------------------------------------------------------------
* wake.sp : wake-up from sleep with the clock stopped, LO at 2.44 GHz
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
.include ../spice/pudu_rx.spice

* tune from the search; asleep with CLK stopped, CLK starts at t_clk and PD
* falls 2 ns after its third rising edge, with IREF
.param t_max=6p
.param vdd=1.8 vtc=0.9 vtf=0.9 arf=2m frf=2.45e9 t_rf=0
.param t_clk=20n t_pd={t_clk+2*31.25n+2n} iref_dc=0 t_iref={t_pd} t_stop={t_pd+700n}

.include macro_bench.inc

* tune pins held
VVTC   vtc_src   0         {vtc}
VVTF   vtf_src   0         {vtf}

* 32 MHz clock from t_clk and PD, 1 ns edges through 50 ohm
VCLK   clk_src   0         PULSE(0 {vdd} {t_clk} 1n 1n 14.625n 31.25n)
RCLK   clk_src   clk       50
VPD    pd_src    0         PWL(0 {vdd} {t_pd} {vdd} {t_pd+1n} 0)
RPD    pd_src    pd        50

* sequencer library for the macro
.model seq_model d_cosim simulation="$ROOT/build/seq/seq_cosim.so"

.save v(ip) v(in) v(qp) v(qn) v(xmacro.xrx.lip) v(xmacro.xrx.lin) v(xmacro.xrx.lqp) v(xmacro.xrx.lqn) v(rfin) v(pd) v(ready) v(xmacro.en_vco) i(vdd)
.option klu
.tran 5p {t_stop} 0 {t_max}

.control
run
write wake.raw v(ip) v(in) v(qp) v(qn) v(xmacro.xrx.lip) v(xmacro.xrx.lin) v(xmacro.xrx.lqp) v(xmacro.xrx.lqn) v(rfin) v(pd) v(ready) v(xmacro.en_vco) i(vdd)
.endc
.end
