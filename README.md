# pudu-rx

pudu-rx is a hard macro for a wearable patient-monitor SoC: a 2.4 GHz direct-conversion receive
front-end on SKY130 at 1.8 V. RF from a 50 ohm port becomes differential I and Q baseband with at
least 25 dB of conversion gain across 2.400 to 2.4835 GHz, and the macro wakes within 500 ns so
that the radio can sleep between packets. Every block is hand-written SPICE on the kit's
`nfet_01v8`, `pfet_01v8`, `cap_mim_m3_1` and `res_high_po`; the wake-up sequencer is
synthesisable SystemVerilog that runs inside the ngspice transient through `d_cosim` and
Verilator.

## 1. Block diagram

```
             LNA                    pre-amp                  mixer I (gated load header)
RFIN --||--Lg--M1/M2 cascode--||--M1   M2 (gate AC ground)--+==||== degenerated RF pair + quad --> IP, IN
 50 ohm    Ls   Ld tank, loaded tail with a tuning coil,    |               ^ LO_I
                           two coil tanks                   +==||== mixer Q ----------------> QP, QN
                                                                            ^ LO_Q (lags LO_I by 90 deg)
     VTC, VTF --> QVCO core (drawn): two complementary cross-coupled VCOs, coupling pairs with a
                  30 to 40 deg lag (Q drives I directly, I drives Q crossed), two banks of nfet
                  varactors and a fine node on each tank node, AC-coupled through MIM and biased
                  from two levels shared by the four tank sides; tail and tail capacitor. One
                  2.75 nH coil per tank outside the core
IREF --> bias: mirrors --> a bias line into each block
PD, CLK --> seq (d_cosim) --> two kit inverters each --> EN_BIAS, EN_VCO, EN_MIX to the blocks, READY, READY_BB
```

The macro's top is subcircuit `pudu_rx` in `spice/pudu_rx.spice`. It holds the receiver `rx`
(`spice/rx.spice`), the sequencer as a `d_cosim` instance between an input and an output bridge,
and two kit inverters (`sky130_fd_sc_hd__inv_2`) on each enable, on READY and on READY_BB.

The QVCO core is drawn by `layout/qvco_core.py` and simulated from its extraction in every row
that the specification marks as extracted; the other blocks are simulated from their schematics
with estimated wire loads. The layout is described in `doc/qvco-layout.md`.

![QVCO core layout](doc/plots/qvco_core.png)

## 2. Pins

The macro's pins are listed in the table below. They are the ports of `pudu_rx`, in the order
VDD, VSS, RFIN, IP, IN, QP, QN, VTC, VTF, IREF, CLK, PD, READY, READY_BB.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFIN | input | RF from a 50 ohm port, DC-blocked inside |
| IP, IN, QP, QN | output | differential I and Q baseband, 0 V asleep |
| VTC, VTF | input | coarse and fine tune, 0 to 1.8 V |
| IREF | input | 20 uA reference current, sunk by the macro |
| CLK | input | 32 MHz sequencer clock |
| PD | input | power-down, high asleep; high while VDD comes up (no power-on reset) |
| READY | output | high once I and Q at IP to QN are settled |
| READY_BB | output | high once the filtered baseband outputs are settled |

PD high clears every output of the sequencer at once, with or without a clock. The sequencer has
no power-on reset, so PD must be high while VDD comes up. After PD falls, EN_BIAS rises on the
first or second CLK edge, once the release has passed a two-flop synchroniser. The later outputs
follow at the counts of `rtl/seq.sv` listed below.

| Output | Count | Clocks after EN_BIAS | Time after EN_BIAS at 32 MHz | Meaning |
|---|---|---|---|---|
| EN_BIAS | | 0 | 0 | bias on |
| EN_VCO | N1 | 2 | 62.5 ns | QVCO on while the gate bias settles |
| EN_MIX | N2 | 6 | 187.5 ns | mixers on, QVCO started |
| READY | N3 | 10 | 312.5 ns | I and Q at IP to QN settled |
| READY_BB | N4 | 48 | 1.5 us | filtered baseband outputs settled |

READY_BB is provided for the channel-select filter that will follow IP to QN. The filter will be
enabled by EN_BIAS, so it settles from the first step of the sequence. N4 covers READY's 10
clocks plus a first estimate of 0.6 us for the filter (1 dB settling of a 250 kHz tone at a
0.7 MHz corner), with margin for the slowest RC corner. The filter is not built yet, and its
settling must still be shown on the model (`model_filter` in `signoff/pending`).

## 3. Results

The table below gives every row of the specification at its worst corner, from
`signoff run signoff/rx.toml` and `signoff run signoff/qvco.toml` as `.ci/run` ran them in a fresh
clone of commit 4f082b2 on 2026-12-24 (corners tt, ss_cold, ss_hot, ff_hot, ff_hot_lv and the
project's ss_cold_lo; eight fixed-seed mismatch samples at tt for the mismatch rows). The source
column says what each figure was simulated from: "extracted" means the receiver with the QVCO
core from its extracted layout and every other block from its schematic with estimated wire
loads, "schematic" means blocks from their schematics alone, and "model" means the Verilog-A
model fitted from block sweeps in the same run (`doc/model.md`). The input P1dB is the one figure outside CI, from `make compression` on commit 91bde1c
(`doc/compression.md`).

| Row | Limit | Result | Worst corner | Bench | Source |
|---|---|---|---|---|---|
| Conversion gain, typical | >= 25 dB | 38.3 dB | tt | typical | extracted |
| I/Q phase error, typical | <= 3 deg | 0.11 deg | tt | typical | extracted |
| Active power, typical | <= 36 mW | 31.9 mW | tt | typical | extracted |
| Conversion gain after wake-up | >= 25 dB | 31.4 dB | ff_hot_lv | wake | extracted |
| I/Q phase error after wake-up | <= 3 deg | 0.62 deg | ss_cold | wake | extracted |
| Wake-up time | <= 500 ns | 375.8 ns | ss_cold | wake | extracted |
| Lowest LO frequency | <= 2400 MHz | 2264.3 MHz | ss_cold_lo | edges | extracted |
| Highest LO frequency | >= 2483.5 MHz | 2582.6 MHz | ff_hot_lv | edges | extracted |
| I/Q phase error at 2.400 GHz | <= 3 deg | 0.38 deg | ss_cold | edges | extracted |
| I/Q phase error at 2.4835 GHz | <= 3 deg | 0.60 deg | ss_cold | edges | extracted |
| Phase error at 2.400 GHz, mismatch | <= 3 deg | 0.74 deg | tt, sample 6 | edges | extracted |
| Phase error at 2.4835 GHz, mismatch | <= 3 deg | 0.75 deg | tt, sample 6 | edges | extracted |
| Gain at 2.400 GHz (own row) | >= 25 dB | 31.4 dB | ss_hot | edges | extracted |
| Gain at 2.4835 GHz (own row) | >= 25 dB | 29.6 dB | ff_hot_lv | edges | extracted |
| Input P1dB (make compression, not a CI row) | >= -40 dBm (plan) | -36.6 dBm | tt | compression | extracted |
| Gate-to-channel voltage, varactors and tank devices, settled oscillation (own row; over 1.98 V while starting from sleep with a tune pin low, open) | <= 1.98 V | 1.85 V | ff_hot | startup | extracted |
| Noise figure, LNA and pre-amp | <= 5 dB | 3.48 dB | ff_hot_lv | noise | schematic |
| Sleep current | <= 5 uA | 0.45 uA | ff_hot | sleep | extracted |
| QVCO start-up, receiver configuration | <= 200 ns | 26.5 ns | ss_cold | startup | extracted |
| QVCO start-up, drawn core alone | <= 200 ns | 26.5 ns | ss_cold | startup | extracted |
| DRC (KLayout and Magic decks), LVS | 0 errors, match | 0, match | - | qvco.toml | layout |
| S11 across the band (stretch) | <= -10 dB | -13.5 dB | ss_cold_lo | s11 | schematic |
| Sequencer bench failures | 0 | 0 of 1,464,575 checks | - | seq | logic |
| Unknown outputs after reset | 0 | 0 | - | seq | logic |
| Model gain against transistors | <= 1 dB | 0.25 dB | ss_cold | model | model and extracted |
| IIP3 on the model (stretch, not met) | >= -20 dBm | -25.1 dBm | tt | model | model |
| Sequencer setup slack, routed, 5 % derate | >= 0 ns | 22.11 ns | slow | flow | layout |
| Sequencer hold slack, routed, 5 % derate | >= 0 ns | 0.104 ns | fast | flow | layout |
| Sequencer route violations | 0 | 0 | - | flow | layout |

The sequencer's slack and route figures come from the flow bench of the same run and are
described in `doc/flow.md`. The model's gain lies within 0.01 to 0.32 dB of the transistors' at
the six corners, and its two-tone intercept over 22.5 dB of input is recorded in `doc/iip3.md`
(`make iip3` on commit 4f082b2, -25.0 dBm). Each RF stage of the model is a band-pass fitted in the same sweeps, and across the band the model is within 0.22 dB of the transistors at 2.400, 2.44 and 2.4835 GHz at every corner (`make model-band` on commit 5ac4012, `doc/model-band.md`). The stretch row `iip3` asks for -20 dBm and is printed as missed; it
gates nothing. The four planted faults (mixer header polarity, LNA wire load, READY clear, a
coupling finger in the layout) were each caught by their rows in the same run.

The phase error over the eight mismatch samples is at most 1.16 deg (tt, sample 1), against 1.95
deg on the signed-off core. With no mismatch, at tt, the receiver with the extracted core gives
0.11 deg at both band edges (edges bench, same run). The longer record over 30 samples at
tt and at ss_cold is `doc/mismatch.md` (`make mismatch` on commit 824aa1c): at tt the worst of 30
samples is 1.61 deg, but at ss_cold 3 and 4 of 30 samples exceed 3 deg at 2.400 and 2.4835 GHz
(worst 5.61 deg), so the quadrature holds over mismatch at tt only; this is open in
`signoff/pending`. Every ss_cold sample now starts and holds. The spread at tt came from the
coupling lag resistors, the QVCO's tail mirrors and each mixer's one-finger tail diode, which
were enlarged (design note 78).

The varactor gates sit on two levels shared by the four tank sides, VGA at 0.72 VDD for bank A
and bank A's fine node and VGB at 0.45 VDD for bank B, each gate node on its own 2.6 kohm
resistor, and bank A's fine varactor has its channel on 0.65 VTF. In settled oscillation the peak
gate-to-channel voltage of any varactor or tank-connected device is 1.85 V at ff_hot (row
gate_oxide, printed by the start-up bench at four tune settings from the enabled operating point)
and 1.947 V at the ss_cold_hv crossing (`make crossings`, `doc/crossings.md`), within the 1.98 V
of the 1.8 V devices (design notes 69 and 78 to 81). While the QVCO starts from sleep with a tune
pin low, the varactors' gate-to-channel voltage exceeds 1.98 V: asleep the level dividers are off
and every gate node rests at VDD, and the tank swing builds before the gate nodes have settled to
VGA and VGB through their 2.6 kohm. No row covers the start from sleep yet; it is open in
`signoff/pending` (oxide_wake).

The LO's supply pushing, from the start-up bench with both supplies stepped down by 50 mV at
VTC = VTF = 0.9 V, is given below. At every corner the QVCO held in the wrong quadrature mode at
full amplitude and then released returns to the intended sense, in 0.6 to 6.1 ns (same run).

| Corner | tt | ss_cold | ss_hot | ff_hot | ff_hot_lv | ss_cold_lo |
|---|---|---|---|---|---|---|
| Pushing (MHz/V) | -223 | -194 | -175 | -216 | -202 | -160 |

`.ci/run` took 27 min 8 s on 8 cores in that run (1628 s in `make test`: rx rows 1241 s, rx
faults 339 s, qvco rows 261 s), against 20 min 51 s for commit 5e06dde with the same time points; a
copy of the tt edges deck ran 5 % faster alone on the later receiver, so the difference lies in the
machine's load (`doc/bench-speed.md`). The receiver's configuration ends SIGNOFF OPEN, with only the
filter's I/Q match rows open. The coarse tune searches run at a 15 ps step with each
count referred to the 5.9 ps step of the runs that use it, every transient deck uses KLU, and the
model bench's block sweeps run side by side (design note 83); `doc/bench-speed.md` gives each
bench's time and the figures of the faster benches against the earlier ones.

Every receiver bench that runs the QVCO simulated the extracted core: each run folder's cell list
names it as extracted by the project. The sleep current is 0.11 uA simulated plus 0.34 uA of
sequencer leakage estimated from the kit's Liberty at ff, 100 C, since the `d_cosim` model draws
no current. The noise figure is a schematic `.noise` result with the source resistor noiseless
and its noise added back at 290 K. The crossings of the ranges are recorded in
`doc/crossings.md` and the gain against input level in `doc/compression.md`. What is not met or
not built is listed in `signoff/pending`.

### 3.1 Channel-select filter

`spice/bbf.spice` holds the baseband channel-select filter, subcircuit `bbf` (VDD, VSS, INP, INN,
OUTP, OUTN, IB, EN), of which two will sit behind the I and Q pins. It is a fourth-order
Butterworth low-pass of 1.0 MHz: an NMOS transconductor with its gates on the pins, then a
multiple-feedback biquad of Q 1.31 and one of Q 0.54, each around a two-stage amplifier with its
own common-mode loop to 0.55 VDD. It has 50 MOS and sinks a 20 uA IB. EN low turns every tail
off and pulls both outputs to VSS. The rows below are from the same `.ci/run` of commit 4f082b2,
on the schematic, with the filter driven from the I mixer at each corner's operating point and
its 20 uA IB from the bench (`benches/bbf_bench.inc`), since the bias block has no line for it
yet.

| Row | Limit | Result | Worst corner |
|---|---|---|---|
| bbf_f3db | 0.7 to 1.4 MHz | 0.730 to 1.330 MHz | ff_hot_lv, ss_cold_lo |
| bbf_flatness (to 500 kHz) | <= 1 dB | 0.30 dB | tt |
| bbf_reject_2mhz, 3mhz, 4mhz | >= 12, 25, 35 dB | 15.0, 28.8, 38.7 dB | ss_cold_lo |
| bbf_current | <= 0.6 mA at tt | 0.593 mA | tt |
| bbf_phase_margin (4 loops) | >= 60 deg | 66.7 deg | ss_cold |
| bbf_noise (500 kHz) | <= 10 nV/sqrt(Hz) | 9.25 nV/sqrt(Hz) | ff_hot_lv |
| bbf_iq_gain, bbf_iq_phase (8 samples) | <= 0.2 dB, 1 deg | 29.0 dB, 28.2 deg (3 and 4 of 8 samples missed) | tt, sample 5 (design note 90) |

The passband gain is 27.2 to 30.7 dB. The I/Q match misses because the mixer's DC offset is
amplified by the DC-coupled filter, and stays in `signoff/pending`. The filters are not yet inside the macro, and their 27 to 31 dB of gain would clip the -50 dBm test tone's 90 mV at the pins; both are open in `signoff/pending` (bbf_macro, bbf_headroom), as are the settling row on the model, `make filter-record` and the datasheet's filter section.

## 4. Commands

`make typical` runs the whole receiver at tt and prints gain, I/Q phase error and supply current.
`make wake` steps PD low at every corner and prints wake-up time, gain and phase error.
`make model` fits the Verilog-A model at every corner and prints its gain against the transistors;
`make iip3` runs the long two-tone test on the model fitted at tt and records it in `doc/iip3.md`.
`make mismatch` runs the edges bench over 30 mismatch samples at tt and at ss_cold and records
the phase error's mean, standard deviation, worst sample and estimated yield in `doc/mismatch.md`.
`make bench-times` prints the CPU, elapsed and simulated time of every ngspice run in a sign-off run
folder (`BENCH_TIMES_RUN`, by default `build/signoff/rx`), and refuses a log that gives no elapsed time.
`make flow` takes the sequencer through the stock OpenROAD flow and prints its routed slack at the
slow and fast corners and its route violations. `make layout` draws the QVCO core (`build/layout/qvco_core.gds`) and extracts it
(`build/layout/qvco_core.pex.spice`). `make test` runs the measurement tests and then
`signoff run` on every configuration in `signoff/`, all at once and each with six times the cores,
because signoff divides its cores among a configuration's faults (`doc/bench-speed.md`). On first use the Makefile builds a local
Python environment (`.venv`) with the packages in `requirements.txt`, the sequencer's `d_cosim`
library and benches in `build/seq`, and the kit includes in `build/kit` from `$PDK_ROOT`. The
layout script runs under `$PYTHON_EXE`, which must import klayout.

The commands and their run times on 8 cores are listed below.

| Command | What it runs | Time on 8 cores |
|---|---|---|
| `make layout` | the core drawn, then Magic's capacitance extraction | 10 s |
| `make typical` | tune search, then the receiver waking from PD at tt | about 4 min (209 CPU-s in the `.ci/run` of commit 5e06dde) |
| `make wake` | the same from sleep with the clock stopped, six corners | about 5 min (estimate: 210 CPU-s a corner in the `.ci/run` of commit 5e06dde, six at once) |
| `make model` | model bench at the six corners, then the table of model against transistor gain (`doc/model.md`) | about 6 min (estimate: 277 CPU-s a corner in the `.ci/run` of commit 5e06dde, six at once) |
| `make iip3` | model bench at tt, then a two-tone sweep of the model over 22.5 dB (`doc/iip3.md`) | about 7 min (estimate: the model bench's 277 CPU-s and the sweep of the model, not run with the present benches) |
| `make compression` | gain against input level, -70 to -25 dBm, at tt and ff_hot_lv (`doc/compression.md`) | about 31 min with the earlier benches; not run with the present ones |
| `make crossings` | block benches at the crossings of the ranges (`doc/crossings.md`) | noise, s11 and startup in about 12 min on commit 98b47a9 beside `make mismatch`; its qvco_tune runs hit signoff's 30 min time-out there and were run again alone (`signoff sim benches/crossings.toml qvco_tune`, about 17 min with 11 jobs) |
| `make mismatch` | edges bench over 30 mismatch samples at tt and ss_cold (`doc/mismatch.md`) | 63 min (`make mismatch JOBS=30` on commit 824aa1c, beside `make crossings`) |
| `make model-band` | model against transistor gain with the LO at 2.400, 2.44 and 2.4835 GHz, six corners (`doc/model-band.md`) | 8 min (commit 5ac4012, beside two other benches) |
| `make bench-times` | the table of CPU, elapsed and simulated time of each ngspice run in a run folder | 1 s |
| `make flow` | the sequencer through the stock OpenROAD flow, slack at slow and fast (`doc/flow.md`) | 76 s (commit 0c1d61d, beside other work) |
| `make layout-plot` | the layout picture `doc/plots/qvco_core.png` | 5 s |
| `make test` | pytest, then `signoff run` on `signoff/qvco.toml` and `signoff/rx.toml`, both at once | 21 to 27 min (the `.ci/run` of commits 5e06dde and 4f082b2, `doc/bench-speed.md`) |
| `make datasheet` | `doc/datasheet.md` and its plots from the last `signoff run` (runs `make signoff` first when there is none) | 2 s |

Example: `make wake`, then `signoff run signoff/rx.toml`.

## 5. Sign-off

The project needs `signoff`, the sign-off command installed on the machine. Only `SIGNOFF PASS` on
the last line of `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed is
on `signoff/pending`. The locked corners and rows are `signoff/rx.limits.toml` and
`signoff/qvco.limits.toml`, unchanged copies of the lock. `signoff/rx.toml` judges the receiver
with the extracted QVCO core and adds one corner of its own, ss_cold_lo (ss, 1.62 V, -20 C,
resistors and capacitors low), where the first cut could not reach 2400 MHz. `signoff/qvco.toml`
judges the drawn core alone: DRC in both decks, LVS, extraction and its start-up at five corners.

The benches simulate the project's own extraction of the core (`extracted` in both
configurations). It is Magic's capacitance extraction with every capacitor kept and the fingers
of each drawn transistor merged back into one device under its schematic name, because the
netlist of 1395 finger devices had not finished one start-up case in 17 minutes, where the merged
one runs four in about 130 s. signoff's LVS matches the layout and its extraction check accepts
this netlist. A merged device draws one mismatch sample for all its fingers, where the finger
netlist would draw one a finger.

## 6. Layout of the sources

| Folder | Contents |
|---|---|
| `spice/` | one block a file: `coil`, `lna`, `preamp`, `mixer`, `qvco_core`, `qvco`, `bias`, `rx`, the macro's top `pudu_rx`, and the channel-select filter `bbf` (not yet placed in `rx`) |
| `rtl/` | `seq.sv`, its `d_cosim` wrapper, the Verilator bench and the Icarus reset test |
| `benches/` | plain ngspice decks, their shared includes, and the configurations run outside CI: `crossings.toml` (`make crossings`, `make compression`) and `mismatch.toml` (`make mismatch`) |
| `flow/` | the stock OpenROAD flow's settings and constraints for `seq`, its script and the slack query |
| `layout/` | `qvco_core.py`, the QVCO core drawn on klayout.db, and its extraction step |
| `model/` | `rx_model.va`, the receiver's Verilog-A model, built by OpenVAF in each model bench run |
| `meas/` | measurements: raw-file reader, sine fits, phase error, wake time, noise figure, validity rules, the receiver benches' tune search, the model's fits and the flow's report |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest of the measurements and the datasheet generator; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, its plots and its generator (`doc/datasheet/`), design review, review results, design notes and records |

The decks that run the sequencer (`typical.sp`, `wake.sp` and `sleep.sp`) place the macro as
`XMACRO` through `benches/macro_bench.inc`, with the same pin sources and loads as
`benches/rx_bench.inc`, so probes inside it carry its path (`v(xmacro.xrx.lip)`). The `d_cosim`
instance sits inside `pudu_rx`, but each deck defines its model `seq_model`, because `meas/rx.py`
fills in the library's path (`$ROOT/build/seq/seq_cosim.so`) in deck lines and not in includes. The
XSPICE bridges work against the deck's ground, so VSS must be node 0, and the macro's parameter
`vdd` must equal the supply. The tune, held and compression decks hold the receiver's enables and
IREF at their DC values through `rx_bench.inc`, so they start from the enabled operating point.
Its element order must not change, because a mismatch seed must draw the same devices in a tune
search as in the run that uses its result. No deck includes the QVCO's start-up noise: the
benches' runners (`meas/rx.py`, `meas/startup.py`) write it into each deck from
`meas/tank_noise.py`, seeded by the run and on only from before EN_VCO's edge until the tanks
have settled, and refuse a run in which it stops too early.

## 7. Tools

ngspice 45, OpenVAF (for the model), Verilator 5, Icarus Verilog, Yosys (for the sequencer's leakage estimate), the
OpenROAD flow scripts in `$FLOW_HOME` with OpenROAD and Yosys (for `make flow`), KLayout's
Python module (under `$PYTHON_EXE`), Magic and Netgen, and Python 3 with numpy, scipy, matplotlib and pytest,
all from the machine or from PyPI.
