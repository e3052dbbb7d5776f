#!/usr/bin/env bash
# The central block from netlist to GDS: platform copy, OpenROAD place and route, the router's
# violation count, Magic stream-out with the cells from views/mag.
#   usage: flow/block.sh            (from the project root)
#   environment: NUM_CORES (2), SEED (42), FLOW_HOME (/opt/orfs/flow), PDK_ROOT (/opt/pdk), PYTHON (python3)
#   in:  structures/central/central.v, views/lef/*.lef, views/mag/*.mag, $FLOW_HOME/platforms/sky130hd
#   out: build/block/central/6_final.{odb,def,gds}, 5_route_drc.rpt, openroad.log, magic.log
set -euo pipefail

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export NUM_CORES=${NUM_CORES:-2}
export SEED=${SEED:-42}
python=${PYTHON:-python3}

block=central
export PLATFORM_DIR=build/platform/elsite
export OUT_DIR=build/block/$block

flow/make_platform.sh "$PLATFORM_DIR"

mkdir -p "$OUT_DIR"
rm -f "$OUT_DIR"/6_final.* "$OUT_DIR"/5_route_drc.rpt   # nothing stale is read as this run's

echo "block: place and route $block (openroad, $NUM_CORES threads, seed $SEED)"
openroad -no_init -exit flow/$block.tcl > "$OUT_DIR/openroad.log" 2>&1 || {
  tail -20 "$OUT_DIR/openroad.log" >&2
  echo "block: openroad failed, see $OUT_DIR/openroad.log" >&2
  exit 1
}
for made in 6_final.odb 6_final.def; do
  [[ -s $OUT_DIR/$made ]] || { echo "block: openroad wrote no $OUT_DIR/$made" >&2; exit 1; }
done

# Zero detailed-route violations, counted in the router's own report.
"$python" flow/route_violations.py "$OUT_DIR/5_route_drc.rpt" --log "$OUT_DIR/openroad.log"

echo "block: stream $block to GDS (magic, cells from views/mag)"
TOP=$block TECH_LEF=$PLATFORM_DIR/lef/sky130_fd_sc_hd.tlef DEF_IN=$OUT_DIR/6_final.def \
  GDS_OUT=$OUT_DIR/6_final.gds MAG_DIR=views/mag \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" flow/def2gds.tcl \
  < /dev/null > "$OUT_DIR/magic.log" 2>&1 || true   # magic's exit code says nothing: judge its output
grep -q "^def2gds: wrote" "$OUT_DIR/magic.log" && [[ -s $OUT_DIR/6_final.gds ]] || {
  grep "def2gds\|rror" "$OUT_DIR/magic.log" >&2 || true
  echo "block: magic wrote no $OUT_DIR/6_final.gds, see $OUT_DIR/magic.log" >&2
  exit 1
}
echo "block: $OUT_DIR/6_final.odb, 6_final.def, 6_final.gds"
