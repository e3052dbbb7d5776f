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
| `format` | string | `elbrix-grid-problem/2` |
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

A file of another format, or one that lacks a field, holds an index out of range, a literal of
another form or an empty `pads` or `stubs`, is refused by both readers.

## How the two solvers work

elgen encodes each node's net one-hot, states connectivity with ranks and parent arcs (every used
node but one root per net names a parent of its net, joined by an active arc, with a smaller rank) and
solves the levels one after another on z3's finite-domain solver: widths 1, 2, ... as assumptions,
then a rising bound on the least count, then on the sum. The last satisfiable bound of each level is
its optimum and the unsatisfiable one after it is the proof. The optimum is then re-proved in a fresh
solver that asserts a better value. Effort is bounded by the rlimit count of the cell's TOML, with
fixed seeds. z3's `optimize` was tried first, in runs of `elgen --cell` on this project's machine
(8 cores) on 2026-12-19, with an earlier form of the grid (contacts at the rail side of each row). With
integer flows it spent an rlimit of 400,000,000 on elINV_1 (3 minutes) without an answer. With the
Boolean encoding it took 91 s on elCONB_1, which the levels one by one solved in 1 s.

The peer encodes connectivity as a single-commodity flow from one root a net and solves each level
with CP-SAT (one worker, seed 0, deterministic time bounded). An access point there implies its
conditions: one auxiliary Boolean for each pad and stub list implies every edge of the list off, and
the point implies some pad auxiliary and some stub auxiliary.
