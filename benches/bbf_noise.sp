* ------------------------------------------------------------
* bbf_noise.sp : filter input noise at 500 kHz, mixer as source
* ------------------------------------------------------------
.include ../build/kit/sky130.spice
.include ../spice/mixer.spice
.include ../spice/bias.spice
.include ../spice/bbf.spice
.param vdd=1.8
.include bbf_bench.inc

* The default solver: KLU breaks .noise.
.control
set filetype=binary
ac lin 1 5e5 5e5
let gain = v(fp,fn)/v(ip,in)
write bbf_gain.raw gain
noise v(fp,fn) IDIFF lin 1 5e5 5e5 1
setplot noise1
write bbf_noise.raw all
rusage time tranpoints
.endc
.end
