* ------------------------------------------------------------
* tune.sp : LO frequency on held tune steps, receiver enabled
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

* end of each tune step (e0 to e7) and the steps (coarse, fine), set by the
* caller; steps past the last one are padded beyond t_stop
.param t_max=6p
.param vdd=1.8 arf=0 frf=2.45e9 t_rf=0 iref_dc=20u t_iref=1n t_stop=500n
.param e0=100n e1=150n e2=200n e3=250n e4=300n e5=350n e6=400n e7=450n
.param c0=0.0  c1=0.3  c2=0.6  c3=0.9  c4=1.2  c5=1.5  c6=1.8  c7=1.8
.param f0=0.9  f1=0.9  f2=0.9  f3=0.9  f4=0.9  f5=0.9  f6=0.9  f7=1.8

.include rx_bench.inc

* every block enabled and biased in the operating point, so the transient
* starts from the receiver's settled bias with the QVCO at rest
VEB    en_bias_a 0         DC {vdd}
VEV    en_vco_a  0         DC {vdd}
VEM    en_mix_a  0         DC {vdd}

* tune steps with 0.5 ns edges
VVTC   vtc_src   0         PWL(0 {c0} {e0} {c0} {e0+0.5n} {c1} {e1} {c1} {e1+0.5n} {c2}
+                              {e2} {c2} {e2+0.5n} {c3} {e3} {c3} {e3+0.5n} {c4}
+                              {e4} {c4} {e4+0.5n} {c5} {e5} {c5} {e5+0.5n} {c6}
+                              {e6} {c6} {e6+0.5n} {c7})
VVTF   vtf_src   0         PWL(0 {f0} {e0} {f0} {e0+0.5n} {f1} {e1} {f1} {e1+0.5n} {f2}
+                              {e2} {f2} {e2+0.5n} {f3} {e3} {f3} {e3+0.5n} {f4}
+                              {e4} {f4} {e4+0.5n} {f5} {e5} {f5} {e5+0.5n} {f6}
+                              {e6} {f6} {e6+0.5n} {f7})

.save v(xrx.lip) v(xrx.lin) v(xrx.lqp) v(xrx.lqn)
.option klu
.tran 5p {t_stop} 0 {t_max}

.control
run
write tune.raw v(xrx.lip) v(xrx.lin) v(xrx.lqp) v(xrx.lqn)
.endc
.end
