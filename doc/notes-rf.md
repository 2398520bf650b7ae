# pudu-rx design notes: RF chain gain plan and linearity

Each design failure met while moving gain out ahead of the mixer and linearising the chain, with
its cause and its fix. Runs are `signoff sim signoff/rx.toml BENCH --corner CORNER` unless another
command is named.

## 1. Mixer RF pair compressed at -50 dBm

The first cut compressed at the test tone: 52.95 dB at -60 dBm, 52.03 dB at -50 dBm and an input
P1dB near -49 dBm at tt. The mixer's RF pair, at gm/Id about 13, was fully steered by about
150 mV and received 117 mV from the pre-amp, while the LNA and pre-amp stayed within 0.6 dB up
to -30 dBm. The fix moves gain out ahead of the mixer and linearises its RF pair:

- the LNA's tank is loaded by a 0.90 kohm res_high_po across the coil, which takes its gain from
  29.4 to 25.6 dB at tt (noise bench, `gain_lna_db`);
- the RF pair's tail is split in two 20-finger halves with a 0.40 kohm res_high_po between the
  sources (gm R about 1.6 a side);
- the loads fall from 1.2 to 0.71 kohm and the tail rises to about 1.3 mA, for the headroom of
  note 2.

With 0.30 kohm of degeneration the compression bench gave an input P1dB of -37.64 dBm at tt,
only 2.4 dB above the plan's -40 dBm, and -31.04 dBm at ff_hot_lv (`make compression`, commit
a7a7a80). With 0.42 kohm it gives -36.43 dBm and 38.69 dB at -50 dBm at tt, and -30.21 dBm and
31.68 dB at ff_hot_lv (commit dda0dd8), and -34.79 dBm at ss_cold and -33.35 dBm at ff_hot. The
record is doc/compression.md.

## 2. LO gate bias rose with sheet resistance (ff_hot_lv)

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

## 3. Pre-amp outputs unbalanced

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

## 4. Mirror outputs still low

The NMOS copy of the reference (XMN1) runs at 0.62 V of VDS against 0.72 V on the reference
diode and gives 19.27 uA for 20 uA at tt, and the PMOS diode needs 1.18 V of VSG at tt. The
mirror outputs are 4 to 6 % low at tt and 8.5 to 11.2 % low at ss_cold (noise bench,
`ib_*_ua`). The LNA line now feeds a replica of one of M1's 5 um fingers at 125 uA. The outputs
are neither cascoded nor VDS-matched yet.

## 5. Wake bench refused a good run at ss_hot

The wake bench at ss_hot exited with "1 rising crossings of I in the settled window: no baseband
tone" although the baseband held a clean tone of 64.7 mV at 9.90 MHz (35.33 dB, from the run's
wake.raw with the bench's own fits). The comparator that counts crossings arms only below minus
half the swing, and the settled window holds two IF periods, so a window that opens while the
tone rises through that level sees one rising crossing. Whether a run passes thus depends on the
tone's phase at the window. The wake measurement is not a file of this chain and is left as it
is.

## 6. make compression stopped at the Python environment

In a work tree whose `.venv` links to another checkout, `make compression` tried to rebuild the
environment, because `requirements.txt` is newer than the linked interpreter, and failed to
create it. The record was made with the target's own command.

## 7. Figures at the locked corners

The wake bench (`signoff sim signoff/rx.toml wake --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_lv -j 2`,
commit 48c40b1) gives the gain at -50 dBm below; every run was valid, ss_hot included. Noise
figure and balance are from the noise bench, S11 from the s11 bench.

| corner    | gain (dB) | wake (ns) | NF (dB) | pre-amp ratio | pre-amp phase (deg) |
|-----------|-----------|-----------|---------|---------------|---------------------|
| tt        | 38.69     | 375.7     | 2.57    | 0.870         | -178.3              |
| ss_cold   | 36.25     | 375.8     | 2.49    | 0.891         | -179.0              |
| ss_hot    | 34.20     | 375.8     | 3.34    | 0.864         | 178.1               |
| ff_hot    | 34.61     | 375.6     | 2.86    | 0.877         | -177.7              |
| ff_hot_lv | 31.68     | 375.7     | 3.52    | 0.899         | -174.6              |
