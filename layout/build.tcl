# ----------------------------------------------------------------------
# build.tcl   Draw one cell in Magic and save its view
# ----------------------------------------------------------------------
#
# Called through layout/magic_step.tcl with CALOXA_STEP=layout/build.tcl
# and CALOXA_CELL, CALOXA_CDL and CALOXA_OUT in the environment.

source [file join [file dirname [info script]] devices.tcl]

set cell   $env(CALOXA_CELL)
set cdl    $env(CALOXA_CDL)
set output $env(CALOXA_OUT)

# ----------------------------------------------------------------------
# Draw
# ----------------------------------------------------------------------

if {[catch {
    snap internal
    drc off
    cellname rename (UNNAMED) $cell
    source [file join [file dirname [info script]] $cell.tcl]
    draw [dev::read_cdl $cdl $cell]

    file mkdir $output
    save [file join $output $cell.mag]
} message]} {
    puts stderr "build.tcl: $cell: $message"
    puts stderr $::errorInfo
    exit 1
}

# ----------------------------------------------------------------------
# Mask hints and fixed timestamp
# ----------------------------------------------------------------------

set magfile [file join $output $cell.mag]
if {[catch {dev::write_hints $magfile} message]} {
    puts stderr "build.tcl: $cell: $message"
    exit 1
}
set handle [open $magfile r]
set text [read $handle]
close $handle
regsub -line {^timestamp [0-9]+$} $text {timestamp 0} text
set handle [open $magfile w]
puts -nonewline $handle $text
close $handle
quit -noprompt
