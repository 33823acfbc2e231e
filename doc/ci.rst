.. ----------------------------------------------------------------------------
.. ci.rst  Measured CI stage times and engine results
.. ----------------------------------------------------------------------------

CI times
========

1 Stage times
-------------

CI runs ``.ci/run`` on a fresh clone with an empty HOME, and ``make test`` prints the
time of each stage. The figures below come from the run of commit 0175343 on a clean
clone on the 8-core development machine (``make -j8 test``), which took 1226 s in
``make test``. The budgets are those of the architecture, section 15.

.. list-table::
   :header-rows: 1

   * - stage
     - measured
     - budget (8 cores)
   * - set-up (venv, OR-Tools, pytest)
     - 23 s
     - 3 min
   * - engine and stream, both cells in parallel
     - 225 s
     - 8 min (whole library)
   * - extraction (``signoff extract``), library and kit cells
     - 4 s
     -
   * - characterisation, Liberty and Verilog, with the kit reference cells
     - 705 s
     - 12 min (whole library)
   * - routed block (``make block``), of which the flow took 62 s
     - 65 s
     - 5 min
   * - pytest
     - 16 s
     - 2 min
   * - ``signoff run signoff/cells.toml`` with two faults and the routed check
     - 179 s
     - 25 min
   * - ``signoff run signoff/kitref.toml``
     - 6 s
     -
   * - ``make test`` as a whole
     - 1226 s (20.4 min)
     - 55 min

The characterisation stage waits for the kit's fa_1 at one corner, which takes
about 11 minutes in one ngspice process (84 copies of a 28-device cell in each of
seven transients, then three added slews). The library's own cells are done well
before it. Measured alone in an earlier session, on commit 352f467
(``make -j8 charz`` from an empty build/charz), ha_inv_1 and ha_fa_bxfa_1 at three
corners took 96 s of wall time on 8 cores, against the 2 minutes that this step
allows. The routed block's figures are in doc/block.rst.

2 Engine
--------

Each solve runs on one thread with a fixed seed and is limited in deterministic time
(30 s for a width, 10 s for each objective stage). The table below gives each cell's
width search from the run of commit 352f467, as written in ``build/layout/CELL.json``.
The wall time of a cell is its share of that run's engine stage, because the two
cells were built side by side. The run of commit 0175343 took 225 s for the stage.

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
