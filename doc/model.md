# Receiver model

The receiver model (`model/rx_model.va`) is the transistor receiver reduced to its equations. It
is fitted again at every corner by the model bench, from sweeps of the blocks simulated in the
same run, and it serves the records that are too long for transistors (`make iip3`). Its one
figure in CI is its conversion gain against the transistors (row `model_gain`).

## 1. Equations

Each RF stage (LNA, pre-amplifier) is a polynomial into a second-order band-pass, scaled to
unity gain at the RF tone f_ref, followed by a first-order all-pass, so that the stage has the
fitted gain, cubic term and phase at the RF tone and the fitted tilt across the band:

    y = a1 x + a3 x^3
    T(f) = g / (1 + j Q (f/f0 - f0/f)),   g = sqrt(1 + Q^2 (f_ref/f0 - f0/f_ref)^2)
    H(s) = (1 - s/wc) / (1 + s/wc),   wc = 2 pi f_ref / tan(-phi/2)

The band-pass is a tank of unit conductance (C = Q / w0, L = 1 / (w0 Q)) driven by g y, and phi
is the stage's phase at f_ref less the band-pass's own. A phase in the upper half-plane is written as a negative a1 and a3 with phi - 180 deg, so that
every all-pass phase lies in (-180, 0] deg. The input is a 50 ohm resistor to ground. Each mixer
multiplies the pre-amplifier's output by its LO and feeds one baseband pole:

    b = 2 (a1 y + a3 y^3) cos(w_LO t + phi_m - theta),   B(s) = b / (1 + s / (2 pi f_pole))

with theta = 0 for I and the measured lag of LO_Q for Q. For a tone of amplitude A at the mixer's
input the baseband tone is a1 A + 3/4 a3 A^3, and a1 and a3 are the mixer's conversion terms.
The model is continuous-time Verilog-A with `ddt` on internal nodes for the band-passes, the
all-passes and the pole, since OpenVAF mis-compiles the event functions (design note 58). The model bench builds it
in its run folder with `openvaf --target_cpu generic`.

## 2. Fit

The bench first tunes the transistor receiver's LO to 2.44 GHz (the receiver benches' tune
search) and takes its conversion gain at -50 dBm with the tone at LO + 10 MHz
(`benches/hold.sp`, every block enabled, 300 ns to settle, two IF periods measured). That run
also gives the tank swing, its common-mode level and LO_Q's lag, which drive the mixers in the
block sweeps. Each block is then swept in eight steps 3 dB apart, loaded by its next stage, as
the table shows.

| Block | Deck | Driven from | Load | Tone | Top step (EMF) |
|---|---|---|---|---|---|
| LNA | `model_lna.sp` | 50 ohm port | pre-amplifier, both mixers | 2.45 GHz | 0.28 V |
| Pre-amplifier | `model_preamp.sp` | 50 ohm at its input | both mixers | 2.45 GHz | 0.30 V |
| Mixers | `model_mixer.sp` | 50 ohm a side | baseband pins, 10 kohm and 1 pF | LO + 20 MHz | 0.60 V |

After the eight steps the LNA and pre-amplifier decks hold the smallest level for one step at
each band edge's tone, 2.410 and 2.4935 GHz. With the smallest step at 2.45 GHz these give three
small-signal gains, and since |T|^-2 = a + b f^2 + c / f^2 they fix f0^4 = c / b and the Q of the
stage's band-pass. A set of gains without a peak (b or c not positive) is refused.

The fit takes the steps whose gain is within 1.5 dB of the smallest step's and fits the gain
y/A as a line in A^2, which gives a1 and 3/4 a3. It refuses fewer than four such steps, an
amplitude that does not rise step by step at input or output, a step whose two half-windows
differ by more than 0.05 dB, and a cubic term that is not negative. The mixers' baseband pole
comes from one more small step at LO + 200 MHz, and their terms are referred to DC through it.
The wire-load estimates between the blocks are the same values as in `spice/rx.spice`, typed
again in the decks.

## 3. Results

The figures below are the model bench's at the six corners of `signoff run signoff/rx.toml`, as `.ci/run` ran it in a fresh clone of commit 183335c on 2026-12-23 (the earlier runs of the bench by `signoff sim`, at tt on commit 6d61de5 and at the other five corners on commit f35a651, gave the same figures to every printed digit). Each gain is the smaller of I and Q at -50 dBm, the transistor figure with the extracted QVCO core and the other blocks from their schematics. The table compares the two gains, which the row holds within 1 dB.

| Corner | Transistors (dB) | Model (dB) | Difference (dB) | IIP3, model (dBm) |
|---|---:|---:|---:|---:|
| tt | 38.88 | 38.93 | 0.051 | -26.74 |
| ss_cold | 36.29 | 36.66 | 0.371 | -25.38 |
| ss_hot | 34.16 | 34.09 | 0.073 | -24.53 |
| ff_hot | 34.32 | 34.16 | 0.168 | -23.64 |
| ff_hot_lv | 31.48 | 31.65 | 0.172 | -21.86 |
| ss_cold_lo | 35.64 | 35.54 | 0.091 | -25.60 |

The largest difference is 0.37 dB, at ss_cold. The fitted terms at each corner are listed below (phases in degrees at 2.45 GHz, as measured, before the model folds them).

| Corner | LNA a1 | LNA a3 (1/V^2) | LNA phase | Pre-amp a1 | Pre-amp a3 | Pre-amp phase | Mixer I a1 | Mixer I a3 | Pole (MHz) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 18.95 | -229.4 | 86.1 | 4.435 | -14.69 | -8.5 | 1.058 | -0.749 | 234 |
| ss_cold | 18.48 | -397.3 | 48.7 | 3.356 | -15.81 | -45.9 | 1.103 | -0.894 | 209 |
| ss_hot | 14.69 | -151.8 | 123.7 | 3.462 | -10.50 | 30.8 | 0.999 | -1.176 | 259 |
| ff_hot | 15.54 | -131.9 | 120.3 | 3.657 | -12.72 | 29.2 | 0.901 | -0.625 | 269 |
| ff_hot_lv | 15.82 | -229.9 | 42.7 | 2.768 | -10.12 | -43.3 | 0.876 | -0.528 | 212 |
| ss_cold_lo | 14.93 | -137.9 | 122.8 | 3.884 | -13.20 | 30.3 | 1.037 | -1.210 | 271 |

The mixers' Q terms agree with I's within 0.1 % at every corner. The two-tone intercept over a wider input range is recorded in `doc/iip3.md`. The stretch row `iip3` (at least -20 dBm) is not met: the model gives -21.9 to -26.7 dBm, and at tt the mixers' cubic term gives about four fifths of it, referred to the input through the LNA's and pre-amplifier's gain (input intercepts of 0.332 V for the LNA, 33.5 mV for the pre-amplifier and 16.3 mV for the mixers, at RFIN), and the pre-amplifier the rest.

## 4. Limits of the model

The model holds a cubic term only, so it is valid up to moderate compression: the fits stop
1.5 dB into compression, and above about -40 dBm per tone the fifth- and higher-order terms that
the cascade of cubics makes start to bend the two-tone slopes. It has no noise, no DC offset and no
LO leakage. Each tank is a second-order band-pass fitted from three tones inside the band, so the
model serves gain and linearity records across the band (`make model-band`, `doc/model-band.md`)
but not far outside it, where the real tanks and the LNA's match depart from a single resonance.
