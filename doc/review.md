# pudu-rx review results

The design review (`doc/design_review.rst`) names a test or run for every finding. This page
gives what each of them showed. Unless a row says otherwise, the run is
`signoff run signoff/rx.toml` that `.ci/run` made in a fresh clone of commit 98acf86 on 2026-12-22, on
the schematic of every block, at tt, ss_cold,
ss_hot and ff_hot, with eight fixed-seed mismatch samples at tt for the mismatch rows, and the
pytest run `make pytest` of the same day.

## 1. Findings

The table below lists each finding with its evidence and result so far.

| # | Test or run | Result |
|---|---|---|
| R1 | sleep bench at ff_hot, row sleep_current | Met: 0.36 uA (0.10 uA simulated, 0.26 uA sequencer estimate from Liberty). The first run read 5.02 uA through leaking headers; see design note 5. |
| R2 | `tests/test_iq.py` | 56 cases pass: +-2 deg at both senses, phases across +-180 deg, the swap flips the signed error, a wrong sense reads near 180 deg. |
| R3 | startup bench, wrong-mode burst, every corner | Intended sense in all four cases at all four corners; the burst toward Q leading is pulled into Q lagging within 3.5 ns. Mismatch samples of the edges bench all ran in the intended sense (the bench exits non-zero otherwise). |
| R4 | `tests/test_valid.py`; edges and startup benches | A decaying tank, a missing oscillation and an LO 2 MHz off are refused in pytest. Every receiver run checked tanks, sense and the LO within 1 MHz; the first edges runs were refused for an LO 2.4 to 3.0 MHz off (design note 10). |
| R5 | seq bench and Icarus reset test | 487,358 checks, 0 failures; 0 unknown outputs after reset. |
| R6 | wake bench, ready_margin_ns | READY comes 65 to 75 ns after I and Q are within 1 dB, at every corner. The LNA gate bias settled too slowly at first (design note 2). |
| R7 | startup bench, tail_headroom_mv | Met at every corner: tail VDS less Vdsat (VDS averaged while oscillating) of 155 mV at ss_cold, 205 mV at ss_hot, 403 mV at tt and 661 mV at ff_hot. |
| R8 | edges bench, rows band_low and band_high | f_min 2244 to 2287 MHz and f_max 2715 to 2766 MHz over the four corners: both edges reached with more than 1 % margin, on the schematic with estimated wire loads. The extracted core is not drawn yet. |
| R9 | bench run times (section 2) | `.ci/run` took 618 s on 8 cores from a fresh clone, pip installs and the sequencer build included; a `signoff run` alone took 8.6 min (63 CPU-minutes). |
| R10 | wake bench, row gain; noise bench, stage gains | 46.8 dB at ss_hot against 52.0 dB at tt, 21.8 dB above the limit. At ss_hot the LNA gives 26.1 dB (pin to drain) and the pre-amp 11.9 dB (noise bench); the mixers, by difference, about 8.8 dB. |
| S1 | `tests/test_iq.py`, negative-error case | A -8 deg error prints 8 deg; every phase row now bounds a magnitude. |
| S2 | rows band_gain_low and band_gain_high | Met: 44.7 dB at 2.400 GHz (ss_hot) and 45.7 dB at 2.4835 GHz (ss_cold). |

## 2. Run times

The times below are wall times of one run of each bench at tt (ff_hot for sleep), from the same
`signoff run`, one ngspice thread each (from the run folders' file times).

| Bench | What runs | Time |
|---|---|---|
| typical | two tune-search transients (360 ns, 320 ns), then 760 ns of the receiver with the sequencer | 188 s |
| wake | the same, from sleep with the clock stopped | 194 s |
| edges | one search and one refine transient, two 425 ns held runs | 207 s |
| startup | operating point and four 160 ns cases of the QVCO with both mixers | 93 s |
| sleep | 300 ns asleep, with the sequencer's leakage estimate | 1 s |
| noise, s11 | `.noise` and `.ac` of LNA and pre-amp | 1 s each at most |
| seq | Verilator bench and Icarus reset test, built by `make` | 5 s |

CI's wall time is printed by `.ci/run` at its end: 618 s for the run above.
