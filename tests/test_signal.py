# ------------------------------------------------------------
# test_signal.py : crossings, frequency, amplitude, fits, settling
# ------------------------------------------------------------
import numpy as np
import pytest

from meas.signal import (cycle_amplitude, fit_sine, frequency,
                         rising_crossings, settle_time, step_referred)


def _jittered_time(t_end, step, seed):
    """Non-uniform steps like a simulator's, seeded."""
    rng = np.random.default_rng(seed)
    dt = step * rng.uniform(0.3, 1.7, int(2 * t_end / step))
    t = np.concatenate(([0.0], np.cumsum(dt)))
    return t[t <= t_end]


# crossings and frequency
def test_rising_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([-1.0, 1.0, -1.0, 0.0, 3.0])
    assert np.allclose(rising_crossings(t, v), [0.5, 3.0])
    assert np.allclose(rising_crossings(t, v, level=1.5), [3.5])


def test_frequency_of_sine_on_uneven_steps():
    f0 = 2.437e9
    t = _jittered_time(20e-9, 5e-12, seed=1)
    v = 0.3 * np.sin(2 * np.pi * f0 * t + 0.4) + 0.01
    f = frequency(t, v, 2e-9, 18e-9)
    assert f == pytest.approx(f0, rel=2e-4)
    tc = rising_crossings(t, v - 0.01)
    k = np.round((tc * f0 + 0.4 / (2 * np.pi)))
    assert np.allclose(tc, (k - 0.4 / (2 * np.pi)) / f0, atol=0.5e-12)


def test_frequency_needs_three_crossings():
    t = np.linspace(0, 1e-9, 1001)
    v = np.sin(2 * np.pi * 2.4e9 * t)
    with pytest.raises(ValueError, match="at least 3"):
        frequency(t, v, 0.0, 0.8e-9)


def _trapezoidal_lc(f0, h, t_end):
    """An ideal LC tank integrated by the trapezoidal rule at a fixed step."""
    w = 2 * np.pi * f0
    a = np.array([[0.0, 1.0], [-w * w, 0.0]])
    step = np.linalg.solve(np.eye(2) - h * a / 2, np.eye(2) + h * a / 2)
    count = int(t_end / h)
    state = np.empty((count + 1, 2))
    state[0] = (0.0, w)
    for k in range(count):
        state[k + 1] = step @ state[k]
    return h * np.arange(count + 1), state[:, 0]


# integration step
def test_step_referred_recovers_the_tank_frequency():
    f0 = 2.5e9
    t, v = _trapezoidal_lc(f0, 15e-12, 40e-9)
    f = frequency(t, v, 2e-9, 38e-9)
    assert f == pytest.approx(f0 * (1 - (2 * np.pi * f0 * 15e-12) ** 2 / 12), rel=1e-4)
    assert step_referred(f, t, 2e-9, 38e-9, 0.0) == pytest.approx(f0, rel=1e-4)
    assert step_referred(f, t, 2e-9, 38e-9, 15e-12) == pytest.approx(f, rel=1e-12)


def test_step_referred_between_two_steps():
    f0 = 2.4e9
    t_fine, v_fine = _trapezoidal_lc(f0, 6e-12, 40e-9)
    t_coarse, v_coarse = _trapezoidal_lc(f0, 15e-12, 40e-9)
    f_fine = frequency(t_fine, v_fine, 2e-9, 38e-9)
    f_coarse = frequency(t_coarse, v_coarse, 2e-9, 38e-9)
    assert f_coarse < f_fine * (1 - 2e-3)
    assert step_referred(f_coarse, t_coarse, 2e-9, 38e-9, 6e-12) == pytest.approx(f_fine, rel=5e-5)


def test_step_referred_weights_steps_by_length():
    t = np.concatenate((np.arange(0, 10e-9, 10e-12), 10e-9 + np.arange(0, 30e-9 + 1e-15, 20e-12)))
    mean_square = (10e-9 * 10e-12 ** 2 + 30e-9 * 20e-12 ** 2) / 40e-9
    expected = 2.4e9 * (1 + (2 * np.pi * 2.4e9) ** 2 * mean_square / 12)
    assert step_referred(2.4e9, t, 0.0, 40e-9, 0.0) == pytest.approx(expected, rel=1e-9)


def test_step_referred_needs_steps_in_the_window():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="no time step"):
        step_referred(2.4e9, t, 3.2e-9, 3.8e-9, 0.0)


# per-cycle amplitude
def test_cycle_amplitude_follows_envelope():
    f0 = 2.4e9
    t = _jittered_time(10e-9, 8e-12, seed=2)
    env = 0.2 + 0.02 * t / 10e-9
    t_mid, amp = cycle_amplitude(t, env * np.sin(2 * np.pi * f0 * t))
    assert t_mid.size == 22
    expected = 0.2 + 0.02 * t_mid / 10e-9
    assert np.max(np.abs(amp - expected)) < 2e-4


def test_cycle_amplitude_of_flat_trace_is_empty():
    t_mid, amp = cycle_amplitude(np.linspace(0, 1, 50), np.ones(50))
    assert t_mid.size == 0 and amp.size == 0


# sine fits
@pytest.mark.parametrize("amp,phase", [(0.123, 37.0), (0.5, -150.0),
                                       (0.01, 179.0), (2.0, -1.0),
                                       (0.3, 180.0)])
def test_fit_sine_recovers_amplitude_and_phase(amp, phase):
    f = 10e6
    t = _jittered_time(1e-6, 0.2e-9, seed=3)
    y = amp * np.cos(2 * np.pi * f * t + np.radians(phase)) + 0.017
    a, p, off = fit_sine(t, y, f, 200e-9, 700e-9)
    assert a == pytest.approx(amp, rel=1e-6)
    assert abs((p - phase + 180.0) % 360.0 - 180.0) < 1e-4
    assert -180.0 < p <= 180.0
    assert off == pytest.approx(0.017, abs=1e-8)


def test_fit_sine_sign_convention():
    # sin lags cos by 90 deg: phase -90
    f = 1e6
    t = np.linspace(0, 3e-6, 3001)
    a, p, _ = fit_sine(t, np.sin(2 * np.pi * f * t), f, 0, 3e-6)
    assert a == pytest.approx(1.0, rel=1e-9)
    assert p == pytest.approx(-90.0, abs=1e-6)


def test_fit_sine_iq_pair():
    f = 10e6
    t = _jittered_time(0.6e-6, 0.1e-9, seed=4)
    i = 0.25 * np.cos(2 * np.pi * f * t + np.radians(20.0))
    q = 0.24 * np.cos(2 * np.pi * f * t + np.radians(20.0 + 92.0))
    ai, pi, _ = fit_sine(t, i, f, 0.1e-6, 0.5e-6)
    aq, pq, _ = fit_sine(t, q, f, 0.1e-6, 0.5e-6)
    assert ai == pytest.approx(0.25, rel=1e-6)
    assert aq == pytest.approx(0.24, rel=1e-6)
    assert pq - pi == pytest.approx(92.0, abs=1e-4)


# settling
def test_settle_time_of_rising_exponential():
    tau = 50e-9
    t = np.linspace(0, 1e-6, 10001)
    env = 1.0 - np.exp(-t / tau)
    expected = -tau * np.log(1.0 - 10 ** (-1 / 20))
    assert settle_time(t, env, 1.0) == pytest.approx(expected, rel=1e-4)


def test_settle_time_of_overshoot_from_above():
    tau = 50e-9
    t = np.linspace(0, 1e-6, 10001)
    env = 1.0 + 0.5 * np.exp(-t / tau)
    expected = tau * np.log(0.5 / (10 ** (1 / 20) - 1.0))
    assert settle_time(t, env, 1.0) == pytest.approx(expected, rel=1e-4)


def test_settle_time_takes_last_entry():
    t = np.arange(10.0)
    env = np.array([0, 1, 1, 0.5, 1, 1, 1, 1, 1, 1.0])
    assert settle_time(t, env, 1.0) == pytest.approx(
        3 + (10 ** (-1 / 20) - 0.5) / 0.5)
    assert settle_time(t, np.ones(10), 1.0) == 0.0


def test_settle_time_never_inside():
    t = np.arange(10.0)
    with pytest.raises(ValueError, match="outside"):
        settle_time(t, np.linspace(0, 0.5, 10), 1.0)


def test_repeated_time_point_is_accepted():
    t = np.array([0.0, 1.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([-1.0, -0.5, -0.5, 0.5, 1.0, -1.0])
    assert np.allclose(rising_crossings(t, v), [1.5])
    with pytest.raises(ValueError, match="non-decreasing"):
        rising_crossings(t[::-1], v)
