"""The access scorer on the hand-made cells of tests/cases/access and on garbled inputs."""
from pathlib import Path

import pytest

from elbrix.access import lef, library, scorer
from elbrix.access.lef import AccessError

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests/cases/access"
RULE = library.definition()
ELSITE = library.elsite()

# Points derived from the obstructions of tests/cases/access/make_cases.py, each of which names the point it blocks.
EXPECTED = {
    ("acc_blocked", "A"): [(0.69, 0.85), (0.69, 1.19)],
    ("acc_blocked", "B"): [(1.61, 0.51)],
    ("acc_blocked", "C"): [(2.53, 1.19)],
    ("acc_blocked", "D"): [(3.45, 1.19)],
    ("acc_blocked", "E"): [(4.83, 0.85)],
    ("acc_dirs", "F"): [(0.69, 1.19), (0.69, 1.53), (0.69, 1.87)],
    ("acc_dirs", "G"): [(2.07, 0.51), (2.07, 1.19)],
    ("acc_dirs", "H"): [(2.99, 0.85), (2.99, 1.19)],
    ("acc_dirs", "J"): [(4.37, 1.87)],
}


def macro(name):
    return lef.read_macro(CASES / f"{name}.lef", name)


def points(cell, pin, orient="R0"):
    return [(p.x, p.y) for p in scorer.access_points(macro(cell), ELSITE, RULE, pin, orient)]


@pytest.mark.parametrize("cell,pin", sorted(EXPECTED))
def test_hand_counts(cell, pin):
    assert points(cell, pin) == EXPECTED[(cell, pin)]


def test_mirrored_rows_keep_the_points():
    # 2.38 = 7 x 0.34, so the met1 tracks map onto themselves under MX
    assert points("acc_dirs", "F", "MX") == EXPECTED[("acc_dirs", "F")]


def test_pin_with_exactly_one_point():
    assert len(points("acc_blocked", "C")) == 1


def test_spacing_just_inside_and_just_past():
    pin = scorer.Pin(macro("acc_blocked"), RULE, "D")
    assert pin.is_access_point(3.45, 1.19)                  # obstructions at exactly 0.14
    pin = scorer.Pin(macro("acc_blocked"), RULE, "E")
    assert not pin.is_access_point(4.83, 1.19)              # at 0.135


def test_one_clean_stub_and_none():
    pin = scorer.Pin(macro("acc_blocked"), RULE, "C")
    assert [d for d in "EWNS" if pin.stub_clear(2.53, 1.19, d)] == ["E"]
    pin = scorer.Pin(macro("acc_blocked"), RULE, "B")
    assert any(pin.via_fits(v, 1.61, 1.19) for v in RULE.vias)   # the pad is clean
    assert not any(pin.stub_clear(1.61, 1.19, d) for d in "EWNS")
    assert not pin.is_access_point(1.61, 1.19)


def test_turned_pad_and_corner():
    pin = scorer.Pin(macro("acc_dirs"), RULE, "F")
    long_pad, turned = RULE.vias
    assert not pin.via_fits(long_pad, 0.69, 1.19) and pin.via_fits(turned, 0.69, 1.19)
    pin = scorer.Pin(macro("acc_dirs"), RULE, "H")
    assert pin.via_fits(long_pad, 2.99, 1.19)       # corners 0.164 apart, though 0.10 and 0.13 each way


def test_stub_reach_includes_the_end_extension():
    pin = scorer.Pin(macro("acc_dirs"), RULE, "J")
    assert RULE.stub_reach == pytest.approx(0.49)
    assert not pin.stub_clear(4.37, 1.19, "E")       # an obstruction 0.60 from the point


def test_cell_with_no_input_pin():
    conb = lef.read_macro(REPO / "views/lef/elCONB_1.lef", "elCONB_1")
    assert scorer.score(conb, ELSITE, RULE, []) == {}
    assert scorer.signal_pins(conb) == ["HI", "LO"]


def test_unknown_pin_fails():
    with pytest.raises(AccessError, match="no pin Q"):
        scorer.access_points(macro("acc_blocked"), ELSITE, RULE, "Q")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(AccessError, match="no such LEF"):
        lef.read_macro(tmp_path / "none.lef", "acc_blocked")


def test_garbled_lef_fails(tmp_path):
    path = tmp_path / "bad.lef"
    path.write_text((CASES / "acc_blocked.lef").read_text().replace("RECT 0.605", "RECT zero"))
    with pytest.raises(AccessError):
        lef.read_macro(path, "acc_blocked")


def test_missing_macro_fails():
    with pytest.raises(AccessError, match="no MACRO nothing"):
        lef.read_macro(CASES / "acc_blocked.lef", "nothing")


def test_wrong_site_fails():
    # the kit's row is 2.72 high; an elsite cell scored as unithd must not pass
    unithd = library.Library("unithd", 0.46, 2.72, 0.23, 0.46, 0.17, 0.34)
    with pytest.raises(AccessError, match="not the unithd row"):
        scorer.access_points(macro("acc_blocked"), unithd, RULE, "A")
    narrow = library.Library("elsite", 0.50, 2.38, 0.23, 0.46, 0.17, 0.34)
    with pytest.raises(AccessError, match="no whole number"):
        scorer.access_points(macro("acc_blocked"), narrow, RULE, "A")


def test_track_definition(tmp_path):
    good = tmp_path / "make_tracks.tcl"
    good.write_text("make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34\n"
                    "make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34\n")
    lib = library.platform_library("unithd", 0.46, 2.72, good)
    assert (lib.track_x0, lib.track_x_pitch, lib.track_y0, lib.track_y_pitch) == (0.23, 0.46, 0.17, 0.34)
    assert lib.ys(2.72) == [0.17, 0.51, 0.85, 1.19, 1.53, 1.87, 2.21, 2.55]


@pytest.mark.parametrize("text,message", [
    ("make_tracks li1 -x_offset 0.23 -x_pitch 0.46\n", "four options"),
    ("make_tracks li1 -x_offset 0.23 -x_pitch x -y_offset 0.17 -y_pitch 0.34\n", "not a number"),
    ("set x 1\n", "not a make_tracks line"),
    ("make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34\n", "no li1 tracks"),
])
def test_garbled_track_definition_fails(tmp_path, text, message):
    path = tmp_path / "make_tracks.tcl"
    path.write_text(text)
    with pytest.raises(AccessError, match=message):
        library.platform_library("unithd", 0.46, 2.72, path)


def test_missing_track_definition_fails(tmp_path):
    with pytest.raises(AccessError, match="no such track definition"):
        library.platform_tracks(tmp_path / "none.tcl")


@pytest.mark.parametrize("old,new,message", [
    ("[access]", "[access_gone]", "no \\[access\\]"),
    ('met1_pad = [0.23, 0.29]', 'met1_pad = [0.23]', "met1_pad"),
    ('stub_directions = ["E", "W", "N", "S"]', 'stub_directions = ["E", "up"]', "stub_directions"),
    ("stub_widths = 3 ", "stub_widths = 0 ", "stub_widths"),
    ("site_width   = 0.46", 'site_width   = "wide"', "site_width"),
])
def test_garbled_rule_table_fails(tmp_path, old, new, message):
    text = (REPO / "tech/elsite.toml").read_text()
    assert old in text
    path = tmp_path / "elsite.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(AccessError, match=message):
        library.definition(path)
        library.elsite(path)


def test_missing_rule_table_fails(tmp_path):
    with pytest.raises(AccessError, match="no such rule table"):
        library.definition(tmp_path / "none.toml")
