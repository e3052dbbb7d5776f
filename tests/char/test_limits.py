"""The characteriser's own limits, just inside and just past: the leakage floor and the static
output level."""

from __future__ import annotations

import pytest

from conftest import ROOT
from elbrix.char import figures, project, runner
from elbrix.char.errors import CharError

CORNER = project.Corner("tt_025C_1v80", "tt", 1.8, 25.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_leakage_floor(sign):
    assert figures.leakage_nw({"vpwr": sign * -0.99e-15}, 1.8) == 0.0
    assert figures.leakage_nw({"vpwr": sign * -1.01e-15}, 1.8) == pytest.approx(sign * 1.01e-15 * 1.8e9)


@pytest.mark.parametrize("output, rail", [("hi", 1.8), ("lo", 0.0)])
def test_output_level(output, rail):
    cell = project.load_cell(ROOT / "cells" / "elCONB_1" / "elCONB_1.toml")
    other = "lo" if output == "hi" else "hi"
    inside = {f"v_{output}": rail + (-0.179 if rail else 0.179), f"v_{other}": 1.8 - rail}
    runner.check_levels("elCONB_1", cell, CORNER, {}, inside)
    past = {f"v_{output}": rail + (-0.181 if rail else 0.181), f"v_{other}": 1.8 - rail}
    with pytest.raises(CharError, match=f"{output.upper()} sits at"):
        runner.check_levels("elCONB_1", cell, CORNER, {}, past)
