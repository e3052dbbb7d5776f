"""The access-point definition of the scorer's tests, written by elgen from the rule table."""

from __future__ import annotations

import os
import subprocess
from pathlib import Path

import pytest

from elbrix.access import library

ROOT = Path(__file__).resolve().parents[2]
ELGEN = Path(os.environ.get("ELGEN", ROOT / "build/elgen/elgen"))   # another build of elgen may be named here


def write_definition(rules: Path, out: Path) -> subprocess.CompletedProcess:
    if not ELGEN.is_file():
        pytest.fail(f"{ELGEN} is not built (make elgen)")
    return subprocess.run([str(ELGEN), "--rules", str(rules), "--access-json", str(out)], capture_output=True, text=True)


@pytest.fixture(scope="session")
def definition_path(tmp_path_factory) -> Path:
    out = tmp_path_factory.mktemp("access") / "definition.json"
    done = write_definition(ROOT / "tech/elsite.toml", out)
    assert done.returncode == 0, done.stderr
    return out


@pytest.fixture(scope="session")
def rule(definition_path) -> library.Definition:
    return library.definition(definition_path)


@pytest.fixture(scope="session")
def access_json():
    """Runs elgen --access-json on a rule table: access_json(rules, out) -> the finished process."""
    return write_definition
