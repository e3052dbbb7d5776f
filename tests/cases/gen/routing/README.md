# Routing calls and connectivity cuts

Each case is a cell for elgen, with a fixed assignment where it needs one (format in the grid
problem's note, `src/problem-format.md`). elgen and the peer both decide each case;
`tests/peer/test_routing_cases.py` holds them to what is worked out here. The geometry is the
template's: gate and contact columns k at half-column m = 2k + 1, li1 nodes of different nets at
least three half-columns apart on one access row, a licon at column k with its li1 node on the row
at 0.85 um at m = 2k + 1, licons at least three columns apart (licon.2, npc.2), poly one column apart
on one net (poly.2). An n contact sits on the row at 0.51 um and needs a wide or a tall cover
(li.5). Two wide covers four half-columns apart come within 0.13 um (li.3), and a tall cover comes
within 0.09 um of the row at 0.85 um, so it keeps every li1 node of another net there at least
three half-columns away.

| case | what | both solvers | what elgen's cuts show |
|---|---|---|---|
| `inv_place.toml` on elINV_1 | a net whose first solution has two components | routed | a cut on Y with its n contact inside and its p contact outside |
| `tstNPAIR_1/apart.toml` | a net that needs two rounds of cuts | routed | two rounds or more |
| `tstNFING_1` | a net whose only connection is a touching pair (DR34) | 4 sites, least and sum access 15 | no licon at either gate's own column |
| `tstPASS2_1/apart.toml` | an unroutable placement proved unsat through cuts | unroutable | at least one round before unsat |
| `garbled/*.toml` on elINV_1 | garbled fixed assignments | refused by both readers | |

## inv_place: two components at first

MN and MP stand at gate column 2 of a 3-site elINV_1, MN flipped, so Y's contacts are the n contact
at half-column 3 (li1:0:3) and the p contact at half-column 7 (li1:4:7), four access rows and four
half-columns apart. Without constraint 8 nothing joins them, so the first solution of a solver that
sets no node it does not need holds Y in two pieces, and the first round's cut on Y has one contact
inside and the other outside.

## tstNPAIR_1: two rounds

Two nfets in diffusions of their own, at gate columns 2 and 7 of 5 sites, share their drain net Y:
the contacts stand at half-columns 7 and 13 on the row at 0.51 um. Any path between them takes at
least six arcs (through the nodes 8 to 12 along the row; a way up and over is longer), and a round's
cuts only ask that some arc leave each piece. A solver that adds what the cuts ask therefore needs a
second round, and elgen takes two or more.

## tstNFING_1: a touching pair (DR34)

Two fingers of one nfet share their drain contact Y: gate columns 2 and 4, so 2w - 3 >= 4 and the
least width is 4 sites. The contacts stand at half-columns 3 (VGND), 7 (Y) and 11 (VGND). A licon at
either gate's own column (half-column 5 or 9) needs both contacts beside it wide, but the two are
four half-columns apart on different nets. So A's licon stands at column 1, 3 or 5, and each gate
poly node reaches it only through poly nodes one column apart, which are touching pairs and not
edges. A connectivity cut over edges alone would make the cell infeasible at 4 sites. The access
counts (15 and 15) are the model's own and are not worked out here; the two solvers must agree on
them.

## tstPASS2_1: unroutable, proved through cuts

MN0A at gate column 2, MQ0 at 5 and MN0B (flipped) at 7, at 5 sites. The n contacts are A0 at
half-column 3, M at 7, M at 13 and A0 at 17; MQ0's gate is S at column 5.

- Column 6 touches column 5 (S) and column 7 (G0), so no poly stands there. G0's poly falls into a
  left group (columns 1 to 3) and a right group (7 and 8). Poly reaches li1 only through a licon,
  so each group needs a licon of its own, and S, a pin, needs one in columns 4 or 5.
- The left licon cannot stand at column 3 (one or two columns from S's). At column 2 (half-column
  5) it needs both A0 at 3 and M at 7 wide, which is forbidden. So it stands at column 1, which
  needs A0 at 3 wide, and then M at 7 is tall.
- M at 7 tall keeps S's licon from column 4 (half-column 9), so S's licon is at column 5, and the
  right licon must keep three columns from it: column 8 (half-column 17). That needs A0 at 17 wide,
  so M at 13 is tall, and a tall cover at 13 keeps S's licon node at half-column 11 out. No layout
  is left.

Without constraint 8 the right group needs no licon (its two poly nodes touch), so the problem
without connectivity has solutions, and the proof takes cuts.

## garbled

Each file breaks one rule of the fixed-assignment format: a TOML line cut off (`truncated`), a device
that the cell does not have (`unknown_device`), a gate column that is none of the device's places
(`column`), a rail node under another net (`fixed_node`), edges with no `[routing.nets]`
(`edges_alone`) and a `[routing]` table with nothing in it (`empty_routing`).
