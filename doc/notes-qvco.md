# QVCO notes

Design failures met while reworking the QVCO core before layout, with cause and fix. Runs are
`signoff sim signoff/rx.toml startup --corner CORNER` for start-up and
`signoff sim benches/crossings.toml qvco_tune --corner CORNER` for tuning unless another command
is named.

## 1. Varactor gates on a slow bias

The first AC-coupled varactor gates were biased from one divider node (VBV) fed from EN, through
10.9 kohm to each gate node. Each gate node carries about 5 pF (coupling MIM and varactor), so
the time constant was about 300 ns. When the tail current came up, the tank's common mode fell
from 1.8 to 1.15 V, the step coupled onto the gate nodes and the gates sat near -0.2 V for the
whole run instead of 1.29 V (scratch copy of the tune deck at tt, 100 ns). Every gate node now
has its own bias path from VDD with a Thevenin resistance near 4 kohm (about 20 ns), and the
B-bank dividers share one enable switch (XMVB) at the bottom.

## 2. Inversion-mode varactors need a gate level well above the tune voltage

With the gates at 0.9 V the coarse varactor did not tune at all above VTC = 0.3 V at tt, because
its channel only inverts for VG - VTC above the threshold, which rises with VTC through the body
effect. At 1.29 V (one bank) the band at tt was 2493 to 2796 MHz and Kvco ran from 2.4 to
398 MHz/V over 0.3 V steps (ratio 163). Two banks per tank side with their gate levels apart
(A at VDD, B at 0.45 VDD) spread the C-V step: 2261 to 2661 MHz at tt, Kvco 80 to 304 MHz/V
(ratio 3.8).

## 3. Kvco flat at the top of VTC at ss_cold

At ss_cold (1.62 V, -20 C) bank A's gate is only 1.62 V and the threshold is high, so the
channel is depleted for every VTC above about 1.5 V. Kvco from 1.5 to 1.8 V is 8.7 MHz/V against
332 MHz/V at its largest (ratio 38). A gate level above VDD would be needed at this corner with
nfet varactors. This is not met.

## 4. Tail in triode at the start-up operating point at ss_cold

With EN high and the core not yet oscillating, each PMOS and NMOS pair acts as a diode, so the
stack needs |VGS,p| + VGS,n + VDS,tail from 1.62 V. Diode-connected 5 um fingers at 1 uA/um and
ss_cold give |VGS,p| = 0.89 V (l = 0.15, rising with l) and VGS,n = 0.70 V (scratch deck,
ngspice op), 1.59 V together, so the tail sits at 25 mV VDS against 55 mV Vdsat
(tail_headroom_op_mv = -30.1). Widening the pairs gains about 70 mV a decade of current density
and cannot close this at the current the core needs. Oscillating, the tail's mean VDS is 393 mV
(tail_headroom_mv = 338.4) and start-up takes 42.6 ns at worst, in the intended mode. This is
not met as a DC figure.

## 5. Noise samples on a deck breakpoint

The trrandom noise at 10 ps samples stopped the tune deck at t = 1 ns with "Timestep too small",
where the enable's PWL corner fell on a sample time. A delay on the source did not help. The
sample step is 9.973 ps, off the 10 ps grid that deck edges use.

## 6. Tune pins settle slowly

The coarse varactors (960 um^2 of gate) and the gate bias time constant give VTC a settling tail
of about 17 ns behind the bench's 1 kohm (tune bench at tt, VTC 0.9 to 0 V). The tune bench holds
each step 60 ns and refuses a step whose frequency moves more than 1 MHz between the halves of
its last 10 ns. The receiver's tune search holds 20 and 30 ns and will need longer holds with this
core.

## 7. Tuning over the corners

The table below is from `signoff sim benches/crossings.toml qvco_tune -j 2 --out
build/signoff/qt_all --corner ...` on the schematic with estimated wire loads. Frequencies are in
MHz, fine range in % about VTC = VTF = 0.9 V, Kvco in MHz/V over 0.3 V steps of VTC at
VTF = 0.9 V. The band edges hold at every corner run. Kvco varies by more than ten at every
1.62 V corner (note 3). The run was stopped before fs_cold, sf_hot and fs_hot, and sf_cold was
refused because its last step still moved 1.01 MHz.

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

Start-up (`signoff sim signoff/rx.toml startup --corner CORNER`) was run at two corners only.

| corner | t_start (ns) | idd (mA) | op headroom (mV) | oscillating headroom (mV) | lag (deg) |
|---|---|---|---|---|---|
| ss_cold | 42.6 | 4.30 | -30.1 | 338.4 | 38.2 |
| tt | 18.9 | 5.30 | not valid (bias enable low in that run's op) | 563.8 | not valid |
