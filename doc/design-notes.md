# pudu-rx design notes

Each design failure met while building the receiver, with its cause and its fix. Runs are
`signoff sim signoff/rx.toml BENCH --corner CORNER` unless another command is named.

## 1. LNA noise figure of 4.4 dB at tt

The first LNA (M1 120/0.15 at 3 mA, 1.2 pF added gate capacitance, Lg 2.8 nH) had a noise
figure of 4.36 dB in the noise bench at tt. The `.noise` contributions showed M1's channel noise
at about 70 % of the output noise power: the large added capacitance lowered the effective
transit frequency, and with it the gain ahead of M1's noise. M1 became 200/0.15 at 5 mA with
0.5 pF added, Ls 1 nH and Lg 5.5 nH. The noise figure fell to 2.17 dB at tt and 2.78 dB at ss_hot.

## 2. LNA gate bias settled in 300 ns

In a held run started enabled (edges bench, tt) the baseband tone was still growing 250 ns after
the enables. The LNA gate node settled with a time constant near 70 ns: the 12 kohm bias resistor
charged the 5 pF DC block through Lg as well as the gate capacitance. The DC block became 2 pF
and the bias resistor 10 kohm (RC about 28 ns at tt), with Lg 6.6 nH to keep the match. The noise
figure rose to 2.25 dB at tt and 2.99 dB at ss_hot, and S11 stays below -13 dB at every corner.

## 3. Mixer tail current 25 % low

With a 1 um wide tail diode the diode's VGS was 0.87 V, and the tail, at 0.25 V of VDS, gave
0.88 mA instead of 1.2 mA. The diode became one 5 um finger of the tail's, and the tail got extra
fingers for its lower VDS.

## 4. Bias mirror outputs 20 % low at 1.62 V

Short PMOS mirrors (l = 0.15 and 0.2 um) lost a fifth of their current between the diode's VSD
and the 0.3 V left at the mixers' bias node at 1.62 V. All mirror devices became l = 1 um; the
outputs are within 6 % at 1.62 V.

## 5. Sleep current 5.02 uA at ff_hot

The first sleep run at ff_hot read 5.02 uA, of which 4.92 uA flowed into the four baseband pin
loads: each mixer's load header (pfet 80/0.15, off) leaked 2.4 uA at 85 C. The header became
160/0.35, which leaks 9 pA in the same condition with the same on-resistance. The sleep current
is now 0.10 uA simulated plus 0.26 uA of sequencer leakage from Liberty.

## 6. QVCO mode selection

- Capacitive source degeneration of the coupling pairs did not select the mode: with a full-swing
  drive the pairs switch hard and the phase lead collapses; the wrong mode stayed stable, or the
  oscillator settled at I/Q lags of 218 to 315 deg with unequal amplitudes.
- With the plan's wiring (I drives Q directly) and no network, or a lag at the coupling gates,
  the QVCO locked with Q leading within
  about 10 ns even from a kick toward Q lagging. With I driving Q directly and Q driving I crossed,
  a lag favours Q leading, and the coupling pairs' own large-signal delay is a lag.
- The first fix was an RC lead of about 45 deg at each coupling gate. It selected the mode but
  cost too much loop gain at ss_cold, and note 8 replaces it.
- A 4.5 nH tank was voltage-limited: a 1.6 V differential swing put the pairs in deep triode,
  and both modes stayed stable even with a 60 deg lead. 3 nH gives about 0.8 V, where a burst
  toward the wrong mode is corrected within 25 ns.

## 7. QVCO start-up delayed by the enable under the mirror

With the enable device below the tail, EN's rise pulled the tail's source and, through CGS, the
mirror gate down by 0.64 V; 20 uA then took 25 ns to recharge it. The enable now sits above the
tail.

## 8. QVCO did not start at ss_cold

At ss_cold (1.62 V, -20 C) |VGS,p| + VGS,n is about 1.6 V at only 0.7 mA a VCO: the tail was in
triode and the loop gain was about 1.07, so three of the four start-up cases decayed. The lead
network, a series RC from one tank into the other tank's node, loaded each tank with about
3.5 mS against 2 mS of coil loss.

- Taking the lead network's resistor to a common-mode node instead lowered the load and the
  oscillator started at ss_cold, but the gate swing fell to a third, the two modes' loop gains
  came within 25 % of each other, and the QVCO locked in the wrong mode at ss_hot (burst case)
  and ff_hot (high tune case).
- The fix turns the selection round: the coupling wiring is mirrored (Q drives I directly, I
  drives Q crossed) and a 400 ohm series resistor into each coupling gate gives a lag of about
  40 deg. With this wiring a lag selects LO_Q lagging LO_I, and the pairs' own large-signal
  delay adds to it instead of fighting it. The resistor loads the driving tank with about
  1 mS and keeps three quarters of the gate swing. Start-up is now 3.4 to 9.1 ns at every
  corner in the intended mode, including the burst toward the other mode, and the tail has
  155 mV of headroom at ss_cold.
- The network's capacitance left the tank, so a 0.22 pF MIM across each tank puts the band back
  (f_min 2244 to 2287 MHz, f_max 2715 to 2766 MHz over the corners).

The plan's block diagram writes the coupling the other way round (I drives Q directly); the two
are the same circuit with LQP and LQN exchanged, and the mode that the mixers see is the plan's.

## 9. Start-up noise spent before the tail current flowed

In the first tune runs, every block enabled at t = 0, the QVCO's tail current came up only at
45 to 55 ns, because 20 uA of bias charges the tail mirror's gate (about 1 pF) slowly. The seeded
noise window (1 to 21 ns) was over by then, and the oscillator grew from numerical noise at 70
ns. The noise window of the tune and held runs now opens at 45 ns; in the sequenced decks it
opens with EN_VCO, 62.5 ns after EN_BIAS.

## 10. Tune search landed 2 to 3 MHz off

The first tune steps were held 12 ns, but the tune pins settle through the bench's 1 kohm into
about 5 pF of varactor channel, so each step was still moving when counted. The LO of the held
runs landed 2.4 to 3.0 MHz from 2400 MHz (edges bench, tt). Coarse steps are now held 20 ns and
fine steps 30 ns (4 and 6 time constants).

## 11. Tune search refused a flat top

At ss_cold the coarse curve at VTF = 0.9 V flattened above VTC = 1 V (2706.5, 2709.9, 2710.1,
2710.1 MHz), since a varactor with its gate on the tank stops tuning once VTC passes the tank's
low point, and the search's check that the whole curve rises refused the run. The search now
needs the curve to rise only up to the first step past its target.

## 12. Wake measurement counted LO ripple as baseband crossings

The wake bench's check of the baseband frequency read 177.6 MHz for a 9.6 MHz tone: residual LO
at the pins crossed zero several times at each baseband crossing. The check now uses a
comparator with hysteresis at half the tone's swing, and a test with 20 mV of ripple at 4.88 GHz
guards it.

## 13. Tool limits met

- ngspice 45 stops with "Timestep too small" where an XSPICE bridge's breakpoint falls a rounding
  error from a time step (seen at tt with a 5 ps and a 10 ps maximum step, with and without the
  sequencer model). The receiver benches rerun such a deck with another maximum step, from a fixed
  list of four.
- ngspice takes `td` on a PWL voltage source but not on a current source, so the start-up noise
  currents are PWL voltages behind 2 Mohm.
- `ngspice vlnggen` names its library after a `.v` argument, and exits 0 when Verilator fails;
  the make rule runs it in its own folder and checks for the library.

## 14. Varactor gates on a slow bias

The first AC-coupled varactor gates were biased from one divider node (VBV) fed from EN, through
10.9 kohm to each gate node. Each gate node carries about 5 pF (coupling MIM and varactor), so
the time constant was about 300 ns. When the tail current came up, the tank's common mode fell
from 1.8 to 1.15 V, the step coupled onto the gate nodes and the gates sat near -0.2 V for the
whole run instead of 1.29 V (scratch copy of the tune deck at tt, 100 ns). Every gate node now
has its own bias path from VDD with a Thevenin resistance near 4 kohm (about 20 ns), and the
B-bank dividers share one enable switch (XMVB) at the bottom.

## 15. Inversion-mode varactors need a gate level well above the tune voltage

With the gates at 0.9 V the coarse varactor did not tune at all above VTC = 0.3 V at tt, because
its channel only inverts for VG - VTC above the threshold, which rises with VTC through the body
effect. At 1.29 V (one bank) the band at tt was 2493 to 2796 MHz and Kvco ran from 2.4 to
398 MHz/V over 0.3 V steps (ratio 163). Two banks per tank side with their gate levels apart
(A at VDD, B at 0.45 VDD) spread the C-V step: 2261 to 2661 MHz at tt, Kvco 80 to 304 MHz/V
(ratio 3.8).

## 16. Kvco flat at the top of VTC at ss_cold

At ss_cold (1.62 V, -20 C) bank A's gate is only 1.62 V and the threshold is high, so the
channel is depleted for every VTC above about 1.5 V. Kvco from 1.5 to 1.8 V is 8.7 MHz/V against
332 MHz/V at its largest (ratio 38). A gate level above VDD would be needed at this corner with
nfet varactors. This is not met.

## 17. Tail in triode at the start-up operating point at ss_cold

With EN high and the core not yet oscillating, each PMOS and NMOS pair acts as a diode, so the
stack needs |VGS,p| + VGS,n + VDS,tail from 1.62 V. Diode-connected 5 um fingers at 1 uA/um and
ss_cold give |VGS,p| = 0.89 V (l = 0.15, rising with l) and VGS,n = 0.70 V (scratch deck,
ngspice op), 1.59 V together, so the tail sits at 25 mV VDS against 55 mV Vdsat
(tail_headroom_op_mv = -30.1). Widening the pairs gains about 70 mV a decade of current density
and cannot close this at the current the core needs. Oscillating, the tail's mean VDS is 393 mV
(tail_headroom_mv = 338.4) and start-up takes 42.6 ns at worst, in the intended mode. This is
not met as a DC figure.

## 18. Noise samples on a deck breakpoint

The trrandom noise at 10 ps samples stopped the tune deck at t = 1 ns with "Timestep too small",
where the enable's PWL corner fell on a sample time. A delay on the source did not help. The
sample step is 9.973 ps, off the 10 ps grid that deck edges use.

## 19. Tune pins settle slowly

The coarse varactors (960 um^2 of gate) and the gate bias time constant give VTC a settling tail
of about 17 ns behind the bench's 1 kohm (tune bench at tt, VTC 0.9 to 0 V). The tune bench holds
each step 60 ns and refuses a step whose frequency moves more than 1 MHz between the halves of
its last 10 ns. The receiver's tune search holds 20 and 30 ns and will need longer holds with this
core.

## 20. Mixer RF pair compressed at -50 dBm

The first cut compressed at the test tone: 52.95 dB at -60 dBm, 52.03 dB at -50 dBm and an input
P1dB near -49 dBm at tt. The mixer's RF pair, at gm/Id about 13, was fully steered by about
150 mV and received 117 mV from the pre-amp, while the LNA and pre-amp stayed within 0.6 dB up
to -30 dBm. The fix moves gain out ahead of the mixer and linearises its RF pair:

- the LNA's tank is loaded by a 0.90 kohm res_high_po across the coil, which takes its gain from
  29.4 to 25.6 dB at tt (noise bench, `gain_lna_db`);
- the RF pair's tail is split in two 20-finger halves with a 0.40 kohm res_high_po between the
  sources (gm R about 1.6 a side);
- the loads fall from 1.2 to 0.71 kohm and the tail rises to about 1.3 mA, for the headroom of
  note 21.

With 0.30 kohm of degeneration the compression bench gave an input P1dB of -37.64 dBm at tt,
only 2.4 dB above the plan's -40 dBm, and -31.04 dBm at ff_hot_lv (`make compression`, commit
a7a7a80). With 0.42 kohm it gives -36.43 dBm and 38.69 dB at -50 dBm at tt, and -30.21 dBm and
31.68 dB at ff_hot_lv (commit dda0dd8), and -34.79 dBm at ss_cold and -33.35 dBm at ff_hot. The
record is doc/compression.md.

## 21. LO gate bias rose with sheet resistance (ff_hot_lv)

At ff_hot_lv the baseband sat at 0.764 V and the quad switched in triode, because the LO gate
bias was the top of a 50 uA string through 11 kohm of res_high_po and rose with sheet resistance
while the load drop did too. The LO gates are now biased from a replica of the load: one finger
of the tail diode sinks about 50 uA through 7.8 kohm of res_high_po from VDD, so the LO bias falls with the
supply and with the load drop.

With the replica first set for LO gates at the baseband level (11.6 kohm), the RF pair had only
0.066 V of VDS at ss_cold and 0.088 V at ff_hot_lv (noise bench, `mix_rf_vds_v`): the quad's
VGS with its body effect is about 0.83 V at tt, and the quad's DC VDS of 0.87 V was far more than
it needs. The replica now sets the LO gates 0.15 V above the baseband level, and the RF bias sits
0.27 V above the tail diode (5.5 kohm).

The noise bench prints the mixer's stack at each corner.

| corner    | baseband (V) | LO bias (V) | quad VDS (V) | RF pair VDS (V) | tail VDS (V) |
|-----------|--------------|-------------|--------------|-----------------|--------------|
| tt        | 1.213        | 1.390       | 0.690        | 0.328           | 0.180        |
| ss_cold   | 1.009        | 1.207       | 0.697        | 0.131           | 0.165        |
| ss_hot    | 1.130        | 1.281       | 0.716        | 0.261           | 0.133        |
| ff_hot    | 1.444        | 1.586       | 0.678        | 0.555           | 0.192        |
| ff_hot_lv | 0.990        | 1.152       | 0.621        | 0.155           | 0.194        |

## 22. Pre-amp outputs unbalanced

The pre-amp's outputs were 0.57 apart in ratio and 161 deg in phase at tt (noise bench,
`pre_ratio` and `pre_phase_deg`). The attempts below were run on a copy of the pre-amp in the
noise deck, by hand with ngspice.

- A resonant tail, a coil of 3 to 25 nH from the tail node to a 1.8 pF MIM, brought the phase to
  180.5 deg at 14 nH but left the ratio at 0.57: the tail device was in triode (0.20 V of VDS at
  2.5 mA). The pair's gate bias now sits 0.5 V above the tail diode (10 kohm) and the tail has 60
  fingers instead of 90, for 0.39 V of VDS at 2.0 mA. The ratio rose only to 0.68.
- An ideal tail current gave a ratio of 0.997, so the loss was still in the tail. Its gate node
  was held only by the diode: the tail's Cgd carried the tail node's swing onto its own gate, and
  its gm turned that into a resistive load on the tail node. Two 30 um MIMs (3.6 pF) on the gate
  took the ratio to 0.85.
- A 20 nH coil from the tail node to 3.6 pF of MIM then tunes out the tail node's capacitance.

The noise bench now prints a ratio of 0.86 to 0.90 with the outputs 174.6 to 181.9 deg apart
over the five corners. The ratio is short of 1 by the tail's finite output resistance.

## 23. Mirror outputs still low

The NMOS copy of the reference (XMN1) runs at 0.62 V of VDS against 0.72 V on the reference
diode and gives 19.27 uA for 20 uA at tt, and the PMOS diode needs 1.18 V of VSG at tt. The
mirror outputs are 4 to 6 % low at tt and 8.5 to 11.2 % low at ss_cold (noise bench,
`ib_*_ua`). The LNA line now feeds a replica of one of M1's 5 um fingers at 125 uA. The outputs
are neither cascoded nor VDS-matched yet.

## 24. Wake bench refused a good run at ss_hot

The wake bench at ss_hot exited with "1 rising crossings of I in the settled window: no baseband
tone" although the baseband held a clean tone of 64.7 mV at 9.90 MHz (35.33 dB, from the run's
wake.raw with the bench's own fits). The comparator that counts crossings arms only below minus
half the swing, and the settled window holds two IF periods, so a window that opens while the
tone rises through that level sees one rising crossing. Whether a run passes thus depends on the
tone's phase at the window. The comparator now counts from READY to the end of the settled window, which holds at least
three and a half IF periods, and a test opens a two-period window at eight tone phases.

## 25. Poly contacts and tap contacts too close

The first drawing failed both decks in seven rules, among them licon.9 with psdm.5a (a gate contact
0.23 um from p-diffusion against 0.235 um), licon.7 (tap contacts 0.06 um from the tap's end
against 0.12 um) and m1.4/m1.5 at the resistor heads. The gate contact bar moved up by 10 nm, tap
contacts keep 0.12 um from the ends, and the resistor heads' metal 1 encloses its contacts by
0.07 um. Both decks then passed.

## 26. rpm narrower than 1.27 um

With the 0.35 um resistors the rpm layer, drawn 0.2 um around the poly, was 0.75 um wide and
failed rpm.1a in 6 places. rpm is now at least 1.27 um wide.

## 27. VSS shorted to IB and the divider

LVS reported VSS and IB shorted to the substrate net. The shared row on the axis was placed 4 um
below the last row of the halves, less than its own height, and overlapped the tail MIM row. It is
now placed by its height.

## 28. Tail drain split between two rows

With the tail in two rows, the DTI tracks of the two rows were not joined, and LVS found 2 nets
more in the layout. DTI got its own trunk.

## 29. Tank wiring capacitance

The first floorplan put 660 to 676 fF of wiring on each tank net, 152 fF of it between LIP and
LIN. The tank trunks ran the full height to the fixed MIM at the bottom, lay side by side 0.6 um
apart on metal 3 and metal 4, and sat nearest the axis, so every tank track crossed every other
trunk. The tank rows moved to the top, the tank trunks became metal 4 alone at the outer places of
the channel with 1.5 um between them, and the tracks over the diffusion narrowed to 1 um. The same
netlist then gave 528 to 533 fF (93 fF between LIP and LIN). Most of what is left belongs to the
fingers themselves: about 0.6 fF a finger between a drain or gate and the source strips beside it.

## 30. Tank labels off the metal

After the tank trunks moved to metal 4 their labels stayed on metal 3, and LVS found the four tank
ports without devices. The labels are on metal 4.

## 31. Start-up bench slowed by the per-finger netlist

Magic writes one MOS a finger, 1395 devices for this core. The start-up bench on that netlist had
not finished the first of its four cases after 17 minutes, where the schematic runs all four in
113 s (`signoff sim signoff/qvco.toml startup --corner tt --schematic`).
`make layout` therefore runs the same Magic extraction itself and merges the fingers of each drawn
MOS back into one device with summed width, fingers and junction areas, under its schematic name,
so probes such as the tail's `[vdsat]` still work. Every capacitor is kept (5352 fF, as in Magic's
netlist), and signoff matches the merged netlist against the schematic. The bench then takes 130 s
(`signoff sim signoff/rx.toml startup --corner tt`, which prints the core as extracted by the
project).

## 32. Crossings simulated the schematic core

The qvco_core cell of `benches/crossings.toml` had no `layout` or `extracted` key, so the
crossings still ran the schematic with no wiring at all. The cell now has the same two keys as
in `signoff/rx.toml`, and the tune bench prints "Schematic of bias, mixer", which leaves the core
as extracted.

## 33. Extracted core below the band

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

## 34. Amplitude squegging at sf_cold with both tune pins low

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

## 35. Slow last step at fs_cold

At fs_cold the last step still moved 1.00 MHz within its window, at the bench's limit, as
sf_cold did on the schematic. The tune pins settle slowly at cold (note 19). This
is not fixed.

## 36. Coupling lag printed as -324 deg

On the extracted core the lag probe's two phases came out wrapped a turn apart, and the start-up
bench printed -324.0 deg at ss_cold. The script now folds the difference into -180 to 180 deg.

## 37. Kvco ratio at the 1.62 V corners

Kvco still varies by 13 to 72 at the 1.62 V corners and is 1.8 to 5.1 elsewhere. Bank A's gate
is at VDD, so at 1.62 V and a high threshold its channel is depleted for VTC above about 1.5 V
and Kvco there is 4 to 20 MHz/V. With the nfet and pfet varactors available this needs a gate
level above VDD. This is not met, and neither is the tail's DC headroom at ss_cold (-30.1 mV,
unchanged), which the oscillating headroom and start-up time stand for.

## 38. Layout fault patch after the fixed MIM left row 4

The layout fault `tests/faults/coupling_finger.patch` edits row 4 of the floorplan, and both of
its lines still ended with XCFI, so it no longer applied to `layout/qvco_core.py`. The patch was
made again from the current row, and `signoff run signoff/qvco.toml --only faults` reports it
caught by lvs. The fault itself, one coupling block of 9 fingers, is unchanged.

## 39. Mismatch phase rows missed on the extracted core

The edges bench on the extracted core read 3.16 deg at 2.400 GHz and 3.04 deg at 2.4835 GHz for
mismatch sample 8 of eight (`.ci/run` at commit a2c8b76), against 1.62 deg worst in the first
cut on the schematic. With no mismatch the receiver already gives 0.51 and 0.66 deg at tt and
up to 2.45 deg at ss_cold, where the schematic gave 0.04 deg, so the drawn core's wiring takes
part of the margin before mismatch does (the tank nets agree within 2.3 fF, but the couplings
between the I and Q tanks cannot all be equal in a mirrored layout with renamed nets). The
AC-coupled varactor banks add devices whose mismatch reaches the tank directly. Not mended yet:
both rows are open in `signoff/pending` with their best figures.

## 40. Magic crashed with no HOME

In a CI run with HOME unset, `make layout` stopped: Magic 8.3 died with a segmentation fault at
start-up, before reading the extraction script. The layout script now gives Magic the build
folder as HOME when none is set.

## 41. make crossings stopped at the first failing bench

The startup bench's refusal at sf_cold ended `make crossings` before the QVCO tune bench ran.
The target now runs every bench and fails at the end if any did.

## 42. Compression bench refused every level after the settling check moved

Once the baseband fit refused windows of other than an even number of IF periods, the
compression bench's own settling check, which fitted each of its two periods alone, was refused
at every level (`make compression`, tt and ff_hot_lv). The bench now leaves the check to the
fit over its two periods, which applies the same 0.1 dB bound to the two halves.

## 43. I/Q coupling at the bridges of the drawn core

The extracted core gave 0.30 deg of quadrature error at the LO with no mismatch, where the
schematic gives 0.01 deg (scratch deck of the QVCO with both mixers, tt, fit over the last
40 ns). With the twelve capacitors between an I net and a Q net taken out of the extracted
netlist the error was 0.004 deg, so the cause was the coupling between the tanks and not the
tanks' own capacitance. Such a coupling cancels in the mirrored halves because the mirror renames
the tank nets in a rotation, but the metal 2 bridges across the axis are drawn once, and LIN's
bridge ran beside LQP's. C(LIN, LQP) was 6.4 fF against 1.5 fF for C(LIP, LQP). The bridges
now go in oscillator pairs (LIP and LIN, then LQP and LQN) with a grounded metal 2 shield
between the pairs. The four I-Q capacitances now sum equally across the two diagonals
(1.48 + 3.71 against 1.07 + 4.13 fF) and the error at the LO is 0.000 deg. At the receiver's
baseband the error with no mismatch fell from 0.51 and 0.66 deg to 0.002 and 0.12 deg at the band
edges at tt, and over eight mismatch samples the worst is 2.45 and 2.29 deg (sample 8, mean 1.41
and 1.56 deg, standard deviation 0.77 deg), against 3.16 and 3.04 deg before (`signoff sim
signoff/rx.toml edges --corner tt`, commit 5af2753). Both mismatch rows are met.

## 44. Pre-amp outputs still unbalanced after the resonant tail

After design note 22 the noise bench printed a pre-amp ratio of 0.864 to 0.899 and a phase of
178.1 to 185.4 deg at 2.44 GHz over the six corners of `signoff/rx.toml` (worst ff_hot_lv,
0.899 and -174.58 deg printed, 5.4 deg off antiphase). Across 2.400 to 2.4835 GHz the ratio was
0.860 to 0.903 and the phase up to 6.2 deg off (ff_hot_lv at 2.400 GHz). The common mode comes
from the tail, whose impedance at 2.4 GHz is still finite, and both tanks resonated it as well as
the differential signal. The tank capacitors now float between OUTP and OUTN (two MIMs in
antiparallel, so that each output carries one bottom plate) instead of going to VSS. The
differential mode still resonates at 2.44 GHz, while the common mode sees little more than the
coils: 74 ohm for each side at tt against 440 ohm in differential mode, found by driving both
outputs with AC currents in phase and in antiphase in the tt noise deck. The ratio is now 0.973 to
1.019 and the phase 178.3 to 179.7 deg across the band at the six corners, and 0.970 to 1.022 and
178.4 to 179.8 deg at the nine further crossings of `benches/crossings.toml`. Eight mismatch
samples at tt move the ratio by less than 0.001 and the phase by less than 0.05 deg
(`signoff sim signoff/rx.toml noise --corner tt --samples 8`). NF, S11 and the tail current did
not move: NF 2.35 to 3.51 dB, worst S11 -13.7 dB at ss_cold_lo, tail 1.74 to 1.92 mA.

## 45. Tank below the band centre after the floating capacitors

Two floating MIMs of 10.5 um, a quarter of the former 21 um capacitor each, put the pre-amp's
gain peak at 2.429 GHz at tt against 2.444 GHz before. The kit's MIM model widens each side by
0.15 um, so four small capacitors came to 1.4 % more than the one they replaced. At 10.4 um the peak is at 2.448 GHz
(12.89 dB from LNA drain to the outputs), and the pre-amp gain at 2.44 GHz is within 0.3 dB of
the former tank at every corner (12.875 against 12.85 dB at tt, 10.20 against 10.51 dB at
ss_hot). Peaks were read from a 1 MHz `.ac` sweep added to a copy of the noise deck.

## 46. Resonant tail still needed

With the floating tank capacitors in place the 20 nH tail coil and its two MIMs were taken out to
save area. The ratio then overshot to 1.037 at tt, 1.017 at ff_hot and 1.062 at ss_cold
(noise bench, 2.44 GHz), and 1.065 at ss_cold and 2.4835 GHz, outside 0.95 to 1.05. The coil
stays.

## 47. A quarter of the mirror error was the copy's enable device

The NMOS copy of the reference (XMN1) had its enable device (XMNE, 8/0.15) under its source and
the reference diode had none. XMNE drops 1.8 mV at 20 uA, which lowered the copy's VGS and cost
2.8 % of its current at tt: the copy gave 19.25 uA, and 19.80 uA with a matching device under
the reference (a scratch operating point of the bias block into the noise bench's
blocks, the QVCO line into one tail finger, not kept). The
reference now has its own enable device at the same current density (XMNE0), on EN like XMNE.

## 48. Self-cascodes of equal devices left the outputs 2 to 7 % low

Every mirror device was made a self-cascode, a lower device under an upper one on the same gate.
With the upper device the same size as the lower (all l = 1), the lower devices sat at 58 to
77 mV of VDS, deep in triode, where a few millivolts between branches, from the upper devices'
DIBL at their very different drain voltages, is a few percent of current. The outputs were 1.8
to 2.7 % low at tt and 4.6 to 6.7 % low at ss_cold (scratch operating point), against 3.9 to 5.7
and 8.7 to 11.2 % before. The upper
devices became much wider and shorter than the lower ones (69 times the W/L for the NMOS, 16
times for the PMOS), and the lower ones longer (NMOS 1/2, PMOS 4/1), so the lower devices sit at
0.22 to 0.31 V, close to saturation. The pre-amplifier's line stays the worst, with 0.26 V from
VDD at ss_cold for both PMOS devices.

## 49. Mirror gate slewed twice as slowly with the self-cascodes

With the upper PMOS devices on the mirror gate the gate area doubled, and the outputs reached
90 % of their final current 145 ns after EN and IREF rose at ss_cold, against 64 ns before
(the same scratch circuit in a transient with EN and IREF stepped). The gate must fall by
|Vt| from VDD before any output conducts, and only the copy's 20 uA pulls it. A capacitor from
the gate to the enable inverter's output, which kicks the gate down as EN rises, did not help at
ss_cold, since the PMOS diode pulls the gate back up until the copy conducts. The copy now runs at
four times the reference (80 uA into a 16-finger PMOS diode): 90 % at 66 ns and 99 % at 84 ns
(LNA line) at ss_cold. The mixer line reaches 99 % at 99 ns against 78 ns before.

## 50. Short upper NMOS devices lost the copy's accuracy

Upper NMOS devices of l = 0.25 or 0.15 um, which load the reference node less, left the
pre-amplifier's line 3.0 and 5.5 % low at ss_cold (scratch operating point): their DIBL moves the
lower devices' drains apart, since the reference's upper drain is at 0.9 V and the copy's at the
mirror gate, 0.36 V. The upper NMOS
devices are 12/0.35 um fingers.

## 51. Pre-amplifier's line 3.4 % low at sf_cold

With the mirrors of notes 48 to 50 every output is within 2.3 % of nominal at the six corners of
`signoff/rx.toml` (`signoff sim signoff/rx.toml noise --corner X`), but at the sf_cold crossing
(`signoff sim benches/crossings.toml noise --corner sf_cold`) the outputs are 2.3 to 3.4 % low,
the pre-amplifier's line lowest at 48.32 uA (10.4 % low before, scratch operating point). The copy
gives 1.9 % of it: the mirror gate is lowest there (0.34 V) and the lower NMOS device, at 0.21 V
of VDS against 0.24 V of Vdsat, follows its upper device's DIBL. Wider or longer lower NMOS devices
gained at most 0.3 % and slowed the reference node. Not mended; it is outside the locked corners.

## 52. Squegging at sf_cold traced to the tail mirror's gate

At sf_cold with both tune pins at 0 V the extracted core squegs between 0.34 and 1.08 V every
30 ns (scratch deck sq0: the tune deck held at VTC = VTF = 0 V for 400 ns). The QVCO's supply
current follows the envelope, 1.9 mA at its troughs and 5.2 mA at its peaks, and the tail mirror's
gate IB moves with it (0.668 to 0.704 V). The tail is in triode at this corner (DTI 0.19 to 0.39
V), so the drain's envelope reaches IB through the gate-drain and channel charge of XMTI and
XMTQ. IB is held only by one 20 uA diode (XMBD), and a higher IB raises the tail current, which
raises the amplitude: a positive loop that the lowest frequency of the band, where the tank's
parallel resistance is least, lets run away. That the extracted core squegs and the schematic
does not fits this: the wiring puts the case some 10 % lower in frequency, and removing the B-bank
fine varactors, which raises the frequency, also stopped it.

Trials on the same deck, one change each:

| change | result |
|---|---|
| VTC driven through 1 ohm instead of 1 kohm | squegs, 0.40 to 1.07 V, 30 ns |
| every varactor gate bias resistor halved (tau 21 to 10 ns) | squegs, 0.28 to 1.09 V, 30 ns |
| tail caps XCTI and XCTQ removed | squegs, 0.47 to 1.05 V, 30 ns |
| fine varactors on the B gate nodes removed | steady 0.844 V (frequency higher) |
| fine width of bank B moved to bank A | squegs, 0.37 to 1.08 V |
| 1.82 pF on IB | steady 0.815 V, starts 55 ns later |
| 1 pF (MIM 22 x 22) on IB | steady 0.815 V after one overshoot, starts 34 ns later |
| 1 pF (MIM 22 x 22) from IB to EN | steady 0.815 V after one overshoot, starts 23 ns earlier |

So neither the gate-bias time constant, the tail cap nor the VTC node's coupling is the cause.

A first mend put two MIM capacitors of 15.5 x 15.5 um (0.49 pF each) from IB to VSS, one beside
each tail mirror. The 20 uA reference then needs about 35 ns more to charge IB, and two benches
refused the core: the tune bench at sf_cold because the tank had not started by its first window
(step 0, -40.7 dB at 140.4 ns; `signoff sim benches/crossings.toml qvco_tune --corner sf_cold`),
and the startup bench at ss_cold because the low-tune case still fell 0.93 dB through its window
(`signoff sim signoff/qvco.toml startup --corner ss_cold`).

The same two capacitors now go from IB to EN (XCBI, XCBQ). They hold IB as firmly against the
envelope, and EN's rising edge puts their charge on IB instead of the reference having to. In the
scratch deck with bias and EN rising together the core started at 85 ns against 108 ns before,
and settled at 0.815 V after one overshoot. Note that IB now follows EN: noise on EN reaches the
tail current, and EN's falling edge pulls IB about 0.5 V below VSS for a moment, which XMBD's
drain junction clamps. With the change the receiver's rows hold at every corner (`.ci/run`,
commit 066231c): wake 375.8 ns at worst, start-up 20.8 ns at ss_cold.

## 53. Kvco flat at the top of VTC at 1.62 V

Bank A's gate sits at VDD, so at 1.62 V and a high threshold its channel stays depleted for VTC
above about 1.5 V, and no inversion-mode bank with a gate level at or below VDD tunes there. On
the extracted core at ss_cold the Kvco steps were 269, 220, 280, 287, 95 and 5 MHz/V, ratio 55.9
(`signoff sim benches/crossings.toml qvco_tune --corner ss_cold`).

Attempt 1, a bank turned round (gate on VTC, channel side AC-coupled and biased at 0.3 V). Its
capacitance rises with VTC: a w = 5, l = 1 um device goes from 8.8 fF at VTC = 0 to 54.9 fF at
1.8 V at ss_cold (scratch deck cdep.sp, `.ac` at 2.4 GHz). It tunes the wrong way at the top of the
pin and was not pursued. The same holds for any bank with VTC on the gate: it inverts as VTC
rises.

The only capacitance in reach that falls as VTC rises above VDD is a depletion capacitance. An
nfet with its gate AC-coupled to the tank and biased from VTC, with source and drain at VDD, does
not invert (VGS stays below threshold) and its gate-to-body capacitance falls from 2.23 to
1.26 fF/um^2 over VTC = 0 to 1.8 V (l = 4 um, ss_cold, small signal). Its fractional slope at the
top is small, about 5 % per 0.3 V, so the bank brings fixed capacitance with it.

Attempt 2, bank C of w = 100, l = 4 um on each tank side with two coupling MIMs, banks A and B
unchanged (scratch: the extracted core plus the bank, held 30 ns a step at ss_cold): the band fell
11 % to 2039 to 2405 MHz and the core squegged at every step (note 52, before its mend). Steps
of 30 ns proved too short for this bank: its gate nodes follow VTC with about 20 ns, so the step
before the top had not settled and the scratch figures for the top step (42 MHz/V) were high.

Attempt 3, the bank drawn: bank C of w = 40, l = 4 um with two MIMs and 4.30 kohm from VTC on
each tank side, bank A cut to 190 um and bank B to 120 um, IB capacitors as in note 52 (DRC, LVS
and extraction passed; the change was reverted afterwards). On the full bench:

| corner | f_min | f_max | Kvco steps (MHz/V) | ratio | refused for |
|---|---|---|---|---|---|
| ss_cold_lo | 2265.8 | 2526.2 | 170 151 213 241 85 8 | 30.7 | step 0 drifts 1.93 MHz |
| fs_hot | 2213.4 | 2439.2 | 95 129 103 137 180 108 | 1.9 | step 4 drifts 1.13 MHz |

(`signoff sim benches/crossings.toml qvco_tune --corner CORNER`). The top step at ss_cold_lo
only doubled (4 to 8 MHz/V), f_max at fs_hot fell 109 MHz below 2508 MHz, the VTC-biased gate
nodes slowed every step past the bench's 1 MHz settling check, and the startup bench at ss_cold
refused the low-tune case (-4.38 dB at 163.9 ns,
`signoff sim signoff/qvco.toml startup --corner ss_cold`). The change was not kept.

What it would take: at the top of VTC the depletion capacitance changes by about 5 % per 0.3 V,
so a Kvco of 30 MHz/V there (ratio under ten against the 280 to 300 MHz/V of the middle) needs
about 0.36 pF of extra fixed capacitance on each tank side, some 13 % of the tank. The band has
about 2 % of margin at either end (f_min 2327 MHz at ss_cold_lo, f_max 2548 MHz at fs_hot), so
that capacitance would have to come out of the rest of the tank (wiring, pair sizes) or the coil
would have to shrink, neither of which the varactor network can do. kvco_ratio stays open.

## 54. Last tune step refused at ss_cold and sf_cold

With the mirror gate held to EN, the QVCO tune bench still refused ss_cold and sf_cold for its
last step (VTC from 0.9 to 0 V with VTF at 0 V), which moved 1.03 and 1.19 MHz within its window
(`signoff sim benches/crossings.toml qvco_tune --corner ss_cold,sf_cold`). The varactor gate
nodes follow a VTC step with about 20 ns, and 60 ns was too short a hold for the largest coarse
step at the corner with the highest Kvco at the bottom of the pin. Every step is now held 80 ns,
as the receiver's fine tune steps are, and all fifteen corners of `benches/crossings.toml` give a
valid run (commit ca560ee).

## 55. Fine range short of +-2 %: fine bank A on its own gate node

The fine range about VTC = VTF = 0.9 V was -1.42 to -2.14 % and +0.77 to +1.34 % over the corners
(doc/crossings.md, section 3). The high side comes from bank A's fine varactor, whose gate node at
VDD it shares with bank A's coarse varactor. At VTC = 0.9 V the coarse one is inverted (about 0.94
pF at fs_hot), so the fine varactor's swing reaches the tank through 3.64 pF of coupling MIM in
series with some 1.1 pF, at about 0.58 of its value. At ss_cold_lo the fine varactor is also only
half inverted at VTF = 0.9 V (2.5 against 4.2 fF/um at l = 0.5, `.ac` C-V at 2.4 GHz, scratch deck), which gives the smallest high side.

The trials ran on a scratch copy of the extracted core (the tune bench's cells.spice) in a short
tune deck with the bench's sources, loads and noise: steps (VTC, VTF) of (0, 0.9), (0.9, 0.9),
(0.9, 1.8), (0.9, 0) and (1.8, 0.9), each held 80 ns, with the run folder's .spiceinit (`ngspice
-b`, about 2 minutes). On the unchanged core it gave fs_hot 2249.4 / 2546.0 MHz, -1.41 / +1.16 %,
and ss_cold_lo 2327.1 / 2651.1 MHz, -2.04 / +0.80 %, within 0.03 % of the bench.

Attempt 1 moved each side's bank A fine varactor to its own gate node, with one 30 x 30 um MIM to
the tank, 4.30 kohm to VDD and 40 fF of estimated plate wiring, and widened it to 100 um and bank
B's fine varactor to 75 um (l = 0.5 both):

| corner | f_min | f_max | fine low | fine high |
|---|---|---|---|---|
| fs_hot | 2181.0 | 2461.9 | -2.11 | +2.87 |
| ss_cold_lo | 2262.7 | 2572.3 | -3.43 | +1.91 |

The fine range grew as expected, but f_max at fs_hot fell 84 MHz, 46 MHz below 2508.3 MHz, and the
high side at ss_cold_lo stayed under 2 %.

## 56. f_max bought back with bank B's coarse width

Attempt 2 kept the own fine node and took bank B's coarse varactor from 240 to 110 um, with bank
A's fine varactor at 110 um and bank B's at 75 um (same deck). Bank B's coarse varactor is the
cheaper to cut, because its gate at 0.45 VDD leaves it less inverted at VTC = 0 than bank A's.

| corner | f_min | f_max | fine low | fine high |
|---|---|---|---|---|
| fs_hot | 2256.4 | 2492.0 | -2.31 | +3.17 |
| ss_cold_lo | 2346.2 | 2612.6 | -3.73 | +2.11 |

The fine range met +-2 % at both corners, but f_max at fs_hot was still 16 MHz short. The cut
bought f_max back at about a third of the f_min it spent (+30 MHz at fs_hot against +84 MHz at
ss_cold_lo), so a deeper cut would take f_min past 2376 MHz.

## 57. Longer fine varactors

A fine varactor of l = 1 um carries less overlap capacitance for its swing: at ss_cold_lo its
swing from VTF = 0.9 to 1.8 V is 3.5 fF per um of width against 1.5 at l = 0.5, while at fs_hot
its capacitance at VTF = 0.9 V is 7.6 against 3.9 fF/um (scratch C-V deck). Attempt 3 used l = 1 for both
fine varactors, 48 um on the own node (bank A) and 35 um on bank B, with bank B's coarse varactor
at 110 um (same deck):

| corner | f_min | f_max | fine low | fine high |
|---|---|---|---|---|
| fs_hot | 2271.0 | 2512.1 | -2.19 | +2.98 |
| ss_cold_lo | 2359.2 | 2630.8 | -3.51 | +2.11 |

The same deck gave ff_hot 2270.9 / 2513.2 MHz, -2.15 / +3.03 %, ss_hot 2322.4 / 2578.6 MHz, -3.11
/ +2.30 %, and sf_hot 2287.8 / 2536.1 MHz, -2.17 / +3.09 %. The full tune deck by hand on the same
scratch core (the bench's eleven steps, figures from `meas.qvco_tune`) gave at ss_cold_lo f_min
2359.2 MHz, -3.53 / +2.09 % and a Kvco ratio of 54.4 (55.6 before), at ss_cold -3.63 / +2.17 % and
a ratio of 47.5 (49.0 before), at fs_hot f_max 2512.2 MHz, -2.20 / +2.97 % and a ratio of 2.8, and
at ff_hot f_max 2513.2 MHz, -2.16 / +3.02 % and a ratio of 3.1. A scratch copy of the start-up
deck at ss_cold gave 21.7 ns (24.3 before), every case in the intended sense, 4.51 mA.

This meets the fine range and keeps both band edges, but f_max at fs_hot and ff_hot is only 4 to 5
MHz above 2508.3 MHz, and the own gate nodes' wiring is an estimate (40 fF a node). The change is
not drawn yet: the floorplan needs four more 30 x 30 um MIMs and resistors, two more gate trunks a
half, and new common-centroid rows for bank B's 22 coarse fingers and the l = 1 fine fingers. Any
extra tank wiring from that must come back out of bank B's coarse width, which costs f_min at
ss_cold_lo (17 MHz of room).

## 58. OpenVAF stopped on the model's all-pass

The first model wrote each stage's phase as `laplace_nd` with coefficients computed in the
analog block from the phase parameter. OpenVAF 23.5 panicked in its constant evaluation
("invalid real operation ifcast") and built nothing. The all-pass is now written as 2 LP(y) - y,
with the low-pass on an internal node of unit conductance and `ddt`, and the baseband poles the
same way. The model builds in 0.13 s.

## 59. Block sweeps started from a sleeping operating point

The first block decks raised the enables and the reference current with a 1 ns ramp at t = 0,
as the receiver decks do. The operating point was then the sleeping one and the LNA's gain was
still rising 100 ns into the sweep (10 uV out for 0.48 mV in, then 28 mV for 1.5 mV), so the
settling check refused every step. The enables and IREF are now DC sources, and every block
starts biased.

## 60. Pole window read the sweep's largest tone

The mixer deck's amplitude envelope held its last step, so in the window meant for the baseband
pole the 0.6 V tone at LO + 20 MHz was still on beside the small tone at LO + 200 MHz, and the
settling check read -16 dB between the halves. The envelope now returns to zero after the eighth
step, and the pole window has 60 ns to settle after it.

## 61. LNA sweep top not settled at 0.4 V

With the LNA swept to 0.4 V EMF (3 dB steps) the input tone at the top step drifted 0.059 dB
between the halves of its window, against 0.05, because the gate's DC block recharges as M1
rectifies. The top step is 0.28 V EMF (0.117 V at RFIN), where the LNA is 1.9 dB compressed and
the fit keeps the seven steps within 1.5 dB (0.72 dB at the last).

## 62. First logic fault stopped the build instead of the bench

The first planted READY fault moved READY into its own `always_ff @(posedge clk)` with a
synchronous `if (pd)`. Verilator's `-Wall` build stopped on SYNCASYNCNET (PD used as both an
asynchronous and a synchronous reset), so `rtl/run_seq.sh` exited 2 with "build failed", which
is a crash and not a catch. The fault now leaves READY out of the existing asynchronous clear;
the bench builds without a warning and counts 97206 failures in 487358 checks.

## 63. Stock report's hold slack read low at the fast corner

The stock flow's `6_report.json` gives a worst hold slack of 0.0944 ns, while the per-corner
query on the routed database gives 0.1008 ns at fast. The stock report reads the SPEF once with
no corner; the same single read in the query script reproduces 0.0944 ns, so the fast corner
was timed without the routed wiring there. `flow/slack.tcl` reads the SPEF for each corner.

## 64. Sign-off table labels extracted rows as schematic

In the run folders of `signoff/rx.toml`, `values.csv` and `spec/table.md` mark every row "on
the schematic", while each receiver bench's `cells.spice` begins with the QVCO core marked as
extracted by the project. This is how signoff labels rows of kind models. The datasheet takes
each row's source from its bench's `cells.spice` instead of from `values.csv`.

## 65. Start-up noise set the receiver benches' time step

Every receiver deck carried the tanks' `trrandom` noise over the whole run, 10 ps samples, and
each sample is a breakpoint: the median step was 2 ps whatever the maximum step, and a
whole-receiver bench cost 13 to 17 CPU-minutes. The noise is now a seeded PWL written into each
deck (`meas/tank_noise.py`, seed from the run's own `.option seed`), on from 2 ns before
EN_VCO's edge until 50 ns after it (40 ns in decks started enabled) and flat at zero after, with
samples 25 ps apart (the density at 2.44 GHz within 0.1 dB). A run is refused when either tank
is not within 1 dB of its settled amplitude when the noise stops, or when EN_VCO rises outside
the window.

## 66. QVCO restarted in decks that enable every block at once

With EN_BIAS, EN_VCO and EN_MIX rising together at t = 0 (tune, hold and compression decks), the
QVCO started at 16 ns, fell back to -50 dB by 59 ns and started again at 76 ns (tt, envelope of
a tune deck at VTC = VTF = 0). EN's edge, coupled onto the tail mirror's gate by XCBI and XCBQ,
gives a strong tail current before the bias line has settled; the macro never does this, since
EN_VCO follows EN_BIAS by two clocks. A first window that stopped the noise at 50 ns was refused
by the settling check. The decks now start from the operating point with every block enabled and
biased (enables and IREF at their DC values): the tanks are settled 10 ns in, and the held runs'
baseband no longer waits for the gate-bias networks (about 36 ns a time constant at tt), so the
held window starts at 200 ns instead of 300 ns.

## 67. Phase error still moving after the step to the high band edge

Both band edges are now measured in one held run (`benches/edges_hold.sp`), the tone moving to the
high edge's frequency with the tune step. With 120 ns after the step, phase_high at ss_cold read
0.453 deg against 0.528 deg in the earlier separate run. One-period sine fits slid along the run
showed the phase error settling about 150 ns after the step (0.64, 0.50, 0.47, 0.51, 0.49 deg at
645 to 745 ns), at 3 ps and at 6 ps alike, so the step size was not the cause. The high edge is
measured from 200 ns after the step, and reads 0.485 deg.

## 68. Time step chosen for the LO's frequency error

The trapezoidal rule runs an LC oscillator slow by about (2 pi f h)^2 / 12. On a 500 ns deck at
VTC = VTF = 0.9 V (tt, enables at 0) the settled LO was 2423.90, 2422.74 and 2420.41 MHz at
5, 7 and 10 ps, and at 7 ps f_max at tt read 0.10 % below the earlier bench's 2613.9 MHz. At
6 ps the error is 0.06 % at 2.44 GHz and 0.07 % at 2.6 GHz, within the 0.1 % that the band
figures are held to against the earlier benches; a tune search and the run that uses it share
the step, so the LO check is unaffected.

## 69. Varactor gate oxide at VDD

Bank A's gate nodes sat at VDD through 4.3 kohm and carried 0.4 to 0.5 V of the tank swing through
the coupling MIMs, with source and drain on a tune pin. The peak gate-to-channel voltage was
2.36 V at ff_hot with VTC = VTF = 0 V, 2.45 V on the fine varactor with VTC at 1.8 V and VTF at
0 V, and 2.19 V at tt (scratch deck with the tune bench's sources and loads, peaks over 150 to
200 ns; the start-up bench's gate_oxide row gave 2.451 V at ff_hot). Bank A now sits on a
divider at 0.76 VDD and bank A's fine varactor on a gate node of its own at 0.75 VDD, which is
the fine-range change of note 57 drawn. At that level the fine varactor is depleted at
VTF = 0.9 V: a scratch copy with its channel on VTF gave +0.58 % at ss_cold_lo and +1.34 % at tt
above the centre. Its channel moved to VTFH = 0.65 VTF, a divider with its own enable switch so
that nothing flows from VTF asleep, which gave -3.70 / +2.10 % at ss_cold_lo and -2.37 / +2.39 %
at ff_hot. Drawn (commit b888798), the gate_oxide row read 1.937 V at ff_hot and at most 1.81 V
elsewhere (`signoff sim signoff/rx.toml startup --corner X`), and the band held with at least
1 % margin at every locked corner and crossing with the fine range at least -2.11 / +2.08 %. The
costs were bank A's C-V step at lower VTC, which raised the Kvco ratio along VTC to 21 to 2480
(`signoff sim benches/crossings.toml qvco_tune`), and 30.8 kohm on VTF while the core is
enabled. The change was not kept (note 73).

## 70. Gate trunks of the redrawn core on the band (attempt of note 69)

The first redraw ran every varactor gate trunk to the top edge with the P and N twins side by
side. It gave f_max 2475.6 MHz at ff_hot and 2488.9 MHz at ff_hot_lv (QVCO tune bench), because
the antiphase P-N couplings of 45, 50 and 31 fF count twice on the gate nodes. Each inner trunk
now stops at its last track and VTC runs between the P and N trunks, which cut them to 22, 26
and 9 fF and raised f_max at ff_hot to 2547.2 MHz on a five-step scratch deck. Bank B's coarse
varactor was then widened to 150 um to bring f_min at ss_cold_lo back to 2343.2 MHz, leaving
f_max at 2533.5 MHz at ff_hot and 2530.9 MHz at fs_hot (tune bench, commit b888798).

## 71. Start-up bench cost

The start-up bench took 293 s at tt in CI because its `trrandom` tank noise ran through all four
180 ns cases at a 2 ps step. It is now a command bench (`meas/startup.py`) that writes one deck a
case. The seeded tank noise runs only from before each start until the tanks have settled, and
elsewhere the step is allowed up to 10 ps (the LO 0.17 % slow, and no figure of this bench is a
frequency). A case whose tanks are not within 1 dB when its noise ends is refused: a first
window of 20 ns was refused at ss_cold, where the tanks settled at 24.4 ns. With ten cases
(start-up, wrong-mode hold, gate oxide at four tune settings, pushing) it costs about 100 to 150
CPU-s a corner, and the worst start-up moved from 16.41 to 15.86 ns at tt and from 20.78 to
20.32 ns at ss_cold (`signoff sim signoff/qvco.toml startup --corner tt,ss_cold`).

## 72. Wrong-mode hold needed a strong drive

A 2 mA drive in the Q-leading relation could not hold the wrong mode at ff_hot: the core pulled
back to the intended mode before the drive was released. The hold case drives 6 mA for 30 ns,
2.5 % below the centre frequency, which lifts the ff_hot tank peaks to about 2.00 V against
1.985 V free-running (before the oxide repair). Released with the start-up noise on, the QVCO
returns to the intended sense at every corner, in 1.1 to 7.3 ns.

## 73. Oxide repair doubled the I/Q phase spread over mismatch

The `.ci/run` of commit af32953, with the core of note 69, failed phase_low_mismatch: 3.09 deg at
tt sample 6 against 3 deg, with five of the eight samples above 2 deg at both band edges, where
the signed-off core gives at most 1.86 deg on the same benches (`signoff run signoff/rx.toml`,
edges bench). With bank A's gates at VDD the resistor's value does not enter their DC level;
on a divider the level follows the ratio of two res_high_po of 0.35 um width, whose mismatch now
moves each tank's varactor capacitance on its own, and bank A's fine node adds a third divider a
side. This is the likely cause, not yet shown by a run with wider dividers. The core went back to
the signed-off one and row gate_oxide stays open in `signoff/pending` with the attempt. Next step:
divider resistors at 2.85 um width (sixteen times the area for the same value) or one divider a
bank level shared by each I/Q pair of nodes, checked with `make mismatch` before the redraw.

## 74. The last benches in signoff's queue ran on a few cores

With `-j 24` the rows of `signoff/rx.toml` took 2042 s (trial run on commit 347bd41), although
their runs used about 170 CPU-minutes: the first 24 runs started together, and the model bench's
six runs, late in the queue, started only as others ended and ran at the end on six cores. With
`-j` at six times the cores every run of the rows starts at once and the cores stay shared to
the end: the rows took 1264 s and the three faults 297 s in the `.ci/run` of commit 0aa1f98,
since signoff divides `-j` among the faults and the model fault's six runs also run together.

## 75. ngspice's analysis time is elapsed time

`rusage time` prints "Total analysis time", which is the elapsed time of the analysis: twelve
copies of a small RC deck at once each printed 11 to 12 s against 2.3 s of user time
(`/usr/bin/time`). The receiver benches' runner now takes the CPU time of each ngspice process
from the operating system and appends it to the run's log, and `make bench-times` prints both.

## 76. Quadrature and squegging at ss_cold over mismatch

`make mismatch` (30 samples at tt and at ss_cold, the core and benches of commit 0aa1f98) met
3 deg in every tt sample (worst 2.41 deg) but not at ss_cold: the 26 valid samples there have a
mean of 1.66 and 2.09 deg and a worst of 4.41 and 4.79 deg at 2.400 and 2.4835 GHz, 3 and 9 of
them over 3 deg (`doc/mismatch.md`). The corner already has the largest error without mismatch
(0.48 deg at 2.4835 GHz). Four further samples (8, 9, 14, 21) were refused by the edges bench as
not settled when the start-up noise stopped. Their envelopes at VTC = VTF = 0 show the QVCO
squegging, the amplitude falling by 11 to 16 dB every 32 ns (sample 8, edges_search.raw), as in
note 52 at sf_cold before XCBI and XCBQ were added; the refusal names the noise window, but the
cause is the relaxation. Neither has a fix yet. The locked mismatch rows run at tt, where both
hold, so CI does not see them.

## 77. Two bench races met on the way

At a 6 ps maximum step the typical and wake decks stopped with "Timestep too small" at 62.5 and
66.9 ns, at a clock edge through the sequencer's bridges; the first maximum step is now 5.9 ps,
and the runner's retries at other steps stay. The typical deck also let PD fall across a clock
edge (both crossing VDD/2 at 63.0 ns), so which clock the sequencer counted depended on event
order: EN_VCO rose at 163.1 ns, one clock before the window placed for it, and the run was
refused. PD now falls 2 ns after the edge, as in the wake deck.

## 78. The I/Q phase spread over mismatch came from three small devices

The second attempt at the gate oxide (design review D2) kept the levels of note 69 but took them
from two dividers of 2.85 um res_high_po shared by all four tank sides, VGA at 0.75 VDD for bank
A and its fine node and VGB at 0.45 VDD for bank B, each gate node on a 4.30 kohm resistor of its
own that carries no DC current. It met gate_oxide (1.93 V at ff_hot) and gave 3.91 deg at tt
sample 6 of the edges bench (`signoff sim signoff/rx.toml edges --corner tt --samples 8`), so the
dividers of note 73 were not the cause. A scratch deck of the receiver (not in the repository:
extracted core, every block enabled from the operating point, VTC = 0.595 V and VTF = 0.9 V
held, the benches' seeded start-up noise, 160 ns at a 5.9 ps step) measured the LO's quadrature
from the tank waveforms over seeds 1 to 30; with a tone 10 MHz above the LO and 480 ns, it
measured the baseband's too. For each class of device, every other device ran on a copy of the
kit's subcircuit with its mismatch term multiplied by zero, which still draws its random number,
so the class keeps the values that the seed gives it in the full run. Two results:

- The shared-level core and the signed-off core have the same LO spread, 0.84 and 0.87 deg RMS
  over 30 seeds. A sample of the edges bench draws every device of the receiver in the order of
  the instances, so any change of a netlist draws a new receiver for each seed: the 3.09 deg of
  af32953 and the 3.91 deg here are draws, not an effect of the levels.
- The LO's 0.84 deg RMS came from the coupling lag resistors (0.54 deg: 1.3 % mismatch at
  2.85 x 2.1 um, most of it in the contact heads), the tail mirrors XMTI and XMTQ (0.57 deg at
  l = 0.15), the coupling pair (0.22), the gate resistors and dividers (0.26) and the
  cross-coupled pairs (0.12 each); varactors, MIMs, bias and mixers each under 0.05. The baseband
  adds the mixers' part, 0.98 deg RMS over 20 seeds, 0.94 of it from the mixer's one-finger tail
  diode XMD (2.7 mV of threshold mismatch sets one mixer's tails against the other's); every
  other mixer device is under 0.2 deg and the bias block 0.22.

The lag resistors are now 5.73 x 5.47 um (0.5 %), the tail mirrors l = 0.3 at the same W/L
(four times the area) with the changes of note 79, and XMD four fingers at 200 uA with XRRF
1.38 kohm and XCRF 0.8 pF for the same gate bias and corner; the bias block's mixer lines, its
QVCO line and its diode branch grew with them. On the scratch deck the LO spread fell to 0.47 deg
RMS over 30 seeds, and the baseband error at seeds 1 to 8 to at most 1.67 deg (at most 3.91 deg
before).

## 79. Start-up with four times the tail gate area

With the tail mirrors at l = 0.3 and twice the width, the start-up bench found the tanks not
oscillating 54 ns after EN at every corner (`signoff sim signoff/rx.toml startup`): about 8 pF of
tail gates hung on the 20 uA reference. XCBI and XCBQ scaled to 1.66 pF charged the gates from
EN's edge but then overshot, and the amplitude fell 0.6 to 0.7 dB through the settled window
while the 20 uA reference pulled IB back. The QVCO line now carries 80 uA into an eight-finger
XMBD, with the same tail current (34 tail fingers a diode finger), so the mirror gate settles
four times faster. A 28.5 um square MIM broke capm.11 (1.15 um to the metal 3 of a track above
it); XCBI and XCBQ are 41.5 x 20 um. Start-up: 7.7 ns at tt, 26.9 ns at ss_cold and 9.5 ns at
ff_hot (`signoff sim signoff/qvco.toml startup --corner tt,ss_cold,ff_hot`), against 15.9, 20.3
and 16.5 ns before.

## 80. Gate nodes on a shared level settled in 35 to 40 ns

With 4.30 kohm from each gate node to a level shared by eight nodes (VGA, 300 ohm) or four (VGB,
500 ohm), the nodes' common charge settles through the resistor plus the level's resistance
counted once for each node on it, 6.7 kohm for bank A, about 35 ns at tt and 40 ns at ss_cold
against 20 ns for one node on 4.3 kohm. The wake bench at ss_cold then held the LO 1.26 MHz off
its target (2441.26 against 2440 MHz, `signoff sim signoff/rx.toml wake --corner ss_cold`):
the tune decks, 150 ns after their start and 50 to 80 ns after each tune step, read a frequency
still moving. Each gate node now has 2.60 kohm and VGA 220 ohm (292 and 865 ohm dividers), so
bank A settles through 4.4 kohm and bank B through 4.6 kohm; the dividers draw 2.4 mA awake. On a
scratch deck with a step of VTC from 0.5 to 0.8 V the LO came within 0.2 MHz of its final value
70 ns after the step at tt and ss_cold (time constant 18 and 21 ns). The lower resistors load
each tank side with about 1.6 kohm in parallel instead of 2.7 kohm.

The same wake run at ss_cold and ss_cold_lo had been refused because the tanks were 1.07 to
1.48 dB above their settled amplitude when the start-up noise stopped, 50 ns after EN_VCO's edge:
EN's edge kicks the tail mirror's gate through XCBI and XCBQ, which the bias line already holds
in the sequence, and the tail current overshoots and relaxes (the signed-off core did the same,
0.3 dB above at 50 ns). The noise now runs for 80 ns after EN_VCO's edge in the typical and wake
decks.

## 81. Fine varactor oxide at the ss_cold_hv crossing

With VGA at 0.75 VDD the gate_oxide row held at the six corners of `signoff/rx.toml` (1.904 V at
ff_hot), but `make crossings` gave 2.007 V at ss_cold_hv (1.98 V, -20 C, slow devices), on bank
A's fine varactor with VTC at 1.8 V and VTF at 0 V: the fine node carries the largest share of the
swing (one MIM into a small varactor), and the slow cold corner at the high supply has the
largest amplitude. VGA is now 0.72 VDD (306 and 774 ohm, still 220 ohm), which gave 1.947 V at
ss_cold_hv, 1.916 V at ff_cold_hi and 1.871 V at sf_hot (`signoff sim benches/crossings.toml
startup --corner ss_cold_hv,ff_cold_hi,sf_hot`) and 1.846 V at ff_hot. A length of 1.425 um on
the 2.85 um resistor put its contacts off the 0.01 um grid of the drawing script, which broke
via and metal 1 rules; it is 1.43 um.

## 82. Mismatch record of the redrawn core

`make mismatch` on commit 824aa1c (30 samples at tt and at ss_cold, `doc/mismatch.md`) met
3 deg in every tt sample, worst 1.49 and 1.61 deg at 2.400 and 2.4835 GHz and RMS 0.67 and
0.70 deg, against 2.37 and 2.41 deg and RMS 1.06 and 1.13 deg on the signed-off core. At ss_cold
all 30 samples now start and hold (the four of note 76 squegged), but 3 and 4 of them exceed
3 deg, worst 4.69 and 5.61 deg (sample 16), RMS 1.82 and 2.13 deg. The spread at ss_cold is three
times the tt spread; the class-by-class study of note 78 ran at tt only, so its source at ss_cold
is not known. The mixers' RF pairs sit in triode at the 1.62 V corners (design review D4), which
the next piece of work budgets, and the item stays in `signoff/pending`.

## 83. CI over 30 minutes on the redrawn core

The `.ci/run` of commit bf4f251 took 36 min 10 s, against 26 min 41 s for the signed-off core
with the same benches and time points. Two things added up. The redrawn receiver costs about
9 % more a point: a 100 ns copy of the tt tune deck ran in 18.6 s alone against 17.0 s for the
signed-off core's (`rusage all`: 12.8 s of device loading, 3.2 s of factoring and 0.9 s of
solving). The rest is the machine under load: the whole 350 ns deck took 62.6 s alone and 88.9
CPU-s in CI, and eight copies of the 100 ns deck at once took 25.8 CPU-s each, 24 copies 22.9
CPU-s each, so CPU figures read in a CI run are 20 to 40 % above those of a run alone. The
budget had no room for either. The tune searches (coarse and refine decks of the typical, wake
and model benches and of the model fault, the edges search and refine) took 40 % of the
receiver's CPU time, and the faults' phase ran 401 s after the rows with only the model fault's
six corners on the 8 cores.

The fixes keep every row, corner, sample and check (`doc/bench-speed.md`):
- KLU in every transient deck: 17.2 s against 18.6 s on the 100 ns deck, with the same counts to
  0.01 MHz and the start-up and model figures unchanged to every printed digit. `.option
  bypass=1` gave 17.5 s and was not taken further.
- The coarse tune searches at 15 ps (28,729 points against 63,810 for the 350 ns deck), each
  count referred to the 5.9 ps step from the run's own steps in its window. The refine steps and
  every run that a row judges keep 5.9 ps.
- The model bench's three block sweeps side by side after the transistor reference, which
  shortens the chain that the model fault's six corners run after the rows.
- The drawn core's configuration runs the start-up bench's four start-up cases, which its only
  row judges; the receiver's configuration keeps all ten.
- The high band edge measured 120 ns after its tune step instead of 200 ns.

The block sweeps were also tried at a 10 ps step. The LNA and pre-amp tanks then sit 0.13 %
further from the 5.9 ps reference, their gains fell by 0.5 and 0.9 % at ss_cold and the model's
gain moved by 0.12 dB (`signoff sim signoff/rx.toml model --corner tt,ss_cold`), so the sweeps
stay at 5.9 ps.

The `.ci/run` of commit 5e06dde then took 20 min 51 s with both configurations SIGNOFF PASS
(rx rows 987 s, faults 223 s; 8,719 CPU-s of simulation against 15,333), and the faster benches
agree with those of bf4f251 within 0.0003 dB of gain, 0.018 deg of phase and 0.016 % of band
edge at tt and ss_cold (`doc/bench-speed.md`).

## 84. Model flat across the band

The model's RF stages were a cubic and an all-pass each, with unit gain at every frequency, while
the transistor gain tilts by up to 1.9 dB between the band edges with the fixed LNA and pre-amp
tanks (ss_hot 32.26, 34.21 and 36.06 dB at 2.400, 2.44 and 2.4835 GHz). Each RF stage now feeds
a band-pass of unit gain at 2.45 GHz, a tank whose centre and Q come from three small-signal
gains: the sweep's smallest step at 2.45 GHz and one more step at each band edge's tone (2.410
and 2.4935 GHz) at the end of the LNA and pre-amp sweeps. `make model-band` on commit 5ac4012
put the model within 0.22 dB of the transistors at the three LO frequencies at all six corners
(`doc/model-band.md`), and the model bench's gain error at 2.44 GHz stayed 0.016 dB at tt and
0.080 dB at ss_hot (`signoff sim signoff/rx.toml model --corner tt,ss_hot`).
## 85. Filter input stage at 0.52 V with PMOS common-mode loads

The first netlist of the channel-select filter had PMOS current loads on the input pair, held
as diodes for the common mode through sense resistors, and both amplifiers referred to that
level. At tt the operating point settled with the pair's drains at 0.52 V and the first
amplifier's tail at 7 mV. A diode sweep gave the cause: `pfet_01v8` needs a VSG of 1.16 V at
tt and 1.24 V at ss_cold for 10 uA in a 10/1 device (1.01 V at l = 0.35, 0.73 V at l = 0.15),
so a PMOS diode load puts the drains near 0.6 V at 1.8 V and 0.3 V at 1.62 V. The loads became
32.5 k resistors to VDD in parallel with l = 2 PMOS sources from their own line (90 of the
110 uA a side), which hold the drains 0.65 V below VDD. Both amplifiers got an NMOS pair, a
short-channel PMOS output device and an output level VCM of 0.55 VDD from a divider. The pins
sit at 0.96 to 1.44 V with the receiver bench's loads and the drains at 0.88 to 1.32 V.

## 86. Filter input noise of 33 nV/sqrt(Hz)

The first working netlist (input pair 40/0.5 at 75 uA, biquads of 30 k and 15 k, low-Q
section first, 20 dB of gain) gave 33 nV/sqrt(Hz) at 500 kHz at tt against 10. The `.noise`
contributions showed the input pair's flicker noise at 14 nV a device and the amplifier pairs'
flicker, multiplied by the second biquad's noise gain, at 12 nV. The sky130 channel noise also
reads about 1.8 times 4kT/gm. The fixes, each run at the six corners:

- Input pair 400/2 (800 um2) at 100 uA a side, amplifier pairs 40/1: 12 to 22 nV.
- The high-Q section moved first, behind the largest gain, and the PMOS sources added so that
  the load resistors give gm R about 70: 6.8 to 9.4 nV.
- The final netlist, with the changes of notes 87 to 88: 6.7 to 9.3 nV.

The figures came from development copies of `benches/bbf_noise.sp` and its post; the final ones
are `signoff sim signoff/rx.toml bbf_noise --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_lv,ss_cold_lo -j 2`.
The filter's passband gain is 27.2 to 30.7 dB as a result, so its outputs clip for tones above
about 30 mV at the pins.

## 87. Filter operating point latched with its outputs low

At ss_cold the operating point of the second amplifier settled with its outputs at 47 mV: its
inputs, halfway between the first amplifier's outputs and its own, sat at 0.34 V, the pair was
cut off and the load held the output device's gate high. The state is stable, since the error
amplifier of the common-mode loop also turns the loads off. Each amplifier got a 0.7 uA bleed on
both first-stage outputs, which pulls the output gate down whenever the pair is cut off. The
filter alone now starts from its enable at every corner (bbf_tran: within 0.51 dB of the settled
250 kHz tone from 2 us after EN).

## 88. Filter sleep current through its load resistors

With EN low the load resistors to VDD drove 24 uA through both biquads into the grounded
outputs, and without pull-ups on the output devices' gates those gates floated low at the hot
corners, giving 0.9 to 1.6 mA asleep (operating point with EN low, filter alone). A PMOS header
(12 mV at 40 uA) now opens the load resistors, and the four gate pull-ups stay. Asleep the
filter draws only the IB current its switch sinks, and the outputs sit below 0.41 mV.

## 89. Filter phase margins of 58 and 34 deg

The double-injection bench (`bbf_loop`) read 58 deg on the first amplifier's differential loop
at tt and 34 to 40 deg on the second amplifier's common-mode loop, whose error amplifier (a 2/0.5
pair in weak inversion) gave it 2.3 times the differential loop gain. The first amplifier's
Miller capacitor became 1.4 pF with 3 k and the second's 1.3 pF with 1.5 k, and the error pairs
2/2. The same bench showed the common-mode outputs 0.15 to 0.25 V off VCM: the error diode's
width ignored the bleed current and, in the second amplifier, was half the tail ratio. With the
widths corrected the margins are 66.7 to 91.3 deg at the six corners and the outputs sit within
0.12 V of VCM.

## 90. Filter gain and phase match over mismatch

`signoff sim signoff/rx.toml bbf_iq --corner tt --samples 8 -j 2` drives two filters from the I
mixer's pins. Three attempts:

| Attempt | Change | Samples over the limits |
|---|---|---|
| 1 | netlist of note 89 | 6 of 8, up to 29 dB and 120 deg |
| 2 | first amplifier's sinks doubled, bleeds cut to 0.7 uA | 4 of 8, up to 14 dB and 47 deg |
| 3 | NMOS unit devices 4/2 instead of 2/1 | 3 of 8, up to 35 dB and 29 deg |

The samples that miss are those in which the mixer's DC offset at the pins is large (+24, -17
and +18 mV; the others lie within 11 mV). The filter is DC-coupled with 29 dB of gain, so its
first amplifier must carry about 0.6 V of differential offset into its 15 k loads, and runs out
of range. In the five linear samples the match is 0.05 to 0.12 dB and 0.01 to 0.80 deg. The
fix is an offset path of its own (a DC servo around the filter or an input high-pass), which
this first cut does not have; the rows stay in `signoff/pending`.
## 91. Mixer RF pair in triode at 1.62 V

The mixer headroom bench (`meas/mixer_headroom.py`, row mixer_headroom, at least 50 mV) drives
both mixers with a 0.56 V differential LO a side at 2.44 GHz and a 2 mV tone through 50 ohm a
side, the bias block and the baseband loads as in the receiver. It prints VDS less Vdsat of the
quad and the RF pair at the operating point and at the worst instant of the last eight LO
cycles of a 33 ns transient. The header XMH and the enable XMEN are switches that must work in
triode (55 to 85 mV and 13 to 19 mV of drop), so their drop is printed and not judged. On the
mixer of commit 35c0351 the RF pair had 88.5 mV of VDS against a Vdsat of 116.8 mV at ss_cold and
123.6 against 157.0 mV at ff_hot_lv, and the tails had 6.1 mV to spare at ss_hot
(`signoff sim signoff/rx.toml mixer_headroom --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_lv,ss_cold_lo -j 2`,
the tails then counted in the stack).

The tails could not be sized out of it. The RF gates sat 0.27 V above the tail diode through
XRRF, and that drop moved from 227 mV (ss_cold_lo) to 319 mV (ff_hot_lv) with the resistor corner
and temperature. The tails' VDS followed it, so the corner with the least tail headroom (ss_hot,
resistors low) and the corners with the least RF pair headroom (ss_cold and ff_hot_lv, resistors
high) wanted the RF bias moved in opposite directions. Tails of twice and three times the width
gave back about 30 mV to the RF pair but left the tails' spread of about 75 mV, and at ff_hot_lv
the quad at the LO peak, the RF pair and the tails together had 205 mV for 150 mV of need.
The baseband level cannot rise to make room, because it already spans 0.96 to 1.44 V over the
corners.

The tails are now resistors. Each side of the RF pair is degenerated to the enable node by
XRSP or XRSN (0.24 kohm), and the RF gates are biased from a diode of three RF fingers (XMD) over
XRRF, which is XRSP's length at half its width, so the pair copies the 200 uA line at XMD's current density over every resistor corner, 0.49 mA
a side at tt against 0.64 mA before. The source drop is 0.12 V with no Vdsat to keep. XMREP, a fourth finger beside XMD, is the LO bias replica, and XRREP was shortened
to hold the LO gates 0.15 V above the baseband level. The loads grew to keep the baseband level
for the lower current. The changed devices are listed below.

| Device | Before | After |
|---|---|---|
| XMD | tail diode, l = 0.3, w = 20, nf = 4, gate and drain TB | RF bias diode, l = 0.15, w = 15, nf = 3, gate and drain IB, source SB |
| XRRF | IB to TB, w = 2.85, l = 10.85 (1.38 kohm) | SB to TE, w = 2.85, l = 3 (0.49 kohm) |
| XMREP | l = 0.3, w = 5, gate TB, source VSS | l = 0.15, w = 5, gate IB, source SB |
| XRREP | w = 0.69, l = 15.4 (7.8 kohm) | w = 0.69, l = 9.9 (5.2 kohm) |
| XRLP, XRLN | w = 2.85, l = 5 (0.71 kohm) | w = 2.85, l = 6.35 (0.86 kohm) |
| XMTP, XMTN | tails, l = 0.3, w = 100, nf = 20 | removed; XRSP, XRSN, w = 5.73, l = 3 (0.24 kohm) |
| XRDEG | SP to SN, w = 2.85, l = 2.4 (0.42 kohm) | removed |

The quad, its coupling capacitors and gate resistors, the RF pair, its coupling capacitors and
the header are unchanged. The headroom bench gives the figures below before and after, in mV, with
the device and instant that sets the smallest (same command).

| Corner | Before | Set by | After | Set by |
|---|---|---|---|---|
| tt | 70.9 | XMTP, operating point | 176.8 | XM6 at its LO peak |
| ss_cold | -28.3 | XM1, operating point | 93.2 | XM2, operating point |
| ss_hot | 6.1 | XMTN, operating point | 143.4 | XM6 at its LO peak |
| ff_hot | 57.0 | XMTN, operating point | 197.7 | XM6 at its LO peak |
| ff_hot_lv | -33.4 | XM2, operating point | 107.1 | XM1, operating point |
| ss_cold_lo | 37.5 | XMTP, operating point | 197.2 | XM1, operating point |

The baseband level now spans 1.008 V (ss_cold) to 1.411 V (ff_hot), against 0.963 V
(ff_hot_lv) to 1.438 V before. The two mixers draw 2.63 mA at tt against 3.13 mA, 0.9 mW less,
from the same bench; the typical bench was not run. The largest gate-to-source, gate-to-drain or
drain-to-source voltage of the quad and RF pair in the bench's transient is 1.29 V at ss_cold,
against 1.30 V before.

The model bench (`signoff sim signoff/rx.toml model --corner tt,ss_cold -j 1`) gives the mixer's
fit and the model's intercept below before and after. The cubic term fell by 38 and 35 %, and
the model's IIP3 rose by 1.7 and 1.1 dB, still short of the -20 dBm stretch row. The baseband pole
fell from 234 to 194 MHz at tt with the larger loads.

| Figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| Mixer a1 | 1.058 | 1.001 | 1.103 | 1.046 |
| Mixer a3 (1/V^2) | -0.748 | -0.464 | -0.899 | -0.581 |
| Transistor gain (dB) | 38.95 | 38.34 | 36.39 | 35.97 |
| Gain error (dB) | 0.014 | 0.026 | 0.266 | 0.316 |
| Model IIP3 (dBm) | -26.74 | -25.02 | -25.40 | -24.31 |

The edges bench after the change (`signoff sim signoff/rx.toml edges --corner ff_hot_lv,ss_hot
--samples 0 -j 2`) gives 29.64 dB at 2.4835 GHz at ff_hot_lv and 31.35 dB at 2.400 GHz at
ss_hot, against 29.8 and 32.3 dB in the `.ci/run` of commit bf4f251. The wake, typical, startup,
sleep and noise benches and the mismatch run were not run on this mixer.
