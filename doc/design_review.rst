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
       that tests/test_rings.py checks against the truth table, and
       oscillates on its schematic with 11 and 7 full periods (section 9.5).
       Both runs on the extraction wait for the layouts (cells:spec:ring_ema,
       cells:spec:ring_axa3).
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
       sky130_fd_sc_hd__dfxtp_1, over all 56 ordered pairs. On the schematic
       every restored level lies within 5 uV of its rail at tt_025C_1v80 and
       ss_100C_1v60 (doc/cells.rst, section 9.4), so no restoring inverter
       of its own is needed for AXA3. The run on the extraction waits for the
       layout (cells:spec:restored_axa3_*), and EXA's bench comes with EXA.
   * - R3
     - Pass-transistor outputs rise to only 61% (tt) and 56% (ss) of VDD, and
       an ss fall stops at 51%. The 20% to 80% slew and the 50% delay are not
       crossed, and the characteriser stops on the failed measurement.
     - blocks sign-off
     - Swing is measured on the schematic first. How signoff measures an
       output with ``levels`` is tried on the first such cell, and an arc that
       signoff cannot serve stays open in a 'tool:' row with the project's
       measurement standing in (the architecture, section 8).
     - The swing bench of ha_fa_axa3_1 (benches/swing_axa3.sp) puts both
       outputs of its schematic at the rails at both corners (doc/cells.rst,
       section 9.3), because each output leg is a transmission gate (case
       S1), so its arcs can take the kit's thresholds. The case stays open for
       EXA, whose bench comes with the cell (spec:cell:ha_fa_exa_1).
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
     - With contact columns on a 0.23 um grid a one-column diffusion break
       leaves 0.21 um between diffusions, under the 0.27 um of difftap.3, so
       the split rows of BXFA have no feasible width.
     - blocks sign-off
     - Fixed as the review gives it. Columns are at the kit's 0.42 um
       contacted pitch (0.21 um step), a break is three columns, and the edge
       contacts are 0.42 um in (the architecture, section 4.2). The least-width
       formula is corrected as noted below the table.
     - tests/test_engine.py (the formula's width on a small netlist in
       tests/cases/, and a break one column short proved infeasible by the
       model), and signoff's drc on ha_fa_bxfa_1.
   * - R9
     - The width search started from a diffusion-count bound far below any
       feasible width and ended at the first infeasible or unfinished solve,
       so the flip-flop would spend its budget and get no layout.
     - blocks step 5
     - Fixed. The search starts at the greedy width and steps down one site
       while a solution is found. The status of each width (INFEASIBLE or
       UNKNOWN) is recorded, and the run fails with the widths tried only past
       the greedy width plus four sites (the architecture, section 4.4).
     - tests/test_engine.py (the kept width and the status of the next width
       down are reported, and a netlist past the width cap fails with its
       message).
   * - R10
     - Access points on the met1 track grid in cell coordinates fall on the
       platform's tracks only at a few site positions, so the objective
       maximised points that the router rarely sees.
     - breaks a requirement
     - Fixed. Access points are counted on the li1 track grid
       (x = 0.23 + 0.46i, y = 0.17 + 0.34j), with the rail rows excluded (the
       architecture, section 5).
     - The engine's count is covered by tests/test_engine.py, which checks one
       pin of ha_inv_1 against a hand calculation. The routed block (doc/block.rst)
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
     - The case holds, and for SUM too. On the study's eight devices
       (tests/cases/swing/ha_fa_axa3_1_study.cdl) the swing bench gave a SUM
       high at 111 of 0.576 V (tt) and 0.404 V (ss) under a SUM low of
       0.814 V and 0.759 V, and a COUT window of only 35 mV at tt. Fixed in
       cdl/ha_fa_axa3_1.cdl: a keeper restores x, an inverter gives xb, and
       each output leg is a transmission gate, 11 core devices and 14 in all
       (doc/cells.rst, section 9.1).
     - ``signoff sim signoff/cells.toml swing_axa3 --schematic`` on both
       schematics (2026-12-20), with the levels in doc/cells.rst, sections
       9.1 and 9.3. The rows swing_axa3_* hold the levels to within 10% of a
       rail at both corners, and run on the extraction once the cell is
       listed (cells:spec:swing_axa3_*).
   * - S2
     - The swing benches apply each vector once. In counting order the
       previous vector leaves COUT at the level the next vector should pass,
       so stored charge hides a bad level.
     - breaks a requirement (if it holds)
     - The case holds on the study's schematic. In a scratch run over the
       same 56 pairs its SUM high at 111 ranged from 0.58 V to 1.55 V with
       the vector before it. Both benches
       follow one walk of 57 vectors that takes each of the 56 ordered pairs
       once, hold each vector 10 ns (eight times the slowest settling seen),
       and keep the worst level per vector and output. A settle row
       (swing_axa3_settle, restored_axa3_settle) fails if a level still moves
       by 1% of VDD in the second half of its hold.
     - tests/test_swing.py: the walk holds every ordered pair of distinct
       vectors exactly once and no pair of equal ones, the worst level comes
       out the same in either order of two unequal levels, a missing,
       repeated or garbled level line fails by name, and the swing figures
       agree with DC operating points of every vector.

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
     - Fixed. Gate contacts sit at heights on the 0.005 um grid, taken for
       each device width from licon.14 (or the psd rule), poly.4 and li.3 to
       the diffusion contacts beside them, and reach a track node through an
       li1 stub. Pads of neighbouring gates are held apart by poly.2 on their
       real shapes, which at 0.42 um spacing needs 0.48 um between centres.
     - tests/test_engine.py: pads 0.34 and 0.475 um apart refused and 0.48
       and 0.56 um accepted with either pad the upper one, and the four-gate
       strip of tests/cases/engine/ solved at the formula's 6 sites and clean
       in Magic's DRC. signoff's drc on ha_fa_ema_1 waits for its layout
       (spec:cell:ha_fa_ema_1).
   * - R14
     - A split gate column cannot hold two pads on track rows 0.34 um apart.
     - blocks steps 5 and 6
     - Built for the split column. Where gate nets drive unequal counts of n
       and p devices, a column may hold an n and a p gate of different nets
       as two stripes cut in the channel, each with its own pad on its own
       column, below and above the channel. The pads keep poly.2 end to end
       (rules.split_pads_legal, 0.54 um between centres), which the column
       pair of 0.42 um nfet and 0.55 um pfet meets with pads at 1.06 and
       1.615 um. The offset by one column is not built
       (spec:review:r14_offset).
     - tests/test_engine.py: pads 0.53 um apart refused and 0.54 um accepted
       in either order, and the transmission gate of
       tests/cases/engine/transmission_gate.cdl placed in one split column
       at its formula width of 3 sites, which is infeasible without split
       columns. Routed at 3 sites without pin access points, that split
       column passed signoff drc and lvs in a development run of
       2026-12-20. With access points the engine draws the case at 5 sites
       with its gates offset, and signoff/engine.toml judges it in every CI
       run. The routed case at 3 sites is an expected failure of the same
       file and a listed miss (spec:review:r14_formula_width). signoff's drc
       on ha_fa_axa3_1 waits for its layout (spec:cell:ha_fa_axa3_1).
   * - R15
     - The mirror exclusion in the joint model can drop the only layout with
       access points.
     - can lose the best layout
     - Fixed as given. The mirror image is excluded in the placement bound
       only, whose column indices mirror onto themselves. The joint model
       never has it.
     - tests/test_engine.py: the joint model's best access on ha_inv_1 with
       and without the exclusion. The same comparison on ha_fa_bxfa_1 (a least
       of one point and five in all, both ways) was run once and is recorded
       in doc/ci.rst, section 2, because it takes minutes.
   * - R16
     - The placement bound does not prune what costs the time, so BXFA stays
       far over its 30 s budget.
     - blocks step 4
     - Partly fixed. A cut bound (the nets that must cross a
       column boundary against its 13 tracks) sits in the placement bound, the
       greedy placement keeps the pad rule (jogging a strip's first contact
       where two cannot alternate) and gives the first width and the solution
       hint, and every limit comes from the cell's budget, doubled while a
       width stays unknown. Routing windows per net and presolve without
       probing cut the joint model's time. BXFA now starts at the floor of its
       two strips (7 sites), where the bound proves 6 sites infeasible at once,
       but finding a routing there still takes twice its budget. EMA finds no
       layout (see spec:cell:ha_fa_ema_1).
     - tests/test_engine.py: two crossed chains with the placement fixed, 14
       crossings refused by the cut bound alone and 12 let through, and the
       two-buffer case whose width below is refused by the bound. The engine
       benchmark in doc/ci.rst: ha_fa_bxfa_1 in 64.6 s against 30 s. Listed
       in signoff/pending (spec:budget:engine_ha_fa_bxfa_1,
       spec:cell:ha_fa_ema_1, spec:budget:engine_ha_fa_ema_1).
   * - R17
     - Unequal widths shared by poly.7 and licon.5 alone put a step 0.02 um
       from the narrower gate's field poly, where poly.4 needs 0.075 um.
     - DRC failure or wasted width
     - Fixed. A narrower device may reach a wider device's contact two
       columns from its gate, with the column between left as plain
       diffusion. Beside the gate the placement model refuses it.
     - tests/test_engine.py: the rule refused one column away and accepted
       two columns away, and tests/cases/engine/unequal_pair.cdl infeasible at
       4 sites and placed at 5 sites only with the two-column reach.

A third review read the plan after the mirror adder found no routing and the
characteriser spent about 11 minutes a corner on the kit's fa_1. Table 3 lists its
findings. The severities quote each review, whose step numbers follow the order of
work of its own round. The engine's findings (R18, R20 to R23 and R25) were taken
up in step 5. The grid, the contacts and the search that it asks for are built, but
ha_fa_ema_1 still finds no routing, so R18's failing case stays open.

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
     - Built, failing case still open. The grid has li1 edge tracks at 0.72
       and 2.00 um and channel rows for li1 and met1 at 0.85, 1.19, 1.53 and
       1.87 um. Supply straps end at their cut (0.465 um in the n row, 2.255
       um in the p row) and signal contacts take their column's edge-track
       node. Series junctions are left uncontacted. Every spacing is taken
       from drawn shapes. ha_inv_1 and ha_fa_bxfa_1 are drawn on it, but
       ha_fa_ema_1 still finds no routing at 16 to 20 sites (doc/ci.rst,
       section 2).
     - tests/test_engine.py: an edge-track node of A over a supply strap
       accepted and over the signal contact of Y refused, with the
       inverter's placement fixed, and tests/cases/engine/series_stack.cdl
       drawn with no contact on its series node. That case passes signoff drc
       and lvs in signoff/engine.toml, which ``make test`` runs. Listed in
       signoff/pending (spec:cell:ha_fa_ema_1).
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
     - Fixed. Edge tracks stand at one height for every width, and a signal
       contact's cut sits 0.125 um on the rail side of its track, so its li1
       ends at the track's node at every width. A pad's height keeps li.3 from
       that li1 as well as licon.14 (or licon.9 with psdm.5a) and poly.4. The
       plan's li.3 bound of 1.24 um beside the inverter does not bind here,
       because the contacts' li1 no longer reaches 0.905 and 1.495 um.
     - tests/test_engine.py: 1.06 um for a 0.42 um nfet with 1.055 um
       refused, and 1.16 to 1.195 um in the 0.65/0.97 um inverter column with
       1.155 um and 1.20 um refused. signoff drc passes on ha_inv_1 and
       ha_fa_bxfa_1, whose pads sit at these heights.
   * - R21
     - A vertical li1 wire cannot pass between two padded gates, and at 16
       sites ha_fa_ema_1 has one break for two inverted nets that must cross
       the channel.
     - blocks step 5
     - Built. Every candidate is screened before any solve. Each net with
       contacts in both rows needs a crossing, two columns from any other.
       A crossing is an li1 column free in every row of other nets' pads and
       contacts, taken from their drawn shapes. It may also be an n-side and
       a p-side column joined on met1, because ha_fa_bxfa_1 crosses every
       such net on met1. A second check then asks that each net's terminals
       meet on nodes that no other net's fixed shapes close.
     - tests/test_engine.py: a candidate of ha_fa_bxfa_1 refused with "no
       crossing for" before any solve, and the freed pad slot of a bar in
       tests/cases/engine/folded_inverter.cdl counted as a crossing for Y and
       lost when a pad closes it. The engine report (build/layout/CELL.json)
       lists, for each width, the candidates screened, refused, excluded by
       cuts, tried and routed.
   * - R22
     - mcon pads checked as grid points miss three met1 and ct.2 clashes, and
       a lone 0.29 by 0.23 um pad is under m1.6's area.
     - DRC errors
     - Fixed. Each mcon chooses a 0.29 by 0.23 um or a 0.23 by 0.29 um pad,
       and ct.2, m1.2 against pads and nodes of other nets, and the joins of
       one net's pads are taken from the drawn pad. A met1 piece always holds
       two mcons, so no lone pad is drawn; rules.lone_pad gives the widened
       pad for one.
     - tests/test_engine.py: h pads of two nets 0.42 um apart on one row
       refused and on different rows accepted, v pads on one row accepted,
       pads one column apart on neighbouring rows and two mcons of one column
       on neighbouring rows refused, and a lone pad widened until it meets
       m1.6. signoff drc passes on ha_fa_bxfa_1, which uses both pad shapes.
   * - R23
     - Cores from assumptions do not prune: CP-SAT reduces a core only in a
       single-worker solve without an objective, an UNKNOWN trial gives none,
       and a core over absolute columns does not carry to another order.
     - blocks step 5
     - Built, with one departure. A trial solves a copy of the joint model
       with the candidate's placement fixed through the domains, no objective
       and one worker. The plan's core from assumptions ran out of its limit
       on every infeasible candidate of ha_fa_bxfa_1 tried (2.1 deterministic
       seconds each), because presolve cannot use assumptions. The core is
       therefore found by deletion: each gate column's devices are freed in
       turn and stay free where the copy with the rest fixed is still proved
       infeasible. The devices left are mapped to relative choices (devices
       paired in a column, devices that share a contact, pad rows), and any
       later candidate holding all of them is skipped. UNKNOWN trials are counted apart and cut nothing. A
       maze route of the candidate hints each trial, and candidates that the
       maze router cannot route are tried last. Where no candidate routes at
       a width, the joint model is solved once with its placement free, which
       is how ha_fa_bxfa_1 is routed now.
     - tests/test_engine.py: the cut of an infeasible candidate of
       ha_fa_bxfa_1 excludes a second order with the same choices. The engine
       benchmark in doc/ci.rst, section 2.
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
     - Fixed. The placement allowed two devices of one row on one gate
       column, so two 0.5 um fingers could be placed on one another and be
       drawn as one gate. Now a row holds at most one device per gate column,
       and the writer refuses a layout whose drawn gates differ in kind,
       width or count from the folded netlist or lie on one another.
     - tests/test_engine.py: the folded inverter's three gates counted, one
       finger removed and refused, and two gates stacked and refused.
       tests/cases/engine/folded_inverter.cdl (a 1.0 um pfet in two fingers)
       passes signoff drc and lvs in signoff/engine.toml, which ``make test``
       runs. The same case failed lvs (W = 0.5 um against 1.0 um) before the
       fix.
