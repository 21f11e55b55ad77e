# ----------------------------------------------------------------------
# flow.tcl   Place and route one proving block in OpenROAD
# ----------------------------------------------------------------------
#
# Run as: openroad -no_init -threads 1 -exit block/flow.tcl, from the
# project's root, with CALOXA_BLOCK naming the folder under block/,
# CALOXA_BUILD the build folder that holds the views and CALOXA_RUN the
# run folder that receives every output.

source [file join [file dirname [file normalize [info script]]] environment.tcl]
environment::require {CALOXA_BLOCK CALOXA_BUILD CALOXA_RUN FLOW_HOME}
set block $::env(CALOXA_BLOCK)
set run   $::env(CALOXA_RUN)
set build $::env(CALOXA_BUILD)
source [file join block $block floorplan.tcl]

# Outputs go first, so that a failed run leaves none behind
set outputs {final.odb final.def final.v final.spef area.txt}
foreach name $outputs {
    file delete [file join $run $name]
}

# ----------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------

set rc_rules [file join $::env(FLOW_HOME) platforms sky130hd rcx_patterns.rules]
if {![file readable $rc_rules]} {
    error "flow.tcl: cannot read $rc_rules"
}

read_lef [environment::tech_lef]
read_lef [file join $build lef caloxa_site.lef]
foreach lef [lsort [glob [file join $build lef caloxa__*.lef]]] {
    read_lef $lef
}
read_liberty [file join $build lib caloxa__ss_100C_3v00.lib]
read_verilog [file join $run synth.v]
link_design $floorplan::top

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

set site NULL
foreach lib [[ord::get_db] getLibs] {
    if {[$lib findSite caloxa_site] ne "NULL"} {
        set site [$lib findSite caloxa_site]
    }
}
if {$site eq "NULL"} {
    error "flow.tcl: no LEF defines caloxa_site"
}
set site_width  [ord::dbu_to_microns [$site getWidth]]
set site_height [ord::dbu_to_microns [$site getHeight]]

set core_left   [expr {$floorplan::margin_sites * $site_width}]
set core_bottom [expr {$floorplan::margin_rows * $site_height}]
set core_right  [expr {$core_left + $floorplan::sites * $site_width}]
set core_top    [expr {$core_bottom + $floorplan::rows * $site_height}]
set die_right   [expr {$core_right + $core_left}]
set die_top     [expr {$core_top + $core_bottom}]

initialize_floorplan -site caloxa_site \
    -die_area  [list 0 0 $die_right $die_top] \
    -core_area [list $core_left $core_bottom $core_right $core_top]
source [file join $build block tracks.tcl]

# Every row begins and ends with tap_1, and taps stand inside it
tapcell -distance $floorplan::tap_distance \
    -tapcell_master caloxa__tap_1 -endcap_master caloxa__tap_1

# ----------------------------------------------------------------------
# Power grid
# ----------------------------------------------------------------------
#
# The met1 rails of the rows, joined by met4 straps that carry the pins

add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect

set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins {met4}
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width $floorplan::strap_width \
    -pitch $floorplan::strap_pitch -offset $floorplan::strap_offset
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

global_placement -skip_io -density $floorplan::density
place_pins -hor_layers met3 -ver_layers met2
global_placement -density $floorplan::density
detailed_placement
check_placement -verbose

# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------

set_routing_layers -signal met1-met4
global_route
detailed_route -or_seed $floorplan::route_seed -droute_end_iter 64 \
    -output_drc [file join $run route_drc.rpt]

set violations [detailed_route_num_drvs]
if {$violations != 0} {
    error "flow.tcl: detailed routing left $violations violations"
}

# The routed check of signoff leaves antennas out, so the flow judges
# them against the technology LEF's ratios
check_antennas
set antennas [ant::antenna_violation_count]
if {$antennas != 0} {
    error "flow.tcl: check_antennas found $antennas violations"
}

# ----------------------------------------------------------------------
# Fill and area
# ----------------------------------------------------------------------

set core_area [expr {($core_right - $core_left) * ($core_top - $core_bottom)}]
set placed    [rsz::design_area]

filler_placement caloxa__tap_1
check_placement -verbose

# The filler comes after the first global_connect, so its supply pins
# join the nets only now
global_connect

# Instances and area by master, before and after the fill
set counts [dict create]
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    dict incr counts [$master getName]
}
set lines {}
lappend lines "# Generated by block/flow.tcl for block $block; do not edit."
lappend lines [format "%-20s %8s %12s" master count area_um2]
set total 0
foreach name [lsort [dict keys $counts]] {
    set master [[ord::get_db] findMaster $name]
    set each [expr {[ord::dbu_to_microns [$master getWidth]] \
                  * [ord::dbu_to_microns [$master getHeight]]}]
    set count [dict get $counts $name]
    lappend lines [format "%-20s %8d %12.4f" $name $count [expr {$count * $each}]]
    incr total $count
}
lappend lines [format "%-20s %8d %12.4f" total $total [expr {[rsz::design_area] * 1e12}]]
lappend lines ""
lappend lines [format "%-32s %12.4f" "die area (um2)"  [expr {$die_right * $die_top}]]
lappend lines [format "%-32s %12.4f" "core area (um2)" $core_area]
lappend lines [format "%-32s %12.4f" "placed before fill (um2)" [expr {$placed * 1e12}]]
lappend lines [format "%-32s %12.4f" "utilisation before fill (%)" \
    [expr {100.0 * $placed * 1e12 / $core_area}]]

# ----------------------------------------------------------------------
# Parasitics and outputs
# ----------------------------------------------------------------------

define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $rc_rules

write_spef [file join $run final.spef]
write_verilog [file join $run final.v]
write_def  [file join $run final.def]
set handle [open [file join $run area.txt] w]
puts $handle [join $lines \n]
close $handle

# The database goes last, so that it stands only for a whole run
write_db [file join $run final.odb]
