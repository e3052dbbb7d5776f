#!/usr/bin/env bash
# Copies the kit's sky130hd platform into build/platform/elsite at run time and adds the
# Elbrix site (views/lef/elsite.lef) to its technology LEF. Nothing of the platform is committed.
#   usage: flow/make_platform.sh [OUT_DIR]      (default build/platform/elsite, run from the project root)
set -euo pipefail

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
source_dir=$FLOW_HOME/platforms/sky130hd
out_dir=${1:-build/platform/elsite}
site_lef=views/lef/elsite.lef
tech_lef=$out_dir/lef/sky130_fd_sc_hd.tlef

[[ -f $source_dir/lef/sky130_fd_sc_hd.tlef ]] || { echo "make_platform: no sky130hd platform under $FLOW_HOME" >&2; exit 1; }
[[ -f $site_lef ]] || { echo "make_platform: $site_lef missing (run from the project root)" >&2; exit 1; }

rm -rf "$out_dir"
mkdir -p "$(dirname "$out_dir")"
cp -r "$source_dir" "$out_dir"

# The SITE block alone, from 'SITE elsite' to 'END elsite'.
site_block=$(sed -n '/^[[:space:]]*SITE[[:space:]]\+elsite\b/,/^[[:space:]]*END[[:space:]]\+elsite\b/p' "$site_lef")
[[ -n $site_block ]] || { echo "make_platform: no SITE elsite in $site_lef" >&2; exit 1; }

# LEF wants sites before the layers: insert it right after the kit's last SITE block.
python3 - "$tech_lef" "$site_block" <<'PY'
import re, sys
path, block = sys.argv[1], sys.argv[2]
text = open(path).read()
if re.search(r"^\s*SITE\s+elsite\b", text, re.M):
    sys.exit(0)
ends = list(re.finditer(r"^\s*END\s+unithd\w*\s*$", text, re.M))
if not ends:
    sys.exit(f"make_platform: no unithd SITE in {path}")
cut = ends[-1].end()
text = text[:cut] + "\n\n# Elbrix site, from views/lef/elsite.lef\n" + block.strip() + "\n" + text[cut:]
open(path, "w").write(text)
PY
echo "make_platform: $out_dir (SITE elsite added to $tech_lef)"
