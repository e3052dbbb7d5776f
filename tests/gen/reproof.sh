#!/usr/bin/env bash
# The proven optimum is re-proved: the report says unsat and every level is proved. The widths are
# worked out from the template: a device's gate column g lies in [2, 2w - 3] (its contact columns
# keep half of difftap.3 to the cell's sides), so elINV_1 needs 3 sites; elCONB_1's two gates carry
# different nets and cannot stand one column apart (poly.2), so it needs 4. The access count of 6 is
# the model's own; the CP-SAT peer confirms it in `make check`.
. "$(dirname "$0")/lib.sh"
"$ELGEN" --rules "$RULES" --cell "$REPO/cells/elINV_1" --out "$WORK/out" >/dev/null || fail "elINV_1 failed"
r=$WORK/out/report/elINV_1.json
grep -q '"reproof": "unsat"' "$r" && ok "re-proof unsat" || fail "re-proof: $(grep reproof "$r")"
grep -q '"proved": false' "$r" && fail "a level is not proved" || ok "every level proved"
grep -q '{"name": "width_sites", "sense": "min", "value": 3' "$r" && ok "3 sites" || fail "width: $(grep levels "$r")"
grep -q '{"name": "least_access", "sense": "max", "value": 6' "$r" && ok "6 access points" || fail "access: $(grep levels "$r")"
"$ELGEN" --rules "$RULES" --cell "$REPO/cells/elTAPVPWRVGND_1" --out "$WORK/out" >/dev/null || fail "tap failed"
grep -q '{"name": "width_sites", "sense": "min", "value": 1' "$WORK/out/report/elTAPVPWRVGND_1.json" && ok "tap 1 site" || fail "tap width"
"$ELGEN" --rules "$RULES" --cell "$REPO/cells/elCONB_1" --out "$WORK/out" >/dev/null || fail "elCONB_1 failed"
grep -q '{"name": "width_sites", "sense": "min", "value": 4' "$WORK/out/report/elCONB_1.json" && ok "elCONB_1 4 sites" || fail "elCONB_1 width"
# Infeasible: at most 2 sites for a pair that needs 3, and elCONB_1 in 3 (poly.2 binds).
make_cell elINV_1 "$REPO/cells/elINV_1/elINV_1.cdl" "$CASES/two_sites.toml"
expect_error "pair in 2 sites" "infeasible at up to 2 sites" -- --rules "$RULES" --cell "$WORK/cells/elINV_1" --out "$WORK/none"
make_cell elCONB_1 "$REPO/cells/elCONB_1/elCONB_1.cdl" "$CASES/conb_three_sites.toml"
expect_error "elCONB_1 in 3 sites" "infeasible at up to 3 sites" -- --rules "$RULES" --cell "$WORK/cells/elCONB_1" --out "$WORK/none"
finish
