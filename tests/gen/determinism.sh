#!/usr/bin/env bash
# Two runs give identical problem, .mag, LEF, GDS and SPICE for every cell of the library.
. "$(dirname "$0")/lib.sh"
for cell in elINV_1 elTAPVPWRVGND_1 elCONB_1; do
  for run in a b; do
    "$ELGEN" --rules "$RULES" --cell "$REPO/cells/$cell" --out "$WORK/$run" >/dev/null || fail "$cell run $run failed"
  done
  for view in problem/$cell.json mag/$cell.mag lef/$cell.lef gds/$cell.gds spice/$cell.spice; do
    if cmp -s "$WORK/a/$view" "$WORK/b/$view"; then ok "$view identical"; else fail "$view differs between runs"; fi
  done
done
finish
