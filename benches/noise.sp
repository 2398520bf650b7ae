* noise.sp : LNA and pre-amp noise figure, loaded by both mixers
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
XBIAS  vdd   0     iref en iblna ibpre ibmxi ibmxq ibvco                    bias
VVCO   ibvco 0     0.7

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
.endc
.end
