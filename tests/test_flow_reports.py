import sys
from pathlib import Path

import pytest

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import read_reports  # noqa: E402
from read_reports import ReportError  # noqa: E402

SETUP = CASES / "seq_flow_setup.rpt"
HOLD = CASES / "seq_flow_hold.rpt"
ROUTE = CASES / "seq_flow_route.log"


def figures(capsys, argv):
    status = read_reports.main(argv)
    out = capsys.readouterr().out
    values = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return status, values


def with_slack(path, tmp_path, old, new):
    text = path.read_text()
    assert old in text
    copy = tmp_path / f"{new.strip()}_{path.name}"
    copy.write_text(text.replace(old, new))
    return copy


# KNOWN ANSWERS

def test_route_count_is_the_last_iteration():
    assert read_reports.route_violations(ROUTE.read_text()) == 0
    text = ROUTE.read_text().replace("Number of violations = 0.", "Number of violations = 5.")
    assert read_reports.route_violations(text) == 5


def test_worst_slack_of_every_group():
    # the clock group's path comes second and is the worse one
    assert read_reports.worst_slack(SETUP.read_text()) == pytest.approx(6.4456, abs=1e-4)
    assert read_reports.worst_slack(HOLD.read_text()) == pytest.approx(0.1015, abs=1e-4)


def test_violated_slack_keeps_its_sign():
    text = SETUP.read_text().replace("6.4456   slack (MET)", "-0.2310   slack (VIOLATED)")
    assert read_reports.worst_slack(text) == pytest.approx(-0.2310, abs=1e-4)


def test_whole_run(capsys):
    status, values = figures(capsys, ["--route-log", str(ROUTE), "--setup", str(SETUP),
                                      "--hold", str(HOLD)])
    assert status == 0
    assert values == {"route_violations": 0, "setup_slack_ns": pytest.approx(6.4456),
                      "hold_slack_ns": pytest.approx(0.1015)}


# WORST OF THE TWO CORNERS

@pytest.mark.parametrize("swap", [False, True])
def test_worst_corner_in_either_order(capsys, tmp_path, swap):
    slow_setup = with_slack(SETUP, tmp_path, "6.4456   slack", "2.5000   slack")
    fast_setup = with_slack(SETUP, tmp_path, "6.4456   slack", "7.7500   slack")
    slow_hold = with_slack(HOLD, tmp_path, "0.1015   slack", "0.9000   slack")
    fast_hold = with_slack(HOLD, tmp_path, "0.1015   slack", "0.3000   slack")
    setup = [slow_setup, fast_setup]
    hold = [slow_hold, fast_hold]
    if swap:
        setup.reverse()
        hold.reverse()
    status, values = figures(capsys, ["--route-log", str(ROUTE),
                                      "--setup", *map(str, setup), "--hold", *map(str, hold)])
    assert status == 0
    assert values["setup_slack_ns"] == pytest.approx(2.5)
    assert values["hold_slack_ns"] == pytest.approx(0.3)


# MISSING AND GARBLED INPUT

def test_missing_report_prints_nothing(capsys, tmp_path):
    status, values = figures(capsys, ["--route-log", str(ROUTE), "--setup", str(SETUP),
                                      str(tmp_path / "fast_setup.rpt"), "--hold", str(HOLD)])
    assert status != 0
    assert values == {}


def test_missing_route_log_prints_nothing(capsys, tmp_path):
    status, values = figures(capsys, ["--route-log", str(tmp_path / "5_2_route.log"),
                                      "--setup", str(SETUP), "--hold", str(HOLD)])
    assert status != 0
    assert values == {}


@pytest.mark.parametrize("old, new", [
    ("6.4456   slack (MET)", "6.44.56   slack (MET)"),
    ("6.4456   slack (MET)", "   slack (MET)"),
    ("6.4456   slack (MET)", "-6.4456   slack (MET)"),
    ("6.4456   slack (MET)", "nan   slack (MET)"),
])
def test_garbled_slack_fails(old, new):
    with pytest.raises(ReportError):
        read_reports.worst_slack(SETUP.read_text().replace(old, new))


def test_report_without_paths_fails():
    with pytest.raises(ReportError):
        read_reports.worst_slack("No paths found.\n")
    with pytest.raises(ReportError):
        read_reports.worst_slack("")


@pytest.mark.parametrize("text", [
    "",
    "[INFO DRT-0199]   Number of violations = many.\n",
    ROUTE.read_text().replace("[INFO DRT-0199]", "[INFO DRT-0000]"),
])
def test_garbled_route_log_fails(text):
    with pytest.raises(ReportError):
        read_reports.route_violations(text)


def test_garbled_report_prints_nothing(capsys, tmp_path):
    garbled = with_slack(HOLD, tmp_path, "0.1015   slack (MET)", "0.1015   slack (MET?)")
    status, values = figures(capsys, ["--route-log", str(ROUTE), "--setup", str(SETUP),
                                      "--hold", str(garbled)])
    assert status != 0
    assert values == {}
