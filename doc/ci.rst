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
the run of commit 715e050 on a clean clone with an empty HOME on the 8-core
development machine (``nproc`` 8), in which ``make test`` took 965 s of wall time
and 1607 s of processor time (26.8 processor-minutes). An engine search for
ha_fa_ema_1 ran beside it at low priority, on one core.

.. list-table::
   :header-rows: 1

   * - stage
     - wall time
     - processor time (user + system)
     - budget, processor-minutes
     - budget, wall time on 8 cores
   * - set-up (venv, OR-Tools, pytest)
     - 29 s
     - 29 s
     - 2
     - 3 min
   * - engine and stream, both cells in parallel (ha_fa_bxfa_1 251 s)
     - 256 s
     - 260 s
     - 20 (whole library)
     - 8 min
   * - extraction (``signoff extract``), library and kit cells
     - 5 s
     - 13 s
     - 1
     - 1 min
   * - characterisation, library and kit reference cells
     - 53 s
     - 365 s (6.1 min)
     - 60 (whole library)
     - 12 min
   * - Liberty and Verilog
     - 3 s
     - 3 s
     -
     -
   * - routed block (``make block``)
     - 108 s
     - 189 s
     - 6
     - 5 min
   * - pytest (351 passed, 1 expected failure)
     - 120 s
     - 120 s
     - 3
     - 2 min
   * - engine cases (``signoff/engine.toml``, drc and lvs, three cases)
     - 38 s
     - 55 s
     -
     -
   * - ``signoff run signoff/cells.toml`` with two faults, the routed check and
       the benches of the unlisted adders
     - 338 s
     - 543 s (9.0 min)
     - 18
     - 10 min
   * - ``signoff run signoff/kitref.toml``
     - 11 s
     - 25 s
     -
     -
   * - ``make test`` as a whole
     - 965 s (16.1 min)
     - 1607 s (26.8 min)
     - 110
     - 45 min

Every stage is within its budget. The faults took 270 s of the signoff stage,
because the swap fault of ha_fa_bxfa_1 draws that cell again with the engine. The
stage times vary from run to run on this machine. In the run of commit c72cc4b,
before this step's engine, ``make test`` took 515 s of wall time and 1026 s of
processor time.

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

The engine searches candidates, as the architecture's section 4.4 describes. A
candidate is an Euler order of the column units (an n and a p device on one gate
net), a placement of it at the width with any spare columns at the left, at the
right or in one break, and a gate contact for each gate: a pad at the column's low
or high height, a pad jogged outward at a strip end where the column has no room
for two rows, or a poly bar to the padded neighbour of its net. The orders with the
fewest signal contacts of other nets on a net's edge track are kept (48 a width).

Where a gate net drives unequal counts of n and p devices, as in a
transmission gate, the units are not fixed in advance. The order search then
picks each column among every pair of an n and a p device on one net, every pair
on two nets whose gate contacts fit a split column (pads at 1.06 and 1.615 um for a
0.42 um nfet under a 0.55 um pfet, 0.54 um apart by poly.2), and every device
alone, with at most two columns past the larger row. Pairs on one net are tried
first and devices alone last. Orders in which a strip has no gate contact
assignment are dropped before the 48 are kept, because a split column leaves no
contact height for a padded neighbour 0.42 um away. The joint model has a split
literal for each gate column of such a cell, which allows gates of two nets in
the column and then requires one pad below the channel for the n gate and one
above it for the p gate, on the column itself.

Every candidate is screened before any solve. Each net with contacts in both rows
needs a crossing, and every net needs its terminals joined on nodes that no other
net's pads and contacts close, both taken from the drawn shapes. Candidates are
ranked by the pins that find no open track point near them, the crossings that use
met1, the edge-track obstacles and the nets whose pads use both rows. A maze router
(negotiated congestion over the same nodes) then routes each ranked candidate, and
its route hints the trial. Candidates that it cannot route are tried last.

A trial solves a copy of the joint model with the candidate's placement fixed
through the domains, on one thread with a fixed seed, no objective and a limit in
deterministic time. For an infeasible trial, each gate column's devices are freed
in turn and stay free where the rest is still proved infeasible. The devices left
give a cut over relative choices, and a later candidate that holds all of them is
skipped. An UNKNOWN trial cuts nothing.
Where no candidate routes at a width, the joint model itself is solved once with
its placement free, at the limit of the trials' share. Up to three routed candidates
are compared by the access that they reach. The best is kept, and four objective stages run on its copy, each hinted with the last
solution: pins whose own access point keeps m1.2 with a router's pad widened to
meet m1.6, the least access over the input pins, the total, and the wire length.

The limits come from the cell's budget in the architecture, section 15 (30 s for a
cell of up to 12 devices and 3 minutes for an adder of 28), at 3 wall seconds per
deterministic second. Half of the budget goes to the trials of all widths, a
fiftieth to each trial and a ninth to each objective stage. Where the trials' share
runs out at a width, it doubles, up to 8 times, and the width is tried again
without the candidates already tried, so that a cell over its budget is measured
instead of failing. Limits given on the command line are kept as they are.

The table below gives each cell's search from the run of commit 2580785, as written
in ``build/layout/CELL.json``, with the wall time that the engine printed on one
thread. The two cells were drawn side by side.

.. list-table::
   :header-rows: 1

   * - cell
     - floor / kept sites
     - orders, candidates screened, refused, excluded by cuts
     - trials (infeasible, unknown, routed), joint solve
     - access (least, total)
     - deterministic s (budget)
     - wall time (budget)
   * - ha_inv_1
     - 3 / 3
     - 4, 12, 0, 0
     - 3 (0, 0, 3)
     - 3, 3
     - 0.04 (10.0)
     - 1.0 s (30 s)
   * - ha_fa_bxfa_1
     - 7 / 7
     - 24, 1536, 502, 74
     - 23 (22, 1, 0), OPTIMAL
     - 1, 3
     - 11.28 (10.0)
     - 217.0 s (30 s)

ha_fa_bxfa_1 misses its budget seven times over and stands in signoff/pending. Its
22 infeasible trials each found a core of two gate columns by deletion, which costs
more than the trial itself, and no candidate routed, so the joint model with the
placement free routed the 7-site floor. Its access stays at one point on each
input. The three routed candidates of ha_inv_1 are compared by a solve at one
trial's limit (0.2 deterministic s), which ended without a solution for each of
them, so the first was kept and the objective stages then reached three points.

The engine finds no layout for ha_fa_ema_1, which therefore stays off the cell list.
In development runs of 2026-12-20 the maze router routed none of the candidates
that passed the screen at 16 to 20 sites, and negotiated routing kept 50 to 80
clashing nodes, mostly on the n edge track and channel row 1 beside signal
contacts. One search with the trials' share from the budget (30 deterministic
seconds) tried 21 candidates at 17 sites (11 infeasible, 10 unknown) and reported no
routed candidate up to 20 sites after 838 s of wall time. That run came before the
joint solve at each width and the cores by deletion, so it does not measure the
committed search.

The engine finds no layout for ha_fa_axa3_1 either, so it stays off the cell list.
Its floor is 10 sites (seven devices a row, one break). In development runs of
2026-12-20 three blockers showed, each hiding the next:

1. The order search let a strip begin or end on p1, the junction between the
   XNOR's series pfets, which the model leaves uncontacted, so every candidate
   was infeasible in presolve with only its placement fixed. The search now keeps
   every series junction inside a strip. With free pairing, orders whose strips
   all take gate contacts then need two breaks and nine columns, which fit from
   13 sites, and 60 of 60 candidates tried at 13 sites are feasible with only the
   placement fixed.
2. The path check then refuses every candidate past the screen (611 of 611 at 13
   sites, 1887 of 1887 at 15). In a strip of pass devices nearly every diffusion
   contact carries a signal. A pad's li1 ends 0.04 um from the node of the
   contact column beside it, so a low pad closes channel rows 1 and 2 and a high
   pad rows 3 and 4 in that column, and neighbouring pads cannot both be high or
   both low. A signal contact between two padded gates can therefore leave only
   along its edge track, which the next contacts close.
3. With met1 and mcons allowed on the edge tracks as well (a development
   variant, not committed), the path check passes every candidate, but the trials
   ended infeasible or unknown at 13 and 15 sites (9 and 3, 7 and 5 of 12 at
   10 deterministic s each), and the one routed without pin access passed lvs
   and failed m1.7, a met1 loop around a hole of 0.16 by 0.17 um, which the
   engine does not model. Pin access then fails for CIN and SUM.

The joint model with the placement free was proved infeasible at 11 sites
(12.3 deterministic s) and at 12 sites (394.9 deterministic s, 1607 s of wall
time), and ended UNKNOWN at 13 sites after 600 deterministic s.
