"""The Liberty reader on our own Liberty and on garbled text, which must fail."""
from pathlib import Path

import pytest

from elbrix.char import CharError, libreader

ROOT = Path(__file__).resolve().parents[2]
GOOD = 'library ("x") { area : 1.5 ; cell ("c") { pin ("A") { direction : input ; } } index_1 ("1, 2") ; }'


def test_reads_a_small_library():
    library = libreader.parse(GOOD)
    assert library.args == ["x"] and library.one("cell", "c").one("pin", "A").attributes["direction"] == "input"
    assert library.attributes["index_1"] == ["1, 2"]


def test_reads_our_liberty():
    library = libreader.read(ROOT / "views/lib/elbrix__tt_025C_1v80.lib")
    assert library.one("cell", "elINV_1").one("pin", "A").attributes["direction"] == "input"


@pytest.mark.parametrize("text", [
    'library ("x") { area : 1.5 }',                       # no semicolon
    'library ("x") { area : ; }',                         # no value
    'library ("x") { index_1 ("1, 2" ; }',                # no closing parenthesis
    'library ("x") { cell ("A" "B") { } }',               # no comma between arguments
    'library ("x") { cell ("A", ) { } }',                 # a trailing comma
    'library ("x") { cell ("c") { function : "(!',        # cut inside a string
    'library ("x") { area : -',                           # cut after a value
    'library ("x") { area : 1.5 ;',                       # no closing brace
])
def test_garbled_liberty_fails(text):
    with pytest.raises(CharError):
        libreader.parse(text)


def test_every_cut_of_our_liberty_fails():
    text = (ROOT / "views/lib/elbrix__tt_025C_1v80.lib").read_text()
    for cut in range(40, len(text) - 40, max(1, len(text) // 97)):
        with pytest.raises(CharError):
            libreader.parse(text[:cut])


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(CharError, match="no such Liberty"):
        libreader.read(tmp_path / "none.lib")
