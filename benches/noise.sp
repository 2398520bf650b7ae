* ------------------------------------------------------------
* noise.sp : LNA and pre-amp noise figure, loaded by both mixers
* ------------------------------------------------------------
.include ../build/kit/sky130.spice
.include ../spice/lna.spice
.include ../spice/preamp.spice
.include ../spice/mixer.spice
.include ../spice/bias.spice
.param vdd=1.8

* supplies and bias
VDD    vdd   0     {vdd}
IREF   vdd   iref  20u
VEN    en    0     {vdd}
XBIAS  vdd   0     iref en iblna_m ibpre_m ibmxi_m ibmxq_m ibvco          bias
VVCO   ibvco 0     0.7

* ammeters on the mirror outputs
VMLNA  iblna_m iblna 0
VMPRE  ibpre_m ibpre 0
VMMXI  ibmxi_m ibmxi 0
VMMXQ  ibmxq_m ibmxq 0

* source: noiseless 50 ohm, its noise is added back at 290 K in the post
VS     src   0     dc 0 ac 1
RS     src   rfin  50 noisy=0

* LNA, pre-amp and both mixers as its load, LO ports held at the tank level
XLNA   vdd   0     rfin lnaout iblna en                                     lna
XPRE   vdd   0     lnaout rfp rfn ibpre en                                  preamp
XMXI   vdd   0     rfp rfn lo lo bip bin ibmxi en                           mixer
XMXQ   vdd   0     rfp rfn lo lo bqp bqn ibmxq en                           mixer
VLO    lo    0     0.9
RBIP   bip   0     10k
RBIN   bin   0     10k
RBQP   bqp   0     10k
RBQN   bqn   0     10k

* estimated wire loads, as in rx
CWLNA  lnaout 0    30f
CWRFP  rfp   0     50f
CWRFN  rfn   0     50f

.control
set filetype=binary
op

* mixer stack and bias lines
let mix_bb_v     = v(bip)
let mix_lo_bias_v = v(xmxi.lob)
let mix_quad_vds_v = v(bip) - v(xmxi.dp)
let mix_rf_vds_v = v(xmxi.dp) - v(xmxi.sp)
let mix_tail_vds_v = v(xmxi.sp) - v(xmxi.te)
print mix_bb_v mix_lo_bias_v mix_quad_vds_v mix_rf_vds_v mix_tail_vds_v
let ib_lna_ua = i(vmlna)*1e6
let ib_pre_ua = i(vmpre)*1e6
let ib_mix_ua = i(vmmxi)*1e6
let ib_vco_ua = i(vvco)*1e6
print ib_lna_ua ib_pre_ua ib_mix_ua ib_vco_ua
noise v(rfp,rfn) VS lin 3 2.40e9 2.48e9
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
ac lin 3 2.40e9 2.48e9
let gain = v(rfp,rfn)
write gain.raw gain

* stage gains, pin to LNA drain and LNA drain to pre-amp outputs
let gain_lna = db(v(lnaout)/v(rfin))
let gain_pre = db(v(rfp,rfn)/v(lnaout))
meas ac gain_lna_db find gain_lna at=2.44e9
meas ac gain_pre_db find gain_pre at=2.44e9

* pre-amp balance, OUTP against OUTN
let pre_ratio = mag(v(rfp))/mag(v(rfn))
let pre_phase = 180/pi*cph(v(rfp)/v(rfn))
meas ac pre_ratio find pre_ratio at=2.44e9
meas ac pre_phase_deg find pre_phase at=2.44e9
rusage time tranpoints
.endc
.end
