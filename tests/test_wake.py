# ------------------------------------------------------------
# test_wake.py : wake time, settling rate and picked worst
# ------------------------------------------------------------
import numpy as np
import pytest

from meas.wake import tone_envelope, wake_time

F_IF = 10e6
VDD = 1.8
T_PD = 50e-9
DELAY = 100e-9
SETTLED = (1.6e-6, 1.9e-6)
BUDGET_NS = 500.0
# settling into -1 dB of an exponential approach, in time constants
LN_1DB = -np.log(1.0 - 10 ** (-1 / 20))


def _edge(t, t50, rising):
    x = np.clip((t - t50) / 1e-9 + 0.5, 0.0, 1.0)
    return VDD * (x if rising else 1.0 - x)


def _bench(tau_i, tau_q, ready_after, ready=None):
    """Baseband tones appearing DELAY after PD falls, settling with tau."""
    t = np.arange(0.0, 2e-6, 0.2e-9)
    pd = _edge(t, T_PD, rising=False)
    if ready is None:
        ready = _edge(t, T_PD + ready_after, rising=True)
    i, q = _tones(t, tau_i, tau_q)
    return t, pd, ready, i, q


def _tones(t, tau_i, tau_q):
    a = 2 * np.pi * F_IF * t + 0.7
    out = []
    for tau, amp, shift, offset in ((tau_i, 0.25, 0.0, 0.05),
                                    (tau_q, 0.24, np.pi / 2, -0.02)):
        x = np.maximum(t - T_PD - DELAY, 0.0)
        out.append(amp * (1 - np.exp(-x / tau)) * np.cos(a + shift) + offset)
    return out


def _wake(*args, **kw):
    t, pd, ready, i, q = _bench(*args, **kw)
    return wake_time(t, pd, ready, i, q, F_IF, *SETTLED)


def _expected_settle_ns(tau):
    # one-period windows average the envelope: exp(x/tau) grows by sinh(h)/h
    h = 1 / F_IF / (2 * tau)
    return (DELAY + tau * (LN_1DB + np.log(np.sinh(h) / h))) * 1e9


def test_nominal_settling_and_amplitudes():
    r = _wake(100e-9, 100e-9, 400e-9)
    assert r["settle_ns"] == pytest.approx(_expected_settle_ns(100e-9),
                                           abs=2.0)
    assert r["ready_ns"] == pytest.approx(400.0, abs=0.01)
    assert r["amp_i"] == pytest.approx(0.25, rel=1e-4)
    assert r["amp_q"] == pytest.approx(0.24, rel=1e-4)
    assert r["wake_ns"] <= BUDGET_NS


def test_half_rate_settling_is_caught():
    nominal = _wake(100e-9, 100e-9, 400e-9)
    slow = _wake(200e-9, 200e-9, 400e-9)
    delay_ns = DELAY * 1e9
    ratio = (slow["settle_ns"] - delay_ns) / (nominal["settle_ns"] - delay_ns)
    assert ratio == pytest.approx(2.0, rel=0.05)
    assert nominal["wake_ns"] <= BUDGET_NS
    assert slow["wake_ns"] > BUDGET_NS
    assert slow["margin_ns"] < 0 < nominal["margin_ns"]


@pytest.mark.parametrize("tau_i,tau_q", [(100e-9, 150e-9), (150e-9, 100e-9)])
def test_later_of_i_and_q_in_both_orders(tau_i, tau_q):
    r = _wake(tau_i, tau_q, 400e-9)
    slow = _expected_settle_ns(150e-9)
    assert r["settle_ns"] == pytest.approx(slow, abs=2.0)
    assert r["settle_ns"] == pytest.approx(max(r["settle_i_ns"],
                                               r["settle_q_ns"]))
    assert min(r["settle_i_ns"], r["settle_q_ns"]) == pytest.approx(
        _expected_settle_ns(100e-9), abs=2.0)


def test_ready_later_than_settling():
    r = _wake(100e-9, 100e-9, 450e-9)
    assert r["wake_ns"] == pytest.approx(450.0, abs=0.01)
    assert r["margin_ns"] == pytest.approx(450.0 - r["settle_ns"])
    assert r["margin_ns"] > 0


def test_settling_later_than_ready():
    r = _wake(100e-9, 100e-9, 200e-9)
    assert r["wake_ns"] == pytest.approx(r["settle_ns"])
    assert r["wake_ns"] > 300.0
    assert r["margin_ns"] == pytest.approx(200.0 - r["settle_ns"])
    assert r["margin_ns"] < 0


def test_envelope_of_steady_tone_is_smooth():
    t = np.arange(0.0, 1e-6, 0.2e-9)
    y = 0.3 * np.cos(2 * np.pi * F_IF * t + 1.1) + 0.1
    t_env, env = tone_envelope(t, y, F_IF, 0.0)
    assert np.allclose(np.diff(t_env), 10e-9)
    assert np.max(np.abs(env - 0.3)) < 1e-6


def test_envelope_of_rising_tone_is_monotonic():
    t, pd, ready, i, q = _bench(100e-9, 100e-9, 400e-9)
    t_env, env = tone_envelope(t, i, F_IF, T_PD + DELAY)
    assert np.all(np.diff(env[t_env < 1.5e-6]) > 0)


def test_ready_glitch_is_refused():
    t = np.arange(0.0, 2e-6, 0.2e-9)
    ready = (_edge(t, 300e-9, True) - _edge(t, 310e-9, True)
             + _edge(t, 450e-9, True))
    with pytest.raises(ValueError, match="toggles"):
        _wake(100e-9, 100e-9, 0.0, ready=ready)


def test_wrong_if_frequency_is_refused():
    t, pd, ready, i, q = _bench(100e-9, 100e-9, 400e-9)
    with pytest.raises(ValueError, match="MHz"):
        wake_time(t, pd, ready, i, q, 1.05 * F_IF, 1.6e-6,
                  1.6e-6 + 3 / (1.05 * F_IF))


def test_settled_window_must_hold_whole_periods():
    t, pd, ready, i, q = _bench(100e-9, 100e-9, 400e-9)
    with pytest.raises(ValueError, match="whole number"):
        wake_time(t, pd, ready, i, q, F_IF, 1.6e-6, 1.85e-6)


def test_pd_never_falling_is_refused():
    t, pd, ready, i, q = _bench(100e-9, 100e-9, 400e-9)
    with pytest.raises(ValueError, match="PD"):
        wake_time(t, np.full_like(t, VDD), ready, i, q, F_IF, *SETTLED)


def test_lo_ripple_on_baseband_is_not_counted_as_crossings():
    # 2 LO ripple of 20 mV on I and Q, as a Gilbert cell leaves at its pins
    t = np.arange(0.0, 2e-6, 0.02e-9)
    pd = _edge(t, T_PD, rising=False)
    ready = _edge(t, T_PD + 400e-9, rising=True)
    i, q = _tones(t, 100e-9, 100e-9)
    ripple = 0.02 * np.sin(2 * np.pi * 4.88e9 * t)
    clean = wake_time(t, pd, ready, i, q, F_IF, *SETTLED)
    noisy = wake_time(t, pd, ready, i + ripple, q + ripple, F_IF, *SETTLED)
    assert noisy["amp_i"] == pytest.approx(clean["amp_i"], rel=1e-3)
    assert noisy["settle_ns"] == pytest.approx(clean["settle_ns"], abs=2.0)


@pytest.mark.parametrize("start_deg", [0.0, 45.0, 90.0, 135.0, 180.0, 225.0, 270.0, 315.0])
def test_two_period_window_counts_at_every_tone_phase(start_deg):
    # the settled window holds two IF periods; the count must not hang on where it opens
    t, pd, ready, i, q = _bench(20e-9, 20e-9, 400e-9)
    t0 = 1.6e-6 + np.radians(start_deg) / (2 * np.pi * F_IF)
    r = wake_time(t, pd, ready, i, q, F_IF, t0, t0 + 2 / F_IF)
    assert r["amp_i"] == pytest.approx(0.25, rel=1e-4)
