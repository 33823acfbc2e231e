.. ----------------------------------------------------------------------------
.. cells.rst  Cells of the hazel-ring library
.. ----------------------------------------------------------------------------

Cells
=====

1 Design
--------

Every cell is drawn by the project's layout engine (``python -m hazel_ring.engine``)
from its hand-written CDL netlist in ``cdl/``. The cells sit in 2.72 um rows on the
0.46 um ``unithd`` site of sky130_fd_sc_hd, with met1 rails of 0.48 um, signal pins on
li1 and the kit's implant bands at full width, so they abut the kit's cells. Devices
are sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt at L = 0.15 um, and no
device or finger is narrower than 0.42 um.

2 Columns, rows and distances
-----------------------------

The engine places each order of the devices on symbolic columns: an edge, then a
junction column and a gate column in turn, then an edge. A gate column holds an n
and a p device on one gate net as one poly stripe, two gates of different nets (a
split column, whose stripes end at their own pads), or one device alone. A gate
column with no device is a break. The position of every column is a variable of
the CP-SAT model on the 0.005 um grid, the columns keep their order, and the right
edge is the cell's width, rounded up to whole 0.46 um sites.

The least distance between two columns follows from what they hold. Every shape
that a column may hold (a node or vertical of li1 or met1, a contact's li1 in either
shape, a pad in each of its options, an mcon pad, a cut, a gate region or the
flank of a diffusion) is a list of rectangles relative to its column, and one
function per rule family (``li_3``, ``m1_2``, ``ct_2``, ``poly_2``, ``poly_4``,
``licon_14``, ``licon_9_psdm_5a``, ``licon_2``, ``licon_11``, ``difftap_3`` in
``hazel_ring/engine/rules.py``) gives the least centre distance of two columns
holding two shapes, Euclidean at the corners as both decks measure. The model
enforces that distance where both shapes are drawn, for every pair of columns up
to four apart. The table below gives the values that bind most often.

.. list-table::
   :header-rows: 1

   * - between
     - least centre distance (um)
     - rule
   * - gates across an uncontacted junction
     - 0.36
     - poly.2
   * - gate and a diffusion contact
     - 0.21
     - licon.11
   * - a pad's poly and another gate line
     - 0.42, less the pad's jog away from it
     - poly.2
   * - li1 nodes of two nets on one row
     - 0.34
     - li.3
   * - met1 wire and an mcon pad
     - 0.325 (tall pad) or 0.355 (wide pad)
     - m1.2
   * - mcon pads on one row
     - 0.37 to 0.43
     - m1.2
   * - mcon pads on rows 0.34 um apart
     - 0.38
     - m1.2
   * - mcons
     - 0.36
     - ct.2
   * - contacts at two strip ends across a break
     - 0.52
     - difftap.3
   * - narrower gate and a junction shared with a wider device
     - 0.275
     - poly.4

Shapes closer than the shape's own margin to a cell edge are refused: half the
layer's spacing (0.135 um for diffusion, 0.105 um for poly, 0.085 um for li1 and
0.07 um for met1), which the kit's cells also keep.

The rows are those of the architecture's Table 4b, kept in ``ROWS`` of
``tech/sky130.py`` with the reason for each. The table below lists them.

.. list-table::
   :header-rows: 1

   * - row
     - y (um)
     - layers
   * - n contact row
     - 0.51
     - li1, met1, signal contacts of the n row
   * - low pad row
     - 0.93
     - li1, met1, pads
   * - inverter pad row
     - 1.18
     - pads, joined to the li1 of row 1.27
   * - middle row
     - 1.27
     - li1, met1, pads
   * - high pad row
     - 1.615
     - li1, met1, pads
   * - p contact row
     - 2.21
     - li1, met1, signal contacts of the p row

The kit's own heights (edge tracks at 0.70 and 2.02 um, met1 at 0.85, 1.19, 1.53
and 1.87 um, pads from 1.04 to 1.74 um) stand in ``ALTERNATIVE_ROWS``. No cell uses
them yet.

A signal contact has its cut on its contact row, with li1 0.33 um wide or 0.33 um
tall (li.5). A supply contact has its cut 0.04 um from the rail-side edge of the
diffusion and li1 0.33 um wide that ends at the cut and runs to the rail, so that
an li1 track at 0.70 um keeps li.3 from it. At a strip end the diffusion runs
0.145 um past a supply cut (licon.5c along the row) and 0.125 um past a signal cut.
Where devices of two widths share a junction, each diffusion runs 0.125 um past
the cut, and the narrower gate stands 0.275 um from it (poly.4 to the wider
diffusion). A series junction whose net reaches nothing else is left uncontacted.

A supply on the other row's diffusion, such as the pfet of ha_fa_axa3_1 whose
source is VGND, gets a signal contact and is routed like a signal. It reaches its
rail by a 0.17 um li1 drop from its routing row nearest that rail (0.51 um for
VGND, 2.21 um for VPWR) in any column where that row is free, and the net's tree
is rooted at its drops instead of at a contact. A strap to its own row's rail
would short it to the other supply. The engine case
``tests/cases/engine/pfet_to_ground.cdl`` goes through signoff drc and lvs in
``make engine-cases``.

A pad is a licon on a gate's poly at a pad row, with li1 0.33 by 0.17 um (wide) or
0.17 by 0.33 um (tall), on its gate line or jogged 0.06 um to either side. Each
option is kept only where its cut keeps licon.14 (licon.9 with psdm.5a for a pfet)
and its poly keeps poly.4 from the stripe's own diffusion; its distance to every
other diffusion is a rule-family distance like any other (design review, R28). A
gate between two uncontacted junctions therefore needs 0.84 um across them, because
its pad must jog away from one neighbour (R29). Two gates of one net across a
junction of one width may share their pads on a poly bar at one height. The two
stripes of a split column end at pads at least 0.54 um apart (poly.2 end to end).

li1 runs on the rows and vertically in any column; met1 runs on the rows only, with
an mcon wherever li1 and met1 of one net meet on a row, and never on a licon. li1
shapes of one column closer than li.3 must be one net, joined by the column's li1,
and shapes of one net in neighbouring columns closer than the spacing must be
joined by a wire on a row they both cover; the writer then fills the gap between
them, so that no notch is left. Every drawn node of a net has a parent one level
nearer the net's root, so that no piece floats, and a node that is no terminal
joins at least two wires or mcons (a pin's own li1 may end, for its access points).
li.6 holds because no lone node is drawn and joined nodes stand at least 0.16 um
apart; m1.6 and m1.7 hold because met1 runs only along rows. The writer checks the
areas of every drawn li1 and met1 piece and every hole in met1 again, and refuses
the layout where one is short.

2.1 Search
~~~~~~~~~~

The orders come from a depth-first walk over the devices, with interchangeable
devices (one kind, gate, width and pair of nets) taken in a fixed order, mirror
images dropped and no strip beginning or ending on a series net. They are ranked by
the floor in sites (the width that the gates, cuts, straps and diffusions alone
need), then by the most nets across one column gap, then by the columns that all
nets cover, and the best order for each place of the breaks is tried first.

Each candidate order gets one solve of the whole model that minimises the width.
Where the best width so far is proved optimal, a later order must come in a whole
site narrower, so that one that cannot ends infeasible at once. A width not proved
bounds nothing: in a development run of 2026-12-21 the second order of
ha_fa_ema_1 found no solution in its 10 deterministic seconds under the bound of
the first order's 19 sites, where it reaches 8.13 um (18 sites) without it. A
first solve of a cell of 28 devices rarely comes near its optimum, so the order
that reached the least width is then re-solved in windows of 12 and then 20
columns, with the choices outside the window fixed and every position free. A
window minimises the width and then the sum of the positions, so that it gains
where another part of the cell holds the width, and it never returns a wider cell.
The passes end when a whole pass gains nothing or the budget is spent.

At the kept width the objective of the specification follows in stages, each
hinted with the last: the inputs that have an access point whose met1 pad also
keeps m1.2 when widened to meet m1.6 alone (which the block's router needs), then
the least access count over the inputs, then all access points, then the least
drawn wire. An input's verticals may be drawn 0.33 um wide in this stage, so that
an access point may lie up to 0.08 um off its column. Before the wire stage, the
three counts are raised together in windows of 12 columns, as the width was, with
a score in which each count outweighs every count after it, and a window is kept
only where the score rises. If some input has no such point, the stages run again
one site wider, and where the first stage proves that some input can have none,
the later stages are skipped at that width. Every solve has one worker, a fixed
seed and a limit in deterministic time set from the cell's budget.

3 Cells built
-------------

The table below lists the cells built so far with their widths beside the kit's
nearest cells. The widths come from the engine's report in ``build/layout/CELL.json``
of the CI run recorded in ``doc/ci.rst``.

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - devices (n / p widths, um)
     - sites
     - kit reference
     - kit sites
   * - ha_inv_1
     - Y = !A
     - 2 (0.65 / 0.97)
     - 3
     - sky130_fd_sc_hd__inv_1
     - 3
   * - ha_fa_bxfa_1
     - SUM = A, COUT = B
     - 8 (0.52 / 0.79)
     - 8
     - two sky130_fd_sc_hd__buf_1
     - 6
   * - ha_fa_ema_1
     - exact full adder
     - 28 (0.42 / 0.55 core, 0.65 / 0.97 outputs)
     - 19
     - sky130_fd_sc_hd__fa_1
     - 16
   * - ha_fa_axa3_1
     - SUM = CIN & !(A ^ B), COUT = majority, reduced swing
     - 8 (0.42 / 0.42)
     - 10
     - sky130_fd_sc_hd__xor2_1
     - 7

ha_fa_bxfa_1 is the study's BXFA adder, in which SUM follows A and COUT follows B,
each through a buffer of two inverters. Both stages of each buffer have the kit's
buf_1 sizes, so that they share their ground and supply contacts. The cell keeps a
CIN pin, drawn on li1 with its access points, that connects to no device, so that
every adder of the library has the same pins in the test structures.

ha_fa_bxfa_1 is two sites wider than two buf_1. Its least width is 2.99 um
(7 sites, against a floor of 2.72 um), set where the pad of each buffer's second
gate keeps li.3 from the output's li1 vertical, and where the first gate's pad keeps
it from the internal net's vertical at the strip end. The kit's buf_1 narrows its
output's li1 beside that pad and routes the internal net on its edge track at
0.70 um, neither of which the rows of Table 4b give. At 7 sites the access stage
proves that no placement of the kept order lets a point of each input that the
router can use fall on the track grid, because the two buffers' columns are tied
0.42 um apart and leave 0.24 um of play, so it draws the cell at 8 sites
(spec:figure:bxfa_width).

ha_fa_ema_1 is the mirror adder of section 8, drawn at 19 sites against the 16 of
sky130_fd_sc_hd__fa_1. Its best first solve reached 8.13 um (18 sites), and the
window passes gained nothing. At 18 sites no solve within the access stage's limit
gave each input a point that the router can use, so the cell was drawn one site
wider (spec:figure:ema_width). Its inputs join their gates through met1 buses on
the channel rows, CIN at 0.93 um, A at 1.27 um and B at 1.615 um, as the kit's
fa_1 joins A and B, whose pins are met1 alone. A pad on the 1.19 um or 1.53 um
track needs the rows on both sides of it clear. CIN's li1 lies only on the 0.93 um
row, between the track rows, and every column that it spans lies under A's bus,
so CIN has no access point (spec:figure:ema_access). Such a point exists at 19
sites. In development runs of 2026-12-21 a solve of the whole model that required
one ended UNKNOWN after 120 deterministic seconds at 18 and at 19 sites, and the
same solve at 19 sites with 4 workers found a layout with a point that the router
can use on each input after 1111 deterministic seconds (683 s of wall time), CIN's
on the 2.21 um row with the wide pad. That is twelve times the engine's whole
budget for the cell, so the engine does not reach it. Windows of 12 columns
centred on CIN's gates, with everything outside them fixed, found such a point at
19 sites in 10 deterministic seconds each from one starting solution, and none from
two others. A repair step built on these windows was therefore tried in the search
and left out, because it added 63 deterministic seconds to ha_fa_ema_1 and gave
CIN no point. The block's router reaches CIN through its met1 (doc/block.rst).

ha_fa_axa3_1 is the study's eight-device AXA3 of section 9, drawn at 10 sites
against the 7 of sky130_fd_sc_hd__xor2_1 and a floor of 8 for its orders
(section 9.9, spec:figure:axa3_width).

4 Logic, Liberty and Verilog
----------------------------

The logic of every cell is written once, as a truth table in ``cells/truth.toml``.
The Liberty function of each output is the least sum of products of that table, and
the Verilog model (``python -m hazel_ring.verilog``) assigns the same expression, so
the two views cannot disagree. BXFA follows the study's Table II: SUM = A and
COUT = B, which is wrong at 001, 010, 101 and 110. Its CIN pin has a capacitance in
Liberty and no arc, and no path in Verilog.

An arc whose output reaches no rail is listed under ``reduced`` in the cell's
entry, as ``PIN OUTPUT`` and the level of every other input. Such an arc crosses
none of the library's thresholds, so it has no Liberty timing and no specify
path, and a timing group that leaves out some states of its sense carries a
``when`` of the states it keeps. Only ha_fa_axa3_1 has such arcs (section 9.5).

Each Verilog model has a specify block with one path per Liberty timing group. The
delay of a path is the entry of the group's ``cell_rise`` and ``cell_fall`` tables
at the kit cell's fourth input transition (0.1225 ns) and fourth load (9.5 fF for
inv_1 and 8.8 fF for fa_1) of the typical corner, tt_025C_1v80. The entry is found
by its index values, because points added below the fourth move it along the
index, and a table without that point is refused. A pin that moves an output with both senses gets one conditional
path per sense. The models carry the supplies under ``USE_POWER_PINS`` as the kit's
do.

5 Characterisation
------------------

The characteriser (``python -m hazel_ring.charz``) simulates the netlist that
``signoff extract`` writes, with the kit's models, at the three corners of the
locked limits. Its unit of work is one ngspice process for one cell, corner, input
pin and side state. The deck holds one copy of the cell with its own supply source,
the pin driven by a straight ramp (20% to 80% in the index slew, so 0% to 100% in
slew / 0.6) that rises and then falls, the other inputs tied to the side state, and
a load capacitor behind a 0 V source on every output. Each point of the index grid
is its own transient in the one parse: the deck alters the input source and the
load capacitors between transients, so the netlist and the models are read once.
The holds after each edge are 2 ns plus 150 ns/pF of the grid's largest load (25 ns
for the loads of fa_1), and an output that has not settled within 2% of its rail
before the next edge stops the cell with an error. The kit's fa_1 at ss_100C_1v60
settles within that bound with 60 ns/pF as well, and the longer hold took no more
processor time than the spread between runs (217 s against 223 s for the corner),
because a settled output lets ngspice take long steps.

Leakage comes from a separate deck of operating points, one copy per input vector.
Every deck loads a model file that ``python -m hazel_ring.charz`` writes under
build/models/ at each run. It holds the kit's ``.lib`` section of the corner with
its parameters, its parameter files and models_global, and only the subcircuits
of the devices that the netlists use, so it loads in well under a second against 7
to 12 s for the whole library. A netlist with a device that the file lacks is
refused by name.

One queue holds every unit of the library's cells at the three corners and of the
kit reference cells at the typical corner, longest first (devices times points),
over as many workers as ``nproc`` gives, each running ngspice on one thread in a
folder of its own. Once every unit of a cell and corner has its grid, the points
added at bends join the queue as a second wave.

The index grid is the kit counterpart's 7 x 7 grid, with points added where a delay
table bends. A parabola through each point and its neighbours gives the error of
straight interpolation at the middle of the segments beside it, and a segment
whose error passes 2% and 1 ps gets its midpoint. Along the slew axis this applies
only where the slope turns sharply (neighbouring slopes differ in sign or by more
than a factor of two), at most three points. Along the load axis it applies to
every segment, because the kit's loads step by about 2.7 times and at slow inputs
the delay bends smoothly over several segments. An inverter's output starts to
move before a slow input ramp has ended, and the pass output of ha_fa_axa3_1
first follows its input through the nfet and then rises through the pfet. The
second wave simulates only the points of the joined index that the grid lacks.
Delay is taken at 50% of VDD, slew between 20% and 80%. For each input, output and
sense the table takes, point by point, the side state with the largest delay, with
that state's slew.

Pin capacitance is the input charge of the rising and the falling edge at the
fourth slew and load of the kit's grid (0.1225 ns and 9.5 fF for inv_1), over VDD, as the
mean over the pin's side states. Leakage is the supply power of each input vector
at the DC operating point, and the cell's figure is their mean. Internal energy is
the supply energy in each edge's window less leakage and less the energy that
charges the load (VDD times the load's charge, which is C VDD^2 on an output rise
and nothing on a fall). Where one edge moves two outputs they share it equally, and
each pin's table is the mean over its side states.

Every measurement has a name and a label in the deck. A measurement that ngspice
reports as failed, or that is missing or not a number, stops the cell with an error
that names the cell, corner, unit, arc and point.

5.1 Simulator options
~~~~~~~~~~~~~~~~~~~~~

Every deck uses Gear integration, a charge tolerance (chgtol) of 1e-16 and the KLU
solver. The truncation and relative tolerances (trtol, reltol) were chosen by
measurement. A deck of one copy takes coarser steps than a deck of many, so
ngspice's default trtol of 7 no longer serves. Each setting below characterised
ha_inv_1 and ha_fa_bxfa_1 at tt_025C_1v80 and ss_100C_1v60 and the kit's
sky130_fd_sc_hd__fa_1 at tt_025C_1v80, with ``--options`` of
``python -m hazel_ring.charz`` on 8 workers, on commit 229ebed. Each was compared
with a reference at a 1 ps step limit and reltol 1e-4 (``--step-limit 0.001``, the
characteriser of commit a0b6442, 12,561 processor-seconds on 4 workers). The
comparison covers every delay and slew of every side state at every grid point
that both runs hold. It was made by a one-off script that reads the
characteriser's result files and is not kept in the project.

The table below gives the worst differences against the reference and the ngspice
processor time. Repeated runs of one setting differ by about 7% in processor time.

.. list-table::
   :header-rows: 1

   * - reltol
     - trtol
     - worst delay (%)
     - worst slew (%)
     - worst difference (ps)
     - processor time, all five (s)
     - of which fa_1 (s)
   * - 1e-3
     - 7
     - 144.7
     - 44.0
     - 164.7
     - 80
     - 55
   * - 1e-3
     - 1
     - 11.8
     - 3.91
     - 55.6
     - 106
     - 76
   * - 1e-3
     - 0.2
     - 3.43
     - 1.26
     - 20.0
     - 154
     - 114
   * - 1e-3
     - 0.1
     - 1.23
     - 0.80
     - 12.0
     - 157
     - 119
   * - 5e-4
     - 0.1
     - 1.66
     - 0.48
     - 8.2
     - 181
     - 134
   * - 3e-4
     - 0.1
     - 0.96
     - 0.32
     - 5.9
     - 212
     - 152
   * - 2e-4
     - 0.1
     - 0.29
     - 0.28
     - 4.4
     - 288
     - 218
   * - 1e-4
     - 0.1
     - 0.31
     - 0.18
     - 2.6
     - 342
     - 253

At reltol 1e-3 the worst delay of every trtol is the falling delay of ha_inv_1 at
tt_025C_1v80 with a 1.5 ns slew into 1.3 fF, only about 5.4 ps long. At trtol 0.1
it is 5.39 ps against 5.46 ps, 1.2% off but 0.07 ps, and every other delay and
slew lies within 1%. reltol 5e-4 moves the same point to 1.7%, and 3e-4 leaves it
at 0.96%, too near the bound to hold for a new cell. The characteriser therefore
runs at reltol 2e-4 and trtol 0.1, where the worst delay is 0.29% and the worst
slew 0.28% off, for 1.8 times the processor time of reltol 1e-3. trtol 0.2 at
reltol 2e-4 also stays within 1% (0.64% and 0.42%), but in a pair of runs beside
each other it took the same processor time as trtol 0.1. The test of finding R19 in
``tests/test_charz.py`` holds one delay and one slew of ha_inv_1 within 1% of a
plain deck at a 1 ps step limit in every CI run.

5.2 Against the tables before the units
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Liberty of ha_inv_1 and ha_fa_bxfa_1 that the units make (commit 0a9c0e6) was
compared entry by entry with the Liberty committed before them (commit acb01f0),
which one process per cell and corner made at reltol 1e-3 and trtol 0.2, with
``python -m hazel_ring.libdiff``. Both have the same index grids. The table below
gives the largest differences at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - entries compared
     - largest delay difference
     - largest slew difference
   * - tt_025C_1v80
     - 784
     - 1.17 ps (0.08%)
     - 1.77 ps (0.09%)
   * - ss_100C_1v60
     - 644
     - 1.73 ps (0.08%)
     - 2.86 ps (0.11%)
   * - ff_n40C_1v95
     - 840
     - 0.91 ps (0.07%)
     - 2.42 ps (0.13%)

The largest relative delay difference lies on the shortest entries: 4.3% on a
2.45 ps fall delay of ha_inv_1 at tt_025C_1v80 (0.1 ps), and at most 0.57% at
the other corners. The largest relative slew difference is 0.59%. With the new Liberty,
signoff's logic, liberty and arcs checks pass for both cells at the three corners,
and the kit reference median is 8.35% against the bar of 10% (section 7).

5.3 Index grids
~~~~~~~~~~~~~~~

The table below lists the grids, slews by loads, of the run that section 5.4
records. Every load axis holds the kit's seven loads. ha_inv_1 adds 2.45, 6.54,
17.5, 46.7 and 124.6 fF at every corner, ha_fa_axa3_1 adds 6.12, 15.95, 41.6 and
108.3 fF (and 2.35 fF at ff_n40C_1v95), ha_fa_ema_1 adds 41.6 fF, and ha_fa_bxfa_1
adds 2.35 and 6.12 fF at ff_n40C_1v95.

.. list-table::
   :header-rows: 1

   * - cell
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - ha_inv_1
     - 10 x 12
     - 9 x 12
     - 10 x 12
   * - ha_fa_bxfa_1
     - 9 x 7
     - 7 x 7
     - 10 x 9
   * - ha_fa_ema_1
     - 8 x 8
     - 7 x 8
     - 9 x 8
   * - ha_fa_axa3_1
     - 10 x 11
     - 10 x 11
     - 10 x 12

5.4 Between load points
~~~~~~~~~~~~~~~~~~~~~~~

A signoff bench for each cell (between_ha_inv_1 and the others in
signoff/cells.toml) holds the delay and slew tables between their load points. Its
command, ``python -m hazel_ring.between CELL``, simulates every pin and side state
of the cell with the characteriser's deck, on the extraction that signoff writes for
the bench and with the models of signoff's header cut to the devices in use. It
takes the three slowest slews of the Liberty's index and, in every load segment,
the loads at a third and at the middle. At each point it takes the slowest side
state that a timing group allows, as the characteriser does, and compares that
state's delay and slew with the shipped table read by bilinear interpolation, as
OpenSTA reads it. The row's figure is the largest gap over its allowance, which is
5% of the ngspice value or 2 ps where that is more, and it must be at most 1. Each
run first compares one grid point with its table and fails where they differ by
more than 0.5% and 0.5 ps, so a deck other than the characteriser's cannot pass.
Every point goes to ``between.csv`` in the run's folder. tests/test_between.py
checks the points and limits by hand, and one point of ha_inv_1 between loads
against a plain deck at a 1 ps step.

The table below gives the figure at each corner in ``signoff run
signoff/cells.toml`` on a development build of commit 059d3b4.

.. list-table::
   :header-rows: 1

   * - cell
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - ha_inv_1
     - 0.358
     - 0.232
     - 0.708
   * - ha_fa_bxfa_1
     - 0.291
     - 0.215
     - 0.351
   * - ha_fa_ema_1
     - 0.764
     - 1.166
     - 0.344
   * - ha_fa_axa3_1
     - 0.427
     - 0.543
     - 0.463

ha_fa_ema_1 misses at ss_100C_1v60 on the fall slew of B to SUM (negative sense)
at a 1.5 ns input, 119.4 ps against the table's 112.4 ps at 5.21 fF. The slowest
side state changes inside the segment from 3.40 to 8.85 fF, from A = 0 and CIN = 1
below to A = 1 and CIN = 0 above, whose delays lie within 2 ps of each other at
3.40 fF while their slews differ by 8 to 14 ps over the segment. The table gives
each point the slew of its slowest state, so it steps from one state's slew to the
other's. Just past the change, straight interpolation misses by up to the whole
step, however short the segment that holds it, so no added load mends it. The miss
stands in signoff/pending (cells:spec:between_ha_fa_ema_1).

6 Cells beside the kit
----------------------

The table below places each cell beside its kit counterpart at the typical corner,
tt_025C_1v80, with a 0.1 ns input slew and an 8.8 fF load. Every figure comes from
the project's characteriser, on the netlists that ``signoff extract`` writes from
the project's layouts and from the kit's own layouts, so both rows of a pair share
one method. Delays are read from the Liberty tables by bilinear interpolation
(``python -m hazel_ring.compare``). The worst delay is the largest ``cell_rise`` or
``cell_fall`` over every arc, the input capacitance is that of the largest input
pin, and leakage is the mean over the input vectors. The figures come from the
``make test`` run of commit 539a9d3 on a clean clone, recorded in doc/ci.rst, with
the layouts drawn by the engine of section 2.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - worst delay (ps)
     - input capacitance (fF)
     - leakage (pW)
   * - ha_inv_1
     - 3.754
     - 132.6
     - 2.471
     - 4.69
   * - sky130_fd_sc_hd__inv_1
     - 3.754
     - 128.2
     - 2.422
     - 4.70
   * - ha_fa_bxfa_1
     - 10.010
     - 164.2
     - 2.682
     - 18.46
   * - ha_fa_ema_1
     - 23.773
     - 583.5
     - 7.672
     - 35.02
   * - sky130_fd_sc_hd__fa_1
     - 20.019
     - 646.5
     - 7.357
     - 37.00

ha_inv_1 and the kit's inv_1 differ by 3% in delay, because the devices differ by
only 0.03 um of pfet width and ha_inv_1's wiring differs. ha_fa_bxfa_1 is not an adder, so its delay is that of a
buffer, and fa_1 is listed because BXFA takes its place in the array. ha_fa_ema_1
is the exact adder beside fa_1, with energy as well in section 8.4. The kit's own
Liberty gives 106.8 ps for inv_1 and 589.6 ps for fa_1 at this point, from an older
characterisation whose pfet rise is 25% to 30% faster than these models give.

7 Characteriser against the kit
-------------------------------

``signoff run signoff/kitref.toml`` runs signoff's reference check on the
characteriser's Liberty of sky130_fd_sc_hd__inv_1 and __fa_1 at tt_025C_1v80. The
median error of their delay and slew tables against the kit's own tables must be
at most 10%. The same run re-simulates the tables with signoff's arcs check, and
they pass it. The table below gives the result on a development build of commit
059d3b4, whose inv_1 grid holds the added loads of section 5.3.

.. list-table::
   :header-rows: 1

   * - figure
     - measured
     - bar
   * - median error of 2784 table entries, tt_025C_1v80
     - 8.29%
     - 10%
   * - furthest cell
     - sky130_fd_sc_hd__inv_1, 8.96%
     -

The kit's tables are a reference for the median only. Its inv_1 rise delay lies
25% to 30% under ngspice with the kit's current models on the kit's own extracted
inverter, while the fall delay agrees within 5%.

8 ha_fa_ema_1
-------------

ha_fa_ema_1 is the exact mirror adder (EMA) of the study "Exploring Approximate
Computing for the Design of Full Adders aiming Energy Efficiency" (Silva and
Meinhardt, translated from Portuguese), Section III. A carry gate forms the
inverted carry from A, B and CIN, and a sum gate forms the inverted sum from the
same inputs and the inverted carry. In each gate the p network mirrors the n
network. The core holds 24 devices and gives inverted outputs, so two output
inverters restore COUT and SUM, and the cell holds 28 devices. The logic is the
exact full adder of sky130_fd_sc_hd__fa_1, whose netlist has the same topology
with every core device at 0.42 um.

The table below lists the devices of the schematic, all at L = 0.15 um.

.. list-table::
   :header-rows: 1

   * - group
     - nfet
     - pfet
     - n width (um)
     - p width (um)
   * - carry gate
     - 5
     - 5
     - 0.42
     - 0.55
   * - sum gate
     - 7
     - 7
     - 0.42
     - 0.55
   * - output inverters
     - 2
     - 2
     - 0.65
     - 0.97

8.1 Sizing
~~~~~~~~~~

The core is sized by the engine's gate contact rule rather than by logical
effort. A strip holds any number of gates only when the poly contacts of
neighbouring gates alternate between two rows at least 0.48 um apart in the
channel, and two such rows fit only where the n and p widths of a gate column add
up to 1.175 um or less. The core nfets are at the template's least width of
0.42 um, which leaves at most 0.755 um for a core pfet.

The pull-up networks are the slow side of the mirror adder, as the study notes
together with its high input capacitance. The carry gate raises the inverted
carry through two hvt pfets in series, and the sum gate raises the inverted sum
through a stack of three (A, B and CIN) when every input is low. The core pfets
are therefore 0.55 um, 1.3 times the kit's 0.42 um, so each column takes 0.97 um
of its 1.175 um. Wider pfets speed the slow edges further, but A and B each drive
eight core gates and CIN six, and the input capacitance grows with them
(section 8.2).

The output inverters are n 0.65 um and p 0.97 um, the sizes of ha_inv_1, to drive
the kit's load range for fa_1 (up to 0.157 pF). A pfet of 0.97 um is the largest
that fits the p band of the 2.72 um row.

8.2 Schematic check
~~~~~~~~~~~~~~~~~~~

The table below compares the schematic with the kit's fa_1 netlist and with the
widest core pfet that the column rule allows. Each was simulated with ngspice on
2026-12-20 at tt_025C_1v80, with one thread, driven by a straight ramp of 0.1 ns
(20% to 80%) into 8.8 fF. The worst delay is taken over both edges and every side
state of the arc. The capacitance is the larger input charge of the two edges
over VDD. The ring frequency is that of the bench of section 8.3 on the
schematic, with each row's netlist in the stages.

.. list-table::
   :header-rows: 1

   * - netlist
     - CIN to COUT (ps)
     - A to SUM (ps)
     - CIN (fF)
     - A (fF)
     - ring (MHz)
   * - sky130_fd_sc_hd__fa_1
     - 309.1
     - 428.9
     - 2.44
     - 3.92
     - 633.0
   * - ha_fa_ema_1, core p 0.55 um
     - 266.1
     - 386.6
     - 2.77
     - 4.46
     - 666.9
   * - core p 0.75 um
     - 226.6
     - 350.9
     - 3.26
     - 5.26
     - 690.5

ha_fa_ema_1 is 14% faster than fa_1 from CIN to COUT and 10% faster from A to
SUM, for 14% more input capacitance, and its ring runs 5% faster. Widening the
core pfets to 0.75 um would take another 15% and 9% off these delays for 18% more
input capacitance, but raise the ring frequency by only 3.5%, because each CIN
in the ring is driven by an ha_inv_1 that must charge the larger gates. In every
row the worst edge is a falling input that raises the inverted carry through the
carry gate's pull-up network. The schematic leaves out wiring and diffusion
capacitance, so the extracted cell will be slower.

8.3 Ring oscillator bench
~~~~~~~~~~~~~~~~~~~~~~~~~

The bench ``benches/ring_ema.sp`` is a gated ring of the kit's
sky130_fd_sc_hd__nand2_1 and four stages. Each stage is ha_fa_ema_1 from CIN to
COUT with A = 1 and B = 0, where COUT = CIN, followed by ha_inv_1, so each stage
inverts once. The enable gate makes the number of inversions odd, so the number
of stages must stay even. The enable rises at 1 ns, and the bench counts the full
periods at the enable gate's output from 4 ns to 20 ns. signoff supplies the kit
cell from the kit's own netlist, so the deck instantiates it by name.

The [[spec]] row ``ring_ema`` of ``signoff/cells.toml`` needs at least 3 full
periods at tt_025C_1v80 and ss_100C_1v60, so a ring that stops fails. The row
``ring_ema_frequency`` records the frequency, which ``make rings`` prints beside
the Liberty prediction of ``python -m hazel_ring.rings``. That prediction sums the
NLDM delays of both edges through every gate of the ring, each at the next gate's
pin capacitance and the previous gate's output slew. The gap between the two is a
figure for sizing the test structures, not a pass mark.

The table below gives the bench on the schematic, from ``signoff sim
signoff/cells.toml ring_ema --schematic`` on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - corner
     - full periods
     - frequency (MHz)
   * - tt_025C_1v80
     - 10
     - 666.9
   * - ss_100C_1v60
     - 6
     - 418.6

On the extraction the bench runs in ``signoff run signoff/cells.toml``, with
ha_fa_ema_1 and ha_inv_1 from the netlists that ``signoff extract`` writes. The
table below gives it from the ``make test`` run of commit 539a9d3, beside the
prediction of ``python -m hazel_ring.rings``, which ``make test`` and ``make rings``
print, from the Liberty of a development build of commit 059d3b4 (section 5.3).

.. list-table::
   :header-rows: 1

   * - corner
     - full periods
     - frequency (MHz)
     - Liberty prediction (MHz)
     - measured / predicted - 1
   * - tt_025C_1v80
     - 5
     - 396.0
     - 386.1
     - +2.6%
   * - ss_100C_1v60
     - 3
     - 243.1
     - 236.3
     - +2.9%

The extracted ring runs at 59% of the schematic's frequency at tt_025C_1v80. In
the prediction each CIN to COUT stage takes about 320 ps for a falling COUT and
175 ps for a rising one at the 2.5 fF of the next ha_inv_1, where the schematic
took 266 ps for its worst edge at 8.8 fF. At ss_100C_1v60 the window of 4 ns to
20 ns holds 3.9 periods, so the row ``ring_ema`` counts 3 full periods, exactly
its least. A ring a few percent slower would fail it, and the row is kept as it
is, because a longer window or a lower bar would only hide that.

For a first look at the gap on the schematic, ``python -m hazel_ring.charz`` and
``python -m hazel_ring.liberty`` were run on the schematic netlists of
ha_fa_ema_1 and ha_inv_1 at both corners, outside the build. From that Liberty the
prediction is 637.0 MHz at tt_025C_1v80 and 397.8 MHz at ss_100C_1v60, 4.7% and
5.2% under the bench. Part of the gap comes from the side state, because the
Liberty arc from CIN to COUT takes the slower state at each point (A = 0 and
B = 1 for a falling COUT), while the ring runs at A = 1 and B = 0.

8.4 Beside the kit
~~~~~~~~~~~~~~~~~~

The table below places ha_fa_ema_1 beside sky130_fd_sc_hd__fa_1 at tt_025C_1v80,
with a 0.1 ns input slew and an 8.8 fF load. Both rows come from the project's
characteriser on the netlists that ``signoff extract`` writes, from the engine's
layout and from the kit's own, and ``make beside`` writes the table from the two
result files (``python -m hazel_ring.beside``). Each table value is read by
bilinear interpolation. The worst delay is the largest ``cell_rise`` or
``cell_fall`` over every arc and side state. The energy of an output edge is the
supply's over the edge, so a rise costs its internal energy and the load's
C VDD\ :sup:`2` (28.5 fJ at 8.8 fF) and a fall its internal energy alone, and the
table gives the mean over every arc and both edges. The input capacitance is that
of the largest input pin, the mean of its rise and fall, and leakage is the mean
over the eight input vectors. The figures come from the ``make test`` run of
commit 539a9d3 on a clean clone, recorded in doc/ci.rst.

.. list-table::
   :header-rows: 1

   * - figure
     - ha_fa_ema_1
     - sky130_fd_sc_hd__fa_1
   * - width (sites)
     - 8.74 um (19)
     - 7.36 um (16)
   * - worst delay (ps)
     - 583.5
     - 646.5
   * - worst arc
     - A to SUM rise, B = 0, CIN = 1
     - A to SUM rise, B = 0, CIN = 1
   * - energy per output transition (fJ)
     - 29.91
     - 27.98
   * - input capacitance (fF)
     - 7.672
     - 7.357
   * - leakage (pW)
     - 35.02
     - 37.00

ha_fa_ema_1 is faster than fa_1 in its worst arc and leaks less, but it is three
sites wider and spends more energy per transition, for 4% more input capacitance
on A (spec:figure:ema_energy, spec:figure:ema_width). Its schematic was 10% faster
than fa_1's netlist from A to SUM (section 8.2), and the extraction keeps most of
that lead. Where the extra energy goes has not been measured net by net. The core
pfets at the kit's 0.42 um do not close the gap: in a development run of 2026-12-21
with that one change, on a layout of the same order, columns and width, the worst
delay rose to 666.0 ps, over fa_1's, and the energy fell only to 29.35 fJ, so the
0.55 um pfets of section 8.1 stay.

9 ha_fa_axa3_1
--------------

ha_fa_axa3_1 is the approximate XNOR adder 3 (AXA3) of the study "Exploring
Approximate Computing for the Design of Full Adders aiming Energy Efficiency"
(Silva and Meinhardt, translated from Portuguese), Sections III and IV. An XNOR
x of A and B selects the outputs: COUT is A where A = B and CIN otherwise, which
is the exact majority, and SUM is CIN where A = B and low otherwise, so
SUM = CIN & !(A ^ B). SUM is wrong at 010 and 100 (the study's Table II, a total
error distance of 2 on SUM and 0 on COUT). The cell keeps the study's eight
devices (its Table III), because the test structures exist to measure the
study's circuits, so its outputs do not reach the rails and its swing is a
measured result (design review, R31). The table below lists the devices, all at
L = 0.15 um.

.. list-table::
   :header-rows: 1

   * - group
     - nfet
     - pfet
     - n width (um)
     - p width (um)
   * - XNOR x of A and B
     - 2
     - 2
     - 0.42
     - 0.42
   * - COUT, A on x = 1 (nfet), CIN on x = 0 (pfet)
     - 1
     - 1
     - 0.42
     - 0.42
   * - SUM, CIN on x = 1 (nfet), VGND on x = 0 (pfet)
     - 1
     - 1
     - 0.42
     - 0.42

9.1 Derivation
~~~~~~~~~~~~~~

The study's figure is not in the text copy, so the schematic is derived from the
truth table and the device count. Eight devices hold the function as a
four-device XNOR and one pass device per output leg. The XNOR pulls x up through
two pfets in series at A = B = 0 and passes B to x through an nfet gated by A,
and A through one gated by B, so x is low at 01 and 10 and rises only to about
one threshold under VDD at 11. COUT takes A through an nfet gated by x and CIN
through a pfet gated by x, and SUM takes CIN through an nfet gated by x and VGND
through a pfet gated by x. The nfet legs are gated by the nfet-passed high of x,
so an nfet-passed output high lies about two thresholds under VDD, while the
pfet legs leave a low near one threshold over VGND.

The same logic with x restored by a keeper, its complement from an inverter and
every output leg a transmission gate is ha_fa_axa3r_1 (section 10), 14 devices
with full swing, a cell of the second stage.

9.2 Sizing
~~~~~~~~~~

Every device is at 0.42 um, the least width of a pass device in the template.
The levels of a pass output are set by the thresholds and not by the widths
(the architecture, section 8), so wider devices would add input capacitance and
buy only speed. One width in each row also lets every junction be shared without
the extra diffusion that unequal widths cost.

9.3 Swing and logic levels
~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench ``benches/swing_axa3.sp`` is the swing bench of section 10.3, generated
by ``python -m hazel_ring.swing write``: the walk that holds each of the 392
runs of three vectors once, 10 ns a vector, one ha_inv_1 on each output, and the
worst level of each output at each vector over the runs that end there, read at
the middle and at the end of each hold. signoff runs it on the extraction of
ha_fa_axa3_1. The table below gives those levels from ``signoff sim
signoff/cells.toml swing_axa3`` on 2026-12-21, a development run whose figures
stand in signoff/pending. Highs are the lowest over the runs, lows the highest.

.. list-table::
   :header-rows: 1

   * - A B CIN
     - COUT SUM
     - COUT tt (V)
     - COUT ss (V)
     - SUM tt (V)
     - SUM ss (V)
   * - 000
     - 0 0
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - 001
     - 0 1
     - 0.000
     - 0.000
     - 1.099
     - 0.887
   * - 010
     - 0 0
     - 0.850
     - 0.810
     - 0.849
     - 0.787
   * - 011
     - 1 0
     - 1.800
     - 1.600
     - 0.850
     - 0.809
   * - 100
     - 0 0
     - 0.850
     - 0.811
     - 0.809
     - 0.743
   * - 101
     - 1 0
     - 1.800
     - 1.600
     - 0.850
     - 0.809
   * - 110
     - 1 0
     - 0.490
     - 0.302
     - 0.000
     - 0.000
   * - 111
     - 1 1
     - 0.532
     - 0.376
     - 0.492
     - 0.310

The pfet legs leave COUT and SUM near 0.8 V where they should be low, and the
nfet legs, gated by an x that is itself nfet-passed, leave the highs at 110 and
111 near half the supply or under it. COUT floats at 010 and 100, where its pfet
leg passes a low that it cannot finish, so its level there is the one that the
vector before left. Reached through 001, where the nfet leg drives it to VGND,
COUT starts the step to 110 from about 0 V and has reached only 0.490 V by the
middle of the hold, while through 100 it starts near 0.8 V and stays there. Both
outputs therefore have a high under their low at both corners, COUT at 110 and
111 and SUM at 111, and no level and no inverter can tell those vectors from a
low. The levels also drift, because the passed levels charge through devices
near their threshold: the largest change over the second half of a hold is 0.033
of VDD at tt_025C_1v80 and 0.052 at ss_100C_1v60, which is why each level is the
worse of the middle and the end of the hold. Every swing row fails, as a
property of the circuit, and stands in signoff/pending (cells:spec:swing_axa3_*)
with these levels. On the schematic, which has no junction areas or wiring, the
same bench gave COUT 0.814 V and 0.576 V for its highest low and lowest high at
the end of the hold at tt_025C_1v80 (``signoff sim signoff/cells.toml swing_axa3
--schematic --corner tt_025C_1v80``, 2026-12-21, before the middle of the hold
was read).

The logic check judges the cell by ``signoff/levels.toml``, which
``python -m hazel_ring.levels ha_fa_axa3_1`` (``make levels``) writes from the
bench's ``levels.txt`` at ss_100C_1v60 and tt_025C_1v80. At each corner the low
level of an output is its highest low, and a vector whose high lies at or under
it is not restorable. The high level is the lowest of the other highs. Neither
level is taken closer to its rail than 10% of VDD, the bound of an output that
reaches its rail. Each level is then a line in VDD through the two corners, so
it holds at both and is carried to ff_n40C_1v95 along the line, and the file is
refused where the lines cross at any of the three corners. The file gives
signoff the walk of the bench as its sequence of vectors, 10 ns each, with every
step into an unrestorable vector marked as not judged. For ha_fa_axa3_1 those are
110 and 111, so 296 of the 394 steps are judged, and the levels are COUT
[0.1973 VDD + 0.4950 V, 0.9 VDD] and SUM [0.2030 VDD + 0.4844 V,
1.0631 VDD - 0.8144 V]. These levels hold for one ha_inv_1 input on each
output. A larger load slows the pass outputs, whose transitions have no Liberty
timing, and at the Liberty's max_capacitance they fail these levels within the
hold, so that max_capacitance holds only for the two timed arcs of COUT
(section 9.5). Each unrestorable vector stands in signoff/pending with
its levels (spec:vector:ha_fa_axa3_1/110 and /111). ``make test`` regenerates the
file from the bench's run of the build and fails where it differs from the
committed one, and tests/test_levels.py checks the thresholds and the lines by
hand, a high just over and at the low, both orders of unequal levels, and a
levels file with a missing step, a garbled line, a missing corner or another
supply, each refused by name.

With these levels every logic item of ha_fa_axa3_1 passes at the three corners.
A first version of the levels judged every vector, with the high set just over
the low where no window existed, and every logic item failed, COUT at 110 after
000 and 010 (0.535 V at tt_025C_1v80 after 9 ns in signoff's run) and SUM at 111.
A first version of the bench applied each ordered pair of vectors once and gave
COUT's high at 110 as 0.880 V, which signoff's run contradicted. The walk of runs
of three vectors came from that difference.

9.4 Restored levels
~~~~~~~~~~~~~~~~~~~

The bench ``benches/restored_axa3.sp`` is the restored-level bench of section
10.4: each output drives ha_inv_1 into the D pin of sky130_fd_sc_hd__dfxtp_1. The
table below gives its figures on the extraction from ``signoff sim
signoff/cells.toml restored_axa3`` on 2026-12-21, named after the output that
ha_inv_1 restores.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_025C_1v80 (V)
     - ss_100C_1v60 (V)
   * - highest low after COUT (COUT high)
     - 1.800
     - 1.600
   * - lowest high after COUT (COUT low)
     - 0.085
     - 0.028
   * - highest low after SUM (SUM high)
     - 1.800
     - 1.600
   * - lowest high after SUM (SUM low)
     - 0.085
     - 0.028

ha_inv_1 switches near 0.8 V, so it reads the pfet-passed lows of about 0.8 V as
highs, and the highs of about 0.5 V at 110 and 111 as lows. All five restored
rows fail and stand in signoff/pending (cells:spec:restored_axa3_*). The
architecture (section 8) adds a restoring inverter whose switching point lies
inside the window of the restorable vectors as a cell of its own. For
ha_fa_axa3_1 that window runs from the highest low to the lowest other high,
0.850 V to 1.099 V at tt_025C_1v80 and 0.811 V to 0.887 V at ss_100C_1v60 (SUM's
high at 001 is the lower bound of both). Such an inverter is not built yet
(spec:cell:restoring_inverter), and no inverter can restore 110 and 111.

9.5 Liberty of the pass outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Only two arcs of ha_fa_axa3_1 reach both rails: A to COUT with B = 0 and
CIN = 1, and B to COUT with A = 0 and CIN = 1. There x is driven to a full rail
(VDD through both pfets at A = B = 0, VGND through an nfet where A and B differ),
so the nfet leg passes a low and the pfet leg a high. In every other arc an
output stops short of a rail, so the library's 50% delay and 20% to 80% slew are
not crossed. Those ten arcs are listed under ``reduced`` in cells/truth.toml. The
characteriser simulates only the timed arcs, and still stops on an output that
does not settle within 2% of its rail. The Liberty writer gives each timing group
that leaves out states a ``when`` (``!B&CIN`` and ``!A&CIN``), and the Verilog
model takes the same conditions. An arc of reduced swing has no Liberty timing
and no specify path, so the model moves at once there. signoff's liberty check
reports the twelve arc edges that are missing (cells:liberty:ha_fa_axa3_1/*).

In a trial with a Liberty that timed every arc, signoff's arcs check measured a
delay on the arc of A to COUT with B = 1 and CIN = 0, where COUT moves from 0.47 V
to 0.54 V in its run, by a rule that its documentation does not state, so the
characteriser does not follow it there. The two timed arcs pass the arcs check
at every corner. The input capacitance of A and CIN fails it: the characteriser
measures 9.885 fF and 8.067 fF at tt_025C_1v80 at its probe load of 9.5 fF, and
signoff's charge over swing gives 3.6 to 5.3 fF and 2.5 to 3.1 fF, because a
conducting pass device carries the output load's charge to the pin
(cells:arcs:ha_fa_axa3_1/*/capacitance/*).

The characteriser drives the pin by an ideal ramp, and on a pass output that
ramp drives the load through the pass device, so the Liberty delay measures the
source as much as the cell. ``python -m hazel_ring.drive`` compares the arc of A
to COUT (B = 0, CIN = 1) at tt_025C_1v80 with a bench in which ha_inv_1, driven
by an ideal 0.1 ns ramp, drives pin A. COUT carries one ha_inv_1 input and
8.8 fF. The delay runs from 50% of A to 50% of COUT on both edges, and the Liberty
table is read at the bench's 20% to 80% slew of A and at the load (the capacitor
and ha_inv_1's Liberty pin capacitance, 11.27 fF). The table below gives the
result of a development run on 2026-12-21.

.. list-table::
   :header-rows: 1

   * - edge of A and COUT
     - slew of A (ps)
     - bench (ps)
     - Liberty (ps)
     - Liberty against bench
   * - rise
     - 100.6
     - 173.1
     - 188.0
     - +8.6%
   * - fall
     - 24.3
     - 409.7
     - 385.8
     - -5.8%

On a falling A the nfet leg connects COUT to A, so COUT's charge flows back into
pin A. The ideal source absorbs it without moving, but ha_inv_1 sinks it through
its own nfet, which lifts A by about 0.14 V and adds about 30 ps at this load.
The gap grows with the load on COUT, so a path through pin A timed from the
Liberty is optimistic, by more at a larger load. On a rising A the inverter's edge
differs in shape from a straight ramp of the same slew (about 7 ps shorter), and
most of the rest is the bilinear interpolation of a table that bends in load
between its 8.8 fF and 23 fF points. tests/test_drive.py holds the two within a
factor of 1.5 and checks that a rising A gives a rising COUT.

9.6 Ring oscillator
~~~~~~~~~~~~~~~~~~~

The bench ``benches/ring_axa3.sp`` is the ring of section 8.3 with four stages of
ha_fa_axa3_1 and ha_inv_1, each from A to COUT with B = 0 and CIN = 1. With that
tie x is driven to a rail, so a low on A passes through the nfet leg and a high
comes from CIN through the pfet leg, and both edges reach the rails (the one timed
arc of A). The table below gives the ring on the extraction and the prediction of
``make rings`` from the Liberty, both from a development build of commit 059d3b4.

.. list-table::
   :header-rows: 1

   * - corner
     - full periods
     - frequency (MHz)
     - Liberty (MHz)
     - measured against Liberty
   * - tt_025C_1v80
     - 6
     - 435.4
     - 375.1
     - +16.1%
   * - ss_100C_1v60
     - 3
     - 249.4
     - 214.1
     - +16.5%

The ring meets ``ring_axa3`` (at least 3 full periods) at ss_100C_1v60 with
exactly 3, so a slightly slower layout would fail it. The ring runs faster than
the Liberty predicts, by more than the EMA ring does (section 8.3).

9.7 Power-delay product
~~~~~~~~~~~~~~~~~~~~~~~

The bench ``benches/pdp_adders.sp`` holds ha_fa_axa3_1 and ha_fa_ema_1 side by
side at tt_025C_1v80, each input driven through two ha_inv_1 stages and each
output loaded by four ha_inv_1, over the walk of section 9.3 with 4 ns a vector.
Power is the supply energy over the walk divided by its duration, and the
critical delay is the largest delay over the steps at which one input changes,
from that input's crossing of VDD/2 at the adder pin to the output's last
crossing within the hold. Arcs of reduced swing cross no threshold and are left
out, so the delay of ha_fa_axa3_1 is that of its two timed arcs. The table below
gives the figures on the extractions from ``signoff sim signoff/cells.toml
pdp_adders`` on 2026-12-21.

.. list-table::
   :header-rows: 1

   * - cell
     - energy over the walk (pJ)
     - power (uW)
     - critical delay (ns)
     - power-delay product (fJ)
   * - ha_fa_ema_1
     - 3.566
     - 15.64
     - 0.571
     - 8.928
   * - ha_fa_axa3_1
     - 1.469
     - 6.44
     - 0.393
     - 2.535

The ratio is 0.284. The row pdp_axa3_ratio records it without a limit, because
the study's ratio at 7 nm (0.26) is context only and no pass mark, and the
bench stays.

9.8 Beside the kit
~~~~~~~~~~~~~~~~~~

``make beside-axa3`` writes ``build/beside/ha_fa_axa3_1.rst`` after signoff,
from the three characterisations at tt_025C_1v80 (0.1 ns, 8.8 fF), the LEF widths
and the swing rows of signoff's run. The table below gives it for the same
development run. Worst delay and energy per transition of ha_fa_axa3_1 are over
its two timed arcs only, four edges against the 36 of the exact adders, so they
do not compare like for like.

.. list-table::
   :header-rows: 1

   * - parameter
     - ha_fa_axa3_1
     - sky130_fd_sc_hd__fa_1
     - ha_fa_ema_1
   * - devices
     - 8
     - 28
     - 28
   * - width (um)
     - 4.60 (10 sites)
     - 7.36 (16 sites)
     - 8.74 (19 sites)
   * - worst delay (ps)
     - 393.5 (A to COUT fall)
     - 646.5 (A to SUM rise)
     - 583.5 (A to SUM rise)
   * - energy per transition (fJ)
     - 8.89
     - 27.98
     - 29.91
   * - input capacitance (fF)
     - 9.885
     - 7.357
     - 7.672
   * - leakage (pW)
     - 17.54
     - 37.00
     - 35.02
   * - COUT highest low / lowest high, tt (V)
     - 0.850 / 0.490
     - rails
     - rails
   * - SUM highest low / lowest high, tt (V)
     - 0.850 / 0.492
     - rails
     - rails
   * - COUT highest low / lowest high, ss (V)
     - 0.811 / 0.302
     - rails
     - rails
   * - SUM highest low / lowest high, ss (V)
     - 0.809 / 0.310
     - rails
     - rails

9.9 Layout
~~~~~~~~~~

The pfet of SUM's low leg has its source on VGND in the p row, which the engine
routes to the ground rail by li1 (section 2). The engine draws the cell at
10 sites (4.60 um) against the 7 of sky130_fd_sc_hd__xor2_1, in 59.0 s of wall
time and 21.09 deterministic seconds on one thread in the make test run of commit
f4a61d2, against a budget of 30 s (11.25 deterministic seconds for the width) for
a cell of its size (doc/ci.rst, section 2). Every order with the fewest breaks needs at least 8 sites (3.26 um),
because the p row breaks twice where the n row breaks once. The first solves
reached 3.955 um (9 sites), and at 9 sites only two inputs had a point that the
router can use, so the access stage added a site. A, B and CIN have one access
point each, against two. The width, the access points and the budget stand in
signoff/pending (spec:figure:axa3_width, spec:budget:engine_ha_fa_axa3_1).

9.10 Planted fault
~~~~~~~~~~~~~~~~~~

tests/faults/swap_a_cin_axa3.patch swaps A and CIN in cdl/ha_fa_axa3_1.cdl, so
SUM = A & !(CIN ^ B), low at 001 where the model says high, while COUT stays the
majority. The layout follows and LVS matches. The [[fault]] entry rebuilds the
cell, and the logic check of section 9.3 fails at 001, which it judges, so
signoff counts the fault as caught. With the first version of the levels, under
which every logic item of the cell failed already, it was not.

10 ha_fa_axa3r_1
----------------

ha_fa_axa3r_1 has the logic of ha_fa_axa3_1 (section 9) with its XNOR restored
and every output leg a transmission gate, so both outputs reach the rails. It is
the approximate XNOR adder that a design would use, and a cell of the second
stage: it is not listed, has no committed layout, and its rows wait in
signoff/pending (spec:cell:ha_fa_axa3r_1, cells:spec:swing_axa3r_*,
cells:spec:restored_axa3r_*, cells:spec:ring_axa3r). Its datasheet will state its
14 devices beside the study's eight. The table below lists them, all at
L = 0.15 um.

.. list-table::
   :header-rows: 1

   * - group
     - nfet
     - pfet
     - n width (um)
     - p width (um)
   * - XNOR x of A and B
     - 2
     - 2
     - 0.42
     - 0.55
   * - keeper of x (gate xb)
     - 0
     - 1
     -
     - 0.55
   * - inverter, xb = !x
     - 1
     - 1
     - 0.42
     - 0.55
   * - COUT, two transmission gates
     - 2
     - 2
     - 0.42
     - 0.55
   * - SUM, one transmission gate and a pull-down
     - 2
     - 1
     - 0.42
     - 0.55

10.1 Derivation
~~~~~~~~~~~~~~~

The study's eight devices leave SUM's high at 111 and COUT's at 110 under their
lows (section 9.3, design review S1). ha_fa_axa3r_1
therefore restores x and its complement and makes each output leg a transmission
gate. A pfet keeper from VPWR, gated by xb, lifts the nfet-passed high of x to
VPWR, and an inverter gives xb. COUT takes A through a transmission gate on at
x = 1 (nfet gated by x, pfet by xb) and CIN through one on at x = 0, and SUM
takes CIN through a transmission gate on at x = 1 and is pulled to VGND by an
nfet gated by xb. The core is the XNOR and the output legs (4 + 4 + 3 = 11
devices), and with the keeper and the inverter the cell holds 14. The keeper also
holds x at VPWR where the study's XNOR left it floating, and a first schematic
without it showed x at 2.2 V, above VDD, after a rising input had coupled into
it.

10.2 Sizing
~~~~~~~~~~~

Every nfet is at the template's least width of 0.42 um and every pfet at
0.55 um, the column pair of the mirror adder (section 8.1), so that the n and p
gates of different nets in one column keep their gate contacts 0.54 um apart
(pads at 1.06 and 1.615 um, the architecture, section 4.2.1). The outputs are
driven by the cell's inputs through the transmission gates, so the pass devices
set the output resistance and not a gain stage. The keeper is as wide as the
other pfets, so that the p row has one width. It fights the XNOR's nfets only
while x falls, where an nfet of 0.42 um with its gate at VDD is the stronger, and
a scratch bench over the 56 ordered pairs gave rail levels with a keeper of 0.42 um
and of 0.55 um alike.

10.3 Swing bench
~~~~~~~~~~~~~~~~

The bench ``benches/swing_axa3r.sp`` drives ha_fa_axa3r_1 from ideal sources with
100 ps ramps, and each output drives the A pin of one ha_inv_1 (2.49 fF in its
Liberty at tt_025C_1v80), the load that the output sees in the array and in the
rings. The deck is generated by ``python -m hazel_ring.swing write``.

The inputs follow one walk of 57 vectors in which each of the 56 ordered pairs
of distinct vectors is one step, so every vector is reached once from each of
the other seven. A single pass in counting order reaches each vector from one
neighbour only, and the charge left by that neighbour can hide a bad level (the
design review, Table 1, case S2). Every node of ha_fa_axa3r_1 is driven at every
vector, so a level depends on the vector before alone. The benches of
ha_fa_axa3_1, whose pass outputs float at some vectors, walk every run of three
vectors instead (section 9.3). Each vector is held for 10 ns. The hold was
chosen from a run of the same deck on the schematic with every waveform written
out. The slowest output came within 1 mV of its final level 1.27 ns after the
input edge at ss_100C_1v60 and 0.48 ns after it at tt_025C_1v80, in both cases
for the pairs into 110 and 111, where the nfets pass x high and the keeper
completes it. The hold is therefore about eight times the slowest settling.

The deck writes both output levels at the middle and at the end of every hold to
``levels.txt`` in its run folder. The bench's post command
(``python3.11 -m hazel_ring.swing post swing_axa3r``) reads that file and fails on
a missing, repeated or garbled line, naming the line. For every vector and
output it keeps the lowest high or the highest low over the seven pairs that end
there, each the worse of the middle and the end of the hold, by the truth table
in ``cells/truth.toml``, and it prints the figures below as shares of VDD, so
that one bound serves both corners.

The table below lists the [[spec]] rows of the bench and their figures from
``signoff sim signoff/cells.toml swing_axa3r --schematic`` on 2026-12-21.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - bound
     - tt_025C_1v80
     - ss_100C_1v60
   * - swing_axa3r_cout_low
     - highest COUT low over VDD
     - at most 0.1
     - 2.3e-08
     - 1.9e-07
   * - swing_axa3r_cout_high
     - lowest COUT high over VDD
     - at least 0.9
     - 1.000
     - 1.000
   * - swing_axa3r_sum_low
     - highest SUM low over VDD
     - at most 0.1
     - 1.3e-08
     - 3.9e-08
   * - swing_axa3r_sum_high
     - lowest SUM high over VDD
     - at least 0.9
     - 1.000
     - 1.000
   * - swing_axa3r_settle
     - largest change of a level over the second half of its hold, over VDD
     - at most 0.01
     - 1.4e-08
     - 1.8e-07

The rows ending in ``_v`` give the same worst levels in volts for the datasheet
and gate nothing.

The table below gives the worst level of each output at each vector, from the
same run. Every low lies under 1 uV and every high within 5 uV of VDD, so the
outputs reach both rails at both corners and the case of the design review
(Table 1, case S1) does not arise in this schematic.

.. list-table::
   :header-rows: 1

   * - A B CIN
     - COUT SUM
     - COUT tt (V)
     - COUT ss (V)
     - SUM tt (V)
     - SUM ss (V)
   * - 000
     - 0 0
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - 001
     - 0 1
     - 0.000
     - 0.000
     - 1.800
     - 1.600
   * - 010
     - 0 0
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - 011
     - 1 0
     - 1.800
     - 1.600
     - 0.000
     - 0.000
   * - 100
     - 0 0
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - 101
     - 1 0
     - 1.800
     - 1.600
     - 0.000
     - 0.000
   * - 110
     - 1 0
     - 1.800
     - 1.600
     - 0.000
     - 0.000
   * - 111
     - 1 1
     - 1.800
     - 1.600
     - 1.800
     - 1.600

ha_fa_axa3r_1 is not in the library's cell list, so signoff reports its rows as
not measured and exits non-zero after printing the figures. The figures above are
those that the post command printed in that run, and equal those of the same
schematic's run on 2026-12-20, when it was drawn as ha_fa_axa3_1.

10.4 Restored-level bench
~~~~~~~~~~~~~~~~~~~~~~~~~

The bench ``benches/restored_axa3r.sp``, generated by the same command, applies
the same walk and hold. Each output of ha_fa_axa3r_1 drives one ha_inv_1, whose
output (the restored level) drives the D pin of the kit's
sky130_fd_sc_hd__dfxtp_1, which stands in until the library's own flip-flop
exists. The clock is held low, so the master latch is transparent and its D pin
loads ha_inv_1 as a capturing flip-flop does. The restored levels settled within
1 mV in 1.25 ns at ss_100C_1v60 and 0.54 ns at tt_025C_1v80 in a run with every
waveform written out.

The post command (``python3.11 -m hazel_ring.swing post restored_axa3r``) reads
the levels as in section 10.3, expects each restored level to be the inverse of
its output, and prints the same figures. Each figure is named after the output
that ha_inv_1 restores, so ``restored_axa3r.cout_low_share`` is the highest low of
the inverter after COUT. The rows restored_axa3r_cout_low, restored_axa3r_sum_low
(at most 0.1), restored_axa3r_cout_high, restored_axa3r_sum_high (at least 0.9) and
restored_axa3r_settle (at most 0.01) bound them at both corners, and the rows
ending in ``_v`` record the worst levels in volts.

The table below gives the figures from ``signoff sim signoff/cells.toml
restored_axa3r --schematic`` on 2026-12-21.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - highest low after COUT, over VDD
     - 3.5e-07
     - 7.7e-07
   * - lowest high after COUT, over VDD
     - 1.000
     - 1.000
   * - highest low after SUM, over VDD
     - 7.1e-09
     - 1.4e-08
   * - lowest high after SUM, over VDD
     - 1.000
     - 1.000
   * - largest change over the second half of a hold, over VDD
     - 2.1e-07
     - 7.0e-07

The table below gives the worst restored level at each vector, from the same
run. ha_inv_1 reads every level of ha_fa_axa3r_1 correctly at both corners, and
every restored level lies within 5 uV of its rail, so no vector or corner of
ha_fa_axa3r_1 has to be marked as not restorable.

.. list-table::
   :header-rows: 1

   * - A B CIN
     - !COUT !SUM
     - after COUT tt (V)
     - after COUT ss (V)
     - after SUM tt (V)
     - after SUM ss (V)
   * - 000
     - 1 1
     - 1.800
     - 1.600
     - 1.800
     - 1.600
   * - 001
     - 1 0
     - 1.800
     - 1.600
     - 0.000
     - 0.000
   * - 010
     - 1 1
     - 1.800
     - 1.600
     - 1.800
     - 1.600
   * - 011
     - 0 1
     - 0.000
     - 0.000
     - 1.800
     - 1.600
   * - 100
     - 1 1
     - 1.800
     - 1.600
     - 1.800
     - 1.600
   * - 101
     - 0 1
     - 0.000
     - 0.000
     - 1.800
     - 1.600
   * - 110
     - 0 1
     - 0.000
     - 0.000
     - 1.800
     - 1.600
   * - 111
     - 0 0
     - 0.000
     - 0.000
     - 0.000
     - 0.000

10.5 Ring oscillator bench
~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench ``benches/ring_axa3r.sp`` is built as the ring of section 8.3, with the
kit's sky130_fd_sc_hd__nand2_1 as the enable gate and four stages of
ha_fa_axa3r_1 and ha_inv_1. Each stage runs from A to COUT with B = 0 and
CIN = 1, where COUT = A (the design review, Table 1, case R1). A low on A passes
through the transmission gate that x switches on (x = 1 at A = B = 0), and a high
comes from CIN through the one that xb switches on, so both edges reach the
rails. The tie is checked against the truth table by
``hazel_ring.rings.tie_sense``, which refuses a tie under which A does not move
COUT. The only other tie that sensitises A to COUT, B = 1 and CIN = 0, is not
used, because A = 1 then makes x high through the nfets and the keeper, the
slowest settling of section 10.3.

The row ``ring_axa3r`` needs at least 3 full periods from 4 ns to 20 ns at
tt_025C_1v80 and ss_100C_1v60, and ``ring_axa3r_frequency`` records the
frequency. The ring has an entry in ``hazel_ring.rings``, and
``make rings RING_BENCHES=ring_axa3r RING_NETLIST=--schematic`` runs it on the
schematic. The cell has no Liberty, so no prediction is printed beside it.

The table below gives the bench on the schematic, from ``signoff sim
signoff/cells.toml ring_axa3r --schematic`` on 2026-12-21.

.. list-table::
   :header-rows: 1

   * - corner
     - full periods
     - frequency (MHz)
   * - tt_025C_1v80
     - 11
     - 737.0
   * - ss_100C_1v60
     - 7
     - 457.7

The ring runs 10.5% faster than the EMA ring at tt_025C_1v80 and 9.3% faster at
ss_100C_1v60 (section 8.3). Both are schematic figures without wiring or
diffusion capacitance.

10.6 Layout
~~~~~~~~~~~

ha_fa_axa3r_1 has no committed layout and is not listed (spec:cell:ha_fa_axa3r_1).
In a development run of 2026-12-21, when it was still ha_fa_axa3_1, the engine of
section 2 drew it at 14 sites in 227 s of wall time (12.96 sites before its
access stage added one), and no check has judged that drawing.
