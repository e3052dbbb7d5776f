#!/usr/bin/env bash
# The rule table, CDL and cell TOML readers: a garbled line fails naming file and line; a missing
# file fails; a rule value just past its kit limit is refused; a template value out of its window too.
. "$(dirname "$0")/lib.sh"

# Rule table: a value just past the kit's limit (li.3 is 0.17; 0.165 is one grid step under).
sed 's/^li_space          = 0.17 /li_space          = 0.165/' "$RULES" > "$WORK/past.toml"
grep -q '^li_space          = 0.165' "$WORK/past.toml" || fail "could not plant li_space = 0.165"
expect_error "li1 spacing just past li.3" "past.toml:[0-9]+: 'li_space' = 0.165 is past the kit's li.3" -- --rules "$WORK/past.toml" --check
# ... and at the limit it is taken.
"$ELGEN" --rules "$RULES" --check >/dev/null && ok "the library's table is taken" || fail "the library's table was refused"
# A cut size other than the kit's.
sed 's/^licon_size        = 0.17 /licon_size        = 0.175/' "$RULES" > "$WORK/cut.toml"
expect_error "licon size other than licon.1" "cut.toml:[0-9]+: 'licon_size' = 0.175 is past the kit's licon.1" -- --rules "$WORK/cut.toml" --check
# A template value one grid step outside the window its rules give (nwell edge above 1.07).
sed 's/^nwell_bottom = 1.06$/nwell_bottom = 1.075/' "$RULES" > "$WORK/nwell.toml"
expect_error "nwell edge just outside its window" "nwell.toml:[0-9]+: 'nwell_bottom' = 1.075" -- --rules "$WORK/nwell.toml" --check
# An access row too near a rail for m1.2 (0.17 is the track the rail blocks).
sed 's/^access_rows = \[0.51,/access_rows = [0.17, 0.51,/' "$RULES" > "$WORK/row.toml"
expect_error "access row under the rail" "row.toml:[0-9]+: access row 0.17 is too near a rail" -- --rules "$WORK/row.toml" --check
# A garbled line and a missing file.
{ head -5 "$RULES"; echo "diff_width = = 0.15"; } > "$WORK/garbled.toml"
expect_error "garbled rule table" "garbled.toml:6:" -- --rules "$WORK/garbled.toml" --check
expect_error "missing rule table" "nothere.toml: cannot be read" -- --rules "$WORK/nothere.toml" --check
# A length off the 5 nm grid.
sed 's/^poly_space        = 0.21 /poly_space        = 0.212/' "$RULES" > "$WORK/grid.toml"
expect_error "length off the 5 nm grid" "grid.toml:[0-9]+: 'poly_space' = 0.212 is not on the 0.005 um grid" -- --rules "$WORK/grid.toml" --check

# [access]: each fault planted on one line, which the error must name.
# plant WHAT FILE SED-EXPRESSION PATTERN: the fault's line is the first one that differs from the table.
plant() {
  local what=$1 file=$WORK/$2 edit=$3 pattern=$4 line
  sed "$edit" "$RULES" > "$file"
  line=$(cmp "$RULES" "$file" 2>/dev/null | sed -n 's/.* line \([0-9]*\)$/\1/p')
  [[ -n $line ]] || { fail "$what: could not plant '$edit'"; return; }
  expect_error "$what" "$2:$line: $pattern" -- --rules "$file" --check
}
plant "pad one grid step short of m1.4 round the mcon" pad.toml 's/met1_pad = \[0.23, 0.29\]/met1_pad = [0.225, 0.29]/' \
  "via 'L1M1_PR_R': met1_pad 0.225 x 0.29 does not enclose an mcon \(0.17\) with m1.4 \(0.03\) on every side"
plant "pad with one size" size.toml 's/met1_pad = \[0.29, 0.23\]/met1_pad = [0.29]/' "via 'L1M1_PR': 'met1_pad' must be \[width, height\]"
plant "pad off the 5 nm grid" padgrid.toml 's/met1_pad = \[0.29, 0.23\]/met1_pad = [0.29, 0.232]/' "'met1_pad' = 0.232 is not on the 0.005 um grid"
plant "via without a name" noname.toml 's/{ name = "L1M1_PR_R", /{ /' "an entry of 'vias' lacks a 'name' string"
plant "via listed twice" twice.toml 's/"L1M1_PR_R"/"L1M1_PR"/' "via 'L1M1_PR' is listed twice"
plant "vias that are no list" vias.toml 's/^vias = \[$/vias = 1\nold_vias = [/' "'vias' must be a list"
plant "stub of no width" stub0.toml 's/^stub_widths = 3 /stub_widths = 0 /' "'stub_widths' must be a whole number from 1 to 100"
plant "stub of a fractional width" stub25.toml 's/^stub_widths = 3 /stub_widths = 2.5 /' "'stub_widths' must be a whole number"
plant "unknown stub direction" dir.toml 's/^stub_directions = \["E", "W", "N", "S"\]/stub_directions = ["E", "W", "NE"]/' \
  "a stub direction must be one of"
plant "stub direction listed twice" dirtwice.toml 's/^stub_directions = \["E", "W", "N", "S"\]/stub_directions = ["E", "W", "E"]/' \
  "stub direction \"E\" is listed twice"
plant "no stub direction" nodir.toml 's/^stub_directions = \["E", "W", "N", "S"\]/stub_directions = []/' "'stub_directions' must be a list"
# The landing must fit the li1 node under the point (0.17 square): one 5 nm step past is refused.
plant "landing one grid step past the li1 node" landing.toml 's/li1_landing = \[0.17, 0.17\] },   # m1.5/li1_landing = [0.175, 0.17] },   # m1.5/' \
  "via 'L1M1_PR': li1_landing 0.175 x 0.17 does not fit the li1 node under the point \(0.17 square, li.1\)"
plant "landing one grid step short of the mcon" small.toml 's/li1_landing = \[0.17, 0.17\] },   # li1/li1_landing = [0.17, 0.165] },   # li1/' \
  "via 'L1M1_PR_R': li1_landing 0.17 x 0.165 does not cover an mcon \(0.17\)"
plant "via without a landing" nolanding.toml 's/, li1_landing = \[0.17, 0.17\] },   # m1.5/ },   # m1.5/' \
  "via 'L1M1_PR': 'li1_landing' must be \[width, height\]"
plant "via with an unknown key" key.toml 's/li1_landing = \[0.17, 0.17\] },   # li1/li1_landng = [0.17, 0.17] },   # li1/' \
  "via 'L1M1_PR_R': unknown key 'li1_landng'"
sed '/^\[access\]$/,/^stub_directions/d' "$RULES" > "$WORK/noaccess.toml"
expect_error "rule table without [access]" "noaccess.toml: table \[access\] is missing" -- --rules "$WORK/noaccess.toml" --check

# The access scorer's definition: written from the library's table, never from a refused one.
"$ELGEN" --rules "$RULES" --access-json "$WORK/access.json" && head -2 "$WORK/access.json" | grep -q '"generated": "by elgen --access-json' \
  && ok "the access definition is written, saying that elgen wrote it" || fail "no access definition from the library's table"
expect_error "access definition from a refused table" "landing.toml:[0-9]+: via 'L1M1_PR': li1_landing" -- \
  --rules "$WORK/landing.toml" --access-json "$WORK/refused.json"
[[ ! -e $WORK/refused.json ]] && ok "a refused table writes no access definition" || fail "a refused table wrote $WORK/refused.json"

# CDL: garbled line, missing file, missing .ENDS, a width under the least the models bin.
make_cell elINV_1 "$CASES/garbled.cdl" "$REPO/cells/elINV_1/elINV_1.toml"
expect_error "garbled CDL line" "elINV_1.cdl:4: cannot read 'RX1'" -- --rules "$RULES" --cell "$WORK/cells/elINV_1" --out "$WORK/out"
make_cell elINV_1 "$CASES/no_ends.cdl" "$REPO/cells/elINV_1/elINV_1.toml"
expect_error "CDL without .ENDS" "elINV_1.cdl:[0-9]+: .SUBCKT elINV_1 has no .ENDS" -- --rules "$RULES" --cell "$WORK/cells/elINV_1" --out "$WORK/out"
make_cell elINV_1 "$CASES/narrow.cdl" "$REPO/cells/elINV_1/elINV_1.toml"
expect_error "device under 0.42 um" "elINV_1.cdl:3: MN: w below the template's least width" -- --rules "$RULES" --cell "$WORK/cells/elINV_1" --out "$WORK/out"
rm -f "$WORK/cells/elINV_1/elINV_1.cdl"
expect_error "missing CDL" "elINV_1.cdl: cannot be read" -- --rules "$RULES" --cell "$WORK/cells/elINV_1" --out "$WORK/out"

# Cell TOML: garbled line, missing file, rlimit that is no count or too large.
make_cell elINV_1 "$REPO/cells/elINV_1/elINV_1.cdl" "$CASES/garbled_cell.toml"
expect_error "garbled cell TOML" "elINV_1.toml:2:" -- --rules "$RULES" --cell "$WORK/cells/elINV_1" --out "$WORK/out"
make_cell elINV_1 "$REPO/cells/elINV_1/elINV_1.cdl" "$CASES/bad_rlimit.toml"
expect_error "rlimit that is no count" "elINV_1.toml:[0-9]+: 'rlimit' must be a positive whole number" -- --rules "$RULES" --cell "$WORK/cells/elINV_1" --out "$WORK/out"
# one past z3's 32-bit count: refused, never wrapped
make_cell elINV_1 "$REPO/cells/elINV_1/elINV_1.cdl" "$CASES/huge_rlimit.toml"
expect_error "rlimit one past 2^32-1" "elINV_1.toml:[0-9]+: 'rlimit' is past z3's largest count, 4294967295" -- --rules "$RULES" --cell "$WORK/cells/elINV_1" --out "$WORK/out"
rm -f "$WORK/cells/elINV_1/elINV_1.toml"
expect_error "missing cell TOML" "elINV_1.toml: cannot be read" -- --rules "$RULES" --cell "$WORK/cells/elINV_1" --out "$WORK/out"
[[ ! -e $WORK/out ]] && ok "no failed run wrote anything" || fail "a failed run wrote $(ls -R "$WORK/out")"
finish
