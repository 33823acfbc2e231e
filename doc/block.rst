.. ----------------------------------------------------------------------------
.. block.rst  Routed block of every row cell
.. ----------------------------------------------------------------------------

Routed block
============

1 Design
--------

The routed block shows that the library's cells place, route and pass the kit's
DRC and LVS in a real block, beside the kit's taps and fill. Its netlist is
written by ``python -m hazel_ring.structures.block`` from the cell list (``cells``
in ``signoff/cells.toml``), the truth tables and the LEF views in ``build/lef``, so
the block grows as cells are added to the list.

The generator instantiates the whole list in turn until the cells cover at least
800 um\ :sup:`2`, and never fewer than four times. Each input takes the oldest
output of an earlier instance that nothing reads yet, provided the instance then
lies at most eight cells from a block input and does not take one net twice.
Otherwise the input becomes a block input. Every output left unread becomes a block
output. The area floor is set by the platform's power grid: a pair of its met4 or
met5 straps needs 28.8 um of core, and snapping the core to rows and sites takes up
to a row and a site off it.

OpenROAD-flow-scripts places and routes the netlist on its sky130hd platform
(``flow/block/config.mk``). The library enters only through ``ADDITIONAL_LEFS``,
``ADDITIONAL_GDS`` and ``ADDITIONAL_LIBS``, which point at the views just built in
``build/``, and synthesis is skipped because the netlist already holds library
cells. The platform adds sky130_fd_sc_hd__tapvpwrvgnd_1 every 14 um and the kit's
fill cells. The library's instances are marked dont_touch, so that the resizer
cannot replace ha_inv_1 by a kit inverter of the same width. The mark is lifted
for the power-grid stage only, because global_connect skips dont_touch instances.

The constraints (``flow/block/constraint.sdc``) time the ports against a virtual
clock of 5 ns with 1 ns of input and output delay. Inputs are driven by the kit's
inv_2 and outputs load 5 fF. The typical Liberty (tt_025C_1v80) is the only one the
flow reads.

2 Running it
------------

``make block`` writes ``build/block/block.v`` and runs the flow into
``build/block`` (variant ``base``, 65% utilisation), and ``make test`` runs it before
``signoff run``. Other utilisations run beside it as other variants, for example
``make block BLOCK_UTILISATION=40 BLOCK_VARIANT=util40``, and
``signoff run signoff/cells.toml --only routed -D block=util40`` judges one of them.
``make block`` does not build missing views. A cell without a LEF stops it with a
message that names the cell, and so does a missing GDS or Liberty. The flow's own
``make lvs`` is not used, because signoff's routed check runs DRC (Magic and
KLayout) and LVS on the final GDS.

3 Results
---------

The block of the current list holds 22 instances each of ha_inv_1, ha_fa_bxfa_1
and ha_fa_ema_1, with 66 block inputs and 22 block outputs. The utilisation study
below ran on an earlier list, 64 instances each of ha_inv_1 and ha_fa_bxfa_1 with
96 block inputs and 32 block outputs. That is more ports than the die's edges
hold at the platform's default of two tracks between pins, so the flow places pins
on every track (``PLACE_PINS_ARGS``). The table below gives the flow's results at
four requested core utilisations. The base column comes from the CI run of commit
1c4bfdd on a clean clone (8 cores). The other columns were run afterwards in the
same build with ``make block BLOCK_UTILISATION=N BLOCK_VARIANT=utilN`` and judged
with ``signoff run signoff/cells.toml --only routed -D block=utilN``. The effective
utilisation is the flow's own figure after the core is snapped to rows and sites.

.. list-table::
   :header-rows: 1

   * - figure
     - util40
     - base
     - util80
     - util90
   * - requested utilisation
     - 40%
     - 65%
     - 80%
     - 90%
   * - core area, um\ :sup:`2`
     - 1801.73
     - 1126.08
     - 838.30
     - 800.77
   * - effective utilisation after placement
     - 46%
     - 74%
     - not reached
     - not reached
   * - detailed-routing violations after each iteration
     - 84, 44, 62, 0
     - 78, 52, 40, 0
     - not reached
     - not reached
   * - wire length, um
     - 1789
     - 1651
     - not reached
     - not reached
   * - antenna violations (global router)
     - 0
     - 0
     - not reached
     - not reached
   * - worst slack at tt, ns
     - 2.40
     - 2.39
     - not reached
     - not reached
   * - flow wall time, s
     - 93
     - 99
     - stopped in the power grid
     - stopped in the power grid
   * - signoff routed
     - pass
     - pass
     - not run
     - not run

The cells of the base block in the CI run of commit 539a9d3, the first with
ha_fa_ema_1 in the list, are given below as the flow's final report counts them.
The generator takes 22 rounds of the three cells. The block covers 843 um\ :sup:`2`
at 74% utilisation, routed with no detailed-routing violation left (28, 18, 6 and 0
after each iteration), 1107 um of wire and a worst slack of 1.09 ns at tt, in 59 s
of the flow on 8 cores. The columns of the table above come from an earlier run,
with ha_inv_1 and ha_fa_bxfa_1 only and ha_fa_bxfa_1 at 7 sites.

.. list-table::
   :header-rows: 1

   * - cell
     - instances
     - area, um\ :sup:`2`
   * - ha_inv_1
     - 22
     - 82.58
   * - ha_fa_bxfa_1
     - 22
     - 220.22
   * - ha_fa_ema_1
     - 22
     - 523.01
   * - sky130_fd_sc_hd__tapvpwrvgnd_1
     - 14
     - 17.52
   * - kit fill cells
     - 83
     - 297.79

No buffer was inserted, so every net joins library pins and block ports only, and
the detailed router reached every input pin of all 66 instances. Every input of
ha_inv_1 and ha_fa_bxfa_1 keeps an access point whose met1 pad, widened to meet
m1.6 alone, keeps m1.2 from the cell's met1 (doc/cells.rst, section 2.1), because
the router otherwise finds no access for it (DRT-0073 and DRT-0085 in earlier runs).
The inputs of ha_fa_ema_1 also carry the met1 buses that join their gates, which
the router reaches directly, so its CIN routes without an access point of its own
on li1. The worst slack is taken from the flow's final report, with the platform's
OpenRCX rules. In the run of commit 1c4bfdd the worst path ran from a block input
through seven cells (four COUT arcs of ha_fa_bxfa_1 and three ha_inv_1) in 0.61 ns.

4 Limits
--------

Both utilisations that reached the router routed clean and passed signoff's routed
check. At 80% and 90% the flow stops in the power grid. The snapped core (838.30
and 800.77 um\ :sup:`2` for 801 um\ :sup:`2` of cells) is 27.2 um high and cannot
hold a pair of met5 straps (PDN-0185). This is a limit of the floorplan and the
platform's power grid for a block this small, not of the cells' pin access. CI
routes at 65%, which leaves room as cells are added to the list.

signoff's routed check judges the cells used, DRC and LVS. It does not judge the
block's timing, antennas or density, so the figures above for those are the
flow's own and nothing gates on them.
