import json
import re
import sys
import tomllib
from pathlib import Path

import pytest

from elbrix.routing import bench
from elbrix.routing.__main__ import main, rlimit
from elbrix.routing.master import RoutingError

ROOT = Path(__file__).resolve().parents[2]
TIE = [("MN", "n", "HI", "VGND", "LO"), ("MP", "p", "LO", "VPWR", "HI")]
SPEC = """name = "tstTIE_1"
kind = "logic"

[solve]
rlimit = 200000000      # z3 resource count
max_sites = 4
"""

# Stands in for elgen: it copies the planted problem and answers every routing call with the given
# line and exit code, after reading the rlimit count from the copied cell file.
STUB = """#!{python}
import shutil, sys, tomllib
from pathlib import Path
options = dict(zip(sys.argv[1::2], sys.argv[2::2]))
cell = Path(options["--cell"])
if "--problem" in options:
    Path(options["--problem"]).parent.mkdir(parents=True, exist_ok=True)
    shutil.copy({problem!r}, options["--problem"])
    sys.exit(0)
(Path(options["--out"]) / "problem").mkdir(parents=True)
shutil.copy({problem!r}, Path(options["--out"]) / "problem" / (cell.name + ".json"))
width = tomllib.loads(Path(options["--fixed"]).read_text())["width"]
count = tomllib.loads((cell / (cell.name + ".toml")).read_text())["solve"]["rlimit"]
print({line!r}.format(cell=cell.name, width=width, rlimit=count))
sys.exit({code})
"""
UNROUTABLE = "elgen: {cell} unroutable at {width} sites, rlimit count 1000+0 of {rlimit}, 2 rounds, 3 cuts, 0.01 s"


def settings(tmp_path, **changes) -> bench.Settings:
    values = dict(cell_dir=tmp_path / "cells" / "tstTIE_1", width=4, count=1, known=None, jobs=3,
                  rlimit=2_000_000_000, limit=60.0, master_limit=60.0, elgen=tmp_path / "elgen",
                  rules=ROOT / "tech" / "elsite.toml", out=tmp_path / "out")
    values.update(changes)
    return bench.Settings(**values)


@pytest.fixture
def cell(tmp_path, line):
    folder = tmp_path / "cells" / "tstTIE_1"
    folder.mkdir(parents=True)
    (folder / "tstTIE_1.toml").write_text(SPEC)
    return line(TIE, 4, name="tstTIE_1")


def stub(tmp_path, problem, line=UNROUTABLE, code=3):
    path = tmp_path / "elgen"
    path.write_text(STUB.format(python=sys.executable, problem=str(problem.path), line=line, code=code))
    path.chmod(0o755)


# LIMITS AND INPUTS

def test_limits(tmp_path):
    settings(tmp_path, rlimit=4294967295).check()
    for change, message in (({"rlimit": 4294967296}, "rlimit 4294967296 is out of range"),
                            ({"rlimit": 0}, "rlimit 0 is out of range"), ({"width": 0}, "width 0"),
                            ({"count": 0}, "count 0"), ({"jobs": 0}, "jobs 0"),
                            ({"limit": 0.0}, "not positive"), ({"master_limit": -1.0}, "not positive")):
        with pytest.raises(RoutingError, match=message):
            settings(tmp_path, **change).check()
    assert rlimit("4294967295") == 4294967295
    with pytest.raises(Exception, match="past z3's largest rlimit count"):
        rlimit("4294967296")


def test_out_must_be_empty(tmp_path):
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "results.json").write_text("{}")
    with pytest.raises(RoutingError, match="is not empty"):
        settings(tmp_path).check()


def test_cell_copy(tmp_path):
    copy = bench.copy_cell(ROOT / "cells" / "elCONB_1", tmp_path, 6, 2_000_000_000)
    text = (copy / "elCONB_1.toml").read_text()
    assert tomllib.loads(text)["solve"] == {"rlimit": 2_000_000_000, "max_sites": 6}
    assert re.search(r"^rlimit = 2000000000 +# z3's count for the solve and re-proof", text, re.M)  # the comment is kept
    assert (copy / "elCONB_1.cdl").read_text() == (ROOT / "cells" / "elCONB_1" / "elCONB_1.cdl").read_text()


@pytest.mark.parametrize("spec, message", [
    (SPEC.replace("max_sites = 4\n", ""), "0 lines set max_sites"),
    (SPEC + "\n[char]\nrlimit = 5\n", "2 lines set rlimit"),
    (SPEC.replace("max_sites = 4", "max_sites = [4"), "not TOML"),
    (None, "no such cell file"),
])
def test_cell_copy_refused(tmp_path, spec, message):
    folder = tmp_path / "cells" / "tstTIE_1"
    folder.mkdir(parents=True)
    if spec is not None:
        (folder / "tstTIE_1.toml").write_text(spec)
    with pytest.raises(RoutingError, match=message):
        bench.copy_cell(folder, tmp_path / "copy", 4, 1000)


# THE BENCH WITH A STAND-IN FOR ELGEN

def test_bench_end_to_end(tmp_path, cell, capsys):
    stub(tmp_path, cell)
    known = tmp_path / "known.toml"
    known.write_text('format = "elbrix-fixed-assignment/1"\ncell = "tstTIE_1"\nwidth = 4\n\n[devices]\n'
                     "MN = { gate_column = 4, flip = false }\nMP = { gate_column = 2, flip = false }\n")
    report = tmp_path / "report.md"
    code = main(["bench", "--cell", str(tmp_path / "cells" / "tstTIE_1"), "--width", "4", "--count", "2",
                 "--known", str(known), "--jobs", "3", "--elgen", str(tmp_path / "elgen"), "--out",
                 str(tmp_path / "out"), "--report", str(report), "--run", "test run"])
    printed = capsys.readouterr().out
    assert code == 0, printed
    results = json.loads((tmp_path / "out" / "results.json").read_text())
    assert results["placements"] == ["known", "master 1", "master 2"]
    assert results["master"]["known"] == "accepted"
    assert {(call["placement"], call["encoding"], call["result"]) for call in results["calls"]} == \
        {(name, key, "unroutable") for name in results["placements"]
         for key in ("z3-cuts", "z3-ranks", "cp-sat-cuts", "cp-sat-flow")}
    assert (tmp_path / "out" / "tools" / "python" / "elbrix" / "peer" / "model.py").is_file()
    assert sorted(path.name for path in (tmp_path / "out" / "placements").iterdir()) == \
        ["known.toml", "master-01.toml", "master-02.toml"]
    text = report.read_text()
    assert text.startswith("<!-- Generated by python -m elbrix.routing bench (test run)")
    assert "| z3, cuts | 0 | 3 | 0 | 3 of 3 | 0.01 |" in text


def test_bench_fails_on_a_failed_call(tmp_path, cell, capsys):
    stub(tmp_path, cell, "elgen: {cell}: cannot read the rule table", 1)
    report = tmp_path / "report.md"
    code = main(["bench", "--cell", str(tmp_path / "cells" / "tstTIE_1"), "--width", "4", "--count", "1",
                 "--elgen", str(tmp_path / "elgen"), "--out", str(tmp_path / "out"), "--report", str(report),
                 "--run", "test run"])
    printed = capsys.readouterr().out
    assert code == 1
    assert "2 calls failed; the report is not written" in printed
    assert not report.exists()


def test_bench_refuses_a_known_placement_of_another_cell(tmp_path, cell, capsys):
    stub(tmp_path, cell)
    known = ROOT / "tests" / "cases" / "peer" / "fixed" / "routed.toml"
    code = main(["bench", "--cell", str(tmp_path / "cells" / "tstTIE_1"), "--width", "4", "--known", str(known),
                 "--elgen", str(tmp_path / "elgen"), "--out", str(tmp_path / "out"), "--report",
                 str(tmp_path / "report.md"), "--run", "test run"])
    assert code == 1
    assert "cell: 'hand' is not the problem's 'tstTIE_1'" in capsys.readouterr().out


def test_bench_refuses_a_missing_elgen(tmp_path, cell, capsys):
    code = main(["bench", "--cell", str(tmp_path / "cells" / "tstTIE_1"), "--width", "4", "--elgen",
                 str(tmp_path / "elgen"), "--out", str(tmp_path / "out"), "--report", str(tmp_path / "report.md"),
                 "--run", "test run"])
    assert code == 1
    assert f"{tmp_path / 'elgen'}: no such file" in capsys.readouterr().out
