"""The access scorer on the hand-made cells of tests/cases/access and on garbled inputs."""
import json
from pathlib import Path

import pytest

from elbrix.access import lef, library, scorer
from elbrix.access.lef import AccessError

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/access"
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
    ("acc_dirs", "K"): [(6.21, 0.85), (6.67, 0.85), (6.67, 1.19)],
}


def macro(name):
    return lef.read_macro(CASES / f"{name}.lef", name)


def points(rule, cell, pin, orient="R0", found=None):
    return [(p.x, p.y) for p in scorer.access_points(found or macro(cell), ELSITE, rule, pin, orient)]


@pytest.mark.parametrize("cell,pin", sorted(EXPECTED))
def test_hand_counts(rule, cell, pin):
    assert points(rule, cell, pin) == EXPECTED[(cell, pin)]


def test_mirrored_rows_keep_the_points(rule):
    # 2.38 = 7 x 0.34, so the met1 tracks map onto themselves under MX
    assert points(rule, "acc_dirs", "F", "MX") == EXPECTED[("acc_dirs", "F")]


def test_pin_with_exactly_one_point(rule):
    assert len(points(rule, "acc_blocked", "C")) == 1


def test_spacing_just_inside_and_just_past(rule):
    pin = scorer.Pin(macro("acc_blocked"), rule, "D")
    assert pin.is_access_point(3.45, 1.19)                  # obstructions at exactly 0.14
    pin = scorer.Pin(macro("acc_blocked"), rule, "E")
    assert not pin.is_access_point(4.83, 1.19)              # at 0.135


def test_one_clean_stub_and_none(rule):
    pin = scorer.Pin(macro("acc_blocked"), rule, "C")
    assert [d for d in "EWNS" if pin.stub_clear(2.53, 1.19, d)] == ["E"]
    pin = scorer.Pin(macro("acc_blocked"), rule, "B")
    assert any(pin.via_fits(v, 1.61, 1.19) for v in rule.vias)   # the pad is clean
    assert not any(pin.stub_clear(1.61, 1.19, d) for d in "EWNS")
    assert not pin.is_access_point(1.61, 1.19)


def test_turned_pad_and_corner(rule):
    pin = scorer.Pin(macro("acc_dirs"), rule, "F")
    long_pad, turned = rule.vias
    assert not pin.via_fits(long_pad, 0.69, 1.19) and pin.via_fits(turned, 0.69, 1.19)
    pin = scorer.Pin(macro("acc_dirs"), rule, "H")
    assert pin.via_fits(long_pad, 2.99, 1.19)       # corners 0.164 apart, though 0.10 and 0.13 each way


def test_stub_reach_includes_the_end_extension(rule):
    pin = scorer.Pin(macro("acc_dirs"), rule, "J")
    assert rule.stub_reach == pytest.approx(0.49)
    assert not pin.stub_clear(4.37, 1.19, "E")       # an obstruction 0.60 from the point


def test_landing_beside_a_notch_of_its_own_pin(rule, monkeypatch):
    # K's landing at (6.21, 1.19) overhangs into the pin's own slot, 0.12 from the right leg.
    pin = scorer.Pin(macro("acc_dirs"), rule, "K")
    assert not pin.is_access_point(6.21, 1.19)
    # Checked against other shapes only, as before, the point counts: the pin's own li1 alone drops it.
    monkeypatch.setattr(scorer.Pin, "landing_keeps_own_pin", lambda self, landing: True)
    assert pin.is_access_point(6.21, 1.19)
    assert len(points(rule, "acc_dirs", "K")) == 4


@pytest.mark.parametrize("right_leg,counted", [(6.465, True), (6.46, False)])
def test_landing_gap_at_li3_and_one_step_under(rule, tmp_path, right_leg, counted):
    # The right leg moved so that the landing's overhang keeps exactly 0.17, then 0.165, to it.
    text = (CASES / "acc_dirs.lef").read_text()
    assert "RECT 6.415 0.765 6.755 1.275" in text
    path = tmp_path / "acc_dirs.lef"
    path.write_text(text.replace("RECT 6.415 0.765 6.755 1.275", f"RECT {right_leg} 0.765 6.755 1.275"))
    found = points(rule, "acc_dirs", "K", found=lef.read_macro(path, "acc_dirs"))
    assert ((6.21, 1.19) in found) == counted
    assert len(found) == (4 if counted else 3)


def test_notch_of_the_pin_alone_does_not_block(rule, tmp_path):
    # A pin whose own slot is under li.3 already: only errors that the landing adds drop a point.
    text = (CASES / "acc_dirs.lef").read_text().replace("RECT 6.415 0.765 6.755 1.275", "RECT 6.375 0.765 6.755 1.275")
    path = tmp_path / "acc_dirs.lef"
    path.write_text(text)
    pin = scorer.Pin(lef.read_macro(path, "acc_dirs"), rule, "K")
    assert pin.own_errors
    assert pin.is_access_point(6.21, 0.85) and pin.is_access_point(6.67, 1.19)
    assert not pin.is_access_point(6.21, 1.19)


def test_cell_with_no_input_pin(rule):
    conb = lef.read_macro(ROOT / "views/lef/elCONB_1.lef", "elCONB_1")
    assert scorer.score(conb, ELSITE, rule, []) == {}
    assert scorer.signal_pins(conb) == ["HI", "LO"]


def test_unknown_pin_fails(rule):
    with pytest.raises(AccessError, match="no pin Q"):
        scorer.access_points(macro("acc_blocked"), ELSITE, rule, "Q")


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


def test_wrong_site_fails(rule):
    # the kit's row is 2.72 high; an elsite cell scored as unithd must not pass
    unithd = library.Library("unithd", 0.46, 2.72, 0.23, 0.46, 0.17, 0.34)
    with pytest.raises(AccessError, match="not the unithd row"):
        scorer.access_points(macro("acc_blocked"), unithd, rule, "A")
    narrow = library.Library("elsite", 0.50, 2.38, 0.23, 0.46, 0.17, 0.34)
    with pytest.raises(AccessError, match="no whole number"):
        scorer.access_points(macro("acc_blocked"), narrow, rule, "A")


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


def test_the_definition_is_the_rule_table(rule):
    assert [(v.name, 2 * v.pad_x, 2 * v.pad_y, 2 * v.landing_x, 2 * v.landing_y) for v in rule.vias] == [
        ("L1M1_PR", 0.29, 0.23, 0.17, 0.17), ("L1M1_PR_R", 0.23, 0.29, 0.17, 0.17)]
    assert (rule.li1_space, rule.met1_space, rule.met1_width, rule.stub_directions) == (0.17, 0.14, 0.14, ("E", "W", "N", "S"))


# Each garbled definition changes one field of the one elgen wrote.
GARBLED = [
    (lambda d: "{", "not JSON"),
    (lambda d: "", "not JSON"),
    (lambda d: json.dumps(dict(list(d.items())[1:])), "written by elgen"),
    (lambda d: json.dumps({**d, "generated": "by hand"}), "written by elgen"),
    (lambda d: json.dumps({**d, "format": "elbrix access definition 0"}), "format"),
    (lambda d: json.dumps({**d, "extra": 1}), "fields"),
    (lambda d: json.dumps({k: v for k, v in d.items() if k != "stub_reach"}), "fields"),
    (lambda d: json.dumps({**d, "vias": []}), "'vias' must be a list"),
    (lambda d: json.dumps({**d, "vias": [{**d["vias"][0], "met1_pad": [0.29]}]}), "'met1_pad' must be \\[width, height\\]"),
    (lambda d: json.dumps({**d, "vias": [{**d["vias"][0], "li1_landing": [0.17, "x"]}]}), "'li1_landing' height must be a number"),
    (lambda d: json.dumps({**d, "vias": [{k: v for k, v in d["vias"][0].items() if k != "li1_landing"}]}), "fields"),
    (lambda d: json.dumps({**d, "vias": [d["vias"][0], d["vias"][0]]}), "listed twice"),
    (lambda d: json.dumps({**d, "li1_space": 0}), "'li1_space' must be above 0"),
    (lambda d: json.dumps({**d, "stub_directions": ["E", "up"]}), "stub_directions"),
    (lambda d: json.dumps({**d, "stub_directions": ["E", "E"]}), "stub_directions"),
]


@pytest.mark.parametrize("change,message", GARBLED)
def test_garbled_definition_fails(definition_path, tmp_path, change, message):
    path = tmp_path / "definition.json"
    path.write_text(change(json.loads(definition_path.read_text())))
    with pytest.raises(AccessError, match=message):
        library.definition(path)


def test_missing_definition_fails(tmp_path):
    with pytest.raises(AccessError, match="no such access definition"):
        library.definition(tmp_path / "none.json")


# The same garbled [access] is refused by elgen, which then writes no definition, so the scorer has
# none to read and refuses too.
@pytest.mark.parametrize("old,new,message", [
    ("[access]", "[access_gone]", "table [access] is missing"),
    ("met1_pad = [0.23, 0.29]", "met1_pad = [0.23]", "'met1_pad' must be [width, height]"),
    ('stub_directions = ["E", "W", "N", "S"]', 'stub_directions = ["E", "up"]', "a stub direction must be one of"),
    ("stub_widths = 3 ", "stub_widths = 0 ", "'stub_widths' must be a whole number"),
    ("li1_landing = [0.17, 0.17] },   # m1.5", "li1_landing = [0.175, 0.17] },   # m1.5", "does not fit the li1 node"),
])
def test_garbled_access_table_is_refused_by_both(access_json, tmp_path, old, new, message):
    text = (ROOT / "tech/elsite.toml").read_text()
    assert old in text
    rules = tmp_path / "elsite.toml"
    rules.write_text(text.replace(old, new, 1))
    out = tmp_path / "definition.json"
    done = access_json(rules, out)
    assert done.returncode == 1 and message in done.stderr, done.stderr
    assert not out.exists()
    with pytest.raises(AccessError, match="no such access definition"):
        library.definition(out)


def test_garbled_template_fails(tmp_path):
    text = (ROOT / "tech/elsite.toml").read_text()
    path = tmp_path / "elsite.toml"
    path.write_text(text.replace("site_width   = 0.46", 'site_width   = "wide"'))
    with pytest.raises(AccessError, match="site_width"):
        library.elsite(path)


def test_missing_rule_table_fails(tmp_path):
    with pytest.raises(AccessError, match="no such rule table"):
        library.elsite(tmp_path / "none.toml")
