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

The table below comes from `make crossings` (noise, s11 and startup benches) on commit 34ee850
of 2026-12-23, with the QVCO core extracted and the other blocks on their schematics. NF is the
noise figure of LNA and pre-amp at 2.44 GHz, the pre-amp ratio is |OUTP/OUTN|, S11 is the worst
across the band, and the start-up figures are the startup bench's (worst of its four cases, the
tail's VDS less Vdsat at the operating point with EN high, the QVCO's supply current).

| crossing | NF (dB) | LNA gain (dB) | pre-amp gain (dB) | pre-amp ratio | worst S11 (dB) | start-up (ns) | op headroom (mV) | QVCO current (mA) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_lo | 2.35 | 23.4 | 11.5 | 0.873 | -13.7 | 62.9 | -30.1 | 4.35 |
| ss_cold_hv | 2.30 | 25.2 | 11.6 | 0.892 | -19.2 | 29.8 | 186.9 | 5.64 |
| ff_hot_lv | 3.52 | 23.9 | 9.0 | 0.899 | -15.1 | 31.8 | 295.4 | 4.76 |
| ff_hot_lv_lo | 3.33 | 23.2 | 10.2 | 0.868 | -14.2 | 30.8 | 295.4 | 4.92 |
| ss_hot_hi | 3.49 | 24.9 | 9.1 | 0.886 | -19.8 | 42.8 | 79.0 | 4.86 |
| ff_cold_hi | 1.92 | 24.9 | 13.6 | 0.918 | -15.8 | 14.9 | 415.4 | 6.15 |
| ff_cold_lo | 1.79 | 24.6 | 14.1 | 0.897 | -12.4 | 14.3 | 415.4 | 6.37 |
| sf_cold | 2.41 | 24.9 | 10.8 | 0.902 | -18.9 | 25.3 (cf6bc04) | 13.6 | 3.68 |
| fs_cold | 2.42 | 24.7 | 10.6 | 0.890 | -19.1 | 45.5 | 48.4 | 4.30 |
| sf_hot | 2.97 | 23.6 | 10.8 | 0.870 | -14.3 | 22.0 | 432.5 | 6.23 |
| fs_hot | 2.99 | 23.6 | 11.0 | 0.870 | -14.4 | 21.8 | 467.3 | 6.61 |

Every crossing meets the noise figure (at most 5 dB) and S11 (at most -10 dB). Start-up is met
wherever it was measured. At sf_cold the startup bench first refused the case with both tune
pins at 0 V, because the extracted core's amplitude squegged there between 0.32 and 1.08 V with
a period of about 25 ns (design note 34). The tail drains' envelope moved the tail mirror's
gate, which two MIM capacitors from IB to EN (XCBI, XCBQ) now hold. With them (commit cf6bc04,
`signoff sim benches/crossings.toml startup --corner sf_cold`) the core starts in 25.3 ns at
worst and the low-tune case settles at 0.82 V, in the intended sense in every case. The tail's
operating-point headroom is negative at ss_cold_lo, as at the locked corner ss_cold, and the
start-up time stands for it (design note 17).

## 3. QVCO tuning with the extracted core

The table below is from `signoff sim benches/crossings.toml qvco_tune --corner ...` with the
extracted core (commit cf6bc04, 2026-12-23, the tail mirror's gate held to EN). Frequencies are
in MHz: f_min and f_max at VTC = 0 and 1.8 V with VTF = 0.9 V, the fine range in % about
VTC = VTF = 0.9 V, and Kvco in MHz/V over 0.3 V steps of VTC with VTF = 0.9 V. The bench refused
ss_cold and sf_cold for their last step (both pins at 0 V), which still moves 1.03 and 1.19 MHz
within its window while VTC settles (design note 35), so their other columns were counted from
the same raw file with the bench's window. The rows for ss_cold_hv, ff_hot_lv_lo and ff_cold_lo
are from commit 76a7303, before that change.

| corner | f_min | f_max | both 0 V | both 1.8 V | fine | Kvco min / max | ratio |
|---|---|---|---|---|---|---|---|
| tt | 2268.4 | 2595.1 | 2243.6 | 2635.7 | -1.62 / 1.24 | 51 / 258 | 5.1 |
| ss_cold | 2287.6 | 2633.6 | 2258.7 | 2662.8 | -2.05 / 0.99 | 5 / 287 | 60.3 |
| ss_hot | 2294.9 | 2606.6 | 2266.8 | 2637.2 | -1.86 / 0.92 | 17 / 253 | 14.8 |
| ff_hot | 2249.1 | 2548.9 | 2227.5 | 2591.9 | -1.40 / 1.21 | 123 / 226 | 1.8 |
| ff_hot_lv | 2244.6 | 2570.0 | 2215.9 | 2603.1 | -1.80 / 1.15 | 20 / 274 | 13.9 |
| ss_cold_lo | 2328.0 | 2656.9 | 2297.2 | 2685.1 | -2.07 / 0.83 | 4 / 275 | 65.3 |
| ss_cold_hv | 2252.7 | 2592.0 | 2230.1 | 2638.7 | -1.50 / 1.43 | 126 / 244 | 1.9 |
| ff_hot_lv_lo | 2283.6 | 2594.2 | 2255.7 | 2626.2 | -1.81 / 0.97 | 17 / 264 | 15.3 |
| ss_hot_hi | 2256.7 | 2582.7 | 2227.9 | 2614.3 | -1.86 / 1.07 | 20 / 263 | 13.4 |
| ff_cold_hi | 2233.5 | 2563.4 | 2211.3 | 2610.0 | -1.46 / 1.41 | 137 / 244 | 1.8 |
| ff_cold_lo | 2279.2 | 2598.7 | 2257.0 | 2645.1 | -1.47 / 1.25 | 126 / 242 | 1.9 |
| sf_cold | 2277.7 | 2642.7 | 2247.3 | 2676.2 | -2.04 / 1.18 | 6 / 330 | 58.4 |
| fs_cold | 2283.3 | 2615.3 | 2254.0 | 2642.6 | -2.01 / 0.93 | 4 / 276 | 66.7 |
| sf_hot | 2265.1 | 2573.3 | 2243.1 | 2617.8 | -1.41 / 1.24 | 122 / 232 | 1.9 |
| fs_hot | 2250.2 | 2547.8 | 2228.7 | 2589.5 | -1.40 / 1.19 | 122 / 219 | 1.8 |

The band holds with at least 1 % margin everywhere: the highest f_min is 2328.0 MHz
(ss_cold_lo, 2.0 % below 2376 MHz) and the lowest f_max 2547.8 MHz (fs_hot, 1.6 % above
2508.3 MHz). The Kvco ratio along VTC is 13 to 67 at the 1.62 V corners against an aim of less
than ten, because no bank with its gate at or below VDD inverts at the top of VTC (design note
37). Two other networks were tried in three attempts. A bank turned round, with its gate on VTC
and its channel side AC-coupled and biased low, gains capacitance as VTC rises and tunes the
wrong way. A depletion bank, with its gate AC-coupled and biased from VTC and its source and
drain at VDD, tunes the right way at the top, but only about 5 % of its capacitance changes over
the top 0.3 V. At 100 um by 4 um on each tank side it took the band 11 % down (scratch deck at
ss_cold). Drawn at 40 um by 4 um, with banks A and B cut to 190 and 120 um, it
left the top step at ss_cold_lo at 8 MHz/V (ratio 30.7), put f_max at fs_hot at 2439.2 MHz and
slowed every tune step past the bench's settling check. A top step of 30 MHz/V would take about
0.36 pF more on each tank side, which the 2 % margins at the band edges cannot carry. The ratio
stays in `signoff/pending`.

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

