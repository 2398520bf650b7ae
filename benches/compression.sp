* ------------------------------------------------------------
* compression.sp : gain against input level, receiver started enabled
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

* ten levels of EMF peak (e0 to e9), each held for t_level from t_meas
.param t_max=6p
.param vdd=1.8 vtc=0.9 vtf=0.9 arf=0 frf=2.45e9 t_rf=0 iref_dc=20u t_iref=1n t_noise=45n
.param t_meas=300n t_level=280n t_stop={t_meas+10*t_level}
.param e0=0.2m e1=0.356m e2=0.632m e3=1.12m e4=2m e5=3.56m e6=6.32m e7=11.2m e8=20m e9=35.6m

.include rx_bench.inc

VEB    en_bias_a 0         DC {vdd}
VEV    en_vco_a  0         DC {vdd}
VEM    en_mix_a  0         DC {vdd}

VVTC   vtc_src   0         {vtc}
VVTF   vtf_src   0         {vtf}

* stepped tone in Norton form: the bench's own 50 ohm (RRF, with VRF at
* zero amplitude) is the source impedance, so the pin sees a 50 ohm port
VENV   env       0         PWL(0 {e0} {t_meas+1*t_level} {e0} {t_meas+1*t_level+1n} {e1}
+                              {t_meas+2*t_level} {e1} {t_meas+2*t_level+1n} {e2}
+                              {t_meas+3*t_level} {e2} {t_meas+3*t_level+1n} {e3}
+                              {t_meas+4*t_level} {e3} {t_meas+4*t_level+1n} {e4}
+                              {t_meas+5*t_level} {e4} {t_meas+5*t_level+1n} {e5}
+                              {t_meas+6*t_level} {e5} {t_meas+6*t_level+1n} {e6}
+                              {t_meas+7*t_level} {e6} {t_meas+7*t_level+1n} {e7}
+                              {t_meas+8*t_level} {e7} {t_meas+8*t_level+1n} {e8}
+                              {t_meas+9*t_level} {e8} {t_meas+9*t_level+1n} {e9})
BTONE  0         rfin      I = v(env)*sin(6.283185307179586*{frf}*time)/50

.save v(ip) v(in) v(qp) v(qn) v(xrx.lip) v(xrx.lin) v(xrx.lqp) v(xrx.lqn) v(rfin) i(vdd)
.option klu
.tran 5p {t_stop} 0 {t_max}

.control
run
write compression.raw v(ip) v(in) v(qp) v(qn) v(xrx.lip) v(xrx.lin) v(xrx.lqp) v(xrx.lqn) v(rfin) i(vdd)
.endc
.end
