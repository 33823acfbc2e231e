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
the run of commit dd4d8c0 on a clean clone with an empty HOME on the 8-core
development machine (``nproc`` 8). Its signoff stage failed on ``rebuilt``,
because ha_fa_ema_1's layout and LEF were built but not yet committed (they are
committed since), so ``make test`` stopped after that stage, at 595 s of wall time
and 930 s of processor time (15.5 processor-minutes), and the kit reference stage
did not run in it.

.. list-table::
   :header-rows: 1

   * - stage
     - wall time
     - processor time (user + system)
     - budget, processor-minutes
     - budget, wall time on 8 cores
   * - set-up (venv, OR-Tools, pytest)
     - 16 s
     - 15 s
     - 2
     - 3 min
   * - engine and stream: ha_inv_1, ha_fa_bxfa_1, ha_fa_ema_1 and the five
       engine cases in parallel (ha_fa_ema_1 399 s)
     - 402 s
     - 473 s (7.9 min)
     - 20 (whole library)
     - 8 min
   * - extraction (``signoff extract``), library and kit cells
     - 3 s
     - 7 s
     - 1
     - 1 min
   * - characterisation, library and kit reference cells
     - 24 s
     - 170 s (2.8 min)
     - 60 (whole library)
     - 12 min
   * - Liberty and Verilog
     - 1 s
     - 1 s
     -
     -
   * - routed block (``make block``)
     - 38 s
     - 44 s
     - 6
     - 5 min
   * - pytest (380 passed)
     - 45 s
     - 46 s
     - 3
     - 2 min
   * - engine cases (``signoff/engine.toml``, drc and lvs, five cases and
       ha_fa_ema_1)
     - 5 s
     - 11 s
     -
     -
   * - ``signoff run signoff/cells.toml`` with two faults, the routed check and
       the benches of the unlisted adders
     - 61 s
     - 160 s (2.7 min)
     - 18
     - 10 min
   * - ``make test`` as a whole, to the end of the signoff stage
     - 595 s (9.9 min)
     - 930 s (15.5 min)
     - 110
     - 45 min

Every stage is within its budget but the engine's wall time on 8 cores, which
ha_fa_ema_1 holds at 399 s on one thread against its own 3 minutes
(spec:budget:engine_ha_fa_ema_1). The stage times vary from run to run on this
machine: in the run of commit 5b08d93 the same engine stage took 564 s of wall
time.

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

The engine's search is given in doc/cells.rst, section 2.1. Its limits come from
the cell's budget in the architecture, section 15 (30 s of wall time for a cell of
up to 12 devices and 3 minutes for an adder of 28), at 2 wall seconds per
deterministic second: three quarters of it for the width search, a third of that
for the first solves of the three best ranked orders, a fortieth for each window
re-solve and a sixteenth for each access stage.

The table below gives each cell's search in the CI run of commit dd4d8c0, as
written in ``build/layout/CELL.json`` and ``build/engine_cases/layout/CELL.json``,
with the wall time that the engine took on one thread. The cells were drawn side by
side. The least width is the right edge of the best order before it is rounded up
to whole sites. That run came before the bound of doc/cells.rst, section 2.1, so
every order tried was solved in full; with the bound, the later orders of the
small cells end infeasible at once and the widths kept are the same.

.. list-table::
   :header-rows: 1

   * - cell
     - floor / kept sites
     - orders, tried
     - least width (um)
     - window passes (um)
     - access per input
     - deterministic s (width budget)
     - wall time (budget)
   * - ha_inv_1
     - 3 / 3
     - 2, 2
     - 1.09 (OPTIMAL)
     - none
     - A 4
     - 0.05 (11.25)
     - 0.8 s (30 s)
   * - ha_fa_bxfa_1
     - 6 / 8
     - 12, 3
     - 2.99 (OPTIMAL)
     - none
     - A 2, B 2, CIN 2
     - 8.32 (11.25)
     - 27.8 s (30 s)
   * - ha_fa_ema_1
     - 15 / 19
     - 2000, 3
     - 8.13
     - 8.13, 8.13, 8.13
     - A 0, B 1, CIN 0
     - 97.81 (67.50)
     - 399.1 s (180 s)
   * - folded_inverter
     - 3 / 4
     - 12, 3
     - 1.49 (OPTIMAL)
     - none
     - A 6
     - 1.16 (11.25)
     - 5.5 s (30 s)
   * - series_stack
     - 3 / 4
     - 2, 2
     - 1.51 (OPTIMAL)
     - none
     - A 3, B 3
     - 1.75 (11.25)
     - 4.7 s (30 s)
   * - transmission_gate
     - 3 / 3
     - 6, 3
     - 1.20 (OPTIMAL)
     - none
     - A 6, EN 2, EN_B 2
     - 0.56 (11.25)
     - 2.6 s (30 s)
   * - clocked_inverter
     - 3 / 4
     - 10, 3
     - 1.51 (OPTIMAL)
     - none
     - A 5, CLK 3, CLK_B 2
     - 2.13 (11.25)
     - 8.4 s (30 s)
   * - series_chain
     - 4 / 5
     - 2, 2
     - 1.93 (OPTIMAL)
     - none
     - A 1, B 2, C 1
     - 5.30 (11.25)
     - 12.9 s (30 s)

Every cell of up to 12 devices is drawn within its 30 s, and every first solve of
those cells is proved optimal for its order. ha_fa_bxfa_1's least width of 2.99 um
lies within 7 sites, but the access stage found no placement there with a point of
each input on the track grid and drew it at 8 (doc/cells.rst, section 3).

ha_fa_ema_1 misses both its width and its budget. Its three first solves of 10
deterministic seconds reached 8.755, 8.13 and 8.95 um, and the window passes on the
best found no gain, so it stayed at 8.13 um (18 sites). At 18 sites the access stage
found no input point that the router can use within its limit, so it ran again at
19. Presolve took about a third of the wall time, which deterministic time hardly
counts: 399 s of wall time for 97.8 deterministic seconds (561 s in the run of
commit 5b08d93, whose search was the same). In development runs of
2026-12-21, on earlier versions of the model, first solves of 30 deterministic
seconds on the CI's first order reached 7.55 to 8.69 um, and window passes after
them gained at most 0.08 um, so the first solve decides the width more than the
windows do. The width, the engine time and the access of ha_fa_ema_1 stand
in signoff/pending (spec:figure:ema_width, spec:budget:engine_ha_fa_ema_1).
