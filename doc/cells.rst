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

2 Template and grid
-------------------

Gate and contact columns alternate every 0.21 um, with the first contact column
0.42 um inside each edge. A diffusion break puts the nearest contacts of two strips
three columns (0.63 um) apart, so a row of N devices in T strips needs at least
0.84 + 0.42 N + 0.63 (T - 1) um. Devices of equal width share a contact between
neighbouring gates. A narrower device shares a wider device's contact only from two
columns away, with plain diffusion in the column between, because the step in the
diffusion must keep poly.4 from the narrower gate's poly while the wider diffusion
still runs poly.7 past its own gate. Beside the gate the step would lie 0.02 um
from the narrower gate's poly, where poly.4 needs 0.075 um.

Routing runs on the rows of the architecture's Table 4a: an li1 edge track over
each row's diffusion (y = 0.72 um in the n row, 2.00 um in the p row) and four
channel rows for li1 and met1 at 0.85, 1.19, 1.53 and 1.87 um, the platform's track
heights. li1 may run over gates and diffusion, because only a licon makes contact.

Diffusion contacts are of three kinds. A supply contact's cut sits 0.06 um inside
the rail side of the diffusion (its cut ends at 0.465 um in the n row and starts at
2.255 um in the p row), and its li1 takes the li.5 enclosure across the column and
runs only to the rail, so the edge track passes over it. A signal contact's cut
sits 0.125 um on the rail side of its edge track at every width, and its li1 runs
up to the track and holds that column's node. A series junction whose net has no
other terminal is left uncontacted. Supply contacts of one net 0.42 um apart are
joined on li1, because their li1 would otherwise stand 0.09 um apart.

Gate contacts sit in the channel at heights on the 0.005 um grid. For each device
width the engine takes the height nearest that device's diffusion that keeps
licon.14 (or, for a pfet, licon.9 with psdm.5a) and poly.4 to the diffusion, and
li.3 to the edge track and the signal contacts' li1. The contact's li1 (0.33 by
0.17 um) reaches a channel row. The pads of neighbouring gates, 0.42 um apart, must
be 0.48 um apart in height (poly.2 corner to corner), so a strip holds any number
of gates where they alternate between a low and a high contact. A gate next to a
padded gate of its net may instead join it by a poly bar at that pad's height,
which frees its own pad slot, and a gate at a strip end may take its contact on the
contact column beside it, as the kit's a21oi_1 does. Each mcon takes a 0.29 by
0.23 um or a 0.23 by 0.29 um met1 pad. Every spacing is taken from the drawn shapes
of nodes, contacts, pads and mcon pads. The table below gives the heights of the
cells built, from ``pad_height`` in the engine.

.. list-table::
   :header-rows: 1

   * - device
     - width (um)
     - contact height (um)
   * - nfet
     - 0.42
     - 1.06
   * - nfet
     - 0.52
     - 1.06
   * - nfet
     - 0.65
     - 1.16
   * - pfet
     - 0.55
     - 1.615
   * - pfet
     - 0.79
     - 1.375
   * - pfet
     - 0.97
     - 1.195

An n gate and a p gate in one column are one poly stripe, so one net, and a row
holds at most one device per gate column. A device wider than its row allows is
folded into fingers, each drawn as a gate of its own, and the engine refuses a
layout whose drawn gates differ from the folded netlist.

The engine does not yet model a split gate column or a gate tied to a supply, so
those cells wait in ``signoff/pending``.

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
     - 7
     - two sky130_fd_sc_hd__buf_1
     - 6

ha_fa_bxfa_1 is the study's BXFA adder, in which SUM follows A and COUT follows B,
each through a buffer of two inverters. Both stages of each buffer have the kit's
buf_1 sizes, so that they share their ground and supply contacts. The cell keeps a
CIN pin, drawn on li1 with its access points, that connects to no device, so that
every adder of the library has the same pins in the test structures.

ha_fa_bxfa_1 is one site wider than two buf_1, at the width floor of its two
strips a row (7 sites, 3.22 um). Its columns hold 1.31 um of n and p width, so the
heights open to its gate contacts (1.06 um to 1.375 um) lie less than 0.48 um apart
and neighbouring gates cannot alternate. One contact of each strip of two gates
therefore sits on a contact column beside its gate, with a poly bridge. The
placement bound proves 6 sites infeasible.

4 Logic, Liberty and Verilog
----------------------------

The logic of every cell is written once, as a truth table in ``cells/truth.toml``.
The Liberty function of each output is the least sum of products of that table, and
the Verilog model (``python -m hazel_ring.verilog``) assigns the same expression, so
the two views cannot disagree. BXFA follows the study's Table II: SUM = A and
COUT = B, which is wrong at 001, 010, 101 and 110. Its CIN pin has a capacitance in
Liberty and no arc, and no path in Verilog.

Each Verilog model has a specify block with one path per Liberty timing group. The
delay of a path is the entry of the group's ``cell_rise`` and ``cell_fall`` tables
at the fourth input transition (0.1225 ns) and the fourth load (the kit cell's
fourth index, 9.5 fF for inv_1 and 8.8 fF for fa_1) of the typical corner,
tt_025C_1v80. A pin that moves an output with both senses gets one conditional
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

The index grid is the kit counterpart's 7 x 7 grid. Where a delay table bends
sharply along the slew axis (neighbouring slopes differ in sign or by more than a
factor of two, and a parabola through the three points puts the error of straight
interpolation at a segment's middle above 2% and 1 ps), the midpoint of that
segment is added, at most three per axis. The load axis uses the same test and
needed no point on any cell. The second wave simulates only the points of the
joined index that the grid lacks. Delay is taken at 50% of VDD, slew between 20%
and 80%. For each input, output and sense the table takes, point by point, the
side state with the largest delay, with that state's slew.

Pin capacitance is the input charge of the rising and the falling edge at the
fourth slew and load of the grid (0.1225 ns and 9.5 fF for inv_1), over VDD, as the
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

The table below lists the grids of the run recorded in section 6. They are the
same as before the units.

.. list-table::
   :header-rows: 1

   * - cell
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - ha_inv_1
     - 10 x 7
     - 9 x 7
     - 10 x 7
   * - ha_fa_bxfa_1
     - 9 x 7
     - 7 x 7
     - 10 x 7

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
``make test`` run of commit 2580785 on a clean clone, recorded in doc/ci.rst, with
the layouts drawn on the grid of section 2.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - worst delay (ps)
     - input capacitance (fF)
     - leakage (pW)
   * - ha_inv_1
     - 3.754
     - 130.2
     - 2.486
     - 4.69
   * - sky130_fd_sc_hd__inv_1
     - 3.754
     - 128.2
     - 2.422
     - 4.70
   * - ha_fa_bxfa_1
     - 8.758
     - 164.6
     - 2.259
     - 18.46
   * - sky130_fd_sc_hd__fa_1
     - 20.019
     - 646.5
     - 7.357
     - 37.00

ha_inv_1 and the kit's inv_1 differ by 2% in delay, because the devices differ by
only 0.03 um of pfet width. ha_fa_bxfa_1 is not an adder, so its delay is that of a
buffer, and fa_1 is listed because BXFA takes its place in the array. The kit's own
Liberty gives 106.8 ps for inv_1 and 589.6 ps for fa_1 at this point, from an older
characterisation whose pfet rise is 25% to 30% faster than these models give.

7 Characteriser against the kit
-------------------------------

``signoff run signoff/kitref.toml`` runs signoff's reference check on the
characteriser's Liberty of sky130_fd_sc_hd__inv_1 and __fa_1 at tt_025C_1v80. The
median error of their delay and slew tables against the kit's own tables must be
at most 10%. The same run re-simulates the tables with signoff's arcs check, and
they pass it. The table below gives the result of the CI run of commit c72cc4b,
the first with the characteriser's units.

.. list-table::
   :header-rows: 1

   * - figure
     - measured
     - bar
   * - median error of 2296 table entries, tt_025C_1v80
     - 8.35%
     - 10%
   * - furthest cell
     - sky130_fd_sc_hd__inv_1, 9.13%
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

For a first look at the gap, ``python -m hazel_ring.charz`` and
``python -m hazel_ring.liberty`` were run on the schematic netlists of
ha_fa_ema_1 and ha_inv_1 at both corners, outside the build. From that Liberty the
prediction is 637.0 MHz at tt_025C_1v80 and 397.8 MHz at ss_100C_1v60, 4.7% and
5.2% under the bench. Part of the gap comes from the side state, because the
Liberty arc from CIN to COUT takes the slower state at each point (A = 0 and
B = 1 for a falling COUT), while the ring runs at A = 1 and B = 0.

8.4 Beside the kit
~~~~~~~~~~~~~~~~~~

ha_fa_ema_1 has no layout yet, because the engine finds no routing for it (the
cause stands in doc/ci.rst, section 2). Its width, worst delay, energy, input
capacitance and leakage beside sky130_fd_sc_hd__fa_1 at tt_025C_1v80, with a
0.1 ns input slew and an 8.8 fF load, by the method of section 6, wait for the
layout and are listed in signoff/pending (spec:table:ema_beside_fa_1). Until then
the figures of section 8.2 are from the schematic only.
