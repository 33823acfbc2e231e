.. ----------------------------------------------------------------------------
.. design_review.rst  Design review findings and their coverage
.. ----------------------------------------------------------------------------

=============
Design review
=============

1 Design
========

The plan of the library and the macro (the architecture) was reviewed against
the specification by reading, with short ngspice runs on the kit's models where
a number was needed, and the architecture was corrected for each finding.
Every finding is kept here with its fix and the test or run that covers it, and
a finding whose covering step is still to come has a row in signoff/pending.

2 Findings
==========

Table 1 lists the findings R1 to R12 of the design review of the plan with the
severity given there, followed by the cases S1 and S2 of a second review of the
plan. S1 and S2 were raised by reading only and are checked when the parts they
concern exist.

.. list-table:: Table 1. Findings and their coverage
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R1
     - The EXA and AXA3 rings tied for CIN to COUT pass a low through the hvt
       pfet leg. It stops near 0.85 V (tt) and 0.81 V (ss), above the
       switching point of ha_inv_1, and the ring does not oscillate.
     - breaks a requirement
     - The EXA and AXA3 rings run from A to COUT with B = 0 and CIN = 1, where
       the nfet leg passes the low and the pfet leg the high. Every ring must
       oscillate on its schematic at ss before its layout is drawn (the
       architecture, section 10).
     - The EMA ring (benches/ring_ema.sp, a signoff [[bench]] with the
       [[spec]] row ring_ema) oscillates on its schematic, with 10 full
       periods at tt_025C_1v80 and 6 at ss_100C_1v60 in its window
       (``signoff sim signoff/cells.toml ring_ema --schematic``, doc/cells.rst,
       section 8.3). The AXA3 ring (benches/ring_axa3.sp, rows ring_axa3 and
       ring_axa3_frequency) runs from A to COUT with B = 0 and CIN = 1, a tie
       that tests/test_rings.py checks against the truth table. With the
       study's eight devices that tie drives x to a rail, so both edges
       reach the rails. On the extractions both rings pass their rows in
       ``signoff run signoff/cells.toml``, the AXA3 ring with 6 full periods
       at tt_025C_1v80 and exactly 3 at ss_100C_1v60 (doc/cells.rst,
       sections 8.3 and 9.6).
   * - R2
     - The restoring ha_inv_1 reads the pfet-passed COUT low of AXA3 (0.85 V
       at tt) as a 1. The array then captures a wrong COUT at 010 and 100
       while the scan simulation, which uses the truth tables, still passes.
     - breaks a requirement
     - A restored-level bench per pass-transistor cell, vector and corner, and
       a sized restoring inverter cell where ha_inv_1 misreads. A level still
       not within 10% of a rail is listed in signoff/pending and marked not
       restorable in the scan simulator's expected data (the architecture,
       section 8).
     - The restored-level bench of ha_fa_axa3_1 (benches/restored_axa3.sp,
       rows restored_axa3_*) through ha_inv_1 into the D pin of
       sky130_fd_sc_hd__dfxtp_1, over every run of three vectors, on the
       extraction. The case holds for the study's eight devices: ha_inv_1
       reads COUT's low of 0.850 V (tt) as a 1 and restores it to only
       0.085 V (doc/cells.rst, section 9.4). COUT's high at 110 and 111 and
       SUM's at 111 lie under their lows, so no inverter can restore those
       vectors (spec:vector:ha_fa_axa3_1/110, /111). A sized restoring
       inverter for the others is not built (spec:cell:restoring_inverter),
       and the rows stand in signoff/pending (cells:spec:restored_axa3_*).
       The scan simulator comes in the second stage. On the schematic of ha_fa_axa3r_1 every restored
       level lies within 5 uV of its rail (section 10.4). EXA's bench comes
       with EXA.
   * - R3
     - Pass-transistor outputs rise to only 61% (tt) and 56% (ss) of VDD, and
       an ss fall stops at 51%. The 20% to 80% slew and the 50% delay are not
       crossed, and the characteriser stops on the failed measurement.
     - blocks sign-off
     - Swing is measured on the schematic first. How signoff measures an
       output with ``levels`` is tried on the first such cell, and an arc that
       signoff cannot serve stays open in a 'tool:' row with the project's
       measurement standing in (the architecture, section 8).
     - Tried on ha_fa_axa3_1, the study's eight devices (doc/cells.rst,
       sections 9.3 and 9.5). Its swing bench runs on the extraction, and the
       logic check runs at the bench's levels. Only the arcs that reach both
       rails get Liberty timing (A and B to COUT with the other low and CIN
       high), and the ten others are listed under reduced in cells/truth.toml.
       signoff measured a delay on an arc that moves 70 mV by a rule that its
       documentation does not state, so no 'tool:' row was needed for the
       timed arcs, which pass arcs. The logic check passes at the levels of
       signoff/levels.toml with 110 and 111 not judged. The missing arcs, the
       unrestorable vectors, the failing swing rows and the pin capacitance
       of the pass inputs stand in signoff/pending. EXA's bench comes with the cell
       (spec:cell:ha_fa_exa_1).
   * - R4
     - An nfet narrower than 0.42 um, as the specification's 0.36 um floor
       allows, has no ngspice model at L = 0.15 um and is extracted as
       special_nfet_01v8, so LVS fails on device kind. A 0.80 um nfet folded
       into two 0.40 um fingers fails the same way.
     - blocks sign-off
     - Fixed. The CDL reader refuses a width under 0.42 um and names the line,
       and folding never makes a finger under 0.42 um (the architecture,
       section 2).
     - tests/test_netlist.py (0.415 um refused, 0.42 um accepted, a folding
       sweep, and a fold that must fail), and signoff's lvs on every cell.
   * - R5
     - A fault rebuilt with ``make layouts`` rewrote layout/\*.mag while
       signoff read an older GDS, so drop_spacing passed drc and the swap
       faults were judged on a stale layout. Stages that wrote into committed
       paths made [[rebuilt]] compare a file with itself.
     - blocks sign-off
     - Fixed. Every stage writes under build/, and signoff reads
       build/layout/CELL.mag and streams it itself. ``make views`` copies to
       layout/, lef/, lib/ and verilog/, and four [[rebuilt]] entries pair
       the committed copies with build/. Each fault rebuilds only its cell's
       build/layout/CELL.mag with ``make layouts``.
     - signoff's rebuilt and faults checks in every CI run, with the Liberty
       and Verilog pairs since the characteriser landed. The test that the
       review suggests, in which a committed .mag edited by one shape must
       fail rebuilt, is not written because the project does not test
       signoff's own checks.
   * - R6
     - The plan kept characterisation out of CI and budgeted 75 minutes. The
       specification requires CI to characterise, route and run signoff
       whole within 60 minutes.
     - breaks a requirement
     - Fixed. CI extracts every cell with ``signoff extract``, characterises
       that netlist at the three corners, writes Liberty and Verilog, routes
       the block of every cell with OpenROAD-flow-scripts, and runs signoff
       whole on what it has built, routed check included.
     - ``.ci/run`` on a clean clone, timed stage by stage in doc/ci.rst.
   * - R7
     - ngspice takes about 7.4 s to load the kit's models in each process. At
       one process per table point the library needs about 19,800 runs and
       44 CPU-hours.
     - wastes budget
     - Fixed. Each ngspice process serves one cell, corner, input pin and
       side state, and loads a model file trimmed to the devices in use in
       under a second. All points of the index grid run in that one parse
       (finding R19 below). Flip-flop constraint searches come with
       ha_sedff_1.
     - The characterisation stage of ``.ci/run``, timed in doc/ci.rst against
       the budget of the architecture, section 15.
   * - R8
     - With contact columns on a 0.23 um grid a one-column break puts two
       diffusions 0.21 um apart, under difftap.3's 0.27 um.
     - blocks sign-off
     - Superseded by R26: columns have no fixed step. The distance between
       two columns follows from what they hold, and across a break two strip
       ends keep difftap.3 on their drawn diffusions (0.52 um contact to
       contact).
     - tests/test_engine.py::test_diffusions_across_a_break (0.52 um kept,
       0.005 um closer refused) and test_frame_floor_of_an_inverter, and
       signoff's drc on ha_fa_bxfa_1 and ha_fa_ema_1, whose strips break.
   * - R9
     - The width search started from a diffusion-count bound far below any
       feasible width and ended at the first infeasible or unfinished solve,
       so the flip-flop would spend its budget and get no layout.
     - blocks step 5
     - Superseded by the search of R26. Each candidate order is solved for
       its least width with positions free, so no width is stepped through,
       and the engine fails only when no candidate gives a layout, with
       every candidate's status in its report.
     - tests/test_engine.py::test_search_reports_every_candidate and
       test_bound_leaves_a_candidate_infeasible.
   * - R10
     - Access points on the met1 track grid in cell coordinates fall on the
       platform's tracks only at a few site positions, so the objective
       maximised points that the router rarely sees.
     - breaks a requirement
     - Fixed. Access points are counted on the li1 track grid
       (x = 0.23 + 0.46i, y = 0.17 + 0.34j), with the rail rows excluded (the
       architecture, section 5).
     - The engine's count is covered by tests/test_engine.py, which checks
       every access point of ha_inv_1's input on the drawn rectangles alone
       (the mcon inside the pin's li1, the pad clear of all met1). The routed block (doc/block.rst)
       reaches every input pin of 128 instances with no detailed-routing
       violation left. The independent klayout.db counter and the access table
       come in step 9 and are listed in signoff/pending (spec:table:access).
   * - R11
     - The macro had no Verilator bench, a zero-delay ring that cannot settle,
       and divider flip-flops clocked by a disabled loop, which check_setup
       reports as unclocked.
     - blocks sign-off
     - A clock on each ring's output with its own entry, asynchronous divided
       outputs, a SystemVerilog bench fed by the scan simulator's vectors, and
       [sim] delays on the ring instances (the architecture, section 10).
     - Not built yet. ``signoff run signoff/structures.toml`` covers it when
       the macro is built. Listed in signoff/pending (spec:structure:macro).
   * - R12
     - The template listed the supplies as VPWR VGND VPB VNB, while the kit's
       CDL order is VGND VNB VPB VPWR.
     - minor
     - Fixed. The reader refuses ports out of the kit's order (inputs, then
       VGND VNB VPB VPWR, then outputs).
     - tests/test_netlist.py and signoff's lvs on every cell.
   * - S1
     - The COUT of AXA3 gives a 1 lower than its 0. With the study's eight
       devices the XNOR high, passed through an nfet at about 1.10 V, gates
       the COUT nfet leg. A COUT high may then stop near 0.5 V while a
       pfet-passed low stops near 0.85 V, and no inverter can restore that.
     - breaks a requirement (if it holds)
     - The case holds, and for SUM too. On the schematic of the study's
       eight devices the walk of pairs gave a SUM high at 111 of 0.576 V (tt)
       and 0.404 V (ss) under a SUM low of 0.814 V and 0.759 V, and a COUT
       window of only 35 mV at tt. On the extraction, with the walk of runs
       of three vectors, COUT's high at 110 (0.490 V at tt) lies under its
       low (0.850 V) as well. No fix in ha_fa_axa3_1, which keeps the study's circuit
       and reports its swing (R31). The restored circuit, with a keeper on
       x, an inverter for xb and transmission-gate legs (14 devices), is
       ha_fa_axa3r_1 (doc/cells.rst, section 10.1).
     - The rows swing_axa3_* on the extraction of ha_fa_axa3_1, which fail
       with the levels of doc/cells.rst, section 9.3 (cells:spec:swing_axa3_*),
       and swing_axa3r_* on the schematic of ha_fa_axa3r_1, which reach the
       rails (``signoff sim signoff/cells.toml swing_axa3r --schematic``,
       2026-12-21).
   * - S2
     - The swing benches apply each vector once. In counting order the
       previous vector leaves COUT at the level the next vector should pass,
       so stored charge hides a bad level.
     - breaks a requirement (if it holds)
     - The case holds on the study's schematic. In a scratch run over the
       56 ordered pairs its SUM high at 111 ranged from 0.58 V to 1.55 V with
       the vector before it. It holds two vectors back as well: on the
       extraction of ha_fa_axa3_1 COUT floats at 010, and its high at 110 is
       0.880 V after 100 and 010 but 0.534 V after 000 and 010 at
       tt_025C_1v80, which signoff's logic run found and the walk of pairs
       missed. The benches of ha_fa_axa3_1 follow one walk of 394 vectors
       that holds each of the 392 runs of three vectors, each differing from
       the one before, once. Those of ha_fa_axa3r_1, whose every node is
       driven at every vector, take each of the 56 ordered pairs once. Each
       vector is held 10 ns (eight times the slowest settling seen), and the
       worst level per vector and output is the worse of the middle and the
       end of each hold. A settle row (swing_axa3_settle, restored_axa3_settle)
       fails if a level still moves by 1% of VDD in the second half of its
       hold.
     - tests/test_swing.py: the walks hold every ordered pair and every run
       of three vectors exactly once, the worst level comes out the same in
       either order of two unequal levels, two vectors back included, and is
       the worse of the middle and the end of a hold, a missing, repeated or
       garbled level line fails by name, and the swing figures of
       ha_fa_axa3r_1 agree with DC operating points of every vector.

The least-width formula of the architecture, section 4.2, is
0.84 + 0.42 N + 0.21 (T - 1) um for N devices in T diffusion strips, and it
undercounts a break. Between two strips the nearest contacts are 0.63 um apart,
where a shared contact between neighbours costs no width, so each break adds
0.63 um. The engine uses 0.84 + 0.42 N + 0.63 (T - 1) um, rounded up to whole
sites. ha_fa_ema_1 (N = 14, T = 2) still comes to 16 sites (7.35 um). A
42-device flip-flop in five strips (N = 21, T = 5) comes to 27 sites
(12.18 um) rather than 23, which is still under the 29 sites of the kit's
sky130_fd_sc_hd__sedfxtp_1.

A second review read the engine after first light. Table 2 lists its findings
and their fixes, which the engine carries since the first attempt at the mirror
adder (the architecture, sections 4.2.1 and 4.4).

.. list-table:: Table 2. Findings on the engine after first light
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R13
     - Pads on the 0.34 um track rows cannot alternate, so a strip holds
       three gates at most and EMA needs 21 sites before routing.
     - blocks the widths of steps 4 and 6
     - Superseded by R26. Pads stand on the pad rows of Table 4b (0.93, 1.18,
       1.27 and 1.615 um), and the distance between two gates follows from
       their pads' real shapes, so alternating rows is an outcome of the
       model.
     - tests/test_engine.py::test_pad_poly_to_another_gate_line and the R29
       tests below; signoff's drc on ha_fa_ema_1.
   * - R14
     - A split gate column cannot hold two pads on track rows 0.34 um apart.
     - blocks steps 5 and 6
     - Fixed. A column may hold an n and a p gate of different nets as two
       stripes, each ending at its own pad, at least 0.54 um apart (poly.2
       end to end). Gates of different nets may also stand in neighbouring
       columns, one with only the n gate and one with only the p gate, at
       whatever offset the distances give.
     - tests/test_engine.py::test_split_column_of_a_clocked_inverter (pads
       0.93 and 1.615 um apart accepted, 1.27 and 1.615 um refused, and the
       clocked inverter's order with its split column). The transmission gate
       of tests/cases/engine/transmission_gate.cdl is drawn at its formula
       width of 3 sites with access points on every input, and it and
       tests/cases/engine/clocked_inverter.cdl pass signoff drc and lvs in
       signoff/engine.toml, which ``make test`` runs. ha_fa_axa3_1 has no
       split column, and passes signoff's drc.
   * - R15
     - The mirror exclusion in the joint model can drop the only layout with
       access points.
     - can lose the best layout
     - Fixed in another way. Positions are variables and the cell is a whole
       number of sites, so the track grid (x = 0.23 + 0.46i um) is symmetric
       about the cell's centre and a layout mirrored about it keeps every
       access point. Mirror images of orders are therefore dropped before any
       solve.
     - tests/test_engine.py::test_mirror_orders_are_dropped.
   * - R16
     - The placement bound does not prune what costs the time, so BXFA stays
       far over its 30 s budget.
     - blocks step 4
     - Superseded by R26. There is no placement bound: the floor of each
       order (the frame's longest path) ranks the orders, and each solve
       minimises the width with every limit set from the cell's budget.
     - The engine benchmark in doc/ci.rst, section 2. Misses are listed in
       signoff/pending (spec:budget:engine_ha_fa_ema_1).
   * - R17
     - Unequal widths shared by poly.7 and licon.5 alone put a step 0.02 um
       from the narrower gate's field poly, where poly.4 needs 0.075 um.
     - DRC failure or wasted width
     - Fixed. Where devices of two widths share a junction, the wider
       diffusion reaches 0.125 um past the cut toward the narrower gate, and
       poly.4 between that flank and the narrower gate's stripe holds the gate
       0.275 um from the junction.
     - tests/test_engine.py::test_r28_pad_beside_a_wider_neighbouring_diffusion
       uses the same flank, and signoff's drc on ha_fa_ema_1, whose output
       inverters share a junction with 0.42 um core devices.

A third review read the plan after the mirror adder found no routing and the
characteriser spent about 11 minutes a corner on the kit's fa_1. Table 3 lists its
findings. The severities quote each review, whose step numbers follow the order of
work of its own round. The engine's findings (R18, R20 to R23 and R25) were taken
up in step 5, and the fixed grid and search that they shaped gave way to the
columns placed by compaction of Table 4.

.. list-table:: Table 3. Findings on routing rows, candidate search and the characteriser's units
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R18
     - li1 and met1 only on six rows at 0.34 um, with every diffusion contact
       on an outer row and alternating pads closing the inner rows, leave no
       li1 track through a strip, so ha_fa_ema_1 has no routing at 16 to 24
       sites.
     - blocks step 5 and every later cell
     - Superseded by R26, which replaces the fixed rows and columns. The
       failing case is gone: ha_fa_ema_1 routes and passes drc and lvs.
     - ha_fa_ema_1 is in the cell list, and ``signoff run
       signoff/cells.toml`` in ``make test`` judges it in every check. Its
       width is R26's open case.
   * - R19
     - One ngspice process per cell and corner holds every copy in each
       transient. Each copy is carried through every other copy's time
       points, every ``reset`` parses the whole deck again, and the full
       model library takes 7 to 12 s to load. The kit's fa_1 took about 11
       minutes a corner, and a 28-device cell would hold the stage over its
       budget.
     - blocks listing step 5 within the CI hour
     - Fixed. One process per cell, corner, input pin and side state holds
       one copy of the cell and runs every point of the grid as its own
       transient in one parse, altering the input source and the load
       capacitors between them. It loads a model file trimmed to the devices
       of the netlist. Leakage runs in a deck of operating points, points at
       bends run as a second wave, and one queue holds every unit of the
       library and the kit reference cells, longest first, over ``nproc``
       workers. The deck runs at trtol 0.1 and reltol 2e-4, because at the
       reltol of 1e-3 that the plan gives one short delay of ha_inv_1 lay 1.2%
       off the reference (doc/cells.rst, section 5.1).
     - tests/test_charz.py: the trimmed model file against the full library
       (one delay and one slew of ha_inv_1 equal at each of the three
       corners), a netlist with a device that the trimmed file lacks refused
       by name, one delay and one slew of a unit deck against a plain deck at
       a 1 ps step limit (tests/cases/charz/inv_single.sp) within 1%, a load
       loop against separate decks, the unit count and the queue order. The
       characterisation stage time in doc/ci.rst (62 s of wall time and 6.8
       processor-minutes in the run of commit c72cc4b, against 886 s of wall
       time before).
   * - R20
     - A pad placed by licon.14 alone sits 0.04 um from the n edge track's
       li1, and edge tracks that follow a wide device's diffusion overlap two
       channel rows.
     - DRC errors or no layout
     - Superseded by R26 to R28. No edge track is in Table 4b, and every pad
       option keeps licon.14 (or licon.9 with psdm.5a) and poly.4 from its
       own diffusion, while its li1 keeps li.3 from every other shape by the
       distance families.
     - tests/test_engine.py, the R27 and R28 tests, and signoff drc on every
       cell.
   * - R21
     - A vertical li1 wire cannot pass between two padded gates, and at 16
       sites ha_fa_ema_1 has one break for two inverted nets that must cross
       the channel.
     - blocks step 5
     - Superseded by R26. li1 runs vertically in any column, a gate column
       included, and columns move apart where a net must pass, so no screen
       of crossings is needed and none is kept.
     - signoff drc and lvs on ha_fa_ema_1, whose coutb and sumb cross the
       channel.
   * - R22
     - mcon pads checked as grid points miss three met1 and ct.2 clashes, and
       a lone 0.29 by 0.23 um pad is under m1.6's area.
     - DRC errors
     - Fixed. Each mcon chooses a 0.29 by 0.23 um or a 0.23 by 0.29 um pad,
       and m1.2 and ct.2 are distances from the drawn pads (R30). Every met1
       node joins a wire, so no lone pad is drawn, and the writer checks
       m1.6 on every drawn piece.
     - tests/test_engine.py: the met1 and mcon distances of Table 4a and R30,
       and test_m1_6_and_m1_7.
   * - R23
     - Cores from assumptions do not prune: CP-SAT reduces a core only in a
       single-worker solve without an objective, an UNKNOWN trial gives none,
       and a core over absolute columns does not carry to another order.
     - blocks step 5
     - Superseded by R26. There are no trials, cores or cuts: each candidate
       is solved for its width, the best of them is re-solved in windows, and
       the engine's report gives each candidate's width, status and
       deterministic time.
     - The engine benchmark in doc/ci.rst, section 2.
   * - R24
     - The old budget table added up to 55 minutes on 8 cores, so a 2-core
       machine would need at least 74 minutes, and extraction had no budget.
     - breaks the CI hour on 2 cores
     - Fixed. Budgets are in processor-minutes (CI as a whole 110), and
       ``make test`` prints ``nproc`` and the wall, user and system time of
       every stage.
     - doc/ci.rst, section 1: processor and wall time per stage of the
       clean-clone CI run of each landing.
   * - R25
     - A device folded into two fingers was drawn with one finger, so LVS
       failed, and the engine wrote the layout without complaint.
     - wrong layouts, caught only by signoff
     - Fixed. Each finger is a device of its own and takes a gate column of
       its own, and the writer refuses a layout whose drawn gates differ in
       kind, width or count from the folded netlist or lie on one another.
     - tests/test_engine.py::test_folded_finger_missing_is_refused (the
       folded inverter's three gates counted, then one finger removed and
       refused). tests/cases/engine/folded_inverter.cdl (a 1.0 um pfet in two
       fingers) passes signoff drc and lvs in signoff/engine.toml, which
       ``make test`` runs.

A fourth review followed three engine steps that ended without a layout of the
mirror adder. The plan replaced the fixed column step by columns placed by
compaction (the architecture, sections 4.2 to 4.4). Table 4 lists the failing case
that started the round (R26) and the reviewer's findings on the new plan (R27 to
R31).

.. list-table:: Table 4. Findings on columns placed by compaction
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R26
     - On the fixed 0.21 um column step a pad comes within 0.04 um of both
       neighbouring contact columns, and no candidate of ha_fa_ema_1 routed
       at 16 or 18 sites.
     - blocks every cell past 12 devices
     - Built, failing case partly open. Columns are placed by compaction
       with distances by content (doc/cells.rst, section 2), on the rows of
       Table 4b, with pads of both shapes and jogs, poly bars, li1 verticals
       in any column and met1 on the rows with an mcon in any column.
       ha_fa_ema_1 routes and passes drc and lvs, but wider than the 16
       sites of the kit's fa_1 (doc/ci.rst, section 2).
     - tests/test_engine.py: each distance of Table 4a kept at its least
       value and refused 0.005 um closer in both column orders.
       ha_fa_ema_1 is in the cell list and passes every check of ``signoff
       run signoff/cells.toml`` in ``make test``, and the engine benchmark is
       in doc/ci.rst. The width stays in signoff/pending
       (spec:figure:ema_width, spec:review:r26_ema_width).
   * - R27
     - A supply cut set by licon.5c leaves its li1 0.07 to 0.15 um from an n
       edge track at 0.70 um, and a 0.33 um tall pad at 1.04 um starts
       0.09 um above that track.
     - li.3 errors or lost tracks
     - Fixed. A supply cut sits 0.04 um from the rail-side edge with li1
       0.33 um wide that ends at the cut, and its diffusion runs 0.145 um past
       it at a strip end (licon.5c along the row). The wide pad shape ends at
       its cut on the track's side.
     - tests/test_engine.py::test_r27_edge_track_beside_a_supply_contact and
       test_r27_edge_track_beside_a_pad_at_104: each kept at li.3 and refused
       0.005 um inside it, and the tall pad at 1.04 um refused.
   * - R28
     - A pad checked against its own column's diffusion only sits 0.096 um
       from a wider neighbouring diffusion at 1.04 um (licon.14 needs
       0.19 um).
     - Magic drc errors at the adder's inverters
     - Fixed. A pad's cut and poly keep their rule-family distances to every
       diffusion flank within reach, the neighbouring junctions' included.
     - tests/test_engine.py::test_r28_pad_beside_a_wider_neighbouring_diffusion
       (refused at 1.04 um, accepted at 1.16 um, 0.21 um from the junction
       of a 0.65 um nfet); signoff drc on ha_fa_ema_1.
   * - R29
     - A pad's 0.27 um poly stands 0.15 um from a gate line 0.36 um away, so
       a gate between two uncontacted junctions needs 0.84 um across them.
     - poly.2 errors, or a floor 0.12 um low per chain
     - Fixed. Pads jog 0.06 um either way, and pad poly to gate line is a
       distance family over four columns.
     - tests/test_engine.py::test_r29_pad_beside_a_gate_036_away (refused
       unless jogged 0.06 um, on either side) and
       test_r29_series_chain_middle_gate_needs_084 (the gate, junction,
       gate, junction, gate chain of tests/cases/engine/series_chain.cdl
       solved to 0.84 um). That case passes signoff drc and lvs in
       signoff/engine.toml.
   * - R30
     - The plan's met1 values were short: a wire beside a pad needs 0.325 or
       0.355 um, pads of two nets on one row 0.37 to 0.43 um, and mcons on
       rows 0.34 um apart clear by 0.128 to 0.139 um.
     - m1.2 errors where buses sit on neighbouring rows
     - Fixed. met1 distances come from the drawn pads, Euclidean at the
       corners, and the tall pad is refused on the rows beside the rails.
     - tests/test_engine.py::test_r30_pad_to_pad_on_one_row and
       test_r30_pad_to_wire_and_pad_on_neighbouring_rows (each kept at m1.2
       and refused 0.005 um inside it in both orders), and
       test_mcon_pads_on_neighbouring_rows (0.38 um).
   * - R31
     - The specification names AXA3 as the study's 8-transistor adder, but
       cdl/ha_fa_axa3_1.cdl has 14 devices with restored outputs.
     - a cell of the specification not built
     - Fixed. cdl/ha_fa_axa3_1.cdl holds the study's eight devices and is
       listed, and the 14-device circuit is cdl/ha_fa_axa3r_1.cdl, a cell of
       the second stage with its own benches. The vectors that no level can
       pass stand in signoff/pending with their measured levels.
     - The swing bench (swing_axa3) on the extraction of ha_fa_axa3_1 at
       tt_025C_1v80 and ss_100C_1v60 in signoff/cells.toml, and the logic
       check at the levels and vectors that python -m hazel_ring.levels
       derives from it (signoff/levels.toml, tests/test_levels.py), which
       passes with 110 and 111 unjudged and listed in signoff/pending
       (spec:vector:ha_fa_axa3_1/110, /111). The swap fault of AXA3 is
       caught by that check. The figures are in doc/cells.rst, section 9.
       ha_fa_axa3r_1 waits in signoff/pending (spec:cell:ha_fa_axa3r_1).

Later findings came from measuring the listed cells against their documents and
their Liberty. Table 5 lists them.

.. list-table:: Table 5. Findings on the listed cells
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R32
     - ha_fa_axa3_1's levels and its Liberty's optimism through pin A were
       stated without their load.
     - misleads a user
     - Fixed. doc/cells.rst, sections 9.3 and 9.5, name the load.
     - None; a change of documents.
   * - R33
     - ha_inv_1 and ha_fa_axa3_1 missed 5% or 2 ps between load points at
       slow inputs.
     - breaks a requirement
     - Fixed. Every bent load segment gets its midpoint.
     - signoff rows between_* (doc/cells.rst, section 5.4).
