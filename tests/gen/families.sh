#!/usr/bin/env bash
# Each constraint family of the grid model rests on a spacing or enclosure of the rule table. A table
# one 5 nm step past the value a family can express is refused with that family's reason; the
# library's table, which sits at several of these limits, is taken.
. "$(dirname "$0")/lib.sh"
past() { # name sed-expression pattern
  local name=$1 expr=$2 pattern=$3
  sed "$expr" "$RULES" > "$WORK/$name.toml"
  cmp -s "$RULES" "$WORK/$name.toml" && { fail "$name: could not plant $expr"; return; }
  expect_error "$name" "$pattern" -- --rules "$WORK/$name.toml" --cell "$REPO/cells/elINV_1" --problem "$WORK/$name.json"
}
"$ELGEN" --rules "$RULES" --cell "$REPO/cells/elINV_1" --problem "$WORK/library.json" && ok "the library's table is taken" || fail "the library's table was refused"
past li1_rows 's/^li_space          = 0.17 /li_space          = 0.175/' "access rows closer than li.3"
past poly_contact_li1 's/^li_enc_licon_end  = 0.08 /li_enc_licon_end  = 0.085/' "poly contact's li1 must start on an access row"
past poly_pad 's/^licon_enc_poly    = 0.05 /licon_enc_poly    = 0.095/' "poly pad must keep poly.2"
past via_pads 's/^met1_enc_mcon_end = 0.06 /met1_enc_mcon_end = 0.08 /' "via pads on adjacent tracks must keep m1.2"
# A wider wire needs a rise that reaches half of it past its rows (rise_end), so both move.
past via_wire 's/^met1_width        = 0.14 /met1_width        = 0.18 /; s/^rise_end = 0.07 /rise_end = 0.09 /' "via pad must keep m1.2 to a wire on the next row"
past contact_licon 's/^licon_enc_diff_end = 0.06 /licon_enc_diff_end = 0.065/' "licon on the outer access row must fit the narrowest device"
finish
