# pudu-rx review results

The design review (`doc/design_review.rst`) names a test or run for every finding. This page
gives what each of them showed. Unless a row says otherwise, the run is the one that `.ci/run`
made in a fresh clone of commit 183335c on 2026-12-23: `signoff run signoff/qvco.toml` (the drawn
core alone) and `signoff run signoff/rx.toml` (the receiver with the extracted QVCO core and the
other blocks on their schematics with estimated wire loads) at tt, ss_cold, ss_hot, ff_hot,
ff_hot_lv and ss_cold_lo, with eight fixed-seed mismatch samples at tt for the mismatch rows,
and the pytest run of the same `.ci/run`.

## 1. Findings

The table below lists each finding with its evidence and result.

| # | Test or run | Result |
|---|---|---|
| R1 | sleep bench at ff_hot, row sleep_current | Met: 0.367 uA (0.10 uA simulated, 0.26 uA sequencer estimate from Liberty). The planted fault with the header on the wrong enable polarity reads 740 uA and is caught. |
| R2 | `tests/test_iq.py` | Every case passes: +-2 deg at both senses, phases across +-180 deg, the swap flips the signed error, a wrong sense reads near 180 deg. |
| R3 | startup bench, wrong-mode burst, every corner | Intended sense in all four cases at all six corners on the extracted core; every edges and wake run, mismatch samples included, ran in the intended sense (the benches exit non-zero otherwise). |
| R4 | `tests/test_valid.py`; edges and startup benches | A decaying tank, a missing oscillation and an LO 2 MHz off are refused in pytest; every receiver run checked tanks, sense and the LO within 1 MHz. |
| R5 | seq bench and Icarus reset test | 487,358 checks, 0 failures; 0 unknown outputs after reset. |
| R6 | wake bench, ready_margin_ns | Wake 375.6 to 375.8 ns at every corner, READY after I and Q are within 1 dB. |
| R7 | startup bench, tail headroom | While oscillating, VDS less Vdsat is 324 mV at ss_cold and at least 324 mV everywhere. At the operating point that start-up begins from it is -33.1 mV at ss_cold and ss_cold_lo (finding L5). |
| R8 | edges bench, rows band_low and band_high | f_min at most 2281.4 MHz (ss_cold_lo) and f_max at least 2574.6 MHz (ff_hot) on the extracted core, both with more than 1 % margin. |
| R9 | bench run times (section 2) | `.ci/run` took 108 min on 8 cores, over the 30 min aim. The rows take 61 min (3644 s), since every receiver run simulates the whole receiver at 2.44 GHz for 1.7 to 2.6 us with the extracted core; the planted faults take 41 min (2485 s), nearly all of it the LNA wire-load fault's six model runs, two at a time. |
| R10 | wake bench, row gain; noise bench, stage gains | 31.5 dB at ff_hot_lv and 38.9 dB at tt, 6.5 dB above the limit; the plan's 29 dB floor holds at every corner. |
| S1 | `tests/test_iq.py`, negative-error case | A -8 deg error prints 8 deg; every phase row bounds a magnitude. |
| S2 | rows band_gain_low and band_gain_high | Met: 32.2 dB at 2.400 GHz (ss_hot) and 29.7 dB at 2.4835 GHz (ff_hot_lv). |
| L1 | QVCO tune bench at the locked corners and crossings (`doc/crossings.md`); rows band_low and band_high; corner ss_cold_lo | The band holds everywhere with at least 1.5 % margin on the extracted core (commit ca560ee), and ss_cold_lo is a corner of `signoff/rx.toml`. The Kvco ratio along VTC is 12 to 62 at the 1.62 V corners, against an aim of less than ten, and stays open in `signoff/pending` after three attempts (design note 53). |
| L2 | `make compression` (`doc/compression.md`); row gain | Input P1dB -36.6 dBm at tt and -30.7 dBm at ff_hot_lv with the extracted core (`make compression`, commit 91bde1c), and -34.8 at ss_cold and -33.4 dBm at ff_hot on the schematic QVCO before the core was drawn: at least 10 dB above -50 dBm. The gain is 31.5 to 38.9 dB in the run of this page. The model's two-tone IIP3 is -26.7 dBm at tt and -21.9 to -25.6 dBm at the other corners (model bench), and -26.6 dBm over a 22.5 dB sweep (`make iip3`, `doc/iip3.md`), close to the -27.0 dBm estimate from P1dB and short of the -20 dBm stretch row. |
| L3 | LVS of the drawn core; netlists | Every res_high_po is at a kit width and every MIM at most 30 um a side; the drawn core matches in LVS. The coupling lag is 29.4 to 37.2 deg over the six corners. |
| L4 | wake bench at ff_hot_lv | 31.5 dB at ff_hot_lv against 34.3 dB at ff_hot. The quad's VDS at the LO peak was not measured. |
| L5 | startup bench, tail_headroom_op_mv | Not met at the operating point (-33.1 mV at ss_cold and ss_cold_lo). The start-up margin stands for it: 20.8 ns at ss_cold against 200 ns. |
| L6 | noise bench, pre_ratio and pre_phase_deg | Ratio 0.975 to 1.015 and phase 178.4 to 179.6 deg at 2.44 GHz over the locked corners and crossings, and 0.970 to 1.022 and 178.3 to 179.8 deg across the band. |
| L7 | noise bench, mirror outputs at the crossings | Replicas and comments fixed, the startup bench fed by the bias block. With self-cascoded mirrors (commit eea6243) the outputs are 0.1 to 2.3 % low at the six corners of `signoff/rx.toml` (`signoff sim signoff/rx.toml noise --corner X`), against up to 11.2 % (ss_cold) before. At the crossings (`signoff sim benches/crossings.toml noise --corner X`) the worst is sf_cold, 2.3 to 3.4 % low, with the pre-amplifier's line the lowest. |
| L8 | startup and receiver benches | The seeded noise is zero at t = 0 and runs over the whole transient; every QVCO bench started and measured at every corner. |
| L9 | extracted tank capacitance; phase rows | The I-Q coupling capacitances sum equally across the two diagonals (5.19 and 5.20 fF, `doc/qvco-layout.md`) since the tank bridges go in oscillator pairs with a grounded shield between them. With no mismatch the phase error is at most 0.06 deg at 2.400 GHz and 0.53 deg at 2.4835 GHz (ss_cold). Over eight mismatch samples at tt the worst is 1.83 and 1.93 deg (sample 7), mean 0.85 and 0.86 deg, standard deviation 0.62 and 0.67 deg; both mismatch rows are met. |
| L10 | `tests/test_rx.py` | A tone settling with tau 100 ns is refused, a settled one is measured; every receiver window in the run passed the halves check. |
| L11 | `tests/test_rx.py` | A half-IF ripple is refused in a one-period and in a two-period window; the held runs fit two IF periods. |
| L12 | edges run folders | Each run keeps its own raw file (`hold_low.raw`, `hold_high.raw`, `edges_search.raw`, `edges_refine.raw`). |

## 2. Run times

The times below are wall times of one run of each bench at tt (ff_hot for sleep) in the same
`.ci/run`, one ngspice thread each, with up to eight runs sharing the 8 cores (from the run
folders' file times).

| Bench | What runs | Time |
|---|---|---|
| typical | two tune-search transients (680 ns, 520 ns), then 760 ns of the macro with the sequencer | 792 s |
| wake | the same, from sleep with the clock stopped | 820 s |
| edges | one search and one refine transient, two 525 ns held runs | 1018 s (979 to 1031 s for a mismatch sample) |
| model | tune search, one 525 ns held run of the receiver, three block sweeps, OpenVAF build, two model runs | 805 s |
| startup | operating point, lag and four 160 ns cases of the QVCO with both mixers | 293 s |
| sleep | 300 ns asleep, with the sequencer's leakage estimate | 84 s |
| flow | the sequencer through the stock OpenROAD flow, slack at slow and fast | 50 s |
| noise, s11 | `.noise` and `.ac` of LNA and pre-amp | 1 s each at most |
| seq | Verilator bench and Icarus reset test | 6 s |

`signoff run signoff/qvco.toml` ended SIGNOFF PASS (start-up at five corners 326 s, layout fault
14 s) and `signoff run signoff/rx.toml` SIGNOFF PASS (spec 3644 s, faults 2485 s). The whole
`.ci/run` exited 0 in 6506 s from a fresh clone with an empty HOME, pip installs, the sequencer
build and the layout included. The LNA wire-load fault moves the model's gain error to 4.15 dB
at tt, 5.93 dB at ss_cold and 5.54 dB at ff_hot_lv, and only 0.14 to 0.54 dB at ss_cold_lo,
ss_hot and ff_hot, the three corners with capacitors low; why it moves so little there was not
studied. The row fails at three corners, so the fault is caught.
