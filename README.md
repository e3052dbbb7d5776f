# Elbrix

Elbrix is a small SKY130 standard-cell library built around the capacitively boosted
pass-transistor switch of *FPGA Interconnection Networks with Capacitive Boosting in Strong and Weak
Inversion* (Sections 2.3 and 3.2): NMOS pass gates driven through a minimum NMOS Isolator with a
PMOS Trimmer beside it, and a non-skewed restorer behind. Its cells sit on a dense template, SITE
`elsite` (0.46 x 2.38 um, seven met1 tracks), and are laid out by the project's own generator,
`elgen` (C++17, z3 and Boost.Polygon), which solves each cell's layout for on-track pin access.
The cells are characterised with the project's own ngspice runs and routed in real OpenROAD blocks.

Built today: elINV_1, elTAPVPWRVGND_1 and elCONB_1, with every view, and a small routed block.
elMUX2B_1, the boosted mux, has its schematic (two-finger pass transistors, 16 devices) and its bench,
mux2b_boost, which signoff runs on the schematic until the layout lands; no legal layout of it is
known yet, and the generator's search has not proved it (`reports/generator.md`). Its select-edge study is `reports/mux2b-study.md`. The thesis's switch there gains pfet
halves beside the pass transistors, because a live select edge with the new data already high would
otherwise leave the mux node below the restorer's threshold. What is not
built or not met yet is in `signoff/pending`, the one list of it.

## Commands

On a fresh machine of the `chip` kind, as root:

    make          # installs what is missing (tools/install_deps.sh, the venv), builds everything under build/
    make check    # the tests (ctest, pytest), the CP-SAT peer against elgen, and sign-off of both sets

`make access` scores the committed LEFs. For each input pin it counts the on-track access points
(a point on a vertical track and a met1 track where a via that OpenROAD's pin access tries fits
clean and a met1 stub leaves it clean, as the rule table's `[access]` defines them), prints every
pin under two, and fails when the share of input pins with two or more is under 90 % and
`signoff/pending` has no row for it, or met while a row remains. A via's li1 landing is checked
against the pin's own li1 too, because a landing past the pin's edge beside a notch of the same pin
leaves a gap under li.3. The scorer does not read the rule table's `[access]` itself. elgen checks it
with the rest of the table and writes it to `build/access/definition.json` (`elgen --rules
tech/elsite.toml --access-json FILE`), and the scorer refuses that file when it is missing or
garbled. The cross-check places each cell alone in a small OpenROAD database, in R0 and in MX, gives
each signal pin its own net to a port, runs `pin_access` and compares OpenROAD's on-track points
with the scorer's, pin by pin, for the library and the hand-made cells of `tests/cases/access`. Any
difference fails.

elgen places first and routes per placement (*The grid problem*, `src/problem-format.md`, section
Placement first). A master, the whole problem without connectivity but with a density bound at every
vertical line, proposes a placement; a routing call decides it, adding each net's connectivity
lazily by cuts (section Connectivity cuts); a placement that does not route, or routes without
beating the best access found, is cut from the master by the unsat core of its call. The optimum
is re-proved stage by stage. A cell above six devices names clusters in its TOML (`[[cluster]]`:
the order of its n and p devices); the master places clusters, which never interleave, and the
report lists each order as fixed beforehand. `elgen --trace` prints each master call. A fixed
assignment (`elgen --fixed FILE`) decides one placement, or one whole layout, of a cell: elgen exits
0 when it routes or is accepted and draws it with its own emitters, and 3 when it is unroutable or
refused, naming the devices of the unsat core. `python -m elbrix.peer route` decides the same file
with CP-SAT.

`make peer` solves every cell's grid problem (`build/problem/CELL.json`) again with the CP-SAT peer,
which runs the same search with its own encoding, and fails unless it reaches elgen's optimum at
every level. `make views` copies the built views that are committed (`views/`) from `build/`.
`.ci/run` is CI: it installs, runs `make check`, and prints each stage's time and
`signoff/pending`.

Five runs stay outside CI. `make generator-bench` runs elgen and the peer side by side, one core
each, on every cell with a layout of its own and on elMUX2B_1, and writes `reports/generator.md`. `make access-baseline` scores and cross-checks eight
sky130_fd_sc_hd cells on unithd rows beside every Elbrix cell and writes `reports/access.md`.
`make study` runs the select-edge study of elMUX2B_1 on its schematic (one ngspice thread per run,
`--jobs` as many as the machine's cores) and writes `reports/mux2b-study.md`. `make mux2b-trial` is
a trial solve of elMUX2B_1 through elgen at z3's largest rlimit count (about 50 minutes of one core); its outcome
is recorded in `reports/mux2b-trial.md`, which the study's report quotes. `make routing-bench
WIDTH=n` decides a known placement, if one is given (`KNOWN=`), and COUNT placements of a device-level master by four
routing calls each (elgen with cuts and with ranks, the peer with cuts and with its flow) and writes
`reports/routing-calls.md`.

## Sign-off

The project needs the machine's `signoff` command (`signoff help`); it is the project's sign-off.
`make check` runs `signoff run signoff/elbrix.toml -D set=central` and, unless that fails,
`-D set=full`. Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that everything that failed is on `signoff/pending`; no release is cut while it holds a row.

## Layout of the repository

| folder | what |
|---|---|
| `tech/elsite.toml` | the rule table: every number of the template beside the kit rule that fixes it, and the layer maps |
| `cells/CELL/` | the schematic `CELL.cdl`, written as a netlist and never derived from layout (the LVS truth), and `CELL.toml` (function, input pins, solver effort) |
| `src/` | `elgen`, the generator: readers, the grid problem (`src/problem-format.md`), its z3 solve, the Magic/GDS/LEF/SPICE writers |
| `python/elbrix/peer/` | the CP-SAT peer: its own model of each cell's grid problem, which must reach elgen's optimum |
| `python/elbrix/char/` | the characteriser: ngspice runs, Liberty per set and corner, Verilog |
| `python/elbrix/access/` | the access scorer (LEF read by KLayout), its OpenROAD cross-check and the 90 % figure |
| `python/elbrix/bench/` | the boosted cells' histories, the mux2b_boost deck and its figures, and the select-edge study |
| `flow/`, `structures/` | the OpenROAD block flow and the blocks' netlists |
| `benches/` | ngspice benches and what each must measure |
| `views/` | the committed views (`.mag`, LEF, Liberty, Verilog), copied from `build/` by `make views` |
| `signoff/` | the sign-off configuration of both sets and `signoff/pending` |
| `spec/` | the specification, locked (equal copies of the project's lock) |
| `tests/` | unit tests; `cases/` inputs written here, `fixtures/` files from elsewhere, `faults/` planted bugs |
| `reports/`, `doc/` | short reports, each naming the run that made it; the review tables |

## Packages

The venv (`requirements.txt`) holds z3-solver (elgen compiles against the wheel's `z3++.h` and links
its `libz3`; the machine's Debian z3 headers are not used), ortools (the CP-SAT peer), pytest and
klayout. gdstk, listed for the venv in *Elbrix architecture* (section 10), is left out, because
nothing imports it yet. toml++ comes from Debian (`libtomlplusplus-dev`).

Our Liberty is read back by our own reader (`python/elbrix/char/libreader.py`), not by
liberty-parser. liberty-parser 0.0.29 reads both files in `views/lib` to the same groups, attributes
and tables, but it never returns on a file cut off inside a string or after a value: on
`library ("x") { area : -` it loops at full CPU with its memory growing. It also accepts an attribute
with no semicolon and reads `area : ;` as an area of `;`. Our reader refuses all three
(`tests/char/test_libreader.py`).
