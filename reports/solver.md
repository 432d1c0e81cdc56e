# Solver figures

Every figure below comes from runs on the development machine (8 cores shared
with other runs, one solver worker a run, CP-SAT 9.15.6755, seed 1), on the
models that the crate of this change writes. Conflict counts repeat from run
to run with one worker and a fixed seed; wall times vary with the load on the
machine and are given only as a guide.

## Library

`switchslice cells` (and `make`) builds each cell by the placement search of
`doc/spec.rst`: placements in the order of their routing bound, each solved
with every finger held and its length capped, then the balance stage on every
placement of least length. The runs of a stage share a budget of four times
the stage's benchmark work, in thousandths of CP-SAT's deterministic time.
The figures are from `switchslice cells --jobs 3` on the development machine
at the commit that adds mux2p_1 and xor2x_1, with the column-length and
pad-bend rules in the model. Every cell's placement is fixed by its module's
hints.

| Cell | Units | Fingers | Placement | Variables | Constraints | Root bound | Stage | Runs | Conflicts | Work | Objective |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_2 | 1 | 4 | fixed by hints | 9,316 | 12,876 | 11,904 | length | 2 | 633 | 3,579 | 13,607 |
| inv_2 | | | | | | | balance | 1 | 2,466 | 8,210 | 1,003 |
| mux2p_1 | 2 | 9 | fixed by hints | 40,212 | 53,211 | 30,267 | length | 2 | 5,597 | 66,906 | 32,314 |
| mux2p_1 | | | | | | | balance | 1 | 18,015 | 291,180 | 15 |
| xor2x_1 | 2 | 12 | fixed by hints | 43,886 | 57,767 | 36,727 | length | 2 | 7,464 | 85,739 | 38,775 |
| xor2x_1 | | | | | | | balance | 1 | 2,927 | 12,166 | 753 |
| tapslice | 1 | no model | | | | | | | | | |

inv_2 took 53 s, mux2p_1 931 s and xor2x_1 591 s, each on one core while the
others ran. inv_2's optima (13,607, and 100.3 ohm) and its views are the same
as before the two new rules, which added 200 constraints to its model and
about 10% to its work. The two-unit cells miss the target of five minutes
for the library on eight cores: mux2p_1's balance stage alone spent 291,180
thousandths, because it re-routes VPWR, VGND and Y, which reach most of the
cell. Their placements and pin plans were chosen by listing the placements in
order of bound and solving the first three or so of each with `switchslice
case`. The pin plans that left the ports far from their devices took two to
three times the work.

## Benchmark

`make bench-solver` builds the circuits in `tests/cases/bench/` (free
placement) and the two-unit test circuits in `tests/cases/slices/` (fingers
fixed by hints) with `switchslice case`, each with the pin plan and the
benchmark work in its case file. The table is the output of
`solver/bench.py --jobs 4 --cases inv_2 mux2p_1 xor2x_1 twounit_inv
twounit_buf` for the commit that adds mux2p_1 and xor2x_1 to the library,
with the column-length and pad-bend rules in the model, run on the
development machine beside the library build (the bench took 938 s).
booth_sel_1 is left out of the table and of the total, for the reason in the
next section. Each stage shows its status, objective, runs, conflicts and
work. The root bound is the least bound of any placement, and Variables and
Constraints are those of the model of the placement that was kept. The
benchmark circuits of mux2p_1, xor2x_1 and booth_sel_1 are the first readings
of their cells (a GDI mux, a GDI XOR with a keeper and the selector with a
pfet stack); the drawn cells differ, for the reasons in `doc/spec.rst`.

| Case | Units | Fingers | Placement | Nets | Placements listed | Root bound | Variables | Constraints | length | balance | Wall (s) | One unit fewer |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 | 1 | 4 | free | 4 | 158 | 11,564 | 7,716 | 10,850 | OPTIMAL 13,607 / 26 / 2,836 / 20,008 | OPTIMAL 494 / 4 / 5,611 / 12,050 | 123.4 | none (one unit) |
| mux2p_1 | 1 | 6 | free | 8 | 16 | 15,986 | 15,471 | 20,839 | OPTIMAL 19,048 / 10 / 2,696 / 17,360 | OPTIMAL 1,783 / 1 / 107 / 212 | 71.0 | none (one unit) |
| xor2x_1 | 2 | 10 | free | 8 | 6,793 | 28,227 | 18,276 | 25,724 | OPTIMAL 29,250 / 26 / 17,552 / 190,130 | OPTIMAL 509 / 1 / 1,703 / 4,963 | 937.4 | ruled out by finger count |
| twounit_inv | 2 | 4 | fixed | 4 | 1 | 16,665 | 2,633 | 4,388 | OPTIMAL 16,665 / 2 / 1,349 / 14,022 | OPTIMAL 0 / 1 / 0 / 0 | 68.8 | not asked (a test circuit, tall on purpose) |
| twounit_buf | 2 | 6 | fixed | 5 | 1 | 18,025 | 12,693 | 18,436 | OPTIMAL 18,709 / 2 / 2,066 / 16,530 | OPTIMAL 750 / 1 / 9,137 / 27,875 | 163.6 | not asked (a test circuit, tall on purpose) |

Total conflict count: 43,057

The conflicts are those of every run of every stage, the length stage of the
balance runs included. The previous run of this bench, before the two new
rules, counted 35,393. The pad-bend rule forbids layouts that broke m1.2 at a
pad, and it raised three balance optima: inv_2 from 0 to 494 (49.4 ohm),
xor2x_1 from 253 to 509 and twounit_buf from 244 to 750. The length optima
are unchanged. Against the whole-cell models of the earlier change
(1,937,563 conflicts, three cases without a proof) every case but booth_sel_1
closes at every stage. The times set as targets (60 s for a one-unit case
and 5 minutes for a two-unit one, on one thread) are met by twounit_inv and
twounit_buf, and missed by inv_2 (123 s), mux2p_1 (71 s) and xor2x_1 (937 s)
in this run. In inv_2 the ten placements with the least bounds cannot be
routed with the benchmark's pin plan (A on row 3, track 4), and each takes
about 1,300 thousandths to prove so; in every case the solver's own time is
several times its deterministic time for these LP-heavy models.

### booth_sel_1

booth_sel_1 (14 fingers, 12 nets, two units) is not proved. Its least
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

## Placement search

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

## Cross-check with z3

The z3 cross-check of the smallest case was run on inv_1
(`tests/cases/slices/inv_1.json`, two fingers fixed, the smallest circuit the
crate takes) through the placement search with `--solver z3`. Its first run,
capped at 10,204, ran for about 45 minutes and z3 gave up at the largest
rlimit it takes (4,294,967,295), where CP-SAT proved 8,164 in 137 conflicts
(work 1,019, before the column-length and pad-bend rules). No benchmark circuit has been cross-checked by z3, so the test
that the smallest benchmark case gives the same optimum under z3 is not met.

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

## Work budgets

CP-SAT applies `max_number_of_conflicts` to each of its inner searches apart,
so it does not bound a stage: inv_1's length stage once closed at 387
conflicts under a limit of 386. The budgets are therefore on deterministic
time, which repeats with one worker, and a stage's budget covers all of its
runs. inv_1 (`tests/cases/slices/inv_1.json`) spends 1,304 thousandths over
its two length runs with the column-length and pad-bend rules in its model
(1,177 before them). Its case file holds 326, a budget of 1,304, which builds
it, and `tests/cli.rs` builds it again with 325, a budget of 1,300, which
fails the length stage with the cell's name.

## Circuits the template cannot hold in one unit

The first mux2p_1 benchmark circuit (a GDI mux with a level restorer and an
output inverter, four fingers a band) was INFEASIBLE in one unit: its nfet
band has a pass device and three fingers to VGND, four nets of odd degree and
so two runs, which need five slots. The crate now counts runs and refuses
such a height before any model is written.
