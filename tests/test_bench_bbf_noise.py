# ------------------------------------------------------------
# test_bench_bbf_noise.py : filter input noise on known cases
# ------------------------------------------------------------
import numpy as np
import pytest

from meas import bench_bbf_noise
from meas.bench_bbf_noise import contributions, input_noise
from meas.raw import RawFileError


def _noise(**densities):
    plot = {"frequency": np.array([5e5]), "onoise_spectrum": np.array([1.0])}
    for name, value in densities.items():
        plot[name] = np.array([value])
    return plot


KNOWN = {
    "onoise.m.xf.xm1.msky130_fd_pr__nfet_01v8": 3e-8,
    "onoise.m.xf.xm1.msky130_fd_pr__nfet_01v8.id": 2e-8,
    "onoise_r.xf.xr1p.rbody": 4e-8,
    "onoise_r.xf.xr1p.rbody_thermal": 4e-8,
    "onoise_r.xf.xr1p.rhead": 0.0,
    "onoise.m.xmxi.xm1.msky130_fd_pr__nfet_01v8": 1e-6,
    "onoise_r.xmxi.xrlp.rbody": 1e-6,
}


def test_known_answer_sums_the_filter_only():
    total, powers, magnitude = input_noise(_noise(**KNOWN), {"gain": np.array([10.0 + 0j])})
    assert sorted(powers) == ["xm1", "xr1p"]
    assert magnitude == pytest.approx(10.0)
    assert total == pytest.approx(5e-9)


def test_other_instance():
    powers = contributions(_noise(**KNOWN), instance="xmxi")
    assert sorted(powers) == ["xm1", "xrlp"]


def test_missing_gain_fails():
    with pytest.raises(ValueError):
        input_noise(_noise(**KNOWN), {})


def test_wrong_frequency_fails():
    noise = _noise(**KNOWN)
    noise["frequency"] = np.array([1e6])
    with pytest.raises(ValueError):
        input_noise(noise, {"gain": np.array([10.0])})


def test_no_filter_contribution_fails():
    with pytest.raises(ValueError):
        input_noise(_noise(**{"onoise_r.xmxi.xrlp.rbody": 1e-6}), {"gain": np.array([10.0])})


def test_missing_raw_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(RawFileError):
        bench_bbf_noise.main()


def test_garbled_raw_file_fails(tmp_path, monkeypatch):
    (tmp_path / "bbf_noise.raw").write_bytes(b"Title: x\nDate: y\nPlotname: noise\n")
    (tmp_path / "bbf_gain.raw").write_bytes(b"garbage")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(RawFileError):
        bench_bbf_noise.main()
