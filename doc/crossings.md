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

The table below is from `make crossings` and `signoff sim benches/crossings.toml qvco_tune
--corner tt,ss_cold,ss_hot,ff_hot` with the extracted core (commit ca560ee, 2026-12-23). Each
tune step is held 80 ns. Frequencies are in MHz: f_min and f_max at VTC = 0 and 1.8 V with
VTF = 0.9 V, the fine range in % about VTC = VTF = 0.9 V, and Kvco in MHz/V over 0.3 V steps of
VTC with VTF = 0.9 V. With 60 ns steps the bench had refused ss_cold and sf_cold for their last
step, which still moved just over 1 MHz within its window while VTC settled (design note 35).

| corner | f_min | f_max | both 0 V | both 1.8 V | fine | Kvco min / max | ratio |
|---|---|---|---|---|---|---|---|
| tt | 2266.5 | 2591.7 | 2240.3 | 2632.1 | -1.68 / 1.15 | 52 / 253 | 4.9 |
| ss_cold | 2285.9 | 2626.4 | 2255.9 | 2655.4 | -2.11 / 0.88 | 6 / 273 | 49.0 |
| ss_hot | 2292.5 | 2601.7 | 2263.0 | 2632.2 | -1.89 / 0.86 | 18 / 247 | 13.7 |
| ff_hot | 2249.1 | 2548.9 | 2226.5 | 2591.8 | -1.42 / 1.17 | 126 / 225 | 1.8 |
| ss_cold_lo | 2327.1 | 2651.1 | 2295.3 | 2679.2 | -2.07 / 0.77 | 5 / 265 | 55.6 |
| ss_cold_hv | 2250.1 | 2588.2 | 2226.6 | 2634.5 | -1.56 / 1.34 | 126 / 239 | 1.9 |
| ff_hot_lv | 2243.2 | 2567.2 | 2212.8 | 2600.0 | -1.89 / 1.04 | 20 / 269 | 13.5 |
| ff_hot_lv_lo | 2282.0 | 2591.5 | 2253.0 | 2623.4 | -1.86 / 0.91 | 18 / 260 | 14.8 |
| ss_hot_hi | 2253.9 | 2577.0 | 2223.6 | 2608.4 | -1.93 / 0.97 | 21 / 255 | 12.4 |
| ff_cold_hi | 2232.3 | 2562.0 | 2208.9 | 2608.4 | -1.51 / 1.34 | 138 / 241 | 1.8 |
| ff_cold_lo | 2278.1 | 2597.2 | 2254.9 | 2643.5 | -1.50 / 1.21 | 126 / 240 | 1.9 |
| sf_cold | 2279.1 | 2639.4 | 2247.0 | 2672.6 | -2.14 / 1.02 | 6 / 315 | 51.2 |
| fs_cold | 2280.6 | 2608.0 | 2249.6 | 2635.1 | -2.07 / 0.83 | 4 / 270 | 61.7 |
| sf_hot | 2265.2 | 2573.6 | 2242.3 | 2618.1 | -1.44 / 1.20 | 125 / 231 | 1.9 |
| fs_hot | 2249.4 | 2546.1 | 2226.6 | 2587.6 | -1.43 / 1.15 | 122 / 217 | 1.8 |

The band holds with at least 1 % margin everywhere: the highest f_min is 2327.1 MHz
(ss_cold_lo, 2.1 % below 2376 MHz) and the lowest f_max 2546.1 MHz (fs_hot, 1.5 % above
2508.3 MHz). The fine range is -1.42 to -2.14 % and +0.77 to +1.34 %, short of the plan's
+-2 %, and listed in `signoff/pending`: wider fine varactors would add capacitance that the band's
margins cannot carry. The Kvco ratio along VTC is 12 to 62 at the 1.62 V corners against an aim
of less than ten, because no bank with its gate at or below VDD inverts at the top of VTC
(design note 37). Two other networks were tried in three attempts (design note 53). A bank
turned round, with its gate on VTC and its channel side AC-coupled and biased low, gains
capacitance as VTC rises and tunes the wrong way. A depletion bank, with its gate AC-coupled
and biased from VTC and its source and drain at VDD, tunes the right way at the top, but only
about 5 % of its capacitance changes over the top 0.3 V. At 100 um by 4 um on each tank side it
took the band 11 % down (scratch deck at ss_cold). Drawn at 40 um by 4 um, with banks A and B
cut to 190 and 120 um, it left the top step at ss_cold_lo at 8 MHz/V (ratio 30.7), put f_max at
fs_hot at 2439.2 MHz and slowed every tune step past the bench's settling check. A top step of
30 MHz/V would take about 0.36 pF more on each tank side, which the 2 % margins at the band
edges cannot carry. The ratio stays in `signoff/pending`.

Start-up on the extracted core at the locked corners, from
`signoff sim signoff/qvco.toml startup --corner CORNER` on commit cf6bc04, is given below. EN's
edge now also charges the mirror gate through XCBI and XCBQ, which shortened start-up at every
corner but ff_hot, where it went from 6.7 to 16.5 ns. Every case ends in the intended sense.

| corner | t_start (ns) | amplitude (V) | idd (mA) | op headroom (mV) | oscillating headroom (mV) | lag (deg) |
|---|---|---|---|---|---|---|
| tt | 18.1 | 1.11 | 5.24 | 225.9 | 549.4 | 34.1 |
| ss_cold | 24.3 | 1.06 | 4.22 | -30.1 | 334.5 | 36.0 |
| ss_hot | 14.4 | 1.06 | 4.99 | 79.0 | 384.6 | 31.0 |
| ff_hot | 16.5 | 1.12 | 6.94 | 556.9 | 740.4 | 30.6 |
| ff_hot_lv | 18.2 | 0.99 | 4.77 | 295.4 | 474.1 | 37.2 |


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

