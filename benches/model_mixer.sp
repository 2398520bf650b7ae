* ------------------------------------------------------------
* model_mixer.sp : mixer sweep, baseband pin loads
* ------------------------------------------------------------
.include ../build/kit/sky130.spice
.include ../build/kit/sky130_fd_sc_hd.spice
.include ../spice/mixer.spice
.include ../spice/bias.spice

* steps and LO set by the caller; a0 to a7 are EMF peaks, differential.
* After the eight steps the tone moves to frf_pole at level a_pole, for the
* baseband pole.
.param t_max=6p vdd=1.8 frf=2.45e9 f_lo=2.44e9 lo_amp=0.56 lo_cm=0.9
.param t_start=20n t_step=120n
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0 a6=0 a7=0
.param frf_pole=2.64e9 a_pole=0 t_pole=40n

.include model_blocks.inc

* differential source, 50 ohm a side, at the pre-amp coils' level
VENVP  env_pole  0         PWL(0 0 {t_start+8*t_step} 0 {t_start+8*t_step+1n} {a_pole})
BRFP   rfsp      vdd       V = (v(env) * sin(6.283185307179586 * {frf} * time)
+                              + v(env_pole) * sin(6.283185307179586 * {frf_pole} * time)) / 2
BRFN   rfsn      vdd       V = -(v(env) * sin(6.283185307179586 * {frf} * time)
+                              + v(env_pole) * sin(6.283185307179586 * {frf_pole} * time)) / 2
RRFP   rfsp      rfp       50
RRFN   rfsn      rfn       50

.save v(rfp) v(rfn) v(ip) v(in) v(qp) v(qn)
.option klu
.tran 5p {t_start+8*t_step+t_pole} 0 {t_max}

.control
run
write model_mixer.raw v(rfp) v(rfn) v(ip) v(in) v(qp) v(qn)
.endc
.end
