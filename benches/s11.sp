* ------------------------------------------------------------
* s11.sp : LNA input match across the band, loaded by the pre-amp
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
XBIAS  vdd   0     iref en iblna ibpre ibmxi ibmxq ibvco                    bias
VVCO   ibvco 0     0.7

* 50 ohm port
VS     src   0     dc 0 ac 1
RS     src   rfin  50

* LNA into the pre-amp and both mixers, LO ports held at the tank level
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
ac lin 85 2.40e9 2.484e9
let zin = v(rfin)/(-i(vs))
let s11 = db(abs((zin-50)/(zin+50)))
meas ac s11_db max s11 from=2.400e9 to=2.4835e9
meas ac s11_center find s11 at=2.44e9
rusage time tranpoints
.endc
.end
