"""A figure that cannot be made fails loudly: never a zero, never a skip."""

from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, FIXTURES, ROOT, characterise, corner
from elbrix.char import CharError, logic, project, runner
from elbrix.char.deck import FAILED
from elbrix.char.grid import Grid
from elbrix.char.ngspice import Run, records, run_deck

ONE_POINT = Grid((0.1,), (0.01,))
INV_TOML = project.cell_toml(ROOT, "elINV_1")


def test_missing_netlist_fails(tmp_path):
    cell = project.load_cell(INV_TOML)
    missing = tmp_path / "elINV_1.spice"
    with pytest.raises(CharError, match=f"{missing}: no such netlist"):
        runner.prepare(cell, corner("tt_025C_1v80"), missing, ONE_POINT, tmp_path, tmp_path / "x.json")


def test_command_line_fails_without_netlists(tmp_path):
    """The whole command, on a copy of the project's configuration with nothing extracted."""
    for part in ("signoff/elbrix.toml", "signoff/library.toml", "signoff/cells-central.toml", "signoff/boosted.toml",
                 "spec/elbrix.limits.toml",
                 "spec/central.limits.toml", "cells/elINV_1/elINV_1.toml",
                 "cells/elTAPVPWRVGND_1/elTAPVPWRVGND_1.toml", "cells/elCONB_1/elCONB_1.toml"):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, tmp_path / part)
    env = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    done = subprocess.run([sys.executable, "-m", "elbrix.char", "--root", str(tmp_path), "run",
                           "--set", "central", "--jobs", "1"], capture_output=True, text=True,
                          env=env, stdin=subprocess.DEVNULL)
    assert done.returncode == 1
    assert "build/extracted/elINV_1.spice: no such netlist" in done.stderr
    assert not (tmp_path / "build" / "char" / "elINV_1").exists()


def test_bad_model_name_fails(tmp_path):
    with pytest.raises(CharError, match="ngspice exited with 1"):
        characterise(INV_TOML, CASES / "elINV_1_badmodel.spice", ONE_POINT, tmp_path)
    assert not (tmp_path / "elINV_1.json").exists()


def test_unknown_model_section_fails(tmp_path):
    cell = project.load_cell(INV_TOML)
    nokit = project.Corner("nokit_025C_1v80", "nokit", 1.8, 25.0)
    job = runner.prepare(cell, nokit, FIXTURES / "elINV_1.spice", ONE_POINT, tmp_path, tmp_path / "x.json")
    with pytest.raises(CharError, match="nokit not found"):
        runner.characterise([job], project.models_path(), 2, runner.Log(quiet=True))


def test_failed_measure_fails(tmp_path):
    """An output that never switches: ngspice says 'failed' in every pass of the case. The arc
    run alone, since the static run of the same cell fails on its level first."""
    cell = project.load_cell(INV_TOML)
    job = runner.prepare(cell, corner("tt_025C_1v80"), CASES / "elINV_1_nopulldown.spice", ONE_POINT,
                         tmp_path, tmp_path / "x.json")
    (group,) = logic.arc_groups(cell.inputs, "Y", cell.parsed["Y"])
    with pytest.raises(CharError, match=r"measure .*tdel.* failed in case 0"):
        runner.arc_job(job, project.models_path(), group, runner.Log(quiet=True))


def test_wrong_level_fails(tmp_path):
    """The same netlist in the static run alone: with A high nothing pulls Y down."""
    cell = project.load_cell(INV_TOML)
    job = runner.prepare(cell, corner("tt_025C_1v80"), CASES / "elINV_1_nopulldown.spice", ONE_POINT,
                         tmp_path, tmp_path / "x.json")
    with pytest.raises(CharError, match=r"static: Y sits at 1\.8 V with A; its function !A wants 0 V"):
        runner.static_job(job, project.models_path(), runner.Log(quiet=True))


def test_error_in_log_fails_though_ngspice_exits_0(tmp_path):
    deck = "* a control error\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = nosuchvector\n.endc\n.end\n"
    with pytest.raises(CharError, match="reported errors"):
        run_deck(deck, tmp_path, "control_error", 1)


def _log(*lines: str) -> Run:
    return Run("fabricated", Path("/nowhere"), "\n".join(lines), 0.0, 1)


def test_unparsed_measure_fails():
    with pytest.raises(CharError, match="unparsed measure tdel=''"):
        records(_log("@point k=0 tdel= tout=1e-11"), "point", 1)


def test_unwritten_measure_fails():
    with pytest.raises(CharError, match="measure tout failed in case 0"):
        records(_log(f"@point k=0 tdel=1e-11 tout={FAILED:E}"), "point", 1)


def test_missing_case_fails():
    with pytest.raises(CharError, match=r"no result for case\(s\) \[1\]"):
        records(_log("@point k=0 tdel=1e-11"), "point", 2)


def test_last_pass_counts():
    found = records(_log(f"@point k=0 pass=1 tdel={FAILED:E}", "@point k=0 pass=2 tdel=2e-11"),
                    "point", 1)
    assert found == [{"pass": 2.0, "tdel": 2e-11}]


@pytest.mark.parametrize("name, says", [
    ("garbled.toml", "not valid TOML"),
    ("nofunction.toml", "output Y has no \\[function\\] entry"),
])
def test_bad_cell_toml_names_the_file(name, says):
    path = CASES / name
    with pytest.raises(CharError, match=f"{path}: {says}"):
        project.load_cell(path)
