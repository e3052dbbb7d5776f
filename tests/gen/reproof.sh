#!/usr/bin/env bash
# The proven optimum is re-proved: the report says unsat, every level is proved, and the levels are
# the ones worked out from the template: elINV_1 cannot fit in 2 sites (a pair's diffusion spans
# 0.71 um between two contact columns and keeps 0.135 um to each side: 0.98 > 0.92), and at 3 sites
# the input gets 2 tracks x 2 access rows (the output strip takes the third track; the rows at 0.51
# and 1.53 lie beside the contact rows).
. "$(dirname "$0")/lib.sh"
"$ELGEN" --rules "$RULES" --cell "$REPO/cells/elINV_1" --out "$WORK/out" >/dev/null || fail "elINV_1 failed"
r=$WORK/out/report/elINV_1.json
grep -q '"reproof": "unsat"' "$r" && ok "re-proof unsat" || fail "re-proof: $(grep reproof "$r")"
grep -q '"proved": false' "$r" && fail "a level is not proved" || ok "every level proved"
grep -q '{"name": "width_sites", "sense": "min", "value": 3' "$r" && ok "3 sites" || fail "width: $(grep levels "$r")"
grep -q '{"name": "least_access", "sense": "max", "value": 4' "$r" && ok "4 access points" || fail "access: $(grep levels "$r")"
"$ELGEN" --rules "$RULES" --cell "$REPO/cells/elTAPVPWRVGND_1" --out "$WORK/out" >/dev/null || fail "tap failed"
grep -q '{"name": "width_sites", "sense": "min", "value": 1' "$WORK/out/report/elTAPVPWRVGND_1.json" && ok "tap 1 site" || fail "tap width"
# An infeasible cell: at most 2 sites for a pair that needs 3.
make_cell elINV_1 "$REPO/cells/elINV_1/elINV_1.cdl" "$CASES/two_sites.toml"
expect_error "pair in 2 sites" "infeasible at up to 2 sites" -- --rules "$RULES" --cell "$WORK/cells/elINV_1" --out "$WORK/none"
finish
