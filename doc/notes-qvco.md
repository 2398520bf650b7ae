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
