# ------------------------------------------------------------
# test_iq.py : phase error sign, wrap and LO sense
# ------------------------------------------------------------
import numpy as np
import pytest

from meas.iq import lo_sense, phase_error, wrap_deg
from meas.signal import fit_sine


@pytest.mark.parametrize("x,expected", [(0, 0), (180, 180), (-180, 180),
                                        (540, 180), (190, -170),
                                        (-190, 170), (359.5, -0.5),
                                        (-720, 0), (90, 90)])
def test_wrap_deg(x, expected):
    assert wrap_deg(x) == pytest.approx(expected)


# intended baseband sense -1: Q leads I by 90
@pytest.mark.parametrize("err", [2.0, -2.0])
@pytest.mark.parametrize("phi_i", [0.0, 10.0, 100.0, 170.0, 179.0, -179.0,
                                   -95.0, -170.0, 135.0])
def test_two_degrees_intended_sense(phi_i, err):
    phi_q = wrap_deg(phi_i + 90.0 + err)
    r = phase_error(phi_i, phi_q)
    assert r["sense"] == -1
    assert r["d"] == pytest.approx(-90.0 - err)
    assert r["error"] == pytest.approx(-err)
    assert r["figure"] == pytest.approx(2.0)


@pytest.mark.parametrize("err", [2.0, -2.0])
@pytest.mark.parametrize("phi_i", [0.0, 170.0, -170.0, 95.0])
def test_two_degrees_other_sense_as_intended(phi_i, err):
    phi_q = wrap_deg(phi_i - 90.0 - err)
    r = phase_error(phi_i, phi_q, intended_sense=+1)
    assert r["sense"] == 1
    assert r["error"] == pytest.approx(err)
    assert r["figure"] == pytest.approx(2.0)


@pytest.mark.parametrize("phi_i", [0.0, 175.0, -175.0, 60.0])
def test_swap_flips_signed_error(phi_i):
    phi_q = wrap_deg(phi_i + 90.0 + 3.0)
    a = phase_error(phi_i, phi_q)
    b = phase_error(phi_q, phi_i)
    assert a["error"] == pytest.approx(-3.0)
    assert b["error"] == pytest.approx(3.0)
    assert b["sense"] == -a["sense"]


@pytest.mark.parametrize("err", [0.0, 2.0, -2.0])
@pytest.mark.parametrize("phi_i", [0.0, 178.0, -178.0])
def test_wrong_sense_reads_near_180(phi_i, err):
    phi_q = wrap_deg(phi_i - 90.0 - err)
    r = phase_error(phi_i, phi_q)
    assert r["sense"] == 1
    assert r["figure"] == pytest.approx(180.0 + err)
    assert r["figure"] > 170.0


def test_phase_error_from_fitted_tones():
    f = 10e6
    t = np.linspace(0, 0.5e-6, 50001)
    for phi0 in (-170.0, 0.0, 150.0):
        i = 0.3 * np.cos(2 * np.pi * f * t + np.radians(phi0))
        q = 0.3 * np.cos(2 * np.pi * f * t + np.radians(phi0 + 88.0))
        _, pi, _ = fit_sine(t, i, f, 0.1e-6, 0.4e-6)
        _, pq, _ = fit_sine(t, q, f, 0.1e-6, 0.4e-6)
        r = phase_error(pi, pq)
        assert r["figure"] == pytest.approx(2.0, abs=1e-6)
        assert r["error"] == pytest.approx(2.0, abs=1e-6)


def _lo(lag_deg):
    f = 2.44e9
    t = np.arange(0, 10e-9, 2e-12)
    a = 2 * np.pi * f * t
    ip, in_ = 0.4 * np.cos(a), -0.4 * np.cos(a)
    b = a - np.radians(lag_deg)
    qp, qn = 0.38 * np.cos(b), -0.38 * np.cos(b)
    return t, ip, in_, qp, qn


@pytest.mark.parametrize("lag", [90.0, 85.0, -90.0, -95.0])
def test_lo_sense(lag):
    t, ip, in_, qp, qn = _lo(lag)
    r = lo_sense(t, ip, in_, qp, qn, 1e-9, 9e-9)
    assert r["f"] == pytest.approx(2.44e9, rel=1e-5)
    assert r["lag_deg"] == pytest.approx(lag, abs=0.05)
    assert r["sense"] == (1 if lag > 0 else -1)
    assert r["amp_i"] == pytest.approx(0.8, rel=1e-3)
    assert r["amp_q"] == pytest.approx(0.76, rel=1e-3)


def test_lo_sense_swapped_pair():
    t, ip, in_, qp, qn = _lo(90.0)
    assert lo_sense(t, qp, qn, ip, in_, 1e-9, 9e-9)["sense"] == -1


@pytest.mark.parametrize("d", [-98.0, -82.0])
def test_negative_error_prints_its_magnitude(d):
    # D = -98 deg in the intended sense is an error of -8 deg: the figure is 8
    result = phase_error(0.0, -d)
    assert result["error"] == pytest.approx(d + 90.0)
    assert result["figure"] == pytest.approx(8.0)
