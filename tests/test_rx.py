# ------------------------------------------------------------
# test_rx.py : tune solve and baseband figures of the receiver benches
# ------------------------------------------------------------
import numpy as np
import pytest

from meas.rx import baseband, solve_coarse
from meas.valid import InvalidRun

COARSE = np.linspace(0.0, 1.8, 8)


def test_solve_coarse_interpolates_a_known_line():
    freqs = 2.2e9 + 0.2e9 * COARSE
    assert solve_coarse(COARSE, freqs, 2.44e9, "case") == pytest.approx(1.2, abs=1e-9)


def test_solve_coarse_accepts_a_flat_top_past_the_target():
    freqs = np.array([2.36, 2.45, 2.56, 2.66, 2.7065, 2.7099, 2.7101, 2.7101]) * 1e9
    vtc = solve_coarse(COARSE, freqs, 2.40e9, "case")
    assert COARSE[0] < vtc < COARSE[1]


def test_solve_coarse_refuses_a_fall_below_the_target():
    freqs = np.array([2.30, 2.38, 2.35, 2.50, 2.60, 2.65, 2.70, 2.72]) * 1e9
    with pytest.raises(InvalidRun, match="not rising"):
        solve_coarse(COARSE, freqs, 2.44e9, "case")


@pytest.mark.parametrize("target", [2.20e9, 2.80e9])
def test_solve_coarse_refuses_a_target_out_of_range(target):
    freqs = 2.3e9 + 0.2e9 * COARSE
    with pytest.raises(InvalidRun, match="outside"):
        solve_coarse(COARSE, freqs, target, "case")


def _tones(amp_i, amp_q, phase_q_deg, f_if=10e6, f_rf=2.45e9, amp_rf=1e-3):
    t = np.arange(0.0, 300e-9, 5e-12)
    i = amp_i * np.cos(2 * np.pi * f_if * t)
    q = amp_q * np.cos(2 * np.pi * f_if * t + np.radians(phase_q_deg))
    return {"time": t, "v(ip)": 0.9 + i / 2, "v(in)": 0.9 - i / 2,
            "v(qp)": 0.9 + q / 2, "v(qn)": 0.9 - q / 2,
            "v(rfin)": amp_rf * np.cos(2 * np.pi * f_rf * t)}


@pytest.mark.parametrize("amp_i, amp_q", [(0.40, 0.20), (0.20, 0.40)])
def test_baseband_gain_is_the_lesser_of_i_and_q(amp_i, amp_q):
    result = baseband(_tones(amp_i, amp_q, 90.0), 50e-9, 10e6, 2, 2.45e9)
    assert result["gain_db"] == pytest.approx(20 * np.log10(200.0), abs=0.01)


def test_baseband_phase_error_of_a_known_offset():
    # Q leads I by 92 deg: D = -92, an error of 2 deg in the intended sense
    result = baseband(_tones(0.3, 0.3, 92.0), 50e-9, 10e6, 2, 2.45e9)
    assert result["phase_err_deg"] == pytest.approx(2.0, abs=0.01)
    assert result["phase_signed_deg"] == pytest.approx(-2.0, abs=0.01)


def test_baseband_refuses_a_window_past_the_run():
    with pytest.raises(InvalidRun, match="before the window"):
        baseband(_tones(0.3, 0.3, 90.0), 150e-9, 10e6, 2, 2.45e9)


def _settling(tau):
    data = _tones(0.3, 0.3, 90.0)
    t = data["time"]
    grow = 1 - np.exp(-t / tau)
    for plus, minus in (("v(ip)", "v(in)"), ("v(qp)", "v(qn)")):
        half = (data[plus] - data[minus]) / 2 * grow
        data[plus], data[minus] = 0.9 + half, 0.9 - half
    return data


def test_baseband_refuses_a_settling_tone():
    # tau 100 ns: 0.56 dB low at 100 ns, still rising through the window
    with pytest.raises(InvalidRun, match="not settled"):
        baseband(_settling(100e-9), 50e-9, 10e6, 2, 2.45e9)


def test_baseband_accepts_a_tone_that_has_settled():
    result = baseband(_settling(5e-9), 50e-9, 10e6, 2, 2.45e9)
    assert result["gain_db"] == pytest.approx(20 * np.log10(300.0), abs=0.01)


def _half_if_ripple(data, f_if=10e6, ripple=0.1):
    t = data["time"]
    extra = ripple * np.cos(np.pi * f_if * t + 0.7) / 2
    for plus, minus in (("v(ip)", "v(in)"), ("v(qp)", "v(qn)")):
        data[plus], data[minus] = data[plus] + extra, data[minus] - extra
    return data


def test_baseband_refuses_a_half_if_ripple_in_one_period():
    with pytest.raises(InvalidRun, match="IF periods"):
        baseband(_half_if_ripple(_tones(0.3, 0.3, 90.0)), 50e-9, 10e6, 1, 2.45e9)


def test_baseband_refuses_a_strong_half_if_ripple_in_two_periods():
    # the two halves see the ripple with opposite signs
    with pytest.raises(InvalidRun, match="not settled"):
        baseband(_half_if_ripple(_tones(0.3, 0.3, 90.0)), 50e-9, 10e6, 2, 2.45e9)


@pytest.mark.parametrize("periods", [3, 0])
def test_baseband_refuses_an_odd_or_empty_window(periods):
    with pytest.raises(InvalidRun, match="IF periods"):
        baseband(_tones(0.3, 0.3, 90.0), 50e-9, 10e6, periods, 2.45e9)


# tune steps and refine
def test_step_ends_hold_each_step_after_the_first():
    from meas.rx import T_START, step_ends
    ends = step_ends([0.0, 50e-9, 80e-9])
    assert ends == pytest.approx([T_START, T_START + 50e-9, T_START + 130e-9])


def test_refine_root_on_a_line_between_its_steps():
    from meas.rx import refine_root
    root, trusted = refine_root(np.array([0.76, 0.84]), np.array([2.396e9, 2.412e9]), 2.40e9)
    assert trusted and root == pytest.approx(0.78, abs=1e-9)


@pytest.mark.parametrize("target", [2.30e9, 2.50e9])
def test_refine_root_far_outside_its_steps_is_not_trusted(target):
    from meas.rx import refine_root
    root, trusted = refine_root(np.array([0.76, 0.84]), np.array([2.396e9, 2.412e9]), target)
    assert not trusted and root is not None


def test_refine_root_on_a_falling_line_is_refused():
    from meas.rx import refine_root
    root, trusted = refine_root(np.array([0.76, 0.84]), np.array([2.412e9, 2.396e9]), 2.40e9)
    assert root is None and not trusted


def test_run_seed_reads_the_header(tmp_path):
    from meas.rx import run_seed
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=17 \n.temp 27\n")
    assert run_seed(header) == 17
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(SystemExit, match="0 seeds"):
        run_seed(header)
