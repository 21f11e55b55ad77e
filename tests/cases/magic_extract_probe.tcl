# ----------------------------------------------------------------------
# magic_extract_probe.tcl   Devices extracted with and without a GDS write
# ----------------------------------------------------------------------

set cell   $env(CALOXA_CELL)
set output $env(CALOXA_OUT)

if {[catch {
    cd $output
    load $cell
    if {$env(CALOXA_ORDER) eq "gds"} {
        gds write $cell.gds
    }
    extract all
    ext2spice lvs
    ext2spice -o [file join $output $cell.spice]
} message]} {
    puts "probe: $message"
    exit 1
}
puts "probe: done"
quit -noprompt
