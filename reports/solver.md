# Solver figures

These figures come from `target/release/switchslice cells` on the development
machine (8 cores, one solver worker, CP-SAT 9.15.6755, seed 1, conflict limit
2,000,000 a stage), for the commit that adds this report. CI repeats the same
build on every run. With one worker and a fixed seed the conflict counts
repeat, so the CI log of `make test` can be read against this table.

| Cell | Variables | Constraints | Stage | Status | Conflicts | Objective |
|---|---|---|---|---|---|---|
| inv_2 | 10,123 | 13,444 | length | OPTIMAL | 1,499 | 13,607 |
| inv_2 | | | balance | OPTIMAL | 0 | 0 |
| inv_2 | | | tiebreak | OPTIMAL | 2,214 | 99,355 |
| tapslice | no model | | | | | |

The length objective counts 340 for each li1 or met1 edge of 0.34 um and one
for each mcon. inv_2's optimum of 13,607 is 40 edges (20 on li1, of which 14
are the fixed source/drain strips and gate pads, and 20 on met1) and 7 mcons,
read from the solution's variables: 40 x 340 + 7 = 13,607. The balance stage
ends at 0 because the pull-up and pull-down wiring of MP0 and MN0 differ by
less than the 52 ohm band, and the stage-1 solution already lies inside it.
The tie-break objective is a pseudo-random weighted sum and has no physical
meaning.

The tap slice is drawn by the template and has no model.

## Time

inv_2 took 7 min 18 s to solve in that run (model written 21:06:16, solution
written 21:13:34). The length and tie-break stages each take about 3 to 4
minutes, almost all of it in the level-2 linear relaxation that CP-SAT solves
at every node. The plan gives the whole library 5 minutes of solving in CI, so
inv_2 alone misses that budget. The cells still to come are larger, so the
solving time has to come down before the central cells are drawn.

What was tried on inv_2, each with the length stage held at its optimum:

| Change | Result |
|---|---|
| Undirected flows, default linearization | length stage bound stuck at 10,092 against 22,448 after 200 s |
| Directed flows (one parent a vertex), default linearization | bound stuck at 4,760 after 280 s |
| Directed flows, linearization level 2 | length OPTIMAL in 1,188 conflicts (before met1 left rows 0 and 7) |
| Balance in milliohms | balance FEASIBLE at 1,212 mOhm, bound 0, after 300,000 conflicts |
| Balance in whole ohms, met1 off rows 0 and 7 | balance FEASIBLE at 26 ohm, bound 0, after 400,000 conflicts |
| Balance with a 52 ohm band | balance OPTIMAL at once |
| Occupancy variables in the tie-break | tie-break OPTIMAL in 220 s; without them 57 s (before met1 left rows 0 and 7) |

## CI

`.ci/run` on a clean clone of commit 7f79af9 (empty HOME, with `shared/`
beside it) ended with SIGNOFF OPEN and exit 0 after 515 s of wall time, of
which the inv_2 solve was the largest part. Its solver log shows the same
conflict counts as the table above (1,499, 0 and 2,214), from a venv on
Debian's Python 3.13 where the development run used Python 3.11. The run of
commit c996915 took 484 s with the same counts.

The z3 cross-check (`--solver z3`) agrees with CP-SAT on the shim's small test
models. It was not run on inv_2, whose model is far beyond what z3 proves in a
useful time.
