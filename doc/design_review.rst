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
