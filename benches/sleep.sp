* ------------------------------------------------------------
* sleep.sp : supply current asleep, clock stopped, reference off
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
.include ../spice/pudu_rx.spice

* asleep from t = 0: PD high, CLK held low, IREF never on, no tone
.param vdd=1.98 arf=0 frf=2.45e9 t_rf=0 iref_dc=0 t_iref=1 t_noise=1

.include macro_bench.inc

* tune pins held mid-range
VVTC   vtc_src   0         0.9
VVTF   vtf_src   0         0.9

* CLK held low, PD high, through 50 ohm
VCLK   clk_src   0         0
RCLK   clk_src   clk       50
VPD    pd_src    0         {vdd}
RPD    pd_src    pd        50

* sequencer library for the macro
.model seq_model d_cosim simulation="$ROOT/build/seq/seq_cosim.so"

.save i(vdd) v(ip) v(in) v(qp) v(qn) i(vvtc) i(vvtf)
.tran 0.1n 300n 0 1n

.control
run

* supply, pins and tune sources, averaged once settled
meas tran idd_avg   avg i(vdd)   from=200n to=300n
meas tran ip_avg    avg v(ip)    from=200n to=300n
meas tran in_avg    avg v(in)    from=200n to=300n
meas tran qp_avg    avg v(qp)    from=200n to=300n
meas tran qn_avg    avg v(qn)    from=200n to=300n
meas tran ivtc_avg  avg i(vvtc)  from=200n to=300n
meas tran ivtf_avg  avg i(vvtf)  from=200n to=300n

let idd_analog_ua = -idd_avg*1e6
let pins_ua = (ip_avg + in_avg + qp_avg + qn_avg)/10e3*1e6
let tune_ua = (abs(ivtc_avg) + abs(ivtf_avg))*1e6
print idd_analog_ua pins_ua tune_ua
write sleep.raw i(vdd)
rusage time tranpoints
.endc
.end
