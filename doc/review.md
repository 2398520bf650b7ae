# pudu-rx review results

The design review (`doc/design_review.rst`) names a test or run for every finding. This page
gives what each of them showed. Unless a row says otherwise, the run is the one that `.ci/run`
made in a fresh clone of commit 0aa1f98 on 2026-12-24: `signoff run signoff/qvco.toml` (the drawn
core alone) and `signoff run signoff/rx.toml` (the receiver with the extracted QVCO core and the
other blocks on their schematics with estimated wire loads) at tt, ss_cold, ss_hot, ff_hot,
ff_hot_lv and ss_cold_lo, with eight fixed-seed mismatch samples at tt for the mismatch rows,
and the pytest run of the same `.ci/run`. That run simulated the signed-off core. Row D1 gives the `.ci/run` of commit 5e06dde; rows D2,
D5, D6, D7 and L9 give the `.ci/run` of commit bf4f251 (both configurations SIGNOFF PASS), which
simulated the redrawn core of design notes 78 to 81; the other rows were not re-read from it.

## 1. Findings

The table below lists each finding with its evidence and result.

| # | Test or run | Result |
|---|---|---|
| R1 | sleep bench at ff_hot, row sleep_current | Met: 0.367 uA (0.10 uA simulated, 0.26 uA sequencer estimate from Liberty). The planted fault with the header on the wrong enable polarity reads 740 uA and is caught. |
| R2 | `tests/test_iq.py` | Every case passes: +-2 deg at both senses, phases across +-180 deg, the swap flips the signed error, a wrong sense reads near 180 deg. |
| R3 | startup bench, wrong-mode burst and wrong-mode hold, every corner | Intended sense in every start-up case at all six corners on the extracted core; the wrong mode held at full amplitude and released returns to the intended sense in 1.1 to 7.3 ns (D6); every edges and wake run, mismatch samples included, ran in the intended sense (the benches exit non-zero otherwise). |
| R4 | `tests/test_valid.py`; edges and startup benches | A decaying tank, a missing oscillation and an LO 2 MHz off are refused in pytest; every receiver run checked tanks, sense and the LO within 1 MHz. |
| R5 | seq bench and Icarus reset test | 487,358 checks, 0 failures; 0 unknown outputs after reset. |
| R6 | wake bench, ready_margin_ns | Wake 375.6 to 375.8 ns at every corner, READY after I and Q are within 1 dB. |
| R7 | startup bench, tail headroom | While oscillating, VDS less Vdsat is 320 mV at ss_cold and at least 320 mV everywhere. At the operating point that start-up begins from it is -33.1 mV at ss_cold and ss_cold_lo (finding L5). |
| R8 | edges bench, rows band_low and band_high | f_min at most 2280.3 MHz (ss_cold_lo) and f_max at least 2572.9 MHz (ff_hot) on the extracted core, both with more than 1 % margin. |
| R9 | bench run times (`doc/bench-speed.md`) | `.ci/run` took 20 min 51 s on 8 cores at commit 5e06dde (1250 s in `make test`; rx rows 987 s, rx faults 223 s, qvco.toml alongside), against 26 min 41 s at commit 0aa1f98 and 108 min at commit 183335c (D1). |
| R10 | wake bench, row gain; noise bench, stage gains | 31.5 dB at ff_hot_lv and 38.9 dB at tt, 6.5 dB above the limit; the plan's 29 dB floor holds at every corner. |
| S1 | `tests/test_iq.py`, negative-error case | A -8 deg error prints 8 deg; every phase row bounds a magnitude. |
| S2 | rows band_gain_low and band_gain_high | Met: 32.3 dB at 2.400 GHz (ss_hot) and 29.7 dB at 2.4835 GHz (ff_hot_lv). |
| L1 | QVCO tune bench at the locked corners and crossings (`doc/crossings.md`); rows band_low and band_high; corner ss_cold_lo | The band holds everywhere with at least 1.5 % margin on the extracted core (commit ca560ee), and ss_cold_lo is a corner of `signoff/rx.toml`. The Kvco ratio along VTC is 12 to 62 at the 1.62 V corners, against an aim of less than ten, and stays open in `signoff/pending` after three attempts (design note 53). |
| L2 | `make compression` (`doc/compression.md`); row gain | Input P1dB -36.6 dBm at tt and -30.7 dBm at ff_hot_lv with the extracted core (`make compression`, commit 91bde1c), and -34.8 at ss_cold and -33.4 dBm at ff_hot on the schematic QVCO before the core was drawn: at least 10 dB above -50 dBm. The gain is 31.5 to 38.9 dB in the run of this page. The model's two-tone IIP3 is -26.7 dBm at tt and -21.9 to -25.6 dBm at the other corners (model bench), and -26.6 dBm over a 22.5 dB sweep (`make iip3`, `doc/iip3.md`), close to the -27.0 dBm estimate from P1dB and short of the -20 dBm stretch row. |
| L3 | LVS of the drawn core; netlists | Every res_high_po is at a kit width and every MIM at most 30 um a side; the drawn core matches in LVS. The coupling lag is 29.4 to 37.2 deg over the six corners. |
| L4 | wake bench at ff_hot_lv | 31.5 dB at ff_hot_lv against 34.3 dB at ff_hot. The quad's VDS at the LO peak was not measured. |
| L5 | startup bench, tail_headroom_op_mv | Not met at the operating point (-33.1 mV at ss_cold and ss_cold_lo). The start-up margin stands for it: 20.3 ns at ss_cold against 200 ns. |
| L6 | noise bench, pre_ratio and pre_phase_deg | Ratio 0.975 to 1.015 and phase 178.4 to 179.6 deg at 2.44 GHz over the locked corners and crossings, and 0.970 to 1.022 and 178.3 to 179.8 deg across the band. |
| L7 | noise bench, mirror outputs at the crossings | Replicas and comments fixed, the startup bench fed by the bias block. With self-cascoded mirrors (commit eea6243) the outputs are 0.1 to 2.3 % low at the six corners of `signoff/rx.toml` (`signoff sim signoff/rx.toml noise --corner X`), against up to 11.2 % (ss_cold) before. At the crossings (`signoff sim benches/crossings.toml noise --corner X`) the worst is sf_cold, 2.3 to 3.4 % low, with the pre-amplifier's line the lowest. |
| L8 | startup and receiver benches | The seeded noise is zero at t = 0 and, since D1, on from 2 ns before each EN_VCO edge until the tanks have settled; a run whose tanks are not within 1 dB when it stops is refused, and every QVCO bench started and measured at every corner. |
| L9 | extracted tank capacitance; phase rows | The I-Q coupling capacitances sum equally across the two diagonals (6.58 and 6.58 fF on the redrawn core, `doc/qvco-layout.md`) since the tank bridges go in oscillator pairs with a grounded shield between them. With no mismatch the phase error is at most 0.49 deg at 2.400 GHz and 0.78 deg at 2.4835 GHz (ss_cold). Over eight mismatch samples at tt the worst is 1.14 and 1.16 deg (sample 1); both mismatch rows are met (`.ci/run` of commit bf4f251). |
| L10 | `tests/test_rx.py` | A tone settling with tau 100 ns is refused, a settled one is measured; every receiver window in the run passed the halves check. |
| L11 | `tests/test_rx.py` | A half-IF ripple is refused in a one-period and in a two-period window; the held runs fit two IF periods. |
| L12 | edges run folders | Each run keeps its own raw file (`edges_search.raw`, `edges_refine.raw`, `edges_hold.raw`, which holds both band edges). |
| D1 | `.ci/run` wall time; `doc/bench-speed.md` | Met: 20 min 51 s on 8 cores in the `.ci/run` of commit 5e06dde on the redrawn core (both configurations SIGNOFF PASS, every row, corner, sample and validity check kept). The redrawn core first took 36 min 10 s (commit bf4f251); KLU, coarse tune searches at 15 ps referred to the run step, block sweeps side by side, the drawn core's start-up row on its own four cases and a shorter re-settling at the high band edge brought it back (design note 83). The faster benches agree with those of bf4f251 at tt and ss_cold within 0.0003 dB of gain, 0.018 deg of phase, 0 ns of wake and start-up time and 0.016 % of band edge, and those with the benches of 183335c within 0.09 dB, 0.045 deg, 0.6 ns and 0.074 %; the step's own LO error is 0.06 %. |
| D2 | startup bench, row gate_oxide; `make crossings` | Met: 1.846 V at ff_hot and 1.596 to 1.846 V at the six corners in the `.ci/run` of commit bf4f251, and at most 1.947 V (ss_cold_hv) at the eleven crossings (`make crossings` on commit 98b47a9). Every gate node sits on its own 2.6 kohm resistor from a level shared by the four tank sides (VGA 0.72 VDD, VGB 0.45 VDD; design notes 78 to 81). The first repair (note 69, a divider on every gate node) was not kept. |
| D3 | `make model-band`, `doc/model-band.md` | Met on the model with band-pass RF stages (commit 5ac4012): within 0.22 dB of the transistors at 2.400, 2.44 and 2.4835 GHz at all six corners, where a flat model would be up to 1.94 dB off. The fitted tanks lie at 2308 to 2583 MHz with Q of 5.4 to 7.6. The filter is not yet a block of the model. |
| D4 | mixer_headroom bench, row mixer_headroom, every corner | Met on the schematic mixer: at least 93.2 mV (ss_cold, RF pair at the operating point) against -28.3 mV before, with resistors in place of the tails (row mixer_headroom at every corner in the `.ci/run` of commit 4f082b2, design note 91). The model's IIP3 is -25.0 dBm at tt against -26.7 dBm (`make iip3` on 4f082b2). |
| D5 | `make mismatch`, `doc/mismatch.md` | Not met at ss_cold. On the redrawn core (commit 824aa1c) the 30 tt samples give mean 0.56 and 0.59 deg, standard deviation 0.38 and 0.39 deg, worst 1.49 and 1.61 deg (2.400 and 2.4835 GHz), estimated yield to 3 deg 99.999 and 99.998 %. At ss_cold all 30 samples start and hold (four squegged on the signed-off core), mean 1.46 and 1.75 deg, worst 4.69 and 5.61 deg, 3 and 4 samples over 3 deg, estimated yield 90 and 84 % (design note 82). The tt spread's sources were found device class by device class (note 78). Open in `signoff/pending`. |
| D6 | startup bench, wrong-mode hold case | The Q-leading mode, held at full amplitude by a 6 mA drive for 30 ns and released with the start-up noise on, returns to the intended sense at every corner in 0.6 to 6.1 ns. |
| D7 | startup bench, pushing_mhz_per_v | -160 (ss_cold_lo) to -223 MHz/V (tt); in the datasheet and the README. |

## 2. Run times

Each bench's CPU time before and after the changes of D1, and the wall time of each part of
`.ci/run`, are given in `doc/bench-speed.md`.
