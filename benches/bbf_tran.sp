* ------------------------------------------------------------
* bbf_tran.sp : filter alone, enable, 250 kHz tone, sleep
* ------------------------------------------------------------
.include ../build/kit/sky130.spice
.include ../spice/bbf.spice
.param vdd=1.8

* EN high at 1 us, low at 16 us; inputs at the pins' level, 2 mV differential
VDD    vdd   0     {vdd}
VEN    en    0     pwl(0 0 1u 0 1.001u {vdd} 16u {vdd} 16.001u 0)
IBF    vdd   ibf   20u
VCM    cm    0     {vdd-0.5}
VINP   inp   cm    sin(0 1m 250k 0 0)
VINN   inn   cm    sin(0 -1m 250k 0 0)
XF     vdd   0     inp inn fp fn ibf en                                     bbf
RLFP   fp    0     10k
RLFN   fn    0     10k
CLFP   fp    0     1p
CLFN   fn    0     1p

.control
tran 10n 20u 0 10n
let out = v(fp,fn)
meas tran peak_early max out from=3u to=7u
meas tran peak_late max out from=11u to=15u
let settle_error_db = abs(db(peak_early/peak_late))
let out_gain_db = db(peak_late/2m)
meas tran out_asleep_p max v(fp) from=19u to=20u
meas tran out_asleep_n max v(fn) from=19u to=20u
let out_asleep_mv = max(out_asleep_p, out_asleep_n)*1e3
print settle_error_db out_gain_db out_asleep_mv
rusage time tranpoints
.endc
.end
