# ------------------------------------------------------------
# test_raw.py : ngspice raw reader on real and broken files
# ------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from meas.raw import RawFileError, read_raw, read_raw_plots

CASES = pathlib.Path(__file__).resolve().parent / "cases"
R, C = 1e3, 2e-12
TAU = R * C


def _case(name):
    return CASES / name


# good files
@pytest.mark.parametrize("name", ["rc_tran.raw", "rc_tran_ascii.raw"])
def test_transient_matches_rc_step(name):
    d = read_raw(_case(name))
    assert list(d) == ["time", "v(out)", "v(in)", "i(v1)"]
    assert all(v.dtype == np.float64 for v in d.values())
    t = d["time"]
    assert t[0] == 0.0 and t[-1] == pytest.approx(20e-9)
    assert np.all(np.diff(t) > 0)
    late = t > 3e-9
    expected = 1.0 - np.exp(-(t[late] - 1e-9) / TAU)
    assert np.max(np.abs(d["v(out)"][late] - expected)) < 5e-3
    # source current flows out of the + node
    current = -(d["v(in)"] - d["v(out)"]) / R
    assert np.max(np.abs(d["i(v1)"] - current)) < 1e-9


def test_binary_and_ascii_agree():
    for kind in ("tran", "ac"):
        b = read_raw(_case(f"rc_{kind}.raw"))
        a = read_raw(_case(f"rc_{kind}_ascii.raw"))
        assert list(a) == list(b)
        for key in a:
            assert np.allclose(a[key], b[key], rtol=1e-9, atol=1e-15)


@pytest.mark.parametrize("name", ["rc_ac.raw", "rc_ac_ascii.raw"])
def test_ac_matches_rc_lowpass(name):
    d = read_raw(_case(name))
    f = d["frequency"]
    assert f.dtype == np.float64
    assert d["v(out)"].dtype == np.complex128
    assert f.size == 21 and f[0] == pytest.approx(1e6)
    assert f[-1] == pytest.approx(1e10)
    h = 1.0 / (1.0 + 2j * np.pi * f * TAU)
    assert np.max(np.abs(d["v(out)"] - h)) < 1e-9
    # phase lags: a sign error on the imaginary part shows here
    assert np.all(d["v(out)"].imag < 0)


def test_two_plots():
    plots = read_raw_plots(_case("rc_two_plots.raw"))
    assert [list(p) for p in plots] == [["time", "v(out)"],
                                        ["frequency", "v(out)"]]
    with pytest.raises(RawFileError, match="2 plots"):
        read_raw(_case("rc_two_plots.raw"))


def test_noise_spectrum_plot():
    d = read_raw(_case("matched_noise.raw"))
    assert list(d) == ["frequency", "inoise_spectrum", "onoise_spectrum"]


# broken files
def _write(tmp_path, data, name="bad.raw"):
    path = tmp_path / name
    path.write_bytes(data)
    return path


def _read_none(path, match):
    """read_raw must raise and hand back nothing."""
    result = None
    with pytest.raises(RawFileError, match=match):
        result = read_raw(path)
    assert result is None
    result = None
    with pytest.raises(RawFileError, match=match):
        result = read_raw_plots(path)
    assert result is None


def test_missing_file(tmp_path):
    _read_none(tmp_path / "absent.raw", "cannot read")
    assert issubclass(RawFileError, ValueError)


def test_empty_file(tmp_path):
    _read_none(_write(tmp_path, b""), "empty")


@pytest.mark.parametrize("cut", [1, 8, 100, 1000])
def test_truncated_binary(tmp_path, cut):
    data = _case("rc_tran.raw").read_bytes()
    _read_none(_write(tmp_path, data[:-cut]), "truncated")


def test_truncated_in_header(tmp_path):
    data = _case("rc_tran.raw").read_bytes()
    head = data[:data.index(b"Variables:") + 20]
    _read_none(_write(tmp_path, head), "truncated|expected|malformed")


@pytest.mark.parametrize("cut", [1, 30, 500])
def test_truncated_ascii(tmp_path, cut):
    data = _case("rc_tran_ascii.raw").read_bytes()
    data = data.rstrip()[:-cut]
    _read_none(_write(tmp_path, data), "truncated|malformed")


def test_truncated_second_plot(tmp_path):
    data = _case("rc_two_plots.raw").read_bytes()
    _read_none(_write(tmp_path, data[:-16]), "truncated")


@pytest.mark.parametrize("old,new,match", [
    (b"No. Points: 41", b"No. Points: 4x", "malformed 'No. Points'"),
    (b"No. Points: 41", b"No. Points: 0", "must be positive"),
    (b"No. Points: 41", b"No. Points: 42", "truncated"),
    (b"No. Points: 41", b"No. Points: 40", "trailing"),
    (b"No. Variables: 4", b"No. Variables: 5", "only 4 variables"),
    (b"No. Variables: 4", b"No. Variables: 3", "more variables"),
    (b"Flags: real", b"Flags: imaginary", "malformed 'Flags'"),
    (b"Plotname: Transient Analysis\n", b"", "missing header field.*plotname"),
    (b"Binary:", b"Bonary:", "expected 'Binary:'"),
    (b"\t1\tv(out)\tvoltage", b"\t2\tv(out)\tvoltage", "variable index"),
    (b"Date:", b"Dote:", "unknown header field"),
])
def test_garbled_header(tmp_path, old, new, match):
    data = _case("rc_tran.raw").read_bytes()
    if b"No. Points: 41" in old:
        # point count of this file
        points = data.split(b"No. Points: ")[1].split(b"\n")[0]
        old = old.replace(b"41", points)
        new = new.replace(b"41", points)
        n = int(points)
        new = new.replace(b"42", str(n + 1).encode())
        new = new.replace(b"40", str(n - 1).encode())
    assert old in data
    _read_none(_write(tmp_path, data.replace(old, new, 1)), match)


def test_garbled_ascii_value(tmp_path):
    data = _case("rc_tran_ascii.raw").read_bytes()
    lines = data.split(b"\n")
    k = next(i for i, line in enumerate(lines) if line.startswith(b" 7\t"))
    lines[k + 1] = b"\t1.0e-3x"
    _read_none(_write(tmp_path, b"\n".join(lines)), "malformed value")


def test_garbled_ascii_complex(tmp_path):
    data = _case("rc_ac_ascii.raw").read_bytes()
    lines = data.split(b"\n")
    k = next(i for i, line in enumerate(lines) if line.startswith(b" 3\t"))
    lines[k + 1] = lines[k + 1].replace(b",", b";")
    _read_none(_write(tmp_path, b"\n".join(lines)), "without ','")


def test_ascii_point_index_skipped(tmp_path):
    data = _case("rc_tran_ascii.raw").read_bytes()
    data = data.replace(b"\n 5\t", b"\n 6\t", 1)
    _read_none(_write(tmp_path, data), "point index")


@pytest.mark.parametrize("tail", [b"x", b"\x00" * 8, b"garbage\n",
                                  b"\nTitle"])
def test_trailing_garbage(tmp_path, tail):
    data = _case("rc_tran.raw").read_bytes()
    _read_none(_write(tmp_path, data + tail), "trailing|truncated|malformed")


def test_trailing_blank_accepted(tmp_path):
    data = _case("rc_tran_ascii.raw").read_bytes()
    d = read_raw(_write(tmp_path, data + b"\n\n"))
    assert d["time"].size > 10


def test_not_a_raw_file(tmp_path):
    _read_none(_write(tmp_path, b"\x7fELF\x02\x01\x01" + bytes(200)),
               "Title")
