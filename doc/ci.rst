.. ----------------------------------------------------------------------------
.. ci.rst  Measured CI stage times and engine results
.. ----------------------------------------------------------------------------

CI times
========

1 Stage times
-------------

CI runs ``.ci/run`` on a fresh clone with an empty HOME, and ``make test`` prints the
time of each stage. The figures below come from the run of commit 1bd7586 on a clean
clone on the 8-core development machine (``make -j8 test``), which took 252 s in all.
The budgets are those of the architecture, section 15.

.. list-table::
   :header-rows: 1

   * - stage
     - measured
     - budget (8 cores)
   * - set-up (venv, OR-Tools, pytest)
     - 26 s
     - 3 min
   * - engine and stream, both cells in parallel
     - 205 s
     - 8 min (whole library)
   * - pytest
     - 4 s
     - 2 min
   * - ``signoff run signoff/cells.toml`` with the drop_spacing fault
     - 17 s
     - 25 min
   * - CI as a whole
     - 252 s
     - 55 min

Characterisation and the routed block are not in CI yet, so they have no time here.

2 Engine
--------

Each solve runs on one thread with a fixed seed and is limited in deterministic time
(30 s for a width, 10 s for each objective stage). The table below gives each cell's
width search from the same run, as written in ``build/layout/CELL.json``. The time of a
cell is its share of the stage above, because the two cells were built side by side.

.. list-table::
   :header-rows: 1

   * - cell
     - floor / greedy sites
     - widths tried (status, deterministic s)
     - kept
     - next width down
     - deterministic s in all
     - wall time
   * - ha_inv_1
     - 3 / 3
     - 3 (OPTIMAL, 0.02)
     - 3 sites, 1.38 um
     - floor
     - 0.06
     - about 1 s
   * - ha_fa_bxfa_1
     - 6 / 7
     - 7 (INFEASIBLE, 5.1), 8 (INFEASIBLE, 24.6), 9 (OPTIMAL, 19.2)
     - 9 sites, 4.14 um
     - proved infeasible
     - 78.8
     - about 200 s

The plan's engine budget is 30 s for a cell of up to 12 devices. ha_inv_1 meets it
and ha_fa_bxfa_1 does not, so the overrun stands in ``signoff/pending``. Most of the
time goes to proving 7 and 8 sites infeasible.
