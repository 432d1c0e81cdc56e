Solver model format
===================

The crate writes the placement and routing problem of each placement it
solves as one JSON file, and ``solver/solve.py`` answers with one JSON
solution. The model is a pure integer linear program, so CP-SAT and z3 read
the same file.

Model
-----

.. code-block:: json

   {
     "format": "switchslice-model-2",
     "cell": "inv_2",
     "seed": 1,
     "variables": [{"name": "place_MN0_0_1_sl", "lb": 0, "ub": 1}],
     "constraints": [{"name": "one_place_MN0", "terms": [[0, 1], [1, 1]], "lb": 1, "ub": 1}],
     "stages": [
       {"name": "length", "terms": [[3, 340], [4, 340]], "work": 16020, "search": "lp", "hold": []},
       {"name": "balance", "terms": [[9, 1]], "work": 33720, "search": "lp", "hold": [0, 1, 2]}
     ]
   }

=================  ==========================================================
Key                Meaning
=================  ==========================================================
format             always ``switchslice-model-2``
cell               the cell's name, used in every message
seed               the solver's random seed
variables          integer variables with inclusive bounds ``lb`` and ``ub``
constraints        ``lb <= sum(coef * var) <= ub``; ``terms`` holds
                   ``[variable index, integer coefficient]`` pairs, and
                   ``lb`` or ``ub`` may be ``null`` for no bound
stages             objectives minimised in order; each optimum is held fixed
                   while the later stages are solved
=================  ==========================================================

Each stage holds these keys:

=================  ==========================================================
Key                Meaning
=================  ==========================================================
name               the stage's name, used in every message
terms              the objective, as ``[variable index, coefficient]`` pairs
work               the stage's work limit, in thousandths of CP-SAT's
                   deterministic time, a positive count
search             ``core`` (unsatisfiable cores over the objective's
                   literals, no LP) or ``lp`` (the level-2 relaxation at
                   every node)
hold               indices of variables held at their values from the stage
                   before; the first stage holds none
=================  ==========================================================

Solution
--------

.. code-block:: json

   {
     "format": "switchslice-solution-2",
     "cell": "inv_2-u0",
     "solver": "cp-sat",
     "version": "ortools==9.15.6755",
     "stages": [{"name": "length", "status": "OPTIMAL", "objective": 13607, "conflicts": 221, "work": 4005}],
     "values": [1, 0, 0]
   }

``values`` lists the value of every variable in model order. ``version`` is
the solver package that made the solution, written as ``solver/requirements.txt``
pins it. The crate refuses a solution whose version is not the pinned one, so
a new solver wheel cannot change the views unnoticed. The file holds no time,
so the same model solved twice gives the same bytes.

Failures and batch mode
-----------------------

A stage that does not end OPTIMAL makes the shim exit with 1, write no
solution and print ``solve: CELL: stage NAME ended STATUS`` on standard error.
A line follows it that gives the reason: ``proved after N conflicts, work W``
for INFEASIBLE, and ``work limit L spent after N conflicts`` for a stage that
ran out of work. The crate reads an INFEASIBLE proof as an answer of its
placement search and every other failure as a failed build. A model that
cannot be read makes the shim exit with 2.

``solve.py --batch`` solves one model a line read from standard input, each
line ``MODEL<tab>OUTPUT``, so the solver loads once for all the models of a
cell. Every message then goes to standard output, and each model ends with the
line ``solve: end CODE``, where CODE is the exit code that a run on that model
alone would give.
