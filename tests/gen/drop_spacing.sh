#!/usr/bin/env bash
# The dropped-spacing fault (tests/faults/drop_spacing.patch) binds on elCONB_1: with poly.2 between
# lines one column apart left out of the z3 encoding, its optimum narrows from 4 sites to 3.
. "$(dirname "$0")/lib.sh"
[[ -n ${Z3_PREFIX:-} ]] || { fail "Z3_PREFIX is not set"; finish; }
cp -r "$REPO/src" "$WORK/src"
(cd "$WORK" && patch -s -p1 < "$REPO/tests/faults/drop_spacing.patch") && ok "patch applies" || fail "patch does not apply"
cmake -S "$WORK/src" -B "$WORK/build" -DZ3_PREFIX="$Z3_PREFIX" -Wno-dev >/dev/null && cmake --build "$WORK/build" -j "$(nproc)" >/dev/null 2>&1 ||
  { fail "patched elgen does not build"; finish; }
"$WORK/build/elgen" --rules "$RULES" --cell "$REPO/cells/elCONB_1" --out "$WORK/patched" >/dev/null || fail "patched elgen fails on elCONB_1"
"$ELGEN" --rules "$RULES" --cell "$REPO/cells/elCONB_1" --out "$WORK/clean" >/dev/null || fail "elgen fails on elCONB_1"
grep -q '{"name": "width_sites", "sense": "min", "value": 4' "$WORK/clean/report/elCONB_1.json" && ok "4 sites with the rule" || fail "clean width: $(grep levels "$WORK/clean/report/elCONB_1.json")"
grep -q '{"name": "width_sites", "sense": "min", "value": 3' "$WORK/patched/report/elCONB_1.json" && ok "3 sites without it" || fail "patched width: $(grep levels "$WORK/patched/report/elCONB_1.json")"
finish
