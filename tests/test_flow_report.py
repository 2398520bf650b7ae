# ------------------------------------------------------------
# test_flow_report.py : slack and route figures of the seq flow
# ------------------------------------------------------------
import json
import pathlib

import pytest

from meas.flow_report import ReportError, figures, main, read_route_violations, read_slacks

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SLACK_LOG = CASES / "flow_slack.log"
ROUTE_JSON = CASES / "flow_route.json"

# the four lines of a routed run, in seconds
KNOWN = (
    "slack slow setup = 2.22738538724343e-8\n"
    "slack slow hold = 8.528840411692329e-10\n"
    "slack fast setup = 2.3934807913406075e-8\n"
    "slack fast hold = 1.0084147405997612e-10\n"
)


def _route(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 3,
                       "detailedroute__route__drc_errors": count})


def test_known_reports():
    lines = figures(SLACK_LOG.read_text(), ROUTE_JSON.read_text())
    assert lines == [
        "setup_slack_slow_ns = 22.2739",
        "hold_slack_slow_ns = 0.8529",
        "setup_slack_fast_ns = 23.9348",
        "hold_slack_fast_ns = 0.1008",
        "route_violations = 0",
    ]


def test_main_prints_figures(capsys):
    assert main([str(SLACK_LOG), str(ROUTE_JSON)]) == 0
    assert "hold_slack_fast_ns = 0.1008" in capsys.readouterr().out


def test_seconds_become_ns_with_sign():
    slacks = read_slacks(KNOWN.replace("8.528840411692329e-10", "-3.5e-11"))
    assert slacks[("slow", "hold")] == pytest.approx(-0.035)
    assert slacks[("slow", "setup")] == pytest.approx(22.2738538724343)


def test_corners_kept_apart_in_both_orders():
    text = ("slack fast hold = 2e-10\nslack slow hold = 7e-10\n"
            "slack fast setup = 3e-9\nslack slow setup = 1e-9\n")
    slacks = read_slacks(text)
    assert slacks[("fast", "hold")] == pytest.approx(0.2)
    assert slacks[("slow", "hold")] == pytest.approx(0.7)
    swapped = read_slacks(text.replace("fast", "x").replace("slow", "fast").replace("x", "slow"))
    assert swapped[("slow", "hold")] == pytest.approx(0.2)
    assert swapped[("fast", "hold")] == pytest.approx(0.7)


def test_route_count_read_from_the_final_key():
    assert read_route_violations(_route(5)) == 5
    assert read_route_violations(_route(0)) == 0


@pytest.mark.parametrize("text", [
    "",
    KNOWN.replace("slack fast hold = 1.0084147405997612e-10\n", ""),
    KNOWN.replace("1.0084147405997612e-10", "nan"),
    KNOWN.replace("1.0084147405997612e-10", "1e+30"),
    KNOWN.replace("1.0084147405997612e-10", "INF"),
    KNOWN.replace("1.0084147405997612e-10", "0.1ns"),
    KNOWN + "slack slow setup = 1e-9\n",
    KNOWN + "slack typical setup = 1e-9\n",
])
def test_garbled_slack_fails(text):
    with pytest.raises(ReportError):
        read_slacks(text)


@pytest.mark.parametrize("text", [
    "",
    "{",
    "[]",
    json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
    _route(-1),
    _route(1.5),
    _route("0"),
    _route(None),
    _route(True),
])
def test_garbled_route_fails(text):
    with pytest.raises(ReportError):
        read_route_violations(text)


def test_missing_report_fails(tmp_path, capsys):
    assert main([str(tmp_path / "slack.log"), str(ROUTE_JSON)]) != 0
    assert main([str(SLACK_LOG), str(tmp_path / "5_2_route.json")]) != 0
    assert main([str(SLACK_LOG)]) != 0
    capsys.readouterr()
