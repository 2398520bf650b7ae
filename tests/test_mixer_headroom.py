# ------------------------------------------------------------
# test_mixer_headroom.py : mixer stack headroom figures
# ------------------------------------------------------------
import numpy as np
import pytest

from meas import mixer_headroom as headroom
from meas.mixer_headroom import (F_LO, MIXERS, STACK, SWITCHES, lo_phase_deg,
                                 operating_point, over_cycles, vector_name)
from meas.valid import InvalidRun

T0 = 30e-9
T1 = T0 + 8 / F_LO


def _time():
    return np.linspace(T0 - 2e-9, T1, 4000)


def _run(t, margin_mv=None, dip=None):
    """Every device at 200 mV of VDS over 100 mV of Vdsat, except dip.

    dip is (path, mV, phase_deg): that device's headroom falls by mV once an
    LO cycle, at phase_deg of its mixer's LO (90 at the positive peak).
    """
    data = {"time": t}
    lo = 2 * np.pi * F_LO * t
    for mixer, (p, n) in MIXERS.items():
        shift = 0.0 if mixer == "xmxi" else -np.pi / 2
        data[f"v({p})"] = 0.9 + 0.56 * np.sin(lo + shift)
        data[f"v({n})"] = 0.9 - 0.56 * np.sin(lo + shift)
        for device in STACK + SWITCHES:
            vds = np.full_like(t, 0.2 if device in STACK else 0.02)
            if dip and dip[0] == f"{mixer}.{device}":
                phase = np.radians(dip[2])
                vds = vds - dip[1] * 1e-3 * (1 + np.cos(lo + shift - phase)) / 2
            if margin_mv is not None and device == "xm1" and mixer == "xmxq":
                vds = vds + (margin_mv - 100.0) * 1e-3
            sign = -1.0 if device in headroom.PFETS else 1.0
            data[vector_name(mixer, device, "vds").lower()] = sign * vds
            data[vector_name(mixer, device, "vdsat").lower()] = sign * np.full_like(t, 0.1)
            data[vector_name(mixer, device, "vgs").lower()] = np.full_like(t, 0.7)
    return data


# known answers
def test_operating_point_finds_the_smallest_device():
    data = _run(np.array([0.0]), margin_mv=37.5)
    mv, path, figures, drops = operating_point(data)
    assert mv == pytest.approx(37.5)
    assert path == "xmxq.xm1"
    assert figures["xmxi.xm3"] == pytest.approx(100.0)
    assert drops["xmxi.xmen"] == pytest.approx(20.0)
    assert set(figures) == {f"{m}.{d}" for m in MIXERS for d in STACK}


def test_worst_instant_and_its_lo_phase():
    t = _time()
    data = _run(t, dip=("xmxq.xm4", 80.0, 90.0))
    mv, path, instant, figures, _ = over_cycles(data, T0, T1)
    assert path == "xmxq.xm4"
    assert mv == pytest.approx(20.0, abs=0.5)
    lo_p, lo_n = data["v(lqp)"], data["v(lqn)"]
    assert lo_phase_deg(t, lo_p, lo_n, instant) == pytest.approx(90.0, abs=3.0)
    assert figures["xmxi.xm1"] == pytest.approx(100.0)


def test_a_drifting_window_is_refused():
    t = _time()
    data = _run(t)
    key = vector_name("xmxi", "xm5", "vds").lower()
    data[key] = data[key] - 0.01 * (t - T0) / (T1 - T0)
    with pytest.raises(InvalidRun, match="xmxi.xm5 not settled"):
        over_cycles(data, T0, T1)


# missing and garbled inputs
def test_missing_vector_fails():
    data = _run(np.array([0.0]))
    del data[vector_name("xmxi", "xm2", "vdsat").lower()]
    with pytest.raises(InvalidRun, match=r"no vector @m\.xmxi\.xm2"):
        operating_point(data)


def test_non_finite_vector_fails():
    data = _run(np.array([0.0]))
    data[vector_name("xmxq", "xmen", "vds").lower()] = np.array([np.nan])
    with pytest.raises(InvalidRun, match="not finite"):
        operating_point(data)


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "mixer_headroom_op.raw"
    path.write_bytes(b"Title: x\nNo. Variables: two\n")
    with pytest.raises(InvalidRun, match="unreadable"):
        headroom.read(path)


def test_saves_name_every_device():
    text = " ".join(headroom.saves())
    for mixer in MIXERS:
        for device in STACK + SWITCHES:
            assert vector_name(mixer, device, "vdsat") in text
    assert "@m.xmxi.xmh.msky130_fd_pr__pfet_01v8[vds]" in text
