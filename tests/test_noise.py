# ------------------------------------------------------------
# test_noise.py : noise figure on known cases
# ------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from meas.noise import BOLTZMANN, noise_figure_db, noise_figure_from_densities
from meas.raw import read_raw

CASES = pathlib.Path(__file__).resolve().parent / "cases"
RS = 50.0


def _source_density(gain):
    return np.sqrt(4 * BOLTZMANN * 290.0 * RS) * abs(gain)


def test_noiseless_amplifier_is_0_db():
    assert noise_figure_db(0.0, 10.0, RS) == 0.0


@pytest.mark.parametrize("gain", [0.5, 10.0, 30.0 * np.exp(1j * 2.0)])
def test_equal_noise_is_3_db(gain):
    onoise = _source_density(gain)
    assert noise_figure_db(onoise, gain, RS) == pytest.approx(3.0103, abs=1e-4)


def test_nf_scales_with_source_resistance():
    # 3x the source noise power from the circuit: 6.02 dB
    onoise = np.sqrt(3.0) * _source_density(4.0)
    assert noise_figure_db(onoise, 4.0, RS) == pytest.approx(6.0206, abs=1e-4)
    assert noise_figure_db(onoise, 4.0, 2 * RS) == pytest.approx(
        10 * np.log10(2.5), abs=1e-6)


def test_array_input():
    nf = noise_figure_db(np.array([0.0, _source_density(2.0)]), 2.0, RS)
    assert np.allclose(nf, [0.0, 3.0103], atol=1e-4)


def test_from_densities():
    assert noise_figure_from_densities(np.sqrt(2.0), 1.0) == pytest.approx(
        3.0103, abs=1e-4)
    with pytest.raises(ValueError):
        noise_figure_from_densities(0.5, 1.0)


def test_ngspice_matched_resistor_is_3_db():
    # noiseless 50 ohm source into a 50 ohm shunt at 290 K, gain 0.5
    d = read_raw(CASES / "matched_noise.raw")
    nf = noise_figure_db(d["onoise_spectrum"], 0.5, RS)
    assert np.allclose(nf, 3.0103, atol=1e-3)
