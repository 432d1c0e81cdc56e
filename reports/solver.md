# Solver figures

Every figure below comes from runs on the development machine (8 cores shared
with other runs, one solver worker a run, CP-SAT 9.15.6755, seed 1), on the
models that the crate of this change writes. Conflict counts repeat from run
to run with one worker and a fixed seed; wall times vary with the load on the
machine and are given only as a guide.

## Library

`switchslice cells` (and `make`) builds each cell with the limits its module
states: four times the benchmark work of each stage, in thousandths of
CP-SAT's deterministic time.

| Cell | Units | Fingers | Placement | Variables | Constraints | Stage | Search | Status | Conflicts | Work | Objective |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_2 | 1 | 4 | fixed by hints | 9,651 | 13,094 | length | LP | OPTIMAL | 221 | 4,005 | 13,607 |
| inv_2 | | | | | | balance | LP | OPTIMAL | 3,194 | 16,210 | 1,003 |
| tapslice | 1 | no model | | | | | | | | | |

inv_2 solved both stages in about 45 s on an idle machine, and two solves of
its model gave the same conflicts and work. The length optimum, 13,607, is
the same as the first generator's (40 edges and 7 mcons), which took
7 min 18 s for three stages. The balance optimum is 100.3 ohm of wiring
mismatch between MP0's and MN0's paths (the objective is in tenths of an ohm),
exact now that the dead band is gone and each path stops at the first vertex
of its terminal.

## Benchmark

`make bench-solver` emits and solves the circuits in `tests/cases/bench/`
(free placement) and the two-unit test circuits in `tests/cases/slices/`
(fingers fixed by hints), each with the pin plan in its case file. The table
is the output of `make bench-solver` for the commit that adds this report;
the work limit of each stage is four times the work in the case file (a case
that has not closed carries 30,000, the budget it was measured with, or 25,000
for twounit_buf's length). Each stage shows
its status, objective, conflicts and work.
Wall is the solver's time for all stages of one case, with the six cases
solved at once.

| Case | Units | Fingers | Placement | Nets | Variables | Constraints | Root LP bound | length | balance | Wall (s) | One unit fewer |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 | 1 | 4 | free | 4 | 7,295 | 13,548 | 5,591.1 | FEASIBLE / 645,238 / 120,000 | not run | 378.3 | none (one unit) |
| mux2p_1 | 1 | 6 | free | 8 | 11,557 | 22,250 | not reached in 100,000 iterations | OPTIMAL 19,048 / 69,135 / 15,167 | OPTIMAL 1,783 / 140 / 147 | 57.8 | none (one unit) |
| xor2x_1 | 2 | 10 | free | 8 | 25,897 | 50,144 | not reached in 100,000 iterations | UNKNOWN / 690,927 / 120,000 | not run | 471.8 | ruled out by finger count |
| booth_sel_1 | 2 | 14 | free | 12 | 35,491 | 70,068 | not reached in 100,000 iterations | UNKNOWN / 518,042 / 120,000 | not run | 458.4 | ruled out by finger count |
| twounit_inv | 2 | 4 | fixed | 4 | 24,365 | 32,464 | 16,665.0 | OPTIMAL 16,665 / 2,788 / 27,691 | OPTIMAL 0 / 0 / 4 | 191.8 | not asked (a test circuit, tall on purpose) |
| twounit_buf | 2 | 6 | fixed | 5 | 29,772 | 39,348 | 18,707.0 | OPTIMAL 18,709 / 11,238 / 96,066 | FEASIBLE / 55 / 4,000 | 682.4 | not asked (a test circuit, tall on purpose) |

Total conflict count: 1,937,563

Every stage that ended FEASIBLE or UNKNOWN spent its work limit without a
proof, so `make bench-solver` exits non-zero. These are the open figures of the benchmark:

- inv_2 with free placement: the length stage is not proved within its
  work limit. No search proved it within 300 s in the runs below.
- xor2x_1 and booth_sel_1, the two-unit circuits with free placement: the
  length stage finds no layout within its work limit.
- twounit_buf (two units, fixed placement, six fingers): the length stage
  closed at 18,709 only after 11,238 conflicts and 682 s, and the balance
  stage is not proved within its work limit.
- The root LP bound of mux2p_1, xor2x_1 and booth_sel_1 is not reached within
  100,000 GLOP iterations. These models carry trees, whose depth labels give
  a weak and slow relaxation; the bound is a figure of the table only.

Both two-unit benchmark circuits are ruled out at one unit by their finger
runs, so no one-unit-fewer model had to be solved.

The z3 cross-check of the smallest case was run on inv_1
(`tests/cases/slices/inv_1.json`, two fingers fixed, the smallest circuit the
crate takes): z3 gave up its length stage at an rlimit of 100,000,000 after
280 s, where CP-SAT proved 8,164 in 387 conflicts. No bench circuit has been
cross-checked by z3, so the test that the smallest benchmark case gives the
same optimum under z3 is not met.

## What was measured

Each change was judged on the benchmark circuits. Unless a row says
otherwise, the pin plan fixes every port's row and track.

mux2p_1 (six fingers, free placement), length stage:

| Model | Search | Result |
|---|---|---|
| per-terminal flows, pin plan with rows only | LP | not closed after 17 min |
| one integer flow a net and balance flows only, rows only | LP | not closed after 17 min |
| per-terminal flows | LP | OPTIMAL 19,048 in 2,376 conflicts, 188 s and 205 s |
| per-terminal flows | LP search on placement first | no layout in 240 s |
| per-terminal flows | LB tree search, cut level 0, or eager LP rows | not closed in 300 s |
| per-terminal flows | cores, no LP | OPTIMAL in 71,221 conflicts, 168 s |
| one integer flow a net, balance flows only | cores | OPTIMAL in 77,493 conflicts, 106 s |
| trees (parent and depth), balance flows only | cores | OPTIMAL in 78,771 conflicts, 86 s |
| trees and no dangling vertex | cores | OPTIMAL in 67,112 conflicts, 33 s unloaded |
| the same without the no-dangling rule | cores | OPTIMAL in 67,815 conflicts, 54 s |
| trees and every terminal's flow | cores | OPTIMAL in 78,191 conflicts, 98 s |
| trees and a row-span bound a net | cores | OPTIMAL in 76,337 conflicts, 67 s |
| trees | LP | not closed in 300 s |

inv_2 (four fingers), length stage:

| Model | Placement | Search | Result |
|---|---|---|---|
| first generator (857fd63), ports free | fixed | LP | OPTIMAL 13,607 in 1,499 conflicts, 359 s |
| trees | fixed | cores | OPTIMAL 13,607 in 357,647 conflicts, 189 s |
| trees and every terminal's flow | fixed | LP | OPTIMAL 13,607 in 641 conflicts, 14 s |
| every terminal's flow, no trees | fixed | LP | OPTIMAL 13,607 in 221 conflicts, 19 s |
| trees | free | cores | bound 10,540 after 188 s, not closed |
| trees, every terminal's flow | free | LP | bound 10,825 after 160 s, no layout |
| per-terminal flows | free | LP search on placement first | found 13,607 at 56 s, bound 5,782 at 150 s |

A fixed placement leaves a routing problem whose LP bound is close to its
optimum, so the model then gives every terminal a flow and is searched by LP.
With free fingers the LP is weak, and trees searched by cores were the fastest
on every case that closed. Depth labels with the LP search found no layout at
all for a two-unit cell: inv_2 in unit 0 of a two-unit cell, hinted, found no
layout in 150 s with them and closed at 12,586 in 1,023 conflicts (64 s)
without them, which is why a fixed placement uses flows and no trees.
Interleaved search was tried as well, but it runs more than one thread and
found no better layouts.

Balance stage, in whole ohms as the weights were then (the dead band of 52
ohm was in force in the first row):

| Case | What is held | Result |
|---|---|---|
| inv_2, fixed | placement, ports, net A, with the band | OPTIMAL 52 in 6,489 conflicts, 50 s |
| inv_2, fixed | the same, exact | OPTIMAL 104 in 1,960 conflicts, 25 s |
| mux2p_1 | the length optimum only | 130 found at 5 s, not proved in 150 s by cores, LP or no LP |
| mux2p_1 | the placement as well | not proved in 150 s |
| mux2p_1 | placement, ports and the nets with no balance path | OPTIMAL 130 in 569 to 1,580 conflicts, about 1 s |

The tie-break stage of the first generator cost 2,214 conflicts against
1,499 for the length stage on inv_2, so it was dropped. The one-worker solve
with a fixed seed gives the same views on every rebuild; `tests/cli.rs`
builds the library with one job and with eight and compares every view byte
for byte, and signoff's rebuilt check compares the committed views with a
rebuild.

## Conflict limits

CP-SAT applies `max_number_of_conflicts` to each of its inner searches apart,
so it does not bound a stage: inv_1's length stage closed at 387 conflicts
under a limit of 386. The limits are therefore on deterministic time, which
bounds the whole stage and repeats with one worker: one thousandth short of
inv_1's benchmark work (1,561) fails its length stage and one thousandth over
closes it (`tests/cli.rs`).

## Circuits the template cannot hold in one unit

The first mux2p_1 benchmark circuit (a GDI mux with a level restorer and an
output inverter, four fingers a band) was INFEASIBLE in one unit: its nfet
band has a pass device and three fingers to VGND, four nets of odd degree and
so two runs, which need five slots. The crate now counts runs and refuses
such a height before any model is written.
