=============
Design review
=============

The plan was reviewed in three rounds. Findings DR1 to DR15 come from the first, held before any
issue was filed, which read the plan three times, each time hunting one kind of failure. DR16 to
DR18 come from a second reading of the plan and the specification, with nothing simulated. DR19 to
DR23 come from one reviewer who read the plan after those fixes, together with the first two work
items (the boosted mux on the schematic and the access scorer). DR24 to DR40 come from later rounds on
the plan as it changed after the select-edge study and the generator's trial solve (independent
simulation, a placement-only relaxation, a prototype of the placement-first scheme and two readers of
the changed plan). Every fix is in the
plan or in its work item. Later changes get the same review, and their findings follow in their own sections.

The plan's review
=================

A finding whose part is not built yet has its rule in that part's description and its row in
``signoff/pending``. The severity is high where a cell or check fails or a fault goes undetected,
medium where a figure is wrong or a budget breaks, and low otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 24 16

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - state
   * - DR1
     - elMUX2B_1 with A1 = 1 held and S rising stops below the restorer's threshold, and elXOR2_1
       does the same on B.
     - high
     - pfet halves MQ0 and MQ1 beside the pass transistors (the select-edge study below).
     - ``make study`` at tt and ss (``reports/mux2b-study.md``), then signoff logic on elMUX2B_1 and
       elXOR2_1 after their layouts
     - partly met (schematic), open: ``elbrix:logic:elMUX2B_1/*`` (build order 5),
       ``plan:cell:elXOR2_1`` (build order 6)
   * - DR2
     - The boosted gate node has memory, so a data edge soon after a select edge is slower than
       Liberty's settled start.
     - medium
     - None in the circuit yet. Liberty holds the start that signoff's arcs re-simulate, and each
       slower history is a listed miss.
     - mux2b_boost's history cases in ``make study`` (below) and signoff arcs on elMUX2B_1
     - open: ``plan:figure:mux2b-history-delay``, ``elbrix:arcs:elMUX2B_1/*`` (build order 5)
   * - DR3
     - The central block names elBUF_4 and elFILL_1, which are not drawn yet.
     - high
     - ``flow/block.sh`` has no buffering or repair and fills every gap with the one-site
       elTAPVPWRVGND_1.
     - signoff ``routed`` on the central block in both sets
     - partly met (today's block of elINV_1 chains and one elCONB_1), open:
       ``plan:structure:central-block`` (build order 7)
   * - DR4
     - One limits file and one Liberty for both sets make the central run fail forever.
     - high
     - ``signoff/elbrix.toml`` has ``name = "elbrix-$set"`` and includes ``spec/elbrix.limits.toml``,
       ``spec/$set.limits.toml`` and ``signoff/cells-$set.toml``. Each set has its own Liberty
       (``build/lib/central``, ``views/lib``).
     - ``make check`` with ``-D set=central`` and ``-D set=full``, where in the 2-core run the central
       set ended SIGNOFF OPEN with only the mux2b rows open and the full set with the mux2k row too
     - met
   * - DR5
     - A build that writes into ``views/`` compares each view with itself.
     - high
     - The build writes under ``build/`` only, and ``make views`` copies.
     - signoff ``rebuilt`` compares ``views/{mag,lef,lib,verilog}`` with ``build/``
       (``signoff/cells-full.toml``), 9 of 9 items in every CI run
     - met
   * - DR6
     - OpenROAD's pin access skips pins with no net, so a lone cell gives no access points.
     - high
     - Each signal pin of a lone instance gets its own net to a block port.
     - ``make access-baseline`` (``reports/access.md``): OpenROAD gives kit inv_1 16 points on A and
       70 on Y once each pin has a net, none of them on the track grid, and the scorer gives 0 and 0;
       ``make access`` then agrees on every Elbrix pin in R0 and MX
     - met
   * - DR7
     - Capping both counts at OpenROAD's default of 3 hides the planted scorer fault.
     - high
     - ``pin_access -min_access_points`` is set above any pin's possible count, and the counts are compared uncapped.
     - ``-min_access_points 1000``; ``tests/faults/scorer_counts_blocked.patch`` makes the
       cross-check fail on ``acc_blocked`` (A 3 against 2, E 2 against 1), run in a copy of the
       project and by signoff's ``faults`` check; the library's pins have no blocked pad, so the
       fault does not show there
     - met on the tests/cases cell
   * - DR8
     - The dropped-spacing fault may never fail drc.
     - high
     - ``tests/faults/drop_spacing.patch`` drops poly.2 between poly lines one column apart. Its
       ``[[fault]]`` in ``signoff/cells-central.toml`` writes only elCONB_1, where the rule binds,
       into ``views/mag`` of the copy (``tests/faults/build_one_cell.sh``).
     - ctest ``gen_drop_spacing`` (elCONB_1 takes 3 sites without the rule, 4 with it), and
       ``signoff run signoff/elbrix.toml -D set=central`` on 2026-12-19 (8 cores), where drc caught
       drop_spacing, faults 1 of 1
     - partly met (signoff does not count the fault while elMUX2B_1's drc item is open), open:
       ``elbrix-central:faults:drop_spacing``
   * - DR9
     - Characterisation at a naive script's rate takes hours.
     - medium
     - ``python -m elbrix.char run`` starts one ngspice process per cell, arc and corner, sweeps the
       grid inside the deck and uses an adaptive step.
     - the 2-core run (below)
     - met
   * - DR10
     - A four-level optimum proved three times is out of reach for large cells.
     - medium
     - Three levels (width, least access, sum) with routing as feasibility, solved level by level,
       re-proved, and proved again by the CP-SAT peer. Large cells may fix the order inside
       clusters.
     - ``make peer``; ``make generator-bench`` (``reports/generator.md``)
     - partly met (general model), open: ``plan:cell:elMUX2B_1`` (G1)
   * - DR11
     - Five of the eight build steps are several issues each, and none fits three hours.
     - low
     - About twenty issues, one cell or one tool each.
     - each issue's closing note gives its flow-run times
     - open: ongoing to the last issue, no pending row
   * - DR12
     - The CI budget was scaled from 8 cores.
     - medium
     - Stage budgets in core-minutes, at most 100 in all, checked under ``taskset -c 0,1``.
     - stage times in the CI log and in the 2-core run (below)
     - partly met (about 9 of 100 core-minutes), open: the unit tests take about 7.5 core-minutes
       against their 4, ``plan:figure:unit-test-budget``
   * - DR13
     - The own checks do not read ``signoff/pending``, so a missing or stale row passes.
     - high
     - An own check with an unmet figure fails unless its row is listed, and fails on a row under which nothing is unmet.
     - ``tests/access/test_share.py``: unmet without a row and met with a row fail, 9 of 10 pins
       is met and 8 of 9 is not; ``make access`` gives 1 of 1 input pins at two or more, and the
       row ``plan:figure:access-90pct`` is removed
     - met for the access figure
   * - DR14
     - The scorer takes elsite's access rows and misses the row at 2.21 um on the kit's 2.72 um cells.
     - medium
     - The scorer takes rows and tracks from the library's own site, tracks and rails.
     - ``make access-baseline``: the kit's tracks come from the platform's ``make_tracks.tcl``
       (eight met1 tracks on a 2.72 um row, 2.21 included) and its cells agree with OpenROAD on all
       46 pin results, inv_1 and mux2_1 among them
     - met
   * - DR15
     - Datasheets need the sign-off's results, so a clean clone fails or shows stale figures.
     - medium
     - Datasheets are generated after the full sign-off from its spec values and the Liberty, name
       that run and are committed. CI regenerates them under ``build/``.
     - CI's datasheet step after sign-off
     - open: ``plan:figure:datasheets`` (build order 17)
   * - DR16
     - The Trimmer's pull-up to VDD reads as boost, so 0.05 V of coupling reads 0.7 V and the boost
       and peak rows pass.
     - high
     - The boost window ends when R, the Trimmer's gate, has fallen by 10 % of VDD
       (``benches/README.md``).
     - ``tests/bench/test_boost.py``, and mux2b_boost on the schematic (below) and after extraction
     - partly met (schematic), open: ``elbrix:spec:mux2b_boost`` (build order 5)
   * - DR17
     - An XOR-gated ring oscillator does not stop and can restart at three times its frequency,
       while every signoff check passes.
     - high
     - The ring stops through an elMUX2B_1 that selects an elCONB_1 constant for longer than one lap,
       and the XOR's select stays inverting (``structures/README.md``).
     - the ring's bench: disable mid-lap, wait, re-enable, period 2T
     - open: ``plan:case:ring-restart-one-edge`` (build order 14)
   * - DR18
     - A swing taken as maximum minus minimum hides a select edge that leaves the restorer output at
       0.15 V.
     - high
     - The swing is the lowest settled high less the highest settled low over every history
       (``benches/README.md``).
     - ``tests/bench/test_boost.py``, mux2b_boost on the schematic (below) and mux2k_keeper
     - partly met (mux2b_boost), open: ``plan:case:swing-over-histories`` (build order 8)
   * - DR19
     - The floor VDD-VP exists only just after a select edge, so later histories miss the weakest
       boost and the slowest delay.
     - high
     - Data edges 0.1, 0.3 and 1 ns after each select edge, in both senses, and VP from the lowest
       level before an edge. The floor's hand check is a transient.
     - mux2b_boost's histories and the Isolator-alone transient in ``make study`` (below)
     - open: ``plan:figure:mux2b-boost-doubled-c``,
       ``elbrix:spec:mux2b_peak_ceiling/schematic``
   * - DR20
     - The schematic has about half the gate node's capacitance.
     - high
     - Every CDL device carries ad, as, pd and ps, and a circuit must pass with the gate node's
       non-coupling capacitance doubled.
     - ``make study`` at doubled capacitance (below) and mux2b_boost after extraction
     - open: ``plan:figure:mux2b-boost-doubled-c``
   * - DR21
     - The scorer's access point is not OpenROAD's, which also needs a clean met1 exit stub.
     - high
     - One definition of an access point in the rule table, read by elgen's objective and the scorer.
     - ``make access``: ``acc_blocked`` pin B at (1.61, 1.19) has a clean pad and every stub
       blocked, and both sides leave it out; elgen's objective reads ``[access]`` (problem format 2,
       ``pads`` and ``stubs``) and elINV_1 and elCONB_1 were solved again
     - met
   * - DR22
     - elXOR2_1 has the boosted gates but no swing, boost or oxide bench, and logic passes an output
       at 0.15 V.
     - high
     - Every boosted cell runs the histories, with the project's own rows as it lands.
     - the bench on elXOR2_1 in its issue
     - open: ``plan:cell:elXOR2_1`` (build order 6)
   * - DR23
     - The oxide row's 1.95 V equals the supply at ff_n40C_1v95, and the Trimmer's second bootstrap
       leaves the gate above it.
     - high
     - Before ff enters, the row is restated against the corner's supply or held to tt and ss with
       the reason.
     - the ff issue
     - open: ``plan:corner:ff_n40C_1v95`` (build order 18)
   * - DR24
     - The ceiling row fails on a correct circuit: at ss the bench pairs VP from a data edge 0.1 ns
       after a select edge with the peak of a settled edge.
     - high
     - Each rising edge's peak is paired with its own starting level, and VP is reported per corner
       (plan, section 6).
     - bench tests on planted waveforms, mux2b_boost at ss
     - open: issue 15 (the bench); the bare two-finger schematic reads -0.174 V at ss,
       ``elbrix:spec:mux2b_peak_ceiling/schematic``
   * - DR25
     - A history's delay is read at X's first 50 % crossing in either direction, so a data edge while
       X still moves from a select edge reads -28 ps.
     - medium
     - The crossing in the direction the edge implies; a history where X first crosses the other
       way is reported as such (plan, section 6).
     - a planted waveform with X still moving; the study's table without negative delays
     - open: issue 15; the study of 2026-12-20 13:11 UTC still shows -27.6 ps and -22.1 ps at ss
   * - DR26
     - One model does not finish a 14-device cell.
     - high
     - A placement master, routing per placement with cuts, an access bound (plan, section 3).
     - the generator's report on elMUX2B_1, both solvers, each level proved
     - partly met: the master and routing calls are built in both solvers (``src/problem-format.md``,
       Placement first) and prove elINV_1 and elCONB_1; open: elMUX2B_1 is not proved
       (``reports/generator.md``, ``plan:figure:generator-budget``)
   * - DR27
     - The re-proof over the whole model is the solve that does not finish.
     - high
     - Re-proof stage by stage (plan, section 3).
     - elgen's re-proof on elMUX2B_1 inside its budget
     - partly met: the re-proof is stage by stage (review of the placement-first change, P1, P2) on
       elINV_1 and elCONB_1; open: elMUX2B_1 is not proved
   * - DR28
     - Enumerating placements does not scale (about 3,000 at 14 sites, 4,237,440 at 15).
     - high
     - The master holds the contact rule; cuts and the bound carry the search (plan, section 3).
     - the generator's report (routing calls, cuts) for each cell
     - partly met: the master holds the whole problem but connectivity, and placement cuts from
       minimised cores carry the search (``reports/generator.md``); open: on elMUX2B_1 they do not
       carry it far enough
   * - DR29
     - "The number of placements" is not defined, and two correct solvers could disagree on it.
     - medium
     - The solvers compare the levels only.
     - the peer's comparison (``make peer``), which compares levels and nothing else
     - met
   * - DR30
     - A one-finger mux misses the boost row at ss (0.152 V), and the two-finger cell had no solve.
     - high
     - Two-finger pass transistors (MN0A and MN0B, MN1A and MN1B), 16 devices.
     - ``cells/elMUX2B_1/elMUX2B_1.cdl``; ``make study`` on the two-finger schematic (least boost
       0.259 V at ss with the wiring estimate, run 2026-12-20 13:11 UTC)
     - met on the schematic
   * - DR31
     - The access point omits li.3 between a via's landing and the pin's own li1 beside a notch.
     - medium
     - A landing leaves no li.3 error against any li1, the pin's own included; elgen's objective and
       the scorer read the one definition that elgen writes (``elgen --access-json``).
     - ``tests/cases/access`` acc_dirs pin K in ``make access``, where the scorer and OpenROAD agree
     - met; the kit cells outside the baseline were not run again
   * - DR32
     - A device-level master with the contact rule is too slow on the 16-device mux.
     - high
     - Clusters with a fixed order inside (plan, section 3).
     - the generator's report on elMUX2B_1
     - partly met: elMUX2B_1 names six clusters (``cells/elMUX2B_1/elMUX2B_1.toml``); elgen's master
       refutes up to 17 sites by itself (``reports/generator.md``); open: the cell is not proved
   * - DR33
     - A routing call with the placement fixed does not decide in seconds, and it is not known that
       the model admits any mux layout.
     - high
     - Lazy connectivity cuts; one known mux layout as a fixed assignment accepted by both solvers.
     - ``reports/routing-calls.md``; a known mux layout as a case in ``tests/cases/gen``
     - partly met: the routing calls decide in seconds (20 of 20 master placements at 26 sites, z3
       median 3.5 s, ``reports/routing-calls.md``); open: no mux layout is known yet,
       ``plan:case:mux-known-layout``
   * - DR34
     - A cut over edges alone refutes a routable mux: two fingers reach the licon through a touching
       pair of poly nodes.
     - high
     - Components and cuts range over arcs (edges on and touching pairs used).
     - ``tests/cases/gen/routing/tstNFING_1`` (both solvers, 4 sites, least and sum access 15)
     - met
   * - DR35
     - A cut that names a placement's net holds only for that placement.
     - high
     - Every cut is "u does not carry the net, or v does not, or an arc leaving the component carries
       it", and a cut read back is checked by its form and refused otherwise.
     - ctest and ``tests/peer/test_cuts.py`` (garbled and wrong-form cuts refused by both readers)
     - met: cuts pooled across routing calls and into the master; the flipped-cluster case of
       ``tests/cases/gen/master``
   * - DR36
     - The winning placement's access bound stays above the best, and its routing is satisfiable.
     - high
     - Cut by the core of "access above the best"; each kind of cut checked against its own
       condition.
     - elINV_1 and the mux re-proved
     - partly met: elINV_1's search ends with cuts of "no better access" (``reports/generator.md``),
       each re-proved by its condition; open: the mux
   * - DR37
     - Two solvers freezing different sub-layouts of equal value solve different problems.
     - medium
     - elgen writes the sub-layout into the problem file; both read it.
     - elXOR3_1 and elEQ2_1 in their issues
     - open: ``plan:cell:elXOR3_1``, ``plan:cell:elEQ2_1``
   * - DR38
     - The generator row cannot hold with the measured figures.
     - medium
     - The generator row is a listed figure until the new scheme is measured on both solvers.
     - the routing-call table (``reports/routing-calls.md``) and issue 14's report
     - measured and unmet on elMUX2B_1 (``reports/generator.md``); listed as
       ``plan:figure:generator-budget``
   * - DR39
     - Lazy cuts with CP-SAT re-solve from nothing each round and do not decide in seconds.
     - medium
     - Lazy cuts in z3, which is incremental; the peer keeps the encoding its routing calls measure
       faster.
     - ``reports/routing-calls.md`` (both solvers, both encodings)
     - met: on 20 placements of elMUX2B_1 at 26 sites z3 with cuts decided all 20 (median 3.5 s), the
       peer's flow all 20 (median 5.0 s) and its cuts all 20 (median 6.8 s); ranks decided none within
       an rlimit count of 100,000,000 (``reports/routing-calls.md``, 2026-12-20). The peer keeps the
       flow.
   * - DR40
     - A master blind to routing proposes placements that do not route, and it is not known that
       the model admits the cell.
     - high
     - A density bound in the master (issue 14); the known mux layout shows the model admits it.
     - the known layout; the master's placements routed in issue 14
     - open: no mux layout is known yet (``plan:case:mux-known-layout``); every one of the 20 master
       placements at 26 sites is unroutable, decided by all three deciding encodings

The 2-core run is ``taskset -c 0,1 bash .ci/run`` on a clean clone of 286b7a6 with ``shared/``
beside it and an empty HOME, on 2026-12-19 (an 8-core machine pinned to 2 cores). It took 7 min
10 s, about 9 core-minutes in all. Characterisation made 8 ngspice runs for 3 cells at 2 corners,
7.3 s per run (the longest 13.7 s, 208 cases), 30.0 s wall on 2 workers.

=========================  ==========
stage                      time (s)
=========================  ==========
elgen build                25
unit tests                 225
extraction                 4
characterisation           31
central block              2
peer                       19
own checks                 1
signoff, central set       68
signoff, full set          18
=========================  ==========

``make peer`` on 8 cores, 2026-12-19 (the generator's report of that day, since replaced by
``make generator-bench``), gave the general model's effort.
elINV_1 takes 15,019,089 rlimit for the solve and the re-proof (4.6 s, CP-SAT 11.7 s), elCONB_1
23,197,048 (9.5 s, CP-SAT 6.2 s) and elTAPVPWRVGND_1 2,144 (0.02 s). Large cells are not shown yet.
A 12-device elMUX2B_1 draft found no layout in 30 core-minutes (G1 below), and its issue fixes the
order inside clusters.

Review of the generator's general model
=======================================

The general grid model, its level-by-level z3 solve, the problem JSON and the template's new implant
bands were given to one reviewer with the plan and the work item only. The reviewer ran elgen and the
peer on copies of the cells and problems. Five findings, each with the failing case:

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run, state
   * - G1
     - A 12-device elMUX2B_1 netlist (the reviewer's own, from architecture section 2) at
       max_sites 18: z3 gave no answer in 30 core-minutes; CP-SAT found no layout at 13 to 16 sites
       and proved 13 as the lower bound. The n row alone needs 7 devices in 4 diffusion chains, and a
       break costs three columns more than a shared contact.
     - high
     - None in this issue: elMUX2B_1 is laid out in build order 5. Its issue fixes the device order
       inside clusters (allowed by architecture section 3 for large cells), adds the chain bound and a
       per-cell deterministic limit for the peer, and first checks one hand-placed layout against the
       problem as a fixed assignment.
     - open: build order 5. The chosen 14-device schematic: z3 gave no answer within its largest
       rlimit count (4,294,967,295, 53 min), and CP-SAT refutes every width up to 13 sites
       (``reports/mux2b-study.md``, trial solve)
   * - G2
     - The access point ignores OpenROAD's met1 exit stub: S at (1.15, 1.87) with pads of M and R
       on the tracks beside it and G0's wire on the row below is counted although every stub is
       blocked.
     - medium
     - Fixed with DR21: the access point is defined in the rule table as OpenROAD decides it,
       stubs included, and elgen's objective counts it.
     - ``make access`` (the cross-check agrees on every pin)
   * - G3
     - A point under the pin's own met1 was counted, while the plan puts a cell's met1 in OBS, where
       OpenROAD refuses a pad over it; the LEF writer had put a pin's met1 in the PIN instead.
     - medium
     - Fixed: every met1 of a cell is OBS, and a point counts only where the met1 node is unused.
     - peer case ``access`` (tests/cases/peer/README.md), point 2 is no longer counted
   * - G4
     - "A rail tie implies the tall cover" forbade a wide cover with a strip to the rail, which keeps
       li.3 to the 0.85 um row: elINV_1 reached 5 access points where 6 are legal.
     - medium
     - Fixed: a tie is a strip from the rail to the node and needs no tall cover; a tie beside a tall
       cover one column away is refused (notch).
     - elINV_1 now 6 points, proved by both solvers (``reports/generator.md``)
   * - G5
     - rlimit bounded each z3 call, not the cell: elCONB_1 passed with ``rlimit = 12600000`` while
       spending 13,070,441.
     - medium
     - Fixed: each check gets what is left of the cell's count; the re-proof's count is reported
       apart from the solve's.
     - ctest ``gen_rlimit``; elCONB_1 with 12,600,000 now ends unknown

The reviewer also checked and found no fault in: the implant bands in R0/MX rows with aligned and
offset taps, a lone row and a row end; poly.2, licon.11, licon.14, npc.2, difftap.3, li.3, li.5, li.6,
m1.2, m1.6 and ct.2 on the grid's shapes; the monotony of the width search and the soundness of the
re-proof; the pads at the first and last track.

A further case came up while the cells were built: elCONB_1's HI had no on-track point (its outputs
were not in the objective) and OpenROAD stopped with DRT-0073. Every signal port now needs at least
one access point (``pins`` in ``src/problem-format.md``).

The select-edge study of elMUX2B_1
==================================

The study answers DR1, DR2, DR16, DR18, DR19 and DR20 on the schematic. It is ``make study``
(``reports/mux2b-study.md``, ``python -m elbrix.bench.study --jobs 4`` on 8 cores, 2026-12-20
13:11 UTC, on the two-finger schematic of DR30). The bench is mux2b_boost, run by
``signoff run signoff/elbrix.toml -D set=central`` on the schematic. Severity and state are in the
plan's review above.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - id
     - case in the study
     - what the study did and measured
   * - DR1
     - S rising with A1 = 1 held: the thesis circuit leaves M at 0.51 V (tt) and 0.32 V (ss) 3 ns later,
       and X never rises. A Keeper on M, or a restorer with p/n = 1, leaves the same case failing.
     - pfet halves MQ0 and MQ1 (gates S and SB) beside the pass transistors take M to the selected
       input's rail after any select edge. The Trimmer's gate stays at R, and no Keeper is needed.
       Settle error 0.0 % and swing 100 % at tt and ss over every history, and signoff meets
       mux2b_settle and mux2b_swing on the schematic.
   * - DR2
     - The gate node's memory: the A1 rise after a settled start takes 112.6 ps (tt) and 177.9 ps
       (ss). 0.1 ns after a select edge it takes 165.7 ps and 266.5 ps, 47 % and 50 % slower.
     - No change to the circuit yet. Liberty will hold the settled start, and the slower histories
       are a listed miss for the circuit.
   * - DR16
     - The Trimmer's pull-up read as boost.
     - The boost window ends when R has fallen by 10 % of VDD. A twin of the cell, with each
       measured rising edge held back one step, takes off the Isolator's own charging after a select
       edge. In ``tests/bench/test_boost.py`` a 0.05 V coupling followed by the Trimmer's pull to
       1.8 V reads 0.05 V. On the two-finger schematic the bench's boost is 1.36 (tt) and 1.52 (ss)
       times the charge-sharing figure (the study's hand checks; it was 1.00 and 1.07 with one
       finger). That is inside a factor of 2 but not within 10 %, because the check averages only
       the two ends of shares that change fivefold over the window; it is a listed miss
       (``plan:case:boost-hand-check``).
   * - DR18
     - Swing taken as max minus min hides a degraded select edge.
     - Lowest settled high less highest settled low over every settle point, and a level on the
       wrong side counts as it lies. In ``tests/bench/test_boost.py`` R at 0.15 V after a select
       edge beside a data edge to 0 V reads 91.7 %, and 0.035 V and 0.037 V lie either side of 98 %.
   * - DR19
     - The floor VDD-VP exists only just after a select edge.
     - Data edges 0.1, 0.3 and 1 ns after each select edge, both senses, and VP from the lowest
       pre-edge level. The floor is 0.73 V (tt) and 0.44 V (ss) with the wiring estimate, 0.1 ns
       after S falls. The Isolator-alone transient is within 0.04 V of the bench's gate at 0.1, 0.3
       and 1 ns. The least boost is always one of these histories: 0.394 V (tt) and 0.259 V (ss).
       The headroom to 2VDD-VP at ss is -0.174 V on the bare schematic.
   * - DR20
     - The schematic lacks half the gate node's capacitance.
     - Every CDL device carries ad, as, pd and ps. The study adds a wiring estimate and runs once more
       with the gate's non-coupling capacitance (0.89 fF tt, 1.00 fF ss with two fingers) added
       again. With it doubled the least boost is 0.200 V (tt) and 0.118 V (ss), so the circuit is
       not accepted yet (one finger: 0.112 V and 0.066 V).

Review of the elMUX2B_1 change
==============================

The change (pfet halves MQ0 and MQ1 beside the pass transistors, the Trimmer's gate kept at R, and
the mux2b_boost definitions) went to one reviewer with the issue's requirements, the schematic and
``benches/README.md`` only. The reviewer ran its own ngspice decks on the schematic at tt and ss.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run, state
   * - M1
     - S falls with A0 = A1 = 0 and A0 rises 0.1 ns later, at ss, with 0.65 fF more on G0. The
       coupling is 0.187 V, below the 0.2 V row, and the bench never runs this doubled case.
     - high
     - None in the bench, which judges the netlist that signoff gives; after the layout, extraction
       carries the real capacitance. The doubled case is the study's acceptance test, and the circuit
       fails it.
     - ``make study`` (doubled rows); open: ``plan:figure:mux2b-boost-doubled-c``
   * - M2
     - The same history at ss: the twin's gate is not boosted, so its Isolator delivers 0.119 V of
       charge where the cell's delivers 0.036 V. The bench reads 0.236 V against about 0.32 V of
       coupling. At +0.3 ns with doubled capacitance it reads 0.180 V where 0.201 V is true.
     - high
     - None yet. The twin errs low only, so it can fail a cell that boosts but cannot pass one that
       does not. The charge-based correction needs the Isolator's and Trimmer's currents, which
       signoff's extracted netlist does not name.
     - open: ``plan:case:boost-twin-reads-low``
   * - M3
     - S rises with A0 = 1, A1 = 0, and A1 rises 0.1 ns later. R is still low, so the Trimmer is on
       from the start, the window never closes at ss, and the boost reads -0.117 V. Such an edge would
       set the least.
     - high
     - Fixed: an edge whose restorer output starts more than 10 % of VDD below its rail is counted
       apart (``trimmer_on_edges``) and keeps its peak. The histories now hold every data edge after
       a select edge with the other input at both levels.
     - ``tests/bench/test_boost.py``: just either side of 90 % of VDD; such an edge does not set
       the least
   * - M4
     - DR2: the plan states no 5 % or 2 ps rule, and the settled start from the operating point is
       never reached in use. After a 1 us idle G1 is at 1.30 V, and the rise is 15 % slower.
     - medium
     - The study lists every A1 history slower than its settled start by more than 5 % and 2 ps.
       Liberty keeps the start that signoff's arcs re-simulate, as the plan says.
     - ``reports/mux2b-study.md`` (DR2 table); open: ``plan:figure:mux2b-history-delay``
   * - M5
     - Oxide at tt after a falling data edge: 1.935 V at a 2 ps step and 1.955 V at 20 ps, a step
       error larger than the 15 mV margin.
     - medium
     - Fixed: the deck sets reltol 1e-5 and trtol 1. The study runs the deck once more at a 20 ps
       largest step and reports the difference. The bare schematic's 1.968 V, listed as unmet before,
       was this error.
     - ``reports/mux2b-study.md`` (bare schematic, step check): 1.858 V at tt on the two-finger
       schematic, the same deck as signoff's, run 2026-12-20 13:11 UTC
   * - M6
     - The floor row cannot fail. Each peak lies at or above its own edge's start, and the floor is the
       lowest start.
     - medium
     - None. The row and the floor's definition (the lowest pre-edge level, DR19) are the plan's,
       and the row holds by construction. It would catch only a bench that took a peak below its own
       edge's start.
     - noted
   * - M7
     - The CDL comment gave the thesis circuit's stopping level with no time, and M keeps creeping
       (0.48, 0.54, 0.58 V at 2, 5, 10 ns, tt).
     - low
     - Fixed: the comment gives the time.
     - ``cells/elMUX2B_1/elMUX2B_1.cdl``
   * - M8
     - The 2.5 V peak limit named no data edge; sky130_fd_sc_hd__buf_8 on A1 exceeds it at tt.
       elINV_1's ss rise at 0.12 pF (1.51 to 1.54 ns) was called inside 1.5 ns.
     - medium
     - Reworded; no circuit changed.
     - open: ``elbrix:spec:mux2b_peak_limit``

The reviewer also checked and found no fault in the swing over all eight select-edge histories,
glitches on X across select edges with both inputs high, start-up with VDD ramped over 1 ns, the
Trimmer's own gate-to-drain voltage, slow 1.5 ns edges, and the CDL's ad, as, pd and ps.

The access point against OpenROAD
=================================

The access point of the rule table's ``[access]`` was settled by the cross-check on the hand-made
cells of ``tests/cases/access`` (``make access``, OpenROAD 26Q2, 2026-12-20), each case placed
where the rival readings of OpenROAD's pin access give different counts. OpenROAD agreed with the
definition below on every case, in R0 and MX.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - question
     - what OpenROAD does
     - case
   * - which vias pin access tries
     - L1M1_PR, and L1M1_PR_R with the pad turned; a point is kept where either fits
     - acc_dirs F at (0.69, 1.19): the long pad 0.11 from an obstruction, the turned pad 0.14
   * - whether N and S stubs count on met1, whose preferred direction is horizontal
     - they do, at met1's width
     - acc_dirs G at (2.07, 1.19), open only to the north
   * - how far a stub reaches
     - 3 x 0.14 um from the point and 0.07 um of end extension
     - acc_dirs J at (4.37, 1.19): an obstruction 0.60 um east blocks it
   * - how spacing is measured between corners
     - Euclidean
     - acc_dirs H at (2.99, 1.19): pad corners 0.10 and 0.13 um apart each way, 0.164 um in all
   * - whether a stub may leave the cell
     - it may; only the via's pads must lie inside the outline
     - elINV_1's A at x = 0.23, whose W stubs run past the cell's left edge
   * - a pin with no access point at all
     - pin access stops with DRT-0073 and stores nothing, which the cross-check reports as a failure
     - ``tests/access/test_crosscheck.py``

One weakness stands without a fix. A stub that leaves the cell is counted as OpenROAD counts it for
a lone cell, but in a placed row a neighbour's met1 can block it, so a point on the cell's edge track
can be lost in a block. The definition stays OpenROAD's, because the cross-check must agree with it.
A pin that loses every point in a block shows in the block's router violation count.

Our sky130_fd_sc_hd baseline (``reports/access.md``) counts few on-track points on the kit's input
pins (5 of 14 at two or more), because many kit pins lie between the li1 tracks at x = 0.23 + 0.46 i.
OpenROAD reaches them at half-track and centre points, which the on-track figure leaves out.

Review of the routing change
============================

The routing change (lazy connectivity cuts in elgen, met1 rises and strip landings in the grid, fixed
assignments, the peer's cuts and routing calls) went to one reviewer with the issue's requirements,
the changed plan (*Elbrix architecture*, sections 2, 3, 4 and 11) and ``src/problem-format.md``
only. Five findings, each with the failing case; two more came up while the work was built (W1,
W2).

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run, state
   * - R1
     - Vias on adjacent access rows of one track, joined by a rise, were allowed, though their mcons
       stand 0.17 um apart (ct.2, 0.19 um) and the pads beside a rise break m1.2.
     - high
     - Fixed: vias on adjacent rows of one track always clash, and the problem builder refuses a
       template where they would not (``src/problem.cpp``).
     - ``tests/peer/test_families.py`` ("via pads on one track", with and without a rise, just past
       and at the limit); KLayout deck clean on elINV_1 and elCONB_1 as solved again
   * - R2
     - Wires and rises could close a met1 ring around a hole under m1.7 (0.14 um2): elINV_1's and
       elCONB_1's optimum held a 1 x 1 ring.
     - high
     - Fixed: rings of 1 x 1, 2 x 1 and 1 x 2 grid cells are forbidden, from the hole's area
       against the new rule ``met1_min_hole = 0.14 # m1.7`` in ``tech/elsite.toml``.
     - elINV_1 and elCONB_1 solved again (``reports/generator.md``); KLayout deck clean
   * - R3
     - A ``[routing]`` table with nothing in it was read as a full routing by elgen and as no
       routing by the peer, so the two decided different problems.
     - medium
     - Fixed: both readers refuse ``[routing]`` without ``[routing.nets]``.
     - ``tests/cases/gen/routing/garbled/empty_routing.toml`` in ``tests/peer/test_routing_cases.py``
   * - R4
     - There was no known mux layout yet, so "the model admits the mux" rested on nothing.
     - high
     - None yet. Blocks of the mux solved by elgen as sub-cells compose, with the rest of the routing
       decided by elgen, into five of the six blocks (22 and 21 sites), but every way tried of adding
       the sixth at 26 to 28 sites was refused or left undecided (below).
     - open: ``plan:case:mux-known-layout``
   * - R5
     - The peer's default encoding (flow) was justified by elINV_1 and elCONB_1 alone, where the
       issue asks for the mux's routing calls.
     - medium
     - Fixed: the routing bench was run on elMUX2B_1 (20 master placements at 26 sites, four
       encodings). The flow decided each call in a median of 5.0 s and the cuts in 6.8 s, so the peer
       keeps the flow, and ``src/problem-format.md`` now gives these figures.
     - ``reports/routing-calls.md``
   * - W1
     - The grid had no met1 between two access rows on one track and no via landing on a short li1
       strip: a buffer of two inverters (tstRO in the mux's derivation) took 5 sites where the
       template allows 4.
     - medium
     - Fixed: met1 rises (``rise:j:i``, reaching ``rise_end = 0.07`` um past both rows, m1.1 wide)
       and a via landing on li1 bars of any length that meet li.6 with the nodes beside them.
     - ``tests/peer/test_access_geometry.py`` (hand-derived access points with rises);
       ``tests/peer/test_families.py`` (via landing, li.6)
   * - W2
     - The peer's reader of fixed assignments dropped the nets of nodes that the problem itself
       fixes, so it refused tstNFING_1's solution that elgen accepted.
     - high
     - Fixed: fixed nodes keep their net in both readers.
     - ``tests/peer/test_routing_cases.py`` (tstNFING_1 accepted by both)

The known mux layout was searched for as follows, on 2026-12-20, with a build of elgen that also
takes a partial fixed assignment (the listed nodes, edges and flags fixed, the rest free); that build
was a scratch copy and is not kept. Blocks of the mux were first solved by elgen as cells of their
own: the S inverter (3 sites), one side's Isolator and Trimmer (4), one side's pass transistors and
pfet half (5), the restorer with the output inverter (5, and 4 without the rows reserved), and one
side's Isolator, Trimmer and pass devices together (9). Then:

- All six blocks side by side at 25 to 30 sites, in more than twenty orders, mirrorings and gaps,
  with the blocks' routing or only their li1 fixed and every other shape free: refused after 72 to
  1,238 s, or undecided when stopped after 10 to 60 minutes of one core.
- One block at a time, the li1 of the step before fixed and met1 free: five of the six blocks
  route together (the S inverter, side 0, pass 0 and the restorer with pass 1 at 22 sites in 16.5 s,
  or with side 1 at 21 sites in 69 to 176 s), and so does everything but side 1 with its 4 or 6 sites
  kept free (26 and 28 sites, 110 to 652 s). Adding the sixth block was refused (390 to 1,781 s)
  or undecided when stopped after 20 to 60 minutes, in every way tried.
- Three whole placements of that family as routing calls of the committed elgen (placement only,
  rlimit count 1,000,000,000): undecided when stopped after 14, 49 and 55 minutes; the peer's flow
  on one of them was undecided when stopped after 48 minutes.

The steps that fail are those where the last block needs two nets from the far end of the cell,
across blocks whose li1 is already fixed. In every order of the six blocks some boundary is crossed
by four of the nets S, SB, R, M, G0 and G1, which share five met1 rows with the pins' access points.

Review of the placement-first change
====================================

The placement-first search (the master, the density bound, routing calls, placement cuts and their
cut files, the stage-by-stage re-proof, the peer's own encoding) and constraint 9 (clusters) went to
one reviewer with the issue's requirements, the plan's section on the generator (*Elbrix
architecture*, section 3) and the changed ``src/problem-format.md`` only. The reviewer worked cases
through the text and ran nothing. Nine findings, each with the failing case:

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run, state
   * - P1
     - A placement cut re-proved as "a routing call" would fix every device: with D1 at one place
       and D2 at two, a core naming D1 alone, from a refutation of {D1, D2 at the first}, passes that
       check and removes {D1, D2 at the second}, which routes. A cut with no width, from a
       refutation at 5 sites, blocks the placement at 6 where it routes. And the plan defined no
       field for a cut or a bound that a reader could refuse.
     - high
     - Fixed in the text and kept in the code: a cut's condition fixes the named devices only, every
       other device free, at any width up to ``max_sites`` when no width is named. Placement cuts
       go into the cut file (``elbrix-cuts/2``, ``placement_cuts``), which both readers check by
       form; elgen re-proves each by its condition and the peer checks each before use.
     - ``tests/peer/test_placement_cuts.py``: a false cut (MN of elINV_1 at column 2, alone) is
       caught by elgen's re-proof and by the peer; each solver reads the other's cuts; garbled
       fields refused by elgen; ``tests/peer/test_cuts.py``: the peer's reader
   * - P2
     - The re-proof never checks that the solution is one: a routing call that stopped with a net in
       pieces would pass every stage.
     - medium
     - Fixed: the re-proof's first stage takes the solution with every variable fixed in a fresh
       solver and accepts it only with every net in one piece. (elgen's routing calls already
       return only connected solutions; the stage checks that in a fresh solver.)
     - every solve runs it; no planted test (it would need a broken solver)
   * - P3
     - With no inputs, "least above l0" read as "every input above l0" is vacuously true, so the
       call above the best routes for ever in one encoding and ends at once in another.
     - medium
     - Fixed: with no inputs nothing is above; the search ends at the first routed placement. Both
       solvers did so already.
     - elCONB_1 (no inputs) in ``make peer`` and ``make generator-bench``
   * - P4
     - Constraint 9 fixes more than each cluster's order: two clusters never interleave, in both
       rows together. Two transmission gates whose shared-column layout interlocks need four gate
       columns as clusters where two would do, and the report listed only the orders.
     - medium
     - Fixed in the report: ``fixed_beforehand`` also states that no two clusters interleave. The
       mux's clusters are the blocks of the known-layout search (doc above); no known layout
       exists to be checked against them (``plan:case:mux-known-layout``).
     - the cluster cases of ``tests/cases/gen/master``
   * - P5
     - The search had no stated end when nothing routes, and no width bound.
     - medium
     - Fixed in the text: the search stops at ``max_sites`` with the problem infeasible (the code
       did so); the width bound is the least width at which the master has a placement before any
       cut, and the report gives it.
     - ``tests/gen/reproof.sh`` (elCONB_1 in 3 sites, infeasible); ``reports/generator.md``
   * - P6
     - Mirror symmetry was undefined: a break in one solver only would make the two solve different
       problems.
     - medium
     - Fixed in the text: neither solver breaks mirror symmetry. The issue's case of a problem the
       mirror does not map onto itself guards a break that does not exist, and was not built.
     - none needed while nothing is broken
   * - P7
     - The master is not placement-only, as the architecture describes it: it holds every routing
       rule but connectivity, and its per-pin access bound is not "from the placement alone".
     - medium
     - None: a deliberate change. The master is the problem without constraint 8, a stronger
       relaxation than the placement rules alone (it refutes elMUX2B_1 up to 17 sites by itself),
       and its access counts for a placement bound every routing of that placement. The note says
       so (``src/problem-format.md``, Placement first).
     - the width bound in ``reports/generator.md``
   * - P8
     - ``cflip`` has no key in a fixed assignment; small cells may name clusters, which the issue
       leaves to larger cells.
     - low
     - Fixed in the text: ``cflip`` follows from the places. The library's cells of six devices or
       fewer name no clusters; test cells may, to show what a cluster does.
     - the cluster cases
   * - P9
     - "li1, met1, poly" could be read as the only layers whose arcs count in the density bound.
     - low
     - Fixed in the text: every arc, whatever its layer; shared diffusion is one node.
     - none needed

The reviewer found no fault in the density bound (it is the connectivity cut whose inside is all
left of the line), in placement cuts with a width or an access pair as the search goes on, in the
master's access as an upper bound, or in the order of widths and the stopping rule.

Three more came up while the cases of ``tests/cases/gen/master`` were built:

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run, state
   * - W3
     - Two devices of one row four gate columns apart are forbidden (difftap.3 between separate
       diffusions) even when a third device between them shares both contacts, so a diffusion holds
       two devices at most. A three-high stack (a NAND3, or MNS between MI0 and MNR in elMUX2B_1)
       cannot be drawn, and cells come out wider than the template allows.
     - medium
     - None yet: constraint 6 needs a shared-chain case (distance 4 allowed with a device of the
       row at the midpoint), in the problem file and both solvers, and the cells solved again. It
       changes the problem that the mux's search of this issue ran on, so it is left for its own
       change.
     - open: ``plan:case:three-device-diffusion``
   * - W4
     - The peer's master learned only from the cores of its routing calls when they ran on the
       flow, and CP-SAT's sufficient assumptions named most of the placement: tstNEXTW_1 took 33
       master calls (about 10 minutes) where the cuts took 3 (23 s).
     - medium
     - Fixed: the placement-first search of the peer takes cuts by default, which its routing calls
       hand to the master; a lone routing call and the whole model keep the flow.
     - ``tests/peer/test_solve.py`` (the default per scheme); the cases run on the default
   * - W5
     - No cell of six devices or fewer was found with a placement that every placement rule admits,
       that does not route, and that the density bound keeps from the master: at every line five
       met1 wires and the li1 row at 1.19 um are open to any net, and six devices put few nets
       across one line.
     - low
     - None: the case stays in as a listed miss (the master proposes tstNEXTW_1's ``apart.toml``).
       Whether the bound refutes any width of elMUX2B_1 by itself was not measured.
     - ``tests/peer/test_master_cases.py::test_bound_skips`` (xfail), ``plan:case:bound-skips``

``make generator-bench`` (2026-12-20, ``reports/generator.md``) proves elINV_1 and elCONB_1 with both
solvers and does not prove elMUX2B_1. Under its six clusters the master alone has no placement below
18 sites. At 18 sites elgen proposed 46 placements, none routed (each cut named 1 to 7 devices of a
core minimised by z3), and the master then had none left, after 3,695 s of one core. At 19 sites 54
more did not route before z3's largest count ran out (7,665 s). These are the search's findings
and are not re-proved. The peer did not get past 17 sites within a deterministic time of 600, with
cuts or with the flow. The one-finger mux (``tests/cases/gen/mux``) went the same way: no placement
routed up to 16 sites, and the count of 1,000,000,000 ran out at 17.
