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
0.42 um inside each edge. Two devices share a contact only when their widths are
equal, because a step in the diffusion beside a gate breaks poly.4 or poly.7. A
diffusion break puts the nearest contacts of two strips three columns (0.63 um)
apart, so a row of N devices in T strips needs at least 0.84 + 0.42 N + 0.63 (T - 1) um.

Routing uses the odd rows of the 0.17 um grid, which are the platform's li1 tracks
(y = 0.17 + 0.34 j), on li1 and met1. Wires of two nets may use neighbouring rows but
never neighbouring columns of one row. Every gate column carries one poly contact on
a track row between the diffusions, and an n gate and a p gate in one column are one
poly stripe, so one net. The n and p devices on a gate net that drives as many of
each share their gate columns.

The engine does not yet model an uncontacted shared diffusion (the series node of a
NAND) or a gate tied to a supply, so those cells wait in ``signoff/pending``.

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
     - 9
     - two sky130_fd_sc_hd__buf_1
     - 6

ha_fa_bxfa_1 is the study's BXFA adder, in which SUM follows A and COUT follows B,
each through a buffer of two inverters. Both stages of each buffer have the kit's
buf_1 sizes, so that they share their ground and supply contacts. The cell keeps a
CIN pin, drawn on li1 with its access points, that connects to no device, so that
every adder of the library has the same pins in the test structures.

ha_fa_bxfa_1 is three sites wider than two buf_1. The kit's cells reach their poly
contacts and outputs with li1 shapes off any grid, while the engine routes on the
track grid with a single row for poly contacts at these device widths. Two poly
contacts on one row must be three columns apart (poly.2 between their 0.27 um pads),
so the gates of one strip take their contacts at the strip's ends, and the width
search proved 8 sites infeasible for this model.
