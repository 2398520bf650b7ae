# ------------------------------------------------------------
# test_qvco_tune.py : QVCO tune bench figures
# ------------------------------------------------------------
import numpy as np
import pytest

from meas.qvco_tune import STEPS, T_HOLD, T_START, step_frequencies, tune_figures
from meas.valid import InvalidRun

DT = 4e-12
CURVE = [2.30e9, 2.38e9, 2.45e9, 2.50e9, 2.54e9, 2.56e9, 2.57e9,
         2.60e9, 2.53e9, 2.45e9, 2.27e9]


def _trace(freqs, drift_step=None):
    t = np.arange(0.0, T_START + (len(STEPS) - 1) * T_HOLD + 1e-9, DT)
    step = np.clip(np.ceil((t - T_START) / T_HOLD), 0, len(STEPS) - 1).astype(int)
    f = np.asarray(freqs)[step]
    if drift_step is not None:
        # a step still moving by 5 MHz across its last 10 ns
        end = T_START + drift_step * T_HOLD
        f = np.where(step == drift_step, f + 5e6 * (t - (end - 10e-9)) / 10e-9, f)
    phase = 2 * np.pi * np.cumsum(f) * DT
    v = 0.4 * np.sin(phase)
    vtc = np.array([STEPS[k][0] for k in step])
    vtf = np.array([STEPS[k][1] for k in step])
    return {"time": t, "v(lip)": 0.9 + v, "v(lin)": 0.9 - v, "v(vtc)": vtc, "v(vtf)": vtf}


def test_step_frequencies_recover_a_known_curve():
    found, offset = step_frequencies(_trace(CURVE))
    assert np.allclose(found, CURVE, rtol=2e-4)
    assert offset < 1e-3


def test_tune_figures_of_a_known_curve():
    figures = tune_figures(CURVE)
    assert figures["f_min_mhz"] == pytest.approx(2300.0)
    assert figures["f_max_mhz"] == pytest.approx(2570.0)
    assert figures["fine_low_pct"] == pytest.approx((2.45 / 2.50 - 1) * 100)
    assert figures["fine_high_pct"] == pytest.approx((2.53 / 2.50 - 1) * 100)
    # steps of 0.3 V: 80 MHz most, 10 MHz least
    assert figures["kvco_max_mhz_v"] == pytest.approx(80 / 0.3)
    assert figures["kvco_min_mhz_v"] == pytest.approx(10 / 0.3)
    assert figures["kvco_ratio"] == pytest.approx(8.0)


def test_kvco_ratio_does_not_depend_on_where_the_flat_part_lies():
    reversed_steps = CURVE[:7][::-1]
    rising = list(np.cumsum([2.30e9] + list(-np.diff(reversed_steps)))) + CURVE[7:]
    assert tune_figures(rising)["kvco_ratio"] == pytest.approx(8.0)


def test_a_step_still_moving_is_refused():
    with pytest.raises(InvalidRun, match="moves"):
        step_frequencies(_trace(CURVE, drift_step=4))


def test_a_dead_tank_is_refused():
    data = _trace(CURVE)
    data["v(lip)"] = data["v(lin)"] = np.full_like(data["time"], 0.9)
    with pytest.raises((InvalidRun, ValueError)):
        step_frequencies(data)
