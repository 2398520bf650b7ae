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

* start, hold of each step, and the steps (coarse, fine) set by the caller
.param t_max=5p
.param vdd=1.8 arf=0 frf=2.45e9 t_rf=0 t_iref=1n
.param t_start=200n t_hold=20n n_steps=8
.param c0=0.0  c1=0.3  c2=0.6  c3=0.9  c4=1.2  c5=1.5  c6=1.8  c7=1.8
.param f0=0.9  f1=0.9  f2=0.9  f3=0.9  f4=0.9  f5=0.9  f6=0.9  f7=1.8

.include rx_bench.inc

* every block enabled from the start
VEB    en_bias_a 0         PWL(0 0 1n {vdd})
VEV    en_vco_a  0         PWL(0 0 1n {vdd})
VEM    en_mix_a  0         PWL(0 0 1n {vdd})

* tune steps with 0.5 ns edges
VVTC   vtc_src   0         PWL(0 {c0} {t_start+1*t_hold} {c0} {t_start+1*t_hold+0.5n} {c1}
+                              {t_start+2*t_hold} {c1} {t_start+2*t_hold+0.5n} {c2}
+                              {t_start+3*t_hold} {c2} {t_start+3*t_hold+0.5n} {c3}
+                              {t_start+4*t_hold} {c3} {t_start+4*t_hold+0.5n} {c4}
+                              {t_start+5*t_hold} {c4} {t_start+5*t_hold+0.5n} {c5}
+                              {t_start+6*t_hold} {c5} {t_start+6*t_hold+0.5n} {c6}
+                              {t_start+7*t_hold} {c6} {t_start+7*t_hold+0.5n} {c7})
VVTF   vtf_src   0         PWL(0 {f0} {t_start+1*t_hold} {f0} {t_start+1*t_hold+0.5n} {f1}
+                              {t_start+2*t_hold} {f1} {t_start+2*t_hold+0.5n} {f2}
+                              {t_start+3*t_hold} {f2} {t_start+3*t_hold+0.5n} {f3}
+                              {t_start+4*t_hold} {f3} {t_start+4*t_hold+0.5n} {f4}
+                              {t_start+5*t_hold} {f4} {t_start+5*t_hold+0.5n} {f5}
+                              {t_start+6*t_hold} {f5} {t_start+6*t_hold+0.5n} {f6}
+                              {t_start+7*t_hold} {f6} {t_start+7*t_hold+0.5n} {f7})

.save v(xrx.lip) v(xrx.lin) v(xrx.lqp) v(xrx.lqn)
.tran 5p {t_start+n_steps*t_hold} 0 {t_max}

.control
run
write tune.raw v(xrx.lip) v(xrx.lin) v(xrx.lqp) v(xrx.lqn)
.endc
.end
