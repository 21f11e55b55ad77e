====================
Caloxa design review
====================

1. Scope
========

This document carries one row for each finding of the Design review of the
architecture, R1 to R13, and for each of four cases raised by a second review
of the same plan, S1 to S4, and for each fault found in the changes that
the project made to the plan, C1 to C10. It also carries the findings of the
repair of the LEF step, L1 to L4, of the kit deck comparison, K0 to K4,
of the review of that repair, V1 to V9, of the sizing study with separate
gate lengths, G1 to G8, of the review of that study, H1 to H7, of the
buffers and the tie cell, J1 to J9, of the review of that work, M1 to
M5, of the repair of the central cells, N1 to N11, of the review of
that repair, P1 to P7, of the characteriser, Q1 to Q8, of the review of
the characteriser, W1 to W8, of block A, B1 to B9, and of the review of
block A, D1 to D7.
Each row gives the finding, the case in which the plan failed, the
severity, the fix, and the test or run that covers the fix. A row that no
test or run covers yet says so, and names the part of Caloxa Architecture
and the row of ``signoff/pending`` that will cover it.

1.1 State of the library
------------------------

The coverage column rests on the parts listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Part
     - State
   * - The central cells tap_1, inv_1, buf_2, clkbuf_4 and conb_1
     - Drawn on the row template and judged by
       ``signoff run signoff/central.toml``. The checks drc, abutment, lvs,
       pex, lef, original, logic, liberty, arcs, rebuilt, spec, faults,
       lock and routed pass. routed judges block A.
   * - ``signoff/caloxa.toml``
     - Lists the five central cells, as the central configuration does.
   * - Sizing sweep
     - ``make sizing`` sweeps inv_1 with its N and P lengths apart and the
       two buffers stage by stage, compares each chosen point with the
       drawn cell's extracted netlist and writes its report to
       ``sizing/reports/``. ``make sizing-caloxa__conb_1`` writes the record of
       conb_1, which sweeps the held tie beside its rival, the cross-coupled
       pair. Each cell is drawn at its chosen point.
   * - Power-up of conb_1
     - ``char/benches/conb_power.spice`` holds conb_1 to 1 ms from four
       starts, and its outputs under load 1 ms after a ramp, at both
       sign-off corners and at -40, 25 and 125 C, judged by ``signoff run``
       on the extracted netlist.
   * - Pin access
     - ``checks/pin_access.tcl`` holds every signal pin of a LEF to an mcon
       centred on a met1 track within its li1, and
       ``tests/pin_access.test`` runs it on every committed LEF.
   * - Magic steps
     - Every Magic step runs through ``layout/magic_step.tcl``, which exits
       1 on an uncaught error, and every view rule removes its target
       first.
   * - Enclosure study
     - ``make enclosure-study`` writes the Enclosure study of the ring
       procedure.
   * - Guard ring trial
     - ``make ring-trial`` writes the Guard ring trial on the row template.
   * - Thick-oxide rules
     - ``make rules`` runs the project's own deck for the rules that the
       sign-off decks leave out, on every cell and on the central abutment
       rows, and finds nothing. The fault that cuts the licon of tap_1 is
       caught by ``signoff``'s drc check (LU.2) and by this deck
       (licon.16). The fault that cuts the node between the stages of
       buf_2 is caught by ``signoff``'s lvs check.
   * - LEF step
     - Writes each abstract without ``-hide``. ``tests/lef_memcheck.test``
       runs it for every cell under valgrind's memcheck and finds no memory
       error in Magic.
   * - Kit deck comparison
     - ``make kit-deck-comparison`` writes the Kit deck comparison, which
       sets the kit's sky130A.lydrc beside the own deck on the planted rule
       cases.
   * - Characteriser, Verilog models and ``char/check_leakage.tcl``
     - ``make lib`` writes Liberty at ``tt_025C_3v30`` and ``ss_100C_3v00``
       for the five central cells, and ``make verilog`` the models, whose
       specify delays come from the typical tables. ``make check-leakage``
       holds every leakage entry to an operating point, and ``make test``
       runs it (Caloxa specification, section 8).
   * - Block A
     - ``make block`` places and routes the clock spine of the central
       cells on ``caloxa_site``, with tap_1 as its filler, writes its GDS
       through Magic and times it at ``ss_100C_3v00`` (Caloxa
       specification, section 9).
   * - ``make leakage``
     - Not built.
   * - The drive, physical and sequential cells and block B
     - Not built.

1.2 Severity
------------

A finding is high when a check or the flow would fail outright, or when a
limit would stand unjudged. It is medium when a figure, a test or a cost is
wrong and the flow still completes. R1 to R13 keep the grades of the Design
review of the architecture, and S1 to S4 are graded here by the same
measure.

2. Ordinary operation
=====================

The findings on the ordinary run of the flow are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 17 19 7 22 30

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - R1
     - Block A has no fill cell, so every gap between its cells breaks the
       thick-oxide nwell rules.
     - An inv_1 placed two sites from a tap leaves the two nwells 0.96 um
       apart against the 2.0 um of nwell.8, and leaves an nwell island with
       no tap (LU.3).
     - high
     - tap_1 is one site wide and is block A's filler. Every cell keeps
       0.23 um between its diffusion and its sides, and tap_1 insets its
       taps by 0.14 um, so tap_1 abuts any cell.
     - The abutment check of the central run places every pair of the
       central cells in every flip, and passes. Block A fills every empty
       site with tap_1 after routing, and the routed check of the central
       configuration passes drc in both decks and lvs on its GDS. ``make
       rules`` runs the own deck on that GDS and finds nothing (row B2).
   * - R2
     - Block B does not use every row cell, so the routed check fails.
     - Yosys maps the timer onto inv_1, the gates and dfrtp_1. Nothing needs
       inv_2, inv_4, buf_4 or conb_1, and routed reports that each of them
       has no instance.
     - high
     - Block B has a structural top level whose clock spine and drivers use
       every drive cell, kept from removal, beside the synthesised timer. A
       test compares the masters in the block database with the cell list
       of the configuration.
     - Partly covered. ``block/masters.tcl`` compares the masters of a
       block's database with a configuration's row cells, and ``make
       check-masters`` runs it on block A (row B8). Block B comes with the
       drive and physical group (Caloxa Architecture, section 8, and
       pending rows ``caloxa:routed`` and ``plan:block:block_b``).
   * - R3
     - The plan put an ff corner among the locked sign-off corners, though
       Liberty is written at tt and ss only.
     - The sign-off checks would look at ff for a Liberty file that the flow
       never writes, and a locked file cannot be mended later.
     - high
     - The locked limits files hold ``tt_025C_3v30`` and ``ss_100C_3v00``
       only. ``ff_125C_3v60`` is judged by ``make leakage``.
     - Covered. Both locked limits files hold those two corners and no
       other. ``signoff run`` checks the lock, and the lock check of the
       central run passes.
   * - R4
     - Leakage at tt measured the simulator's gmin rather than the
       transistors.
     - At the default gmin of 1e-12 S, each junction reverse-biased by 3.3 V
       passes 3.3 pA through gmin, several times the tt leakage of an
       inverter at L 0.8 um. The Design review of the architecture, R4,
       gives the figures of both gmin values.
     - medium
     - ``[spice] options = "gmin=1e-18"`` in both sign-off configurations,
       read from there by the project's decks, and a test that tt leakage
       moves by less than 1 percent when gmin falls tenfold.
     - The option is set once, in ``signoff/library.toml``, which both
       configurations include, and the sizing sweep, the characteriser and
       the leakage check read it from there. ``tests/check_leakage.test``
       runs the check's deck at tt on the extracted netlists at the sign-off
       gmin and at a tenth of it. The largest move was 0.06 percent, for
       inv_1 in state A, and ``signoff``'s arcs check gives both gmin values
       for every state.
   * - R5
     - The cell leakage limits did not add up to the block limit.
     - At the first limits, 17 dfrtp_1 at 2.0 nA and 31 xor2_1 at 1.0 nA
       came to 65 nA against 60 nA, and to about 82 nA with the gates and
       the clock root.
     - medium
     - The cell limits are derived from a written block budget that totals
       57.8 nA, and ``make leakage`` sums block B and fails unless the sum
       is under 60 nA.
     - Not covered yet. The budget is written in the Caloxa specification,
       section 6. ``make leakage`` is not built (Caloxa Architecture,
       section 10, and pending rows ``plan:tool:leakage_sweep`` and
       ``plan:block:block_b_leakage``).

3. Limits, errors and mode changes
==================================

The findings on limits, errors and the order of work are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 17 19 7 22 30

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - R6
     - The build order deadlocked.
     - The drive and physical group could not route before the sequential
       group existed, because block B needed the sequential cells, and the
       sequential group waited for the drive and physical group.
     - high
     - Each group joins a block when it is drawn. Block B starts as the
       clock spine with the drive and physical group and gains the timer
       with the sequential group.
     - Not covered yet. The build order is the one of Caloxa Architecture,
       section 2.3, and this release builds the central group first. No
       block exists yet, so no group has joined one.
   * - R7
     - The delay and transition limits were never judged after extraction.
     - Sizing on schematic netlists takes the lowest leakage that meets the
       delay limit, which can leave inv_1 a few percent under 0.60 ns. The
       wiring that extraction adds can then push it over.
     - high
     - The delay and transition limits are ``[[spec]]`` rows judged on the
       extracted netlists at ``ss_100C_3v00``, and sizing aims at 85 percent
       of each limit.
     - Partly covered. ``make sizing`` aims the inv_1 sweep at 0.51 ns,
       85 percent of the 0.60 ns limit, and writes
       ``sizing/reports/caloxa__inv_1.txt``. Its delay bench adds a wiring
       estimate (row G5). It chose Ln 0.93 um and Lp 0.6 um at 0.490 ns
       with the estimate, and the drawn cell's extracted netlist gives
       0.501 ns. ``tests/sizing.test`` holds the schematic to the report
       and the report's extracted delay to the limit. The bench
       ``char/benches/delay.spice`` gives the ``[[spec]]`` rows of inv_1,
       buf_2 and clkbuf_4 on the extracted netlists at ``ss_100C_3v00``.
       ``signoff run signoff/central.toml --only spec`` passed them at
       commit e9ffbc5, with inv_1 at 0.501 ns. The rows of the cells not
       drawn yet come with each cell (pending row
       ``plan:spec:delay_limits``).
   * - R8
     - The row template test read the wrong box and had no reference of its
       own.
     - The drawn box of every cell is taller than 4.07 um, because the rails
       and the nwell reach past the edges. An error of one unit in
       ``layout/template.tcl`` would move every view together and still
       pass a test that reads the template.
     - medium
     - The test reads ``FIXED_BBOX`` and the LEF ``SIZE`` and compares them
       with 0.48 um and 4.07 um written in the test. A patch that moves the
       template's site width by one unit must make it fail.
     - Covered by ``tests/template.test``. It holds the site LEF, every cell
       LEF ``SIZE``, every ``.mag`` ``FIXED_BBOX`` and the track file to
       0.48 um and 4.07 um written in the test. It fails on patched copies
       whose site width is off by 0.001 um in either direction.
   * - R9
     - The enclosure study had no step for a reference value that fails.
     - A reference value drawn to a low-voltage rule fails on thick oxide,
       as an nwell overlap of 0.18 um does against 0.33 um, and the study
       tried only one step below the reference.
     - medium
     - The study steps upward from a failing reference to the smallest clean
       value, and records the reference value, the smallest clean value and
       the value used.
     - Covered by ``make enclosure-study``. It draws each value, steps
       upward from a failing reference, and writes the three values of
       every rule into the Enclosure study of the ring procedure, section 3.

4. Budgets
==========

The findings on run time, check caps and cell size are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 17 19 7 22 30

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - R10
     - One leakage deck for each Liberty entry broke the CI time budget.
     - About 39 entries in each of two Liberty files gave 78 ngspice
       processes, each loading the model library, which came to 7.8 minutes
       on two cores at best before the fault rerun.
     - high
     - One deck for each Liberty file holds every cell and state and runs a
       single operating point, two processes a run.
     - Covered. ``char/check_leakage.tcl`` writes one deck for each Liberty
       file and runs one operating point. ``make check-leakage`` judged the
       16 entries of both files in 7.2 s of wall time at commit 53e85b2.
   * - R11
     - Abutment of the whole library exceeds the cap of an ordinary run.
     - 16 row cells in every pair and flip give 1,024 junctions, against
       the 500 that an ordinary run judges.
     - medium
     - The central run judges all its junctions. An ordinary whole run
       judges what the cap allows and says so in a note, and
       ``signoff run --release`` judges all of them before a release.
     - Partly covered. The central run judges every junction of its cells.
       The cap of 500 applies to the whole-library run once more cells
       exist, and ``signoff run --release`` judges every junction before a
       release.
   * - R12
     - The clkbuf_8 guard ring does not fit a single finger.
     - A ring takes 1.0 to 2.0 um of the cell height. One finger then
       reaches about 1.2 ns into 100 fF against 1.0 ns, and the limit needs
       9 or more fingers.
     - medium
     - clkbuf_8 has a width limit of 32 sites, the sweep covers the finger
       count, and the ring style and the nwell edge are chosen together.
     - Not covered yet. clkbuf_8 is not drawn (pending row
       ``plan:cell:caloxa__clkbuf_8``). The nwell edge is now fixed by the
       row template, and the guard ring trial of S3 shows that a ring round
       the whole cell fits it.
   * - R13
     - The sizing sweep grew exponentially with the number of transistors.
     - A sweep of every transistor's width over 60 values gives 1.3e7 points
       for buf_2 and 60 to the power 24 for dfrtp_1.
     - medium
     - One length a cell, one width scale a stage at a fixed P to N ratio,
       and the finger count, with sequential cells swept stage by stage. The
       sweep runs outside CI, through ``make sizing``, and its reports are
       committed. CI holds each schematic to its report.
     - Covered for inv_1. The sweep now takes Ln and Lp apart and a range
       of P to N ratios instead of one length and one ratio (rows C8 and
       G1). Its grid of 1944 points keeps 575 within the width budget and
       the P band, run in groups of 100 points a deck, 12 decks in all.
       The stage-by-stage sweep of sequential cells comes with dfrtp_1 and
       is not covered yet (pending row ``plan:cell:caloxa__dfrtp_1``).

5. Second review
================

The cases of the second review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 17 19 7 22 30

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - S1
     - The plan measured flip-flop leakage by input state alone.
     - By its inputs dfrtp_1 has 8 states, but with its stored bit it has
       12. An operating point settles on whichever stored bit ngspice finds,
       so the worst state can go unmeasured.
     - medium
     - Leakage states are listed by inputs and stored bit. Each bit is set
       by a clocked or reset sequence and confirmed before the operating
       point, and the cell's figure is the worst over all states.
     - Not covered yet. dfrtp_1 and the characteriser are not built. The
       rule is written in the Caloxa specification, section 7.1 (pending row
       ``plan:case:flop_held_states``).
   * - S2
     - Hold is never checked at a fast corner.
     - In an illustrative case, a path that holds by 0.6 ns at ss fails by
       0.05 ns at ff, where CLK to Q is 0.4 ns against 0.35 ns of clock
       skew.
     - high
     - A Liberty file at ``ff_n40C_3v60``, ff at 3.60 V and the lowest
       rated temperature of -40 C, outside the locked sign-off corners.
       Block B hold is checked and repaired on it.
     - Not covered yet. No Liberty file and no block B exist. The rule is
       written in the Caloxa specification, section 7.2 (pending row
       ``plan:case:hold_at_fast_corner``).
   * - S3
     - The clkbuf_8 guard ring conflicts with the frozen row template.
     - The vertical sides of a P tap ring cross the full-width NSDM and
       HVNTM stripes. The sizing sweep that was to choose the nwell edge runs
       on schematic netlists and cannot choose it.
     - high
     - A trial guard ring is drawn between neighbours on the row template
       before more cells freeze it, and the template defines the stripe
       breaks at ring sides.
     - Open. ``make ring-trial`` drew six variants in three rows beside
       tap_1, inv_1 and themselves (the Guard ring trial on the row
       template). A P side across the N band breaks hvntm.6a or hvntm.1
       against the full-width HVNTM stripe (C1). A P band along VGND with an
       N ring round the P devices is clean, and the Caloxa specification,
       section 7.3, takes it as the rule. Whether that guard serves
       clkbuf_8 is open (pending row ``plan:case:guard_ring_template``).
   * - S4
     - The plan counted leakage from VPWR alone.
     - The current of a reverse-biased PMOS drain flows from the nwell pin
       VPB and never passes VPWR, though the battery supplies it through the
       taps.
     - medium
     - Leakage is the total static current from VPWR and VPB, in the worst
       input state.
     - Partly covered. The definition is in the Caloxa specification,
       section 5.1. The inv_1 sizing sweep measures the sum, and its report
       gives both parts. The tap_1 ``[[spec]]`` row ties the wells to the
       rails and so reads both, at ``tt_025C_3v30`` and ``ss_100C_3v00``
       only, and adds the nwell junction under one site, which Magic does
       not extract (pending row ``plan:case:well_junction`` for the other
       benches). The characteriser and the Liberty leakage check count
       VPWR and VPB together. ``make leakage`` does not exist yet (pending
       row ``plan:case:leakage_with_vpb``).

6. Review of the changes
========================

The project changed the plan while building the central cells: the row
template as drawn, leakage counted from VPWR and VPB with the well junction,
a hold corner at ff and -40 C, the guard ring style, the sizing sweep's fixed
P to N ratio and the tap_1 bench. One reviewer who had no part in those
changes read them and ran short checks of its own, Magic, KLayout and ngspice
runs on copies, and found the faults below. C3, C4, C6, C9 and C10 rest on
reasoning and the rule tables, and the others on those runs.

.. list-table::
   :header-rows: 1
   :widths: 5 17 19 7 22 30

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - C1
     - The first clean variant of the ring trial laid HVNTM over P tap.
     - The variant with P sides across the N band and the HVNTM hint over
       them put 0.17 by 0.845 um of HVNTM on each P side, against the
       0.185 um of hvntm.6a. Breaking the hint instead left a lone tap_1
       beside the ring with HVNTM 0.48 um wide, against hvntm.1.
     - high
     - No P side across the N band. The guard is the P band along VGND with
       an N ring round the P devices, and an own check covers hvntm.6a.
     - Covered by ``make ring-trial``, whose variant ``n_ring`` is clean and
       whose variant with P sides is reported. Whether that guard serves
       clkbuf_8 is open (pending row ``plan:case:guard_ring_template``).
   * - C2
     - The N tap of tap_1 lay 0.125 um from the P band's PSDM stripe.
     - Rules nsd.7 and psd.7 ask 0.13 um between an implant and a tap or
       diffusion of the other type. Neither of the kit's decks checks them.
     - high
     - The NSDM stripe along VPWR starts at 3.735 um, 0.13 um below the N
       tap and 0.14 um above the P band.
     - Fixed in ``layout/template.tcl``. The own check of the Caloxa
       specification, section 4.7, judges the cells and the abutment rows.
   * - C3
     - The N band ended 0.34 um below the nwell, the thin-oxide value.
     - hvdifftap.18 and .24 ask 0.43 um between N+ diffusion and thick-oxide
       nwell. Any N finger wider than 0.66 um, such as a decap at full band
       height, would have broken it, and Magic checks only 0.34 um.
     - high
     - The N band ends at 1.235 um and the HVNTM stripe at 1.42 um.
     - Fixed in ``layout/template.tcl``. The own check of section 4.7
       judges it.
   * - C4
     - Liberty leakage that carries the well junction fails the arcs check.
     - For inv_1 at A=1 at ss_100C_3v00, 0.108 pA from the transistors and
       0.252 pA from four sites of junction differ by a factor of 3.3 from
       ``signoff``'s run of the extracted netlist, against 1.35.
     - high
     - Liberty carries the junction only where ``signoff``'s run does, as a
       cell fixture, and otherwise ``make leakage`` adds it.
     - Not covered yet. The rule is in the Caloxa specification, section
       5.1, and comes with the characteriser (pending row
       ``plan:case:well_junction``).
   * - C5
     - The tap_1 leakage row could not fail at its own limit.
     - At tt and ss the row read 6.6e-9 nA and 6.3e-5 nA against 0.05 nA,
       while the limit is set at ff_125C_3v60.
     - high
     - The row is judged at 125 C and 3.60 V on both sign-off corners.
     - Covered by the central run. The row reads 7.9e-4 nA at both corners.
   * - C6
     - Nothing judges the Liberty file and the hold check at the fast corner.
     - The liberty and arcs checks run only at a configuration's corners,
       and a configuration of kind cells runs no slack check.
     - high
     - The whole-library configuration includes the corner from a project
       file, and a project test fails on negative hold slack.
     - Not covered yet. The rule is in the Caloxa specification, section
       7.2 (pending row ``plan:case:hold_at_fast_corner``).
   * - C7
     - A rating to 125 C was stated, while delay is limited at 100 C.
     - inv_1's fanout-of-four delay at ss and 3.00 V rises from 0.462 ns at
       100 C to 0.472 ns at 125 C, and no limit judges it there.
     - medium
     - Each limit names its own corner, and no delay limit is set at 125 C.
     - Fixed in the Caloxa specification, section 7.2.
   * - C8
     - One length a cell and a fixed P to N ratio miss a better inverter.
     - The worst state of inv_1 is A=0, set by the NMOS alone. Ln 0.9 um and
       Lp 0.6 um with 0.42 and 0.90 um reach 0.392 ns and 69.9 pA within
       4 sites, against 0.462 ns and 98.9 pA for the chosen point.
     - medium
     - Sweep the N and P lengths apart and widen the P range, with a gate
       that steps its length in the gap between the bands.
     - Covered by rows G1, G2 and H4. ``make sizing`` on commit fcf955b
       chose Ln 0.93 um and Lp 0.6 um with 0.42 and 0.63 um, at 0.490 ns
       and 64.0 pA on the schematic with the wiring estimate and 0.501 ns
       and 64.0 pA on the extracted netlist. The pending row is removed.
   * - C9
     - The CI budget has no room for a third Liberty corner.
     - Two corners cost 32 processes and about 10 minutes; three take the
       estimate from 51 to about 56 of 60 minutes before the corner is
       judged.
     - medium
     - Budget the corner now and replace the estimate with measured figures
       when the characteriser runs.
     - Partly covered. The two corners take 10 processes for the five
       central cells, and their times are given in the Caloxa specification,
       section 8.5, and row Q8. The corner ``ff_n40C_3v60`` is not
       characterised yet (pending row ``plan:tool:characteriser``).
   * - C10
     - The block budget has no room for hold-repair buffers.
     - Four buf_2 added for hold at their 0.60 nA limit take the 57.8 nA
       budget to 60.2 nA.
     - medium
     - A hold-repair allotment of three buf_2, 1.8 nA, which brings the
       budget to 59.6 nA, with the added instances listed.
     - Written into the Caloxa specification, section 6. Judged by
       ``make leakage``, which is not built yet (pending row
       ``plan:block:block_b_leakage``).

7. Repair of the LEF step
=========================

Four findings on the landed central cells are listed below with their
repairs. The second finding, the wording of the pending row on the
thick-oxide rules, and the comparison of the kit's other deck with the own
deck that it led to, are the rows of section 8.

.. list-table::
   :header-rows: 1
   :widths: 5 17 19 7 22 30

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - L1
     - Magic crashed at random in the LEF step.
     - ``lef write -hide`` ended in a segmentation fault right after
       ``Scale value is 0.005000`` in some runs of both cells and not in
       others. Under valgrind the step of each cell gave six memory errors
       in Magic, the first an uninitialised read in ``GeoClip``
       (geometry.c:819) called from ``lefWriteMacro`` (lefWrite.c:1892).
       The same step without ``-hide`` gave none.
     - high
     - The abstract is written without ``-hide`` (Caloxa specification,
       section 4.8). Each pin holds every shape of its net, and the
       committed LEFs are rebuilt.
     - ``tests/lef_memcheck.test`` runs the LEF step of every committed cell
       under memcheck and finds no error in Magic. Its planted patch
       ``tests/faults/lef_hide.patch`` puts ``-hide`` back and is caught on
       tap_1. ``signoff run signoff/central.toml`` passes lef and rebuilt on
       the new LEFs. One hundred runs in a row of ``make`` on the LEF of
       each cell, while tap_1 still had four ports, and fifty more on
       commit d578222 all passed, with every LEF equal to the committed
       one.
   * - L2
     - Without ``-hide`` the abstract of tap_1 has no VPB or VNB pin.
     - Magic writes a port whose net an earlier port holds inside that
       earlier pin. The wells of tap_1 are tied to its rails, so VPWR
       carries the nwell and VGND the pwell, and the four ports of the
       CDL and the ``.mag`` met two LEF pins.
     - high
     - tap_1 has the two ports VPWR and VGND in its schematic, symbol, CDL,
       ``.mag``, LEF and bench, as the kit's
       ``sky130_fd_sc_hd__tapvpwrvgnd_1`` has (Caloxa specification,
       section 3.2). The first repair kept four ports, and V2 found it
       wrong.
     - ``signoff run signoff/central.toml`` passes lvs, lef, rebuilt, spec
       and faults with tap_1 of two ports. Block A places 22 tap_1 as row
       ends and taps and 161 as filler, and passes routed.
   * - L3
     - The sizing sweep kept its own copies of the corners.
     - ``sizing/sizing.tcl`` repeated the process, VDD and temperature of
       ss_100C_3v00 from the locked limits, and ff_125C_3v60 stood nowhere
       else as data.
     - medium
     - The sweep reads the delay corner from the locked limits of the whole
       library and the leakage corner from ``char/corners.toml``, and keeps
       only their names (Caloxa specification, section 2.1).
     - ``tests/sizing.test`` points the sweep at edited copies of each file
       and sees its decks and report head follow (``sizing-corner-3`` and
       ``-4``). A missing file, a missing or twice-named corner and a
       garbled value each stop it. ``make sizing`` wrote a report equal to
       the committed one.
   * - L4
     - CI had never run on two cores.
     - The specification budgets 60 minutes of CI on a two-core machine,
       and every figure so far came from eight cores.
     - medium
     - ``taskset -c 0,1 .ci/run`` on a clean clone of main, with the time
       given in the README's results.
     - Measured once on this machine, as the README gives it.

8. Kit deck beside the own deck
===============================

The rows below come from the rewording of the pending row on the
thick-oxide rules and from ``make kit-deck-comparison``, which ran the kit's
sky130A.lydrc with its front-end rules switched on beside the own deck on the
34 planted rule cases and found no fault in the own deck.

.. list-table::
   :header-rows: 1
   :widths: 5 17 19 7 22 30

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - K0
     - The pending row ``plan:drc:thick_oxide_rules`` named no deck and read
       as if Magic had no licon.16.
     - Magic's full rules hold licon.16, but the tap layer it grows from
       includes the bare tap types, so every tap counts as contacted. A bare
       MV P tap and a bare P tap checked in drc(full) gave no licon.16
       marker. Magic spaces MV N diffusion and MV P tap from nwell at the
       thin-oxide 0.34 and 0.13 um. Its 0.76 um rule spaces MV diffusion
       inside a well from a P tap, not a tap from the well edge. The drc log
       of ``signoff`` names sky130A_mr.drc, which has none of the eight
       rules.
     - medium
     - The row names sky130A_mr.drc, states Magic's well spacings and its
       licon.16 that never fires, and points to the Kit deck comparison,
       section 4.
     - Read against Magic's tech file, both kit decks and the log of
       ``signoff run signoff/central.toml --only drc``. The Magic cases
       are kept in ``tests/magic_rules.test`` (row V7).
   * - K1
     - The kit's hvntm.5 and hvntm.6a judge no thick oxide.
     - The kit deck stays silent on rules_hvntm5_past, rules_hvntm5_overlap
       and rules_unequal for hvntm.5, and on rules_hvntm6a_past,
       rules_hvntm6a_overlap, rules_hvntm6b_overlap and
       rules_hvntm6b_side_past for hvntm.6a, where the own deck fires. It
       takes P diffusion as diffusion in nwell outside HVI and P tap as tap
       outside nwell and HVI, and its separation checks do not flag overlap.
     - high
     - None in the own deck, which fires on each case as its tests expect.
       The kit deck cannot stand in for these rules, as the pending row
       says.
     - ``make kit-deck-comparison`` records the reason and fails on any
       disagreement without one, or on a reason whose decks agree.
       ``tests/kit_deck_comparison.test`` covers its parts.
   * - K2
     - The kit's n/psdm.7 spaces active from active, not implant from
       active.
     - The kit deck stays silent on rules_nsd7_diff_past,
       rules_nsd7_tap_past, rules_psd7_diff_past and rules_psd7_tap_past,
       where an implant ends over field 0.125 um from active of the other
       type and the own deck fires nsd.7 or psd.7.
     - high
     - None in the own deck. The kit deck cannot stand in for nsd.7 and
       psd.7.
     - As for K1.
   * - K3
     - The kit's licon.16 counts any licon that touches the tap.
     - On rules_licon16_past, a licon 0.005 um past the tap edge, the kit
       deck reports licon.4 and no licon.16, and licon.4 fires only because
       the case draws no li. A copy of the case with li over the licon, run
       once, gave no kit marker at all. Both decks report the bare taps.
     - medium
     - None in the own deck, which asks for a licon wholly inside the tap.
     - As for K1.
   * - K4
     - The planted cases are not whole layouts.
     - The kit deck reports nwell.1 on the nwell boxes 0.7 um high, n/psdm.8
       on P diffusion drawn without nwell, hvdifftap.16 on the 0.5 um
       butting edge of the hvntm.6b cases and hvntm.1 on a 0.5 um HVNTM box.
     - medium
     - Kept, because each case isolates its own rule, and no own rule
       depends on nwell width, nwell round P diffusion, butting length or
       HVNTM width.
     - ``make kit-deck-comparison`` lists the kit rules outside the
       comparison on every run (Kit deck comparison, section 5).

9. Review of the repair
=======================

One reviewer who had no part in sections 7 and 8 read the changes behind
them and ran short checks of its own on copies, and found the faults below.
V2, V3, V4, V6 and V9 rest on those runs, V5 and V7 on reading, and V8 on
reasoning.

.. list-table::
   :header-rows: 1
   :widths: 5 17 19 7 22 30

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - V1
     - Row L4 cited a two-core CI time that the README did not give.
     - The README had no results section, while the reviewer's own
       ``taskset -c 0,1 .ci/run`` took 253 s with 300 tests passed.
     - high
     - The README's results give the measured run.
     - README, section 4.
   * - V2
     - A tap of four ports with a LEF of two drops its well ties in a block.
     - OpenROAD on a netlist that tied VPB and VNB of tap_1 gave STA-0201,
       and ``write_cdl`` wrote the two well ports of tap_1 unconnected
       (ODB-0286), while the layout ties them.
     - high
     - tap_1 has two ports in every view (row L2).
     - As for L2. The reviewer's OpenROAD case is not kept as a test.
   * - V3
     - A link in the path to Magic hid its errors from the memcheck judge.
     - valgrind names the program as started and each object with its
       links resolved. With the program started through a linked folder,
       the six errors of the ``-hide`` path were all judged outside Magic.
     - medium
     - Both paths are normalised before they are compared.
     - ``lef-memcheck-linked-program`` and ``lef-memcheck-linked-object``
       in ``tests/lef_memcheck.test``.
   * - V4
     - The corner reader took values that contradict the corner's name.
     - ``vdd = 360``, ``temp = 9999`` and a corner named ``tt_025C_3v30``
       holding ff, 3.6 V and 125 C were all read without complaint.
     - medium
     - A corner's name must spell its process, temperature and VDD, and
       the fields must equal them.
     - ``sizing-corner-20`` to ``-23`` in ``tests/sizing.test``, with a VDD
       0.01 V past its name. No range is set beyond what the name spells.
   * - V5
     - The leakage corner stood in the specification and in
       ``char/corners.toml`` with nothing to compare them.
     - An edit to either would have left the other stale.
     - medium
     - A test reads the corner table of the Caloxa specification, section
       2.1, and compares each corner with the file that holds it.
     - ``sizing-corner-spec`` in ``tests/sizing.test``.
   * - V6
     - The kit deck comparison ran outside CI.
     - A change to the own deck, its cases or the kit could leave the
       reasons and the Kit deck comparison stale, while its unit tests
       never start KLayout.
     - medium
     - ``make rules`` writes the comparison again and fails when it
       differs from the committed one.
     - ``make test``, through ``make rules``.
   * - V7
     - The Magic part of the pending row rested on a run not kept.
     - Row K0 said the bare-tap run in Magic was made once on a scratch
       cell.
     - medium
     - Keep the cases as a test.
     - ``tests/magic_rules.test`` draws a bare MV P tap, MV N diffusion
       0.40 and 0.30 um from nwell, and MV P tap 0.20 and 0.10 um from
       nwell, and holds Magic's full rules to no licon.16 and to markers
       on the nearer case of each pair only.
   * - V8
     - The planted ``-hide`` case named Magic's source lines.
     - Any rebuild of Magic would move geometry.c:819 and fail the test
       with nothing wrong in the project.
     - medium
     - The case matches the functions ``GeoClip`` and ``lefWriteMacro``,
       and the patch names Magic 8.3.629. The uninitialised read comes
       from the well ports, so with tap_1 of two ports the case is judged
       on inv_1.
     - ``lef-memcheck-hide`` in ``tests/lef_memcheck.test``.
   * - V9
     - The memcheck test started every cell at once.
     - One run under memcheck took 15.6 s of processor and 223 MB, so the
       full library of 16 row cells would start 16 at once on two cores.
     - medium
     - Four runs at a time.
     - The two-core CI run of README, section 4.

10. Separate gate lengths
=========================

The sizing study of row C8 found the faults below. G1, G2, G4, G5 and G7
rest on runs of ``make sizing`` and of the tests named, G3 on the tests named
and one run not kept, G6 on the committed report, and G8 on a probe kept as a
test.

.. list-table::
   :header-rows: 1
   :widths: 5 17 19 7 22 30

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - G1
     - The sweep took one length a cell and one P to N ratio.
     - As row C8.
     - medium
     - Ln and Lp each take 0.5 to 1.0 um, the P finger is the N finger
       times 1.00 to 3.00 in steps of 0.25, and the longer length sets the
       width. The inverter's gate steps its width in the gap between the
       bands (row G3).
     - ``sizing-candidates-1`` to ``-6`` in ``tests/sizing.test``. The
       committed report lists Ln and Lp for every point. The chosen ratio,
       1.50, lies inside the range. Ln 0.93 um is the longest that fits
       4 sites (row H4).
   * - G2
     - The sweep's netlists carried the kit symbol's diffusion, not the
       drawn one.
     - Its own netlist gave ad and as of 0.29 W and nrd and nrs of 0.29/W.
       The layout draws 0.265 um from the gate to the diffusion end, and
       Magic's netlist carries no nrd, so the models' 0.14/W applies. At
       the old point, L 0.8 um, 0.42 and 1.26 um, the delay moved from
       0.462 to 0.455 ns and the leakage from 98.9 to 98.7 pA.
     - high
     - The schematic states the drawn diffusion as expressions of W and nf,
       and nrd and nrs of 0.14/W. The sweep writes a copy of the schematic
       for each point with its W, L and nf, and xschem netlists every copy.
       The sweep writes no device line of its own.
     - ``sizing-geometry-1`` to ``-4``, ``sizing-resize-1`` to ``-4`` and
       ``sizing-netlist-1`` to ``-10``. Magic's extraction of the drawn
       inv_1 gives the schematic's ad, as, pd and ps.
   * - G3
     - The inverter could not be drawn with two lengths.
     - ``inverter::draw`` refused them, and ``dev::gate`` drew one width
       through both bands.
     - high
     - The N part of the gate ends and the P part starts at 1.635 um, the
       centre of the gate contact row, with both parts starting at the same
       x. The contact is centred on the narrower part. The drain columns
       reach into the pad band, where one li1 bar joins them.
     - ``tests/stepped_gate.test`` draws four variants, Ln above and below
       Lp with one and two fingers, and judges each with Magic's full rules
       between two tap_1, the own deck, the kit deck and an extraction
       against its CDL. A run of all 144 variants of Ln and Lp from 0.5 to
       1.0 um, one and two fingers and P fingers of 0.90 and 1.60 um found
       no marker in any deck and a correct extraction in each. That run is
       not kept. Equal lengths draw a ``.mag`` equal to the one before.
   * - G4
     - Ties in leakage were decided by noise.
     - Every point with Ln 0.9 um and Wn 0.42 um draws the same current at
       A=0, and the choice and the Pareto front picked among them by
       differences below 0.001 pA.
     - medium
     - Leakage is compared at the 0.001 pA of the report, and equal
       leakage goes to the lower delay.
     - ``sizing-choose-9``, ``-10`` and ``sizing-pareto-2``, each in both
       orders.
   * - G5
     - Extraction adds more delay than the 85 percent target leaves.
     - At the chosen point the extracted delay is 32 percent above the
       schematic's, 0.435 against 0.329 ns. At the old point it was
       16 percent above, 0.527 against 0.455 ns, in one run of the sweep
       held to that point against the old cell's extraction, not kept. The
       gate wiring adds about 0.8 fF to each input whatever the
       device size, so a small cell chosen at 0.51 ns would extract near
       0.67 ns, over its 0.60 ns limit.
     - high
     - The delay bench adds 0.80 fF on each load input and 0.30 fF on the
       driver's output for each finger, the wiring of the drawn inv_1, and
       the sweep still aims at 85 percent. The report gives the extracted
       figures beside the schematic's, and the sweep fails when the
       extracted delay passes the limit.
     - At the chosen point extraction now adds 2.2 percent to the delay
       with the estimate in place. ``sizing-deck-8`` and ``-9`` hold the
       bench's capacitors, ``sizing-wiring-1`` to ``-4`` the measured
       wiring and the estimate within 10 percent of it, and
       ``sizing-report-15`` to ``-17`` the committed extracted delay to the
       limit. ``sizing-hand-5`` and ``-6`` run hand-written decks on the
       extracted netlist and agree with the report within 2 percent. The
       estimate rests on one cell, and the two-finger wiring is 1.44 fF
       against the 1.60 fF it assumes (row H3).
   * - G6
     - The worst-state rule takes no account of the other state.
     - With Lp 0.5 um inv_1 draws 50.5 pA at A=1 against 2.8 pA before.
       The mean of both states rises from 50.7 to 60.1 pA while the worst
       state falls from 98.7 to 69.7 pA.
     - medium
     - Equal worst-state leakage goes to the lower mean leakage of both
       states before the lower delay. The report gives the mean for every
       point. The worst state, which the Caloxa specification, section 6,
       sums, is untouched.
     - ``sizing-choose-11`` and ``-12`` in both orders. The chosen inv_1
       draws 12.3 pA at A=1 and a mean of 38.1 pA.
   * - G7
     - xschem opened a listening port on every netlist run.
     - The kit's xschemrc sets ``bespice_listen_port`` to 2022, so each
       netlist run listened on it, and two runs at once asked for the same
       port.
     - medium
     - The sweep and the CDL rule set the port to 0 after the settings
       file.
     - ``sizing-netlist-1`` fails if the netlist log reports a listening
       port.
   * - G8
     - Magic drops a device from an extraction that follows a GDS write.
     - Loading inv_1, writing GDS and extracting in one Magic session gives
       the PMOS alone.
     - medium
     - The project's drivers extract before they write GDS.
       ``signoff`` extracts in a session of its own.
     - ``tests/magic_extract.test`` holds Magic to the dropped NMOS, so a
       Magic that keeps it fails the case.

11. Review of the sizing study
==============================

One reviewer who had no part in section 10 read the work at commit a256b8c,
ran the sweep again, and drew and extracted five other inv_1 points and
seven other stepped gates in copies. It found the faults below. H1 to H5
rest on those runs and H6 and H7 on reading. The fixes of H2 to H7 came
after the review and were not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 5 17 19 7 22 30

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - H1
     - A device of two fingers leaks more when drawn than its schematic
       says.
     - The kit's model shifts the threshold of a device by its total W,
       while Magic extracts one device a finger. At Ln 0.9 um and Lp 0.5 um
       with 0.84 and 1.26 um on two fingers, the schematic gave 120.4 pA at
       A=0 and the extracted netlist 135.5 pA, 12.5 percent more. The
       diffusion totals agree with Magic's.
     - medium
     - Every finger is one device of the netlist, with W the finger width,
       mult the finger count and each copy an equal share of the stack's
       diffusion, in the schematics of inv_1, buf_2 and clkbuf_4 and in
       every point of the sweeps.
     - Covered. ``sizing-path-2`` runs a two-finger point through the
       sweep's own path and holds its leakage within 0.2 percent of a
       hand-written deck of separate fingers. With the point netlisted
       with nf in a copy, it reads 123.2 pA against 135.5 pA at A=0 and
       fails. ``sizing-geometry-1`` holds the diffusion of one to four
       copies in all three schematics to the drawn stack. The rerun of the
       inv_1 sweep held its choice, since no point of two fingers fits
       4 sites.
   * - H2
     - The tie among equal worst states went to the leakiest other state.
     - As row G6. Lp 0.6 um with 0.63 um meets the target after extraction
       at a mean of 41.0 pA against 60.1 pA.
     - medium
     - As row G6.
     - As row G6.
   * - H3
     - The 85 percent target did not cover extraction, and section 5.3 of
       the Caloxa specification said it did.
     - Extraction added 31 to 32 percent at a small P and 20.5 percent at
       1.26 um, and the sweep wrote its report with no judgement of the
       limit.
     - medium
     - As row G5. The specification's section 5.3 names the wiring
       estimate.
     - As row G5.
   * - H4
     - The length grid missed the longest Ln that fits the budget.
     - ``template::sites_for`` keeps 4 sites up to 0.93 um. There the worst
       state falls to 64.0 pA from 69.7 pA in the same area.
     - medium
     - Each finger count adds the longest length on a 0.01 um step that
       fits the budget, where it lies inside the list's range.
     - ``sizing-longest-1`` to ``-3`` and ``sizing-candidates-2`` and
       ``-3``. The chosen Ln is 0.93 um.
   * - H5
     - No test caught a fault in the sweep's own code.
     - With rise and fall swapped in ``sizing.tcl`` every test passed, since
       the hand-written decks are compared with the committed report.
     - medium
     - Pin each measurement's edges, and run the sweep's own netlisting
       and decks on the chosen point against the hand-written decks.
     - ``sizing-deck-7`` and ``sizing-path-1``, which agree with the
       hand-written decks within 0.2 percent. With rise and fall swapped in
       a copy, both fail.
   * - H6
     - Leakage ties are set by rounding, not by a tolerance.
     - Two values 0.0001 pA apart across a rounding boundary count as
       unequal, while the specification said agreement to 0.001 pA.
     - medium
     - Kept, because rounding gives the same choice in any order. The
       specification says that leakage is compared after rounding to
       0.001 pA.
     - ``sizing-choose-13`` in both orders.
   * - H7
     - A new choice threw away the sweep's run.
     - With the drawn cell at another point the sweep stopped after two to
       three minutes and wrote nothing.
     - medium
     - The sweep writes the report first, with section 5 saying that the
       drawn cell is not at the chosen point, and then fails.
     - ``sizing-drawn-2``. A report without the drawn cell's figures fails
       ``sizing-report-14``.

12. Buffers and tie cell
========================

buf_2, clkbuf_4 and conb_1 were sized, drawn and signed off with tap_1 and
inv_1. The sweep of the buffers shares the engine of the inv_1 sweep, and
every finger of a point is a device of its own. The findings below came
from those runs.

.. list-table::
   :header-rows: 1
   :widths: 5 17 19 7 22 30

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - J1
     - The sweep's width of a buffer left out the step of a strip whose
       stages differ in finger width.
     - The first clkbuf_4 sweep chose N fingers of 0.66 and 0.54 um at
       Ln 0.73 um, exactly 12 sites wide by an inverter's formula. The
       stepped shared column takes 0.33 um against 0.28 um, so the drawn
       cell came out 13 sites wide.
     - high
     - ``template::buffer_sites`` gives the width with the stepped column,
       and the layout and the sweep both call it. The sweeps ran again, and
       clkbuf_4 is drawn with equal fingers in both stages at 12 sites.
     - ``buffer-candidates-1`` holds every point's width to
       ``template::buffer_sites``, ``buffer-candidates-6`` keeps buf_2 at
       L 0.8 um to equal fingers, and ``buffer-stepped-width`` draws a
       stepped buf_2 at 7 sites where an unstepped one takes 6.
   * - J2
     - The input contact of a buffer sat too close to the P band.
     - Placed 0.19 um from the P diffusion by licon.14, it broke Magic's
       licon.9 with psdm.5a, which keeps a poly contact 0.235 um from P
       diffusion.
     - medium
     - The pad band of a buffer has its own rows, given in section 5.5 of
       the specification, with the route of the node between the stages
       below the input contact.
     - ``tests/buffer.test`` draws four sizes between two tap_1 and judges
       them with Magic's full rules and the own deck. ``signoff run``
       judges the drawn cells.
   * - J3
     - Magic checks hvntm.2 on HVNTM grown from N diffusion alone.
     - A stepped column of 0.325 um left clkbuf_4's N strip 0.355 um from
       its edge, so beside a tap and another cell two N strips stood
       1.065 um apart and the abutment check flagged a notch.
     - medium
     - The stepped column is 0.33 um, which keeps every length along a
       strip a multiple of 0.01 um.
     - Covered for the buffers by the abutment check of the drawn cells.
       Open as a hazard for any later cell whose N diffusion ends an odd
       multiple of 0.005 um from its edge.
   * - J4
     - The buffer schematics count each stage's source as a diffusion end
       of its own.
     - The drawn strip shares one column between the stages, 0.28 or
       0.33 um wide, and shortens the N source contact under the route, so
       the schematic states more source area than the layout holds.
     - low
     - Kept. The sources sit on the rails at zero bias, so their area moves
       neither leakage nor switched charge.
     - Section 5 of each buffer report sets the schematic figures beside
       the extracted ones.
   * - J5
     - The sweep puts no wiring on the net between a buffer's stages.
     - The bench has no node inside the subcircuit to load.
     - low
     - Kept. The margin of 15 percent stands for it, and the drawn cell is
       judged on its extracted netlist.
     - Section 5 of each buffer report gives the change that extraction
       makes. It adds 7.1 percent to the delay of buf_2, whose extracted
       netlist holds 1.22 fF on that net, and 12.6 percent to that of
       clkbuf_4, with 2.75 fF there. Both stay within their limits, at 89.3
       and 68.4 percent.
   * - J6
     - The shared N source contact under the route holds one licon.
     - It stops at 1.00 um, so that its li1 stays 0.17 um below the route.
     - low
     - Kept. Contact resistance is not extracted with the parasitics
       ``c`` of the sign-off configuration.
     - Not covered.
   * - J7
     - conb_1 has a second operating point when both outputs carry a load
       at once.
     - With ideal 10 uA sources on HI and LO of one copy, the solver
       settled with HI 2.18 V below VPWR at some sizes, both devices half
       on.
     - medium
     - The record and the bench load each output in a copy of its own. The
       loads that a tie cell meets in a block are gates, which draw no
       current.
     - The rows ``conb_high_output`` and ``conb_low_output`` and
       ``tests/tie.test``. No test loads both outputs together.
   * - J8
     - conb_1 leaves the wrong state by leakage alone.
     - From HI low and LO high the schematic settles in 209 us at
       ``tt_025C_3v30`` and 11.6 us at ``ss_100C_3v00``, and the extracted
       netlist in 268 us and 15.9 us.
     - medium
     - Kept. A supply ramp from 0 settles within 10 us at both corners.
     - The power-up section of ``sizing/reports/caloxa__conb_1.txt``. Not
       run below 25 C, where leakage is far smaller. Row N1 replaced the
       pair by the held tie.
   * - J9
     - The abutment check counts each junction once with its mirror image.
     - The specification counts 100 junctions of the five central cells in
       every flip. ``signoff run`` reports 55, since the other 45 are
       mirror images of these.
     - low
     - Kept. A junction and its mirror image hold the same spacings.
     - The abutment check of ``signoff run signoff/central.toml``.

13. Review of the buffers and the tie cell
==========================================

One reviewer who had no part in section 12 read the changes from commit
e62e6c9 to commit bc139a4. It ran ``make``, ``make rules``, ``signoff run``
on both configurations, ``signoff extract`` of the five cells and the suites
of the buffers, their sweep, the tie cell and the inv_1 sweep. The suites
pass, and both sign-off runs end open on the pending rows alone. It ran the
buf_2 and inv_1 sweeps again with the committed code, and each wrote a
report equal to the committed one. It drew every swept point of both buffers
and of conb_1 through the layout procedures with Magic's commands stubbed,
and none was refused or put diffusion inside the side margin. It ran conb_1
from supply ramps of 1, 10 and 100 us with 4 to 64 inv_1 inputs on HI, on LO
or on both, at ``tt_025C_3v30`` and ``ss_100C_3v00``, and every copy
followed VPWR to its rails. It placed and routed 13 instances of inv_1,
buf_2, clkbuf_4 and conb_1 in OpenROAD on the kit's hd technology LEF,
without tap_1. Every pin had a via access point, and detailed routing ended
with no violation. It drew, judged and extracted two clkbuf_4 points of its
own. It ran one mutation of the sweep code, the worse slew taken as the
better, which ``buffer-merge-1`` caught, and two of the conb_1 bench, which
nothing caught. M1, M2, M3 and M5 rest on those runs, and M4 on reading and
the run of ``make rules``. It did not run the clkbuf_4 sweep or
``make sizing-conb``, did not load both outputs of one conb_1 copy as row
J7 describes, and ran no power-up below 25 C. The fixes of M1 to M5 came
after the review and were not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 5 17 19 7 22 30

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - M1
     - The sweep never tries a stepped strip at its own longest length.
       ``sizing::longest_length`` finds the longest length that fits the
       budget from the width of an unstepped strip, while
       ``template::buffer_sites`` adds 0.05 um where the stages differ in
       finger width.
     - For the five fingers of clkbuf_4 the sweep adds 0.73 um, where every
       stepped point takes 13 sites and is refused, and never tries
       0.72 um, where a stepped strip fits 12. At Ln 0.72 um and Lp 0.5 um, with
       0.66 and 1.32 um in the first stage and four fingers of 0.54 and
       1.08 um in the second, the sweep's own netlisting and benches give
       0.582 ns, a slew of 0.497 ns and 613.3 pA, against 625.9 pA for the
       chosen point. Drawn, that point is 12 sites wide, passes Magic's
       full rules between two tap_1, the own deck and the kit deck, and
       extracts at 0.645 ns and 0.515 ns. It is the first choice of row J1
       shortened by 0.01 um.
     - medium
     - Each finger total also takes the longest length that fits with the
       stepped column, 0.72 um for the five fingers of clkbuf_4 and 0.78 um
       for the two of buf_2. Both sweeps ran again. buf_2 kept its point.
       clkbuf_4 took Ln 0.72 um with 0.54 and 1.35 um fingers in both
       stages, at 612.9 pA against 625.9 pA, and was redrawn at 12 sites.
     - ``buffer-candidates-3`` lists both longest lengths and
       ``buffer-candidates-7`` holds the stepped point of this row at
       12 sites.
   * - M2
     - The length grid has no length between 0.70 um and the budget's
       longest, 0.73 um for clkbuf_4, where the transition target binds.
     - Equal stages of 0.54 and 1.35 um fingers miss the 0.510 ns slew
       target at Ln 0.73 um by 0.7 ps, with 0.5107 ns and 586.1 pA. In the
       run of M1 the same fingers at 0.72 um give 0.505 ns and 612.9 pA,
       which also beats the chosen 625.9 pA. At 0.70 um they draw 673.9 pA.
     - low
     - The length of 0.72 um that row M1 adds serves these fingers too, and
       the sweep chose them there at a slew of 0.505 ns. No other length
       was added between the steps of 0.1 um.
     - Partly covered, by the rerun of row M1. A finer length step is not
       swept.
   * - M3
     - The conb_1 rows hold each output figure only below 100 mV, and no
       test ties the bench of those rows to the record.
     - With both loads of ``char/benches/conb.spice`` turned round,
       ``signoff run signoff/central.toml --only spec`` passes both rows
       with the outputs pushed past their rails, at -56.5 and -51.5 mV at
       ``tt_025C_3v30`` and -77.6 and -78.4 mV at ``ss_100C_3v00``. With
       both loads removed it passes them at 0.000 mV. The record's own
       decks refuse an output past its rail, but no test reads the bench.
     - medium
     - Both output rows hold their figure at 0 or more, and the bench
       prints the current of each load through a sense source, which the
       rows ``conb_high_load`` and ``conb_low_load`` hold to 10 uA within
       0.01 uA.
     - With both loads turned round in the working tree, four rows fail,
       the outputs at -77.6 and -78.4 mV and the loads at -10 uA. With both
       loads removed, both load rows fail at 0 uA. Those two runs are not
       kept as tests.
   * - M4
     - Three statements still describe the library of two cells.
     - Section 1.1 says that ``make rules`` judges both cells, and it
       judged five cells and the abutment rows. The pending row
       ``central:routed`` waits for block A until all five central cells
       exist, and they all exist. The comment on the faults in
       ``signoff/caloxa.toml`` names only the faults of tap_1 as planted by
       the central configuration, which now plants the buf_2 fault too.
     - low
     - All three now speak of the five cells and both faults.
     - Read again after the change.
   * - M5
     - ``make sizing-CELL`` fails for conb_1, whose record has a target of
       its own.
     - ``make sizing-caloxa__conb_1`` builds and extracts the cell, then
       stops with ``no sizing settings for cell caloxa__conb_1``, since
       ``sizing/sweep.tcl`` knows only inverters and buffers. The README
       gives ``make sizing-CELL`` as the way to sweep one cell.
     - low
     - The record's rule is named ``sizing-caloxa__conb_1``, which make
       takes before the pattern rule, and the report's banner names it.
     - ``make sizing-caloxa__conb_1`` wrote a report that differs from the
       committed one only in that banner.

14. Repair of the central cells
===============================

The four findings of section 4 of the Design review of the architecture,
T1 to T4, were filed as one repair of the five central cells. T1 belongs to
the drive cells and is carried by their work. This section carries the
other three, the move of the studies and checks out of ``layout/``, and
what the repair found on the way. Each row's coverage names the test or run
behind it. ``.ci/run`` passed on a clean clone of commit 8cb5b64 with 602
unit tests, and both sign-off runs ended open on the pending rows alone.

.. list-table::
   :header-rows: 1
   :widths: 5 17 19 7 22 30

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - N1
     - The cross-coupled conb_1 holds its wrong state at the cold corner
       (review row T2).
     - On the extracted pair at ``ss_100C_3v00`` and -40 C, started with HI
       at 0 and LO at VDD and the supply on, HI was still at -0.05 V and LO
       at 3.14 V after 100 ms. Specification section 5.6 said every start
       ends within 1 mV of the rails, which had been run at 25 C and 100 C
       only.
     - medium
     - conb_1 becomes a held tie. Each output gate is held by a diode
       connected device of the other type, so the cell has one state from
       every start. The pair stays as the rival in
       ``sizing/rivals/conb_pair.sch``, swept and powered up beside it.
     - The rows ``conb_wrong_start``, ``conb_fast_ramp``,
       ``conb_slow_ramp`` and ``conb_brown_out`` of
       ``signoff/library.toml``, at both corners and three temperatures,
       pass in ``signoff run signoff/central.toml``. The rival's stretch
       row of the wrong start is not measured at -40 C. The record's power-up
       section and ``tie-report-8`` hold 24 starts of the held design.
       ``tests/conb_power.test`` holds the bench's figure on stand-in cells
       just inside and just past 1 ms and both output bands.
   * - N2
     - A Magic step that fails leaves a stale view (review row T3).
     - In a tree built once, ``error "planted error"`` after
       ``set gdsdir $env(CALOXA_GDS)`` in the LEF step left ``make all`` at
       exit 0 with the old LEF and GDS of every cell in ``build/``. An error
       in ``layout/caloxa__inv_1.tcl`` failed ``make`` but kept the old
       ``.mag``, LEF and GDS of inv_1.
     - medium
     - Every Magic step, in the Makefile, the studies and the tests, runs
       through ``layout/magic_step.tcl``, which sources the step inside a
       ``catch`` and exits 1 on any uncaught error. The mag and LEF rules
       remove their targets first, and the extraction rules remove the
       extracted netlist before ``signoff extract``.
     - ``tests/magic_steps.test`` builds inv_1 in a copy, applies each of
       three planted-error patches (cell script, mag step after the save,
       LEF step before its ``catch``) and sees ``make`` fail with the cell's
       name and no view left. Its other cases cover the runner and a failed
       extraction before a sweep.
   * - N3
     - Pin A of buf_2 and clkbuf_4 is reached off the met1 track (review
       row T4).
     - Pin A was an li1 bar 0.17 um tall, 1.59 to 1.76 um, where an mcon
       fits only at 1.675 um, 0.010 um off the track at 1.665 um. 29 of the
       33 violations of the first routing iteration of a probe of 296
       instances sat beside it.
     - low
     - ``buffer::rows`` centres the pin row on the highest met1 track whose
       input contact keeps 0.235 um from the P band, 1.58 to 1.75 um. Both
       buffers were redrawn, and their sweeps chose the same points, with
       buf_2's extracted delay 0.1 ps longer.
     - ``tests/pin_access.test`` holds every committed and built LEF to
       ``checks/pin_access.tcl`` in both row orientations, with pins 0.005 um
       too short, an off-track fit, the LEFs before the fix and missing and
       garbled files. In block A the router reaches every pin of the
       nine logic cells, pin A of five clkbuf_4 and two buf_2 among them,
       with no violation left after its first iteration.
   * - N4
     - ``layout/`` held the generators beside three studies and three own
       checks, so a reader could not see which files make the cells.
     - ``layout/`` held the enclosure study, the ring trial, the kit deck
       comparison, the row template check, the thick-oxide rules and the LEF
       memcheck beside the cell scripts. ``sizing/sizing.tcl`` held 1,851
       lines of reading, netlisting, simulation, choice and report.
     - low
     - The studies moved to ``studies/`` and the own checks to ``checks/``.
       ``sizing/sizing.tcl`` sources five files named for those parts.
     - After the move ``make all`` and ``make views`` left every view
       unchanged, the three studies rewrote their documents with only the
       generator's path changed, and ``make sizing-caloxa__inv_1`` wrote its
       report byte for byte. A script compared every procedure of the split
       files with the old file and found all 86 equal.
   * - N5
     - The held tie does not fit the 4 sites of Caloxa Architecture,
       section 2.4.
     - Two gates of different nets side by side in the N band need 2.27 um
       with the side margins at the least length, and the stepped P strip
       2.32 um, against 1.92 um. conb_1 is 5 sites, 9.77 um2.
     - medium
     - Kept. Specification section 5.6 weighs one site against a tie that
       can hold its wrong state, and chooses the held design.
     - Pending row ``plan:spec:conb_1_width``. ``tie-candidates-3`` and
       ``tie-candidates-4`` hold the width rule at 2.40 um and one grid step
       past it.
   * - N6
     - The fast, slow and brown rows of the power-up bench read 0 for both
       designs.
     - From a ramp of 10 us or 10 ms and from the brown-out both designs
       are settled by the end of the supply's last edge, at every corner and
       temperature, since the rising supply lifts HI through its coupling.
     - low
     - Kept. The rows fail a copy that ends outside its band or unsettled,
       which is what they guard. Only the wrong start separates the
       designs.
     - ``conb-power-3``, ``conb-power-4`` and ``conb-power-5`` show that a
       copy still unsettled at the end prints no figure.
   * - N7
     - The rival has no layout, so its power-up and output figures come
       from its schematic netlist.
     - The extracted conb_1 holds 0.28 fF of wiring on HI and 0.31 fF on
       LO, which the rival's netlist lacks.
     - low
     - Kept. The rival's rows are stretch rows, and its output figures
       equal the extracted conb_1's to 0.01 mV at the same sizes.
     - Specification section 5.6 says which netlist each figure comes from.
       No extraction of the rival was run.
   * - N8
     - The CDL rule kept an old netlist when xschem failed.
     - The rule tested its target with ``test -s`` and a grep for the
       subcircuit, both of which pass on a netlist left from an earlier
       run.
     - low
     - The CDL rule and the rival netlist rule remove their targets before
       xschem runs.
     - Read after the change. No test plants a failing xschem run.
   * - N9
     - ``make`` stops at the first failing cell, and cells after it keep
       their old views in ``build/``.
     - After a planted error in one cell script, the views of the cells
       that make had not reached stay as the last build left them.
     - low
     - Kept. ``make test`` and CI stop when ``make`` fails, so no sign-off
       reads those views. A hand run of ``signoff`` after a failed ``make``
       can.
     - Not covered by a test.
   * - N10
     - The redrawn pin row of both buffers is exactly one mcon tall.
     - The row runs from 1.58 to 1.75 um, and the on-track mcon at 1.665 um
       fits with no room to spare.
     - low
     - Kept. The pin check judges the fit on the 0.005 um grid.
     - ``tests/pin_access.test`` holds both committed buffer LEFs.
   * - N11
     - The pin access check took a second met1 track line after one with no
       options.
     - Found on reading while the two checks' line readers were joined in
       ``checks/view_input.tcl``. With ``make_tracks met1`` bare and a full
       met1 line after it, the check read the second line's values without
       complaint, since its test for a repeated line compared against the
       first line's empty values.
     - low
     - The check marks the first met1 line by its line number, so any
       second one fails.
     - ``pin_access-tracks-bare-twice``, which fails on the code before the
       change.

15. Review of the repair
========================

One reviewer who had no part in section 14 read the changes from commit
e2cf4e5 to commit 1c71ca1. It ran ``make``, ``make test``, ``make rules``,
``make extract``, ``signoff run`` on both configurations, ``signoff sim`` of
both conb_1 benches, every unit suite on its own and the tie record through
its own driver, which wrote a report equal to the committed one. It ran
decks of its own on the extracted conb_1 at -40, 25 and 100 C, with loads
and dips of the supply, and planted a misspelt layer and a missing kit in
copies of the sources. P1 to P5 rest on those runs and P6 on reading. It did
not run ``.ci/run``, a timing on two cores, ``signoff run --release``, the
buffer sweeps or a router on the pin check. P7 was found while P2 was
mended.

.. list-table::
   :header-rows: 1
   :widths: 5 17 19 7 22 30

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - P1
     - ``make all`` netlists the rival, whose schematic the row template
       test did not copy, so ``make test`` failed in its unit stage.
     - ``template-patch-none`` stopped with ``No rule to make target
       'build/rivals/conb_pair.spice'``, and ``make test`` ended at the unit
       stage with 600 passed and 1 failed, before ``make rules`` and both
       sign-off runs.
     - high
     - The test copies ``sizing/rivals`` beside the layout and cells.
     - ``template-patch-none`` passes, and ``.ci/run`` passed on a clean
       clone of commit 8cb5b64.
   * - P2
     - The Magic runner catches Tcl errors only, and Magic reports a layer
       it does not know, or a missing kit, without one.
     - A misspelt layer in ``layout/inverter.tcl`` left ``make`` at exit 0
       with a ``.mag`` that lacked the source strap. With the kit's rc file
       missing, Magic loaded its minimum technology and saved an empty
       ``.mag`` at exit 0, which then stayed in ``build/``.
     - low
     - ``dev::rect`` refuses a layer that the loaded technology does not
       name, and the runner exits 1 unless the loaded technology is the
       one that ``PDK`` names.
     - ``magic-steps-layer-typo`` plants the misspelt layer and
       ``magic-steps-missing-kit`` runs with ``PDK=nokit``. Both fail on the
       code before the change, and after it ``make`` fails with no view of
       inv_1 left.
   * - P3
     - Section 5.6 said the holders rest at their rails, while after a
       cold start they stay off them for seconds.
     - In the reviewer's deck at ``ss_100C_3v00`` and -40 C, 1 ms after a
       ramp, hold_low lay 0.211 V above VGND and hold_high 0.465 V below
       VPWR, and 0.237 V below after 1 s. LO under 10 uA at
       ``ss_100C_3v00`` read 82.84 mV 100 us after the ramp against 81.20 mV
       at the operating point.
     - low
     - Section 5.6 says that the holders reach their rails by subthreshold
       current. The power-up bench loads HI and LO with 10 uA each, in
       copies of their own, and the rows ``conb_high_output_start`` and
       ``conb_low_output_start`` hold them to 100 mV 1 ms after the ramp at
       every corner and temperature.
     - ``signoff run signoff/central.toml`` judges both rows. ``conb-power-12``
       holds the bench's reading of both outputs with unequal offsets.
   * - P4
     - The bench counted an output within 10 percent of its supply as
       settled, where the record asks for 1 mV at the end of its run.
     - ``conb-power-4`` showed HI held at 90.1 percent of its supply, 0.33 V
       low, reading as settled.
     - low
     - The band of 90 and 10 percent stays for the time figure, as the
       repair's request defines it. A copy with an output more than 1 mV from
       its rail at the end of the run now prints no figure.
     - ``conb-power-10`` and ``conb-power-11`` end 2 mV off a rail and
       print no figure, and 0.5 mV off and print one. ``conb-power-9`` holds
       the later of two outputs' last unsettled steps, in both orders.
   * - P5
     - The rows of conb_1 in the power-up bench depend on the rival's
       netlist, whose rows gate nothing.
     - ``conb-power-6`` and ``conb-power-7`` show that a missing or garbled
       rival netlist leaves no figure for any copy, conb_1's included.
     - low
     - Kept. A missing rival netlist fails the rows of conb_1 as not
       measured and never lets them pass, and ``make all`` writes it.
     - ``conb-power-6`` and ``conb-power-7``.
   * - P6
     - Three texts of the repair were wrong.
     - Section 14 named a README section that does not exist. Row N4 gave
       92 procedures where the old ``sizing/sizing.tcl`` has 86. The pending
       row ``plan:spec:conb_1_width`` gave 2.32 um to the N band, which
       needs 2.27 um, while 2.32 um is the stepped P band.
     - low
     - All three are corrected.
     - Read after the change.
   * - P7
     - The enclosure study drew the contact of its enclosed diffusion on
       layers that Magic does not know.
     - With the layer check of P2, ``make enclosure-study`` stopped at the
       enclosed trial of ``spacing_p`` on the layer ``mvndiffcont``. Every
       enclosed trial had been drawn without its contact.
     - low
     - The trial paints its contact on ``mvndc`` and ``mvpdc``, as the
       transistor stacks do.
     - ``make enclosure-study`` ran after the change, and
       ``doc/enclosure_study.rst`` came out unchanged.

16. Characteriser
=================

The characteriser, the Verilog generator, the Liberty leakage check and the
delay bench were built together, as Caloxa Architecture, section 7, plans
them. This section carries what that work found and the places where it
departs from the plan. The methods and figures are in the Caloxa
specification, section 8.

.. list-table::
   :header-rows: 1
   :widths: 5 17 19 7 22 30

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - Q1
     - ngspice 45 calls some runs of the grid aborted at their stop time.
     - With a largest step of 10 ps, 14 of the 49 runs of inv_1 at tt ended
       with a time step of 1.25e-23 s at 62 ns, after every measured window.
       The same run alone failed the same way, and steps of 5 and 12 ps
       moved the failure to other points without removing it.
     - high
     - The characteriser lets this failure through only at the stop time
       and with a step under 1e-20 s, together with the abort line after
       it. Any other stall still fails the cell.
     - ``tests/characterise.test`` passes the stall at the stop time and
       fails it 0.1 ns early, with a step of 1.25e-19 s, and as a bare
       abort line.
   * - Q2
     - The leakage of the smallest states lies within ngspice's rounding.
     - The VPB currents come out as whole multiples of 2\ :sup:`-56` A. The
       same inv_1 state A at tt read 4.9403e-3 pW in the characteriser's
       deck and 4.9861e-3 pW in the check's, 0.93 percent apart. conb_1 at
       tt read between 1.0e-4 and 2.7e-4 pW by the order of the copies.
     - medium
     - The leakage check passes an entry within 1 percent of its operating
       point or within 1e-3 pW of it. conb_1 and tap_1 at tt lie under the
       floor, so only the floor judges them.
     - ``tests/check_leakage.test`` holds entries on each side of both
       limits. ``make check-leakage`` passed both files at commit 53e85b2.
   * - Q3
     - The energy of an edge carries the charge that the input couples
       into VPWR through the gates.
     - The fall energy of inv_1 at tt is negative at fast inputs, -7.8 fJ
       at 0.05 ns and 0.5 fF, while rise and fall together give 18.3 fJ.
     - low
     - Kept. Liberty allows negative internal energy, and ``signoff``
       compares rise and fall together. The Caloxa specification, section
       8.1, says so.
     - The arcs check passed the energy of every arc at both corners at
       commit 53e85b2, within 0.2 fJ of its own run.
   * - Q4
     - The Verilog models take their delays from the typical Liberty file
       alone, where the plan names both files as the generator's input.
     - A model has one delay for each edge of an arc, and a triplet of tt
       and ss would give a minimum no corner measured.
     - low
     - The specify delays are the typical corner's ``cell_rise`` and
       ``cell_fall`` at 0.3 ns and the fourth load, stated in
       ``char/verilog.tcl`` and the Caloxa specification, section 8.3.
     - ``tests/verilog.test`` holds each delay to its table entry through
       the Liberty reader, and ``signoff``'s liberty check holds each
       within its tables' range at both corners.
   * - Q5
     - The characteriser handles cells of one input or none.
     - The side states of a gate of more inputs, which the arcs check
       simulates as the slowest that a ``when`` allows, are not measured.
     - medium
     - A cell of more inputs stops the run with a message. Side states come
       with the logic group.
     - ``tests/characterise.test`` refuses a cell of two inputs. Pending
       row ``plan:tool:characteriser``.
   * - Q6
     - The Liberty leakage leaves out the well junction.
     - tap_1's extracted netlist holds no device, so its Liberty leakage is
       0, while its bench gives 7.9e-4 nA at 125 C from the junction that
       Magic does not extract.
     - medium
     - Kept, as row C4 rules. The junction joins ``make leakage``.
     - Pending row ``plan:case:well_junction``.
   * - Q7
     - The template test rebuilt every view in its copy, which now needs
       the characteriser and the sign-off settings.
     - ``template-patch-none`` failed in ``make test`` with no rule for the
       characterisation results of tap_1.
     - medium
     - The copy builds only the drawn views, ``cdl mag gds lef site``, which
       are all the test judges.
     - ``tests/template.test`` passed 64 of 64 after the change.
   * - Q8
     - The characterisation time per cell was an estimate.
     - The plan allowed 10 minutes on two cores for 32 processes. clkbuf_4
       takes 64 s a corner, its 49 runs of 62 ns each with a 10 ps largest
       step, and the whole of the central cells takes 4 minutes of CPU.
     - low
     - The measured times are in the Caloxa specification, section 8.5,
       and the CI time in the README.
     - ``make -j4 all`` at commit 53e85b2.

17. Review of the characteriser
===============================

One reviewer who had not written the characteriser read it, ran it and
probed it, and wrote two failing cases, ``standin-dropped-line`` and
``delay-bench-14``, into the suites. The rows below carry its findings, each
with its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 17 19 7 22 30

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - W1
     - The characteriser carried on when ngspice dropped a netlist line.
     - The stand-in inverter with a resistor of one node gave leakage
       entries and exit 0, while its log warned that the line was ignored.
       The leakage check failed the same case.
     - medium
     - The characteriser fails on any log line that is neither a known
       ngspice note, a node table line, a measure nor one of its own lines.
     - ``standin-dropped-line``, ``lines-warning`` and
       ``lines-failed-measure`` in ``tests/characterise.test`` fail such
       lines, and ``lines-known`` passes the lines of a real run. All ten
       runs of ``make lib`` at commit 517e8bd passed it.
   * - W2
     - Pin capacitance from the charge over the whole swing makes inv_1's
       delays into real gates 8 to 13 percent long at ss.
     - The slow tables gave 0.5429 and 0.5234 ns into four of inv_1's pin
       capacitances, against 0.5008 and 0.4652 ns from the bench's four
       inv_1 inputs. A plain capacitor of the same size gave the tables'
       figures, so the load figure is at fault.
     - medium
     - Open. The charge up to the middle of the swing over half the swing
       gives 0.4844 and 0.4539 ns, 3.3 and 2.4 percent short, and the
       characteriser keeps it in its results. Written into Liberty as
       ``rise_capacitance`` and ``fall_capacitance``, it failed the arcs
       check, which holds each within 1.35 of the whole-swing charge, on
       buf_2's falling figure of 4.003 fF against 5.506 fF at tt. The
       Liberty files keep the whole swing, and the Caloxa specification,
       section 8.1, says that gate loads read heavy, which the hold check
       at the fast corner must allow for.
     - ``delay-bench-14`` and ``delay-bench-15`` stay listed misses in
       ``tests/misses``. ``signoff run signoff/central.toml --only arcs``
       failed on buf_2 at both corners with the middle figures and passes
       with the whole swing.
   * - W3
     - ``make test`` left the Liberty files out of date for the next
       ``make``.
     - ``tests/delay_bench.test`` and ``tests/sizing.test`` ran
       ``signoff extract`` again, which rewrote the extracted netlists that
       the characterisation depends on.
     - low
     - Both suites read the netlists that ``make`` writes before the unit
       tests, and fail when one is missing.
     - Commit 6cf3b55. The clean-clone run of section 4 of the README
       ran ``make -n all`` after ``make test``.
   * - W4
     - The CI time in the README predated the characteriser.
     - The README gave 425 s at commit 5359bad.
     - low
     - The README gives the clean-clone run of this work.
     - README, section 4.
   * - W5
     - Rows R4 and R10 still called the gmin test and the leakage check
       missing.
     - Both exist and pass.
     - low
     - Both rows now name their coverage.
     - Rows R4 and R10.
   * - W6
     - The capacitance column of the Caloxa specification, section 8.5,
       gave the rising figure under the heading of the pin capacitance.
     - ss inv_1 showed 3.304 fF where ``capacitance`` is 3.30343 fF.
     - low
     - The column gives both edges' figures of the Liberty file and both
       figures to the middle of the swing, each named.
     - The Caloxa specification, section 8.5.
   * - W7
     - The Verilog models' single corner was not recorded, the models of
       tap_1 and conb_1 claimed delays, and a banner was ten words long.
     - The plan names both Liberty files as the generator's input.
     - low
     - The Caloxa specification, section 8.3, and row Q4 record the typical
       corner. A model without arcs drops "with its delays", and the banner
       is shorter.
     - ``make verilog`` at commit 517e8bd.
   * - W8
     - Paths under ``build/`` were fixed in the characteriser and the
       leakage check's rule.
     - ``make BUILD=...`` still read and wrote ``build/``.
     - low
     - The Makefile passes the netlist, the LEF and the results path to the
       characteriser, which runs beside its results, and passes
       ``-netlists`` and ``-runs`` to the leakage check.
     - ``make lib`` and ``make check-leakage`` at commit 517e8bd.

18. Block A
===========

Block A was built by ``make block`` and judged by ``signoff run`` on the
central configuration, whose routed check passed. The findings below came
from its first runs and from planted cases in its tests.

.. list-table::
   :header-rows: 1
   :widths: 5 17 19 7 22 30

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - B1
     - Magic goes on after an error in the DEF and after a problem in the
       GDS it writes, and exits 0.
     - A DEF that names a cell Magic cannot find gave a GDS of 191 of its
       192 components, with the error only in the log. ``gds write`` ended
       with "8 problems occurred" and exit 0.
     - high
     - The GDS step compares Magic's instances with the DEF's COMPONENTS
       count, the make rule fails on any error line of the DEF or LEF
       reader in the log, and every feedback entry fails but the kind of
       row B2.
     - ``tests/block_gds.test`` runs the step on the built DEF with one
       inv_1 renamed, and holds the log reader and the feedback reader to
       saved cases, garbled and missing files among them.
   * - B2
     - tap_1's P tap leaves an HVI stub at each row end on a VGND edge.
     - Drawn alone, the P tap's HVI grows to 0.84 by 0.84 um and reaches
       0.18 um past the cell's side. In a row the neighbours' HVI swallows
       it, and at a row end Magic finds that the cell and the block
       disagree on HVI and keeps the cell's stub.
     - low
     - The stub stays, because both DRC decks and the own deck find nothing
       in it. The GDS step prints each such entry with its place and lets
       that kind through (Caloxa specification, section 9.4).
     - routed passes drc in both decks on block A's GDS, and ``make rules``
       runs the own deck on it. ``gds-stubs`` and ``gds-built`` hold the
       eight entries to the known kind.
   * - B3
     - ``tapcell -distance`` sets a checkerboard at twice the distance in
       each row.
     - With ``-distance 14`` the taps of the second and fourth rows lay
       20.64 um apart, the row ends alone, against the 14 um of the Caloxa
       specification, section 4.5.
     - medium
     - The flow gives ``-distance 7``.
     - ``tests/block_taps.test`` measures the widest gap between taps of
       each row of block A, 13.92 um, and holds its reader to a gap of
       14.40 um, to rows and taps in either order and to garbled input.
   * - B4
     - The routed check of ``signoff`` leaves antennas out.
     - Its report notes that the block's timing, antennas and density are
       not checked there.
     - medium
     - The flow runs ``check_antennas`` after routing and stops on any
       violation. Block A has none.
     - The flow's run only. No planted case breaks an antenna ratio.
   * - B5
     - OpenSTA leaves the pins of a clock network out of its slew and
       capacitance checks.
     - With the clock defined, ``report_check_types`` named only the tie
       output, and every other net of block A belongs to the clock.
     - medium
     - ``block/timing.tcl`` judges the Liberty's limits before it defines
       the clock and fails on a broken one.
     - ``timing-load-under`` and ``timing-load-over`` load ``clk_n`` with
       30 and 31 fF, against inv_1's 32 fF with about 1.6 fF of pin and
       wire, and lift its delay limit so that only the load can fail.
   * - B6
     - OpenSTA's violation counts let a small excess through.
     - With 31 fF on ``clk_n`` the report marked ``invert/Y`` violated by
       0.6 fF, and ``max_capacitance_violation_count`` returned 0. At
       31.5 fF it returned 1.
     - medium
     - The worst slack of each limit decides.
     - ``timing-load-over``.
   * - B7
     - make removed the flow's intermediate files.
     - ``synth.v``, ``final.def``, ``final.v`` and ``final.spef`` came from
       a chain of pattern rules, and make deleted them once the GDS and the
       report were written, though ``signoff`` and the tests read them.
     - low
     - The Makefile marks them secondary.
     - ``make block`` from an empty run folder leaves them, and the unit
       tests of block A read them.
   * - B8
     - Nothing of the project's own held a block's masters to the
       configuration's row cells (row R2).
     - A block that loses a row cell passes every own test.
     - medium
     - ``block/masters.tcl`` lists the masters of a database or DEF and
       fails on a row cell with no instance and on a master that is no row
       cell. ``make check-masters`` runs it on block A in ``make test``.
     - ``tests/block_masters.test``, with a DEF that lacks buf_2, one with
       an extra master, and garbled and missing inputs. The faults
       ``spine_without_buf_2`` and ``spine_without_buf_2_masters`` of
       ``signoff/central.toml`` fail routed and the own check.
   * - B9
     - ``signoff`` re-simulates each cell's tables but not a block's paths
       with their wires.
     - A block's arrivals reached the report without a second figure.
     - medium
     - ``block/path_bench.tcl`` simulates the whole block in one ngspice
       run and holds each arrival of the report to it within 10 percent.
       Block A's fourteen paths agree within 2.18 percent (Caloxa
       specification, section 9.6).
     - ``tests/path_bench.test`` and ``make check-block-timing``.

19. Review of block A
=====================

One reviewer who had not built block A read it, ran ``make block``, the own
checks of the block, ``signoff run`` on the central configuration, ``make
test`` and ``.ci/run`` on a clean clone, and probed the flow. It wrote four
failing cases into the suites, ``taps-supplies-built``,
``timing-slow-spine``, ``timing-lost-load`` and ``pathbench-run-2``, which
now pass. It found the GDS equal to the DEF on every routing layer, two
flow runs equal, every rail joined to a strap of its net, and a report
with one arrival doubled failed by the path bench. It did not run
``signoff run --release`` or a planted antenna case. The rows below carry
its findings, each with its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 17 19 7 22 30

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - D1
     - The constraints passed almost any spine.
     - An output delay of 0 against a clock of 1000 ns let each output take
       500 ns. With 150 fF more on ``clk_root``, inside clkbuf_4's limit,
       the outputs arrived at 1.91 to 2.41 ns against 1.6 to 2.0 ns summed
       from the cells' delay limits, and the step passed.
     - medium
     - Each output's delay from ``clk`` is held to the sum of its cells'
       delay limits, and each ``clk_out`` to clkbuf_4's transition limit.
       The step fails on a negative slack. The specification says that
       the wires are timed at the one nominal model of the RCX rules.
     - ``timing-slow-spine`` in ``tests/block_timing.test``.
   * - D2
     - The path bench failed on a small change of load.
     - With 13.1 fF on ``clk_n`` ngspice ended its one transient one
       rounding step short of the stop time and exited 1, and the bench
       failed on the exit status before the stop could be excused.
     - medium
     - The characteriser and the bench run ngspice through one procedure,
       ``char::simulate``, which lets an exit of 1 through only with that
       excused stop and the whole complaint of batch mode that follows it.
       The characteriser's last transient of a grid could end the same
       way, so the fix lies in the shared procedure.
     - ``pathbench-run-2`` in ``tests/path_bench.test``, and
       ``stop-complaint-whole`` and ``stop-complaint-partial`` in
       ``tests/characterise.test``. ``make lib`` wrote the same Liberty
       files through the shared procedure.
   * - D3
     - The filler's supply pins were on no net in the database.
     - ``filler_placement`` ran after ``global_connect``, so 161 tap_1 had
       322 supply pins on no net in ``final.odb`` and ``final.def``, while
       their rails joined the grid in the GDS. DRC and LVS both passed.
     - medium
     - The flow runs ``global_connect`` again after the filler.
     - ``taps-supplies-built`` in ``tests/block_taps.test``.
   * - D4
     - Nothing held the constraints' port loads, which the path bench reads
       as well.
     - Without the load line of ``clk_n`` the step passed with ``clk_n``
       at 0.83 ns instead of 1.21 ns.
     - medium
     - ``block/spine/floorplan.tcl`` gives each output a least load, and
       the timing step fails on an output that carries less or has none.
     - ``timing-lost-load`` in ``tests/block_timing.test``.
   * - D5
     - The specification put ``tie_hi`` on met3 at a side edge.
     - ``final.def`` has it on met2 at the top edge.
     - low
     - Sections 9.1 and 9.3 give each pin's layer and edge as placed.
     - The Caloxa specification, section 9.
   * - D6
     - The test of a net without parasitics removed three nets.
     - The first quantifier of a Tcl regular expression sets the greed of
       the whole, so the pattern took nets 9 to 11.
     - low
     - The pattern takes one net, and the test counts the nets removed and
       matches the whole message.
     - ``timing-bare-net``.
   * - D7
     - The CI wall time in the README came from a run before block A.
     - It named commit c424df4.
     - low
     - The README gives the clean-clone run at commit 5c2eff6, 831 s on
       two cores.
     - README, section 4.
