.. ----------------------------------------------------------------------------
.. ci.rst  Measured CI stage times and engine results
.. ----------------------------------------------------------------------------

CI times
========

1 Stage times
-------------

CI runs ``.ci/run`` on a fresh clone with an empty HOME. It prints ``nproc`` and
calls ``make -j$(nproc) test``, which prints the wall time of each stage and the
user and system time of every process that the stage waited for. The budgets are
those of the architecture, section 15, in processor-minutes, which hold on any
machine, with the wall time that they give on 8 cores. The figures below come from
the run of commit c72cc4b on a clean clone with an empty HOME on the 8-core
development machine (``nproc`` 8), in which ``make test`` took 515 s of wall time
and 1026 s of processor time (17.1 processor-minutes).

.. list-table::
   :header-rows: 1

   * - stage
     - wall time
     - processor time (user + system)
     - budget, processor-minutes
     - budget, wall time on 8 cores
   * - set-up (venv, OR-Tools, pytest)
     - 31 s
     - 30 s
     - 2
     - 3 min
   * - engine and stream, both cells in parallel
     - 65 s
     - 68 s
     - 20 (whole library)
     - 8 min
   * - extraction (``signoff extract``), library and kit cells
     - 7 s
     - 15 s
     - 1
     - 1 min
   * - characterisation, library and kit reference cells
     - 62 s
     - 410 s (6.8 min)
     - 60 (whole library)
     - 12 min
   * - Liberty and Verilog
     - 4 s
     - 3 s
     -
     -
   * - routed block (``make block``), of which the flow took 175 s
     - 178 s
     - 235 s
     - 6
     - 5 min
   * - pytest
     - 85 s
     - 84 s
     - 3
     - 2 min
   * - ``signoff run signoff/cells.toml`` with two faults and the routed check
     - 70 s
     - 152 s
     - 18
     - 10 min
   * - ``signoff run signoff/kitref.toml``
     - 10 s
     - 24 s
     -
     -
   * - ``make test`` as a whole
     - 515 s (8.6 min)
     - 1026 s (17.1 min)
     - 110
     - 45 min

The stage times vary from run to run on this machine. In the clean-clone run of
commit aa776b9, just before it and with the same characteriser, ``make test``
took 361 s of wall time and 737 s of processor time, the characterisation stage
42 s and 305 s, and the routed block 92 s of wall time.

1.1 Characterisation
~~~~~~~~~~~~~~~~~~~~

The characterisation stage is one process, ``python -m hazel_ring.charz``, that
runs every unit of ha_inv_1 and ha_fa_bxfa_1 at three corners and of the kit's
inv_1 and fa_1 at tt_025C_1v80 on one queue over 8 workers (doc/cells.rst, section
5). In the run of commit c72cc4b it ran 83 units, with 402 s of ngspice processor
time in 59 s of wall time. The kit's fa_1 alone took 263 s of processor time in 25
units. Before the units, the same stage took 886 s of wall time in the CI run of
commit 72aec21, almost all of it the kit's fa_1 in one ngspice process.

ha_fa_ema_1 stays off the cell list until it has a layout, so its schematic was
characterised by the units as a benchmark, on commit 0a9c0e6 with 8 workers and
nothing else running::

    python -m hazel_ring.charz ha_fa_ema_1 --netlist 'cdl/{cell}.cdl' \
        --out build/bench/charz --models build/bench/models

The table below gives its units and ngspice processor time per corner.

.. list-table::
   :header-rows: 1

   * - corner
     - units
     - processor time
   * - tt_025C_1v80
     - 25
     - 247 s
   * - ss_100C_1v60
     - 13
     - 185 s
   * - ff_n40C_1v95
     - 25
     - 278 s
   * - the three corners
     - 63
     - 710 s (11.8 min)

The three corners took 93 s of wall time, against about 17 minutes a corner in
one process before the units. The extracted cell will carry more nodes than the
schematic and take longer. At about 12 processor-minutes per adder, the five
adders of the library would take the whole 60 processor-minutes of the
characterisation budget before the flip-flops are added, so the budget is held
again when each adder is listed.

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
