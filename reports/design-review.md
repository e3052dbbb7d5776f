# Design review: the project's table

Each finding of the plan's design review (DR1 to DR15), with the test or run of the project that
shows it, or `open` and the step of the build order (architecture, section 13) that will. Figures
named "the 2-core run" come from `taskset -c 0,1 bash .ci/run` on a clean clone with shared/ beside
it and an empty HOME, on 2026-12-19 (this machine: 8 cores, pinned to 2).

| id | finding, short | shown by | state |
|---|---|---|---|
| DR1 | elMUX2B_1 with A1 = 1 held and S rising may stop below the restorer's threshold | the select-edge study at tt and ss (`make study`, reports/mux2b-study.md): the thesis circuit fails it, the pfet halves MQ0 and MQ1 mend it; signoff logic on elMUX2B_1 and elXOR2_1 after their layouts | met on the schematic; logic open until build order 5 |
| DR2 | the boosted gate node has memory; Liberty vs signoff's settled start | mux2b_boost's history cases (study: 0.1 ns after a select edge the A1 rise is 30 % slower at tt, 29 % at ss); signoff arcs on elMUX2B_1 | open: `plan:figure:mux2b-history-delay`; arcs at build order 5 |
| DR3 | the central block names cells not drawn yet (MIN_BUF, FILL_CELLS) | `flow/block.sh`: no buffering or repair, gaps filled with elTAPVPWRVGND_1 (one site, so every gap fills); signoff `routed` in both sets | shown for the elINV_1 block; the block with every central cell is build order 7 |
| DR4 | one limits file and one Liberty for both sets | `signoff/elbrix.toml` (`name = "elbrix-$set"`, includes `spec/elbrix.limits.toml`, `spec/$set.limits.toml`, `signoff/cells-$set.toml`), a Liberty per set (`build/lib/central`, `views/lib`); `make check` runs `-D set=central` and `-D set=full` | shown: in the 2-core run, central ends SIGNOFF OPEN with only the mux2b rows open, full with the mux2k row too |
| DR5 | a build that writes into views/ compares each view with itself | the build writes under `build/` only; `make views` copies; `[[rebuilt]]` in `signoff/cells-full.toml` compares `views/{mag,lef,lib,verilog}` with `build/` | shown: signoff rebuilt, 9 of 9 items, in every CI run |
| DR6 | OpenROAD's pin access skips pins with no net | the access cross-check | open: build order 3 |
| DR7 | capping counts at 3 hides the scorer fault | the scorer fault on a tests/cases cell | open: build order 3 |
| DR8 | the dropped-spacing fault may never fail drc | `tests/faults/drop_spacing.patch` drops poly.2 between poly lines one column apart from the z3 encoding; its `[[fault]]` in `signoff/cells-central.toml` rebuilds elgen and writes only elCONB_1 into `views/mag` of the copy (`tests/faults/build_one_cell.sh`); ctest `gen_drop_spacing` shows elCONB_1 narrowing from 4 sites to 3 without the rule | shown: `signoff run signoff/elbrix.toml -D set=central` on 2026-12-19 (8 cores), faults 1 of 1, drop_spacing caught by drc |
| DR9 | characterisation at a naive script's rate takes hours | `python -m elbrix.char run`: one ngspice process per cell, arc and corner, grid swept inside the deck, adaptive step; runs and seconds per run in the CI log | shown: the 2-core run made 8 ngspice runs, 7.3 s per run (longest 13.7 s, 208 cases), 30.0 s wall on 2 workers, for 3 cells at 2 corners |
| DR10 | a four-level optimum proved three times is out of reach for large cells | elgen's objective has three levels (width, least access, sum), routing as feasibility, solved level by level and re-proved; the CP-SAT peer proves the same levels; per-cell counts and times in `reports/generator.md` | shown for the general model in `make peer` on 8 cores, 2026-12-19 (`reports/generator.md`): elINV_1 15,019,089 rlimit (solve and re-proof), 4.6 s, CP-SAT 11.7 s; elCONB_1 23,197,048, 9.5 s, CP-SAT 6.2 s; elTAPVPWRVGND_1 2,144, 0.02 s. Not shown for large cells: a 12-device elMUX2B_1 draft found no layout in 30 core-minutes (doc/design_review.rst, G1); its issue fixes the order inside clusters |
| DR11 | build steps too big for one issue | each issue's closing note gives its flow-run times | ongoing |
| DR12 | the CI budget scaled from 8 cores | stage times in the CI log; `.ci/run` under `taskset -c 0,1` | shown: the 2-core run of 2026-12-19 (clean clone of 286b7a6, empty HOME, 7 min 10 s), stage times (s): elgen build 25, unit tests 225, extraction 4, characterisation 31, central block 2, peer 19, own checks 1, signoff central 68, signoff full 18; about 9 core-minutes in all. The unit tests take about 7.5 core-minutes, over their 4 |
| DR13 | own checks do not read signoff/pending | the access check's tests | open: build order 3 |
| DR14 | the scorer takes elsite's rows on the kit's cells | the kit baseline on hd inv_1 and mux2_1 | open: build order 3 |
| DR15 | datasheets need the sign-off's results | CI's datasheet step after sign-off | open: build order 17 |
