Solver model format
===================

The crate writes each cell's placement and routing problem as one JSON file,
and ``solver/solve.py`` answers with one JSON solution. The model is a pure
integer linear program, so CP-SAT and z3 read the same file.

Model
-----

.. code-block:: json

   {
     "format": "switchslice-model-1",
     "cell": "inv_2",
     "seed": 1,
     "conflicts": 2000000,
     "variables": [{"name": "dev_MN0_slot2", "lb": 0, "ub": 1}],
     "constraints": [{"name": "one_slot_MN0", "terms": [[0, 1], [1, 1]], "lb": 1, "ub": 1}],
     "stages": [
       {"name": "length", "terms": [[3, 340], [4, 340]]},
       {"name": "balance", "terms": [[9, 1]]},
       {"name": "tiebreak", "terms": [[0, 17], [1, 23]]}
     ]
   }

=================  ==========================================================
Key                Meaning
=================  ==========================================================
format             always ``switchslice-model-1``
cell               the cell's name, used in every message
seed               the solver's random seed
conflicts          the conflict limit of each stage
variables          integer variables with inclusive bounds ``lb`` and ``ub``
constraints        ``lb <= sum(coef * var) <= ub``; ``terms`` holds
                   ``[variable index, integer coefficient]`` pairs, and
                   ``lb`` or ``ub`` may be ``null`` for no bound
stages             objectives minimised in order; each optimum is held fixed
                   while the later stages are solved
=================  ==========================================================

Solution
--------

.. code-block:: json

   {
     "format": "switchslice-solution-1",
     "cell": "inv_2",
     "solver": "cp-sat",
     "stages": [{"name": "length", "status": "OPTIMAL", "objective": 4080, "conflicts": 311}],
     "values": [1, 0, 0]
   }

``values`` lists the value of every variable in model order. The file holds
no time, so the same model solved twice gives the same bytes.
