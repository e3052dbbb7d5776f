# Placement-first search and clusters

These cases hold the placement-first search of `src/problem-format.md` (master, density bound, routing
calls, placement cuts) and constraint 9 (clusters) to results worked out from the template.
`tests/peer/test_master_cases.py` runs elgen and the peer on each of them. The geometry is that of
`../routing/README.md` and `../problems/README.md`. We use these facts of it:

- A gate column g of a cell of w sites lies in [2, 2w - 3], and its contacts stand at half-columns
  2g - 1 and 2g + 3. Two devices of one row stand two columns apart when they share a contact and at
  least five apart otherwise. Distances 3 and 4 are forbidden, so a diffusion holds two devices at
  most (a third would stand four columns from the first).
- An n and a p gate in one column share its poly node, and poly nodes one column apart touch, so
  gates in one column or one column apart carry one net.
- Poly reaches li1 only through a licon at its own column k, landing on the row at 0.85 um at
  half-column 2k + 1. Licons stand at least three columns apart, in columns 1 to 2w - 2.
- A tall contact cover keeps li1 of every other net on the row at 0.85 um at least three
  half-columns away. An n contact's cover is wide or tall, and the two contacts of one device cannot
  both be wide unless they carry one net (the node between them would join them). So no licon
  stands at the gate column of an nfet whose contacts differ, because a tall cover on either contact
  keeps its node out.

The peer runs with `--connectivity cuts` in every case, its default in the placement-first search.
Its routing calls then hand connectivity cuts to its master, as elgen's do, and the master stops
proposing what they refute. With the flow the
master learns nothing from a routing call and proposes every flip of every placement. On tstNEXTW_1
it made 33 master calls in 10 minutes (`compare --max-deterministic-time 100`), against 3 calls in
23 s with cuts.

| case | cell | worked out | both solvers |
|---|---|---|---|
| next_width | tstNEXTW_1 | no placement routes at 5 sites, the master proposes some | 6 sites, width bound 5 |
| later_access | tstLATER_1 | 3 sites | 3 sites, least and sum access 4 and 10 (not worked out) |
| bound_skips | tstNEXTW_1, `apart.toml` | a listed miss, see below | |
| cluster_order | tstORDER_1 | 5 sites crossed, 4 sites free | 5 and 4 sites |
| cluster_flip | tstFLIP_1 | `unflipped.toml` unroutable, `flipped.toml` routes, optimum 5 sites with one cluster reversed | as worked out |
| garbled | `garbled/` | refused | refused |

## next_width: tstNEXTW_1

MN0 (D0, G, S0) and MN1 (D1, G, S1) share no diffusion net, so they stand at least five columns
apart: gates at 2 and 7, and 2w - 3 >= 7 gives 5 sites at least. At 5 sites the nfets stand exactly
at 2 and 7. MP0's gate S cannot share a column with G or stand one column from it, so MP0 is at 4 or
5. Take it at 5 (4 is the mirror image).

- Column 6 touches S at 5 and G at 7, so it holds no poly. G's poly falls into a left group within
  columns 1 to 3 and a right group within 7 and 8, and each group needs a licon of its own. S is a
  pin, so it needs a licon in column 4 or 5 (column 3 touches G).
- G's licons cannot stand at 2 or 7 (contacts of different nets). A left licon at 3 stands one or two
  columns from S's. So the left licon is at 1 and the right one at 8.
- The licon at 1 lands over MN0's left contact (half-column 3), which must then be wide, so MN0's
  right contact (half-column 7) is tall. That keeps S's licon node off half-column 9, so S's licon
  is at 5 (half-column 11).
- The licon at 8 lands over MN1's right contact (half-column 17), so MN1's left contact (half-column
  13) is tall and keeps half-column 11 out. No layout is left.

Flips only swap the nets of a device's two contacts, which the argument does not use. The master
still proposes these placements: without constraint 8 each group of G has two touching poly nodes
and needs no licon, and the density bound is met (see bound_skips). At 6 sites MP0 can stand right
of both nfets (elgen's layout: MN0 at 2 flipped, MN1 at 7, MP0 at 9), G's poly runs from 2 to 7 in
one piece, and both solvers route it. That routing is not worked out here.

elgen's trace shows two master calls at 5 sites, each ending in a placement cut (unroutable), then
a routed call at 6 sites. Both reports give `width_bound` 5 against a width of 6.

## later_access: tstLATER_1

MN and MP both connect B to Y under gate A, with inputs A and B. Both gates are on A, so they can
share a column, and 3 sites is the least width with a place. The access counts (least 4, sum 10) are
not worked out here, and the two solvers must agree on them.

Once a placement routes, every routing call of the search asks for an access above the best found.
A master call after the first routed one that routes has therefore found more. In elgen's trace
master call 1 (MN at 3 flipped, MP at 3) routes ten times, rising each time, and master call 4 (MN at
3, MP at 3) routes twice more. Which placement the master proposes first is z3's choice under fixed
seeds, so a change to elgen's encoding can reorder the calls. The test then fails while the levels
still agree.

## bound_skips: a listed miss

The case asks for a placement that every placement rule admits and that does not route, which the
master never proposes because the density bound excludes it. We found none with six devices or
fewer, and `test_bound_skips` is marked `xfail(strict=True)`. It uses `tstNEXTW_1/apart.toml`
(MN0 at 2, MN1 at 7, MP0 at 5, at 5 sites), which elgen and the peer find unroutable, as worked out
above. The master proposes it as master call 1, so the test fails on its last assertion.

The bound asks, at each vertical line, for one arc across that carries each net with used nodes on
both sides. Every line inside the cell lies under a met1 wire on each of the five access rows, and
li1 on the row at 1.19 um holds no terminal. Nothing asks a piece there to join the rest of its net,
so a wire can end on vias wherever li1 is free. That gives six arcs open to any net. More are open
to the nets of the terminals beside the line: the n contact row and the 0.85 um row for one n
contact net (the other contact's cover wide), the same on the p side, and poly for the gate net.

A line that cuts an n and a p diffusion cuts them under one gate column, since gates one column
apart carry one net. Those two devices give one gate and four contacts, and the other four devices
lie wholly on one side. Of these 17 terminals a crossing net takes two, so at most eight nets cross.
Eight crossing nets leave at most one terminal aside, so an n contact net and a p contact net cross
and ride the rows beside their contacts. Seven leave three aside, so at least one does. Either way
at most six nets need the six open arcs, even with poly closed by a neighbour's gate. A line that
cuts one diffusion or none has more rows open, and we did not count it out. Nor have we ruled out a
narrow cell that must land the vias of many nets on few tracks, or searched every cell of six
devices. A cell with a seventh device would need clusters.

## cluster_order: tstORDER_1

`tstORDER_1.toml` crosses the NAND2's order, n = [MNA, MNB] and p = [MPB, MPA], and `free.toml` has
no cluster.

- Free: the two nfets need gates two columns apart at least, so 2w - 3 >= 4 and 4 sites is the
  least width. Both solvers route it there, n and p gates sharing columns (elgen: B at 3, A at 5).
- Crossed: read left to right (or both rows right to left), A stands left of B in the n row and
  right of B in the p row. At 4 sites every gate column lies in 2 to 5, so each pair stands two
  apart at columns a, a + 2 and c, c + 2 with a and c in {2, 3}. If a = c, A and B share a column,
  and if they differ by one, A's n gate stands one column from B's p gate. Both are forbidden, so the
  crossed cell needs 5 sites. Both solvers route it there (elgen: p gates A at 2 and B at 4, n gates
  B at 5 and A at 7, the two B gates one column apart).

The crossed report lists `cluster pull: n MNA MNB; p MPB MPA` under `fixed_beforehand`, and the free
one lists nothing.

## cluster_flip: tstFLIP_1 (DR35)

The gates of a NAND2 in two clusters: pulldown n = [MNA, MNB] (MNA D-A-S, MNB S-B-VGND) and pullup
p = [MPA, MPB] (every p diffusion on VPWR). At 6 sites, `unflipped.toml` places MPA at 2 and MPB at
4 (A, B), MNA at 7 and MNB at 9 (A, B). `flipped.toml` is the same with the pulldown mirrored in its
columns: MNB at 7 and MNA at 9, each flip the other way.

- Unflipped: column 3 touches A at 2 and B at 4, and column 8 touches A at 7 and B at 9, so neither
  holds poly. Columns 5 and 6 touch each other, B at 4 and A at 7, so at most one is used. Each net
  has two poly pieces that must join through li1, so each piece needs a licon. MNA and MNB have
  contacts of different nets, so no licon stands at 7 or 9. A's right piece (6, 7) takes its licon
  at 6, which leaves B's middle piece as poly 4 alone, with its licon at 4, two columns from 6. It
  does not route. Without constraint 8, A's right piece has two touching nodes and needs no licon,
  so the proof takes connectivity cuts.
- Flipped: B's poly runs from 4 through 7 in one piece, and A's pieces are at 1 and 2 and at 9 and
  10. Licons at 1, 4 and 10 (or 2, 5 and 10) stand three columns apart. Both solvers route it, and
  the rest of that routing is not worked out here.
- Cuts across placements: every connectivity cut holds whatever the placement. The flipped placement
  still routes when its routing call starts from the cuts of the unflipped one, in elgen (358 cuts)
  and in the peer (its own 16).
- Full solve: the pairs never interleave, so the first stands at 2 and 4 at the least and the second
  at 5 and 7, which gives 2w - 3 >= 7 and 5 sites. At 5 sites that is the only arrangement (either
  pair first), and the inner gates (4 and 5) are one column apart. They carry one net, so exactly
  one cluster reads right to left, as in the flipped placement. Both solvers route at 5 (elgen: MPB
  at 2, MPA at 4, MNA at 5, MNB at 7).

The template is the same after a mirror, so a solve may return the mirror image of a layout, in
which every cluster reads the other way. The test therefore checks that one cluster reads right to
left, not which one.

## garbled

elgen refuses each cell TOML of `garbled/` with exit 1 and a message naming the file. Each is tried
as tstFLIP_1.toml beside tstFLIP_1.cdl, except `unclustered.toml`, tried with `tstSEVEN_1.cdl`.

| file | fault |
|---|---|
| `unknown_device.toml` | a cluster names MNX, which the CDL does not have |
| `wrong_row.toml` | MPB listed under `n` |
| `two_clusters.toml` | MPA in two clusters |
| `empty_cluster.toml` | a cluster with `p = []` and no `n` |
| `unknown_key.toml` | a `flipped` key in a cluster |
| `named_twice.toml` | two clusters named `pair` |
| `unclustered.toml` | seven devices, MPX in no cluster |

The peer refuses six problem files with exit 1 and a message naming the file. The test writes them
from elgen's problem of tstFLIP_1 (`elgen --problem`), with `clusters` dropped, a device index of 9,
an n device listed under `p`, device 1 in both clusters, a cluster with no device, and a `flip` key in
a cluster.

## Figures

Run on 2026-12-20 on this project's machine, one core (`taskset -c 0`), with the elgen build of
19:48 UTC that day. elgen is `build/elgen/elgen --rules tech/elsite.toml --cell CELL --out OUT`,
with `--trace` for tstNEXTW_1 and tstLATER_1, and the peer is `PYTHONPATH=python .venv/bin/python -m elbrix.peer compare --problem
OUT/problem/CELL.json --report OUT/report/CELL.json --connectivity cuts --out PEER.json`. Each cell's
`rlimit` is about four times elgen's count (solve and re-proof). The free run of tstORDER_1 takes
`free.toml` as tstORDER_1.toml in a folder of its own.

| run | elgen levels | elgen count | elgen | peer levels | peer |
|---|---|---|---|---|---|
| tstNEXTW_1 | 6, 0, 0 | 7,595,982 + 3,152,897 | 3.8 s | 6, 0, 0 | 23.3 s |
| tstLATER_1 | 3, 4, 10 | 26,085,890 + 6,008,280 | 12.9 s | 3, 4, 10 | 14.7 s |
| tstORDER_1 crossed | 5, 0, 0 | 2,661,058 + 655,750 | 1.1 s | 5, 0, 0 | 17.7 s |
| tstORDER_1 free | 4, 0, 0 | 2,021,157 + 472,459 | 0.9 s | 4, 0, 0 | 3.7 s |
| tstFLIP_1 | 5, 0, 0 | 1,673,023 + 770,585 | 1.3 s | 5, 0, 0 | 7.4 s |

The fixed placements of tstFLIP_1 were run with `--fixed FILE`, and with `--cuts-out` and `--cuts-in`
as above. The peer's runs are `route --problem P --fixed FILE --connectivity cuts`.

| run | result | elgen count | elgen | peer |
|---|---|---|---|---|
| `unflipped.toml` | unroutable, elgen 35 rounds, peer 3 rounds | 1,669,393 | 1.0 s | 1.5 s |
| `flipped.toml` | routed | 2,458,019 | 1.7 s | |
| `flipped.toml` from the unflipped cuts | routed, elgen 11 rounds, peer 35 rounds | 1,303,224 | 0.7 s | 9.5 s |

`tstNEXTW_1/apart.toml` is unroutable in elgen after 50 rounds (count 3,320,916, 1.2 s) and in the
peer after 26 rounds (8.1 s). The whole file, `taskset -c 0 .venv/bin/python -m pytest -q
tests/peer/test_master_cases.py`, gives 18 passed and 1 xfailed. Three runs took 124 s, 154 s and 163 s
while the machine's other cores were busy with other runs.
