# ------------------------------------------------------------
# test_valid.py : tank, sense and LO validity checks
# ------------------------------------------------------------
import numpy as np
import pytest

from meas.valid import InvalidRun, check_lo, check_sense, check_tanks

F0 = 2.4e9
T_MEAS = (15e-9, 30e-9)


def _time(seed=5):
    rng = np.random.default_rng(seed)
    dt = 5e-12 * rng.uniform(0.5, 1.5, 12000)
    t = np.concatenate(([0.0], np.cumsum(dt)))
    return t[t <= 30e-9]


def _tank(envelope, seed=5):
    t = _time(seed)
    return t, envelope(t) * np.sin(2 * np.pi * F0 * t + 0.3)


# tanks
def test_good_tank_passes():
    t, v = _tank(lambda t: 0.4 * (1 - np.exp(-t / 2e-9)))
    assert check_tanks(t, v, *T_MEAS) == pytest.approx(0.4, rel=1e-3)


def test_tank_still_growing_inside_band_passes():
    # 0.8 dB of growth through the window
    t, v = _tank(lambda t: 0.3 * 10 ** (0.8 / 20 * (t - 30e-9) / 15e-9))
    assert check_tanks(t, v, *T_MEAS) == pytest.approx(0.3, rel=0.05)


def test_dead_tank_decaying_is_refused():
    # kicked tank that does not start: tau = 2Q/w0 at Q = 10
    t, v = _tank(lambda t: 0.3 * np.exp(-t / 1.33e-9))
    with pytest.raises(InvalidRun, match="not oscillating"):
        check_tanks(t, v, *T_MEAS)


def test_slowly_decaying_tank_is_refused():
    # falls 0.8 dB through the window: inside +-1 dB, still refused
    tau = 15e-9 / (0.8 / 20 * np.log(10))
    t, v = _tank(lambda t: 0.3 * np.exp(-(t - 15e-9) / tau))
    with pytest.raises(InvalidRun, match="falls"):
        check_tanks(t, v, *T_MEAS)


def test_fast_decaying_tank_is_refused():
    t, v = _tank(lambda t: 0.3 * np.exp(-(t - 15e-9) / 10e-9))
    with pytest.raises(InvalidRun, match="dB from the settled"):
        check_tanks(t, v, *T_MEAS)


def test_filtered_noise_is_refused():
    # noise through a Q = 10 tank: crosses zero near f0, wandering amplitude
    rng = np.random.default_rng(7)
    t = _time()
    freqs = F0 + rng.uniform(-60e6, 60e6, 300)
    phases = rng.uniform(0, 2 * np.pi, 300)
    v = np.zeros_like(t)
    for f, p in zip(freqs, phases):
        v += np.sin(2 * np.pi * f * t + p)
    v *= 0.1 / np.std(v)
    with pytest.raises(InvalidRun, match="tank"):
        check_tanks(t, v, *T_MEAS)


def test_small_oscillation_is_refused():
    t, v = _tank(lambda t: 0.005 + 0 * t)
    with pytest.raises(InvalidRun, match="below 10 mV"):
        check_tanks(t, v, *T_MEAS)


def test_too_few_cycles_is_refused():
    t, v = _tank(lambda t: 0.4 + 0 * t)
    with pytest.raises(InvalidRun, match="cycles"):
        check_tanks(t, v, 20e-9, 22e-9)


def test_flat_trace_is_refused():
    t = _time()
    with pytest.raises(InvalidRun, match="not oscillating"):
        check_tanks(t, np.full_like(t, 0.9), *T_MEAS)


# sense and LO
def test_check_sense():
    check_sense(+1)
    check_sense(-1, intended=-1)
    with pytest.raises(InvalidRun, match="wrong mode"):
        check_sense(-1)


@pytest.mark.parametrize("offset", [2e6, -2e6, 1.001e6])
def test_check_lo_refuses(offset):
    with pytest.raises(InvalidRun, match="off by"):
        check_lo(2.44e9 + offset, 2.44e9)


@pytest.mark.parametrize("offset", [0.5e6, -0.5e6, 0.0, 1e6])
def test_check_lo_accepts(offset):
    check_lo(2.44e9 + offset, 2.44e9)


def test_check_lo_refuses_nan():
    with pytest.raises(InvalidRun):
        check_lo(float("nan"), 2.44e9)
