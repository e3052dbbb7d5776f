elgen's general model could not settle the width level of elMUX2B_1 within z3's largest rlimit
count.

- **Setup.** A copy of `cells/elMUX2B_1` with `rlimit = 4294967295` and `max_sites = 16` was solved
  by `elgen --rules tech/elsite.toml --cell <copy> --out <folder>`, one core, on 2026-12-20. This is
  what `make mux2b-trial` now runs; the target was written after this run.
- **Problem.** 11 nets, 14 devices, 417 nodes, 479 edges, 2,156 clauses and 320
  access-point candidates.
- **z3.** It ended unknown (sat.canceled) after an rlimit count of 4,294,967,295 of 4,294,967,295,
  with nothing written. The run took 52 min 37 s (3,144 s user) and 685 MB.
- **An earlier attempt** asked for a count of 5,000,000,000 and stopped at 705,032,704. That is the
  same count less 2^32, because z3 takes rlimit as a 32-bit parameter. elgen now refuses a count
  past 4,294,967,295 (ctest `gen_readers`).
- **The CP-SAT peer's encoding** (its `Encoding`, driven width by width from a scratch script that is
  not committed) on the same problem, one worker and seed 0, with a
  deterministic limit of 300 per width. It proved every width up to 13 sites infeasible: 13 sites
  took 26.7 deterministic units (576 s). At 14 sites it was stopped undecided after 41 minutes.
- **For the layout step.** Under the grid model the cell needs at least 14 sites (6.44 um, 15.3 um2 at 2.38 um). The kit's
  mux2_1 is 9 sites at 2.72 um (11.26 um2). The layout step must fix the device order inside
  clusters (review G1) for the solve to finish.
