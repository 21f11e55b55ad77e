# ----------------------------------------------------------------------
# lef.tcl   Write the LEF abstract and GDS of one cell
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] template.tcl]

set cell   $env(CALOXA_CELL)
set magdir $env(CALOXA_MAG)
set lefdir $env(CALOXA_LEF)
set gdsdir $env(CALOXA_GDS)

if {[catch {
    snap internal
    drc off
    addpath $magdir
    load $cell -dereference
    select top cell

    property LEFclass    "CORE"
    property LEFsite     $template::site_name
    property LEFsymmetry "X Y"

    # Write the abstract without -hide. Magic 8.3.629 reads an
    # uninitialised rectangle on that path and crashes at random.
    file mkdir $lefdir $gdsdir
    lef write [file join $lefdir $cell.lef]
    gds write [file join $gdsdir $cell.gds]
} message]} {
    puts stderr "lef.tcl: $cell: $message"
    exit 1
}
quit -noprompt
