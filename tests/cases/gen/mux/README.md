# The one-finger mux

`tstMUX1F_1` is elMUX2B_1 with one finger in each pass transistor (14 devices), under the same six
clusters. It is the issue's one-finger case for the placement master. The two-finger cell is the
library's (DR30), so this one is a case and not a cell.

It is not proved, so no test runs it. One run of elgen, `build/elgen/elgen --rules
tech/elsite.toml --cell tests/cases/gen/mux/tstMUX1F_1 --out OUT --trace` at the case's count of
1,000,000,000, on 2026-12-20 (niced, beside the generator benchmark), gave:

| width, sites | what the search did |
|---|---|
| 1 to 15 | the master has no placement (the width bound is 16) |
| 16 | 12 placements proposed, none routes; the master then has none left (rlimit count 862,667,838, 1,084 s) |
| 17 | 2 placements proposed, neither routes; the count ran out in the third routing call (1,220 s) |

These are the search's findings and were not re-proved, because the run ended unknown. Each
placement cut named 3 to 5 devices. The row `plan:case:mux-one-finger` of `signoff/pending`
stands until both solvers prove the case.
