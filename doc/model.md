# Receiver model

The receiver model (`model/rx_model.va`) is the transistor receiver reduced to its equations. It
is fitted again at every corner by the model bench, from sweeps of the blocks simulated in the
same run, and it serves the records that are too long for transistors (`make iip3`). Its one
figure in CI is its conversion gain against the transistors (row `model_gain`).

## 1. Equations

Each RF stage (LNA, pre-amplifier) is a polynomial followed by a first-order all-pass, so that
the stage has the fitted gain, cubic term and phase at the RF tone:

    y = a1 x + a3 x^3
    H(s) = (1 - s/wc) / (1 + s/wc),   wc = 2 pi f_ref / tan(-phi/2)

A phase in the upper half-plane is written as a negative a1 and a3 with phi - 180 deg, so that
every all-pass phase lies in (-180, 0] deg. The input is a 50 ohm resistor to ground. Each mixer
multiplies the pre-amplifier's output by its LO and feeds one baseband pole:

    b = 2 (a1 y + a3 y^3) cos(w_LO t + phi_m - theta),   B(s) = b / (1 + s / (2 pi f_pole))

with theta = 0 for I and the measured lag of LO_Q for Q. For a tone of amplitude A at the mixer's
input the baseband tone is a1 A + 3/4 a3 A^3, and a1 and a3 are the mixer's conversion terms.
The model is continuous-time Verilog-A with `ddt` on internal nodes for the all-pass and the
pole, since OpenVAF mis-compiles the event functions (design note 58). The model bench builds it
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

The fit takes the steps whose gain is within 1.5 dB of the smallest step's and fits the gain
y/A as a line in A^2, which gives a1 and 3/4 a3. It refuses fewer than four such steps, an
amplitude that does not rise step by step at input or output, a step whose two half-windows
differ by more than 0.05 dB, and a cubic term that is not negative. The mixers' baseband pole
comes from one more small step at LO + 200 MHz, and their terms are referred to DC through it.
The wire-load estimates between the blocks are the same values as in `spice/rx.spice`, typed
again in the decks.

## 3. Results

RESULTS

## 4. Limits of the model

The model holds a cubic term only, so it is valid up to moderate compression: the fits stop
1.5 dB into compression, and above about -40 dBm per tone the fifth- and higher-order terms that
the cascade of cubics makes start to bend the two-tone slopes. It has no noise, no DC offset, no
LO leakage and no image of the tanks' selectivity beyond the one-frequency phase, so it serves
gain and linearity records at the band centre only.
