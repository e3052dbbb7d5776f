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
*State:* not built yet; ``signoff/pending`` row ``plan:case:boost-with-trimmer-off``.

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
*State:* not built yet; ``signoff/pending`` row ``plan:case:swing-over-histories``.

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
     - open: build order 5; named in the closing note of this issue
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
