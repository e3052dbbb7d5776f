#!/usr/bin/env bash
# A cell whose rlimit is too small ends unknown, writes no view and fails; its problem is written.
. "$(dirname "$0")/lib.sh"
make_cell elINV_1 "$REPO/cells/elINV_1/elINV_1.cdl" "$CASES/tiny_rlimit.toml"
expect_error "rlimit of 100" "elINV_1: z3 ended unknown .* nothing written" -- --rules "$RULES" --cell "$WORK/cells/elINV_1" --out "$WORK/out"
[[ -f $WORK/out/problem/elINV_1.json ]] && ok "problem written" || fail "no problem written"
views=$(find "$WORK/out" -type f ! -path "*/problem/*")
[[ -z $views ]] && ok "no view written" || fail "wrote $views"
# A cell at its own rlimit solves.
make_cell elCONB_1 "$REPO/cells/elCONB_1/elCONB_1.cdl" "$REPO/cells/elCONB_1/elCONB_1.toml"
"$ELGEN" --rules "$RULES" --cell "$WORK/cells/elCONB_1" --out "$WORK/out" >/dev/null && ok "solves at its own rlimit" || fail "does not solve at its own rlimit"
# The rlimit bounds the whole cell: with exactly the solve's count, nothing is left for the re-proof.
solve=$(sed -n 's/.*"rlimit_count_solve": \([0-9]*\).*/\1/p' "$WORK/out/report/elCONB_1.json")
sed "s/^rlimit = .*/rlimit = $solve/" "$REPO/cells/elCONB_1/elCONB_1.toml" > "$WORK/cells/elCONB_1/elCONB_1.toml"
expect_error "rlimit of the solve alone" "elCONB_1: (the rlimit count $solve is spent before the re-proof|the re-proof ended unknown)" -- --rules "$RULES" --cell "$WORK/cells/elCONB_1" --out "$WORK/short"
finish
