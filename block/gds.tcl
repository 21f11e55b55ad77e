# ----------------------------------------------------------------------
# gds.tcl   Write a routed block's GDS from its DEF in Magic
# ----------------------------------------------------------------------
#
# Run through layout/magic_step.tcl from the project's root, with
# CALOXA_BLOCK naming the folder under block/, CALOXA_BUILD the build
# folder and CALOXA_RUN the run folder.

source [file join [file dirname [file normalize [info script]]] environment.tcl]
environment::require {CALOXA_BLOCK CALOXA_BUILD CALOXA_RUN}
set run $::env(CALOXA_RUN)
source [file join block $::env(CALOXA_BLOCK) floorplan.tcl]
set top $floorplan::top
set gds [file join $run final.gds]
file delete $gds
source block/magic_feedback.tcl

drc off
snap internal

# The technology LEF gives the vias that the DEF names, and the cells
# come from their .mag views, never from their LEF abstracts
lef read [environment::tech_lef]
addpath [file join $::env(CALOXA_BUILD) mag]
def read [file join $run final.def]
load $top
select top cell

# Magic drops a component whose cell it cannot find and only prints an
# error, so the instances must all be there
set handle [open [file join $run final.def] r]
set def [read $handle]
close $handle
if {![regexp -line {^COMPONENTS (\d+) ;$} $def -> components]} {
    error "gds.tcl: the DEF has no COMPONENTS line"
}
set instances [llength [cellname list childinst $top]]
if {$instances != $components} {
    error "gds.tcl: Magic placed $instances of the DEF's $components components"
}

gds write $gds

# Magic counts what it could not read or write as feedback entries and
# goes on, so an entry stops the step. The one kind that magic_feedback
# knows is printed and let through, and the DRC of the routed check
# judges the GDS that holds it. Feedback text reaches Tcl only through a
# saved feedback script.
set saved [file join $run gds_feedback.tcl]
file delete $saved
feedback save $saved
if {[catch {
    set verdict [magic_feedback::judge [magic_feedback::read_entries $saved [cif scale out]]]
} message]} {
    file delete $gds
    error "gds.tcl: $message"
}
foreach entry [dict get $verdict stubs] {
    lassign $entry where why
    puts "gds.tcl: HVI stub at $where um: $why"
}
foreach entry [dict get $verdict others] {
    lassign $entry where why
    puts stderr "gds.tcl: $why at $where um"
}
if {[llength [dict get $verdict others]] > 0} {
    file delete $gds
    error "gds.tcl: Magic reported [llength [dict get $verdict others]] problems while reading the DEF or writing the GDS"
}
