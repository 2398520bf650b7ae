# pudu-rx compression record

## 1. Method

The whole receiver runs on transistors (schematic blocks with estimated wire loads), started
enabled, with its own QVCO tuned to 2.44 GHz by the tune search of the receiver benches. A tone
at LO + 10 MHz enters from the bench's 50 ohm port and is stepped from -70 to -25 dBm of
available power in 5 dB steps, each held 280 ns. Each level's gain is the lesser of I and Q,
differential baseband amplitude over the tone's amplitude at the RFIN pin, from sine fits over
two whole IF periods that end 2 ns before the next step and start at least 50 ns after it. A
level whose two periods differ by more than 0.1 dB is refused as unsettled, as is a run whose
tanks, LO sense or LO frequency fail the receiver benches' checks.

The input P1dB is the level where the gain is 1 dB under the gain at -70 dBm, found on a monotone
cubic through the curve. On a differential pair's tanh curve sampled at 5 dB steps it is within
0.1 dB (tests/test_compression.py). IIP3 is estimated as P1dB + 9.6 dB.

The record is made by `make compression`, which runs
`signoff sim benches/crossings.toml compression --corner tt,ff_hot_lv -j 2`.

## 2. Results

The run below was made on 2026-12-23 at commit 91bde1c (the design of the `.ci/run` on commit
066231c) by `make compression` (31 min on an otherwise idle machine), with the QVCO core
extracted from its layout and the other blocks on their schematics.

| level (dBm) | gain, tt (dB) | gain, ff_hot_lv (dB) |
|-------------|---------------|----------------------|
| -70 | 38.921 | 31.524 |
| -65 | 38.928 | 31.528 |
| -60 | 38.927 | 31.528 |
| -55 | 38.914 | 31.525 |
| -50 | 38.887 | 31.518 |
| -45 | 38.806 | 31.496 |
| -40 | 38.532 | 31.416 |
| -35 | 37.467 | 31.165 |
| -30 | 34.773 | 30.374 |
| -25 | 30.937 | 28.181 |

The summary of the same run follows. The LO amplitude is the differential tank amplitude.

| figure                      | tt      | ff_hot_lv |
|-----------------------------|---------|-----------|
| gain at -50 dBm (dB)        | 38.887  | 31.518    |
| input P1dB (dBm)            | -36.60  | -30.67    |
| IIP3 estimate (dBm)         | -27.00  | -21.07    |
| LO frequency (MHz)          | 2440.1  | 2440.1    |
| LO amplitude, I tank (mV)   | 1125    | 998       |
| VTC (V)                     | 0.967   | 0.958     |

Both rows of the crossings configuration on this bench were met: gain at -50 dBm at least 25 dB,
and input P1dB at least -40 dBm, so the -50 dBm test tone lies 13.4 dB (tt) and 19.3 dB
(ff_hot_lv) under the input P1dB. The IIP3 estimate misses the -20 dBm stretch row at tt; the
model's two-tone test is still to measure it.

## 3. Earlier run on the schematic QVCO

The run below was made on 2026-12-23 at commit dda0dd8, with the QVCO of that commit (schematic, before the core was drawn).

| level (dBm) | gain, tt (dB) | gain, ff_hot_lv (dB) |
|-------------|---------------|----------------------|
| -70         | 38.709        | 31.677               |
| -65         | 38.711        | 31.683               |
| -60         | 38.710        | 31.682               |
| -55         | 38.706        | 31.681               |
| -50         | 38.686        | 31.676               |
| -45         | 38.605        | 31.653               |
| -40         | 38.323        | 31.582               |
| -35         | 37.325        | 31.361               |
| -30         | 34.673        | 30.632               |
| -25         | 30.659        | 28.507               |

The summary of the same run follows. The LO amplitude is the differential tank amplitude.

| figure                      | tt      | ff_hot_lv |
|-----------------------------|---------|-----------|
| gain at -50 dBm (dB)        | 38.686  | 31.676    |
| input P1dB (dBm)            | -36.43  | -30.21    |
| IIP3 estimate (dBm)         | -26.83  | -20.61    |
| LO frequency (MHz)          | 2440.1  | 2440.0    |
| LO amplitude, I tank (mV)   | 1251    | 1104      |
| VTC (V)                     | 0.444   | 0.489     |

Both rows of the crossings configuration on this bench were met: gain at -50 dBm at least 25 dB,
and input P1dB at least -40 dBm.

The same bench was run once more at the other two corners, with
`signoff sim benches/crossings.toml compression --corner ss_cold,ff_hot -j 2` at the same commit
and on the same date. Its summary follows; ss_hot was not run.

| figure                      | ss_cold | ff_hot  |
|-----------------------------|---------|---------|
| gain at -50 dBm (dB)        | 36.241  | 34.602  |
| input P1dB (dBm)            | -34.79  | -33.35  |
| IIP3 estimate (dBm)         | -25.19  | -23.75  |
| LO frequency (MHz)          | 2440.1  | 2440.1  |
| LO amplitude, I tank (mV)   | 1292    | 1158    |

## 4. Earlier runs

The first run of the bench, at commit a7a7a80 with a 0.30 kohm degeneration resistor in the
mixer and the pre-amp's tail not yet tuned, gave 39.90 dB at -50 dBm and an input P1dB of
-37.64 dBm at tt, and 32.69 dB and -31.04 dBm at ff_hot_lv. The tt P1dB was only 2.4 dB above
the plan's -40 dBm, so the degeneration was raised to 0.42 kohm.

Before these changes the receiver compressed at the test tone: 52.03 dB at -50 dBm and an input
P1dB near -49 dBm at tt, as recorded in the design review of the first cut.
