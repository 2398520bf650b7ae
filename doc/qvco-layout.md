# pudu-rx QVCO core layout

The QVCO core is drawn by `layout/qvco_core.py` on klayout.db. `make layout` writes
`build/layout/qvco_core.gds` and the extracted netlist `build/layout/qvco_core.pex.spice`, and
`make layout-plot` redraws `doc/plots/qvco_core.png` from the same GDS. Checks are
`signoff run signoff/qvco.toml --only CHECK` unless another command is named.

## 1. Floorplan

The I half is drawn in rows on the left of the axis, and the Q half is its mirror image with every
net renamed (LIP to LQP, LQP to LIN, LIN to LQN, LQN to LIP, and each I-side inner net to its Q
twin). Every row has a body tap along its bottom, so no diffusion is more than 7 um from a tap, and
the PMOS rows sit in an n-well tied to VDD through their own n-taps. Source and drain strips reach
metal 2 tracks that run over the diffusion, one for each net. Gates, resistors and capacitors reach
tracks above the row through metal 1 stubs. Every track runs to its net's trunk in the channel at
the axis. The tank trunks (LIP, LIN, LQP, LQN) are 2 um of metal 4 in the outer places of the
channel and run to the top edge, where the coils and mixers connect and the ports are labelled.
Nets that both halves use are bridged across the axis above the rows. The trunk of a net that
belongs to one half (a varactor gate node, a tail node) stops at its highest track, and VTC runs
between the P and N gate trunks, because a gate trunk beside its antiphase twin adds twice its
coupling to both nodes. The tank bridges go in
oscillator pairs (LIP and LIN, then LQP and LQN) with a grounded metal 2 shield between the
pairs, because a coupling between an I and a Q tank net that the mirror does not repeat with the
rotated nets skews the quadrature. The bias diode, the two divider switches and the VTFH divider
are shared and sit on the axis below the rows.

The rows of each half, from the top edge down, are listed below.

| Row | Contents |
|-----|----------|
| 1, 2 | PMOS cross-coupled pair, 8 blocks of 10 fingers a row |
| 3 | NMOS cross-coupled pair, 8 blocks of 10 fingers |
| 4 | coupling resistors, coupling pair (4 blocks of 10) |
| 5 to 8 | coupling MIMs of varactor banks A and B, two 30 x 30 um a row |
| 9 | coupling MIMs of the two fine nodes |
| 10 to 12 | coarse varactors, four devices, 8 blocks a row (bank A 8 fingers, bank B 5 fingers a block) |
| 13 | fine varactors, 8 blocks (bank A's 5 fingers, bank B's 3 fingers a block) |
| 14 | bank B divider resistors |
| 15 | bank A divider resistors |
| 16 | fine node divider resistors |
| 17, 18 | enable switch (3 x 10), tail (8 x 17), tail MIM |

## 2. Matching

Each matched group got the arrangement below (A and B are the two devices, blocks in order from
the axis outwards).

| Group | Arrangement |
|-------|-------------|
| PMOS pair | ABBAABBA over BAABBAAB in two rows, common centroid |
| NMOS pair | ABBAABBA in one row, common centroid |
| Coupling pair | ABBA, common centroid |
| Coarse varactors (bank A's P and N as A and B, bank B's as C and D) | ABCDDCBA, BADCCDAB, ABCDDCBA in three rows |
| Fine varactors (bank A's P and N as A and B, bank B's as C and D) | ABCDDCBA in one row |
| Coupling MIMs | each bank's two units on different rows, P and N sides alternating; the fine nodes' units share one row |
| Lag resistors and divider resistors | side by side, same orientation, P and N mirrored in each row |
| I against Q | mirror image about the axis |

## 3. Results

The figures below come from the core as first drawn, with its fixed tank MIMs (70 devices, 1395
drawn fingers and passives). Section 4 gives the tank capacitance of the current core, which has
no fixed tank MIM and an area of 63503 um^2.

| Item | Result | Command |
|------|--------|---------|
| Size | 205.05 x 317.11 um (65022 um^2) | `signoff run signoff/qvco.toml --only lvs` |
| DRC, KLayout and Magic decks | 0 errors, 12 s | `--only drc` |
| LVS | 70 devices and 10 ports match, 7 s | `--only lvs` |
| Extraction | 5352 fF of wiring, 6 s; `make layout` in 7 s | `--only pex` |
| Start-up, extracted core, tt | 12.6 ns, intended sense in every case | `signoff sim signoff/qvco.toml startup --corner tt` |
| Start-up, extracted core, five corners | 11.7 to 24.1 ns (ss_cold), row qvco_startup met, 379 s | `signoff run signoff/qvco.toml --only spec -j 2` |
| Layout fault | caught by lvs | `--only faults` |

The wiring capacitance on each tank net is listed below, split by what it reaches. The varactor
gate part lies across the coupling MIMs, and Magic counts the metal 3 to metal 4 overlap inside
every MIM there (about 83 fF for a 30 x 30 um unit, as it does for the kit's own MIM).

| Net | Total (fF) | Own varactor gates | Other side of the tank | Other tank | Rest (VSS, VDD, tail) |
|-----|-----------|-------------------|------------------------|-----------|-----------------------|
| LIP | 753.6 | 346.2 | 103.1 | 7.4 | 296.9 |
| LQP | 754.6 | 345.4 | 103.1 | 8.4 | 297.7 |
| LIN | 759.6 | 344.9 | 103.1 | 15.2 | 296.4 |
| LQN | 758.6 | 345.7 | 103.1 | 14.2 | 295.6 |

I and Q tank nets agree within 1.0 fF. The start-up bench at tt gives the oscillation frequencies
below on the schematic and on the extracted core.

| Tune pins | Schematic (MHz) | Extracted (MHz) |
|-----------|-----------------|-----------------|
| 0 V | 2238.1 | 2008.4 |
| 0.9 V | 2484.0 | 2167.1 |
| 1.8 V | 2734.1 | 2314.9 |

The extracted core misses the band (2400 to 2483.5 MHz): its highest frequency at any of the five
corners is 2333.7 MHz (ss_hot, both tune pins at 1.8 V, same spec run). The tank must be resized
against the extracted netlist. Putting each coupling MIM's top plate on the tank node would take about
57 fF a tank net off the fixed load (296.9 to 239.8 fF on LIP in a trial extraction).

## 4. Tank capacitance of the current core

The current core biases every varactor gate node from a divider (bank A at 0.76 VDD, bank B at
0.45 VDD, bank A's fine node at 0.75 VDD) and feeds bank A's fine varactor from VTFH, 0.65 VTF.
It holds 89 devices and measures 243.65 x 368.52 um (89789 um^2). DRC, LVS and extraction pass
in 21, 9 and 8 s, and the extraction holds 6152 fF of wiring.

The wiring capacitance on each tank net is listed below, from `build/layout/qvco_core.pex.spice`.
The varactor gate part includes Magic's metal 3 to metal 4 overlap inside the five coupling MIMs
(about 83 fF a unit).

| Net | Total (fF) | Own varactor gates | Other side of the tank | Other tank | Rest (VSS, VDD, tail) |
|-----|-----------|-------------------|------------------------|-----------|-----------------------|
| LIP | 762.1 | 412.2 | 88.4 | 2.6 | 258.9 |
| LQP | 764.7 | 412.2 | 88.4 | 5.9 | 258.2 |
| LIN | 765.7 | 413.1 | 88.4 | 8.4 | 255.7 |
| LQN | 762.8 | 413.1 | 88.4 | 5.1 | 256.2 |

Single nets agree within 4 fF, and the four capacitances between the tanks sum equally across the
two diagonals: C(LIP, LQP) + C(LIN, LQN) and C(LIP, LQN) + C(LIN, LQP) are both 5.48 fF
(design note 43).

The coupling between the P and N gate nodes of one bank is listed below. A node in antiphase
with its twin sees this capacitance twice, in series with the coupling MIM.

| Gate nodes | Coupling (fF) | Total on the P node (fF) |
|------------|---------------|--------------------------|
| VGIPA, VGINA | 22.4 | 330.0 |
| VGIPB, VGINB | 26.2 | 331.6 |
| VGIPF, VGINF | 9.3 | 160.6 |

Before the gate trunks were shortened and separated by VTC, the three couplings were 44.9, 49.6
and 31.5 fF, and the core tuned 72 MHz lower at the top of VTC at ff_hot (2475.6 against 2547.2
MHz with bank B's coarse varactor at 120 um).

The tune bench on the extracted core gives the figures below at the locked corners
(`signoff sim benches/crossings.toml qvco_tune --corner CORNER`). The band limits with 1 % of
margin are 2376 MHz for f_min and 2508.3 MHz for f_max, and the fine range is taken about
VTC = VTF = 0.9 V.

| Corner | f_min (MHz) | f_max (MHz) | Fine range (%) | Start-up (ns) |
|--------|-------------|-------------|----------------|---------------|
| tt | 2282.4 | 2575.8 | -2.73 / +2.52 | 17.2 |
| ss_cold | 2310.5 | 2617.4 | -3.53 / +2.17 | 21.9 |
| ss_hot | 2307.0 | 2586.4 | -2.95 / +2.22 | |
| ff_hot | 2255.6 | 2533.5 | -2.11 / +2.33 | 16.4 |
| ff_hot_lv | 2264.0 | 2553.7 | -3.02 / +2.40 | |
| ss_cold_lo | 2343.2 | 2638.5 | -3.40 / +2.13 | |

At the nine further crossings of `benches/crossings.toml` f_min is at most 2305.0 MHz (fs_cold),
f_max at least 2530.9 MHz (fs_hot) and the fine range at least -2.11 / +2.08 %. Start-up comes
from `signoff sim signoff/qvco.toml startup --corner tt,ss_cold,ff_hot`, every case in the
intended sense. The peak gate-to-channel voltage of every varactor, pair and enable device in the
core and of the mixers' LO quads, with the tune pins at each combination of 0 and 1.8 V, is at
most 1.935 V (ff_hot, bank A's fine varactor with VTF at 0 V). The VTFH divider loads VTF with
30.8 kohm while the core is enabled, so the bench's 1 kohm source leaves the pin 47 to 69 mV low
at 1.8 V.
