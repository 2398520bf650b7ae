# ------------------------------------------------------------
# raw.py : strict reader of ngspice raw files
# ------------------------------------------------------------
"""Strict reader of ngspice raw files (binary and ascii).

A plot is a header followed by data::

    Title: ...
    Date: ...
    [Command: ... / Option: ...]
    Plotname: ...
    Flags: real | complex
    No. Variables: N
    No. Points: P
    Variables:
    <tab>0<tab>time<tab>time
    ...
    Binary:            (P*N float64, or P*N complex pairs, little endian)
    | Values:          (per point: index line, then N values; complex as re,im)

Any fault (missing file, missing or malformed header field, wrong count,
truncated data, trailing bytes that do not start another plot) raises
RawFileError, and nothing is returned.  Ascii values must have the printf
%e form ngspice writes (d.ddde+dd), each ended by a newline; a nan or inf
there is refused as malformed.
"""

import os
import re

import numpy as np

__all__ = ["RawFileError", "read_raw", "read_raw_plots"]


class RawFileError(ValueError):
    """A raw file that is missing, truncated or garbled."""


# header layout
_REQUIRED = ("title", "date", "plotname", "flags", "no. variables",
             "no. points", "variables")
_OPTIONAL = ("command", "option", "dimensions")
_MAX_HEADER_LINE = 1 << 16
# ngspice writes ascii values with printf %e
_NUMBER = r"[+-]?[0-9]\.[0-9]+e[+-][0-9]{2,3}"
_REAL_VALUE = re.compile(_NUMBER)
_COMPLEX_VALUE = re.compile(f"({_NUMBER}),({_NUMBER})")
_TOKEN = re.compile(rb"\S+")


def _fail(path, message):
    raise RawFileError(f"{path}: {message}")


def _next_line(buf, pos, path):
    """Return (text, new_pos) of the line starting at pos."""
    end = buf.find(b"\n", pos, pos + _MAX_HEADER_LINE)
    if end < 0:
        if len(buf) - pos < _MAX_HEADER_LINE:
            _fail(path, f"header truncated at byte {pos}")
        _fail(path, f"header line too long at byte {pos}")
    raw = buf[pos:end]
    if raw.endswith(b"\r"):
        raw = raw[:-1]
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError:
        _fail(path, f"undecodable header line at byte {pos}")
    return text, end + 1


def _positive_int(path, key, text):
    text = text.strip()
    if not text.isdigit():
        _fail(path, f"malformed '{key}' field: {text!r}")
    value = int(text)
    if value <= 0:
        _fail(path, f"'{key}' must be positive, got {value}")
    return value


def _parse_header(buf, pos, path):
    """Parse one plot header; return (fields, names, data_kind, pos)."""
    fields = {}
    order = []
    while True:
        line, pos = _next_line(buf, pos, path)
        if ":" not in line:
            _fail(path, f"malformed header line {line!r}")
        key, _, value = line.partition(":")
        key_l = key.strip().lower()
        if key_l in fields:
            _fail(path, f"header field '{key.strip()}' repeated")
        if key_l in _REQUIRED:
            fields[key_l] = value.strip()
            order.append(key_l)
        elif key_l not in _OPTIONAL:
            _fail(path, f"unknown header field {key.strip()!r}")
        if key_l == "variables":
            break
    if tuple(order) != _REQUIRED:
        missing = [k for k in _REQUIRED if k not in order]
        if missing:
            _fail(path, "missing header field(s): " + ", ".join(missing))
        _fail(path, "header fields out of order: " + ", ".join(order))
    if fields["variables"]:
        _fail(path, "text after 'Variables:' on the same line")

    # flags
    flags = fields["flags"].lower().split()
    if not flags or flags[0] not in ("real", "complex"):
        _fail(path, f"malformed 'Flags' field: {fields['flags']!r}")
    if any(f not in ("padded",) for f in flags[1:]):
        _fail(path, f"unsupported flags {fields['flags']!r}")
    complex_data = flags[0] == "complex"

    # counts
    nvars = _positive_int(path, "No. Variables", fields["no. variables"])
    npoints = _positive_int(path, "No. Points", fields["no. points"])

    # variable list
    names = []
    kinds = []
    for k in range(nvars):
        line, pos = _next_line(buf, pos, path)
        parts = line.split()
        if len(parts) < 3 or not line[:1].isspace():
            if line.strip() in ("Binary:", "Values:"):
                _fail(path, f"'No. Variables' is {nvars} but only {k} "
                      "variables are listed")
            _fail(path, f"malformed variable line {line!r}")
        if parts[0] != str(k):
            _fail(path, f"variable index {parts[0]!r}, expected {k}")
        name = parts[1].lower()
        if name in names:
            _fail(path, f"variable {name!r} listed twice")
        names.append(name)
        kinds.append(parts[2].lower())

    # data marker
    line, pos = _next_line(buf, pos, path)
    marker = line.strip()
    if marker == "Binary:":
        kind = "binary"
    elif marker == "Values:":
        kind = "ascii"
    elif line[:1].isspace() and line.split()[:1] == [str(nvars)]:
        _fail(path, f"more variables listed than 'No. Variables' = {nvars}")
    else:
        _fail(path, f"expected 'Binary:' or 'Values:', got {line!r}")
    info = dict(title=fields["title"], date=fields["date"],
                plotname=fields["plotname"], complex=complex_data,
                nvars=nvars, npoints=npoints, kinds=kinds)
    return info, names, kind, pos


def _read_binary(buf, pos, info, path):
    width = 16 if info["complex"] else 8
    need = info["npoints"] * info["nvars"] * width
    have = len(buf) - pos
    if have < need:
        _fail(path, f"binary data truncated: {have} bytes, header promises "
              f"{need} ({info['npoints']} points x {info['nvars']} vectors)")
    data = np.frombuffer(buf, dtype="<f8", count=need // 8, offset=pos)
    data = data.astype(np.float64)
    if info["complex"]:
        data = data.reshape(info["npoints"], info["nvars"], 2)
        data = data[:, :, 0] + 1j * data[:, :, 1]
    else:
        data = data.reshape(info["npoints"], info["nvars"])
    return data, pos + need


def _parse_value(token, complex_data, path, where):
    if complex_data:
        match = _COMPLEX_VALUE.fullmatch(token)
        if match is None and "," not in token:
            _fail(path, f"complex value without ',' at {where}: {token!r}")
        if match is not None:
            return complex(float(match.group(1)), float(match.group(2)))
    elif _REAL_VALUE.fullmatch(token):
        return float(token)
    _fail(path, f"malformed value at {where}: {token!r}")


def _read_ascii(buf, pos, info, path):
    npoints, nvars = info["npoints"], info["nvars"]
    dtype = np.complex128 if info["complex"] else np.float64
    data = np.empty((npoints, nvars), dtype=dtype)
    end_of_file = len(buf)

    def next_token(pos):
        match = _TOKEN.search(buf, pos)
        if match is None:
            return None, end_of_file
        if match.end() == end_of_file:
            # ngspice ends every value with a newline
            _fail(path, "ascii data truncated: last value has no line end")
        try:
            return match.group().decode("ascii"), match.end()
        except UnicodeDecodeError:
            _fail(path, f"non-ascii data at byte {match.start()}")

    for p in range(npoints):
        token, pos = next_token(pos)
        if token is None:
            _fail(path, f"ascii data truncated: {p} of {npoints} points")
        if token != str(p):
            _fail(path, f"point index {token!r}, expected {p}")
        for v in range(nvars):
            token, pos = next_token(pos)
            if token is None:
                _fail(path, f"ascii data truncated inside point {p} of "
                      f"{npoints}")
            data[p, v] = _parse_value(token, info["complex"], path,
                                      f"point {p}, vector {v}")
    return data, pos


def _parse_plot(buf, pos, path):
    info, names, kind, pos = _parse_header(buf, pos, path)
    if kind == "binary":
        data, pos = _read_binary(buf, pos, info, path)
    else:
        data, pos = _read_ascii(buf, pos, info, path)
    plot = {}
    for k, name in enumerate(names):
        vec = np.ascontiguousarray(data[:, k])
        # the sweep of a complex plot is written with zero imaginary parts
        if (info["kinds"][k] == "frequency" and info["complex"]
                and not np.any(vec.imag)):
            vec = np.ascontiguousarray(vec.real)
        plot[name] = vec
    return plot, info, pos


def _rest_is_blank(buf, pos):
    return not buf[pos:].strip()


def _next_plot_start(buf, pos):
    """Position of the next 'Title:' after optional blank space, or -1."""
    while pos < len(buf) and buf[pos:pos + 1] in (b"\n", b"\r", b" ", b"\t"):
        pos += 1
    if buf[pos:pos + 6] == b"Title:":
        return pos
    return -1


def read_raw_plots(path):
    """Read every plot of an ngspice raw file.

    Returns a list of dicts, one per plot, mapping lower-case vector names to
    numpy arrays (float64, or complex128 for complex plots), in file order.
    """
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            buf = handle.read()
    except OSError as exc:
        raise RawFileError(f"{path}: cannot read ({exc.strerror})") from None
    if not buf.strip():
        _fail(path, "empty file")
    if not buf.startswith(b"Title:"):
        _fail(path, "does not start with 'Title:'")
    plots = []
    pos = 0
    while True:
        plot, info, pos = _parse_plot(buf, pos, path)
        plots.append(plot)
        if _rest_is_blank(buf, pos):
            break
        start = _next_plot_start(buf, pos)
        if start < 0:
            _fail(path, f"{len(buf) - pos} bytes of trailing data after plot "
                  f"{len(plots)} that do not start another plot")
        pos = start
    return plots


def read_raw(path):
    """Read an ngspice raw file holding exactly one plot.

    Returns a dict mapping lower-case vector names ('time', 'v(out)',
    'i(vdd)', 'frequency', ...) to numpy arrays: float64 for a real plot,
    complex128 for a complex one, except the frequency sweep of a complex
    plot, which is float64 when its imaginary parts are all zero.  Raises RawFileError on a missing,
    truncated or garbled file, or on a file holding several plots (use
    read_raw_plots for those).
    """
    plots = read_raw_plots(path)
    if len(plots) != 1:
        _fail(os.fspath(path), f"holds {len(plots)} plots; read_raw expects "
              "one (use read_raw_plots)")
    return plots[0]
