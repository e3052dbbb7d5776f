#!/usr/bin/env bash
# Delay and output slew of one cell arc at one input slew and load, read by OpenSTA from the
# committed Liberty of each corner (table interpolation, as a block's timing would see it).
#   usage: tools/point_delay.sh CELL IN OUT SLEW_NS LOAD_PF     (from the project's root)
set -euo pipefail
cell=$1 in=$2 out=$3 slew=$4 load=$5
work=$(mktemp -d); trap 'rm -rf "$work"' EXIT
printf 'module one (%s, %s);\n  input %s; output %s;\n  %s u (.%s(%s), .%s(%s));\nendmodule\n' \
  "$in" "$out" "$in" "$out" "$cell" "$in" "$in" "$out" "$out" > "$work/one.v"
for lib in views/lib/elbrix__*.lib; do
  corner=$(basename "$lib" .lib); corner=${corner#elbrix__}
  cat > "$work/p.tcl" <<EOT
read_liberty $PWD/$lib
read_verilog $work/one.v
link_design one
set_input_transition $slew [get_ports $in]
set_load $load [get_ports $out]
report_dcalc -from u/$in -to u/$out -digits 4
exit
EOT
  sta -no_init -no_splash "$work/p.tcl" > "$work/out.txt" 2>&1
  awk -v c="$corner" '/ -> /{arc=$0} /^Delay = /{d=$3} /^Slew = /{printf "%s  %-12s delay %.1f ps  slew %.1f ps\n", c, arc, d*1000, $3*1000}' "$work/out.txt"
  grep -q "^Delay = " "$work/out.txt" || { echo "point_delay: no delay for $cell at $corner" >&2; cat "$work/out.txt" >&2; exit 1; }
done
