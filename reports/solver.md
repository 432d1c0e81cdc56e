# Solver figures

Every figure below comes from runs on the development machine (8 cores, one
solver worker a model, CP-SAT 9.15.6755, seed 1), on the models that the
crate writes at commit 7ed4c2f. Conflict counts and work repeat from run to
run with one worker and a fixed seed; wall times vary with the load on the
machine and are given only as a guide.

## Library

Each cell module places every finger and gives a boundary plan, and each unit
of a cell is routed by its own model (`doc/spec.rst`, cell generator). `make`
solves the unit models of every cell in one queue. In `make cells` on the
development machine (8 jobs) the five unit models of inv_2, mux2p_1 and
xor2x_1 spent 28,285 thousandths of work and took 64 s of wall time, the
crate's check of the build included; no unit model took more than 22 s. With
booth_sel_1's three unit models (2,162, 4,032, and 7,255 and 83 thousandths)
the eight models spend 41,817 thousandths, the committed `LIBRARY_WORK`, in
36.3 s of wall time with 4 jobs (`switchslice cells --jobs 4` at the commit
that redraws booth_sel_1).
fa_1's four unit models (`switchslice cell fa_1 --jobs 4` on the development
machine, at the commit that draws fa_1) all reached OPTIMAL in both stages:

| Unit | Fingers | Nets | Variables | Constraints | Root bound | length | balance | Wall (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 6 | 8 | 17,617 | 23,505 | 25,847 | OPTIMAL 29,932 / 5,864 / 60,382 | OPTIMAL 1,280 / 15 / 25 | 89.9 |
| 1 | 6 | 9 | 20,535 | 27,181 | 24,827 | OPTIMAL 29,589 / 5,196 / 28,223 | none | 65.1 |
| 2 | 6 | 8 | 19,566 | 25,901 | 27,890 | OPTIMAL 32,991 / 633 / 4,756 | none | 10.2 |
| 3 | 6 | 8 | 17,598 | 23,478 | 22,786 | OPTIMAL 25,851 / 1,030 / 6,750 | none | 16.1 |

Each stage shows its objective, conflicts and work. The four models spent
100,136 thousandths in 90.8 s of wall time with 4 jobs, and the length of the
cell is 124,143. With them the library's committed `LIBRARY_WORK` is
141,953. fa_1's gap to a whole-cell optimum is not proved: a whole-cell run of
the four units with the crossings free found no route in 1,200 s with 6
workers. The plan's crossings came from whole-cell runs of units 0 and 1 and
of units 2 and 3 with the nets of edge 1 as ports (191 s and 485 s with 4
workers to a first route), and from unit models over the layers of edge 1 and
the joining units of the supply crossings; unit 0 took 89.9 s only once CO's
track was fixed at the track of that optimum (the same model with CO's track
free had not finished after 300 s). `make bench-solver` was not rerun, so its
tables hold no fa_1 row.

mux2p_1's unit 1 waits for unit 0, because its balance stage measures a
VPWR path that comes from unit 0. The figures per unit model are those of the
table below, which `make bench-solver` repeated to the conflict.

Before this change, whole-cell models took 482 s (mux2p_1) and 296 s
(xor2x_1) in CI, and mux2p_1's balance stage alone spent 291,180 thousandths
where its unit model now spends 2,516.

## Benchmark

The tables are the output of `solver/bench.py --jobs 8` (`make bench-solver`
with eight rows at once) at commit 7ed4c2f; the bench took 26 min 9 s of wall
time, most of it the free-placement search of xor2x_1. Each stage shows its
status and objective, then conflicts and work (and, in the free-placement
table, the runs as the second figure).

Unit models of the library cells and of the two-unit test circuits:

| Cell | Unit | Fingers | Nets | Variables | Constraints | Root bound | length | balance | Wall (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 | 0 | 4 | 4 | 9,651 | 13,294 | 11,904 | OPTIMAL 13,607 / 395 / 2,662 | OPTIMAL 1,003 / 1,529 / 7,147 | 33.8 |
| mux2p_1 | 0 | 5 | 8 | 17,645 | 23,538 | 15,986 | OPTIMAL 17,689 / 484 / 4,200 | none | 10.6 |
| mux2p_1 | 1 | 4 | 5 | 13,181 | 17,741 | 13,263 | OPTIMAL 13,265 / 560 / 3,373 | OPTIMAL 1,259 / 861 / 2,516 | 15.3 |
| xor2x_1 | 0 | 6 | 7 | 15,816 | 21,166 | 17,344 | OPTIMAL 19,387 / 207 / 2,840 | none | 4.8 |
| xor2x_1 | 1 | 6 | 7 | 16,595 | 22,151 | 18,025 | OPTIMAL 18,368 / 336 / 3,561 | OPTIMAL 750 / 760 / 1,986 | 8.7 |
| booth_sel_1 | 0 | 3 | 7 | 12,563 | 17,133 | 7,825 | OPTIMAL 8,167 / 108 / 2,162 | none | 4.0 |
| booth_sel_1 | 1 | 5 | 6 | 14,791 | 19,822 | 14,623 | OPTIMAL 15,644 / 492 / 4,032 | none | 12.8 |
| booth_sel_1 | 2 | 6 | 8 | 16,261 | 21,845 | 20,065 | OPTIMAL 22,791 / 1,155 / 7,255 | OPTIMAL 2,554 / 19 / 83 | 21.8 |
| twounit_inv | 0 | 2 | 4 | 8,959 | 12,408 | 8,843 | OPTIMAL 9,183 / 497 / 2,978 | none | 5.8 |
| twounit_inv | 1 | 2 | 4 | 8,292 | 11,584 | 6,802 | OPTIMAL 6,802 / 134 / 1,436 | none | 2.5 |
| twounit_buf | 0 | 4 | 4 | 10,331 | 14,131 | 11,223 | OPTIMAL 11,566 / 1,172 / 6,819 | OPTIMAL 771 / 6,037 / 16,728 | 46.3 |
| twounit_buf | 1 | 2 | 4 | 8,354 | 11,661 | 6,123 | OPTIMAL 6,123 / 531 / 2,721 | none | 6.4 |

The whole-cell length stage of each two-unit cell, with its module's placement
and the crossings free (`switchslice gap`), against the sum of its unit models
and crossing wires. Every gap is 0. Where the whole cell's crossings differ
from the plan's, the whole cell found another layout of the same length
(mux2p_1 crosses M on li1 track 4 instead of met1 track 3, twounit_buf AN on
met1 track 4 instead of 6); the plans were taken from the earlier solve of the
same model without the one-crossing rule, whose optimum was the same.

| Cell | Units | Variables | Constraints | Whole cell | Conflicts | Work | Wall (s) | Unit models | Gap | Crossings as planned |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| mux2p_1 | 2 | 50,485 | 66,227 | OPTIMAL 32,314 | 13,052 | 165,446 | 513.3 | 32,314 | 0 | no |
| xor2x_1 | 2 | 51,725 | 67,653 | OPTIMAL 39,115 | 4,071 | 48,065 | 161.2 | 39,115 | 0 | yes |
| twounit_inv | 2 | 23,087 | 31,242 | OPTIMAL 17,005 | 4,436 | 44,104 | 166.7 | 17,005 | 0 | yes |
| twounit_buf | 2 | 28,216 | 37,829 | OPTIMAL 18,709 | 3,857 | 54,196 | 174.5 | 18,709 | 0 | no |

The placement search on the circuits with free placement
(`tests/cases/bench/`), whole-cell models with the edge-row rules of the unit
models:

| Case | Units | Fingers | Placement | Nets | Placements listed | Root bound | Variables | Constraints | length | balance | Wall (s) | One unit fewer |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 | 1 | 4 | free | 4 | 158 | 11,564 | 7,716 | 10,850 | OPTIMAL 13,607 / 26 / 2,836 / 20,008 | OPTIMAL 494 / 4 / 5,611 / 12,050 | 91.0 | none (one unit) |
| mux2p_1 | 1 | 6 | free | 8 | 16 | 15,986 | 15,471 | 20,839 | OPTIMAL 19,048 / 10 / 2,696 / 17,360 | OPTIMAL 1,783 / 1 / 107 / 212 | 59.3 | none (one unit) |
| xor2x_1 | 2 | 10 | free | 8 |  | 28,227 |  |  | UNKNOWN / 4 / 43,114 / 466,935 | not run | 1568.6 | ruled out by finger count |
| booth_sel_1 | 2 | 14 | free | 12 |  | 40,130 |  |  | UNKNOWN / 3 / 14,566 / 109,356 | not run | 671.7 | ruled out by finger count |

Total conflict count: 109,623

The booth_sel_1 rows come from `solver/bench.py --cases cell:booth_sel_1` at
the commit that redraws the cell (1,774 conflicts, 39 s); the models of the
other rows did not change with it. The total is that run's count added to
the full run's 107,849. booth_sel_1 is three units tall, so the bench solves
no whole cell for it and its gap is not proved. The total counts every stage
of every run and unit model, the whole-cell gap runs included, which the
previous total (43,057) did not. Two free-placement
cases miss and stand as listed misses in `signoff/pending`:

* xor2x_1 (ten fingers, two units) found layouts down to 30,613 in three
  runs, and its fourth spent the rest of its length limit of 483,460
  thousandths without a proof. Before the rows
  beside the inner edge kept the outer-edge rules, the same search proved
  29,250 in 26 runs; those rules take mcons, ports and met1 runs off two rows
  of the cell, which lengthens the layouts of the first placements and leaves
  more placements to prove.
* booth_sel_1 (below) spent its limit of 200,000 without a proof, as before.

The library does not depend on either: its modules place every finger, and
the search is the designer's tool for finding a placement.

## booth_sel_1 with free placement

This case is the selector circuit of `tests/cases/bench/booth_sel_1.json`, an
early two-unit reading of the selector with ONE, TWO and NEG only and pass
devices on X1 and X0, kept as a search benchmark. It is not the drawn cell.
It (14 fingers, 12 nets, two units) is not proved. Its least
placement bound is 40,130, and the two placements with the least bounds have
no layout within 8 and 16 edges over their bounds (runs of 41,254 and 58,312
thousandths of work). The bound leaves out every other net and every spacing
family, and for this circuit the gap to the least layout is larger than for
any other case, so many placements have to be proved one by one. A
Lagrangian bound over the one-net-a-vertex rule was tried on the first three
placements of inv_2, xor2x_1 and booth_sel_1 and raised none of them by more
than one edge, so the gap comes from the contact and pad spacing families,
not from nets sharing vertices. A search of booth_sel_1 with a budget of
2,400,000 thousandths made two runs, and its third had run for about 40
minutes without an answer when it was stopped. The first two placements were
then solved without a cap, with the placement search's own model written for
each and CP-SAT run for 30 minutes on one worker with its progress logged
(before the two new rules). Placement 0 (bound 40,130) found its first layout
after 676 s and ended with a layout of 48,302 and a proved bound of 44,036;
placement 1 (bound 40,470) ended at 48,979 against 46,200. The least layout of
the best placement therefore lies 11 to 24 edges above its routing bound, so
every placement whose bound lies within that gap would have to be solved.

Its listing was the first obstacle. In an earlier bench run it stopped at a
limit of 5,000,000 search nodes before any solver run, because each pass
below the root bound walked every branch again and the exact tree over seven
or eight terminals of a supply net cost about 5 ms at each new set of
terminals. Bounding a net over its root and first four terminals inside the
search, doubling the step while nothing is listed, and a limit of 60,000,000
nodes brought the pass at length 35,360 from 298 s to 22 s with 3 % more
nodes, and the whole listing to about 30 s.

## Cross-check with z3

z3 was run on the smallest unit model of this change, unit 1 of twounit_inv
(two fingers and three crossing ends, 8,292 variables), with
`solver/solve.py --solver z3 --work 4294967` (z3's largest rlimit). It proved
the length stage OPTIMAL at 6,802 in 15.8 s and 66,704 conflicts, the optimum
that CP-SAT proves in 134 conflicts. On an earlier version of the unit models
(before fed ends had to carry a terminal) the same model closed in 8.3 s, and
z3 on unit 0 of twounit_inv and on both units of twounit_buf ran for 21 to 22
minutes each without an answer before it was stopped. Committed views come
from CP-SAT alone.

## Work budgets

CP-SAT applies `max_number_of_conflicts` to each of its inner searches apart,
so it does not bound a stage: inv_1's length stage once closed at 387
conflicts under a limit of 386. The limits are therefore on deterministic
time, which repeats with one worker. Each stage of each unit model has four
times the benchmark work that its module states, and the library's total is
committed as `LIBRARY_WORK` (28,285) and may not pass twice that figure.
`tests/cli.rs` builds twounit_inv with unit 1's length limit at most four
thousandths short of the work it spends, which fails with the cell, unit and
stage, and builds the two two-unit test circuits against a total of half
their work rounded up (passes) and one below it (fails, naming
twounit_buf-u0 first).

## Placement search (previous change)

Each change was judged on the runs below, all of them by `switchslice case`
on the case files named, on the development machine while other searches ran.

| Change | Case | Result |
|---|---|---|
| First bound: a rail's vertices not joined to one another | twounit_inv, hinted | bound 19,384 above the proved optimum 16,665; caught by the test against proved optima and fixed |
| Bound fixed; each run a new shim process | mux2p_1, free | OPTIMAL 19,048 and 1,783 in 10 length runs (1,402 conflicts, work 12,483), 72 s |
| The same | inv_2, free | length OPTIMAL 13,607 in 22 runs; balance stopped at the case file's old budget of 4,000 |
| One shim process a cell | mux2p_1, free | 60.5 s for the same runs |
| Twins ordered for the listing, every order of a named group for the balance | inv_2, free | OPTIMAL 13,607 and 0 over 70 placements, 28 length and 6 balance runs, 149 s |
| The same | twounit_buf, hinted | OPTIMAL 18,709 and 244 in 233 s; the whole-cell model took 682 s for the length and did not prove the balance |
| The same | twounit_inv, hinted | OPTIMAL 16,665 and 0 in 48 s, against 192 s |
| The same | xor2x_1, free | OPTIMAL 29,250 and 253 over 803 placements, 26 length runs (work 120,865), 754 s; the first three runs took 110,000 of that work, the other 23 were proved in presolve or in under 3,000 each |
| Bound of the whole set of terminals inside the listing | booth_sel_1, free | listing not finished in 25 minutes of one core |
| A net bounded over its root and first four terminals inside the listing | booth_sel_1, free | listing in about 30 s; first two runs INFEASIBLE at 8 and 16 edges over their bounds |
| Slack over the key doubled after every INFEASIBLE run while no layout is known (in place of one capped try and one without a cap) | inv_2, mux2p_1, free | the same optima; inv_2 28 length runs (work 20,907 against 19,552), mux2p_1 10 runs (14,319 against 12,488) |
| Every other net's strips and pads closed to a net in the bound | inv_2, mux2p_1, xor2x_1, booth_sel_1 | first bounds higher by at most 10 (mcons only); not kept |

A bound that is too high would prune a placement unseen, so the crate's tests
compare the bounds of the hinted test circuits with their proved optima, and
`tests/cli.rs` solves every listed placement of the two_gates test circuit
alone and checks that none routes under its bound (six placements, each
length 0 to 7 edges over its bound), and that the two placements that the
listing refuses are INFEASIBLE in the model.

## Whole-cell models (previous change)

These rows are from the whole-cell models that the previous change built,
before the placement search. Each change was judged on the benchmark
circuits. Unless a row says otherwise, the pin plan fixes every port's row and
track.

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

## Circuits the template cannot hold in one unit

The first mux2p_1 benchmark circuit (a GDI mux with a level restorer and an
output inverter, four fingers a band) was INFEASIBLE in one unit: its nfet
band has a pass device and three fingers to VGND, four nets of odd degree and
so two runs, which need five slots. The crate now counts runs and refuses
such a height before any model is written.
