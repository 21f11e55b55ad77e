# ----------------------------------------------------------------------
# kit_deck_comparison.tcl   Kit deck beside the own deck on rule cases
# ----------------------------------------------------------------------

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root checks thick_oxide_rules.tcl]

namespace eval kit_deck {
    variable output    [file join $::root build kit_deck]
    variable document  [file join $::root doc kit_deck_comparison.rst]
    variable generator [file join $::root tests cases rules_cases.py]
    variable placer    [file join $::here kit_deck_cases.py]
    variable own_deck  $thick_oxide_rules::deck

    # The generator writes 35 layouts. The one with two top cells, which
    # the own deck refuses by design, stays out of the comparison.
    variable layouts   35
    variable refused   rules_two_tops

    # Each case sits in a square of 20 um on a pitch of 30 um, six to a
    # row. A marker belongs to the case whose square, grown by half the
    # gap, holds it whole. That 5 um is far beyond every compared limit,
    # and the whole set would fit one 1 mm tile of the kit deck, were it
    # to run tiled rather than deep.
    variable square    20.0
    variable pitch     30.0
    variable columns   6

    # Seconds for one Python run
    variable timeout   60

    # own rules          kit rules
    variable pairs {
        scope              {}
        hvdifftap.18       {hvdifftap.18 hvdifftap.24}
        hvdifftap.20       {hvdifftap.20}
        hvntm.5            {hvntm.5}
        hvntm.6a           {hvntm.6a}
        {nsd.7 psd.7}      {n/psdm.7}
        licon.16           {licon.16}
    }

    # Cases on which only the own deck fires a rule, and why the kit's
    # rule stays silent. Any other disagreement fails the run, and so
    # does a case listed here on which the decks agree.
    variable reasons {
        hvntm.5 {
            {rules_hvntm5_past rules_hvntm5_overlap rules_unequal}
            {The kit takes P diffusion as diffusion in nwell outside HVI, so
             it judges no thick-oxide diffusion, and its separation check
             does not flag overlap.}
        }
        hvntm.6a {
            {rules_hvntm6a_past rules_hvntm6a_overlap rules_hvntm6b_overlap
             rules_hvntm6b_side_past}
            {The kit takes P tap as tap outside nwell and outside HVI, so it
             judges no thick-oxide tap.}
        }
        {nsd.7 psd.7} {
            {rules_nsd7_diff_past rules_nsd7_tap_past rules_psd7_diff_past
             rules_psd7_tap_past}
            {The kit spaces N+ active from P+ active, so it does not see an
             implant that ends over field beside active of the other type.}
        }
        licon.16 {
            {rules_licon16_past}
            {The kit counts any licon that touches the tap. It reports this
             case as licon.4 only because the case draws no li over the
             licon.}
        }
    }
}

# ----------------------------------------------------------------------
# Kit deck copy
# ----------------------------------------------------------------------

# The kit's deck text with its front-end rules switched on. The switch
# must appear exactly once, so that a changed deck cannot run half off.
proc kit_deck::switch_front_end {text} {
    set pattern {(?n)^(FEOL[ \t]*=[ \t]*)false\M}
    set found [regexp -all $pattern $text]
    if {$found != 1} {
        error "the kit deck has $found front-end switches set false, expected one"
    }
    regsub $pattern $text {\1true} text
    return $text
}

# Each expression that writes a kit category, as the deck spells it
proc kit_deck::expressions {text category} {
    set found {}
    set quoted [string map {. \\.} $category]
    foreach {- expression} [regexp -all -inline -line \
                                "^\[ \t\]*(\[^# \t\].*?)\\.output\\(\"$quoted\"" $text] {
        lappend found [string map {&gt; > &lt; < &amp; &} $expression]
    }
    if {[llength $found] == 0} {
        error "the kit deck writes no category $category"
    }
    return $found
}

# ----------------------------------------------------------------------
# Cases and places
# ----------------------------------------------------------------------

# Case layouts of the generator's folder, without the refused one
proc kit_deck::cases {folder} {
    variable layouts
    variable refused
    set found [lsort [glob -nocomplain -directory $folder rules_*.gds]]
    if {[llength $found] != $layouts} {
        error "$folder: [llength $found] case layouts, expected $layouts"
    }
    set names [lmap path $found {file rootname [file tail $path]}]
    if {$refused ni $names} {
        error "$folder: no $refused.gds"
    }
    return [lsearch -all -inline -exact -not $names $refused]
}

# Lower left corner of each case's square, by name
proc kit_deck::places {names} {
    variable pitch
    variable columns
    set places [dict create]
    set index 0
    foreach name $names {
        set x [expr {($index % $columns) * $pitch}]
        set y [expr {($index / $columns) * $pitch}]
        dict set places $name [list $x $y]
        incr index
    }
    return $places
}

# The case whose grown square holds a marker's box
proc kit_deck::case_at {places box} {
    variable square
    variable pitch
    set margin [expr {($pitch - $square) / 2.0}]
    lassign $box x1 y1 x2 y2
    dict for {name corner} $places {
        lassign $corner x y
        if {$x1 >= $x - $margin && $x2 <= $x + $square + $margin
            && $y1 >= $y - $margin && $y2 <= $y + $square + $margin} {
            return $name
        }
    }
    error "a marker at ($x1, $y1) to ($x2, $y2) um lies in no case's square"
}

# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

# Marker count of each case and category of a report
proc kit_deck::tally {report places} {
    set counts [dict create]
    foreach name [dict keys $places] {
        dict set counts $name [dict create]
    }
    foreach item [dict get $report items] {
        set name [case_at $places [dict get $item box]]
        set found [dict get $counts $name]
        dict incr found [dict get $item category] [dict get $item count]
        dict set counts $name $found
    }
    return $counts
}

# A kit report that lacks a compared category did not run that rule
proc kit_deck::check_kit_categories {report pairs} {
    set missing {}
    foreach category [lsort -unique [concat {*}[dict values $pairs]]] {
        if {$category ni [dict get $report categories]} {
            lappend missing $category
        }
    }
    if {[llength $missing] > 0} {
        error "the kit report has no category [join $missing {, }]: its front-end rules did not run"
    }
}

proc kit_deck::count {counts name categories} {
    set total 0
    foreach category $categories {
        if {[dict exists $counts $name $category]} {
            incr total [dict get $counts $name $category]
        }
    }
    return $total
}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

# Every case and pair of rules on which one deck fires and the other
# does not, as case, own rules, own count and kit count. Decks written
# apart count markers differently, so only firing is compared.
proc kit_deck::disagreements {own kit pairs} {
    set found {}
    foreach name [dict keys $own] {
        dict for {rules categories} $pairs {
            if {[llength $categories] == 0} {
                continue
            }
            set mine   [count $own $name $rules]
            set theirs [count $kit $name $categories]
            if {($mine > 0) != ($theirs > 0)} {
                lappend found [list $name $rules $mine $theirs]
            }
        }
    }
    return $found
}

# Rule names as prose, the last two joined by "and"
proc kit_deck::words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# Fails on a disagreement without a reason and on a reason without a
# disagreement
proc kit_deck::check_reasons {found reasons} {
    set faults {}
    set explained {}
    foreach entry $found {
        lassign $entry name rules mine theirs
        if {$theirs > 0} {
            lappend faults "$name: the kit deck fires and the own deck does not, on [words $rules]"
            continue
        }
        if {![dict exists $reasons $rules] || $name ni [lindex [dict get $reasons $rules] 0]} {
            lappend faults "$name: the own deck fires and the kit deck does not, on [words $rules], for no recorded reason"
            continue
        }
        lappend explained [list $name $rules]
    }
    dict for {rules entry} $reasons {
        foreach name [lindex $entry 0] {
            if {[list $name $rules] ni $explained} {
                lappend faults "$name: a reason is recorded for [words $rules], but the decks agree"
            }
        }
    }
    if {[llength $faults] > 0} {
        error [join $faults \n]
    }
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

proc kit_deck::python {args} {
    variable timeout
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set; it names a Python that imports klayout"
    }
    set command [list timeout $timeout $::env(PYTHON_EXE) {*}$args]
    if {[catch {exec {*}$command 2>@1} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            error "[file tail [lindex $args 0]] timed out after $timeout s"
        }
        regsub {\n?child process exited abnormally$} $message {} message
        error "[file tail [lindex $args 0]] failed: $message"
    }
}

# ----------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------

# Categories of one case with their counts, all or only those given
proc kit_deck::listing {counts name {only {}}} {
    set parts {}
    dict for {category number} [dict get $counts $name] {
        if {[llength $only] > 0 && $category ni $only} {
            continue
        }
        lappend parts "$category ($number)"
    }
    if {[llength $parts] == 0} {
        return none
    }
    return [join $parts ", "]
}

# Lines of one list-table cell, its text folded at 76 columns
proc kit_deck::cell {text} {
    set lines {}
    set line "     -"
    foreach word [regexp -all -inline {\S+} $text] {
        if {[string length "$line $word"] > 76 && [string trim $line] ne "-"} {
            lappend lines $line
            set line "      "
        }
        append line " " $word
    }
    lappend lines $line
    return $lines
}

proc kit_deck::write_document {names own kit found kit_text} {
    variable document
    variable pairs
    variable reasons
    variable square
    variable pitch
    variable layouts
    variable refused

    set compared [lsort -unique [concat {*}[dict values $pairs]]]
    set lines {}
    lappend lines "Kit deck comparison"
    lappend lines "==================="
    lappend lines ""
    lappend lines "This document is generated by studies/kit_deck_comparison.tcl and rebuilt"
    lappend lines "with ``make kit-deck-comparison``."
    lappend lines ""
    lappend lines "1. Runs"
    lappend lines "-------"
    lappend lines ""
    lappend lines "The case generator of the thick-oxide rule tests wrote $layouts layouts."
    lappend lines "The [llength $names] rule cases among them, all but $refused, which the own deck"
    lappend lines "refuses by design, were placed in one GDS, each in a square of"
    lappend lines "[format %g $square] um on a pitch of [format %g $pitch] um. Two decks judged that GDS, each in one"
    lappend lines "KLayout run. The own deck is the project's thick-oxide check. The kit"
    lappend lines "deck is a copy of the kit's sky130A.lydrc with its front-end rules"
    lappend lines "switched on and nothing else changed, so its back-end and grid rules ran"
    lappend lines "too. A marker counts for the case whose square, grown by half the gap,"
    lappend lines "holds it. Magic and the kit's sky130A_mr.drc, which ``signoff`` runs,"
    lappend lines "were not run here, and the built cells are judged by ``make rules``."
    lappend lines ""
    lappend lines "2. Rules compared"
    lappend lines "-----------------"
    lappend lines ""
    lappend lines "The table below pairs each rule of the own deck with the kit's rule for"
    lappend lines "the same limit, as the kit deck writes it. Scope has no kit rule."
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines "   :widths: 16 16 68"
    lappend lines ""
    lappend lines "   * - Own rule"
    lappend lines "     - Kit rule"
    lappend lines "     - Kit expression"
    dict for {rules categories} $pairs {
        if {[llength $categories] == 0} {
            continue
        }
        lappend lines "   * - [words $rules]"
        lappend lines "     - [join $categories {, }]"
        set first 1
        foreach category $categories {
            foreach expression [expressions $kit_text $category] {
                set prefix [expr {$first ? "     - " : "       "}]
                if {!$first} {
                    lappend lines ""
                }
                lappend lines "$prefix``$expression``"
                set first 0
            }
        }
    }
    lappend lines ""
    lappend lines "3. Results"
    lappend lines "----------"
    lappend lines ""
    lappend lines "The table below gives the markers that each deck reported on each case"
    lappend lines "under a compared rule, with the count in brackets. A rule is taken as"
    lappend lines "agreed when both decks fire it or neither does, since decks written"
    lappend lines "apart count markers differently."
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines "   :widths: 36 32 32"
    lappend lines ""
    lappend lines "   * - Case"
    lappend lines "     - Own deck"
    lappend lines "     - Kit deck"
    foreach name $names {
        lappend lines "   * - $name"
        lappend lines {*}[cell [listing $own $name]]
        lappend lines {*}[cell [listing $kit $name $compared]]
    }
    lappend lines ""
    lappend lines "4. Disagreements"
    lappend lines "----------------"
    lappend lines ""
    set count [llength $found]
    set cases [llength [lsort -unique [lmap entry $found {lindex $entry 0}]]]
    set differing [lsort -unique [lmap entry $found {lindex $entry 1}]]
    set agreed {}
    dict for {rules categories} $pairs {
        if {[llength $categories] > 0 && $rules ni $differing} {
            lappend agreed {*}$rules
        }
    }
    lappend lines "The decks agree on every case for [words $agreed]."
    lappend lines "They disagree on $count pairs of case and rule, in $cases cases. In each,"
    lappend lines "the own deck fires and the kit deck does not, for the reason given in"
    lappend lines "the table below. No case fires a compared kit rule on which the own"
    lappend lines "deck is silent."
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines "   :widths: 12 38 50"
    lappend lines ""
    lappend lines "   * - Own rule"
    lappend lines "     - Cases"
    lappend lines "     - Why the kit rule is silent"
    dict for {rules entry} $reasons {
        lassign $entry listed text
        lappend lines "   * - [words $rules]"
        lappend lines {*}[cell [join $listed {, }]]
        lappend lines {*}[cell $text]
    }
    lappend lines ""
    lappend lines "5. Kit rules outside the comparison"
    lappend lines "-----------------------------------"
    lappend lines ""
    lappend lines "Each case is drawn for one rule and is not a whole layout, so the kit"
    lappend lines "deck finds rules broken that the comparison leaves out, such as an"
    lappend lines "nwell box narrower than nwell.1 allows or P diffusion drawn without"
    lappend lines "nwell. The table below lists them."
    lappend lines ""
    set others [dict create]
    foreach name $names {
        dict for {category number} [dict get $kit $name] {
            if {$category ni $compared} {
                dict lappend others $category $name
            }
        }
    }
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines "   :widths: 20 80"
    lappend lines ""
    lappend lines "   * - Kit rule"
    lappend lines "     - Cases"
    foreach category [lsort [dict keys $others]] {
        lappend lines "   * - $category"
        lappend lines {*}[cell [join [dict get $others $category] {, }]]
    }
    lappend lines ""

    file mkdir [file dirname $document]
    set handle [open $document w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
#
# tclsh studies/kit_deck_comparison.tcl runs both decks on the rule cases
# in build/kit_deck and writes doc/kit_deck_comparison.rst. It exits 1,
# and writes no document, when a run cannot complete or when the decks
# disagree without a recorded reason.

proc kit_deck::main {} {
    variable output
    variable generator
    variable placer
    variable own_deck
    variable pairs
    variable reasons
    variable square

    set rules [list {*}$thick_oxide_rules::rules]
    if {[concat {*}[dict keys $pairs]] ne $rules} {
        error "the pairs name [concat {*}[dict keys $pairs]], the own deck $rules"
    }
    if {![info exists ::env(PDK_ROOT)] || ![info exists ::env(PDK)]} {
        error "PDK_ROOT and PDK must be set"
    }
    set kit [file join $::env(PDK_ROOT) $::env(PDK) libs.tech klayout drc $::env(PDK).lydrc]
    if {![file isfile $kit]} {
        error "$kit: no such deck"
    }

    file delete -force $output
    file mkdir $output

    # kit deck copy
    set handle [open $kit r]
    set kit_text [read $handle]
    close $handle
    set kit_text [switch_front_end $kit_text]
    set copy [file join $output [file rootname [file tail $kit]]_front_end.lydrc]
    set handle [open $copy w]
    puts -nonewline $handle $kit_text
    close $handle

    # cases in one GDS
    set folder [file join $output cases]
    python $generator $folder
    set names [cases $folder]
    set places [places $names]
    set entries {}
    dict for {name corner} $places {
        lappend entries [file join $folder $name.gds] {*}$corner
    }
    set gds [file join $output kit_deck_cases.gds]
    python $placer $gds $square {*}$entries

    # both decks
    set own_report [thick_oxide_rules::run_deck $gds [file join $output own.lyrdb] $own_deck]
    set kit_report [thick_oxide_rules::run_deck $gds [file join $output kit.lyrdb] $copy]
    thick_oxide_rules::judge_report $own_report
    set own [tally [thick_oxide_rules::read_report $own_report] $places]
    set report [thick_oxide_rules::read_report $kit_report]
    check_kit_categories $report $pairs
    set kit [tally $report $places]

    set found [disagreements $own $kit $pairs]
    check_reasons $found $reasons
    write_document $names $own $kit $found $kit_text
    puts "kit_deck_comparison: [llength $names] cases, [llength $found] disagreements, each with a reason"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kit_deck::main} message]} {
        puts stderr "kit_deck_comparison: $message"
        exit 1
    }
    exit 0
}
