# ----------------------------------------------------------------------
# gds.tcl   Write a routed block's GDS from its DEF in Magic
# ----------------------------------------------------------------------
#
# Run through layout/magic_step.tcl from the project's root, with
# CALOXA_BLOCK naming the folder under block/ and CALOXA_RUN the run
# folder.

foreach name {CALOXA_BLOCK CALOXA_RUN PDK_ROOT PDK} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "gds.tcl: $name is not set"
    }
}
set run $::env(CALOXA_RUN)
source [file join block $::env(CALOXA_BLOCK) floorplan.tcl]
set top $floorplan::top
set gds [file join $run final.gds]
file delete $gds

set tech_lef [file join $::env(PDK_ROOT) $::env(PDK) \
    libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]

drc off
snap internal

# The technology LEF gives the vias that the DEF names, and the cells
# come from their .mag views, never from their LEF abstracts
lef read $tech_lef
addpath build/mag
def read [file join $run final.def]
load $top
select top cell

gds write $gds

# Magic counts what it could not read or write as feedback entries and
# goes on, so an entry stops the step. One kind is let through and
# printed. tap_1's P tap alone grows an HVI stub of 0.84 um, which the
# rows merge away, and the stub left at each row end on a VGND edge
# makes Magic say that parent and child disagree on HVI. The GDS keeps
# the stub, and the DRC of the routed check judges it.
set known {^CIF error in cell \S+, layer HVI: parent and child disagree on CIF$}

# Feedback text reaches Tcl only through a saved feedback script, in
# which each entry is a box line followed by its message
set saved [file join $run gds_feedback.tcl]
file delete $saved
feedback save $saved
set handle [open $saved r]
set lines [split [read $handle] \n]
close $handle

set others 0
set where {}
foreach line $lines {
    if {[regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
        set where [lmap value [list $x1 $y1 $x2 $y2] {
            format %.3f [expr {$value * [cif scale out]}]
        }]
    } elseif {[regexp {^feedback add "(.*)" \S+$} $line -> why]} {
        if {[regexp $known $why]} {
            puts "gds.tcl: HVI stub at $where um: $why"
        } else {
            puts stderr "gds.tcl: $why at $where um"
            incr others
        }
    } elseif {[string trim $line] ne ""} {
        puts stderr "gds.tcl: unparsed feedback line: $line"
        incr others
    }
}
if {$others > 0} {
    file delete $gds
    error "gds.tcl: Magic reported $others problems while reading the DEF or writing the GDS"
}
