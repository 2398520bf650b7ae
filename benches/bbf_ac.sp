* ------------------------------------------------------------
* bbf_ac.sp : filter response from the mixer's pins
* ------------------------------------------------------------
.include ../build/kit/sky130.spice
.include ../spice/mixer.spice
.include ../spice/bias.spice
.include ../spice/bbf.spice
.param vdd=1.8
.include bbf_bench.inc

.control
op
let pin_cm_v = v(ip)
let out_cm_v = (v(fp)+v(fn))/2
let current_ma = i(vmf)*1e3
print pin_cm_v out_cm_v current_ma

ac dec 100 1e4 1e7
let gain = db(v(fp,fn)/v(ip,in))
meas ac gain_db find gain at=1e4
let relative = gain - gain_db
meas ac f3db_hz when relative=-3 fall=1
let f3db_mhz = f3db_hz/1e6
print f3db_mhz

* passband flatness to 500 kHz
meas ac passband_max max relative from=1e4 to=5e5
meas ac passband_min min relative from=1e4 to=5e5
let flatness_db = max(passband_max, -passband_min)
print flatness_db

* attenuation below the passband gain
meas ac gain_2mhz find relative at=2e6
meas ac gain_3mhz find relative at=3e6
meas ac gain_4mhz find relative at=4e6
let reject_2mhz_db = -gain_2mhz
let reject_3mhz_db = -gain_3mhz
let reject_4mhz_db = -gain_4mhz
print reject_2mhz_db reject_3mhz_db reject_4mhz_db
rusage time tranpoints
.endc
.end
