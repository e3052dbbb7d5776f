#!/usr/bin/env python3
"""signoff post script of mux2b_boost: figures from the wave file the deck wrote in $SIGNOFF_DIR."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from elbrix.bench.__main__ import main  # noqa: E402
from elbrix.bench.histories import WAVE_FILE  # noqa: E402

run_dir = os.environ.get("SIGNOFF_DIR")
vdd = os.environ.get("SIGNOFF_VDD")
if not run_dir or not vdd:
    print("mux2b_boost: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
    sys.exit(1)
sys.exit(main(["figures", vdd, str(Path(run_dir) / WAVE_FILE)]))
