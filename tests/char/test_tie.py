"""A cell with no inputs: elCONB_1 on a netlist of its schematic (tests/cases/char/elCONB_1_pair.spice).
No arcs, one leakage state, and the constant outputs checked against the operating point."""

from __future__ import annotations

import subprocess

import pytest

from conftest import CASES, ROOT, SMALL_GRID, characterise, corner
from elbrix.char import CharError, libreader, liberty, project, runner, verilog

TIE_TOML = project.cell_toml(ROOT, "elCONB_1")
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


@pytest.fixture(scope="module")
def tie(tmp_path_factory) -> dict[str, dict]:
    folder = tmp_path_factory.mktemp("char_tie")
    cell = project.load_cell(TIE_TOML)
    jobs = [runner.prepare(cell, corner(name), CASES / "elCONB_1_pair.spice", SMALL_GRID, folder / "run",
                           folder / f"{name}.json") for name in CORNERS]
    results = runner.characterise(jobs, project.models_path(), len(jobs), runner.Log(quiet=True))
    return dict(zip(CORNERS, results))


@pytest.fixture(scope="module")
def tie_cell(tie) -> libreader.Group:
    area = {"elCONB_1": 0.92 * 2.38}  # any area will do: views/lef holds no elCONB_1 yet
    text = liberty.library_text("central", corner("tt_025C_1v80"), [tie["tt_025C_1v80"]], area, "tests")
    return libreader.parse(text, "test Liberty").one("cell", "elCONB_1")


@pytest.mark.parametrize("name", CORNERS)
def test_outputs_sit_at_their_rails(tie, name):
    (state,) = tie[name]["leakage"]["states"]
    vdd = corner(name).vdd
    assert state["vector"] == {} and state["when"] is None
    assert abs(state["levels_v"]["HI"] - vdd) <= 0.1 * vdd
    assert abs(state["levels_v"]["LO"]) <= 0.1 * vdd


@pytest.mark.parametrize("name", CORNERS)
def test_no_arcs_and_no_pin_figures(tie, name):
    data = tie[name]
    assert data["inputs"] == {}
    assert {pin: out["timing"] for pin, out in data["outputs"].items()} == {"HI": [], "LO": []}
    assert [run["name"].rsplit("/", 1)[1] for run in data["runs"]] == ["static"]
    # both devices are on with no voltage across them: the supply current is rounding
    assert data["leakage"]["cell_nw"] == 0.0


def test_liberty_pins(tie_cell):
    pins = {pin.args[0]: pin for pin in tie_cell.find("pin")}
    assert sorted(pins) == ["HI", "LO"]
    stated = {name: (pin.attributes["direction"], pin.attributes["function"]) for name, pin in pins.items()}
    assert stated == {"HI": ("output", "1"), "LO": ("output", "0")}
    assert all(pin.find("timing") == [] and pin.find("internal_power") == [] for pin in pins.values())
    assert tie_cell.find("leakage_power") == []
    assert sorted(g.args[0] for g in tie_cell.find("pg_pin")) == ["VGND", "VNB", "VPB", "VPWR"]


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_verilog_is_a_tie(tie_cell, tmp_path, defines):
    text = verilog.module_text(tie_cell, "test Liberty")
    assert "assign HI = 1'b1;" in text and "assign LO = 1'b0;" in text
    assert "specify" not in text and "input wire VPWR;" in text
    source = tmp_path / "elCONB_1.v"
    source.write_text(text)
    done = subprocess.run(["iverilog", "-g2005", *defines, "-o", str(tmp_path / "a.out"), str(source)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("netlist, says", [
    ("elCONB_1_drains_swapped.spice", r"HI sits at -?[\d.e+-]+ V with no inputs; its function 1 wants 1.8 V"),
    ("elCONB_1_nfet_on_vpwr.spice", r"LO sits at 1\.\d+ V with no inputs; its function 0 wants 0 V"),
])
def test_wrong_tie_fails(tmp_path, netlist, says):
    with pytest.raises(CharError, match=says):
        characterise(TIE_TOML, CASES / netlist, SMALL_GRID, tmp_path)
    assert not (tmp_path / "elCONB_1.json").exists()
