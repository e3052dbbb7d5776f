# Grid problems for the CP-SAT peer

These problems were written for the tests in the format of *The grid problem* and are small enough
to solve on paper. Each one exercises a few constraints, and its optimum is derived below. The tests
in `tests/peer` expect exactly these values. The `x` and `y` fields are informative only.

| problem | width_sites | least_access | sum_access | exercised |
|---|---|---|---|---|
| `hand` | 2 | 1 | 2 | touch pair, edge, clause, two places, flip, level order |
| `split` | 2 | 1 | 1 | connectivity through an edge |
| `touch` | 1 | 2 | 2 | connectivity through touching pairs |
| `rows` | 3 | 0 | 0 | forbidden gate distances, rows kept apart, no inputs |
| `access` | 1 | 1 | 2 | `met1` condition and a single pad list |
| `pads` | 1 | 1 | 2 | two pad lists, one or two stub lists |
| `infeasible` | none | | | solve exits 3 |
| `garbled` | | | | truncated JSON, refused |

The cut files and the malformed fixed assignments are written by the tests themselves.

## hand

Nets are A (1), B (2), Y (3) and VGND (4), and the inputs are A and B. The single device MN has
gate A, source VGND and drain Y.

- Place 0 requires flag `c0_extension`, whose `min_sites` is 3. Place 1 has `min_sites` 2. Both
  places need at least 2 sites, so w = 1 is impossible.
- In place 1 without flip, `diff_c1_left` would carry VGND while it touches `li_y`, which is fixed
  to Y. The touching pair forbids that, so the flip must be set. Then `diff_c1_left` carries Y and
  is joined to `li_y` by the pair, and `diff_c1_right` carries VGND and reaches `rail_vgnd` through
  edge `c1_right_rail`. Every used node has `min_sites` of at most 2, so w = 2.
- At w = 2, `li_a` (3 sites) is unused, so A has one access point (on `poly_c1`).
- The clause says that `b_strap` being on needs flag `b_extension` (3 sites), so the strap is off at
  w = 2. `li_b2` then cannot carry B, because it would be cut off from `li_b`. B keeps only the
  point on `li_b`, whose pad list holds only that edge, which is off.
- `met1_a` has no arc and every net already has a used node, so it stays unused and passes every
  `met1` condition.

This gives least = min(1, 1) = 1 and sum = 2. At w = 3 the counts would rise to 2 and 2, which
shows that width is settled first.

## split

Both nodes of A are fixed, and the only arc between them is edge `a_strap` of 2 sites. Without
constraint 7 the width would be 1. With it the strap must be on, so w = 2. The point on
`li_a_right` lists the strap in its only pad list and is lost, which leaves 1 point.

## touch

`li_a` is fixed to A. `li_joined` touches it and `li_chained` touches `li_joined`, so both can
carry A and hold an access point. `li_isolated` has no arc and cannot carry A. Every node has
1 site, so w = 1 with 2 points.

## rows

MN1 and MN2 are in the n row and each can go to gate column 0, 1 or 2 with `min_sites` 1, 2 or 3.
The n row forbids distances 0 and 1, so the two gates take columns 0 and 2, and w = 3. MP1 is
alone in the p row and takes column 0. If the n row's distances were applied across rows, MP1
would find no column and the problem would be infeasible. Every device has its own nodes and nets,
so connectivity plays no part. There are no inputs, so both access levels are 0.

## access

A is fixed on `li_a` and `li_a2`, which only edge `a_strap` joins, so the strap is on. B is fixed on
`li_b` and `met1_b`, joined by a touching pair.

| point | net | node | met1 | pads | counted | reason |
|---|---|---|---|---|---|---|
| 0 | A | `li_a` | `met1_b` | | no | met1 carries B |
| 1 | A | `li_a` | `met1_spare` | [`a_strap`] | no | the strap is on |
| 2 | B | `li_b` | `met1_b` | | no | met1 is used, even by the point's own net |
| 3 | A | `li_a2` | `met1_spare2` | | yes | met1 is unused |
| 4 | B | `li_b` | `met1_spare` | | yes | met1 is unused |

A has 1 point and B has 1, so least = 1 and sum = 2.
Every point has a single stub list with no edge.

## pads

A is fixed on `li_a` and `li_a2`, which only `a_strap` joins, so the strap is on. `a_spur` may join
`li_a3` to A but need not. B is fixed on `li_b` and `li_b2`, which `b_strap` and `b_bypass` both
join, so at least one of the two is on. `met1_spare` has no arc and stays unused.

| point | net | pads | stubs | counted when |
|---|---|---|---|---|
| 0 | A | [`a_strap`], [`a_spur`] | [`a_spur`] | `a_spur` is off |
| 1 | A | [`a_strap`], [`a_spur`] | [`a_strap`] | never: its only stub list is blocked |
| 2 | B | [`b_strap`], [`b_bypass`] | [`b_strap`] | `b_strap` is off, so `b_bypass` is on |
| 3 | B | [`b_bypass`] | [`b_bypass`], [`b_strap`] | `b_bypass` is off, so `b_strap` is on |

A keeps point 0 with `a_spur` off. Points 2 and 3 need opposite edges, so B has exactly one of them.
This gives least = 1 and sum = 2. An encoding that asked for every pad list to be clear would give
least 0 and sum 1. One that took a clean pad or a clean stub, or ignored the stubs, would give
least 2 and sum 4.

## infeasible

A is fixed on two nodes, which only an edge of 3 sites can join, while `max_sites` is 2. The edge
cannot be on and the net cannot be connected, so the problem is infeasible.

## Fixed assignments

The files in `fixed/` fix variables of `hand` for `python -m elbrix.peer route`. Two fix the
placement alone and two fix every variable.

| file | fixes | result | least / sum access |
|---|---|---|---|
| `routed.toml` | w = 2, MN at column 1, flipped | routed | 1 / 2 |
| `unroutable.toml` | w = 3, MN at column 0, not flipped | unroutable | |
| `accepted.toml` | the layout of `hand` at w = 2 below | accepted | |
| `refused.toml` | the same layout without `c1_right_rail` | refused | |

- `routed.toml` is the placement of the optimum derived above. As there, `li_a` needs 3 sites and
  `b_strap` needs a flag of 3 sites, so both are out. `met1_a` has no arc and `li_b2` only the
  strap, so both stay unused. A keeps its point on `poly_c1` and B its point on `li_b`, so every
  layout of this placement has 1 point on each input.
- In `unroutable.toml`, `poly_c0` carries A as the gate. It has no edge and no touching pair, so A
  can use no other node. Both points of A are on other nodes (`poly_c1` and `li_a`), so A has no
  access point and constraint 7 fails. The clause of place 0 is met at w = 3, the diffusions take
  VGND through `c0_left_rail` and Y through the pair with `li_y`, and without constraint 8 a layout
  exists that puts A on `li_a` apart from the gate. A lazy solve must therefore take cuts before
  it finds the placement unroutable.
- `accepted.toml` lists A on `poly_c1`, B on `li_b`, Y on `diff_c1_left` and `li_y`, and VGND on
  `diff_c1_right` and `rail_vgnd`, with `c1_right_rail` on and no flag. Every used node needs at
  most 2 sites, the edge joins two VGND nodes, the only used touching pair (`diff_c1_left`, `li_y`)
  carries Y on both nodes, and the clause holds because `b_strap` is off. MN flipped puts Y on the
  left and VGND on the right of place 1. A has its point on `poly_c1` and B its point on `li_b`,
  both with `met1_a` unused, and each net is connected.
- `refused.toml` turns `c1_right_rail` off, which leaves VGND in two pieces (`diff_c1_right` and
  the rail). Every other constraint still holds, so only constraint 8 refuses it, and a lazy solve
  refuses it after one cut round.

## Reports

`report/hand.json` is an elgen report that agrees with the peer. The other reports change one
thing each: `hand_z3_higher` raises sum_access to 3, `hand_z3_lower` lowers least_access to 0,
`hand_unproven` leaves sum_access unproven and `hand_names` renames least_access. The
compare tests expect each of them to fail.
