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
the run of commit df9ca08 on a clean clone with an empty HOME on the 8-core
development machine (``nproc`` 8), the first with the added load points and the
benches between load points (doc/cells.rst, sections 5.3 and 5.4). It passed, and
``make test`` took 1269 s of wall time and 3166 s of processor time (52.8
processor-minutes).

.. list-table::
   :header-rows: 1

   * - stage
     - wall time
     - processor time (user + system)
     - budget, processor-minutes
     - budget, wall time on 8 cores
   * - set-up (venv, OR-Tools, pytest)
     - 18 s
     - 18 s
     - 2
     - 3 min
   * - engine and stream: ha_inv_1, ha_fa_bxfa_1, ha_fa_ema_1, ha_fa_axa3_1 and
       the six engine cases in parallel (ha_fa_ema_1 710 s)
     - 713 s
     - 886 s (14.8 min)
     - 20 (whole library)
     - 8 min
   * - extraction (``signoff extract``), library and kit cells
     - 3 s
     - 12 s
     - 1
     - 1 min
   * - characterisation, library and kit reference cells
     - 104 s
     - 809 s (13.5 min)
     - 60 (whole library)
     - 12 min
   * - Liberty, Verilog and the table of ha_fa_ema_1 beside fa_1
     - 3 s
     - 7 s
     -
     -
   * - routed block (``make block``)
     - 56 s
     - 73 s
     - 6
     - 5 min
   * - pytest (532 passed)
     - 107 s
     - 109 s
     - 3
     - 2 min
   * - engine cases (``signoff/engine.toml``, drc and lvs)
     - 7 s
     - 16 s
     -
     -
   * - ``signoff run signoff/cells.toml`` with three faults, the routed check and
       the benches, the ring comparison and the check of the logic levels
     - 243 s
     - 1215 s (20.2 min)
     - 18
     - 10 min
   * - ha_fa_axa3_1 beside fa_1 and ha_fa_ema_1, and its check
     - 1 s
     - 1 s
     -
     -
   * - kit reference (``signoff run signoff/kitref.toml``)
     - 5 s
     - 13 s
     -
     -
   * - ``make test`` as a whole
     - 1269 s (21.1 min)
     - 3166 s (52.8 min)
     - 110
     - 45 min

The signoff stage misses its 18 processor-minutes. Its benches between load points
run the characteriser's deck on every unit of the four cells at three corners,
about 6 processor-minutes (the stage took 846 s without them in the run of commit
1df8751), most of it ha_fa_ema_1 at about 100 s a corner. The miss stands in
signoff/pending (spec:budget:signoff_stage). The engine stage misses its wall time
on 8 cores, because ha_fa_ema_1 takes 710 s on one thread against its own 3 minutes
(spec:budget:engine_ha_fa_ema_1), and the architecture counts a one-thread stage at
its wall time. Counted that way the whole run still fits the 110
processor-minutes. The engine's wall time varies from run to run on this machine:
the same search took 616 s in the CI run of commit f4a61d2 and 1081 s in that of
commit 4179002, for the same deterministic time.

1.1 Characterisation
~~~~~~~~~~~~~~~~~~~~

The characterisation stage is one process, ``python -m hazel_ring.charz``, that
runs every unit of the listed cells at three corners and of the kit's inv_1 and
fa_1 at tt_025C_1v80 on one queue over 8 workers (doc/cells.rst, section 5). The
table below gives the units and ngspice processor time of each cell in the run of
commit df9ca08, as the characteriser prints them.

.. list-table::
   :header-rows: 1

   * - cell
     - corners
     - units
     - processor time
   * - ha_fa_ema_1
     - tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95
     - 25, 25, 25
     - 173 s, 142 s, 196 s (511 s)
   * - ha_fa_bxfa_1
     - the same
     - 18, 10, 18
     - 26 s, 20 s, 38 s (84 s)
   * - ha_fa_axa3_1
     - the same
     - 6, 6, 6
     - 11 s, 13 s, 15 s (39 s)
   * - ha_inv_1
     - the same
     - 3, 3, 3
     - 5 s
   * - sky130_fd_sc_hd__fa_1
     - tt_025C_1v80
     - 25
     - 164 s
   * - sky130_fd_sc_hd__inv_1
     - tt_025C_1v80
     - 3
     - 2 s
   * - the stage
     -
     - 176
     - 804 s (13.4 min) in 103 s of wall time

ha_fa_ema_1 at three corners takes 8.5 processor-minutes, within the 37 minutes
that the plan gives the five adders. Its added load (41.6 fF) gives every corner a
second wave, so it runs 25 units at ss_100C_1v60 as well. ha_fa_axa3_1 runs only
the units of its two timed arcs and the capacitance of CIN (doc/cells.rst, section
9.5).

2 Engine
--------

The engine's search is given in doc/cells.rst, section 2.1. Its limits come from
the cell's budget in the architecture, section 15 (30 s of wall time for a cell of
up to 12 devices and 3 minutes for an adder of 28), at 2 wall seconds per
deterministic second: three quarters of it for the width search, a third of that
for the first solves of the three best ranked orders, a fortieth for each window
re-solve, a tenth for each access stage and a fifth for the access window passes at
each width.

The table below gives each cell's search in the CI run of commit f4a61d2, as
written in ``build/layout/CELL.json`` and ``build/engine_cases/layout/CELL.json``,
with the wall time that the engine took on one thread. The cells were drawn side by
side. The least width is the right edge of the best order before it is rounded up
to whole sites.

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
     - 0.4 s (30 s)
   * - ha_fa_bxfa_1
     - 6 / 8
     - 12, 3
     - 2.99 (OPTIMAL)
     - none
     - A 2, B 6, CIN 2
     - 7.66 (11.25)
     - 20.5 s (30 s)
   * - ha_fa_axa3_1
     - 8 / 10
     - 192, 3
     - 3.955
     - 3.955, 3.955, 3.955, 3.955
     - A 1, B 1, CIN 1
     - 21.09 (11.25)
     - 59.0 s (30 s)
   * - ha_fa_ema_1
     - 15 / 19
     - 2000, 3
     - 8.13
     - 8.13, 8.13, 8.13
     - A 2, B 2, CIN 0
     - 156.32 (67.50)
     - 616.4 s (180 s)
   * - folded_inverter
     - 3 / 4
     - 12, 3
     - 1.51 (OPTIMAL)
     - none
     - A 5
     - 1.12 (11.25)
     - 2.9 s (30 s)
   * - series_stack
     - 3 / 4
     - 2, 2
     - 1.51 (OPTIMAL)
     - none
     - A 3, B 3
     - 1.86 (11.25)
     - 4.4 s (30 s)
   * - transmission_gate
     - 3 / 3
     - 6, 3
     - 1.20 (OPTIMAL)
     - none
     - A 6, EN 2, EN_B 2
     - 0.04 (11.25)
     - 0.9 s (30 s)
   * - clocked_inverter
     - 3 / 4
     - 10, 3
     - 1.51 (OPTIMAL)
     - none
     - A 5, CLK 3, CLK_B 2
     - 1.88 (11.25)
     - 7.0 s (30 s)
   * - series_chain
     - 4 / 5
     - 2, 2
     - 1.93 (OPTIMAL)
     - none
     - A 3, B 3, C 4
     - 6.39 (11.25)
     - 12.3 s (30 s)
   * - pfet_to_ground
     - 3 / 3
     - 2, 2
     - 1.20 (OPTIMAL)
     - none
     - A 2, B 2
     - 0.35 (11.25)
     - 1.3 s (30 s)

In this run every cell of up to 12 devices but ha_fa_axa3_1 was drawn within its
30 s, and every first solve of those cells was proved optimal for its order.
ha_fa_bxfa_1 took 20.5 s here, 29.5 s in the run of commit 539a9d3 and 38.9 s in
that of commit 4179002, for the same 7.66 deterministic seconds
(spec:budget:engine_ha_fa_bxfa_1). Its solves take two to four wall seconds for each
deterministic second, where the limits assume two. Its least width of 2.99 um lies
within 7 sites, but there the access stage proves that no placement gives each
input a point that the router can use, and it draws the cell at 8 (doc/cells.rst,
section 3). Before the stages stopped at such a proof, the window passes at 7 sites
took its time to 39.8 s in a development run of 2026-12-21.

ha_fa_axa3_1 misses its width, its budget and its access. None of its first solves
was proved optimal within its share of the limit, the best reached 3.955 um
(9 sites), and its window passes gained nothing. At 9 sites the access stages found
a routable point on two inputs only, without proving the third impossible, so every
stage ran again at 10 sites: 21.09 deterministic seconds against the 11.25 of its
width budget, and 59.0 s of wall time here against 91.8 s in a development run of
2026-12-21 (spec:budget:engine_ha_fa_axa3_1, spec:figure:axa3_width).

ha_fa_ema_1 misses its width, its budget and its access. Its three first solves of
10 deterministic seconds reached 8.755, 8.13 and 8.95 um, and the window passes on
the best found no gain, so it stayed at 8.13 um (18 sites). At 18 sites the access
stages and their window passes found a routable point on one input only, so they
ran again at 19, where the window passes raised the points from 3 to 4 (A 2, B 2)
and CIN kept none (doc/cells.rst, section 3). Presolve takes much wall time that
deterministic time hardly counts: 616.4 s of wall time for 156.3 deterministic
seconds, of which the width search took 52.8. In development runs of 2026-12-21,
on earlier versions of the model, first solves of 30 deterministic seconds on the
CI's first order reached 7.55 to 8.69 um, and window passes after them gained at
most 0.08 um, so the first solve decides the width more than the windows do. The
width, the engine time and the access of ha_fa_ema_1 stand in signoff/pending
(spec:figure:ema_width, spec:budget:engine_ha_fa_ema_1, spec:figure:ema_access).
