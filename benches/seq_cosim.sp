* ------------------------------------------------------------
* seq_cosim.sp : sequencer through d_cosim and kit inverters
* ------------------------------------------------------------
* The library comes from `make seq-lib` (ngspice vlnggen). signoff turns
* $ROOT into the project's root; ngspice does not, so by hand:
*   sed "s#\$ROOT#$PWD#" benches/seq_cosim.sp > build/seq_cosim.sp
*   ngspice -b build/seq_cosim.sp
* The copy must sit one folder below the root, or its includes do not resolve.
* PD falls twice: a first wake, then a second one after a power-down.

.include ../build/kit/sky130.spice
.include ../build/kit/sky130_fd_sc_hd.spice
.param vdd=1.8

* supply
VDD     vdd       0         {vdd}

* 32 MHz clock, 1 ns edges, 50 ohm source
VCLK    clk_src   0         PULSE(0 {vdd} 0 1n 1n 14.625n 31.25n)
RCLK    clk_src   clk       50

* PD: high, low (wake), high (sleep), low (second wake); falls 5 ns after a CLK edge
VPD     pd_src    0         PWL(0 {vdd} 99n {vdd} 100n 0 599n 0 600n {vdd} 724n {vdd} 725n 0)
RPD     pd_src    pd        50

* analog to digital
.model  to_logic  adc_bridge in_low={vdd/2} in_high={vdd/2}
ABRIDGE [pd clk] [pd_d clk_d] to_logic

* sequencer; d_cosim takes each vector's MSB first: in = {pd, clk}
.model  seq_model d_cosim simulation="$ROOT/build/seq/seq_cosim.so"
ASEQ    [pd_d clk_d] [en_bias_d en_vco_d en_mix_d ready_d] seq_model

* digital to analog, 1 ns edges
.model  to_volts  dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
AOUT    [en_bias_d en_vco_d en_mix_d ready_d] [en_bias_a en_vco_a en_mix_a ready_a] to_volts

* two kit inverters on each enable
XBIAS1  en_bias_a vss vss vdd vdd en_bias_n sky130_fd_sc_hd__inv_2
XBIAS2  en_bias_n vss vss vdd vdd en_bias   sky130_fd_sc_hd__inv_2
XVCO1   en_vco_a  vss vss vdd vdd en_vco_n  sky130_fd_sc_hd__inv_2
XVCO2   en_vco_n  vss vss vdd vdd en_vco    sky130_fd_sc_hd__inv_2
XMIX1   en_mix_a  vss vss vdd vdd en_mix_n  sky130_fd_sc_hd__inv_2
XMIX2   en_mix_n  vss vss vdd vdd en_mix    sky130_fd_sc_hd__inv_2
XREADY1 ready_a   vss vss vdd vdd ready_n   sky130_fd_sc_hd__inv_2
XREADY2 ready_n   vss vss vdd vdd ready     sky130_fd_sc_hd__inv_2
VSS     vss       0         0

* estimated wire load on each enable
CBIAS   en_bias   0         20f
CVCO    en_vco    0         20f
CMIX    en_mix    0         20f
CREADY  ready     0         20f

.control
set num_threads=1
save v(pd) v(clk) v(en_bias) v(en_vco) v(en_mix) v(ready)
tran 0.1n 1100n
* first wake, from PD's first fall
meas tran t_bias  trig v(pd) val=0.9 fall=1 targ v(en_bias) val=0.9 rise=1
meas tran t_vco   trig v(pd) val=0.9 fall=1 targ v(en_vco)  val=0.9 rise=1
meas tran t_mix   trig v(pd) val=0.9 fall=1 targ v(en_mix)  val=0.9 rise=1
meas tran t_ready trig v(pd) val=0.9 fall=1 targ v(ready)   val=0.9 rise=1
* second wake, from PD's second fall
meas tran t_bias2  trig v(pd) val=0.9 fall=2 targ v(en_bias) val=0.9 rise=2
meas tran t_vco2   trig v(pd) val=0.9 fall=2 targ v(en_vco)  val=0.9 rise=2
meas tran t_mix2   trig v(pd) val=0.9 fall=2 targ v(en_mix)  val=0.9 rise=2
meas tran t_ready2 trig v(pd) val=0.9 fall=2 targ v(ready)   val=0.9 rise=2
* enables low from 10 ns after PD rises until it falls again
meas tran asleep_bias  max v(en_bias) from=612n to=724n
meas tran asleep_vco   max v(en_vco)  from=612n to=724n
meas tran asleep_mix   max v(en_mix)  from=612n to=724n
meas tran asleep_ready max v(ready)   from=612n to=724n
let en_bias_ns  = t_bias*1e9
let en_vco_ns   = t_vco*1e9
let en_mix_ns   = t_mix*1e9
let ready_ns    = t_ready*1e9
let en_bias2_ns = t_bias2*1e9
let en_vco2_ns  = t_vco2*1e9
let en_mix2_ns  = t_mix2*1e9
let ready2_ns   = t_ready2*1e9
let asleep_max_v = max(max(asleep_bias, asleep_vco), max(asleep_mix, asleep_ready))
print en_bias_ns en_vco_ns en_mix_ns ready_ns
print en_bias2_ns en_vco2_ns en_mix2_ns ready2_ns
print asleep_max_v
.endc
.end
