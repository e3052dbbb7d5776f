"""python -m elbrix.bench deck            print the mux2b_boost deck (benches/mux2b_boost.sp)
python -m elbrix.bench figures VDD FILE   print the figures of a wave file of that deck"""

from __future__ import annotations

import sys
from pathlib import Path

from .boost import WaveError, figures, read_waves
from .histories import MUX2B, default_history, mux2b_deck


def main(argv: list[str]) -> int:
    if argv[:1] == ["deck"] and len(argv) == 1:
        sys.stdout.write(mux2b_deck())
        return 0
    if argv[:1] == ["figures"] and len(argv) == 3:
        try:
            vdd = float(argv[1])
            waves = read_waves(Path(argv[2]), MUX2B.probes())
            result = figures(MUX2B, default_history(MUX2B), waves, vdd)
        except (ValueError, WaveError) as err:
            print(f"mux2b_boost: {err}", file=sys.stderr)
            return 1
        print("\n".join(result.lines()))
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
