# ----------------------------------------------------------------------
# template.test   Tests of the row template check
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $root build template_test_[pid]]
set tclsh   [info nameofexecutable]

source [file join $root checks check_template.tcl]

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

proc strip {prefix text} {
    return [string map [list $prefix/ ""] $text]
}

# Problems of one check on one case, one a line, with the folder of the
# cases cut from every path; an error keeps its message, cut alike.
proc judge_case {command name} {
    if {[catch {check_template::$command [file join $::cases $name]} result]} {
        return -code error [strip $::cases $result]
    }
    return [strip $::cases [join $result \n]]
}

proc judge_views {tree} {
    if {[catch {check_template::views $tree} result]} {
        return -code error [strip $tree $result]
    }
    return [strip $tree [join $result \n]]
}

# Exit status and output of a command
proc run {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# A copy of the built views, to be spoilt by one test
proc views_tree {name} {
    set tree [file join $::scratch $name]
    file delete -force $tree
    foreach {folder pattern} {lef *.lef mag *.mag block tracks.tcl} {
        file mkdir [file join $tree $folder]
        foreach path [glob -directory [file join $::root build $folder] $pattern] {
            file copy $path [file join $tree $folder]
        }
    }
    return $tree
}

# A copy of the sources with an optional fault patch, rebuilt by make.
# A patched copy is built with make -k, because the fault may stop some
# cells from building and the check must judge whatever was built.
proc rebuilt_copy {name patch} {
    set copy [file join $::scratch $name]
    file delete -force $copy
    file mkdir $copy
    foreach item {layout cells Makefile tests} {
        file copy [file join $::root $item] $copy
    }
    if {$patch ne ""} {
        lassign [run patch -p1 --batch --forward --directory $copy \
                     --input [file join $::root tests faults $patch]] status output
        if {$status != 0} {
            error "$patch does not apply: $output"
        }
    }

    # Only the drawn views, since the copy holds no characteriser
    set targets {cdl mag gds lef site}
    if {$patch eq ""} {
        lassign [run make -C $copy {*}$targets] status output
    } else {
        lassign [run make -k -C $copy {*}$targets] status output
        set status 0
    }
    if {$status != 0} {
        set tail [join [lrange [split [string trim $output] \n] end-15 end] \n]
        error "make $targets failed in the copy with $patch:\n$tail"
    }
    return $copy
}

# ----------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------

test template-reference {the check holds the figures of the row template} -body {
    list $check_template::site_name $check_template::site_class \
        $check_template::site_symmetry $check_template::site_width \
        $check_template::site_height $check_template::magic_unit \
        [list {*}$check_template::tracks]
} -result {caloxa_site CORE Y 0.48 4.07 0.005 {li1 0.48 0.24 met1 0.37 0.185 met2 0.48 0.24 met3 0.74 0.37 met4 0.96 0.48 met5 3.33 1.665}}

# ----------------------------------------------------------------------
# Views of a tree
# ----------------------------------------------------------------------

test template-views-build {the views in build/ are clean} -body {
    judge_views [file join $root build]
} -result {}

test template-views-committed {the committed views are clean} -body {
    judge_views $root
} -result {}

test template-views-absent {a tree without views cannot be judged} -body {
    judge_views [file join $cases template_absent]
} -returnCodes error -result {lef: no cell LEF}

test template-views-disagree {a LEF wider than its FIXED_BBOX} -setup {
    set tree [views_tree disagree]
    file copy -force [file join $cases template_views_inv_wide.lef] \
        [file join $tree lef caloxa__inv_1.lef]
} -body {
    judge_views $tree
} -cleanup {
    file delete -force $tree
} -result {lef/caloxa__inv_1.lef: MACRO caloxa__inv_1 SIZE 2.4 BY 4.07 differs from FIXED_BBOX 1.92 by 4.07 of mag/caloxa__inv_1.mag}

test template-views-no-mag {a LEF without its .mag} -setup {
    set tree [views_tree no_mag]
    file delete [file join $tree mag caloxa__tap_1.mag]
} -body {
    judge_views $tree
} -cleanup {
    file delete -force $tree
} -result {lef/caloxa__tap_1.lef: no .mag of caloxa__tap_1}

test template-views-no-lef {a .mag without its LEF} -setup {
    set tree [views_tree no_lef]
    file delete [file join $tree lef caloxa__tap_1.lef]
} -body {
    judge_views $tree
} -cleanup {
    file delete -force $tree
} -result {mag/caloxa__tap_1.mag: no LEF of caloxa__tap_1}

test template-views-no-site {a tree without the site LEF} -setup {
    set tree [views_tree no_site]
    file delete [file join $tree lef caloxa_site.lef]
} -body {
    judge_views $tree
} -cleanup {
    file delete -force $tree
} -returnCodes error -result {lef/caloxa_site.lef: no such file}

test template-views-no-tracks {a tree without the track file} -setup {
    set tree [views_tree no_tracks]
    file delete [file join $tree block tracks.tcl]
} -body {
    judge_views $tree
} -cleanup {
    file delete -force $tree
} -returnCodes error -result {block/tracks.tcl: no such file}

# ----------------------------------------------------------------------
# Site LEF
# ----------------------------------------------------------------------

test template-site-width-plus {a site 0.001 um wide of 0.48} -body {
    judge_case site_lef template_site_width_plus.lef
} -result {template_site_width_plus.lef: SITE caloxa_site width 0.481 um, expected 0.48 um}

test template-site-width-minus {a site 0.001 um short of 0.48} -body {
    judge_case site_lef template_site_width_minus.lef
} -result {template_site_width_minus.lef: SITE caloxa_site width 0.479 um, expected 0.48 um}

test template-site-height-plus {a site 4.075 um high} -body {
    judge_case site_lef template_site_height_plus.lef
} -result {template_site_height_plus.lef: SITE caloxa_site height 4.075 um, expected 4.07 um}

test template-site-symmetry {a site symmetric in X and Y} -body {
    judge_case site_lef template_site_symmetry.lef
} -result {template_site_symmetry.lef: SITE caloxa_site SYMMETRY X Y, expected Y}

test template-site-class {a site of class PAD} -body {
    judge_case site_lef template_site_class.lef
} -result {template_site_class.lef: SITE caloxa_site CLASS PAD, expected CORE}

test template-site-no-class {a site without CLASS} -body {
    judge_case site_lef template_site_no_class.lef
} -result {template_site_no_class.lef: SITE caloxa_site has no CLASS, expected CORE}

test template-site-name {a site of another name} -body {
    judge_case site_lef template_site_name.lef
} -result {template_site_name.lef: SITE unithd, expected caloxa_site}

test template-site-no-size {a site without SIZE} -body {
    judge_case site_lef template_site_no_size.lef
} -returnCodes error -result {template_site_no_size.lef: SITE caloxa_site has no SIZE}

test template-site-no-semicolon {a SIZE statement without its semicolon} -body {
    judge_case site_lef template_site_no_semicolon.lef
} -returnCodes error -result {template_site_no_semicolon.lef:5: unparsed line: SIZE 0.480 BY 4.070}

test template-site-absent {a missing site LEF} -body {
    judge_case site_lef template_absent.lef
} -returnCodes error -result {template_absent.lef: no such file}

# ----------------------------------------------------------------------
# Cell LEF
# ----------------------------------------------------------------------

test template-cell-wide {a 32-site cell is a whole number of sites} -body {
    judge_case cell_lef template_cell_wide.lef
} -result {}

test template-cell-width-plus {a cell 0.001 um wider than four sites} -body {
    judge_case cell_lef template_cell_width_plus.lef
} -result {template_cell_width_plus.lef: MACRO caloxa__inv_1 SIZE width 1.921 um is not a whole number of 0.48 um sites}

test template-cell-width-minus {a cell 0.001 um narrower than four sites} -body {
    judge_case cell_lef template_cell_width_minus.lef
} -result {template_cell_width_minus.lef: MACRO caloxa__inv_1 SIZE width 1.919 um is not a whole number of 0.48 um sites}

test template-cell-height-plus {a cell 4.075 um high} -body {
    judge_case cell_lef template_cell_height_plus.lef
} -result {template_cell_height_plus.lef: MACRO caloxa__inv_1 SIZE height 4.075 um is not 4.07 um}

test template-cell-height-minus {a cell 4.065 um high} -body {
    judge_case cell_lef template_cell_height_minus.lef
} -result {template_cell_height_minus.lef: MACRO caloxa__inv_1 SIZE height 4.065 um is not 4.07 um}

test template-cell-origin {a cell with its origin one grid step off} -body {
    judge_case cell_lef template_cell_origin.lef
} -result {template_cell_origin.lef: MACRO caloxa__inv_1 ORIGIN 0.005 0, expected 0 0}

test template-cell-site-hd {a cell on the sky130_fd_sc_hd site} -body {
    judge_case cell_lef template_cell_site_hd.lef
} -result {template_cell_site_hd.lef: MACRO caloxa__inv_1 SITE unithd, expected caloxa_site}

test template-cell-no-site {a cell without SITE} -body {
    judge_case cell_lef template_cell_no_site.lef
} -result {template_cell_no_site.lef: MACRO caloxa__inv_1 has no SITE, expected caloxa_site}

test template-cell-no-size {a cell without SIZE} -body {
    judge_case cell_lef template_cell_no_size.lef
} -returnCodes error -result {template_cell_no_size.lef: MACRO caloxa__inv_1 has no SIZE}

test template-cell-size-word {a SIZE with a word for its height} -body {
    judge_case cell_lef template_cell_size_word.lef
} -returnCodes error -result {template_cell_size_word.lef:9: not a number: tall in SIZE 1.920 BY tall ;}

test template-cell-size-short {a SIZE with one figure} -body {
    judge_case cell_lef template_cell_size_short.lef
} -returnCodes error -result {template_cell_size_short.lef:9: unparsed line: SIZE 1.920 ;}

test template-cell-no-end {a LEF cut short inside its macro} -body {
    judge_case cell_lef template_cell_no_end.lef
} -returnCodes error -result {template_cell_no_end.lef: MACRO caloxa__inv_1 has no END}

test template-cell-nested {a macro opened before the last one ends} -body {
    judge_case cell_lef template_cell_nested.lef
} -returnCodes error -result {template_cell_nested.lef:28: MACRO inside MACRO caloxa__clkbuf_8}

test template-cell-no-macro {a file that is no LEF} -body {
    judge_case cell_lef template_bbox_clean.mag
} -returnCodes error -result {template_bbox_clean.mag: no MACRO}

test template-cell-absent {a missing cell LEF} -body {
    judge_case cell_lef template_absent.lef
} -returnCodes error -result {template_absent.lef: no such file}

# ----------------------------------------------------------------------
# Magic layout
# ----------------------------------------------------------------------

test template-mag-clean {a one-site FIXED_BBOX} -body {
    judge_case mag template_bbox_clean.mag
} -result {}

test template-mag-wide {a 32-site FIXED_BBOX} -body {
    judge_case mag template_bbox_wide.mag
} -result {}

test template-mag-width-plus {a FIXED_BBOX one unit wider than a site} -body {
    judge_case mag template_bbox_width_plus.mag
} -result {template_bbox_width_plus.mag: FIXED_BBOX 0 0 97 814 width 0.485 um is not a whole number of 0.48 um sites}

test template-mag-width-minus {a FIXED_BBOX one unit narrower than a site} -body {
    judge_case mag template_bbox_width_minus.mag
} -result {template_bbox_width_minus.mag: FIXED_BBOX 0 0 95 814 width 0.475 um is not a whole number of 0.48 um sites}

test template-mag-height-plus {a FIXED_BBOX one unit higher than the row} -body {
    judge_case mag template_bbox_height_plus.mag
} -result {template_bbox_height_plus.mag: FIXED_BBOX 0 0 96 815 height 4.075 um is not 4.07 um}

test template-mag-height-minus {a FIXED_BBOX one unit lower than the row} -body {
    judge_case mag template_bbox_height_minus.mag
} -result {template_bbox_height_minus.mag: FIXED_BBOX 0 0 96 813 height 4.065 um is not 4.07 um}

test template-mag-origin {a FIXED_BBOX shifted by one unit} -body {
    judge_case mag template_bbox_origin.mag
} -result {template_bbox_origin.mag: FIXED_BBOX origin 1 0, expected 0 0}

test template-mag-magscale-one {a FIXED_BBOX in whole lambda} -body {
    judge_case mag template_magscale_one.mag
} -result {template_magscale_one.mag: magscale 1 1 makes a unit 0.01 um, expected 0.005 um
template_magscale_one.mag: FIXED_BBOX 0 0 96 814 height 8.14 um is not 4.07 um}

test template-mag-magscale-missing {a .mag without magscale} -body {
    judge_case mag template_magscale_missing.mag
} -result {template_magscale_missing.mag: no magscale line, so a unit is 0.01 um, expected 0.005 um}

test template-mag-no-bbox {a .mag without FIXED_BBOX} -body {
    judge_case mag template_no_bbox.mag
} -returnCodes error -result {template_no_bbox.mag: no FIXED_BBOX}

test template-mag-bbox-short {a FIXED_BBOX of three figures} -body {
    judge_case mag template_bbox_short.mag
} -returnCodes error -result {template_bbox_short.mag:19: unparsed line: string FIXED_BBOX 0 0 96}

test template-mag-not-magic {a file that is no Magic layout} -body {
    judge_case mag template_cell_wide.lef
} -returnCodes error -result {template_cell_wide.lef:1: not a Magic layout, the first line is not magic}

test template-mag-absent {a missing .mag} -body {
    judge_case mag template_absent.mag
} -returnCodes error -result {template_absent.mag: no such file}

# ----------------------------------------------------------------------
# Track file
# ----------------------------------------------------------------------

test template-tracks-offset-plus {a met1 offset 0.005 um high} -body {
    judge_case tracks template_tracks_offset_plus.tcl
} -result {template_tracks_offset_plus.tcl: met1 -y_offset 0.19, expected 0.185}

test template-tracks-offset-minus {an li1 offset 0.005 um low} -body {
    judge_case tracks template_tracks_offset_minus.tcl
} -result {template_tracks_offset_minus.tcl: li1 -x_offset 0.235, expected 0.24}

test template-tracks-pitch-plus {a met3 pitch 0.005 um wide} -body {
    judge_case tracks template_tracks_pitch_plus.tcl
} -result {template_tracks_pitch_plus.tcl: met3 -y_pitch 0.745, expected 0.74}

test template-tracks-one-direction {met1 tracks in one direction only} -body {
    judge_case tracks template_tracks_one_direction.tcl
} -result {template_tracks_one_direction.tcl: met1 has no -x_pitch, expected 0.37
template_tracks_one_direction.tcl: met1 has no -x_offset, expected 0.185}

test template-tracks-no-met5 {a track file without met5} -body {
    judge_case tracks template_tracks_no_met5.tcl
} -result {template_tracks_no_met5.tcl: no make_tracks for met5}

test template-tracks-twice {met2 tracks made twice} -body {
    judge_case tracks template_tracks_twice.tcl
} -result {template_tracks_twice.tcl: 2 make_tracks lines for met2, expected one}

test template-tracks-nokit-layer {tracks on a layer outside the template} -body {
    judge_case tracks template_tracks_nokit_layer.tcl
} -result {template_tracks_nokit_layer.tcl: tracks on nokit, a layer outside the template}

test template-tracks-short {a make_tracks line cut short} -body {
    judge_case tracks template_tracks_short.tcl
} -returnCodes error -result {template_tracks_short.tcl:3: unparsed line: make_tracks met2 -x_offset 0.240 -x_pitch}

test template-tracks-word {a word for an offset} -body {
    judge_case tracks template_tracks_word.tcl
} -returnCodes error -result {template_tracks_word.tcl:5: not a number: half in make_tracks met4 -x_offset half -x_pitch 0.960 -y_offset 0.480 -y_pitch 0.960}

test template-tracks-command {a command other than make_tracks} -body {
    judge_case tracks template_tracks_command.tcl
} -returnCodes error -result {template_tracks_command.tcl:1: unparsed line: set pitch 0.480}

test template-tracks-absent {a missing track file} -body {
    judge_case tracks template_absent.tcl
} -returnCodes error -result {template_absent.tcl: no such file}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

test template-command-build {the command passes build/} -body {
    lassign [run $tclsh [file join $root checks check_template.tcl] \
                 [file join $root build]] status output
    list $status [strip $root $output]
} -result {0 {check_template: build: 0 problems}}

test template-command-problem {the command exits 1 on a problem} -setup {
    set tree [views_tree command]
    file copy -force [file join $cases template_cell_width_plus.lef] \
        [file join $tree lef caloxa__inv_1.lef]
} -body {
    lassign [run $tclsh [file join $root checks check_template.tcl] $tree] status output
    list $status [lindex [split $output \n] end]
} -cleanup {
    file delete -force $tree
} -match glob -result {1 {check_template: */command: 2 problems}}

test template-command-absent {the command exits 2 on a tree it cannot judge} -body {
    lassign [run $tclsh [file join $root checks check_template.tcl] \
                 [file join $cases template_absent]] status output
    list $status [strip $cases $output]
} -result {2 {check_template: template_absent/lef: no cell LEF}}

# ----------------------------------------------------------------------
# Planted faults in the template
# ----------------------------------------------------------------------
#
# Each case rebuilds a copy of the sources under build/ with make all,
# so that the views under judgement come from the faulty template.

test template-patch-none {a copy rebuilt without a fault is clean} -body {
    set copy [rebuilt_copy none ""]
    judge_views [file join $copy build]
} -cleanup {
    file delete -force [file join $scratch none]
} -result {}

test template-patch-plus {a SITE width of 0.481 um in the template} -body {
    set copy [rebuilt_copy plus site_width_plus.patch]

    # the cells refuse an off-grid width, so only the site LEF is built
    set status [catch {judge_views [file join $copy build]} result]
    set whole  [expr {$status || $result ne ""}]
    set site  [check_template::site_lef [file join $copy build lef caloxa_site.lef]]
    list $whole [strip [file join $copy build] [join $site \n]]
} -cleanup {
    file delete -force [file join $scratch plus]
} -match glob -result {1 {*SITE caloxa_site width 0.481 um, expected 0.48 um*}}

test template-patch-minus {a SITE width of 0.479 um in the template} -body {
    set copy [rebuilt_copy minus site_width_minus.patch]

    # the cells refuse an off-grid width, so only the site LEF is built
    set status [catch {judge_views [file join $copy build]} result]
    set whole  [expr {$status || $result ne ""}]
    set site  [check_template::site_lef [file join $copy build lef caloxa_site.lef]]
    list $whole [strip [file join $copy build] [join $site \n]]
} -cleanup {
    file delete -force [file join $scratch minus]
} -match glob -result {1 {*SITE caloxa_site width 0.479 um, expected 0.48 um*}}

file delete -force $scratch
cleanupTests
