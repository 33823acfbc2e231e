.. ----------------------------------------------------------------------------
.. ci.rst  Measured CI stage times and engine results
.. ----------------------------------------------------------------------------

CI times
========

1 Stage times
-------------

CI runs ``.ci/run`` on a fresh clone with an empty HOME, and ``make test`` prints the
time of each stage. The figures below come from the run of commit 72aec21 on a clean
clone on the 8-core development machine (``make -j8 test``), which took 1207 s in
``make test``. The budgets are those of the architecture, section 15.

.. list-table::
   :header-rows: 1

   * - stage
     - measured
     - budget (8 cores)
   * - set-up (venv, OR-Tools, pytest)
     - 36 s
     - 3 min
   * - engine and stream, both cells in parallel
     - 82 s
     - 8 min (whole library)
   * - extraction (``signoff extract``), library and kit cells
     - 7 s
     -
   * - characterisation, Liberty and Verilog, with the kit reference cells
     - 886 s
     - 12 min (whole library)
   * - routed block (``make block``), of which the flow took 83 s
     - 86 s
     - 5 min
   * - pytest
     - 37 s
     - 2 min
   * - ``signoff run signoff/cells.toml`` with two faults and the routed check
     - 59 s
     - 25 min
   * - ``signoff run signoff/kitref.toml``
     - 10 s
     -
   * - ``make test`` as a whole
     - 1207 s (20.1 min)
     - 55 min

The characterisation stage waits for the kit's fa_1 at one corner, which takes
about 11 minutes in one ngspice process (84 copies of a 28-device cell in each of
seven transients, then three added slews). The library's own cells are done well
before it. Measured alone in an earlier session, on commit 352f467
(``make -j8 charz`` from an empty build/charz), ha_inv_1 and ha_fa_bxfa_1 at three
corners took 96 s of wall time on 8 cores, against the 2 minutes that this step
allows. The characterisation stage of this run (886 s) is over the 12 minutes of
the architecture, section 15, because of the kit's fa_1, and stands in
signoff/pending. It took 705 s in the run of commit 0175343. The routed block's
figures are in doc/block.rst.

2 Engine
--------

Each solve runs on one thread with a fixed seed and presolve's probing off, and is
limited in deterministic time. The limits come from the cell's budget in the
architecture, section 15 (30 s for a cell of up to 12 devices, 3 minutes for an
adder of 28), turned into work at 5 wall seconds per deterministic second: a fifth
of it for one width, a ninth for each of the three objective stages and a fiftieth
for each placement bound. A width that the joint model leaves unknown is solved
again at twice its limit, up to 16 times, so that a cell over its budget is
measured instead of failing. The table below gives each cell's search from the run
of commit 1c4bfdd, as written in ``build/layout/CELL.json``, with the wall time
that the engine printed. The two cells were built side by side.

.. list-table::
   :header-rows: 1

   * - cell
     - floor / greedy sites
     - widths tried (status, deterministic s, limit factor)
     - kept
     - next width down
     - deterministic s (budget)
     - wall time (budget)
   * - ha_inv_1
     - 3 / 3
     - 3 (OPTIMAL, 0.01, 1)
     - 3 sites, 1.38 um
     - floor
     - 0.02 (6.0)
     - 0.6 s (30 s)
   * - ha_fa_bxfa_1
     - 6 / 7
     - 7 (UNKNOWN, 1.20, 1), 7 (UNKNOWN, 2.40, 2), 7 (OPTIMAL, 4.06, 4), 6 (INFEASIBLE by the bound, 0.002, 1)
     - 7 sites, 3.22 um
     - proved infeasible
     - 9.73 (6.0)
     - 64.6 s (30 s)
   * - ha_fa_ema_1
     - 15 / 16
     - no layout (see below)
     -
     -
     -
     - (3 min)

ha_fa_bxfa_1 misses its wall budget by a factor of two or more, with its width solve
at four times the limit from the budget, and stands in signoff/pending. The same
solve (9.73 deterministic s) took 77.1 s in the run of commit 72aec21, and about
200 s for 9 sites before this step. A run of commit 3c5d9e6, before every pin had
to keep one access point that fits with the others, took 24.9 s (7.40 deterministic
s). That constraint was added because the routed block found no access pattern for
the instances of that layout (DRT-0085). The objective stages end at their limits
(FEASIBLE), with one access point on each input.

The best access at 7 sites is a least of one point and a total of five, which the
joint model found both with and without the mirror exclusion, every objective stage
ending OPTIMAL. The two runs took 23.1 and 51.3 deterministic seconds (379 s and
834 s of wall time at low priority beside the CI run of commit 1c4bfdd), on the
model of that commit with limits of 120 s for the width and 60 s for each stage.
Such runs are too long for pytest, which compares the two on ha_inv_1.

The engine finds no layout for ha_fa_ema_1, which therefore stays off the cell
list. In a strip of alternating gate contacts the contacts' mcons take met1 rows 7
and 9, and the mcons on the strap rows 3 and 13 leave rows 5 and 11 within m1.2 of
them, so the three input buses and the internal nets find no met1 track. With the
greedy 16-site placement fixed, the joint model is infeasible in presolve. Without
it the joint model returned UNKNOWN after 300 deterministic seconds a width at 18,
19, 20 and 24 sites, on one thread, in development runs of earlier states of this
step's model: the first three before the routing windows, and all four with
presolve's probing on and before the access-pattern constraint. The cause and the
figures stand in signoff/pending.
