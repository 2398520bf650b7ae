# ------------------------------------------------------------
# test_oxide.py : device list and peak oxide stress
# ------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from meas import oxide
from meas.valid import InvalidRun

ROOT = Path(__file__).resolve().parent.parent

CORE = """
.subckt osc VDD VSS TP TN VT IB
XMP  TP TN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4
XMN  TP TN TAIL VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2
XMT  TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8
XC   TN VG sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR   VDD VG VSS sky130_fd_pr__res_high_po w=0.35 l=3
XV   VT VG VT VSS sky130_fd_pr__nfet_01v8 l=0.5 w=20
+ nf=4
XB   IB IB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 $ mirror diode
.ends osc
XDUT vdd 0 tp tn vt ib osc
"""


def _devices():
    return oxide.devices(oxide.read_cards(CORE), {"osc": ("TP", "TN")})


# device list
def test_stressed_devices_are_the_tank_pair_and_the_varactor():
    paths = [device.path for device in _devices()]
    assert paths == ["xdut.xmp", "xdut.xmn", "xdut.xv"]


def test_nets_resolve_through_the_instance():
    found = {device.path: device for device in _devices()}
    assert found["xdut.xmp"] == oxide.Device("xdut.xmp", "tp", "tn", "vdd")
    assert found["xdut.xv"] == oxide.Device("xdut.xv", "vt", "xdut.vg", "vt")
    assert oxide.nets(_devices()) == ["tn", "tp", "vdd", "vt", "xdut.tail", "xdut.vg"]


def test_schematics_give_every_group():
    names = ["benches/startup.sp", "spice/qvco.spice", "spice/qvco_core.spice",
             "spice/mixer.spice", "spice/coil.spice", "spice/bias.spice"]
    text = "\n".join((ROOT / name).read_text() for name in names)
    found = oxide.devices(oxide.read_cards(text), {"qvco_core": ("LIP", "LIN", "LQP", "LQN"),
                                                   "mixer": ("LOP", "LON")})
    paths = {device.path for device in found}
    for path in ("xvco.xcore.xmpip", "xvco.xcore.xmnqn", "xvco.xcore.xmcip",
                 "xvco.xcore.xvcipa", "xvco.xcore.xvfqnb", "xmxi.xm3", "xmxq.xm6"):
        assert path in paths
    assert "xvco.xcore.xmti" not in paths
    assert "xmxi.xm1" not in paths


def test_missing_subcircuit_fails():
    with pytest.raises(InvalidRun, match="no subcircuit"):
        oxide.devices(oxide.read_cards(CORE), {"qvco_core": ("LIP",)})


# peaks
def _data(gate_peak, swing=0.4):
    t = np.arange(0.0, 10e-9, 5e-12)
    gate = (gate_peak - swing) + swing * np.sin(2 * np.pi * 2.4e9 * t)
    return {"time": t, "v(xdut.vg)": gate, "v(vt)": np.zeros_like(t),
            "v(tp)": 0.9 + 0.5 * np.sin(2 * np.pi * 2.4e9 * t),
            "v(tn)": 0.9 - 0.5 * np.sin(2 * np.pi * 2.4e9 * t),
            "v(vdd)": np.full_like(t, 1.8), "v(xdut.tail)": np.full_like(t, 0.3)}


def test_peak_of_a_known_swing():
    result = {(path, pair): volts for volts, path, pair in
              oxide.peaks(_data(2.2), _devices(), 0.0, 10e-9)}
    assert result[("xdut.xv", "gate to source")] == pytest.approx(2.2, abs=1e-3)
    assert result[("xdut.xv", "gate to drain")] == pytest.approx(2.2, abs=1e-3)

    # PMOS: gate TN at 0.4 V at its lowest, source at 1.8 V
    assert result[("xdut.xmp", "gate to source")] == pytest.approx(1.4, abs=1e-3)
    assert result[("xdut.xmp", "gate to drain")] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_over_settings_in_both_orders(order):
    values = {"low": 2.36, "high": 1.46}
    by_setting = {name: oxide.peaks(_data(values[name]), _devices(), 0.0, 10e-9)
                  for name in order}
    volts, setting, path, pair = oxide.worst(by_setting)
    assert volts == pytest.approx(2.36, abs=1e-3)
    assert (setting, path) == ("low", "xdut.xv")


def test_missing_vector_fails():
    data = _data(2.0)
    del data["v(xdut.vg)"]
    with pytest.raises(InvalidRun, match="no vector"):
        oxide.peaks(data, _devices(), 0.0, 10e-9)


def test_garbled_vector_fails():
    data = _data(2.0)
    data["v(vt)"][100] = np.nan
    with pytest.raises(InvalidRun, match="non-finite"):
        oxide.peaks(data, _devices(), 0.0, 10e-9)


def test_empty_window_fails():
    with pytest.raises(InvalidRun, match="no samples"):
        oxide.peaks(_data(2.0), _devices(), 20e-9, 30e-9)


def test_no_setting_fails():
    with pytest.raises(InvalidRun):
        oxide.worst({})
