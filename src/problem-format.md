# The grid problem (build/problem/CELL.json)

elgen turns a cell's netlist and the rule table into a ground grid problem, solves it with z3 and
writes it out as JSON. The CP-SAT peer (`python/elbrix/peer/`) reads the same file and builds its
own model. The geometry is already resolved in the file: every spacing, enclosure and edge-margin
rule appears as a node's least width, a touching pair or a clause, so a solver needs no layout
knowledge. This note gives the meaning of each field. Both encodings must follow it exactly.

## Variables

| variable | domain | meaning |
|---|---|---|
| `w` | 1 .. `max_sites` | cell width in sites |
| `net(v)` for each node | 0 .. K | the net a node carries; 0 is none. A node with `"net": n > 0` is fixed to n |
| `on(e)` for each edge | bool | the edge is drawn |
| `flag(f)` for each flag | bool | an optional shape (a contact extension) is drawn |
| `place(d)` for each device | one of its `places` | the device's gate column |
| `flip(d)` for each device | bool | source on the right instead of the left |
| `cflip(k)` for each cluster | bool | the cluster's order read right to left |

`used(v)` stands for `net(v) != 0`. Nets are numbered from 1 in the order of `nets`.

## Constraints

1. **Width.** For every node, edge, flag and place with `min_sites = s`: if the node is used, the
   edge on, the flag set or the place chosen, then `w >= s`.
2. **Edges.** `on(e)` implies `used(a)`, `used(b)` and `net(a) = net(b)` for its ends `a`, `b`.
3. **Touching pairs** (`touch`). If both nodes of a pair are used, they carry the same net.
4. **Clauses.** Each clause is a list of literals of which at least one holds. A literal is
   `[kind, index, sign]`, kind `"used"`, `"on"` or `"flag"`, sign 1 for the atom and 0 for its
   negation.
5. **Devices.** Each device takes exactly one of its places. For the chosen place,
   `net(gate_node) = gate`; `net(left_node) = source` and `net(right_node) = drain` when `flip` is
   false, the other way round when it is true; and every clause of the place's `requires` holds.
6. **Rows.** For two devices of one row (`"n"` or `"p"`) whose chosen places have gate columns
   `g1` and `g2`, `|g1 - g2|` is not in that row's `forbidden_gate_distances`.
7. **Pins.** Every net of `pins` has at least one access point (below).
8. **Connectivity.** An arc is a pair of nodes that is an edge that is on, or a touching pair whose
   nodes are both used. For every net, all used nodes of that net are connected by arcs.
   (By 2 and 3 an arc always joins two nodes of one net.)
9. **Clusters.** Write `col(d)` for the gate column of device d's chosen place. For each cluster k
   and each of its lists `n` and `p`, every device of the list has a smaller `col` than the next one
   when `cflip(k)` is false, and a greater one when it is true. For two clusters a and b, either
   every device of a has a smaller `col` than every device of b, or every device of b has a smaller
   `col` than every device of a. Devices in no cluster are free. So the optimum is proved over what
   the clusters leave free; the report lists each cluster's order as fixed beforehand.

## Objective

For each entry of `access`, the point is an access point of its net `p` when `net(node) = p`,
`met1` is unused, for some list of `pads` no edge is on, and for some list of `stubs` no edge is on.
This is the access point of OpenROAD's pin access. A via must fit its met1 pad, and a met1 stub must
leave the point in at least one direction, both keeping m1.2 from the rest of the cell's met1. The
cell's own met1 is an obstruction in its LEF, so it counts even on the pin's own net.

elgen writes one list in `pads` for each via of `[access] vias` in the rule table and one list in
`stubs` for each of `[access] stub_directions`. A list holds the via and wire edges whose met1 would
come within m1.2 (`met1_space`) of that pad or stub. Spacing is measured between boxes, with a
Euclidean gap corner to corner, and a gap equal to m1.2 is clean. The shapes are these:

| shape | box around the point or node (x, y) |
|---|---|
| pad of a via | its `met1_pad` width and height, centred |
| stub E, W | from x, `(stub_widths + 0.5) * met1_width` east or west, `met1_width` tall, centred in y |
| stub N, S | from y, the same length north or south, `met1_width` wide, centred in x |
| elgen's own via pad | `mcon_size` plus `met1_enc_mcon_end` on each side in x and `met1_enc_mcon` in y |
| wire | from one met1 node's x to the next one's, `met1_width` tall |
| rise | from one met1 node's y to the next row's, `met1_width` wide, reaching `rise_end` past both |
| rail | `rail_met1_width` tall, centred on y = 0 or the cell height, over the full width |

Edges at the point's own `met1` node are never listed, because they are off whenever that node is
unused. A pad or stub that comes within m1.2 of a rail is left out, and a point left with no pad or
no stub is not written.

`count(p)` is the number of access points of input net `p` (every input is also in `pins`). The
levels are solved in order, each holding the ones before at their optimum:

1. `width_sites`: minimise `w`;
2. `least_access`: maximise the least `count(p)` over the nets of `inputs` (0 when there is none);
3. `sum_access`: maximise the sum of `count(p)` over `inputs`.

Equal values are compared between the two solvers, never layouts: equal-valued solutions differ.

## Fields

| field | type | content |
|---|---|---|
| `format` | string | `elbrix-grid-problem/3` |
| `generated_by`, `cell`, `max_sites` | | the writer, the cell, the widest width tried |
| `nets` | list of strings | net names, ids 1 .. K |
| `inputs` | list of net ids | input pins whose access is counted |
| `nodes` | list of `{name, layer, x, y, min_sites, net}` | `x`, `y` in um are informative; `net` 0 or fixed id |
| `edges` | list of `{name, a, b, min_sites}` | node indices from 0 |
| `flags` | list of `{name, min_sites}` | |
| `touch` | list of `[a, b]` | |
| `clauses` | list of literal lists | |
| `devices` | list of `{name, row, gate, source, drain, places}` | nets by id; `places`: list of `{gate_column, min_sites, gate_node, left_node, right_node, requires}` |
| `rows` | `{n: {forbidden_gate_distances}, p: {...}}` | |
| `access` | list of `{net, x, y, node, met1, pads, stubs}` | `pads` and `stubs` are non-empty lists of edge-index lists |
| `pins` | list of net ids | the signal ports; every `access` entry's net is one of them |
| `clusters` | list of `{name, n, p}` | device indices of the n and p row, in the order kept; each device in one cluster at most, each in the list of its own row, names unique; empty for a cell of six devices or fewer that names none |

A file of another format, or one that lacks a field, holds an index out of range, a literal of
another form or an empty `pads` or `stubs`, or a cluster that names no device, a device twice or a
device under the other row, is refused by both readers.

## Connectivity cuts

Constraint 8 may be stated in full or added lazily. A lazy solver first solves without it, then
takes each net's components in the solution, over arcs as defined above, and adds cuts until every
net is in one piece or the problem is unsat. A cut names a net `n`, a set of nodes `inside`, a node
`u` inside it and a node `v` outside it, and is the clause

    not net(u) = n,  or  not net(v) = n,  or  on(e) for an edge e leaving inside,
                      or  net(b) = n for a touching pair (a, b) with a inside and b outside.

An edge or pair leaves `inside` when exactly one of its nodes is inside. If u and v both carry n and
the net is connected, some path of arcs joins them and crosses out of `inside` on an arc whose nodes
both carry n. So the clause holds in every solution of the problem, whatever the placement and
whatever `inside` is, and cuts are kept and pooled across solves of one problem. A cut breaks the
solution that gave it when `inside` holds u's whole component and nothing of v's, and no other node
that carries n there except whole components: then no arc that carries n leaves it.

A cut is written as `{net, u, v, inside, edges, outside}`: `inside` lists its nodes in ascending
order, `edges` every edge that leaves it, ascending, and `outside` the outer node of every touching
pair that leaves it, ascending and each once. A reader checks each cut by this form against the
problem, without a solver. It refuses a cut whose net is out of range, whose `u` is not inside or
whose `v` is, whose lists are not ascending or hold an index out of range, or whose `edges` or
`outside` differ in any member from the arcs that leave `inside`. A cut file is JSON, and holds the placement cuts of the next section too:

| field | content |
|---|---|
| `format` | `elbrix-cuts/2` |
| `generated_by`, `cell` | the writer, the problem's cell |
| `cuts` | list of cuts as above |
| `placement_cuts` | list of `{devices, width, least, sum}`: `devices` a list of `{name, gate_column, flip}`, each device once and in the problem's order, at a gate column of one of its places; `width` 0 (none named) or 1 .. `max_sites`; `least` and `sum` both -1 (no pair named) or both 0 or more |

Both readers refuse a placement cut with another key or a key missing, an unknown device, a device
out of order or twice, a gate column that is none of the device's places, a flip that is not a
Boolean, a width out of range, or `least` and `sum` where one is -1 and the other is not.

## Placement first

Both solvers find the optimum in two parts (architecture section 3), each with its own encoding; they
compare the levels only. Neither breaks mirror symmetry: no constraint outside this note is added,
so both solve the same problem.

- **Placement.** A placement is each device's place and flip and a width bound `w`; `cflip` follows
  from the places (a cluster with one device in each row may take either value). The **master** is
  the whole problem without constraint 8. This is more than the rules that placement alone decides
  (row distances, one net a gate column, the contact rule, the nets that shared nodes force, each of
  which the master holds): it also holds every routing rule but connectivity, which it meets only
  through the pooled connectivity cuts and the density bound below, both consequences of 8. So every
  solution of the problem is a solution of the master, and for a placement the master's access
  counts, each pin's and their sum, bound the access of any routing of it from above.
- **Width bound.** The least width at which the master has a placement before any placement cut;
  the report gives it. Widths below it are refuted by the master alone; the search starts there.
- **Density bound.** Order the distinct `x` of the nodes that are not rails (a rail spans the cell,
  so its side of a line does not matter). For every line between two consecutive ones and every net
  with no fixed node (every net but the rails' VGND and VPWR): if the net has a used node on each
  side of the line, some arc across the line carries it, whatever its layer: an edge that is on with
  one end on each side, or a touching pair of used nodes of the net, one on each side. (Shared
  diffusion is one node and crosses nothing.) This is the connectivity cut whose `inside` is every
  node left of the line, so constraint 8 implies it. An arc carries one net, so the nets that cross
  a line are at most the arcs across it.
- **Routing call.** With a placement fixed, the solver decides constraints 1 to 9 (a fixed
  assignment of the placement, above).
- **Placement cut.** A placement cut names devices each at a place and flip, optionally a width
  `w0`, and optionally an access pair `(l0, s0)`; it is the clause "some device named is elsewhere
  or flipped the other way, or `w > w0`, or the access is not above `(l0, s0)`". Above means
  `least > l0`, or `least = l0` and `sum > s0`; with no inputs nothing is above (both levels are 0).
  Its **condition** is that the problem with the named devices so placed, every other device free,
  `w <= w0` where a width is named (any width up to `max_sites` where none is), and the access above
  `(l0, s0)` where a pair is named, has no solution. A cut whose condition holds removes no solution
  of the problem, or, with a pair, none above the best found, which only rises. Constraint 1 is the
  only one that names `w`, so a placement that is refuted at `w0` is refuted at every smaller width,
  and a cut with `w0` leaves `w0 + 1` open.
- **Search.** For `w` from 1 to `max_sites`: the master, with every cut so far, under `width <= w`
  and, once some placement has routed, access above the best found, proposes a placement; a routing
  call on it under the same bounds either routes (its access becomes the best, and the call is
  repeated above it) or gives a placement cut from the devices, width and access bound that its
  refutation needs. When the master has no placement left, the search ends if one routed, and goes
  on to `w + 1` if none did. A cell with no inputs ends at its first routed placement. With no
  placement routed at `max_sites`, the problem is infeasible.
- **Re-proof,** stage by stage in fresh solvers: the solution with every variable fixed, accepted
  with every net in one piece; every connectivity cut by its form; every placement cut by its
  condition (connectivity cuts taken as in a routing call); then the master with every cut, which
  must have no placement narrower than the width, and none at the width with an access above the
  optimum. elgen re-proves so. The peer's proof is its own search: every master solve that ends a
  width, and every routing call, is decided by CP-SAT; a placement cut that it reads from a cut
  file is used only after a routing call has shown its condition.

The peer takes its cores from CP-SAT's sufficient assumptions for infeasibility: each device, the
width and the access bound of a routing call stand behind one assumption each. When a placement
routes, the peer maximises `least * (A + 1) + sum` (A the number of access entries) under it in one
call, and the call above that optimum gives the cut; elgen raises the access one step at a time.

## Fixed assignments

A fixed assignment (TOML) fixes some of the variables. It fixes the placement alone, and the solver
then decides the rest (a routing call), or it fixes every variable, and the solver accepts it or
refuses it (a known layout). Names are those of the problem file.

| key | content |
|---|---|
| `format` | `"elbrix-fixed-assignment/1"` |
| `cell` | the problem's cell |
| `width` | `w`, from 1 to `max_sites` |
| `[devices]` | every device once: `NAME = { gate_column = G, flip = F }`, G one of its places' gate columns |
| `[routing.nets]` | optional: `NET = [node names]`, every used node once under its net; a node with a fixed net keeps it and may be listed only under that net, and every other node not listed is unused |
| `[routing]` `edges`, `flags` | with `[routing.nets]`: the edges that are on and the flags that are set, each once; all others are off |

A reader refuses another format, another cell, a width out of range, a device missing, unknown or
at a column that is none of its places, a flip that is not a Boolean, an unknown net, node, edge
or flag, a name given twice, a fixed node under another net, a `[routing]` without
`[routing.nets]` (with or without `edges` and `flags`), and any other key. With the placement alone, the result is routed (and the
solution is a layout) or unroutable; with every variable fixed, the assignment is accepted or
refused. Either may take connectivity cuts, which are counted.

## How the two solvers work

elgen encodes each node's net one-hot and adds connectivity lazily by the cuts above on z3's
incremental finite-domain solver. One consequence of constraint 8 is stated from the start: a used
node of a net that has two or more used nodes has an arc that carries the net. Without it the first
solutions hold many pieces of one node, each of which costs a cut. For every net in pieces, elgen
takes the component that holds a node of fixed net, or else the largest, as the anchor, and adds for
each component a cut whose `inside` is the component itself, and for each other component a second
cut whose `inside` is the narrowest crossing towards the anchor: the source side of a least cut over
unit arcs, with every component of the net kept whole and nodes that another net's fixed or placed
terminal holds left out. Ends of a cut are taken among fixed nodes first, then nodes that the
placement forces.

It solves the levels one after another: widths 1, 2, ... as assumptions, then a rising bound on the
least count, then on the sum. A check counts only once its solution is connected: while a net is in
pieces, the check's cuts are added and it is repeated under the same bound. The last satisfiable
bound of each level is its optimum and the unsatisfiable one after it is the proof. The optimum is
then re-proved in a fresh solver: every cut of the pool is checked by its form and added, a better
value is asserted, and further cuts are taken as above until the solver answers unsat. A fixed
assignment is one check of the same kind, with each device's place and flip (and the routing, when
it is fixed) behind an assumption of its own, so that an infeasible one reports the devices of its
unsat core. Effort is bounded by the rlimit count of the cell's TOML, with fixed seeds.

`elgen --connectivity ranks` states constraint 8 in full instead (every used node but one root per
net names a parent of its net, joined by an active arc, with a smaller rank); it is kept to measure
the two encodings against each other. On 20 placements of elMUX2B_1 at 26 sites the cuts decided
every routing call in a median of 3.5 s, and ranks none within an rlimit count of 100,000,000
(`reports/routing-calls.md`). z3's `optimize` was tried first, in runs of `elgen --cell` on
this project's machine (8 cores) on 2026-12-19, with an earlier form of the grid (contacts at the
rail side of each row). With integer flows it spent an rlimit of 400,000,000 on elINV_1 (3 minutes)
without an answer. With the Boolean encoding it took 91 s on elCONB_1, which the levels one by one
solved in 1 s.

The peer encodes connectivity as a single-commodity flow and solves each level with CP-SAT (one
worker, seed 0, deterministic time bounded over the whole solve). A net's root is its fixed node, or
else the first device terminal on the net at the device's chosen place, so that a layout has one
flow root and not one for each node it could start from. `python -m elbrix.peer --connectivity
cuts` takes cuts of the form above instead, each round a fresh CP-SAT solve. A lone routing call
(`route`) and the whole model keep the flow, whose routing calls decide faster: on 20 placements of
elMUX2B_1 at 26 sites it decided each in a median of 5.0 s against 6.8 s for the cuts, both within
a deterministic time of 30 (`reports/routing-calls.md`, `python -m elbrix.routing bench`,
2026-12-20). The placement-first search takes the cuts, because its routing calls hand them to the
master, which then stops proposing what they refute: on tstNEXTW_1 (`tests/cases/gen/master`) the
flow took 33 master calls in about 10 minutes and the cuts 3 in 23 s. On elMUX2B_1 neither decided a width: within a deterministic time of 600 the flow made 94 routing calls at 17 sites and the cuts did not finish their first (`reports/generator.md`). An access point there implies its conditions:
one auxiliary Boolean for each pad and stub list implies every edge of the list off, and the point
implies some pad auxiliary and some stub auxiliary.
