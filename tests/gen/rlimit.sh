#!/usr/bin/env bash
# A cell whose rlimit is too small ends unknown, writes nothing and fails.
. "$(dirname "$0")/lib.sh"
make_cell elINV_1 "$REPO/cells/elINV_1/elINV_1.cdl" "$CASES/tiny_rlimit.toml"
expect_error "rlimit of 100" "elINV_1: z3 ended unknown .* nothing written" -- --rules "$RULES" --cell "$WORK/cells/elINV_1" --out "$WORK/out"
[[ ! -e $WORK/out ]] && ok "nothing written" || fail "wrote $(ls -R "$WORK/out")"
# The same cell at the library's rlimit solves.
cp "$REPO/cells/elINV_1/elINV_1.toml" "$WORK/cells/elINV_1/elINV_1.toml"
"$ELGEN" --rules "$RULES" --cell "$WORK/cells/elINV_1" --out "$WORK/out" >/dev/null && ok "solves at its own rlimit" || fail "does not solve at its own rlimit"
finish
