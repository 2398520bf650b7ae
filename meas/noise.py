# ------------------------------------------------------------
# noise.py : noise figure from ngspice .noise output
# ------------------------------------------------------------
"""Noise figure from ngspice `.noise` output.

The bench makes the source resistor noiseless (ngspice `noisy=0`) so that
onoise holds the circuit's own output noise only, and adds the source's
noise back at the standard temperature T0 = 290 K:

    F  = 1 + onoise**2 / (4 k T0 Rs |H|**2)
    NF = 10 log10(F)

onoise : circuit output noise density, V/sqrt(Hz) (onoise_spectrum);
H      : voltage gain from the source EMF to the output (the gain of the
         `.noise v(out) vsrc` transfer, or the .ac gain from the EMF);
Rs     : source resistance, ohm.
"""

import numpy as np

__all__ = ["BOLTZMANN", "T0", "noise_figure_db", "noise_figure_from_densities"]

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_figure_db(onoise_v, gain, rs=50.0):
    """NF = 10 log10(1 + onoise**2 / (4 k 290 Rs |gain|**2)) in dB.

    onoise_v: output noise density of the circuit alone (noiseless source),
    V/sqrt(Hz); gain: voltage gain from source EMF to output (real or
    complex; its magnitude is used); rs: source resistance in ohm.
    Scalars give a float; arrays (a frequency sweep) give an array.
    """
    onoise = np.asarray(onoise_v, dtype=np.float64)
    h = np.abs(np.asarray(gain))
    if np.any(onoise < 0) or np.any(h <= 0) or rs <= 0:
        raise ValueError("onoise must be >= 0, gain and rs > 0")
    source = 4.0 * BOLTZMANN * T0 * rs * h ** 2
    nf = 10.0 * np.log10(1.0 + onoise ** 2 / source)
    return float(nf) if nf.ndim == 0 else nf


def noise_figure_from_densities(total_v, source_only_v):
    """NF = 20 log10(total / source_only) in dB from two output densities.

    total_v: total output noise density with the source at 290 K;
    source_only_v: output noise density due to the source resistor alone.
    Both in V/sqrt(Hz).
    """
    total = np.asarray(total_v, dtype=np.float64)
    source = np.asarray(source_only_v, dtype=np.float64)
    if np.any(source <= 0) or np.any(total < source):
        raise ValueError("need 0 < source_only <= total")
    nf = 20.0 * np.log10(total / source)
    return float(nf) if nf.ndim == 0 else nf
