# QVCO core notes after extraction

Design failures met while bringing the drawn QVCO core back into the band, with cause and fix.
Every figure is on the extracted core (`make layout` first). Tuning runs are
`signoff sim benches/crossings.toml qvco_tune -j 2 --out build/signoff/t2 --corner CORNER,...`
and start-up runs are `signoff sim signoff/qvco.toml startup --corner CORNER`, unless another
command is named. Layout checks are `signoff run signoff/qvco.toml --only drc,lvs,pex`.

## 1. Crossings simulated the schematic core

The qvco_core cell of `benches/crossings.toml` had no `layout` or `extracted` key, so the
crossings still ran the schematic with no wiring at all. The cell now has the same two keys as
in `signoff/rx.toml`, and the tune bench prints "Schematic of bias, mixer", which leaves the core
as extracted.

## 2. Extracted core below the band

The extracted core tuned from 2008 to 2315 MHz at tt (start-up bench, both tune pins together)
against 2238 to 2734 MHz on the schematic. Each tank net carried about 755 fF of wiring, of which
297 fF went to VSS, VDD and the tails and 103 fF across the tank. That fixed load also cut the
tuning ratio, and a plain change of coil would not have covered the corners at both ends.

Two changes were made in the layout first.

| Change | Effect on LIP wiring |
|--------|----------------------|
| Coupling MIM top plates (metal 4) on the tank node, bottom plates on the varactor gate | VSS, VDD and tails 296.9 to 247.5 fF |
| Fixed tank MIM XCFI and XCFQ (10.5 x 10.5 um, 0.22 pF) removed with its wiring | across the tank 103.1 to 82.8 fF |

With the 3 nH coils the tune bench (`--out build/signoff/t1_CORNER`, one corner a run) then
gave 2172.5 to 2484.1 MHz at tt, 2228.6 to 2544.1 MHz at ss_cold_lo and 2139.0 to 2453.5 MHz at
ff_cold_hi (coarse ratio 1.14 at each). These corners set the two band edges, so every frequency
had to rise by 2.2 to 6.6 %. The coils became 2.75 nH (about 4.4 % up). At 2.44 GHz this gives
an Rp of about 420 ohm against 460 ohm before.

## 3. Tuning over the corners

The table below lists every locked corner and crossing. Frequencies are in MHz, f_min and f_max
at VTC = 0 and 1.8 V with VTF = 0.9 V, fine range in % about VTC = VTF = 0.9 V, and Kvco in
MHz/V over 0.3 V steps of VTC at VTF = 0.9 V.

| corner | f_min | f_max | both 0 V | both 1.8 V | fine | Kvco min / max | ratio |
|---|---|---|---|---|---|---|---|
| tt | 2268.8 | 2595.2 | 2243.6 | 2635.8 | -1.62 / 1.24 | 51 / 258 | 5.1 |
| ss_cold | 2288.2 | 2633.4 | 2258.5 | 2662.5 | -2.05 / 0.99 | 5 / 287 | 56.7 |
| ss_hot | 2295.2 | 2606.8 | 2266.9 | 2637.5 | -1.86 / 0.92 | 17 / 253 | 14.7 |
| ff_hot | 2249.2 | 2549.2 | 2227.7 | 2592.1 | -1.40 / 1.22 | 123 / 226 | 1.8 |
| ff_hot_lv | 2245.6 | 2569.1 | 2215.4 | 2602.1 | -1.80 / 1.14 | 20 / 274 | 13.9 |
| ss_cold_lo | 2327.4 | 2657.2 | 2297.3 | 2685.4 | -2.07 / 0.83 | 4 / 275 | 67.6 |
| ss_cold_hv | 2252.7 | 2592.0 | 2230.1 | 2638.7 | -1.50 / 1.43 | 126 / 244 | 1.9 |
| ff_hot_lv_lo | 2283.6 | 2594.2 | 2255.7 | 2626.2 | -1.81 / 0.97 | 17 / 264 | 15.3 |
| ss_hot_hi | 2257.9 | 2581.9 | 2227.5 | 2613.5 | -1.86 / 1.06 | 20 / 262 | 13.3 |
| ff_cold_hi | 2233.9 | 2563.3 | 2211.3 | 2609.8 | -1.46 / 1.41 | 137 / 244 | 1.8 |
| ff_cold_lo | 2279.2 | 2598.7 | 2257.0 | 2645.1 | -1.47 / 1.25 | 126 / 242 | 1.9 |
| sf_cold | 2279.5 | 2642.2 | refused (note 5) | 2675.7 | -2.04 / 1.18 | 6 / 329 | 59.1 |
| fs_cold | 2285.1 | 2614.8 | refused (note 6) | 2642.1 | -2.01 / 0.94 | 4 / 276 | 72.2 |
| sf_hot | 2265.2 | 2573.5 | 2243.2 | 2618.0 | -1.42 / 1.24 | 122 / 232 | 1.9 |
| fs_hot | 2250.4 | 2548.0 | 2228.8 | 2589.7 | -1.40 / 1.20 | 122 / 219 | 1.8 |

The bench refused sf_cold and fs_cold for their last step, so their other columns were counted
from the same `qvco_tune.raw` with the bench's own window and `meas.signal.frequency`. The band
holds at every corner. The highest f_min is 2327.4 MHz (ss_cold_lo, 2.0 % below 2376 MHz) and
the lowest f_max is 2548.0 MHz (fs_hot, 1.6 % above 2508.3 MHz).

## 4. Start-up over the locked corners

Start-up was run at the five locked corners. Every case ended in the intended sense, the
wrong-mode burst included, and the row qvco_startup is met. The amplitude is the settled
differential peak of the I tank in the centre case.

| corner | t_start (ns) | amplitude (V) | idd (mA) | op headroom (mV) | oscillating headroom (mV) | lag (deg) |
|---|---|---|---|---|---|---|
| tt | 21.4 | 1.11 | 5.24 | 225.9 | 549.5 | 34.1 |
| ss_cold | 51.5 | 1.06 | 4.22 | -30.1 | 334.1 | 36.0 |
| ss_hot | 32.4 | 1.06 | 4.99 | 79.0 | 384.7 | 31.0 |
| ff_hot | 6.7 | 1.12 | 6.93 | 556.9 | 740.6 | 30.6 |
| ff_hot_lv | 23.1 | 0.99 | 4.76 | 295.4 | 474.4 | 37.1 |

The slowest case at every corner is VTC = VTF = 0 V, where the tank is largest and its Rp lowest.
The ss_cold run printed its lag before the fold of note 7 (-324.0 deg, which is 36.0 deg).

## 5. Amplitude squegging at sf_cold with both tune pins low

At sf_cold the last tune step (VTC = VTF = 0 V) did not settle. The I and Q amplitudes swing
between 0.32 and 1.08 V with a period of about 25 ns from 690 ns on, while every other step of
the same run settles to a steady amplitude. The schematic core at the same corner holds 0.977 V
through that step (`signoff sim benches/crossings.toml qvco_tune --corner sf_cold --schematic`),
and the extracted core with the old 3 nH coils squegs as well, so the cause lies in the wiring and
not in the coil. The VTC pin's mean moves with the envelope (0.035 V at 710 to 715 ns, 0.074 V at
720 to 725 ns) behind the bench's 1 kohm.

The largest coupling onto VTC is 18.8 fF from each tail drain (DTI, DTQ), whose trunk runs
beside the VTC trunk 0.6 um away. A trial with a 3 um gap cut it to 6.1 fF and left the squegging
as it was (sf_cold, tune bench), so the gap was put back. This is not fixed. Note that f_min at
VTF = 0.9 V is steady at this corner, and the band figures hold.

## 6. Slow last step at fs_cold

At fs_cold the last step still moved 1.00 MHz within its window, at the bench's limit, as
sf_cold did on the schematic. The tune pins settle slowly at cold (the QVCO notes, note 6). This
is not fixed.

## 7. Coupling lag printed as -324 deg

On the extracted core the lag probe's two phases came out wrapped a turn apart, and the start-up
bench printed -324.0 deg at ss_cold. The script now folds the difference into -180 to 180 deg.

## 8. Kvco ratio at the 1.62 V corners

Kvco still varies by 13 to 72 at the 1.62 V corners and is 1.8 to 5.1 elsewhere. Bank A's gate
is at VDD, so at 1.62 V and a high threshold its channel is depleted for VTC above about 1.5 V
and Kvco there is 4 to 20 MHz/V. With the nfet and pfet varactors available this needs a gate
level above VDD. This is not met, and neither is the tail's DC headroom at ss_cold (-30.1 mV,
unchanged), which the oscillating headroom and start-up time stand for.

## 9. Tank capacitance per net

The wiring capacitance on each tank net after these changes is listed below, from
`build/layout/qvco_core.pex.spice` (5243 fF of wiring in all, 68 devices).

| Net | Total (fF) | Own varactor gates | Other side of the tank | Other tank | Rest (VSS, VDD, tail) |
|-----|-----------|-------------------|------------------------|-----------|-----------------------|
| LIP | 662.9 | 330.1 | 82.8 | 2.6 | 247.5 |
| LQP | 665.2 | 330.1 | 82.8 | 7.9 | 244.3 |
| LIN | 667.9 | 330.8 | 82.8 | 10.1 | 244.1 |
| LQN | 665.7 | 330.9 | 82.8 | 4.7 | 247.3 |

The I and Q tanks carry 1330.8 and 1330.9 fF for their two nets together, and single nets agree
within 2.3 fF. The matching arrangements of the layout notes are unchanged. The core measures
63503 um^2, and DRC, LVS and extraction pass in 14, 8 and 7 s.

## 10. Layout fault patch after the fixed MIM left row 4

The layout fault `tests/faults/coupling_finger.patch` edits row 4 of the floorplan, and both of
its lines still end with XCFI, so it no longer applies to `layout/qvco_core.py`. With XCFI
dropped from those two lines it applies again (`git apply --check`). The fault itself, one
coupling block of 9 fingers, is unchanged.
