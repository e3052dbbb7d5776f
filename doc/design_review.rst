Design review: cases from the second review of the plan
=======================================================

The second review read the plan and the specification; nothing was simulated there. Each case is
entered here in the project's words, with what the project did about it. A case for a part that is
not built yet has its rule in that part's description and a row in ``signoff/pending``.

1. Boost counted with the Trimmer's pull-up
-------------------------------------------

*Holds for the plan.* In the boosted mux the Trimmer (a PMOS from the pass-transistor gate to VDD,
gated by the restorer output) restores the gate to VDD once the high level has propagated
(*FPGA Interconnection Networks with Capacitive Boosting in Strong and Weak Inversion*, Section 3.2).
A bench that takes "rise of the gate above its level before the edge" over the whole edge counts
that restoration as boost: with almost no coupling (0.05 V) the rise reads about 0.7 V and
mux2b_boost, mux2b_peak_floor and mux2b_peak_ceiling all pass.

*Rule:* the boost is measured in a window that ends when the Trimmer's gate has fallen by 10 % of
VDD, and the least over all histories is reported (``benches/README.md``, mux2b_boost).
*State:* built (DR16 in the table of the select-edge study below).

2. XOR-gated ring oscillator that neither stops nor restarts cleanly
--------------------------------------------------------------------

*Holds for the plan.* An XOR in the loop used as enable adds an edge when its other input toggles;
the loop becomes non-inverting with two edges in flight, keeps toggling with period T, and a
re-enable before the edges merge launches a third, so the counter reads 3x the true frequency.
No check of sign-off (DRC, LVS, routing, spec rows) would see it.

*Rule:* the ring stops through an elMUX2B_1 that selects an elCONB_1 constant for longer than one
lap, and the XOR's select stays at the inverting polarity (``structures/README.md``).
*State:* not built yet; ``signoff/pending`` row ``plan:case:ring-restart-one-edge``.

3. Swing taken from a good edge, hiding a degraded one
------------------------------------------------------

*Holds for the plan.* A swing defined as the run's maximum minus its minimum takes its low level
from a boosted data edge and hides a select edge after which the output settles short of the rail
(at ss, S rising with A1 = 1: the mux node stops near a threshold below VDD and the restorer output
settles at about 0.15 V with static current). The logic check can still pass through the output
inverter.

*Rule:* the swing is the lowest settled high minus the highest settled low over every history,
select edges, slow data edges and a long high hold included (``benches/README.md``, mux2b_boost and
mux2k_keeper).
*State:* built for mux2b_boost (DR18 below); mux2k_keeper is not built yet, ``signoff/pending`` row
``plan:case:swing-over-histories``.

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
     - The access point is redefined as OpenROAD decides it, stubs included, in the access
       scorer's issue (DR21).
     - open: build order 3 (``plan:figure:access-cross-check``)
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

The plan review's cases on the boosted mux, as the schematic study answered them. The study is
``make study`` (``reports/mux2b-study.md``, 8 cores, 2026-12-20). The bench is mux2b_boost, run by
``signoff run signoff/elbrix.toml -D set=central`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run, state
   * - DR1
     - S rising with A1 = 1 held: the thesis circuit leaves M at 0.49 V (tt) and 0.31 V (ss) 3 ns later,
       and X never rises. A Keeper on M, or a restorer with p/n = 1, leaves the same case failing.
     - high
     - pfet halves MQ0 and MQ1 (gates S and SB) beside the pass transistors take M to the selected
       input's rail after any select edge. The Trimmer's gate stays at R, and no Keeper is needed.
     - met on the schematic: settle error 0.0 % and swing 100 % at tt and ss over every history
       (study; mux2b_settle and mux2b_swing met by signoff on the schematic)
   * - DR2
     - The gate node's memory: the A1 rise after a settled start takes 123.9 ps (tt) and 192.0 ps
       (ss); 0.1 ns after a select edge it takes 160.6 ps and 246.8 ps, 30 % and 29 % slower.
     - medium
     - None yet: Liberty will hold the settled start, and the slower histories are a listed miss for
       the circuit.
     - open: ``plan:figure:mux2b-history-delay``; arcs after the layout (build order 5)
   * - DR16
     - The Trimmer's pull-up read as boost.
     - high
     - The boost window ends when R has fallen by 10 % of VDD. A twin of the cell, with each
       measured rising edge held back one step, takes off the Isolator's own charging after a select
       edge.
     - ``tests/bench/test_boost.py``: a 0.05 V coupling followed by the Trimmer's pull to 1.8 V reads
       0.05 V; charge sharing agrees with the bench's boost to 1.00 (tt) and 1.07 (ss) (study, hand
       checks)
   * - DR18
     - Swing taken as max minus min hides a degraded select edge.
     - high
     - Lowest settled high less highest settled low over every settle point; a level on the wrong
       side counts as it lies.
     - ``tests/bench/test_boost.py``: R at 0.15 V after a select edge beside a data edge to 0 V reads
       91.7 %; 0.035 V and 0.037 V either side of 98 %
   * - DR19
     - The floor VDD-VP exists only just after a select edge.
     - high
     - Data edges 0.1, 0.3 and 1 ns after each select edge, both senses; VP from the lowest pre-edge
       level. The floor is 0.79 V (tt) and 0.48 V (ss) with the wiring estimate, 0.1 ns after S
       falls. The Isolator-alone transient is within 0.04 V of the bench's gate at 0.1, 0.3 and 1 ns.
       The least boost is always one of these histories: 0.243 V (tt) and 0.152 V (ss).
     - open: ``plan:figure:mux2b-boost-doubled-c``; the headroom to 2VDD-VP at ss, -0.049 V on the
       bare schematic (``elbrix:spec:mux2b_peak_ceiling/schematic``)
   * - DR20
     - The schematic lacks half the gate node's capacitance.
     - high
     - Every CDL device carries ad, as, pd and ps. The study adds a wiring estimate and runs once more
       with the gate's non-coupling capacitance (0.84 fF tt, 0.95 fF ss) added again.
     - open: with it doubled the least boost is 0.112 V (tt) and 0.066 V (ss), so the circuit is not
       accepted yet (``plan:figure:mux2b-boost-doubled-c``)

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
     - ``reports/mux2b-study.md`` (bare schematic, step check); signoff on the schematic: 1.927 V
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

The reviewer also checked and found no fault in the swing over all eight select-edge histories,
glitches on X across select edges with both inputs high, start-up with VDD ramped over 1 ns, the
Trimmer's own gate-to-drain voltage, slow 1.5 ns edges, and the CDL's ad, as, pd and ps.
