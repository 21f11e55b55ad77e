# ----------------------------------------------------------------------
# thick_oxide_rules.tcl   Run and judge the thick-oxide rule deck
# ----------------------------------------------------------------------

package require Tcl 8.6

namespace eval thick_oxide_rules {

    variable here     [file dirname [file normalize [info script]]]
    variable deck     [file join $here thick_oxide_rules.drc]
    variable reports  [file join [file dirname $here] build thick_oxide_rules]

    # Categories of the deck, in the order of the table. A report must
    # list every one, so that a deck which skipped a rule cannot pass.
    variable rules {
        scope
        hvdifftap.18
        hvdifftap.20
        hvntm.5
        hvntm.6a
        nsd.7
        psd.7
        licon.16
    }

    # Seconds for one KLayout run. Starting KLayout's Ruby takes about
    # 3 s, and a cell or the abutment rows well under a second more.
    variable timeout  300

    # a coordinate in a marker value
    variable number   {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
}

# ----------------------------------------------------------------------
# Report database
# ----------------------------------------------------------------------

# Top cell, listed categories and items of a KLayout report database.
# Each item is a dictionary of its category, its multiplicity and the
# box round its markers, x1 y1 x2 y2 in microns as the report writes
# them.
proc thick_oxide_rules::read_report {path} {
    variable number
    if {![file isfile $path]} {
        error "$path: no report"
    }
    if {[file size $path] == 0} {
        error "$path: empty report"
    }
    set handle [open $path r]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle

    if {![regexp {^\s*<\?xml[^>]*\?>\s*<report-database>(.*)</report-database>\s*$} $text -> body]} {
        error "$path: not a KLayout report database"
    }
    set top ""
    if {![regexp {<top-cell>([^<]*)</top-cell>} $body -> top]
        && ![regexp {<top-cell/>} $body]} {
        error "$path: no top-cell"
    }

    # items
    set start [string first <items $body]
    if {$start < 0} {
        error "$path: no items"
    }
    if {[regexp {<items/>} $body]} {
        set listing ""
    } elseif {![regexp {<items>(.*)</items>} $body -> listing]} {
        error "$path: items not closed"
    }
    set stray [string trim [regsub -all {<item>.*?</item>} $listing ""]]
    if {$stray ne ""} {
        error "$path: unparsed text among the items: [string range $stray 0 60]"
    }

    # categories, each named right after its opening tag
    set categories {}
    foreach {- name} [regexp -all -inline {<category>\s*<name>([^<]*)</name>} \
                          [string range $body 0 $start-1]] {
        lappend categories $name
    }

    set items {}
    foreach {- item} [regexp -all -inline {<item>(.*?)</item>} $listing] {
        set found [regexp -all -inline {<category>([^<]*)</category>} $item]
        if {[llength $found] != 2} {
            error "$path: an item without one category: [string range [string trim $item] 0 60]"
        }
        set category [string trim [lindex $found 1] ']
        if {$category ni $categories} {
            error "$path: an item of category $category, which the report does not list"
        }

        set count 1
        if {[regexp {<multiplicity>([^<]*)</multiplicity>} $item -> count]
            && ![regexp {^[1-9][0-9]*$} $count]} {
            error "$path: an item of $category with multiplicity $count"
        }

        set xs {}
        set ys {}
        foreach {- value} [regexp -all -inline {<value>([^<]*)</value>} $item] {
            foreach {- x y} [regexp -all -inline "($number),($number)" $value] {
                lappend xs $x
                lappend ys $y
            }
        }
        if {[llength $xs] == 0} {
            error "$path: an item of $category without a location"
        }
        set box [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                      [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
        lappend items [dict create category $category count $count box $box]
    }
    return [dict create top $top categories $categories items $items]
}

# Top cell, violation count of every rule and the rule and box of every
# item of a report that lists each rule and nothing else
proc thick_oxide_rules::judge_report {path} {
    variable rules
    set report [read_report $path]
    set listed [dict get $report categories]

    set missing {}
    foreach rule $rules {
        if {$rule ni $listed} {
            lappend missing $rule
        }
    }
    if {[llength $missing] > 0} {
        error "$path: no category [join $missing {, }]: the deck did not run every rule"
    }
    foreach category $listed {
        if {$category ni $rules} {
            error "$path: category $category is no rule of this check"
        }
    }

    set counts [dict create]
    foreach rule $rules {
        dict set counts $rule 0
    }
    set places {}
    foreach item [dict get $report items] {
        dict incr counts [dict get $item category] [dict get $item count]
        lappend places [list [dict get $item category] [dict get $item box]]
    }
    return [dict create top [dict get $report top] counts $counts places $places]
}

# ----------------------------------------------------------------------
# KLayout run
# ----------------------------------------------------------------------

# Last lines of a log, for a message
proc thick_oxide_rules::log_tail {path} {
    if {[catch {open $path r} handle]} {
        return "(no log)"
    }
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return [join [lrange $lines end-5 end] "\n    "]
}

# The own deck, or the deck given, on one GDS, writing report and its
# log beside it
proc thick_oxide_rules::run_deck {gds report {deck ""}} {
    variable timeout
    if {$deck eq ""} {
        set deck $thick_oxide_rules::deck
    }
    if {![file isfile $gds]} {
        error "$gds: no such file"
    }
    if {![file isfile $deck]} {
        error "$deck: no such deck"
    }

    # KLayout resolves a relative report path from the input's folder,
    # so both paths are made absolute. A stale report is removed first,
    # so that only this run's report can be judged.
    set gds    [file normalize $gds]
    set report [file normalize $report]
    set log    [file rootname $report].log
    file mkdir [file dirname $report]
    file delete -force $report $log

    set command [list timeout $timeout klayout -b -r $deck -rd input=$gds -rd report=$report]
    if {[catch {exec {*}$command > $log 2>@1} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$gds: KLayout did not start: $message"
        }
        set status [lindex $code 2]
        if {$status == 124} {
            error "$gds: KLayout timed out after $timeout s"
        }
        error "$gds: KLayout failed with exit status $status:\n    [log_tail $log]"
    }
    return $report
}

# Judgement of one GDS, with its report at the given path
proc thick_oxide_rules::check_file {gds report} {
    return [judge_report [run_deck $gds $report]]
}

# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

proc thick_oxide_rules::violations {result} {
    return [tcl::mathop::+ 0 {*}[dict values [dict get $result counts]]]
}

# Lines of the rule table of one file, then one line per violation.
# Violation lines stay flush left and unpadded, so that a sign-off fault
# or a test can search for a phrase such as "licon.16 violation".
proc thick_oxide_rules::table {gds result} {
    set lines [list "$gds   top cell [dict get $result top]"]
    lappend lines [format "    %-14s %5s" rule count]
    dict for {rule count} [dict get $result counts] {
        lappend lines [format "    %-14s %5d" $rule $count]
    }
    foreach place [dict get $result places] {
        lassign $place rule box
        lassign $box x1 y1 x2 y2
        lappend lines "$rule violation at ($x1, $y1) to ($x2, $y2) um"
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
#
# tclsh checks/thick_oxide_rules.tcl [-reports FOLDER] FILE.gds ... prints
# the table of each file and exits 0 only when every file was judged and
# has no violation. Reports go to build/thick_oxide_rules unless given.

# Report path of each GDS, one per input even where two share a name
proc thick_oxide_rules::report_paths {folder files} {
    set paths {}
    set used {}
    foreach gds $files {
        set name [file rootname [file tail $gds]]
        set unique $name
        for {set index 2} {$unique in $used} {incr index} {
            set unique ${name}_$index
        }
        lappend used $unique
        lappend paths [file join $folder $unique.lyrdb]
    }
    return $paths
}

proc thick_oxide_rules::main {arguments} {
    variable reports
    set folder $reports
    if {[lindex $arguments 0] eq "-reports"} {
        if {[llength $arguments] < 2} {
            puts stderr "thick_oxide_rules: -reports needs a folder"
            return 1
        }
        set folder [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] == 0} {
        puts stderr "usage: tclsh checks/thick_oxide_rules.tcl \[-reports FOLDER\] FILE.gds ..."
        return 1
    }

    set judged     0
    set unjudged   0
    set violations 0
    foreach gds $arguments report [report_paths $folder $arguments] {
        if {[catch {check_file $gds $report} result]} {
            puts "$gds   NOT JUDGED\n    $result"
            incr unjudged
            continue
        }
        puts [table $gds $result]
        incr judged
        incr violations [violations $result]
    }

    set verdict [expr {$unjudged == 0 && $violations == 0 ? "PASS" : "FAIL"}]
    puts "thick_oxide_rules: $judged judged, $unjudged not judged, $violations violations: $verdict"
    return [expr {$verdict ne "PASS"}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [thick_oxide_rules::main $argv]
}
