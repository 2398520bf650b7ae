# pudu-rx crossings of the ranges

The locked corners hold the receiver to its rows in CI. Before they count as closed, each block's
shortest bench was run once, outside CI, at the crossings that the specification's ranges allow:
slow and cold, fast and hot at low supply, passives against transistors, and the skewed sf and fs
processes for the complementary QVCO. The crossings are defined in `benches/crossings.toml`,
which also holds the five locked corners, and `make crossings` runs them.

## 1. Corners

The crossings are listed below. Supply is in volts and temperature in degrees C.

| crossing | process | supply | temperature | res and cap |
|---|---|---|---|---|
| ss_cold_lo | ss | 1.62 | -20 | low |
| ss_cold_hv | ss | 1.98 | -20 | high |
| ff_hot_lv | ff | 1.62 | 85 | high (also a locked corner) |
| ff_hot_lv_lo | ff | 1.62 | 85 | low |
| ss_hot_hi | ss | 1.62 | 85 | high |
| ff_cold_hi | ff | 1.98 | -20 | high |
| ff_cold_lo | ff | 1.98 | -20 | low |
| sf_cold | sf | 1.62 | -20 | high |
| fs_cold | fs | 1.62 | -20 | high |
| sf_hot | sf | 1.98 | 85 | low |
| fs_hot | fs | 1.98 | 85 | low |

## 2. Block benches with the extracted core

The table below comes from `make crossings` (noise, s11 and startup benches) on commit 98b47a9
of 2026-12-24, with the redrawn QVCO core of design notes 78 to 81 extracted and the other blocks
on their schematics. NF is the noise figure of LNA and pre-amp at 2.44 GHz, the pre-amp ratio is
|OUTP/OUTN|, S11 is the worst across the band, and the start-up figures are the startup bench's
(worst of its start-up cases, the tail's VDS less Vdsat at the operating point with EN high, the
QVCO's supply current with its gate-level dividers, and the gate_oxide figure: the peak
gate-to-channel voltage of any varactor or tank-connected device at four tune settings).

| crossing | NF (dB) | LNA gain (dB) | pre-amp gain (dB) | pre-amp ratio | worst S11 (dB) | start-up (ns) | op headroom (mV) | QVCO current (mA) | oxide (V) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_lo | 2.29 | 23.4 | 11.5 | 0.985 | -13.5 | 24.8 | -29.7 | 7.29 | 1.613 |
| ss_cold_hv | 2.28 | 25.2 | 11.6 | 1.010 | -19.0 | 24.4 | 168.4 | 7.66 | 1.947 |
| ff_hot_lv | 3.48 | 24.0 | 8.8 | 1.000 | -15.1 | 8.4 | 239.1 | 6.91 | 1.596 |
| ff_hot_lv_lo | 3.28 | 23.2 | 10.1 | 0.976 | -14.2 | 19.3 | 239.1 | 7.48 | 1.566 |
| ss_hot_hi | 3.43 | 25.0 | 9.0 | 1.014 | -19.9 | 7.5 | 57.9 | 6.78 | 1.633 |
| ff_cold_hi | 1.91 | 24.9 | 13.5 | 1.000 | -15.7 | 9.8 | 379.4 | 7.82 | 1.916 |
| ff_cold_lo | 1.78 | 24.5 | 13.9 | 0.982 | -12.3 | 21.4 | 379.4 | 8.62 | 1.874 |
| sf_cold | 2.37 | 25.0 | 10.6 | 0.999 | -18.9 | 27.5 | -19.7 | 6.54 | 1.641 |
| fs_cold | 2.37 | 24.8 | 10.4 | 1.014 | -19.1 | 26.0 | 7.8 | 6.70 | 1.640 |
| sf_hot | 2.97 | 23.5 | 10.5 | 0.975 | -14.3 | 9.9 | 416.1 | 8.55 | 1.871 |
| fs_hot | 2.97 | 23.6 | 10.8 | 0.985 | -14.3 | 9.0 | 465.4 | 8.62 | 1.858 |

Every crossing meets the noise figure (at most 5 dB), S11 (at most -10 dB), start-up (at most
200 ns) and the 1.98 V oxide limit (worst 1.947 V at ss_cold_hv, design note 81), and every
start-up case ends in the intended sense. The startup bench once refused sf_cold, where the
extracted core's amplitude squegged with both tune pins at 0 V (design note 34); the tail
drains' envelope moved the tail mirror's gate, which two MIM capacitors from IB to EN (XCBI,
XCBQ) hold (design notes 52 and 79). The tail's operating-point headroom is negative at
ss_cold_lo and sf_cold, as at the locked corner ss_cold, and the start-up time stands for it
(design note 17). The earlier core's table is in this file at commit 1e98f07.

## 3. QVCO tuning with the extracted core

The table below is from `signoff sim benches/crossings.toml qvco_tune --corner` with the eleven
crossings, run alone on commit bf4f251 (the core of commit a6c964d) after the qvco_tune runs of
`make crossings` had hit signoff's 30 min time-out beside `make mismatch`. Each tune step is held
80 ns. Frequencies are in MHz: f_min and f_max at VTC = 0 and 1.8 V with VTF = 0.9 V, the fine
range in % about VTC = VTF = 0.9 V, and Kvco in MHz/V over 0.3 V steps of VTC with VTF = 0.9 V.

| corner | f_min | f_max | both 0 V | both 1.8 V | fine | Kvco min / max | ratio |
|---|---|---|---|---|---|---|---|
| ss_cold_lo | refused: step 0, the LO moves 1.12 MHz within its window |
| ss_cold_hv | 2268.6 | 2577.4 | 2222.8 | 2648.5 | -2.79 / 2.58 | 2 / 317 | 196.2 |
| ff_hot_lv | 2261.3 | 2542.8 | 2204.4 | 2601.5 | -3.15 / 2.20 | 1 / 338 | 285.6 |
| ff_hot_lv_lo | 2293.6 | 2568.1 | 2239.2 | 2626.2 | -3.05 / 2.17 | 1 / 332 | 323.2 |
| ss_hot_hi | 2274.2 | 2559.4 | 2217.3 | 2616.3 | -3.23 / 2.11 | 1 / 344 | 274.8 |
| ff_cold_hi | 2256.3 | 2558.2 | 2211.8 | 2630.4 | -2.63 / 2.63 | 2 / 320 | 177.0 |
| ff_cold_lo | 2295.7 | 2591.3 | 2251.8 | 2664.1 | -2.57 / 2.62 | 1 / 322 | 225.1 |
| sf_cold | 2296.9 | 2602.3 | 2238.0 | 2660.9 | -3.56 / 2.12 | 0 / 394 | 2037.6 |
| fs_cold | 2298.7 | 2585.4 | 2236.6 | 2635.1 | -3.60 / 1.84 | 0 / 377 | 5154.5 |
| sf_hot | 2275.2 | 2563.8 | 2235.9 | 2632.7 | -2.27 / 2.48 | 8 / 307 | 37.0 |
| fs_hot | 2264.2 | 2542.0 | 2222.4 | 2608.3 | -2.39 / 2.44 | 5 / 298 | 63.5 |

At the ten crossings measured, the band holds with at least 1 % margin: the highest f_min is
2298.7 MHz (fs_cold, against 2376 MHz) and the lowest f_max 2542.0 MHz (fs_hot, against
2508.3 MHz). The bench refused ss_cold_lo, whose first step still moved 1.12 MHz within its
window after 150 ns; ss_cold_lo is a locked corner, where the edges bench of the `.ci/run` of
commit bf4f251 gave f_min 2264.2 MHz and at least 2581.9 MHz for f_max over the six corners. The
fine range, now drawn with bank A's fine varactor on its own node (design notes 57, 69), spans
-2.27 to -3.60 % and +1.84 to +2.63 %: it meets the plan's +-2 % at every measured crossing but
fs_cold (+1.84 %). Kvco along VTC falls to 0 to 8 MHz/V over the top 0.3 V step at every
crossing, because bank A's gate now sits at 0.72 VDD and its C-V step lies lower on VTC, so the
ratio reaches 37 to 5155 (aim under ten); both stay in `signoff/pending`. The earlier core's
tables, with start-up at the locked corners, are in this file at commit 1e98f07.

## 4. QVCO tuning on the schematic

Before the core was drawn, the same bench ran on the schematic with estimated wire loads
(`signoff sim benches/crossings.toml qvco_tune -j 2 --corner ...`, commit c8bf9b9). The run was
stopped before fs_cold, sf_hot and fs_hot, and sf_cold was refused for its last step.

| corner | f_min | f_max | both 0 V | both 1.8 V | fine | Kvco min / max | ratio |
|---|---|---|---|---|---|---|---|
| tt | 2260.7 | 2661.3 | 2230.8 | 2714.5 | -2.01 / 1.45 | 80 / 304 | 3.8 |
| ss_cold | 2273.0 | 2681.9 | 2237.9 | 2719.6 | -2.46 / 1.13 | 9 / 332 | 38.4 |
| ss_hot | 2306.4 | 2703.7 | 2271.9 | 2746.2 | -2.35 / 1.12 | 29 / 315 | 10.8 |
| ff_hot | 2249.6 | 2625.7 | 2223.7 | 2682.4 | -1.73 / 1.48 | 151 / 277 | 1.8 |
| ff_hot_lv | 2221.4 | 2605.6 | 2186.8 | 2647.0 | -2.18 / 1.31 | 28 / 317 | 11.1 |
| ss_cold_lo | 2348.6 | 2768.8 | 2311.6 | 2808.8 | -2.59 / 1.02 | 8 / 343 | 41.2 |
| ss_cold_hv | 2228.1 | 2628.1 | 2201.6 | 2685.4 | -1.79 / 1.65 | 170 / 280 | 1.6 |
| ff_hot_lv_lo | 2292.2 | 2687.6 | 2258.4 | 2731.4 | -2.30 / 1.19 | 28 / 328 | 11.7 |
| ss_hot_hi | 2235.8 | 2620.7 | 2200.6 | 2660.8 | -2.24 / 1.22 | 30 / 304 | 10.3 |
| ff_cold_hi | 2205.8 | 2594.5 | 2179.5 | 2651.7 | -1.74 / 1.64 | 177 / 279 | 1.6 |
| ff_cold_lo | 2282.4 | 2687.4 | 2255.4 | 2749.4 | -1.85 / 1.53 | 177 / 298 | 1.7 |
| sf_cold | qvco_tune: invalid run: step 10: LO moves -1.01 MHz within its window |

