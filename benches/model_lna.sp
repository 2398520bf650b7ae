* ------------------------------------------------------------
* model_lna.sp : LNA sweep, loaded by the pre-amp and mixers
* ------------------------------------------------------------
.include ../build/kit/sky130.spice
.include ../build/kit/sky130_fd_sc_hd.spice
.include ../spice/lna.spice
.include ../spice/preamp.spice
.include ../spice/mixer.spice
.include ../spice/bias.spice

* steps and LO set by the caller; a0 to a7 and a_band are EMF peaks
.param t_max=6p vdd=1.8 frf=2.45e9 f_lo=2.44e9 lo_amp=0.56 lo_cm=0.9
.param t_start=20n t_step=30n
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0 a6=0 a7=0
.param frf_low=2.41e9 frf_high=2.4935e9 a_band=0

.include model_blocks.inc

* stage under test and the pre-amp as its load
XLNA   vdd 0 rfin lnaout iblna en                                        lna
XPRE   vdd 0 lnaout rfp rfn ibpre en                                     preamp
CWLNA  lnaout    0         30f

* band-edge tones after the eight steps, at level a_band
VENVL  env_low   0         PWL(0 0 {t_start+8*t_step} 0 {t_start+8*t_step+1n} {a_band}
+                              {t_start+9*t_step} {a_band} {t_start+9*t_step+1n} 0)
VENVH  env_high  0         PWL(0 0 {t_start+9*t_step} 0 {t_start+9*t_step+1n} {a_band})

* RF port, 50 ohm
BRF    rfsrc     0         V = v(env) * sin(6.283185307179586 * {frf} * time)
+                            + v(env_low) * sin(6.283185307179586 * {frf_low} * time)
+                            + v(env_high) * sin(6.283185307179586 * {frf_high} * time)
RRF    rfsrc     rfin      50

.save v(rfin) v(lnaout)
.option klu
.tran 5p {t_start+10*t_step} 0 {t_max}

.control
run
write model_lna.raw v(rfin) v(lnaout)
.endc
.end
