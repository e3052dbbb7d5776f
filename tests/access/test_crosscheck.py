"""The cross-check's comparison and records, and one real OpenROAD run on a hand-made cell."""
import json
import subprocess
from pathlib import Path

import pytest

from elbrix.access import crosscheck, lef, library, scorer
from elbrix.access.lef import AccessError

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/access"
ELSITE = library.elsite()


def cell(name="acc_blocked"):
    return crosscheck.Cell(name, CASES / f"{name}.lef", Path("unused.tlef"))


def record(pins):
    return {"cell": "acc_blocked", "orient": "R0", "site_size": [0.46, 2.38],
            "pins": {name: {"direction": "INPUT", "points": points, "off_grid": 0} for name, points in pins.items()}}


def ours(rule):
    macro = lef.read_macro(CASES / "acc_blocked.lef", "acc_blocked")
    found = scorer.score(macro, ELSITE, rule, scorer.signal_pins(macro))
    return macro, {pin: [(p.x, p.y) for p in points] for pin, points in found.items()}


def test_equal_points_agree(rule):
    macro, points = ours(rule)
    results = crosscheck.compare(cell(), macro, ELSITE, rule, "R0", record(points))
    assert all(r.agrees for r in results) and len(results) == 5


def test_openroad_one_point_more_fails(rule):
    macro, points = ours(rule)
    points["C"] = points["C"] + [(2.53, 1.53)]
    results = crosscheck.compare(cell(), macro, ELSITE, rule, "R0", record(points))
    assert [(r.pin, r.only_openroad, r.only_ours) for r in results if not r.agrees] == [("C", [(2.53, 1.53)], [])]


def test_ours_one_point_more_fails(rule):
    macro, points = ours(rule)
    points["A"] = points["A"][1:]
    results = crosscheck.compare(cell(), macro, ELSITE, rule, "R0", record(points))
    assert [(r.pin, r.only_ours, r.only_openroad) for r in results if not r.agrees] == [("A", [(0.69, 0.85)], [])]


def test_other_pins_fail(rule):
    macro, points = ours(rule)
    del points["E"]
    with pytest.raises(AccessError, match="signal pins"):
        crosscheck.compare(cell(), macro, ELSITE, rule, "R0", record(points))


def test_another_site_fails(rule):
    macro, points = ours(rule)
    found = record(points)
    found["site_size"] = [0.46, 2.72]
    with pytest.raises(AccessError, match="SITE elsite"):
        crosscheck.compare(cell(), macro, ELSITE, rule, "R0", found)


def test_a_run_that_reports_nothing_fails(rule):
    macro, points = ours(rule)
    with pytest.raises(AccessError, match="no access point"):
        crosscheck.compare(cell(), macro, ELSITE, rule, "R0", record({pin: [] for pin in points}))


@pytest.mark.parametrize("text", ["", "{", '{"pins": {}}', '{"pins": {"A": {"points": [[1]]}}}', '{"cell": "x"}'])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "r.json"
    path.write_text(text)
    with pytest.raises(AccessError):
        crosscheck.read_openroad(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(AccessError):
        crosscheck.read_openroad(tmp_path / "none.json")


def test_openroad_on_a_hand_made_cell(rule, tmp_path):
    platform = tmp_path / "platform"
    subprocess.run(["flow/make_platform.sh", str(platform)], cwd=ROOT, check=True, capture_output=True)
    made = crosscheck.Cell("acc_dirs", CASES / "acc_dirs.lef", platform / "lef/sky130_fd_sc_hd.tlef")
    outcome = crosscheck.cross_check([made], ELSITE, rule, library.sky130hd_tracks(), tmp_path / "out", jobs=2)
    assert not outcome.differing
    assert {(r.orient, r.pin): len(r.openroad) for r in outcome.results} == {
        (o, p): n for o in ("R0", "MX") for p, n in (("F", 3), ("G", 2), ("H", 2), ("J", 1), ("K", 3))}
    saved = json.loads((tmp_path / "out/acc_dirs.MX.json").read_text())
    assert saved["orient"] == "MX" and saved["min_access_points"] == crosscheck.MIN_ACCESS_POINTS


def test_openroad_stopping_on_a_pin_fails(rule, tmp_path):
    # A pin with no access point at all stops pin access (DRT-0073); that is a failure, never a count of 0.
    text = (CASES / "acc_dirs.lef").read_text().replace("RECT 4.285 1.105 4.455 1.955", "RECT 4.285 1.105 4.455 1.275")
    path = tmp_path / "acc_dirs.lef"
    path.write_text(text)
    platform = tmp_path / "platform"
    subprocess.run(["flow/make_platform.sh", str(platform)], cwd=ROOT, check=True, capture_output=True)
    made = crosscheck.Cell("acc_dirs", path, platform / "lef/sky130_fd_sc_hd.tlef")
    with pytest.raises(AccessError, match="openroad failed"):
        crosscheck.cross_check([made], ELSITE, rule, library.sky130hd_tracks(), tmp_path / "out")


def test_cell_lef_named_like_the_technology_lef_fails_before_any_run(rule, tmp_path):
    clash = tmp_path / "sky130_fd_sc_hd.lef"
    clash.write_text((CASES / "acc_dirs.lef").read_text())
    made = crosscheck.Cell("acc_dirs", clash, tmp_path / "platform/lef/sky130_fd_sc_hd.tlef")
    with pytest.raises(AccessError, match="same library name sky130_fd_sc_hd.*ODB-0229"):
        crosscheck.cross_check([made], ELSITE, rule, library.sky130hd_tracks(), tmp_path / "out")


def test_openroad_skipping_a_lef_names_the_cause(tmp_path):
    # Past the check above (a run of its own): OpenROAD's ODB-0229 is named, not a missing MACRO.
    platform = tmp_path / "platform"
    subprocess.run(["flow/make_platform.sh", str(platform)], cwd=ROOT, check=True, capture_output=True)
    clash = tmp_path / "sky130_fd_sc_hd.lef"
    clash.write_text((CASES / "acc_dirs.lef").read_text())
    made = crosscheck.Cell("acc_dirs", clash, platform / "lef/sky130_fd_sc_hd.tlef")
    with pytest.raises(AccessError, match=r"skipped .*sky130_fd_sc_hd.lef \(ODB-0229.*library name sky130_fd_sc_hd"):
        crosscheck.run_openroad(made, ELSITE, library.sky130hd_tracks(), "R0", tmp_path / "out")
