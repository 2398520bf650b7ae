# ------------------------------------------------------------
# test_tank_noise.py : windowed start-up noise and its checks
# ------------------------------------------------------------
import numpy as np
import pytest

from meas import tank_noise
from meas.rx import NOISE_SPAN, check_vco_edge, noise_at, vco_edge
from meas.valid import InvalidRun, check_started

F0 = 2.44e9


# noise samples
def test_noise_is_zero_outside_its_window():
    times, values = tank_noise.samples(3, [(10e-9, 40e-9)])
    assert times[0] == 0.0 and values[0] == 0.0
    assert times[1] == pytest.approx(10e-9 + tank_noise.OFFSET)
    assert values[1] == 0.0 and values[-1] == 0.0
    assert times[-1] <= 40e-9


def test_noise_sigma_gives_the_density():
    # one-sided density of linearly joined samples: 2 sigma^2 STEP
    times, values = tank_noise.samples(11, [(0.0, 2e-6)])
    current = values[1:-1] / (2 * tank_noise.SERIES)
    density = np.sqrt(2 * current.var() * tank_noise.STEP)
    assert density == pytest.approx(tank_noise.DENSITY, rel=0.03)


def test_noise_repeats_for_a_seed_and_differs_between_seeds():
    _, first = tank_noise.samples(5, [(0.0, 5e-9)])
    _, again = tank_noise.samples(5, [(0.0, 5e-9)])
    _, other = tank_noise.samples(6, [(0.0, 5e-9)])
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_overlapping_windows_are_refused():
    with pytest.raises(ValueError, match="overlaps"):
        tank_noise.samples(1, [(0.0, 20e-9), (10e-9, 30e-9)])


def test_deck_lines_name_both_tanks_under_the_prefix():
    text = "\n".join(tank_noise.deck_lines("xrx.", 2, [(0.0, 1e-9)]))
    for node in ("xrx.lip", "xrx.lin", "xrx.lqp", "xrx.lqn"):
        assert f" {node} " in text
    assert text.count("PWL(") == 2


# EN_VCO edge and window
def test_vco_edge_of_the_wake_deck():
    # clock from 20 ns, PD falls 2 ns after its third edge: EN_VCO on the
    # sixth rising edge, 20.5 + 6 x 31.25 ns
    assert vco_edge(20e-9, 84.5e-9) == pytest.approx(208.0e-9, abs=1e-12)


def test_vco_edge_of_the_typical_deck():
    # clock from 0, PD falls 2 ns after its second edge
    assert vco_edge(0.0, 64.5e-9) == pytest.approx(188.0e-9, abs=1e-12)


def _enable(edge):
    t = np.linspace(0.0, 400e-9, 4001)
    return {"time": t, "v(en)": np.where(t >= edge, 1.8, 0.0)}


def test_vco_edge_inside_the_window_passes():
    noise = noise_at(188e-9, "x.")
    assert check_vco_edge(_enable(194e-9), "v(en)", noise) == pytest.approx(194e-9, abs=0.2e-9)


# the window runs from NOISE_LEAD before the expected edge to NOISE_SPAN after it
@pytest.mark.parametrize("edge", [150e-9, 188e-9 + NOISE_SPAN + 12e-9])
def test_vco_edge_outside_the_window_is_refused(edge):
    noise = noise_at(188e-9, "x.")
    with pytest.raises(InvalidRun, match="outside the start-up noise"):
        check_vco_edge(_enable(edge), "v(en)", noise)


# settled before the noise stops
def _tank(tau):
    t = np.arange(0.0, 200e-9, 4e-12)
    envelope = 0.4 / (1 + 1e4 * np.exp(-t / tau))
    return t, envelope * np.sin(2 * np.pi * F0 * t)


def test_tank_settled_when_the_noise_stops_passes():
    t, v = _tank(1e-9)
    assert check_started(t, v, 50e-9, 200e-9) == pytest.approx(0.4, rel=1e-3)


def test_tank_still_growing_when_the_noise_stops_is_refused():
    t, v = _tank(8e-9)
    with pytest.raises(InvalidRun, match="before the tank has settled"):
        check_started(t, v, 50e-9, 200e-9)
