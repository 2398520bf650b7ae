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
