====================
Caloxa specification
====================

1. Design
=========

Caloxa is a standard-cell library for the always-on domain of a SKY130
sensor-interface chip. It runs from a 3.3 V supply, and its cells are built
for low leakage in sleep, because that leakage sets the battery budget. The
kit holds no cells built from its thick-oxide devices, so the library draws
its own.

Every transistor is a ``sky130_fd_pr__nfet_g5v0d10v5`` or a
``sky130_fd_pr__pfet_g5v0d10v5`` with a drawn length of 0.5 um or more. Every
cell name begins with the library prefix ``caloxa__``, as in
``caloxa__inv_1``. The rest of this document names cells without the prefix.

The xschem schematic is the source of each cell. A Magic script draws the
layout on the row template of section 4 with the device sizes of the
schematic, and Magic writes the GDS and the LEF abstract. The project's
characteriser runs ngspice on the extracted netlist to write Liberty, and the
Verilog model is generated from Liberty. A cell is signed off when
``signoff run`` on a configuration that lists it ends with the line
``SIGNOFF PASS``.

The files that make the cells are kept apart from the project's own checks
and from its studies. The folders of sources are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Folder
     - Contents
   * - ``cells/``
     - the xschem schematic and symbol of each cell
   * - ``layout/``
     - the row template, the procedure library, one Magic script a cell,
       the site generator and the LEF step
   * - ``sizing/``
     - the sizing sweeps of section 5 and their committed reports
   * - ``checks/``
     - the row template check, the thick-oxide rule deck of section 4.7
       with its driver, and the memcheck of the LEF step of section 4.8
   * - ``studies/``
     - the enclosure study, the guard ring trial and the kit deck
       comparison, each of which writes the document of its name
   * - ``char/``
     - the characteriser, the Liberty writer and reader, the Verilog
       generator, the leakage check and the benches of section 8
   * - ``block/``
     - the proving blocks of section 9, each with its netlist, constraints
       and floorplan, the scripts that build them, and their committed
       reports
   * - ``signoff/``
     - the sign-off configurations, the locked limits copies and the list
       of pending items
   * - ``tests/``
     - the tcltest suites, their own cases and the planted faults

2. Operating conditions
=======================

2.1 Corners
-----------

The library is judged at the three corners below. VDD is the voltage of VPWR
and VPB, and VGND and VNB are at 0 V.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 14 50

   * - Corner
     - Process
     - VDD
     - Temperature
     - Use
   * - ``tt_025C_3v30``
     - tt
     - 3.30 V
     - 25 C
     - Liberty, logic and arcs
   * - ``ss_100C_3v00``
     - ss
     - 3.00 V
     - 100 C
     - Liberty, logic and arcs, and the delay and transition limits of
       section 5
   * - ``ff_125C_3v60``
     - ff
     - 3.60 V
     - 125 C
     - the leakage limits of section 5 and the block budget of section 6

The locked limits files of both sign-off configurations name
``tt_025C_3v30`` and ``ss_100C_3v00`` and no other corner, and the sign-off
Liberty files are written at these two. ``ff_125C_3v60`` has no Liberty file,
stays outside the sign-off corners and is judged by ``make leakage``. The hold
corner of section 7.2 also stays outside them.

The process, VDD and temperature of each corner of the table above are kept
as data in one ``[[corner]]`` table. The locked limits files hold those of
``tt_025C_3v30`` and ``ss_100C_3v00``. The project file ``char/corners.toml``
holds those of ``ff_125C_3v60``. It is no sign-off configuration and
``signoff`` never reads it. The sizing sweep reads its delay corner from the
locked limits of the whole library and its leakage corner from
``char/corners.toml``, and keeps only their names.

2.2 Models
----------

Every simulation reads the model library
``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` at the section that
bears the corner's process name. Loading the library is slow next to a single
measurement, so each deck of the project holds many measurements in one
ngspice process. The project's decks run ngspice 45 with one thread and a
fixed random seed.

2.3 Simulator options
---------------------

Every simulation, those of ``signoff`` and those of the project alike, runs
with ``gmin=1e-18``. The value is written once, as
``options = "gmin=1e-18"`` in the ``[spice]`` table of
``signoff/library.toml``, which both sign-off configurations include.
``signoff`` applies that table to its own simulations. The project's decks
read the options from the same file and hold no copy of their own.

ngspice places the conductance gmin across every pn junction. At the default
of 1e-12 S, a junction reverse-biased by 3.3 V passes 3.3 pA through gmin
alone, which is more than the tt leakage of a whole thick-oxide inverter at
L 0.8 um (Design review of the architecture, R4). At 1e-18 S the same
junction at 3.60 V passes 3.6e-18 A, seven orders of magnitude below the
smallest leakage limit of section 5.

3. Cells
========

3.1 Groups
----------

The cells are built in the four groups below, in the order of the table. A
group is drawn only when the groups before it pass every check and route in a
proving block. Each group joins a proving block as soon as it is drawn, so no
group waits for a later one.

.. list-table::
   :header-rows: 1
   :widths: 16 28 36 20

   * - Group
     - Cells
     - Function
     - Proving block
   * - Central
     - tap_1, inv_1, buf_2, clkbuf_4, conb_1
     - well tap, inverter, two-stage buffer, clock buffer, and a tie cell
       with a high and a low output
     - block A
   * - Drive and physical
     - inv_2, inv_4, buf_4, clkbuf_8, fill_1, fill_2, decap_4
     - stronger inverters and buffer, the clock root buffer with its guard
       ring, fillers of one and two sites, and a decoupling capacitor
     - block B, clock spine
   * - Sequential and logic
     - dfrtp_1, nand2_1, nor2_1, xor2_1
     - rising-edge D flip-flop with asynchronous reset, and two-input NAND,
       NOR and XOR gates, which form the register and the next-state logic
       of the wake-up counter
     - block B, with the wake-up timer
   * - Next release
     - sleep-gated buffer, isolation cell, 5 V option
     - planned, and not part of this release
     - block B

Block A is a structural netlist of the central cells alone, and tap_1 fills
its gaps. Block B holds every row cell. Its clock spine uses each drive cell,
and it gains the wake-up timer once the sequential cells exist.

3.2 Pins
--------

Every cell has the four supply pins below, in this order, followed by its
signal pins. The CDL subcircuit, the port numbers of the ``.mag`` and the LEF
pins give the pins in the same order.

.. list-table::
   :header-rows: 1
   :widths: 10 12 30 26 22

   * - Order
     - Pin
     - Connection
     - Shape
     - LEF use
   * - 1
     - VPWR
     - positive supply
     - met1 rail on the top edge
     - ``POWER``
   * - 2
     - VGND
     - ground
     - met1 rail on the bottom edge
     - ``GROUND``
   * - 3
     - VPB
     - nwell, the body of every PMOS
     - nwell, with no metal
     - ``POWER``
   * - 4
     - VNB
     - substrate, the body of every NMOS
     - pwell, with no metal
     - ``GROUND``
   * - 5 onwards
     - signals
     - the cell's inputs and outputs
     - li1
     - ``SIGNAL``

A well pin has no metal shape, so its LEF pin carries the use of the supply
that feeds it. In a row, tap_1 ties VPB to VPWR and VNB to VGND. Signal pins
lie on the vertical li1 tracks of section 4.2, between the rails and clear of
them, and each admits an mcon on a met1 track, as section 4.9 gives.

tap_1 is the one exception to the table. It ties the nwell to VPWR and the
substrate to VGND inside itself, so it has the two pins VPWR and VGND in
every view, as the kit's ``sky130_fd_sc_hd__tapvpwrvgnd_1`` has. Its LEF pin
VPWR carries the nwell and VGND the pwell.

4. Row template
===============

Every row cell is drawn on the template of this section. Its numbers are
written once, in ``layout/template.tcl``, and ``layout/site.tcl`` generates
the site LEF ``lef/caloxa_site.lef`` and the track file ``block/tracks.tcl``
from them. A caloxa row never holds sky130_fd_sc_hd cells. Lengths are in um
on the manufacturing grid, and heights are measured from the VGND edge of the
cell.

4.1 Site and boundary
---------------------

The site and the cell boundary are defined below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Site
     - ``caloxa_site``, ``CLASS CORE``, ``SYMMETRY Y``
   * - Site width
     - 0.48
   * - Row height
     - 4.07, which is eleven met1 tracks
   * - Cell width
     - a whole number of sites
   * - Cell boundary
     - the Magic property ``FIXED_BBOX``, equal to the LEF ``SIZE``
   * - Manufacturing grid
     - 0.005

The rails, the implants and the nwell reach past the cell edges, so the box
that Magic draws round a cell is larger than the cell. ``FIXED_BBOX`` and the
LEF ``SIZE`` are therefore the only measures of a cell's size.

4.2 Routing tracks
------------------

The track file defines the tracks below. It gives each layer's pitch and
offset in both directions, as OpenROAD's ``make_tracks`` expects.

.. list-table::
   :header-rows: 1
   :widths: 20 30 25 25

   * - Layer
     - Preferred direction
     - Pitch
     - Offset
   * - li1
     - vertical
     - 0.48
     - 0.24
   * - met1
     - horizontal
     - 0.37
     - 0.185
   * - met2
     - vertical
     - 0.48
     - 0.24
   * - met3
     - horizontal
     - 0.74
     - 0.37
   * - met4
     - vertical
     - 0.96
     - 0.48
   * - met5
     - horizontal
     - 3.33
     - 1.665

4.3 Rails
---------

Each cell carries the two rails below across its full width. Each rail is
met1 over li1 of the same extent, and is centred on its edge.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Rail
     - Edge
     - Width
     - Extent in y
   * - VGND
     - bottom
     - 0.48
     - -0.24 to 0.24
   * - VPWR
     - top
     - 0.48
     - 3.83 to 4.31

Each rail has one mcon of 0.17 by 0.17 in the middle of every site. The
mcons of two abutted cells are then 0.31 apart, which keeps the 0.19 of rule
mcon.2.

4.4 Horizontal bands
--------------------

Each cell draws the layers below in horizontal bands across its full width.
Rows are flipped about their rails, so a band that reaches past an edge meets
the same band of the neighbouring row. The nwell edge lies at the same height
in every cell, and the nwell runs past the top edge, so that abutted cells
and flipped rows form one well.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 52

   * - Band
     - From
     - To
     - Bound by
   * - P tap of tap_1
     - -0.205
     - 0.205
     - It straddles the VGND edge, so the P taps of two rows flipped about
       VGND merge.
   * - PSDM stripe
     - -0.39
     - 0.39
     - It encloses the P tap by at least 0.125 (psd.5b), keeps 0.37 from the
       N band and is wider than the 0.38 of psdm.1. It mirrors about the
       VGND edge.
   * - pwell, pin VNB
     - 0
     - 1.665
     - It ends at the nwell edge.
   * - HVNTM stripe
     - 0.39
     - 1.42
     - It reaches 0.185 past the N band (hvntm.3), keeps 0.185 from the P
       tap (hvntm.6a) and is wider than the 0.7 of hvntm.1. The stripes of
       two rows flipped about VGND are 0.78 apart, against the 0.7 of
       hvntm.2.
   * - NSDM stripe
     - 0.39
     - 1.665
     - It covers the N band and is wider than the 0.38 of nsdm.1.
   * - N diffusion band
     - 0.575
     - 1.235
     - It keeps 0.37 from the P tap (hvdifftap.15b) and 0.43 from the nwell
       (hvdifftap.18 and .24). An N finger starts at the bottom of the band
       and is at most 0.66 wide.
   * - Gate contact row
     - 1.50
     - 1.77
     - The poly pad of each gate contact of an inverter, 0.27 by 0.27, is
       centred in this band with its licon. The signal pins also lie in the
       gap between the N and P bands. A gate whose N and P lengths differ
       changes width at 1.635, the centre of the band, and its contact is
       centred on the shorter part. A buffer draws its rows in the same gap
       otherwise, as section 5.5 gives them.
   * - nwell, pin VPB
     - 1.665
     - 4.605
     - Its edge keeps 0.43 from the N band. Magic's deck checks the 0.34 of
       the thin-oxide rule diff/tap.9 here, and the own check of section
       4.7 checks the 0.43.
   * - PSDM stripe
     - 1.665
     - 3.735
     - It covers the P band, keeps 0.13 from the N tap (psd.7) and is wider
       than the 0.38 of psdm.1. Its spacing to the lower PSDM stripe exceeds
       the 0.38 of psdm.2.
   * - P diffusion band
     - 1.995
     - 3.595
     - The nwell encloses it by 0.33 (diff/tap.17), and it keeps 0.27 from
       the N tap (diff/tap.3). A P finger ends at the top of the band and is
       at most 1.60 wide.
   * - NSDM stripe
     - 3.735
     - 4.405
     - It encloses the N tap by 0.13 and keeps 0.14 from the P band, against
       the 0.13 of nsd.7. It mirrors about the VPWR edge.
   * - N tap of tap_1
     - 3.865
     - 4.275
     - It straddles the VPWR edge, and the nwell encloses it by 0.33
       (diff/tap.19).
   * - HVI marker
     - 0
     - 4.07
     - It covers the whole cell boundary, so the markers of abutted cells
       join with no gap.

4.5 Side margins and taps
-------------------------

The side distances below let any cell abut any other, tap_1 included, in
either flip.

.. list-table::
   :header-rows: 1
   :widths: 36 12 52

   * - Item
     - Value
     - Bound by
   * - Diffusion to the left and right edges, in every cell but tap_1
     - 0.23 or more
     - Together with the tap inset it keeps the spacing of diff/tap.15b
       given in section 4.4 to the P tap of tap_1. Two abutted cells get
       0.46 between diffusions, against the 0.30 of diff/tap.15a. The
       shorter strip of a buffer ends further in.
   * - P and N taps of tap_1 to both of its sides
     - 0.14
     - Two abutted tap_1 cells get 0.28 between taps, against the 0.27 of
       diff/tap.3.
   * - nwell of tap_1 past both of its sides
     - 0.19
     - The nwell encloses the N tap on its sides as it does in section 4.4
       (diff/tap.19).
   * - Signal li1 to the left and right edges
     - 0.085
     - Half the li1 spacing of 0.17 (li.3).
   * - Poly to the left and right edges
     - 0.105 or more
     - Half the poly spacing of 0.21 (poly.2). Gates lie over diffusion and
       gate contacts over gates, so the diffusion margin keeps poly 0.23
       from the edges.

tap_1 is one site wide, so it fills any gap in a row. An empty site between
two cells would leave their thick-oxide nwells 0.48 apart, against the 2.0
of rule nwell.8. Every row also begins and ends with tap_1. The nwell of any
other cell stops at its sides, 0.23 past its P diffusion, and the 0.33 of rule
diff/tap.17 is met only by the nwell of the neighbour, which tap_1 supplies at
a row's end. Each tap of tap_1 is 0.20 wide, holds one licon and has an
area above the 0.07011 um2 of rules nsd.10b and psd.10b. The block flow places
tap_1 cells 14 apart along each row, inside the 15 of rule LU.3.

4.6 Mask hints
--------------

The implant stripes, the HVNTM stripe and the HVI marker are drawn as Magic
mask hints. Magic 8.3.629 keeps no value for a ``MASKHINTS_`` property set in
batch, so the ``mag`` target writes each hint into the ``.mag`` as a line
``string MASKHINTS_<layer> x1 y1 x2 y2`` in Magic internal units of 0.005.
Magic then reads the hints and streams them to GDS. HVI is written to GDS
layer 75/20.

4.7 Rules the sign-off decks leave out
--------------------------------------

``signoff``'s drc check runs the kit's KLayout deck ``sky130A_mr.drc`` and
Magic's full rules. The KLayout deck has none of the thick-oxide rules below.
Magic spaces thick-oxide N diffusion and P tap from nwell only at the
thin-oxide 0.34 and 0.13, and its licon.16 never fires, because it counts a
bare tap as contacted. ``tests/magic_rules.test`` holds these gaps as cases.
``make rules`` therefore runs the project's own KLayout deck,
``checks/thick_oxide_rules.drc``, on every cell and on the rows that the
abutment check places. A run that cannot judge a file, or whose report lacks
a rule, fails. The values are those of the SKY130 periphery rules.

The kit's other deck, ``sky130A.lydrc``, names most of these rules but misses
the planted cases of hvntm.5, hvntm.6a, nsd.7, psd.7 and licon.16 even with
its front-end rules switched on, as the Kit deck comparison gives rule by
rule. ``make rules`` writes that comparison again and fails when it differs
from the committed one.

.. list-table::
   :header-rows: 1
   :widths: 24 56 20

   * - Rule
     - What it bounds
     - Value
   * - hvdifftap.18 and .24
     - N+ diffusion in HVI to nwell
     - 0.43
   * - hvdifftap.20
     - P+ tap in HVI to nwell
     - 0.43
   * - hvntm.5
     - P+ diffusion to HVNTM, with no overlap
     - 0.185
   * - hvntm.6a
     - P+ tap to HVNTM, with no overlap, except along an edge where tap and
       diffusion butt
     - 0.185
   * - nsd.7 and psd.7
     - an implant to diffusion or tap of the other type, except where they
       butt
     - 0.13
   * - licon.16
     - every tap holds a licon wholly inside it
     - at least one

The deck also reports, as ``scope``, any diffusion or tap outside HVI or under
no implant or both, so that a GDS that lost a mask hint cannot pass
unjudged.

4.8 LEF abstract
----------------

Magic writes each cell's LEF abstract with ``lef write`` and without its
``-hide`` option. Each pin then holds every shape of its net on li1, met1 and
the wells, and any li1 or met1 of no pin is an obstruction, as in the kit's
own abstracts. Magic writes a port whose net an earlier port already holds
inside that earlier pin, so a cell whose wells were tied to its rails would
lose its well pins. That is why tap_1 has no well ports at all.

With ``-hide``, Magic 8.3.629 reads an uninitialised rectangle in
``GeoClip``, called from ``lefWriteMacro``, when it cuts the well pins out of
the cell-wide obstruction. The step then crashed in some runs and passed in
others. The test ``tests/lef_memcheck.test`` runs the LEF step of every
committed cell under valgrind's memcheck. It fails on any memory error whose
stack passes through Magic's program or its Tcl library, which lie in one
folder once links are resolved. It also fails when valgrind is missing, when
a log is incomplete or cannot be parsed, and on a planted patch that puts
``-hide`` back, which is judged on inv_1. Leak records are read and not
judged, because a leak neither stops the step nor changes what it writes.

4.9 Pin access
--------------

A router reaches a signal pin through an mcon from met1. Every signal pin
therefore admits at least one mcon of 0.17 by 0.17 that is centred on a met1
track of section 4.2 and lies wholly within the pin's li1. The own check
``checks/pin_access.tcl`` judges each cell LEF against the track file
``block/tracks.tcl`` by the terms below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Item
     - Term
   * - Pins judged
     - every pin of LEF use ``SIGNAL``, ``CLOCK`` or ``ANALOG``, or of no
       use; the supply pins are left out
   * - Centre in y
     - on a met1 track, both in a row as drawn and in a row flipped about
       its rails, with the first track 0.185 above the row's edge
   * - Centre in x
     - anywhere on the manufacturing grid, since met1 runs along x
   * - A pin of several rectangles
     - the mcon lies within their union, because Magic cuts one li1 shape
       into rectangles of its own choosing
   * - Cell height
     - a whole number of met1 pitches, so that every row meets the tracks at
       the same heights

The check prints the result of each pin in each row and fails on a pin that
admits no such mcon. It cannot judge, and so fails, a LEF or track file that
is missing or holds a line it does not parse, a macro ``ORIGIN`` other than
0 0, or a cell height of no whole number of pitches. ``tests/pin_access.test``
holds every committed cell LEF to it.

5. Limits
=========

5.1 Measurement conditions
--------------------------

Delay is measured at ``ss_100C_3v00``. The input is a ramp with a transition
of 0.3 ns from 10 to 90 percent of the supply. Delay runs from 50 percent of
the input to 50 percent of the output, and the limit holds for the rising and
the falling output alike. Transition is the output's time from 10 to
90 percent.

Leakage is measured at ``ff_125C_3v60``. It is the total static current drawn
from VPWR and VPB together, in the worst input state of the cell. VPB is
counted because a PMOS whose drain is low has its drain junction reverse-biased
against the nwell. That current flows from VPB into the drain and never passes
VPWR, yet in a row tap_1 ties VPB to VPWR and the battery supplies it.
Section 7.1 defines the states of a sequential cell.

The nwell of a row forms a junction with the substrate, and its reverse
current also flows from VPB. Magic extracts no well junction, so a leakage
bench adds the junction under the cell as an instance of
``sky130_fd_pr__model__parasitic__diode_pd2nw``. Each site owns 1.1544 um2 of
nwell, 0.48 by the 2.405 from the nwell edge to the VPWR edge, and 0.48 of
nwell edge. The tap_1 bench adds it now. The inv_1 sizing sweep, which works
on schematics, leaves it out. ``signoff``'s arcs check compares Liberty
leakage with its own run of the extracted netlist, within a factor of 1.35.
Liberty therefore carries the junction only where that run carries it too,
through a ``fixture`` of the cell, and otherwise ``make leakage`` adds it to
each cell and to the block sum.

5.2 Limits by cell
------------------

Each cell meets the limits below. A dash means that the cell has no such
limit.

.. list-table::
   :header-rows: 1
   :widths: 16 24 12 14 14 20

   * - Cell
     - Load for delay
     - Delay max (ns)
     - Output transition max (ns)
     - Leakage max (nA)
     - Width max (sites)
   * - inv_1
     - four inv_1 inputs
     - 0.60
     - \-
     - 0.30
     - 4
   * - inv_2
     - four inv_2 inputs
     - 0.60
     - \-
     - 0.60
     - 4
   * - inv_4
     - four inv_4 inputs
     - 0.60
     - \-
     - 1.20
     - 8
   * - buf_2
     - 20 fF
     - 0.90
     - \-
     - 0.60
     - 6
   * - buf_4
     - 40 fF
     - 0.90
     - \-
     - 1.20
     - 10
   * - clkbuf_4
     - 50 fF
     - 1.00
     - 0.60
     - 1.20
     - 12
   * - clkbuf_8
     - 100 fF
     - 1.00
     - 0.60
     - 2.40
     - 32, guard ring included
   * - conb_1
     - \-
     - \-
     - \-
     - 0.30
     - 4
   * - decap_4
     - \-
     - \-
     - \-
     - 0.20
     - 4
   * - tap_1
     - \-
     - \-
     - \-
     - 0.05
     - 1
   * - fill_1, fill_2
     - \-
     - \-
     - \-
     - 0.05
     - 1 and 2
   * - dfrtp_1
     - 20 fF
     - 1.50, CLK to Q
     - \-
     - 1.20
     - 40
   * - nand2_1, nor2_1
     - four inv_1 inputs
     - 0.80
     - \-
     - 0.30
     - 6
   * - xor2_1
     - four inv_1 inputs
     - 1.20
     - \-
     - 0.50
     - 12

5.3 Judgement
-------------

The delay and transition limits are ``[[spec]]`` rows of the sign-off
configurations. ``signoff`` judges them on the extracted netlists at
``ss_100C_3v00`` with the project's own benches. The leakage limits are judged
by ``make leakage`` on the extracted netlists at ``ff_125C_3v60``.

A ``[[spec]]`` row holds at every corner of the locked limits, which are
``tt_025C_3v30`` and ``ss_100C_3v00``. The tap_1 leakage row is therefore
judged at 125 C and 3.60 V on both. The only current of tap_1 is its share of
the well junction, whose model has no process corner, so this judges the
limit of ``ff_125C_3v60``.

The bench ``char/benches/delay.spice`` measures inv_1, buf_2 and clkbuf_4 on
their extracted netlists under the conditions of section 5.1, each with its
load of section 5.2. One ramp feeds all three, and inv_1 drives the inputs of
four more inv_1. The bench also prints each load as the charge into it over
the output's swing, and a row holds each load, so that a load lost or changed
fails. Its delay, transition and load rows name ``ss_100C_3v00`` alone as
their corner, since the specification judges delay only there.

The table below gives the figures of ``signoff run signoff/central.toml --only
spec`` at commit e9ffbc5, with the transitions of inv_1 and buf_2 and the load
of inv_1 in fF from the log of the same run. Rise and fall name the output's
edge. Delays and transitions are in ns.

.. list-table::
   :header-rows: 1
   :widths: 16 28 20 20 16

   * - Cell
     - Load
     - Delay, rise and fall
     - Transition, rise and fall
     - Limit
   * - inv_1
     - 4.000 inv_1 inputs, 13.22 fF
     - 0.5008, 0.4652
     - 0.9597, 0.8421
     - 0.60
   * - buf_2
     - 20.00 fF
     - 0.7750, 0.8037
     - 0.9135, 0.8176
     - 0.90
   * - clkbuf_4
     - 50.00 fF
     - 0.6843, 0.6673
     - 0.4547, 0.5221
     - 1.00, transition 0.60

The delays equal the extracted figures of the sizing reports of sections 5.4
and 5.5 to the fourth decimal, and the worse transition of each buffer lies
0.0001 ns under the report's slew. ``tests/delay_bench.test`` holds the delays
to the reports and the clkbuf_4 edges to a hand-written deck within 1 percent.

The sizing sweep chooses device sizes on schematic netlists, which carry no
wiring. Its delay bench adds an estimate of the wiring, and it aims at
85 percent of each delay limit, so that what the estimate misses still fits
under the limit. Among the points that meet that target within the width
limit, it takes the one with the lowest leakage.

5.4 Sizing
----------

``make sizing`` chooses the device sizes of a cell. The worst input state
of an inverter is set by one device, the NMOS at A=0, so the N and P gate
lengths are swept apart. The sweep of inv_1 covers the values below, and
runs only the points within the cell's width limit whose P finger fits the
P band.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Values
   * - Ln and Lp, each
     - 0.5 to 1.0 um in steps of 0.1 um, and the longest length on a
       0.01 um step that fits the width limit, where it lies between two of
       these (0.93 um for inv_1)
   * - N finger width
     - 0.42, 0.54 and 0.66 um, from the models' least width to the N band
   * - P finger width
     - the N finger width times 1.00 to 3.00 in steps of 0.25
   * - fingers
     - 1 and 2
   * - width in sites
     - set by the longer of Ln and Lp

Each point is netlisted by xschem from a copy of the cell's schematic that
differs only in W, L and mult. Every finger is one device of the netlist,
with W the finger width and mult the finger count, as Magic extracts the
drawn cell. The kit's models shift the threshold of a device of several nf
by its whole W, so a point netlisted with nf would leak about 12 percent
less than the cell drawn at it. The schematic gives every device the drain
and source areas and perimeters that the layout draws, as expressions of W
and mult, each copy carrying an equal share of the stack. A contact column
at a diffusion end holds 0.265 um of diffusion from the end to the gate,
and one between two gates holds 0.28 um. A column's perimeter counts all
four sides, as Magic's extraction does. The schematic gives nrd and nrs of
0.14/W, the default of both models, which the extracted netlist also gets,
since Magic writes neither.

Delay is the worse of rise and fall at ``ss_100C_3v00`` into four copies of
the same netlist, with the input ramp of section 5.1. The bench adds 0.80 fF
on each load's input and 0.30 fF on the driver's output, each times the
finger count, which is the wiring that Magic extracts from the drawn inv_1.
Leakage is that of section 5.1. Among the points that meet the target, the
sweep takes the lowest worst-state leakage, then the lowest mean leakage of
the input states, then the lower delay. It compares leakage after rounding
to 0.001 pA. Once the cell is drawn at the chosen point, the sweep runs the
same benches on the netlist that ``signoff extract`` writes, without the
wiring estimate, reports both, and fails when the extracted delay passes the
limit.

A gate whose N and P lengths differ changes width in the gap between the
bands, at the centre of the gate contact row of section 4.4.

inv_1 is drawn at the point below, which ``make sizing`` chose on commit
fcf955b and wrote into ``sizing/reports/caloxa__inv_1.txt``. Its worst state
is A=0 on both netlists.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Schematic netlist with the wiring estimate
     - Extracted netlist
   * - Ln, Lp (um)
     - 0.93, 0.6
     - 0.93, 0.6
   * - Wn, Wp (um), fingers
     - 0.42, 0.63, 1
     - 0.42, 0.63, 1
   * - Width
     - 4 sites, 7.81 um2
     - 4 sites, 7.81 um2
   * - Delay, rise and fall (ns)
     - 0.490, 0.454
     - 0.501, 0.465
   * - Leakage at A=0 and A=1 (pA)
     - 64.0, 12.3
     - 64.0, 12.3

The extracted delay is 83.5 percent of the 0.60 ns limit of section 5.2, and
the worst-state leakage is 21 percent of the 0.30 nA limit. A test holds the
committed report's extracted delay to the cell's limit, and another holds
the wiring estimate within 10 percent of the wiring of the drawn cell.

5.5 Sizing of the buffers
-------------------------

buf_2 and clkbuf_4 are two inverting stages. Each band holds one strip of
diffusion for both stages. The first stage ends with a source column that
the second stage starts with, and both bands start that column at one x. A
buffer of m1 and m2 fingers is then as wide as an inverter of m1 + m2
fingers at the longer of Ln and Lp. Where the two stages of a band differ in
finger width, the strip steps in height at the shared column, which then
takes 0.33 um instead of 0.28 um. It holds 0.25 um of diffusion past one gate
(poly.7) and 0.075 um from the other gate to the taller diffusion (poly.4),
rounded up to 0.01 um because Magic flags two N strips of a row 1.065 um
apart under hvntm.2. Both stages share Ln, Lp and the P to N ratio, and each
stage has its own N finger width and finger count. The sweep covers the
values below, and runs only the points within the cell's width limit whose
P fingers fit the P band.

The rows of the gap between the bands differ from those of an inverter,
because the route of the node between the stages crosses the first stage's
gates. The table below gives them, bottom to top.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Row
     - From
     - To
     - Bound by
   * - li1 route of the node between the stages
     - 1.24
     - 1.41
     - li.3, 0.17 below the pin row, with the N source contacts beside it
       stopping at 0.99
   * - licon of the second stage's gate contact
     - 1.425
     - 1.595
     - licon.14, 0.19 from the N band
   * - licon of the input contact, and the li1 of both pins
     - 1.58
     - 1.75
     - centred on the met1 track at 1.665, the highest that keeps the
       0.235 of licon.9 with psdm.5a from the P band

The pin row is as tall as an mcon, so pin A admits an mcon on a met1 track
(section 4.9) only because the row is centred on one. Against the P band, at
1.59 to 1.76, the row held an mcon only 0.010 off the track.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Values
   * - Ln and Lp, each
     - as for inv_1, with the longest length that fits the width limit for
       each total finger count, with and without the stepped column
   * - N finger width of each stage
     - 0.42, 0.54 and 0.66 um
   * - P finger width of each stage
     - the stage's N finger width times 1.0 to 3.0 in steps of 0.5
   * - fingers of buf_2
     - 1 or 2 in the first stage and 1 to 4 in the second, of which only
       one and one fit 6 sites
   * - fingers of clkbuf_4
     - 1 in the first stage and 2 to 4 in the second

Delay is the worse of rise and fall at ``ss_100C_3v00`` into the load of
section 5.2, a capacitor on X, with the input ramp of section 5.1. The bench
adds 0.30 fF on X for each finger of the second stage and none on the net
between the stages, which the bench cannot reach. Slew is the worse of the
output's rise and fall from 10 to 90 percent. A point meets its targets at
85 percent of the delay limit and, for clkbuf_4, of the transition limit.
The choice among those points and the comparison with the drawn cell follow
section 5.4.

The two buffers are drawn at the points below, which ``make sizing`` chose
with the code of commit ebbfc5b. After the pin row moved,
``make sizing-caloxa__buf_2`` and ``make sizing-caloxa__clkbuf_4`` chose the
same points with the code of commit bbe2d7e and wrote the reports in
``sizing/reports/``. The figures come from the schematic netlists with the
wiring estimate and, after the slash, from the netlists that
``signoff extract`` writes.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - buf_2
     - clkbuf_4
   * - Ln, Lp (um)
     - 0.8, 0.8
     - 0.72, 0.5
   * - First stage, Wn and Wp (um), fingers
     - 0.54, 1.35, 1
     - 0.54, 1.35, 1
   * - Second stage, Wn and Wp (um), fingers
     - 0.54, 1.35, 1
     - 0.54, 1.35, 4
   * - Width
     - 6 sites, 11.72 um2
     - 12 sites, 23.44 um2
   * - Delay, rise and fall (ns)
     - 0.722 / 0.775, 0.751 / 0.804
     - 0.607 / 0.684, 0.608 / 0.667
   * - Slew (ns)
     - 0.906 / 0.914
     - 0.505 / 0.522
   * - Leakage at A=0 and A=1 (pA)
     - 106.7, 106.7 on both
     - 318.9, 612.9 on both

The extracted delay of buf_2 is 89.3 percent of its 0.90 ns limit, since
extraction adds 7.1 percent. Its netlist holds 1.22 fF on the net between
the stages, which the bench leaves without wiring, and 0.37 fF on X against
the estimate of 0.30 fF. clkbuf_4 is held by its transition target of
0.51 ns. Extraction adds 12.6 percent to its delay and 3.4 percent to its
slew, with 2.75 fF on the net between the stages and 1.10 fF on X against
the estimate of 1.20 fF, which leaves them at 68.4 percent of the 1.00 ns
limit and 87.0 percent of the 0.60 ns limit. The worst-state leakage is
18 percent of the 0.60 nA limit of buf_2 and 51 percent of the 1.20 nA
limit of clkbuf_4. A test holds each committed report's extracted figures
to the cell's limits.

5.6 Tie cell
------------

conb_1 drives HI through the PMOS MP and LO through the NMOS MN. The gate of
MP, the net hold_low, is held low by the NMOS MNH, whose gate and drain are
both on hold_low and whose source is on VGND. The gate of MN, the net
hold_high, is held high by the PMOS MPH, whose gate and drain are both on
hold_high and whose source is on VPWR. Neither holder sees an output, so the
cell has one state from every start. At its operating point hold_low lies
at VGND and hold_high at VPWR, every device has its drain at its source's
potential, and the cell draws only the leakage of its junctions and of the
nwell under it. After a start the holders reach their rails by subthreshold
current alone. At ``ss_100C_3v00`` and -40 C, 1 ms after a ramp, hold_low
was still 0.21 V above VGND and hold_high 0.47 V below VPWR in a run of the
review of section 15 of the Caloxa design review, so the output devices
carry a load with a little less drive than at the operating point. The
bench of section 5.6.3 measures the outputs under load at that time.

The layout has two gate polys through both bands, as in a gate of two
inputs. The N band holds the drain of MNH, gate A, the VGND source that both
N devices share, gate B and the drain of MN. The P band holds the drain of
MP, gate A, the shared VPWR source, gate B and the drain of MPH, and it steps
at the shared source, since MP is wider than MPH. Gate A is hold_low and
gate B is hold_high. Each gate is contacted beside the drain of its holder
and joined to it on li1. The width is twice the side margin of 0.23 um,
twice the end contact of 0.265 um, the shared column and both gate lengths,
2.32 um at the chosen point, so conb_1 is 5 sites wide, 9.77 um2.

The limit of section 5.2 is 4 sites, 1.92 um, which would leave 0.325 um for
each gate against the least length of 0.5 um. No layout of four devices on
this template fits it, since the N band of 0.66 um holds only vertical gates.
The width is a listed miss, ``plan:spec:conb_1_width`` in
``signoff/pending``.

5.6.1 Rival
~~~~~~~~~~~

The rival is the cross-coupled pair that conb_1 was in the previous
release, kept in ``sizing/rivals/conb_pair.sch``. Its PMOS has its gate on
LO and its NMOS its gate on HI. Started with HI at 0 and LO at VDD and the
supply on, both devices are off, and the pair leaves that state by leakage
alone. Leakage falls steeply with temperature, so the escape is slowest when
cold. The rival has no layout, and every figure of it below comes from its
schematic netlist.

5.6.2 Sizing
~~~~~~~~~~~~

``make sizing-caloxa__conb_1`` runs ``sizing/tie.tcl``, which sweeps both
designs over one grid. Ln and Lp take 0.50, 0.60 and 0.70 um and the longest
that the budget allows, Wn takes 0.42, 0.54 and 0.66 um and Wp runs from 0.42
to 1.60 um. The holders keep the least width of 0.42 um and the length of the
output device whose gate poly they share. Of the 336 points, 25 of the held
design fit its budget of 5 sites and all 336 of the rival fit 4 sites.

At both sign-off corners the record measures the drop of HI below VPWR
while HI sources 10 uA, and the rise of LO above VGND while LO sinks 10 uA,
each output in a copy of its own. The target is 85 percent of the 100 mV
limit. Among the points that meet it, the record takes the lowest leakage at
``ff_125C_3v60``, then the smaller gate area. The leakage counts the current
from VPWR and VPB together, with the nwell junction under the cell's sites
added as the tap_1 bench adds it, since Magic extracts no well junction.
Every point leaks its well junction alone, so within a design the gate area
decides. Both designs take Ln 0.5, Wn 0.42, Lp 0.5 and Wp 1.26 um.

The record then starts each chosen point four times at both corners and at
-40, 25 and 125 C, for 100 ms each. The starts are every node at 0, every
node at VDD, the wrong state (HI, LO and the holders' gates at their wrong
rails) and a supply ramp of 10 us from rest. A start must end within 1 mV of
the rails, settled before half the run.

5.6.3 Power-up bench
~~~~~~~~~~~~~~~~~~~~

``char/benches/conb_power.spice`` runs four copies of the extracted conb_1
and four of the rival in one transient of 12 ms at each sign-off corner, at
-40, 25 and 125 C. Each start has its own supply, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Start
     - Supply
     - Time measured from
   * - wrong
     - on from the start, every node of each copy held at its wrong rail for
       the first operating point
     - 0
   * - fast
     - rises from rest in 10 us
     - 10 us
   * - slow
     - rises from rest in 10 ms
     - 10 ms
   * - brown
     - on in 10 us, falls to 0.4 V at 1 ms, stays 4 ms, returns at 5.02 ms
     - 5.02 ms

A copy is settled while HI is above 90 percent and LO below 10 percent of
its own supply. Its figure is the time from the end of its supply's last
edge to its last unsettled time step, or 0 when it was settled by then. A
copy that is still unsettled at the end of the run, or has an output more
than 1 mV from its rail there, prints no figure, so its row fails as not
measured. The rows ``conb_wrong_start``, ``conb_fast_ramp``,
``conb_slow_ramp`` and ``conb_brown_out`` hold conb_1 to 1 ms at every
corner and temperature. The rival's four rows carry the suffix ``_rival``
and are stretch rows, which gate nothing.

Two more copies of conb_1 start from the fast ramp, one with HI sourcing
10 uA and one with LO sinking 10 uA. The rows ``conb_high_output_start`` and
``conb_low_output_start`` hold the drop of HI and the rise of LO 1 ms after
the ramp to 100 mV, as the rows ``conb_high_output`` and
``conb_low_output`` hold them at the operating point.

5.6.4 Comparison
~~~~~~~~~~~~~~~~

The table below sets the two designs side by side. The output and leakage
figures come from ``sizing/reports/caloxa__conb_1.txt``, written by
``make sizing-caloxa__conb_1`` at commit a5dc603, on the schematic netlists
of both chosen points. The extracted conb_1 gives the same figures, and the
bench ``char/benches/conb.spice`` gives 57.795 and 80.536 mV for HI and
52.307 and 81.195 mV for LO on it. The designs agree because in each loaded
copy the gate of the loaded device sits at its rail in both.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - conb_1, held gates
     - rival, cross-coupled pair
   * - Width (sites and um2)
     - 5, 9.77
     - 4, 7.81
   * - HI drop at 10 uA, ``tt_025C_3v30`` and ``ss_100C_3v00`` (mV)
     - 57.79, 80.54
     - 57.79, 80.54
   * - LO rise at 10 uA, ``tt_025C_3v30`` and ``ss_100C_3v00`` (mV)
     - 52.31, 81.20
     - 52.31, 81.20
   * - Leakage at ``ff_125C_3v60`` with the well junction (pA)
     - 3.948
     - 3.158
   * - Starts of the record that miss its rule
     - none of 24
     - 2 of 24, the wrong start at -40 C at both corners

The table below gives the wrong start of the power-up bench, in us, from
``signoff sim signoff/central.toml conb_power`` at both corners at commit
b55b09b. From the fast, slow and brown starts both designs gave 0 at every
corner and temperature, settled by the end of the supply's last edge.

.. list-table::
   :header-rows: 1
   :widths: 26 12 31 31

   * - Corner
     - Temp (C)
     - conb_1, held gates
     - rival, cross-coupled pair
   * - ``tt_025C_3v30``
     - -40
     - 0.0001
     - not settled in 12 ms
   * - ``tt_025C_3v30``
     - 25
     - 0.0001
     - 207.5
   * - ``tt_025C_3v30``
     - 125
     - 0.0001
     - 0.92
   * - ``ss_100C_3v00``
     - -40
     - 0.0002
     - not settled in 12 ms
   * - ``ss_100C_3v00``
     - 25
     - 0.0002
     - 895.5
   * - ``ss_100C_3v00``
     - 125
     - 0.0002
     - 2.76

The same run gives the outputs of conb_1 under a load of 10 uA, 1 ms after
the ramp of 10 us, in mV, as below. At ``tt_025C_3v30`` and 25 C they lie
0.04 and 2.0 mV above the operating-point figures of the first table, since
the holders have not yet reached their rails. The highest, 87.8 mV, is LO at
the slow models and 125 C.

.. list-table::
   :header-rows: 1
   :widths: 30 14 28 28

   * - Corner
     - Temp (C)
     - HI drop
     - LO rise
   * - ``tt_025C_3v30``
     - -40
     - 51.0
     - 46.4
   * - ``tt_025C_3v30``
     - 25
     - 57.8
     - 54.3
   * - ``tt_025C_3v30``
     - 125
     - 70.5
     - 71.2
   * - ``ss_100C_3v00``
     - -40
     - 63.3
     - 58.9
   * - ``ss_100C_3v00``
     - 25
     - 69.6
     - 68.5
   * - ``ss_100C_3v00``
     - 125
     - 84.1
     - 87.8

In the record's runs of 100 ms the rival left the wrong state after 52.5 ms
at ``tt_025C_3v30`` and -40 C, and had not left it after 100 ms at
``ss_100C_3v00`` and -40 C, with HI at -0.06 V and LO at 2.82 V. Ramps of
10 us and 10 ms and the brown-out end right for both designs, because the
rising supply lifts HI through its coupling to VPWR.

Neither design meets both the 1 ms from every start and the 4 sites. conb_1
keeps the held design. A tie that can stay in its wrong state sets the wrong
level on every input that it ties, for as long as the state lasts, while the
held design costs one site, 1.95 um2, for each tie. The width stays a
listed miss.

6. Block budget
===============

Block B keeps its summed worst-state leakage under 60 nA at
``ff_125C_3v60``. It meets timing at ``ss_100C_3v00`` with a 1 MHz clock. The
leakage limits of section 5.2 are derived from this budget.

The budget below shows that the cell limits close for the wake-up timer and
its clock spine. The timer is a 16-bit counter with a compare against a
threshold input and a sticky wake flag.

.. list-table::
   :header-rows: 1
   :widths: 30 26 22 22

   * - Part
     - Cells
     - Limit each (nA)
     - Total (nA)
   * - count register and wake flag
     - 17 dfrtp_1
     - 1.20
     - 20.4
   * - next-state and compare logic
     - 31 xor2_1
     - 0.50
     - 15.5
   * - carry and reduction gates
     - 29 nand2_1 or nor2_1
     - 0.30
     - 8.7
   * - clock spine
     - 1 clkbuf_8 and 4 clkbuf_4
     - 2.40 and 1.20
     - 7.2
   * - drivers, ties and inverters
     - about 10
     - 0.30 to 1.20
     - 4.0
   * - taps, fillers and decap
     - about 40
     - 0.05 to 0.20
     - 2.0
   * - hold repair
     - at most 3 buf_2
     - 0.60
     - 1.8
   * - **Total**
     -
     -
     - **59.6**

The drivers row and the taps row are allotments, not counts times limits. One each of
inv_1, inv_2, inv_4, buf_2, buf_4 and conb_1 at their limits comes to 4.2 nA,
and each decap_4 at its limit draws more than a tap or a filler at theirs.
``make leakage`` therefore sums the measured worst-state leakage of every
instance of block B, and fails unless the sum stays under the block limit.

Buffers that the flow inserts to repair hold at the fast corner of
section 7.2 leak as well. They are allotted 1.8 nA, three buf_2 at their
limit, which brings the budget to 59.6 nA. ``make leakage`` lists the
instances that the repair added, and a repair that needs more than three
fails the budget.

7. Rules for parts not built yet
================================

The parts of this section come with later groups and tools. Their rules are
set now so that each part is built to them.

7.1 Leakage of sequential cells
-------------------------------

A sequential cell has a leakage state for each combination of its inputs and
its stored bit. Each state is set by a clocked or reset sequence. The stored
bit is confirmed at the storage node before the operating point that gives
the state's leakage, and again in that operating point. A state whose bit
does not read as set fails the run. The Liberty file lists one leakage entry
for each state, and the cell's worst-state leakage is the worst over all of
them.

The states of dfrtp_1 are counted below.

.. list-table::
   :header-rows: 1
   :widths: 20 30 30 20

   * - Reset
     - CLK and D
     - Stored bit
     - States
   * - released
     - each of the four combinations
     - 0 and 1
     - 8
   * - asserted
     - each of the four combinations
     - 0, forced by the reset
     - 4
   * - **Total**
     -
     -
     - **12**

7.2 Hold at the fast corner
---------------------------

Liberty is also written at ``ff_n40C_3v60``, process ff, 3.60 V and -40 C,
the fast end of the domain. Hold is easiest to meet at ``ss_100C_3v00``,
where CLK to Q is slowest, so a path that holds there can fail at ff, where
CLK to Q is shortest while wiring skew shrinks less. Block B's hold is
checked with this Liberty file and the block's extracted parasitics, and
every violation found there is repaired in the block before it is signed off.

The corner stays outside the locked limits, as ``ff_125C_3v60`` does. The
whole-library configuration adds it through a project file that it includes,
so that ``signoff``'s liberty and arcs checks judge its Liberty file. A
configuration of kind cells runs no slack check, so a project test fails on
any negative hold slack of block B at this corner.

Each limit names its own corner. Delay and transition are limited at
``ss_100C_3v00``, leakage at ``ff_125C_3v60`` and hold at ``ff_n40C_3v60``.
No delay limit is set at 125 C.

7.3 Guard ring of clkbuf_8
--------------------------

clkbuf_8 carries a guard ring within its width limit. A trial ring was drawn
on the row template between tap_1, inv_1 and itself, in three rows that share
rails, and judged by Magic, the kit's KLayout deck and the own check of
section 4.7. The trial and its results are given in "Guard ring trial on the
row template", which ``make ring-trial`` writes.

The trial shows that the full-width HVNTM stripe of section 4.4 admits no P
tap across the N band. A P ring side there either lies under the HVNTM stripe,
against the 0.185 of hvntm.6a, or breaks the stripe so that a lone tap_1
beside the ring keeps an HVNTM piece 0.48 wide, against the 0.7 of hvntm.1.
Neither of the kit's decks checks hvntm.6a on thick oxide, so both decks pass
the first case. The style that the template admits is the P tap band along
the VGND edge with an N ring round the P devices, and its variant in the
trial is clean.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Rule
   * - P guard
     - the P tap band along the VGND edge, with no side across the N band
   * - N ring
     - the N tap band along the VPWR edge and two sides down to 2.175, 0.17
       wide and inset 0.14 from the cell edge like the taps of tap_1
   * - Implant stripes
     - NSDM over the N sides, 0.13 past the tap, and the PSDM left at the
       cell edge between 1.665 and 2.045 is 0.38 tall
   * - P diffusion inside the ring
     - starts 0.27 from the N sides (diff/tap.3)
   * - Licons of the tap bands along the rails
     - one a site, on the site grid at the rail mcon positions, so that the
       bands of two flipped rows hold licons that coincide or keep apart

Whether a guard that rings only the P devices meets the purpose of the
clkbuf_8 ring is open, and so is a template whose HVNTM stripe leaves room for
a P ring. Both stay in ``signoff/pending`` until clkbuf_8 is drawn.

8. Timing and power views
=========================

8.1 Characterisation
--------------------

``char/characterise.tcl`` characterises one cell at one corner in one ngspice
process, on the netlist that ``signoff extract`` writes. The deck includes the
model library once, with the ``[spice]`` options of section 2.3, and a
``.control`` block loops over the index grid with ``alter`` on the input
source and the load. ``make lib`` runs one such process for each cell and
corner, and ``char/liberty.tcl`` then writes one Liberty file for each corner
into ``build/lib/``. The committed copies in ``lib/`` are held equal to them
by the ``rebuilt`` check.

The grid has seven input transitions and seven loads. The transitions are
the same for every cell, and the loads are set so that each cell's table
covers the load of its delay limit in section 5.2. The grids are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cell
     - Grid
   * - every cell with an input
     - transitions 0.05, 0.1, 0.3, 0.6, 1.2, 2.4 and 4.8 ns, 10 to 90 percent
   * - inv_1
     - loads 0.5, 1, 2, 4, 8, 16 and 32 fF
   * - buf_2
     - loads 1, 2.5, 5, 10, 20, 40 and 80 fF
   * - clkbuf_4
     - loads 2, 5, 10, 25, 50, 100 and 200 fF

Each item of the Liberty file is measured as the table below describes. The
input is a straight ramp from 0 to VDD, whose 10 to 90 percent time is the
table's transition. It rises at 1 ns and falls 30 ns later, and the run ends
at 62 ns.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Method
   * - Delay
     - from the input's crossing of 50 percent of VDD to the output's
   * - Transition
     - the output's time from 10 to 90 percent of VDD
   * - Settling
     - the output must lie within 1 percent of VDD of its rail at the end of
       each 30 ns window, or the run fails
   * - Pin capacitance
     - at 0.3 ns and the fourth load, the charge into the input over its
       swing for each edge, as ``rise_capacitance`` and
       ``fall_capacitance``, and their mean as ``capacitance``
   * - Internal energy
     - the charge from VPWR and VPB over each window times VDD, less the
       leakage of the state that the edge leaves over the window, and less
       the load's CV\ :sup:`2` where the output rises
   * - Leakage
     - (I(VPWR) + I(VPB)) times VDD at an operating point, in a copy of the
       cell for each state of its inputs, the inputs held from a source of
       their own

The charge of a gate input is not even over its swing, and a driver's delay
ends at the middle of the swing, so the whole-swing figure overstates the load
that sets the delay. On the bench of section 5.3 at ``ss_100C_3v00``, the slow
tables give inv_1 0.5429 and 0.5234 ns into four of its pin capacitances,
against 0.5008 and 0.4652 ns into four real inv_1 inputs, 8 and 13 percent
long. The charge up to the middle of the swing over half the swing gives
0.4844 and 0.4539 ns, 3.3 and 2.4 percent short. The characteriser keeps that
figure in its results and the Liberty files keep the whole swing, because the
arcs check of ``signoff`` holds each capacitance within a factor of 1.35 of the
whole-swing charge and the falling figure of buf_2 to the middle is 1.375
under it (design review, row W2). A timer therefore reads gate loads of
these cells as slightly heavy, which lengthens delays. That is pessimistic for
setup and optimistic for hold, so the hold check of section 7.2 must allow for
it.

The energy of an edge includes the charge that the input couples through the
gates into VPWR. A rising input returns that charge and a falling input
draws it again, so the fall energy of inv_1 is negative at fast inputs, while
rise and fall together give the energy of a cycle.

ngspice 45 ends some runs of the grid with a time step of about 1e-23 s at
the stop time and calls the run aborted, after every measured window. The
characteriser lets that failure through only at the stop time and with a step
under 1e-20 s. Any other stall fails the cell. When the last run of a deck ends
that way, ngspice in batch mode also says that no simulation ran and exits 1,
and ``char::simulate`` lets that exit through only with that stop and the
whole of that complaint.

The characteriser handles cells of one input and cells of none. A cell of more
inputs stops the run with a message, so the side states of section 7 come
with the logic group.

8.2 Liberty file
----------------

Each Liberty file has the library name ``caloxa__`` and the corner's name, the
corner's operating conditions, and the units below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Unit
   * - time
     - 1 ns
   * - capacitance
     - 1 pF
   * - leakage power
     - 1 pW
   * - internal energy
     - 1 pJ, capacitance unit times volt squared
   * - voltage, current, resistance
     - 1 V, 1 mA, 1 kohm

Delay thresholds are 50 percent of VDD and transition thresholds 10 and
90 percent, with a slew derate of 1. The pg_pins are VPWR (primary power),
VGND (primary ground), VPB (nwell) and VNB (pwell), each with a voltage map
at its rail. tap_1 has VPWR and VGND only.

Every cell with an input has a ``leakage_power`` entry with a ``when`` for
each state of its inputs, and ``cell_leakage_power`` is the worst of them.
conb_1 and tap_1 have one entry without a ``when``. An entry is printed to
five significant digits.

8.3 Verilog models
------------------

``char/verilog.tcl`` writes a model of each cell into ``build/verilog/``
from the typical Liberty file alone, where Caloxa Architecture, section 4,
names both files as its input (design review, row Q4). The ports follow the
order of the CDL, with the
supplies as ``inout`` ports. Each output is a continuous assignment of its
Liberty function. Each arc gets a specify path whose rise and fall delays are
the ``cell_rise`` and ``cell_fall`` entries at the third transition, 0.3 ns,
and the fourth load. A cell without arcs has no specify block. ``tests/verilog.test`` reads each delay back from the
Liberty file through the Liberty reader and holds it to its entry.

8.4 Leakage check
-----------------

``char/check_leakage.tcl`` judges each Liberty file with one ngspice deck. The
deck holds a copy of every cell for each ``leakage_power`` entry, with its
inputs at the entry's state, and runs one operating point at the file's
corner. An entry fails when it differs from its operating point by more than
1 percent and by more than 1e-3 pW. The check also fails on a state of the
inputs with no entry, a state given twice, a ``cell_leakage_power`` that is
not the worst entry, a missing or garbled file or netlist, and any ngspice
error or unread line. ``make check-leakage`` runs it on both files, and
``make test`` runs that target.

The floor of 1e-3 pW lies above the rounding of ngspice's supply currents.
The VPB currents come out as whole multiples of 2\ :sup:`-56` A, and the same
inv_1 state at tt reads 4.9403e-3 pW in one deck and 4.9861e-3 pW in another.
conb_1 and tap_1 at tt lie under the floor, so only the floor judges them.

A test runs the check's deck at the sign-off gmin and at a tenth of it on
the extracted netlists at tt (Design review of the architecture, R4). The
largest move of an entry was 0.06 percent, for inv_1 in state A.

8.5 Figures
-----------

The table below gives the figures of ``make -j6 lib`` on the project's
eight-core machine, shared with other runs, with the characteriser and
Liberty writer of commit 697e33d. Delays are at 0.3 ns and the fourth load of the
cell's grid. Capacitance is given as the Liberty's rising and falling
figures, then the rising and falling figures to the middle of the swing. The
time is the characteriser's wall time for the cell and corner.

.. list-table::
   :header-rows: 1
   :widths: 12 16 8 16 20 16 12

   * - Cell
     - Corner
     - Load
     - Delay, rise and fall
     - Capacitance, whole rise and fall, to the middle rise and fall
     - Worst leakage
     - Time
   * - tap_1
     - tt_025C_3v30
     -
     -
     -
     - 0 pW
     - 6.2 s
   * - inv_1
     - tt_025C_3v30
     - 4 fF
     - 0.2133, 0.1911 ns
     - 3.348, 3.348, 2.875, 2.741 fF
     - 0.696 pW, A low
     - 21.7 s
   * - buf_2
     - tt_025C_3v30
     - 10 fF
     - 0.4236, 0.4480 ns
     - 5.508, 5.509, 4.910, 4.003 fF
     - 1.113 pW
     - 34.9 s
   * - clkbuf_4
     - tt_025C_3v30
     - 25 fF
     - 0.4313, 0.4112 ns
     - 4.389, 4.389, 3.741, 3.327 fF
     - 6.099 pW, A high
     - 64.8 s
   * - conb_1
     - tt_025C_3v30
     -
     -
     -
     - 8.6e-6 pW
     - 6.5 s
   * - tap_1
     - ss_100C_3v00
     -
     -
     -
     - 0 pW
     - 6.0 s
   * - inv_1
     - ss_100C_3v00
     - 4 fF
     - 0.2698, 0.2624 ns
     - 3.304, 3.303, 2.807, 2.685 fF
     - 15.04 pW, A low
     - 20.6 s
   * - buf_2
     - ss_100C_3v00
     - 10 fF
     - 0.5812, 0.6121 ns
     - 5.428, 5.433, 4.718, 3.919 fF
     - 24.37 pW
     - 32.7 s
   * - clkbuf_4
     - ss_100C_3v00
     - 25 fF
     - 0.5880, 0.5474 ns
     - 4.316, 4.317, 3.645, 3.251 fF
     - 120.3 pW, A high
     - 67.3 s
   * - conb_1
     - ss_100C_3v00
     -
     -
     -
     - 8.3e-5 pW
     - 6.3 s

The two states of buf_2 differ in the sixth digit at both corners. tap_1's
extracted netlist holds no device, since its only current is the well
junction, which the Liberty files leave out and the tap bench of section 5.3
adds.

9. Block A
==========

9.1 Design
----------

Block A proves the central cells in a placed and routed block. Its top cell
``caloxa_spine`` is the clock spine of ``block/spine/spine.v``, a structural
netlist of the five central cells and nothing else. One clkbuf_4 takes the
clock pin and drives the net ``clk_root``, which feeds four clkbuf_4
branches, one inv_1 and two buf_2. conb_1 gives the tie outputs. The
instances are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 38

   * - Instance
     - Cell
     - Input
     - Output
   * - ``root``
     - clkbuf_4
     - ``clk``
     - ``clk_root``
   * - ``branch_0`` to ``branch_3``
     - clkbuf_4
     - ``clk_root``
     - ``clk_out[0]`` to ``clk_out[3]``
   * - ``invert``
     - inv_1
     - ``clk_root``
     - ``clk_n``
   * - ``drive_0`` and ``drive_1``
     - buf_2
     - ``clk_root``
     - ``clk_buf[0]`` and ``clk_buf[1]``
   * - ``tie``
     - conb_1
     -
     - ``tie_hi`` and ``tie_lo``

The ports of the block are given below. The supply pins lie on the met4
straps of section 9.3. ``place_pins`` puts the signal pins on the die's
edges, on met3 at the left and right and on met2 at the top and bottom.

.. list-table::
   :header-rows: 1
   :widths: 20 14 16 50

   * - Port
     - Direction
     - Layer
     - Function
   * - ``clk``
     - input
     - met3
     - clock
   * - ``clk_out[3:0]``
     - output
     - met3
     - buffered clock, one for each branch
   * - ``clk_n``
     - output
     - met3
     - inverted clock
   * - ``clk_buf[1:0]``
     - output
     - met3
     - clock through buf_2
   * - ``tie_hi``
     - output
     - met2
     - constant 1, on the top edge
   * - ``tie_lo``
     - output
     - met3
     - constant 0
   * - ``VPWR``, ``VGND``
     - inout
     - met4
     - supply and ground, which also bias the wells

9.2 Flow
--------

``make block`` builds the block from an empty run folder,
``build/block/spine/``, in the steps below. Each step removes its outputs
before it starts, so that a failed step leaves none.

.. list-table::
   :header-rows: 1
   :widths: 12 20 68

   * - Tool
     - Script
     - Work
   * - Yosys
     - ``block/synth.tcl``
     - reads the netlist against the typical Liberty, with the cells as
       black boxes, stops on an unknown cell or a net driven twice or not
       at all, and writes ``synth.v``
   * - OpenROAD
     - ``block/flow.tcl``
     - reads the kit's technology LEF ``sky130_fd_sc_hd__nom.tlef`` where
       the kit keeps it, the site LEF and the cell LEFs, builds the
       floorplan and power grid, places, routes, fills and extracts, and
       writes ``final.odb``, ``final.def``, ``final.v``, ``final.spef`` and
       ``area.txt``
   * - Magic
     - ``block/gds.tcl``
     - reads the technology LEF for its vias, then the DEF with each cell
       from its ``.mag``, and writes ``final.gds``
   * - OpenSTA
     - ``block/timing.tcl``
     - times the block at ``ss_100C_3v00`` and writes
       ``reports/timing_ss_100C_3v00.txt``

OpenROAD runs on one thread with the routing seed of
``block/spine/floorplan.tcl``, and two runs write the same DEF, area report
and timing report. The flow stops if detailed routing leaves a violation or
if ``check_antennas`` finds one, because the routed check of ``signoff``
leaves antennas out. Parasitics come from OpenROAD's RCX with the rules file
of the flow scripts' sky130hd platform, read where it lies under
``$FLOW_HOME``.

9.3 Floorplan
-------------

The floorplan is built of whole sites and rows of section 4.1. The figures
are set in ``block/spine/floorplan.tcl`` and given below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Core
     - 6 rows of 44 sites, 21.12 by 24.42 um, the first row unflipped
   * - Die
     - 30.72 by 32.56 um, with 10 sites and one row between core and edge
   * - Tracks
     - the generated track file of section 4.2
   * - Row ends
     - tap_1 at both ends of every row
   * - Taps
     - ``tapcell -distance 7``, which sets a checkerboard with taps at
       most 13.92 um apart along each row, inside the 14 um of section 4.5
   * - Rails
     - met1, 0.48 um wide, on every row edge
   * - Straps
     - met4, 1.60 um wide, VPWR and VGND alternating 5.28 um apart, the
       first centred 3.00 um from the core's left edge, joined to every
       rail through via stacks, and carrying the supply pins
   * - Signal pins
     - met3 on the left and right edges of the die, met2 on the top and
       bottom edges
   * - Routing layers
     - met1 to met4
   * - Placement density
     - 0.50
   * - Filler
     - tap_1 in every empty site after routing, its supply pins joined to
       VPWR and VGND by a second ``global_connect``

9.4 Magic's note on HVI
-----------------------

Magic counts what it cannot read or write as feedback, and goes on. The GDS
step therefore fails on any feedback entry but one kind. tap_1's P tap,
drawn alone, grows an HVI stub of 0.84 by 0.84 um that reaches 0.18 um past
its side. In a row the neighbouring cells' HVI swallows the stub. At each
row end on a VGND edge the stub stands out of the row, where Magic's
hierarchical output finds that the cell and the block disagree on HVI and
keeps the cell's shape. Block A gives eight such entries, on the four VGND
edges at both ends of the rows. The step prints each entry with its place
and lets it through, and the GDS that it writes is the one that the routed
check of ``signoff`` and the own deck of section 4.7 judge.

9.5 Timing
----------

``block/timing.tcl`` times the routed netlist in OpenSTA with the slow
Liberty, the extracted parasitics and the constraints of
``block/spine/spine.sdc``, which are given below. Each output's delay limit
is the sum of the delay limits of section 5.2 of the cells on its path,
with clkbuf_4 at 1.00 ns, buf_2 at 0.90 ns and inv_1 at 0.60 ns. The
parasitics come from the one nominal model of the RCX rules file, so the
report has no slow wire corner.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Constraint
     - Value
   * - Clock on ``clk``
     - 1000 ns period, 1 MHz
   * - Input transition of ``clk``
     - 0.3 ns, the input ramp of section 5.1
   * - Load on each ``clk_out``
     - 50 fF, the load of clkbuf_4's rows in section 5.2
   * - Load on each ``clk_buf``
     - 20 fF, the load of buf_2's rows
   * - Load on ``clk_n``
     - 13 fF, four inv_1 inputs of 3.30 fF each in the slow Liberty
   * - Delay from ``clk`` to each ``clk_out``
     - 2.00 ns at most, through two clkbuf_4
   * - Delay from ``clk`` to each ``clk_buf``
     - 1.90 ns at most, through clkbuf_4 and buf_2
   * - Delay from ``clk`` to ``clk_n``
     - 1.60 ns at most, through clkbuf_4 and inv_1
   * - Transition of each ``clk_out``
     - 0.60 ns at most, the transition limit of clkbuf_4

The step stops in any of the cases below, and then writes no report.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Reason
   * - An output carries less load than ``block/spine/floorplan.tcl`` gives
       it, 50, 20 and 13 fF as in the table above
     - a load lost from the constraints would shorten both the report's
       arrivals and those of the second simulation of section 9.6
   * - A driver other than the supply ports lacks parasitics
     - its net would be timed without its wire
   * - A pin breaks a slew, capacitance or fanout limit of the Liberty or
       the constraints
     - the tables hold no figure past their limits
   * - The worst slack is negative
     - an output arrives later than its limit

Each clock output is timed from both edges of ``clk``, and the report
names the launching edge of each arrival. The tie outputs carry no timing
arc, and block A has no register, so the report holds no hold check. The
arrivals are given below, as the delay from the launching edge of ``clk``.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Output
     - From the rising clock (ns)
     - From the falling clock (ns)
   * - ``clk_out[0]``
     - 1.3367
     - 1.3027
   * - ``clk_out[1]``
     - 1.3386
     - 1.3053
   * - ``clk_out[2]``
     - 1.3328
     - 1.2975
   * - ``clk_out[3]``
     - 1.3364
     - 1.3025
   * - ``clk_n``
     - 1.2081
     - 1.2107
   * - ``clk_buf[0]``
     - 1.4387
     - 1.4502
   * - ``clk_buf[1]``
     - 1.4832
     - 1.4938

The worst slack is 0.3893 ns, on ``clk_n`` from the falling clock, against
its limit of 1.60 ns. The four branch outputs lie within 5.8 ps of each
other from the rising clock and within 7.8 ps from the falling clock.

OpenSTA leaves the pins of a clock network out of its slew and capacitance
checks, and every net of block A but the tie outputs belongs to the clock
network. The script therefore judges the limits before it defines the
clock. OpenSTA's violation counts let a load 0.6 fF over inv_1's limit
through that its own report marks, so the worst slack of each limit
decides. The slew nearest its limit is 0.5665 ns on ``clk_out[1]`` against
0.60 ns, and the load nearest its limit is 14.6 fF on ``invert/Y`` against
32 fF.

9.6 Timing against a second simulation
--------------------------------------

``signoff`` re-simulates each cell's Liberty tables but not a block's paths
with their wires. ``block/path_bench.tcl`` therefore simulates the whole of a
block in one ngspice run at ``ss_100C_3v00`` and holds each arrival of the
block's timing report to that run. ``make check-block-timing`` runs it on
every block, and ``make test`` runs that target.

The deck holds every instance of the routed netlist ``final.v`` as its
extracted netlist, with the models, corner, options and ngspice settings of
the characteriser. Each net is one node that carries its total capacitance
from the SPEF to ground, so the wire resistance is left out. The port loads
and the input transition come from the block's SDC. The clock rises at 1 ns
and falls 30 ns later, and each edge is a ramp whose 10 to 90 percent time is
the input transition.

For each output that the clock reaches and each launching edge, the bench
measures the time from the clock at 50 percent of VDD to the output at
50 percent. It compares that time with the report's arrival from the same
launch, which the report names. A path fails when the two differ by more
than 10 percent of the ngspice figure, which a doubled or halved arrival
exceeds by far. The two launches of one output arrive 0.2 to 2.7 percent
apart, so the limit cannot show a swapped edge. The bench therefore fails a
path whose output ends its window away from the rail that the path's sense
sets.

The bench also fails on a missing or garbled block netlist, extracted
netlist, SPEF or report, on missing constraints or an SDC command that it
does not read, and on a missing Liberty file or one with other thresholds. It
fails on a net without parasitics, without a driver or with two, on an output
that the clock reaches but the report leaves out, on a failed measure and on
any ngspice line that the characteriser does not know.
``tests/path_bench.test`` holds each of these cases.

ngspice in batch mode exits 1 when its last transient ends in the stop one
rounding step short of the stop time that the characteriser excuses, and
says that no simulation ran, though every measure was printed. A load of
13.1 fF on ``clk_n`` brings this about. The bench runs its deck through
``char::simulate``, the characteriser's own run procedure, which lets that
exit through only together with that stop and the whole of that complaint.

The table below gives the figures of ``make check-block-timing`` at commit
5667210 on block A, built by ``make block`` at the same commit. The bench
took 9.5 s.

.. list-table::
   :header-rows: 1
   :widths: 20 16 20 20 24

   * - Output
     - Launch
     - OpenSTA
     - ngspice
     - Difference
   * - clk_buf[0]
     - rise
     - 1.4387 ns
     - 1.4230 ns
     - 1.10 percent
   * - clk_buf[0]
     - fall
     - 1.4502 ns
     - 1.4194 ns
     - 2.17 percent
   * - clk_buf[1]
     - rise
     - 1.4832 ns
     - 1.4679 ns
     - 1.04 percent
   * - clk_buf[1]
     - fall
     - 1.4938 ns
     - 1.4636 ns
     - 2.07 percent
   * - clk_n
     - rise
     - 1.2081 ns
     - 1.2067 ns
     - 0.12 percent
   * - clk_n
     - fall
     - 1.2107 ns
     - 1.1996 ns
     - 0.93 percent
   * - clk_out[0]
     - rise
     - 1.3367 ns
     - 1.3288 ns
     - 0.59 percent
   * - clk_out[0]
     - fall
     - 1.3027 ns
     - 1.2752 ns
     - 2.16 percent
   * - clk_out[1]
     - rise
     - 1.3386 ns
     - 1.3309 ns
     - 0.58 percent
   * - clk_out[1]
     - fall
     - 1.3053 ns
     - 1.2779 ns
     - 2.14 percent
   * - clk_out[2]
     - rise
     - 1.3328 ns
     - 1.3247 ns
     - 0.61 percent
   * - clk_out[2]
     - fall
     - 1.2975 ns
     - 1.2698 ns
     - 2.18 percent
   * - clk_out[3]
     - rise
     - 1.3364 ns
     - 1.3289 ns
     - 0.57 percent
   * - clk_out[3]
     - fall
     - 1.3025 ns
     - 1.2752 ns
     - 2.14 percent

OpenSTA reads every path longer than ngspice, by 0.12 to 2.18 percent. That
is the direction in which the whole-swing pin capacitance of section 8.1
moves a delay, and the bench does not separate it from other causes.

9.7 Results
-----------

The figures below come from ``make block`` at commit 5667210 on the
project's eight-core machine, from an empty run folder with the views
already built, and from ``signoff run signoff/central.toml``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Instances
     - 192, of which 9 are logic cells, 22 are tap_1 row ends and taps,
       and 161 are tap_1 filler
   * - Logic cells
     - 5 clkbuf_4, 2 buf_2, 1 inv_1, 1 conb_1
   * - Die area
     - 1000.2432 um2
   * - Core area
     - 515.7504 um2
   * - Placed before fill
     - 201.2208 um2, of which the logic cells are 158.2416 um2
   * - Utilisation before fill
     - 39.0152 percent, or 30.68 percent for the logic cells alone
   * - Detailed routing
     - no violation after the first iteration
   * - Antennas
     - no violation
   * - Worst slack at ``ss_100C_3v00``
     - 0.3893 ns, on ``clk_n`` against its limit of 1.60 ns
   * - Wall time of ``make block``
     - 1.7 s, of which OpenROAD took 1.0 s and Magic 0.6 s
   * - routed check of ``signoff``
     - 8 of 8 items pass, the five cells used as drawn, lvs with 34
       devices, and drc in Magic's rules and the kit's KLayout deck

9.8 Own checks of the block
---------------------------

The project's own checks and tests of block A are listed below. ``make
test`` runs each of them.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Check or test
     - What it holds
   * - ``make check-masters``
     - ``block/masters.tcl`` lists the masters of the block's database and
       fails on a row cell of ``signoff/central.toml`` with no instance and
       on a master that is no row cell. ``tests/block_masters.test`` holds
       it to small DEF cases, one of them with buf_2 missing.
   * - ``make check-block-timing``
     - the second simulation of section 9.6
   * - ``tests/block_area.test``
     - works out every figure of ``area.txt`` from the DEF and the LEF
       sizes, each within 0.01 percent and the counts exactly
   * - ``tests/block_taps.test``
     - the widest gap between taps of each row, 13.92 um, within 14 um
   * - ``tests/block_gds.test``
     - the GDS step's checks of section 9.4 and a DEF with one cell that
       Magic cannot find
   * - ``tests/block_timing.test``
     - the timing step's Liberty limits, with loads on ``clk_n`` just
       under and just over inv_1's limit, and its parasitics check
   * - ``make rules``
     - the own deck of section 4.7 on the block's GDS

Two faults of ``signoff/central.toml`` plant a netlist without the two
buf_2 drivers. The first fails the routed check of ``signoff``, and the
second makes ``make check-masters`` name caloxa__buf_2 as missing.
