# Structures

- `central/`: the central block (`central.v`, placed and routed by `flow/block.sh`). Today two chains
  of six elINV_1, and an elCONB_1 whose HI and LO each drive an elINV_1 to a port, between
  elTAPVPWRVGND_1 taps; it grows with every central cell.
- `shuttle/` (not built yet): ring oscillators, delay chains on the thesis wire load, the addressable
  array with its parity tree, output drivers.

## Rule for the XOR-gated ring oscillators (not built yet; `signoff/pending` lists them)

A ring whose enable is an XOR in the loop does not stop: toggling the XOR's other input adds an
edge instead of blocking one, the loop turns non-inverting, and two edges keep circulating until
unequal edge delays merge them; enabling again before then launches a third edge and the counter
reads three times the true frequency (DR17). So each ring:

- stops through an elMUX2B_1 in the loop that selects an elCONB_1 constant while disabled, held for
  longer than one lap, so that every edge in flight is absorbed;
- keeps its XOR's select fixed at the inverting polarity, so that enabling launches exactly one edge;
- has a bench that disables the ring mid-lap, waits, re-enables it and checks that the period is 2T
  (T one lap), not 2T/3, and that the stopped ring does not toggle.
