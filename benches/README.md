# Benches

Plain ngspice decks that instantiate the extracted cells and print `name = value`; signoff runs each
at every corner (`[[bench]]` in `signoff/elbrix.toml`'s files) and judges the figures by the locked
`[[spec]]` rows. Characterisation decks are written by `python/elbrix/char/` at run time.

None of the cell benches is built yet; `signoff/pending` lists them. What each must measure is fixed
here first, so that the bench is written to it.

## mux2b_boost (elMUX2B_1; spec rows mux2b_peak_floor, mux2b_peak_ceiling, mux2b_boost, mux2b_oxide, mux2b_swing)

Histories: data edges after a rising edge, after a falling edge and after a long idle; select edges
(both senses) with the new data high and low; a slow data edge; a long high hold.

- **Boost, only while the Trimmer is off.** The rise of the pass-transistor gate above its level
  before a rising data edge is taken in a window that ends when the Trimmer's gate (the restorer
  output, or whatever drives it after the select-edge study) has fallen by 10 % of VDD. After that,
  the Trimmer pulls the gate towards VDD and that rise is not capacitive boost. The figure is the
  least over all histories. (Second plan review, case 1: with the pass gate at VDD-VP, about 1.1 V at
  tt, a coupling of 0.05 V and the Trimmer's pull-up to 1.8 V would otherwise read as 0.7 V of boost.)
- **Peak.** The peak pass-gate voltage, its level before the edge (VDD-VP) and the headroom to
  2VDD-VP, each the worst over all histories.
- **Swing, over every history.** The restorer output swing is the lowest settled high level minus
  the highest settled low level over every history, select edges, slow data edges and a long high
  hold included; never the run's maximum minus its minimum. (Second plan review, case 3: after S
  rises with A1 = 1 at ss, the output may settle at 0.15 V while a boosted data edge elsewhere
  reaches 0 V, and max-min would report 100 %.)
- **Oxide.** The largest Vgs or Vgd of either pass transistor over the whole run.

## mux2k_keeper (elMUX2K_1; spec row mux2k_swing)

The same histories; the swing as for mux2b_boost, over every history.

## mux_compare

Boosted against keeper delay and energy per stage, each stage loaded by the thesis wire segment
(180 ohm, 10.7 fF); reported as goals with no bound.
