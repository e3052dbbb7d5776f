"""The views check: equal drawn layers pass; a shape more on either side fails; a missing or
unreadable GDS is an input error, never a pass."""
import klayout.db as db
import pytest

from elbrix.views import drawn_equal as de


def gds(path, boxes):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("elINV_1")
    for (layer, dtype), box in boxes:
        top.shapes(ly.layer(layer, dtype)).insert(db.Box(*box))
    ly.write(str(path))
    return path


BASE = [((67, 20), (0, 0, 170, 500)), ((68, 20), (0, -240, 1380, 240))]


def test_equal_passes(tmp_path):
    a = de.regions(gds(tmp_path / "a.gds", BASE), "elINV_1")
    b = de.regions(gds(tmp_path / "b.gds", list(reversed(BASE))), "elINV_1")
    assert de.differences(a, b) == []


@pytest.mark.parametrize("extra_in", ["magic", "elgen"])
def test_one_shape_more_fails_either_way(tmp_path, extra_in):
    more = BASE + [((66, 44), (20, 20, 190, 190))]
    a = de.regions(gds(tmp_path / "a.gds", more if extra_in == "magic" else BASE), "elINV_1")
    b = de.regions(gds(tmp_path / "b.gds", BASE if extra_in == "magic" else more), "elINV_1")
    d = de.differences(a, b)
    assert [n for n, _ in d] == ["licon1"]
    assert d[0][1] == pytest.approx(0.17 * 0.17)


def test_implants_are_not_compared(tmp_path):
    a = de.regions(gds(tmp_path / "a.gds", BASE + [((93, 44), (0, 0, 1380, 780))]), "elINV_1")
    b = de.regions(gds(tmp_path / "b.gds", BASE), "elINV_1")
    assert de.differences(a, b) == []


def test_missing_and_garbled_fail(tmp_path):
    with pytest.raises(de.InputMissing):
        de.regions(tmp_path / "none.gds", "elINV_1")
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    with pytest.raises(de.InputMissing):
        de.regions(bad, "elINV_1")
    with pytest.raises(de.InputMissing):
        de.regions(gds(tmp_path / "other.gds", BASE), "elOTHER_1")
