"""The block flow's own count of detailed-route violations (flow/route_violations.py)."""
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[2] / "flow" / "route_violations.py"
spec = importlib.util.spec_from_file_location("route_violations", SCRIPT)
route_violations = importlib.util.module_from_spec(spec)
spec.loader.exec_module(route_violations)

# One record as detailed_route -output_drc writes it (OpenROAD 26Q2, from a deliberately starved route).
ONE_SHORT = (
    "violation type: Short\n"
    "\tsrcs: net:b1 net:VPWR\n"
    "\tbbox = (10.7400, 4.5200) - (10.8800, 5.0000) on Layer met1\n"
)
ROUTER_LOG = "    Completing 100% with {n} violations.\n[INFO DRT-0199]   Number of violations = {n}.\n"


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def test_empty_report_is_zero_and_passes(tmp_path, capsys):
    # The router leaves the file empty when it has nothing to report.
    report = write(tmp_path, "5_route_drc.rpt", "")
    assert route_violations.count_violations(report) == 0
    assert route_violations.main([report]) == 0
    assert "route violations: 0" in capsys.readouterr().out


def test_one_violation_fails(tmp_path, capsys):
    report = write(tmp_path, "5_route_drc.rpt", ONE_SHORT)
    assert route_violations.count_violations(report) == 1
    assert route_violations.main([report]) == 1
    assert "route violations: 1" in capsys.readouterr().out


def test_max_allows_a_known_count(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", ONE_SHORT * 3)
    assert route_violations.count_violations(report) == 3
    assert route_violations.main([report, "--max", "3"]) == 0


def test_missing_report_fails(tmp_path):
    missing = str(tmp_path / "5_route_drc.rpt")
    with pytest.raises(route_violations.ReportError):
        route_violations.count_violations(missing)
    assert route_violations.main([missing]) == 2


@pytest.mark.parametrize("text", [
    "Segmentation fault (core dumped)\n",                              # not a report at all
    "violation type: Short\n\tsrcs: net:b1 net:VPWR\n",                # a record cut before its bbox
    "\tbbox = (1.0, 1.0) - (2.0, 2.0) on Layer met1\n",                # detail with no record
    ONE_SHORT.replace("on Layer met1", "on Layer"),                    # bbox without its layer
])
def test_garbled_report_fails(tmp_path, text):
    report = write(tmp_path, "5_route_drc.rpt", text)
    with pytest.raises(route_violations.ReportError):
        route_violations.count_violations(report)
    assert route_violations.main([report]) == 2


def test_report_must_agree_with_router_log(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", "")
    agreeing = write(tmp_path, "agree.log", ROUTER_LOG.format(n=0))
    disagreeing = write(tmp_path, "disagree.log", ROUTER_LOG.format(n=5))
    silent = write(tmp_path, "silent.log", "[INFO GRT-0018] Total wirelength: 60 um\n")
    assert route_violations.main([report, "--log", agreeing]) == 0
    assert route_violations.main([report, "--log", disagreeing]) == 2
    assert route_violations.main([report, "--log", silent]) == 2
    assert route_violations.main([report, "--log", str(tmp_path / "none.log")]) == 2
