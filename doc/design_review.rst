Design review
=============

The plan of switchslice was reviewed twice before design work. The first
review found ten faults, each of which changed the plan. The second review
(issue 7) raised five cases. Cases 2, 4 and 5 were checked with
schematic-level ngspice runs of small test circuits on the kit's device
models, and cases 1 and 3 against the plan itself. You can repeat those
runs with ``bash benches/review/run.sh``, and their figures are in
``reports/review_cases.md``. Every fix and rule is stated in
``doc/spec.rst``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - The macro ended with a tap slice, bit 8 and a tap slice. A tap slice
       has VGND on both edges and bit 8 has VPWR on its right, so the two
       half-rails merged into one met1 strip carrying both supplies. The
       control column had the same short.
     - Every group of columns between two taps is even or ends at the array
       edge. The control column is mirrored, and mac8 ends at bit 8 with no
       tap.
     - The template tests in ``cargo test`` (an odd group between taps
       fails, a 3-bit edge group passes), the rail-net rule of
       ``switchslice check`` with a one-column group between two taps that
       fails (``tests/cases/tiling/one_column_group.json``), and signoff's
       DRC and LVS of array4, which pass. mac8 is not built yet.
   * - 2
     - high
     - The macro's Liberty was to be swept like a cell's. With 118 arcs and
       about ten million sensitising side states, even one state an arc with
       5 by 5 tables at two corners was 5,900 transients, 16 to 43 CPU-hours
       against a 10-minute slot.
     - One side state an arc, proposed by a static longest-path search and
       confirmed in ngspice, 4 by 4 tables, one ngspice process a table, the
       macro in its own configuration, and the cost of one arc measured before
       the table size is fixed.
     - The macro's characterisation, not built yet. Its issue will report the
       measured time per arc and the CI wall time.
   * - 3
     - high
     - Swing was judged only at ss, 100 C. A minimum nfet passing a high into
       an equal-width restoring inverter at ss, 1.60 V reached 0.863 V at 100 C but only
       0.761 V at -40 C, below the 0.772 V that the inverter needs.
     - A third signoff corner, ss_n40C_1v60, swing targets stated from the
       restoring stage's switching level at the cold slow point, and keeper
       contention checked at ff, 1.95 V, -40 C.
     - The corner is in ``signoff/switchslice.limits.toml``. The swing bench
       (``benches/swing.sp``, the ``swing_margin`` row) runs in signoff at all
       three corners on the extracted mux2p_1, and ``make corners`` runs it at
       both skewed corners and the keeper bench at ff, 1.95 V, -40 C.
   * - 4
     - medium
     - A 5.44 um bit pitch made the macro at least 814 um2 against 395 um2 of
       sky130_fd_sc_hd cells, and the selector penalty could only be 1.00 or
       0.50.
     - A bit pitch of 12 met1 tracks, the selector penalty measured on tile
       area and on the drawn device region, and the comparison table naming
       which area each side uses.
     - The template tests in ``cargo test`` check the bit pitch. The area
       report and the comparison table are not built yet.
   * - 5
     - medium
     - Via1 pads on neighbouring tracks leave 0.02 to 0.08 um against 0.14 um,
       and mcons on neighbouring tracks break ct.2. Lone cells pass, so the
       fault would first show in an array.
     - Ports are met1 pads, two via1 sites of different nets lie two tracks
       apart, and the model keeps in-cell met1 clear of the pads.
     - The model's pad and ct.2 families, with signoff's drc and abutment of
       every cell, the via1 site rule of ``switchslice check`` in cells and
       between neighbouring instances (``tests/cases/tiling/via1_diagonal.json``
       fails), and signoff's DRC of array4, whose met2 lines land a via1 on
       every joined pad. All pass in ``make test``.
   * - 6
     - medium
     - A two-unit cell has substrate at both ends. Placed on an odd unit, its
       substrate band meets the n-well band of the cell below.
     - A cell of even height starts on an even unit, and the tiler pads with
       a one-unit fill.
     - The band-parity rule of ``switchslice check``, with mux2p_1 on unit 1
       (``tests/cases/tiling/even_on_odd_unit.json``), which fails. The tiler
       refuses such a plan, and array4 needs no padding.
   * - 7
     - medium
     - The tiling check was to fail any well or implant edge inside a cell,
       but the band line lies inside every unit.
     - The legal edges are the cell borders, the band line and the implant
       gap edges.
     - ``switchslice check``, with a cell whose n-well edge sits 0.005 um off
       the band line (``tests/cases/tiling/nwell_off_band.json``), which
       fails, and the clean library, which passes.
   * - 8
     - medium
     - The routed block held the macro netlist alone, so signoff's routed
       check failed on row cells that mac8 does not use.
     - A spare column with one instance of each row cell that the macro does
       not use.
     - signoff's routed check, once the macro and the spare column are built.
       Not built yet.
   * - 9
     - medium
     - Routes of equal length and resistance tie, and the solvers were not
       pinned, so a new solver wheel or z3 could pick another route and
       change the rebuilt views.
     - Pinned solver versions, one solver worker with a fixed seed, and
       committed views from CP-SAT only. The tie-break stage was dropped with
       the generator change, because it cost more than the stages before it
       (2,214 conflicts against 1,499 on inv_2).
     - The solvers pinned in ``solver/requirements.txt``, the solver shim
       tests (the same model solved twice gives byte-identical output, and
       CP-SAT and z3 agree on small models), and the test in
       ``tests/cli.rs`` that builds the library with one job and with eight
       and compares every view byte for byte. signoff's rebuilt check
       compares the committed LEF and Verilog of inv_2 with the views CI
       solves again.
   * - 10
     - medium
     - The track grid already implies li1 and met1 line spacing, so dropping
       either family left the optimum unchanged and the planted spacing fault
       went uncaught.
     - The planted fault drops the mcon spacing family (ct.2).
     - ct.2 is its own family in the model emitter. The ``[[fault]]`` entry
       ``mcon_spacing_dropped`` fails signoff's drc (two mcons 0.19 um apart
       in booth_sel_1 and xor2x_1), and ``mcon_spacing_dropped_optimum`` runs
       ``tests/optimum_check.py`` on the patched library, which fails because
       mux2p_1's unit 1 balance falls from 1,259 to 1,006.

The reviewers also checked the latch-up distance, which the template tests in
``cargo test`` now cover (N = 6 passes, N = 7 fails, and an edge group reach of
14.505 um fails). A probe after the review showed that the reversed implants of
a tap slice met a logic cell's implants corner to corner at the band line,
which led to the implant-free gap of the template.

Review of the generator change
------------------------------

The first generator solved inv_2 in 7 min 18 s, so the generator part of the
plan was changed and reviewed once more (findings 11 to 15). The rules that
came of it are in ``doc/spec.rst`` (cell generator), and the measurements in
``reports/solver.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 11
     - high
     - A two-unit cell built from unit models joined by a routing model could
       be refused although it routes: a jumper on the wrong rows of unit 0
       left too few ways across the inner edge for a third net.
     - One model for the whole cell, one or two units tall, with the inner
       edge rows open to met1, mcons and ports.
     - Superseded by the unit models of findings 38 to 44: the rows at the
       inner edge keep the outer-edge rules, each unit has its own model, and
       the case of this finding is judged by the gap to the whole cell
       (finding 38).
   * - 12
     - high
     - Two units solved apart each put a gate of a crossing net on the track
       that suited them, and the join cost 1,702 over the cell's optimum while
       every stage said OPTIMAL. Balance paths split between models.
     - As 11. Balance paths are taken over the whole cell.
     - Superseded by findings 38 (gap to the whole cell) and 39 (the balance
       pair lies in one unit).
   * - 13
     - high
     - Trying k - 1 units first asked the solver to refute up to 147,456
       placement pairs, in a build that accepted only INFEASIBLE.
     - The cell module names the height. The crate refuses a height whose
       bands cannot hold the fingers, counted by diffusion runs, before any
       model is written. Where the count does not rule out k - 1 units, the
       benchmark solves that model and records its INFEASIBLE proof.
     - ``min_units`` tests in ``cargo test`` (count, widths, shared sites),
       the CLI test that a one-unit xor2x_1 fails before any model, and the
       one-unit-fewer column of ``make bench-solver``. Both two-unit
       benchmark circuits are ruled out at one unit by the count, so no proof
       was needed yet.
   * - 14
     - high
     - A limit of 2,000,000 conflicts a stage at about 8.5 conflicts a second
       ran into CI's clock with no cell or stage named.
     - Each stage's limit is four times its benchmark count, written in the
       model from the count the cell module states.
     - The CLI test in which unit 1 of twounit_inv, with a length limit at
       most four thousandths short of the work it spends, fails with the
       cell, the unit and the stage, and closes with its own figure. ``make bench-solver`` fails when the
       total conflict count passes the committed figure. The limit is on
       CP-SAT's deterministic time, not on conflicts (finding 16 below).
   * - 15
     - medium
     - Through the wheel's linear solver a gap-stopped SCIP solve came back
       OPTIMAL, and HiGHS takes no thread count or count limit.
     - CP-SAT only. The shim offers CP-SAT and, for cross-checks, z3; SCIP
       and HiGHS are not used.
     - The shim's ``--solver`` choices (``cp-sat``, ``z3``), which its tests
       hold. No SCIP path exists to test.

Review of the formulation
-------------------------

One reviewer saw only ``doc/spec.rst`` and the changed generator plan of this
issue (trees, core search, held balance stage, no tie-break, runs, limits) and
tested seven findings with small CP-SAT and Python experiments. The findings
are numbered on from the review of the generator change.

.. list-table::
   :header-rows: 1
   :widths: 4 8 38 50

   * - No.
     - Severity
     - Failing case
     - Fix or status
   * - 16
     - high
     - CP-SAT applies ``max_number_of_conflicts`` to each inner SAT search
       apart, so a stage can pass far beyond its limit (tested: a core search
       closed at 79,036 conflicts under a limit of 7,903). inv_1's length stage
       closed at 387 conflicts under a limit of 386.
     - Fixed. Each stage's limit is CP-SAT's deterministic time in
       thousandths, which bounds the whole stage and repeats with one worker
       (inv_2 and inv_1 gave the same work twice). Conflict counts are still
       reported. Covered by the CLI limit test.
   * - 17
     - high
     - Without a tie-break stage, an equally good layout can come out after a
       change of emission order, of OR-Tools or of platform, and the rebuilt
       check then fails (tested: 8 layouts from 12 solves of shuffled models).
     - Not changed. The emitter writes the model in a fixed order (ordered
       maps and vectors, no hash-map walk), the solver is pinned, and CI
       builds on the machine that wrote the committed views. A new wheel
       that moves wires shows as a failed rebuilt check, which names the
       view. The tie-break cost more than the stages before it, so it
       stays out as the issue allows.
   * - 18
     - high
     - Free placement cannot be built with the plan's own figures: inv_2
       with free fingers and both two-unit benchmark circuits are not proved,
       so ``make bench-solver`` fails.
     - Fixed in part. Placement is now searched apart from routing, as the
       reviewer proposed (see the review of the placement search below), and
       inv_2, mux2p_1 and xor2x_1 close at every stage with free placement.
       booth_sel_1 is not proved, and the one-unit and two-unit time targets
       are missed; ``reports/solver.md`` gives the figures.
   * - 19
     - high
     - The plan's text could be read to charge an empty slot for the one run
       that each unit's band holds, which would refuse two-unit cells that fit
       (308 of 2,775 fitting sets in a test).
     - Holds for the text only. ``min_units`` already counts
       F + max(0, R - k) <= 4 k, the form the reviewer found exact, and
       ``doc/spec.rst`` now says so.
   * - 20
     - medium
     - Ordering interchangeable fingers can cut the balance optimum when the
       balance stage names one of them, and contradicts a hint on one.
     - Fixed. Fingers with a hint or a balance path are not ordered.
   * - 21
     - medium
     - Holding the other nets makes the balance optimum conditional on the
       length stage's placement and ports.
     - Stated in ``doc/spec.rst``: the least mismatch for the length stage's
       placement, ports and held nets.
   * - 22
     - medium
     - A path's first vertex is not defined if a terminal's strip can be
       entered twice.
     - Holds already. Every strip and gate pad edge is a forced wire, and no
       vertex has two parents, so only one vertex of a terminal can have a
       parent outside it.
   * - 23
     - medium
     - A benchmark count of 0 gives a limit of 4, which a solver update that
       needs a little more fails. The library's own cells are not in the
       benchmark.
     - Fixed in part. The limit is four times the benchmark work or four
       times 100, whichever is more. The library's cells are solved with
       their limits by every ``make``, which fails a regressed stage; the
       benchmark does not solve them.
   * - 24
     - medium
     - Choosing the formulation and search by whether every finger is fixed is
       a sharp switch, and one mux2p_1 comparison changed flows and search
       together.
     - Open. The rule stays, with the measurements that chose it in
       ``reports/solver.md``, which hold each change apart.
   * - 25
     - low
     - The specification's run rule lacked one run a connected group.
     - Fixed in ``doc/spec.rst``; the code already had it.
   * - 26
     - low
     - Whole-ohm weights counted a met1 edge as 0 and misordered small
       mismatches.
     - Fixed. Weights are in tenths of an ohm (li1 256, mcon 93, met1 3).
   * - 27
     - low
     - The specification named ``src/slice.rs``, which is now a folder.
     - Fixed.

The reviewer found sound: the tree form against exact Steiner trees on 40
small grids and 14 two-layer grids with the pad rules, the no-dangling rule,
the run count in one unit (exact over 3,039 random finger sets), and the
repeatability of one solve on one machine.

Review of the placement search
------------------------------

One reviewer saw only ``doc/spec.rst`` and the plan of the placement search
(a routing bound over placements, a depth-first listing, capped models with
every finger held, a node cut from the cap, balance over every placement of
least length, budgets over runs, one shim process a cell). The reviewer read
and did not run anything. The findings are numbered on from the review of the
formulation.

.. list-table::
   :header-rows: 1
   :widths: 4 8 38 50

   * - No.
     - Severity
     - Failing case
     - Fix or status
   * - 28
     - high
     - A bound that is too high for some placement prunes it unseen, and the
       search's own check (a solved length under the bound) sees only the
       placements it solves.
     - Fixed. The bound's graph is built from the model's own grid
       functions (allowed nodes, rails, mcon rows, port pads, terminal
       vertices), not from a copy of the rules. Tests compare the bounds of
       inv_1, twounit_inv and twounit_buf with their proved optima, and the
       search gives mux2p_1 the length that the free whole-cell model proved
       (19,048). ``tests/cli.rs`` solves each of the six listed placements
       of the two_gates test circuit alone and checks that none routes under
       its bound.
   * - 29
     - high
     - Gate pad edges charged twice, once in the constant and once in the
       tree, would put the bound 340 too high.
     - Holds already. Every consecutive pair of a terminal's own vertices,
       strips and gate pads alike, is free in the tree, the constant counts
       each such edge once a net, and a pad that an nfet and a pfet share is
       one terminal group.
   * - 30
     - high
     - A port with an open track, or rows taken in a unit's frame instead of
       the cell's, would overstate the bound of a two-unit cell.
     - Holds already. A port's root is one group over every pad vertex its
       plan allows, a rail's vertices are joined at no cost, and rows come
       from the grid's own mapping. The first version of the bound left the
       rail's vertices unjoined and overstated twounit_inv by 2,719; the
       test against proved optima caught it, and the rail test covers it.
   * - 31
     - high
     - A listing rule stricter than the model loses placements: the shared
       gate column holds within one unit only, and ordering twins named by
       the balance stage contradicts the specification.
     - Fixed. The gate column rule is checked within a unit (tested). Twins
       are ordered for the listing, and the balance stage tries every order
       of each named group, across groups. The specification says so.
       ``tests/cli.rs`` checks that the two placements of two_gates that the
       listing refuses are INFEASIBLE in the model.
   * - 32
     - low
     - The node cut keeps every layout within the cap only if every used
       node is joined to its net, which per-terminal flows alone do not
       force.
     - Stated. Removing a piece that reaches no terminal keeps every rule
       and shortens the layout, so every optimal layout is connected and the
       cut keeps every optimal layout.
   * - 33
     - medium
     - With no routable placement the cap would rise forever and the build
       would end on a spent budget.
     - Fixed. While no layout is known the slack over a placement's key
       doubles after every INFEASIBLE run, up to the longest length any
       layout could have, where INFEASIBLE proves the placement cannot be
       routed, and the build fails with "no placement of the fingers can be
       routed" (tested with a fake solver).
   * - 34
     - medium
     - The balance sees only one routing of the held nets, pairs of twins
       miss groups of three, and a tie-break by search history is not
       canonical.
     - Fixed in part. Every order of each named twin group is tried, across
       groups (tested on inv_2). Ties go to the least bound, then the least
       placement, which does not depend on the run history. The held ports
       and nets stay, as the specification says.
   * - 35
     - medium
     - A run given what is left of the budget could take another path at a
       budget one short, and works that round to 0 hide.
     - Fixed in part. Each run's work is repeatable, so a total one short
       fails at the run that crosses it (a fake-solver test and the CLI test
       on inv_1). The node limit of the listing has its own message. Open:
       work is rounded to the nearest thousandth, not up.
   * - 36
     - low
     - The node limit held each pass, not the search, and the exact bound at
       every inner node is costly for booth_sel_1's supply nets.
     - Fixed. The limit (60,000,000) covers every pass. Inside the search a
       net is bounded over its root and first four terminals, and a complete
       placement over all of them, which took booth_sel_1's pass at 35,360
       from 298 s to 22 s with 3 % more nodes (``reports/solver.md``).
   * - 37
     - medium
     - Parts of ``doc/spec.rst`` no longer held: one model a cell, cores,
       the balance for one placement, limits per stage, the views.
     - Fixed. The generator section is rewritten (model, placement search,
       stages, budgets, views).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 18 20 22 18

   * - No.
     - Case
     - What was run
     - Result
     - Fix or rule
     - Status
   * - 1
     - Nothing can carry a signal along a bit past another cell.
     - No run. Cells use li1 and met1 along the bit, and the tiler uses met2
       across bits.
     - Holds.
     - Through signals run on met3 tracks drawn by the tiler, reached by via1,
       a met2 stub and via2, with a via2 site rule.
     - Not built yet. The tiler comes with array4, which must wire one signal
       past a cell, and its DRC, LVS and ``switchslice check`` cover the
       rule.
   * - 2
     - Swing and keepers are worst at the skewed corners.
     - The ``swing_nfet`` and ``swing_pfet`` decks at six corners and the
       ``keeper`` deck at four, with a plain 1:2 test inverter.
     - Holds in part. A passed high is worst at the kit's ``fs`` section and
       a passed low at its ``sf`` section, 120 to 200 mV worse than ss at
       -40 C. The test keeper's contention level is still highest at ff,
       1.95 V.
     - The swing bench and a keeper contention bench also run at both skewed
       sections at 1.60 V, -40 C, under ``make test``, and keeper contention
       also at ff, 1.95 V, -40 C.
     - Built. ``make corners`` (under ``make test``) runs the swing bench at
       both skewed corners and the keeper bench at both skewed corners and at
       ff, 1.95 V, -40 C, on the extracted mux2p_1, and fails on a negative
       margin. Results in ``reports/corners.md``.
   * - 3
     - The rise and fall rows cover only arcs that the vector file exercises.
     - No run.
     - Holds.
     - The compare bench drives each mac8 arc, and each arc of the reference,
       with a rising and a falling output, and fails when any arc lacks
       either delay.
     - Not built yet (compare bench).
   * - 4
     - Inputs that reach a source or drain are characterised with ideal
       drivers.
     - The ``mux_driver`` deck at tt, 1.80 V, 25 C, with ideal sources and
       then minimum inverters on the data pins.
     - Holds. The inner-node delay is 25.0 ps with ideal sources against
       49.7 ps with inverters (ratio 1.99), and the output delay 78.5 ps
       against 120.1 ps.
     - Such a pin is characterised, and re-simulated by signoff through a
       ``fixture``, behind the weakest output stage allowed to drive it. A
       pin that drives gates only uses an ideal ramp.
     - Not built yet (characterisation and the pass-transistor cells).
       inv_2's only input drives gates only.
   * - 5
     - The plan's margin has the wrong sign for a node that a pfet passes
       low.
     - The ``swing_pfet`` deck.
     - Holds. At ss, 1.60 V, -40 C the plan's sign gives +154 mV for a node
       that fails by 154 mV.
     - A passed high's margin is the node voltage minus its target, and a
       passed low's margin is the target minus the node voltage.
     - ``benches/swing.py`` takes the sense of each node from
       ``benches/swing_nodes.json``; ``benches/tests/test_swing.py`` checks
       that a low node above its target gives a negative margin.

Case 2 also showed that the kit's ``sf`` and ``fs`` sections are the reverse
of what the header of ``sky130.lib.spice`` says. The header calls ``sf`` a
slow nfet with a fast pfet, but with both devices at 0.42 by 0.15 um, 1.80 V
and 25 C the ``sf`` section gives 214.3 uA of nfet current against 185.4 uA at
tt, and 57.3 uA of pfet current against 75.9 uA. The review's slow-nfet,
fast-pfet corner is therefore the kit's ``fs`` section, and the specification
names each skewed corner by what its devices do.

When these cases were written, the locked pending list could only drop or
narrow its rows, and the project could add rows only for signoff's own faults.
The open cases were therefore carried by rows that are already locked (the
list now also admits the project's own misses, finding 43):

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Case
     - Pending rows
   * - 1
     - ``brief:array:array4``, ``brief:macro:mac8``
   * - 2 and 5
     - none since the swing and keeper benches were built; booth_sel_1's
       nodes join them with the cell (``brief:cell:booth_sel_1``)
   * - 3
     - ``brief:bench:compare``, ``mac8:*``
   * - 4
     - ``switchslice:liberty:*``, ``switchslice:arcs:*``

Review of the changes for the second review's cases
---------------------------------------------------

One reviewer saw only ``doc/spec.rst`` and the locked limits, with the changes
for the second review's cases and the template details fixed by the first
cells. The reviewer checked geometry on a test GDS in KLayout and Magic and
devices in ngspice. Each finding and what was done with it is below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 38 50

   * - No.
     - Severity
     - Failing case
     - Fix or status
   * - 1
     - high
     - A 0.30 um met3 line over a 0.20 um via2 encloses it by 0.05 um against
       m3.4 (0.065 um).
     - Every via2 carries a 0.33 um met3 pad (``doc/spec.rst``). Covered by
       DRC of array4, not built yet.
   * - 2
     - high
     - A carry between mirrored copies of one cell cannot stay on one met2
       row, and a one-row hop through met3 breaks via2.2 and m3.6.
     - Chain inputs get two pads at mirrored tracks on one row, and a row
       change spans two rows. Covered by ``switchslice check`` on a 4-bit
       gcarry_1 chain, not built yet.
   * - 3
     - medium
     - Via2 pads block the met2 rows beside them, so a one-unit selector
       row with via2 on two rows runs out of rows for its controls.
     - Via1 pads lie along the row, the via2 keep-out is widened by 0.14 um
       in x, and the selector may take a second met3 track or two units.
       Open until booth_sel_1 is drawn.
   * - 4
     - high
     - A minimum pass device into an inv_2-sized stage misses its target:
       a pfet-passed low by 103 mV at ss_n40C_1v60 and an nfet-passed high
       by 86 mV with a slow nfet and fast pfet. inv_2's 10% level is 0.907 V
       at tt, above mid-rail, which the specification had worded wrongly.
     - The wording of inv_2 is corrected. Reduced-swing nodes get level
       restorers sized for their own targets: mux2p_1's node M drives its own
       restoring stage (0.70/0.15 nfet, 0.42/0.30 pfet) and a keeper, and
       xor2x_1 has no reduced-swing node. Covered by the swing bench in
       signoff and ``make corners``.
   * - 5
     - high
     - inv_2 into 10 fF has a rise over fall ratio of 1.69 at tt and 2.23 at
       ss_n40C_1v60, above the locked 1.5 for any mac8 arc that ends in it.
     - A cell that drives a macro output uses a balanced output stage after
       its restorer. Open until mac8 and the compare bench are built.
   * - 6
     - medium
     - The corner names followed the kit's sections while the text named
       corners by their devices.
     - The skewed corners are named snfp_n40C_1v60 (kit section ``fs``) and
       fnsp_n40C_1v60 (kit section ``sf``).
   * - 7
     - medium
     - No locked limit holds the skewed or fast corners, so a negative margin
       there would still end in a pass.
     - The swing and keeper benches exit non-zero on a negative margin or on
       contention, under ``make test`` (``make corners``, with
       ``benches/tests/test_corners.py`` for the judgement).
   * - 8
     - medium
     - A multiplicand bit reaches the pass sources of every selector row, so
       a one-cell fixture understates the load, and a fixed driver fixes the
       pin's slew.
     - The fixture carries the worst fanout and the slew is swept at the
       driver's input, and the tiling check refuses a weaker driver. Open
       until characterisation is built.
   * - 9
     - low
     - One edge through the Booth encoder can make a sum bit glitch, so the
       50% crossing is not unique.
     - Delay is taken at the last crossing, and both versions share one file
       of side states. Open until the compare bench is built.
   * - 10
     - low
     - The ban on met1 at rows 0 and 7 would also cut a two-unit cell across
       its inner unit edge.
     - The ban holds at a cell's outer unit edges only. The crate places
       one-unit cells so far.
   * - 11
     - low
     - With a control column inside a six-bit group, parity and reach would
       count wrongly (14.96 um).
     - The planned order puts the control column outside the taps, so the
       case does not arise in mac8. The tiling check counts columns,
       control columns included.
   * - 12
     - low
     - Pseudo-random tie-break weights do not guarantee a unique optimum and
       make the proof harder.
     - Each stage's conflicts are recorded in ``reports/solver.md``. The
       build fails with the cell's name if a stage spends its limit, as
       intended.

Review of the pass-transistor cells
-----------------------------------

One reviewer saw only ``doc/spec.rst`` and the locked limits, with the plan
for mux2p_1, xor2x_1 (then in its CPL form), the equal-length and pad-bend
template rules, the swing and keeper benches and the reasons booth_sel_1 is
not drawn. The reviewer checked the circuits with schematic-level ngspice
runs of its own. Each finding and what was done with it is below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 38 50

   * - No.
     - Severity
     - Failing case
     - Fix or status
   * - 1
     - high
     - The swing bench passes a node that is not restored in time. The CPL
       xor2x_1 showed +195 to +240 mV at ss_n40C_1v60 while X was still at
       0.38 to 0.48 V after 6 ns, and mux2p_1 showed +63 to +75 mV with a
       slow nfet and a fast pfet while Y crossed half the supply only at
       6 ns. Once restored, the margin is VDD less the switching level and
       says nothing about the passed level.
     - The bench now also takes the time at which each restoring stage's
       output comes within 10% of its rail, and the ``swing_settle`` row
       holds the slack in the 6 ns step at 0 ns or more at the three signoff
       corners. ``make corners`` judges it at the skewed corners. With
       standard pass nfets mux2p_1 was restored 9.5 ns after the edge with a
       slow nfet and a fast pfet; with lvt pass nfets (finding 4) it is
       restored in 3.25 ns (``reports/corners.md``).
   * - 2
     - high
     - The CPL xor2x_1 restores F through the output XN, so its delay grows
       with the load on XN: X reached half the supply 6.3 ns after the edge
       at ss_n40C_1v60 with 10 fF, and 11.8 ns with a slow nfet and a fast
       pfet.
     - Fixed by the circuit. xor2x_1 completes the mGDI cell's branches to
       transmission gates, so F swings fully and has no keeper. Its extracted
       layout passes signoff's logic check at all three corners.
   * - 3
     - medium
     - A second restoring nfet of 0.70/0.30 um fits under the restoring
       pfet's column, where the plan claimed a ninth column. In mux2p_1 it
       brought Y to half the supply at 4.45 ns instead of 5.98 ns with a slow
       nfet and a fast pfet.
     - The claim was about the CPL xor2x_1, which is gone. For mux2p_1 the
       lvt pass nfets of finding 4 were taken instead; in a schematic-level
       run with 3 ns steps the extra finger alone did not bring mux2p_1
       within the step at that corner.
   * - 4
     - medium
     - The reason for leaving nfet_01v8_lvt out was stated in voltage, not
       time. With lvt pass nfets mux2p_1's Y reached half the supply at
       2.14 ns with a slow nfet and a fast pfet.
     - Fixed. The template draws lvtn, and mux2p_1's two pass nfets are
       nfet_01v8_lvt. Its extracted layout passes drc, lvs, logic and the
       swing rows, and is restored in 3.25 ns with a slow nfet and a fast
       pfet and in 2.0 ns at ss_n40C_1v60.
   * - 5
     - low
     - The keeper fight is harmless (638 mV of margin at ff_n40C_1v95, 511
       mV with a fast nfet and a slow pfet), but a pass device's own source
       driver doubles the fight level, and ff at 100 C is not run.
     - The text now names the corners of ``make corners`` for the keeper
       bench. The source driver comes with the characteriser's fixtures, and
       a hot fast corner is open.
   * - 6
     - medium
     - booth_sel_1 fits in seven columns as an AOI22 with a tri-state
       inverter and a transmission gate, if booth_enc_1 drives NEG's
       complement on one more met2 row. It was correct at all 32 input states
       at five corners, but with NEG high its output leaves through a
       transmission gate, not an inverter.
     - Taken in part. booth_sel_1 keeps the AOI22 and the transmission
       gate, makes NEGB itself with an inverter in the cell (so booth_enc_1
       keeps its ports), drives F through an inverter whose rails are NEGB and
       NEG in place of the tri-state inverter, and ends in an output
       inverter. It is three units tall (16 fingers, nine columns) and
       passes signoff's checks but for the ``tool:`` size row.
   * - 7
     - low
     - The port table said that both xor2x_1 inputs reach a source, and the
       fixture table named only inv_2.
     - Both tables are corrected for the present circuits: mux2p_1's A0 and
       A1 and xor2x_1's A reach pass devices and wait for the characteriser's
       driver.
   * - 8
     - low
     - The pad-bend rule quoted only the mcon pad's gap (0.125 um); a port
       pad leaves 0.11 um.
     - The emitter's comment gives both gaps.

Review of the unit models
-------------------------

Whole-cell models of two units took five to eight minutes each in CI
(mux2p_1 482 s, its balance stage 291,180 of 358,086 thousandths of work), and
booth_sel_1 had no legal placement in two units. The plan was changed so that
each cell is routed unit by unit under a boundary plan, and one reviewer saw
the requirements and the whole changed plan, working by reading and
arithmetic. Its findings are numbered 16 to 22 in the plan's review and 38 to
44 here. The figures under "Covered by" come from the development machine at
the commit that builds the unit models, and ``reports/solver.md`` gives them
in full.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 38
     - high
     - Finding 12 returns with the designer choosing the crossing track: a
       crossing placed badly leaves the cell 1,702 over the least length of
       its placement while every unit stage says OPTIMAL.
     - ``switchslice gap`` solves the whole-cell length stage once with the
       module's placement and the crossings free, the plan's crossings are
       taken from it, and ``make bench-solver`` records the gap. A nonzero gap
       is a listed miss, and above two units the gap is stated as not proved.
     - The gap rows of ``reports/solver.md``: 0 for mux2p_1, xor2x_1,
       twounit_inv and twounit_buf. The first two test circuits were 8 and 6
       edges over before supplies were allowed to cross (findings 45 on).
   * - 39
     - medium
     - The balance stage held every other net at the routes of the length
       stage. Had a stage between them moved a net, the balance nets would
       have had to shed contacts below their least count, and the stage would
       end INFEASIBLE.
     - The balance stage starts from the whole solution of the stage before
       it (every value is a hint) and holds the placement, the ports and the
       routes of every net without a balance path at that solution. The
       balance pair lies in one unit, and a plan that splits it is refused.
     - The balance stage of mux2p_1's unit 1: OPTIMAL 117 in 3,159
       thousandths, against 291,180 over the whole cell before. The unit
       test of a balance pair split over two units.
   * - 40
     - medium
     - With the outer-edge rules lifted at a crossing, both units could put
       an mcon of the crossing net on their edge rows, 0.17 um apart against
       ct.2's 0.19 um, and neither unit model would see the other's.
     - The rows beside an inner edge keep the outer-edge rules on every
       track (no mcon, no port, met1 only as the crossing wire), in the unit
       models and in every whole-cell model.
     - The grid test of the edge rows in ``cargo test``. twounit_inv, whose
       Y crosses on li1 track 5 between its two drain strips, under signoff's
       drc, lvs and abutment in ``make test``.
   * - 41
     - medium
     - One worker and a fixed seed repeat only on one solver wheel, so a new
       wheel would change the views and break signoff's rebuilt check with no
       design change.
     - The shim writes the solver package and version into each solution,
       and the crate refuses a solution of any version but the pinned one.
     - ``model::tests::refuses_a_solution_of_another_solver_version`` and the
       shim's tests of the written version.
   * - 42
     - medium
     - Limits on each model miss a slowdown spread over every model: 3.5
       times on each takes the library's solve from 5 to about 17.5 minutes
       with no limit firing.
     - The library's total work is committed (``LIBRARY_WORK``), and
       ``make`` fails past twice that figure, naming the three largest
       models.
     - The build tests (201 against a total of 100 fails, 200 passes, the
       largest named in either order) and the CLI test in which the two
       two-unit test circuits pass at half their work rounded up and fail one
       thousandth below it.
   * - 43
     - low
     - The plan listed an unfinished cross-check in ``signoff/pending``,
       whose locked copy admitted only ``tool:`` rows from the project.
     - The locked list admits the project's own misses under
       ``switchslice:miss:*``, one row each with its reason.
     - ``signoff lock`` in CI. ``signoff run`` refuses a narrowed row of that
       key, so each miss stands as a comment row with a ``tool:`` note above
       it, which ``benches/pending.py`` reads for the corner and solver
       benches (tests in ``benches/tests`` and ``solver/tests``).
   * - 44
     - low
     - The template said one or two units for the central cells, but
       booth_sel_1 needs three and fa_1 has more fingers than two units hold.
     - One to three units; an odd height has substrate at the bottom and
       n-well at the top, as one unit has.
     - booth_sel_1, three units tall, passes signoff's lone-cell DRC, LVS
       and abutment (its rows of 8.16 um among them), with its n-well at the
       top as one unit has. The crate maps the edge rows of any height (a unit
       test puts edge 1 on local row 0 of units 1 and 2). The band-parity
       rule of ``switchslice check`` is not written yet. How many taps signoff
       stacks beside the lone three-unit cell was not read out of its run.


Review of the supply crossings
------------------------------

Building the unit models showed that the unit models of the two two-unit test
circuits were 8 and 6 edges longer than their whole-cell optima, because each
unit had to reach its own rail where the whole cell shared one route across
the edge. The plan was extended so that a supply may cross with a joining
unit, in a ranked order, and the whole-cell models kept the edge-row rules.
One reviewer saw only the plan's generator section and the specification,
working by reading and arithmetic, and its findings are below with what was
done.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 45
     - high
     - A measured pull-up path that starts at a crossing fed from the other
       unit leaves out the route beyond it, so the balance stage reports and
       optimises a path that is too short.
     - The balance unit waits for the joining unit, and the route from the
       rail to the crossing along that unit's tree, with the crossing wire,
       becomes the resistance of the root arc onto the fed end. Where that
       route comes back through a crossing the balance unit joins, the fed
       end hangs from that crossing's end over an arc of that resistance.
       Where neither holds, no measured path may start at the end. A signal
       net with a measured path may not cross.
     - The unit test of a route of nine li1 edges, an mcon and a met1 edge
       (240.0 ohm from the kit's sheet and contact resistances, 2,400 in tenths) and of a route that stops short
       of the rail. mux2p_1's balance of 125.9 ohm, which now includes the
       feed of MP5 from unit 0 (11.7 ohm was measured over unit 1 alone).
       twounit_buf, fed back and forth across one edge, at gap 0 with a
       balance of 77.1 ohm.
   * - 46
     - medium
     - The whole-cell gap model allowed layouts no plan can express (a
       signal net crossing twice or detouring through the other unit, li1
       across the edge on a rail track), so a gap could show with nothing
       wrong.
     - With every finger placed, the whole-cell model holds each signal net
       to one crossing of each edge where it has terminals on both sides and
       none otherwise, and no li1 crosses on a rail track.
     - The grid test of the rail tracks, and the gap rows of
       ``reports/solver.md``.
   * - 47
     - medium
     - The rank rule depends on the order of the plan, and nothing checks it,
       so a plan copied in track order can list a crossing after the one that
       feeds it.
     - ``switchslice gap`` prints the whole-cell crossings in rank order
       (each after those on its path to the rail), and each module keeps its
       plan as an ordered list. The dependency is known only from a
       solution, so the crate does not refuse a wrong order; it shows as a
       nonzero gap or as a unit that fails with its cell, unit and stage.
     - Open as a static check. twounit_buf's plan was first written in track
       order and gave a gap of 2,041, which the reordered plan closes.
   * - 48
     - medium
     - An end fed into a unit that has no terminal of that supply, or one
       left unused, becomes a stub that only adds length.
     - The crate refuses a supply crossing that feeds a unit without a
       terminal of that supply, and every fed end has at least one child in
       its unit's model, in both stages.
     - The unit test of a VGND crossing into a unit whose only VGND finger
       was moved off it. The refusals of a supply crossing without a joining
       unit, with one not beside its edge, and of a signal crossing with one.
   * - 49
     - low
     - The gap solve has no stated limit, and the new unit models need their
       limits measured again.
     - The gap solve's limit is four times the ``whole/length`` work that the
       module states, as for any stage. The unit limits and the library
       total were measured again with the changes above.
     - The benchmark work in each cell module and ``LIBRARY_WORK``, from the
       build named in ``reports/solver.md``.
   * - 50
     - low
     - The specification's wording of the joining unit, the fed unit and the
       extra roots could be misread, and it did not say that the plan's
       order matters.
     - Reworded in ``doc/spec.rst`` (ports and boundary plans, unit models).
     - This text.

Review of booth_sel_1
---------------------

booth_sel_1 was first drawn as an AOI22 with a transmission-gate XOR on NEG and an
output inverter, three units tall, in place of the plan's selector with NMOS
in the pull-up. One reviewer saw the plan, the specification and this
circuit, and ran schematic-level ngspice decks of its own (10 fF on PP, an
assumed NEG driver of two inverters with nine selectors and 8 fF on the
line). Its findings are below with their status.

.. list-table::
   :header-rows: 1
   :widths: 4 8 38 50

   * - No.
     - Severity
     - Failing case
     - Fix or status
   * - 51
     - high
     - NEG reaches MP6's source, so every selector's F current flows on the
       shared NEG line. With NEG high and ONE rising in all nine columns, NEG
       drooped from 1.60 V to 1.35 V at ss -40 C and the ONE to PP delay grew
       from 301 ps to 445 ps; PP settled 0.534 ns after the edge. Liberty
       cannot show a load that depends on the other columns' data.
     - Fixed by the redrawn cell (below). booth_enc_1 drives NEGB, and NEG
       and NEGB reach gates only, so no selector's current flows on a control
       line.
   * - 52
     - medium
     - With SB low (PP = !NEG), NEG to PP rise over fall is 1.72 with a fast
       nfet and a slow pfet at -40 C and 1.52 at ss -40 C from an ideal ramp
       (1.26 at tt), over the plan's 1.5 for a macro output.
     - Open. In the redrawn cell NEG reaches PP through two transmission
       gates from the static nodes S and MB and the output stage. From the
       characterised tables at 0.05 ns and 8 fF, NEG to PP rise over fall
       is 0.63 at tt_025C_1v80, 0.55 at ss_100C_1v60 and 0.51 at
       ss_n40C_1v60, so the fall is the slow edge. It is to be judged
       against the macro's limit through fa_1 when the comparison bench is
       built.
   * - 53
     - medium
     - The selector area study against booth_sel_static_1 no longer
       recomputes the paper's penalty: both cells are complementary, and tile
       area moves in steps of 11.10 um2.
     - Open with the study (``brief:study:selector_area_penalty``). The
       redrawn cell is pass logic again (lvt pass nfets with a keeper, and a
       transmission-gate XOR), so the study compares the paper's kind of
       cell with a static one.
   * - 54
     - medium
     - The specification kept one or two units for the central cells and
       named only a two-unit cell's edge rows for ports, did not say that MN6
       and MP6 pass levels onto F beside the transmission gate, and the NEG
       pin's entry must say gates and a source.
     - Fixed in ``doc/spec.rst`` (one to three units, rows 16 and 23). The
       redrawn cell meets "NMOS in the pull-up, no input inversion" with
       ZERO and NEGB from booth_enc_1, and its pin table is rewritten.
   * - 55
     - low
     - The reason given for not taking the earlier seven-column candidate did
       not match the record, which says it had no legal placement in two
       units.
     - Fixed in ``doc/spec.rst``.
   * - 56
     - low
     - Glitch windows when NEG switches: with SB high and NEG falling, MP5
       joins F to SB while MN6 and MN4 still hold F low; with SB low and NEG
       rising, the fight of finding 51.
     - Closed with the circuit it was found in. The redrawn cell's own
       windows, when the encoder's lines switch with skew, are findings of
       the next review.
   * - 57
     - low
     - Bit 0's X0 (XE[-1] = 0) needs a tie, and X1 and X0 sit in different
       units, so each X bit changes row into the next column.
     - Open for the macro's pin plan and tiling.

Review of the redrawn booth_sel_1
---------------------------------

booth_sel_1 was redrawn to meet the plan's "NMOS in the pull-up, no input
inversion": lvt pass nfets from X1 and X0 onto M, a ZERO pull-down, the
restoring stage and keeper of mux2p_1, an inverter onto S, a
transmission-gate XOR on NEG and NEGB, and an output inverter, with
booth_enc_1 driving ZERO and NEGB as two more control lines. One reviewer saw
only the plan, the locked limits, the paper and the changed plan, and ran
schematic-level ngspice decks of its own (junction areas included, no wiring,
10 fF on PP, all 552 transitions between the 24 legal input states at six
corners, and a row of nine selectors behind an encoder built from kit cells
with buf_4 drivers, written for the review in place of booth_enc_1). It
found the cell correct on every legal transition at every corner and the
keeper safe at ff, 1.95 V, -40 C (M held at 54 mV, with the restoring stage
needing less than 0.70 V). Its findings are below with their status.

.. list-table::
   :header-rows: 1
   :widths: 4 8 38 50

   * - No.
     - Severity
     - Failing case
     - Fix or status
   * - 58
     - high
     - An encoder that makes ZERO = !(ONE | TWO) overlaps the one-hot lines
       at code changes: at the far selector ONE and ZERO overlapped for
       130 ps and ONE and TWO for 278 ps at ss -40 C, and a gap between ONE
       and TWO pulsed ZERO to 0.68 V at tt. Each overlap joins X lines to
       VGND or to each other through the pass nfets. With X driven by a kit
       inv_1, the line fell by 1.45 V of 1.60 V at ss -40 C. PP still
       settled to the right value in every run.
     - Open, with booth_enc_1 (``brief:cell:booth_enc_1``). The encoder must
       decode ZERO from the raw Booth bits and make the three lines
       break-before-make, and a bench must measure their overlap and gap at
       the far selector of a row at every corner, with a limit. Finding 64's
       X buffers keep any remaining short off the macro's pins.
   * - 59
     - high
     - The M-rising path was slow and skewed, because MB is pulled up only by
       MP3 and carries the keeper, the inverter onto S and, through a
       transmission gate, F and the output stage. X1 to PP rise over fall
       was 2073/798 ps at ss -40 C and 3213/593 ps at fs -40 C, and every
       transition settled within 2.24 and 3.35 ns there. A code change that
       toggles every PP bit spread their arrival by 49% at ss -40 C.
     - Partly fixed. MN3 is now an lvt nfet, the review's variant B less its
       extra inverter, with the layout unchanged. With it the review's decks
       give X1 to PP 1073/983 ps (1.09) at ss -40 C, 1358/1108 ps (1.23) at
       fs -40 C and 323/443 ps (0.73) at tt, and the worst settling times
       fall to 1.24 and 1.48 ns. On the extracted cell, M is restored
       1.57 ns after the edge at ss_n40C_1v60 (3.19 ns before) and 2.12 ns
       with a slow nfet and a fast pfet at -40 C (5.13 ns before). Variant
       B's inverter (SB = !S driving the
       second transmission gate, 16 devices) is not taken: the cell would
       need 11 gate columns of 12, and in unit 2, where SB is made, the
       transmission gates' nfets and pfets meet SB on opposite sides, so the
       inverter cannot share a site with them. No three-unit placement with
       it was tried in the solver. The skew of a whole row is to be
       measured by the macro's skew bench.
   * - 60
     - medium
     - ss -40 C is not M's worst corner. With the keeper off, M 1 ns after
       X1 rises stood 75 mV above the restoring stage's switching level at
       fs -40 C (slow nfet, fast pfet) against 167 mV at ss -40 C, because
       a fast pfet raises the switching level.
     - Partly met. ``make corners`` runs the swing and keeper benches at
       both skewed corners at -40 C (``reports/corners.md``). With MN3 lvt
       the review's deck gives 99 mV at fs -40 C and 189 mV at ss -40 C.
       The locked rule judges the level at the end of the step with the
       keeper on, where the margin is the supply less the switching level;
       the keeper-off level at 1 ns is not a bench row.
   * - 61
     - medium
     - Skew between NEG and NEGB of up to 400 ps made no glitch on PP, but
       the delay followed the later edge, supply charge rose from 5.8 fC to
       46 fC at ff -40 C, MB drooped by up to 1.11 V, and the NEG to PP rise
       over fall stayed at 0.52 at ss -40 C.
     - Open. NEG and NEGB must come from booth_enc_1 at equal logic depth,
       with a skew limit and a bench at the far selector. The NEG arc's
       ratio is unchanged by MN3 lvt (183/353 ps at ss -40 C), and stays
       with finding 52.
   * - 62
     - medium
     - Under the legal rule no control line switches alone, and the
       function names neither ZERO nor NEGB, so the plan's arcs cannot be
       characterised as written.
     - Fixed with the characteriser (``doc/spec.rst``, characterisation
       rules). A pin moves alone where the vector it reaches is legal, and
       two pins that may not move alone move together where that is legal,
       as signoff's checks move them. Every move belongs to the arc of each
       pin that it moves, timed from the common edge, and each table holds
       the slowest move. signoff's liberty and arcs checks pass for
       booth_sel_1 at the three corners.
   * - 63
     - medium
     - The logic check, told only legal inputs, and an equivalence proof of
       the macro cannot see a booth_enc_1 that drives NEGB = NEG or leaves
       ZERO low.
     - Open, with booth_enc_1 and ``brief:proof:mac8_equiv``: a selector
       model that gives X on illegal inputs, a proof that the encoder's five
       outputs are legal for all eight Booth codes, and a planted fault with
       NEGB tied to NEG.
   * - 64
     - medium
     - X1 and X0 reach pass-device sources, so the multiplicand pins' load
       and delay depend on the code lines and on a driver outside the macro.
     - Open, for mac8's pin plan: one buffer a bit column inside the macro,
       charged to the selector in the area study. The characterisation
       rules name X1 and X0 as pins that reach sources.
   * - 65
     - medium
     - With NEG and NEGB given, a static CMOS selector is also 16 full-swing
       devices, and the two extra buf_4 drivers cost an estimated 7 to 10%
       of the tile a bit. The paper's features come from dual-rail logic
       with free complements; here the inversions move into the encoder.
     - Fixed in ``doc/spec.rst``: the cell is described as an nfet pass
       network with a pfet keeper and restoring stage, whose complements are
       made once a row. The study stays open
       (``brief:study:selector_area_penalty``); booth_sel_static_1 must take
       the same seven inputs, and the encoder's extra drivers are to be
       charged per bit.
   * - 66
     - low
     - PP makes full-rail pulses when NEG switches while M does not: 64 of
       552 transitions, up to 1.72 ns at ss -40 C before MN3 was lvt.
     - Open. The vectors stay in the comparison bench's energy figures
       (``brief:bench:compare``).

Review of the fa_1 plan
-----------------------

A study for this change counted fa_1 as the plan describes it, built from
instances of the xor2x_1 and mux2p_1 circuits unchanged: 33 fingers on 19
gate columns, which five units cannot hold (a counting argument and an
exhaustive placement search) and six units can. Its schematic ran every
transition of the 8 input states at six corners (worst 2.00 ns, CO, slow
nfet and fast pfet at -40 C). A six-unit placement was accepted by the
crate's plan checks, but two of its six unit models were INFEASIBLE under the
scripted crossing plan. One reviewer saw only the plan, the locked limits,
the references and this change, and ran schematic-level decks of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 8 38 50

   * - No.
     - Severity
     - Failing case
     - Fix or status
   * - 67
     - high
     - Six units is twice the plan's limit for a central cell, and the
       66.6 um2 tile is 3.33 times the kit's fa_1 (20.02 um2), outside the
       template's stated price of 1.3 to 2 times.
     - Accepted: the six-unit fa_1 is not built. The height rule of
       ``doc/spec.rst`` now allows fa_1 four units, after the review of the
       four-unit change (findings 76 to 83), and fa_1 is the four-unit
       adder of finding 69.
   * - 68
     - medium
     - No check depends on fa_1's schematic instantiating the other cells
       unchanged, so the rule only forces two duplicate inverters (five
       units become six).
     - Fixed: fa_1 is described on its own in ``doc/spec.rst``, three
       transmission-gate multiplexers with every complement made once; no
       instance of another cell's circuit is kept.
   * - 69
     - high
     - A purpose-built transmission-gate adder (inverters on A, B, P and CI,
       three transmission-gate muxes, two output inverters) is 24 fingers on
       12 columns, fits four units and not three, has no lvt device, keeper
       or reduced-swing node, and settled every transition at six corners
       (worst 442 ps, CO, ss -40 C, against 769 ps for the kit's fa_1 on the
       same bench).
     - Fixed: fa_1 is this adder, four units tall, with the two
       multiplexer units at the cell's ends so that no net passes through
       one (the plans with a multiplexer unit between the others left it
       INFEASIBLE). Every unit model reached OPTIMAL (``reports/solver.md``),
       and fa_1 passes signoff's drc, lvs, pex, abutment, logic, liberty and
       arcs on the development machine at the commit that draws it.
   * - 70
     - medium
     - fa_1's height sets the array of central cells (12 units with a
       four-unit fa_1, 14 with six) and the low-group column of mac8, whose
       stacks the plan does not state.
     - Fixed for array4: fa_1 stands on units 8 to 11 above the other four
       cells, 12 units with no padding. mac8's stacks are open with mac8.
   * - 71
     - high
     - CI and CO on different met2 rows would need met3, which the template
       does not have, and one met2 row cannot carry the ripple across
       mirrored columns.
     - Fixed another way: odd columns hold fa_1 rotated by 180 degrees, and
       CO (row 2) and CI (row 29) sum to the cell's top row, so one column's
       CO meets the next column's CI on one met2 row, with even-to-odd and
       odd-to-even carries on two rows (findings 76 and 82).
   * - 72
     - medium
     - The worst case of the study was a skewed corner, outside the signoff
       corners, and the kit's model file names its skewed sections the wrong
       way round.
     - Covered for the drawn cells: ``make corners`` names each skewed
       section by measured device current (``benches/review/drive.spice``)
       and runs the swing and keeper benches of mux2p_1 and booth_sel_1 at
       both skewed corners at -40 C. fa_1 as drawn has no reduced-swing
       node, so it has no row there.
   * - 73
     - medium
     - No energy was compared. At tt the transmission-gate adder took 53.2 fJ
       a transition on average, driven by kit inverters, against 44.9 fJ for
       the kit's fa_1.
     - Open. Mean energy on one driven bench is to be compared for the
       candidates before fa_1's composition is fixed.
   * - 74
     - high
     - The input-class imbalance study has no stated arc set, aggregation,
       sum classes or corners, and single-input arcs give an empty parallel
       class. The mux-style adder's sum ratio is 0.81 by the mean and 1.04
       by the worst delay.
     - Open with the study (``brief:study:fa_imbalance``). The definitions
       proposed by the review are to be written into ``doc/spec.rst`` with
       the bench.
   * - 75
     - low
     - The six-unit height was proposed before its unit models had solved,
       and no cell taller than three units has been through the lone-cell
       DRC.
     - Accepted and done: all four unit models reached OPTIMAL before the
       height was taken, and signoff's lone-cell drc and abutment passed on
       fa_1.

Review of the four-unit fa_1 and the carry ripple
-------------------------------------------------

The change put to review: fa_1 becomes the transmission-gate adder of finding
69 (24 fingers, inverters on A, B, P and CI, three transmission-gate
multiplexers, two output inverters), four units tall, with the plan's height
rule reading "k = 1 to 3 for the central cells but fa_1, which is 4 units
tall"; the two multiplexer units sit at the cell's ends; odd columns place
fa_1 rotated by 180 degrees, and its pin plan puts CI on row r and CO on row
31 - r, so one column's CO and the next column's CI meet on one met2 row;
array4 stacks fa_1 on units 8 to 11 and chains CO of column i to CI of column
i + 1. One reviewer saw only the plan, the locked limits, the references and
the change, and ran schematic decks of its own (a 4-bit ripple of the adder
and of sky130_fd_sc_hd__fa_1, driven by sky130_fd_sc_hd__inv_1 with 10 fF
loads, at tt 25 C 1.80 V and ss -40 C 1.60 V, 186 vectors, and a pin
capacitance deck at tt). No layout, extraction or ff corner was part of the
review.

.. list-table::
   :header-rows: 1
   :widths: 4 8 38 50

   * - No.
     - Severity
     - Failing case
     - Fix or status
   * - 76
     - high
     - The rotation makes every rail edge between fa_1 columns meet the
       other cell's edge at the mirrored height, which could put rail
       contacts, licons or diffusions of the two sides at different
       heights (licon.2, ct.2, diff/tap.3).
     - Checked by array4's DRC. The template's edge rules hold for any two
       cells beside each other, not only mirror images: rail contacts sit
       only on rows 2, 4 and 6 of a unit, and rotation maps local row j of
       unit u onto local row j of unit 3 - u, so contacts of the two sides
       coincide or lie 0.68 um apart; the site tracks keep every diffusion
       0.34 um or more from the edge. signoff drc passed on array4 with
       rotated fa_1 in columns 1 and 3 (development machine, this change).
       No symmetry rule was added.
   * - 77
     - medium
     - CO glitches to full swing when A rises at B = 0 and CI = 0 (1511 mV
       at tt, 1456 mV at ss), because AN reaches CON through XC before P
       and PN move the select; the glitch ripples to CO3.
     - Open, and stated in ``doc/spec.rst``. The cell is not made glitch-free:
       a static majority carry needs five more gate columns than a unit
       pair holds. The vector is to go into the comparison bench
       (``brief:bench:compare``), so the energy figure carries it.
   * - 78
     - medium
     - B loads 6.02 fF at A = 0 and 1.64 fF at A = 1; CI 4.71 and 1.64 fF;
       one capacitance taken in an arbitrary state can be 3.7 times low.
     - Fixed in the characteriser: each input's capacitance is now the
       largest, over the pairs of vectors that move it, of the mean of its
       two edges (``largest_pair_mean`` in ``src/characterise/mod.rs``, with
       a test in both orders). The driver fixture for pins that reach
       sources stays open as before.
   * - 79
     - low
     - OC drives the 10 fF array port in 133 to 136 ps (tt); in mac8 the
       low group's carry out drives four mux2p_1 selects and about 16 um of
       met2.
     - Open with mac8: the carry out of bit 3 reaches the carry-select line
       through buf_4.
   * - 80
     - medium
     - Lines of the plan still describe fa_1 as built from the other
       cells, price the pass cells at 1.3 to 2 times the kit's cells, and
       say only that odd columns are mirrored in x.
     - Fixed in ``doc/spec.rst``, which carries the project's plan: the
       fa_1 circuit, the height exception, the rotation and fa_1's area
       ratio (44.39 um2 against 20.02 um2, 2.22). The shared plan file is
       not the project's to edit.
   * - 81
     - low
     - The four-unit cell and the rotated orientation are not covered by
       the lone-cell and tiling checks.
     - fa_1 went through signoff's lone-cell drc, lvs and abutment. The
       LEF already carries SYMMETRY X Y. The tiler refuses to rotate a cell
       of odd height (test in ``src/tile.rs``), and the tiling check read
       array4 with the rotated instances. No DEF is written yet (mac8).
   * - 82
     - low
     - The ripple row is left open and constrains the macro.
     - Fixed in the pin plan: CO on row 2 track 10 and CI on row 29 track 2,
       so the carry runs on cell rows 2 and 29 of fa_1's units. mac8 must
       keep those rows free of other via1 in the carry's path.
   * - 83
     - low
     - The change describes the nets between units wrongly.
     - Fixed: the placement drawn puts XP's gate column on A and on AN in
       unit 1 with the A inverter, and the B, CI and P inverters in unit 2,
       so edge 0 carries AN, CIN, P and PN, edge 1 carries P, BN, B, CIN and
       PN, and edge 2 carries CI, CIN, P and PN; the boundary plan in
       ``src/cells/fa_1.rs`` lists them.
