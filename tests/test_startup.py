# ------------------------------------------------------------
# test_startup.py : start-up, recovery and pushing figures
# ------------------------------------------------------------
import numpy as np
import pytest

from meas import startup
from meas.startup import analyse_start, noise_covers, pushing, recovery
from meas.valid import InvalidRun

F0 = 2.4e9
T_EN = 10e-9


def _time(t_end=60e-9, seed=3):
    rng = np.random.default_rng(seed)
    dt = 5e-12 * rng.uniform(0.5, 1.5, int(2 * t_end / 5e-12))
    t = np.concatenate(([0.0], np.cumsum(dt)))
    return t[t <= t_end]


def _run(envelope, lag_deg, t_end=60e-9):
    """Tank nodes with LO_Q lagging LO_I by lag_deg(t), EN through half VDD at T_EN."""
    t = _time(t_end)
    phase = 2 * np.pi * F0 * t
    vi = envelope(t) * np.sin(phase)
    vq = envelope(t) * np.sin(phase - np.radians(lag_deg(t)))
    en = np.clip((t - T_EN) / 1e-9 + 0.5, 0.0, 1.0) * 1.8
    return {"time": t, "v(lip)": 0.9 + vi / 2, "v(lin)": 0.9 - vi / 2,
            "v(lqp)": 0.9 + vq / 2, "v(lqn)": 0.9 - vq / 2, "v(en)": en}


def _growing(tau):
    return lambda t: 0.5 * (1 - np.exp(-np.clip(t - T_EN, 0, None) / tau)) + 1e-6


def _intended(t):
    return np.full_like(t, 90.0)


# start-up time and the noise window
def test_start_time_of_a_known_envelope():
    # within 1 dB once 1 - exp(-x) = 10^(-1/20): x = 2.216 tau
    result = analyse_start(_run(_growing(3e-9), _intended), 40e-9, "case")
    assert result["t_start"] == pytest.approx(2.216 * 3e-9, abs=0.3e-9)
    assert result["sense"] == 1
    assert result["f"] == pytest.approx(F0, rel=1e-4)


def test_late_start_is_refused():
    # settles about 22 ns after EN, the noise ends 15 ns after EN
    with pytest.raises(InvalidRun, match="after the start-up noise ends"):
        analyse_start(_run(_growing(10e-9), _intended), T_EN + 15e-9, "case")


def test_noise_covers_refuses_only_a_late_settling():
    noise_covers(24e-9, 25e-9, "case")
    with pytest.raises(InvalidRun, match="after the start-up noise"):
        noise_covers(26e-9, 25e-9, "case")
    with pytest.raises(InvalidRun):
        noise_covers(float("nan"), 25e-9, "case")


def test_wrong_sense_at_the_end_is_refused():
    with pytest.raises(InvalidRun, match="wrong mode"):
        analyse_start(_run(_growing(3e-9), lambda t: np.full_like(t, -90.0)), 40e-9, "case")


def test_missing_tank_fails():
    data = _run(_growing(3e-9), _intended)
    del data["v(lqn)"]
    with pytest.raises(InvalidRun, match="no vector lqn"):
        analyse_start(data, 40e-9, "case")


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "startup_centre.raw"
    path.write_bytes(b"Title: x\nNo. Variables: two\n")
    with pytest.raises(InvalidRun, match="unreadable"):
        startup._read(path)


def test_run_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        startup.Run()


# wrong-mode recovery
T_RELEASE = 20e-9


def _switching(t_switch):
    return lambda t: np.where(t < t_switch, -90.0, 90.0)


def test_recovery_time_of_a_known_switch():
    data = _run(lambda t: 0.5 + 0 * t, _switching(27e-9))
    vi = data["v(lip)"] - data["v(lin)"]
    vq = data["v(lqp)"] - data["v(lqn)"]
    assert recovery(data["time"], vi, vq, T_RELEASE) == pytest.approx(7e-9, abs=0.5e-9)


def test_a_mode_that_never_recovers_gives_none():
    data = _run(lambda t: 0.5 + 0 * t, lambda t: np.full_like(t, -90.0))
    vi = data["v(lip)"] - data["v(lin)"]
    vq = data["v(lqp)"] - data["v(lqn)"]
    assert recovery(data["time"], vi, vq, T_RELEASE) is None


def test_a_brief_return_to_the_wrong_mode_restarts_the_count():
    lag = lambda t: np.where((t < 24e-9) | ((t > 30e-9) & (t < 33e-9)), -90.0, 90.0)
    data = _run(lambda t: 0.5 + 0 * t, lag)
    vi = data["v(lip)"] - data["v(lin)"]
    vq = data["v(lqp)"] - data["v(lqn)"]
    assert recovery(data["time"], vi, vq, T_RELEASE) == pytest.approx(13e-9, abs=0.5e-9)


def test_recovery_without_cycles_fails():
    t = _time()
    with pytest.raises(InvalidRun, match="fewer than 3"):
        recovery(t, np.zeros_like(t), np.zeros_like(t), T_RELEASE)


# supply pushing
def test_pushing_of_known_frequencies():
    # 9 MHz up for a 50 mV drop
    assert pushing(2.440e9, 2.449e9, 1.80, 1.75) == pytest.approx(-180.0, rel=1e-6)


def test_pushing_sign_follows_the_step():
    assert pushing(2.449e9, 2.440e9, 1.75, 1.80) == pytest.approx(-180.0, rel=1e-6)
    assert pushing(2.440e9, 2.449e9, 1.75, 1.80) == pytest.approx(180.0, rel=1e-6)


@pytest.mark.parametrize("values", [(2.44e9, 2.45e9, 1.8, 1.8),
                                    (2.44e9, float("nan"), 1.8, 1.75),
                                    (0.0, 2.45e9, 1.8, 1.75)])
def test_pushing_refuses_a_missing_step_or_frequency(values):
    with pytest.raises(InvalidRun, match="pushing"):
        pushing(*values)
