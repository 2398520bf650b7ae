# pudu-rx QVCO core layout notes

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
Nets that both halves use are bridged across the axis above the rows. The bias diode and the
divider switch are shared and sit on the axis below the rows.

The rows of each half, from the top edge down, are listed below.

| Row | Contents |
|-----|----------|
| 1, 2 | PMOS cross-coupled pair, 8 blocks of 10 fingers a row |
| 3 | NMOS cross-coupled pair, 8 blocks of 10 fingers |
| 4 | coupling resistors, coupling pair (4 blocks of 10), fixed tank MIM |
| 5 to 8 | coupling MIMs of both varactor banks, two 30 x 30 um a row |
| 9 to 11 | coarse varactors, four devices, 8 blocks of 8 fingers a row |
| 12 | bank A gate resistors, fine varactors (8 blocks of 5 fingers) |
| 13 | bank B divider resistors |
| 14, 15 | enable switch (3 x 10), tail (8 x 17), tail MIM |

## 2. Matching

Each matched group got the arrangement below (A and B are the two devices, blocks in order from
the axis outwards).

| Group | Arrangement |
|-------|-------------|
| PMOS pair | ABBAABBA over BAABBAAB in two rows, common centroid |
| NMOS pair | ABBAABBA in one row, common centroid |
| Coupling pair | ABBA, common centroid |
| Coarse varactors (four devices A, B, C, D) | ABCDDCBA, DCBAABCD, ABCDDCBA in three rows |
| Fine varactors | ABCDDCBA in one row |
| Coupling MIMs | each bank's two units on different rows, P and N sides alternating |
| Lag and gate resistors | side by side, same orientation |
| I against Q | mirror image about the axis |

## 3. Results

The figures below come from the final netlist of the core (70 devices, 1395 drawn fingers and
passives).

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

## 4. Design failures

### 4.1 Poly contacts and tap contacts too close

The first drawing failed both decks in seven rules, among them licon.9 with psdm.5a (a gate contact
0.23 um from p-diffusion against 0.235 um), licon.7 (tap contacts 0.06 um from the tap's end
against 0.12 um) and m1.4/m1.5 at the resistor heads. The gate contact bar moved up by 10 nm, tap
contacts keep 0.12 um from the ends, and the resistor heads' metal 1 encloses its contacts by
0.07 um. Both decks then passed.

### 4.2 rpm narrower than 1.27 um

With the 0.35 um resistors the rpm layer, drawn 0.2 um around the poly, was 0.75 um wide and
failed rpm.1a in 6 places. rpm is now at least 1.27 um wide.

### 4.3 VSS shorted to IB and the divider

LVS reported VSS and IB shorted to the substrate net. The shared row on the axis was placed 4 um
below the last row of the halves, less than its own height, and overlapped the tail MIM row. It is
now placed by its height.

### 4.4 Tail drain split between two rows

With the tail in two rows, the DTI tracks of the two rows were not joined, and LVS found 2 nets
more in the layout. DTI got its own trunk.

### 4.5 Tank wiring capacitance

The first floorplan put 660 to 676 fF of wiring on each tank net, 152 fF of it between LIP and
LIN. The tank trunks ran the full height to the fixed MIM at the bottom, lay side by side 0.6 um
apart on metal 3 and metal 4, and sat nearest the axis, so every tank track crossed every other
trunk. The tank rows moved to the top, the tank trunks became metal 4 alone at the outer places of
the channel with 1.5 um between them, and the tracks over the diffusion narrowed to 1 um. The same
netlist then gave 528 to 533 fF (93 fF between LIP and LIN). Most of what is left belongs to the
fingers themselves: about 0.6 fF a finger between a drain or gate and the source strips beside it.

### 4.6 Tank labels off the metal

After the tank trunks moved to metal 4 their labels stayed on metal 3, and LVS found the four tank
ports without devices. The labels are on metal 4.

### 4.7 Start-up bench slowed by the per-finger netlist

Magic writes one MOS a finger, 1395 devices for this core. The start-up bench on that netlist had
not finished the first of its four cases after 17 minutes, where the schematic runs all four in
113 s (`signoff sim signoff/qvco.toml startup --corner tt --schematic`).
`make layout` therefore runs the same Magic extraction itself and merges the fingers of each drawn
MOS back into one device with summed width, fingers and junction areas, under its schematic name,
so probes such as the tail's `[vdsat]` still work. Every capacitor is kept (5352 fF, as in Magic's
netlist), and signoff matches the merged netlist against the schematic. The bench then takes 130 s
(`signoff sim signoff/rx.toml startup --corner tt`, which prints the core as extracted by the
project).
