import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT / "python") not in sys.path:
    sys.path.insert(0, str(ROOT / "python"))


ELGEN = ROOT / "build" / "elgen" / "elgen"
RULES = ROOT / "tech" / "elsite.toml"


def elgen(cell_dir, out, *args):
    assert ELGEN.is_file(), f"{ELGEN} is not built"
    return subprocess.run([ELGEN, "--rules", RULES, "--cell", cell_dir, "--out", out, *map(str, args)],
                          capture_output=True, text=True)


def peer(*args):
    return subprocess.run([sys.executable, "-m", "elbrix.peer", *map(str, args)], capture_output=True, text=True,
                          cwd=ROOT, env={"PYTHONPATH": str(ROOT / "python"), "PATH": "/usr/bin:/bin"})
