# ----------------------------------------------------------------------
# lef_memcheck.tcl   LEF step of one cell under valgrind's memcheck
# ----------------------------------------------------------------------

package require Tcl 8.6

namespace eval lef_memcheck {

    variable here      [file dirname [file normalize [info script]]]
    variable root      [file dirname $here]
    variable step      [file join $root layout lef.tcl]
    variable runner    [file join $root layout magic_step.tcl]

    variable valgrind  valgrind
    variable magic     magic
    variable options   {--tool=memcheck --num-callers=500 --xml=yes}

    # Coreutils timeout on one run. Under memcheck a cell of two sites
    # takes about 11 s, so the bound only stops a hung Magic.
    variable timeout   900
}

# ----------------------------------------------------------------------
# Log reader
# ----------------------------------------------------------------------

# Text of the one element NAME in TEXT, or an error naming WHERE
proc lef_memcheck::element {text name where} {
    set found [regexp -all -inline "<$name>(.*?)</$name>" $text]
    if {[llength $found] != 2} {
        error "$where: [expr {[llength $found] / 2}] <$name> elements, expected one"
    }
    return [string trim [lindex $found 1]]
}

# Program, errors and fatal signal of a valgrind XML log. Each error is
# a dictionary of unique, kind, what and frames, and each frame one of
# object, function and place.
proc lef_memcheck::read_log {path} {
    if {![file isfile $path]} {
        error "$path: no log"
    }
    set handle [open $path r]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle

    if {![regexp {^\s*<\?xml[^>]*\?>\s*<valgrindoutput>(.*)</valgrindoutput>\s*$} $text -> body]} {
        error "$path: not a complete valgrind XML log"
    }
    set tool [element $body protocoltool $path]
    if {$tool ne "memcheck"} {
        error "$path: log of $tool, expected memcheck"
    }
    if {![regexp {<argv>\s*<exe>([^<]+)</exe>} $body -> program]} {
        error "$path: no program in <argv>"
    }
    set states [regexp -all -inline {<state>([A-Z]+)</state>} $body]
    if {[lindex $states end] ne "FINISHED"} {
        error "$path: the run did not finish"
    }

    # error records
    set errors {}
    set opened [regexp -all {<error>} $body]
    set records [regexp -all -inline {<error>(.*?)</error>} $body]
    if {$opened != [llength $records] / 2} {
        error "$path: $opened errors opened, [expr {[llength $records] / 2}] closed"
    }
    foreach {all record} $records {
        set unique [element $record unique "$path: an error"]
        set where  "$path: error $unique"
        set kind   [element $record kind $where]
        set what   ""
        regexp {<what>(.*?)</what>} $record -> what
        regexp {<text>(.*?)</text>} $record -> what
        set frames {}
        if {[regexp {<stack>(.*?)</stack>} $record -> stack]} {
            foreach {all frame} [regexp -all -inline {<frame>(.*?)</frame>} $stack] {
                set object ""
                set function ""
                set file ""
                set line ""
                regexp {<obj>([^<]*)</obj>} $frame -> object
                regexp {<fn>([^<]*)</fn>} $frame -> function
                regexp {<file>([^<]*)</file>} $frame -> file
                regexp {<line>([^<]*)</line>} $frame -> line
                set place [expr {$file eq "" ? "" : "$file:$line"}]
                lappend frames [dict create object $object function $function place $place]
            }
        }
        lappend errors [dict create unique $unique kind $kind what $what frames $frames]
    }

    # Every counted error must have its record, so that a log cut short
    # between the records and the counts cannot pass.
    set counts [element $body errorcounts $path]
    foreach {all pair} [regexp -all -inline {<pair>(.*?)</pair>} $counts] {
        set unique [element $pair unique "$path: a count"]
        set known 0
        foreach record $errors {
            if {[dict get $record unique] eq $unique} {
                set known 1
            }
        }
        if {!$known} {
            error "$path: error $unique is counted but has no record"
        }
    }
    set stray [string trim [regsub -all {<pair>.*?</pair>} $counts ""]]
    if {$stray ne ""} {
        error "$path: unparsed text among the error counts: [string range $stray 0 60]"
    }

    set signal ""
    if {[regexp {<fatal_signal>(.*?)</fatal_signal>} $body -> fatal]} {
        set signal [element $fatal signame "$path: the fatal signal"]
    }
    return [dict create program $program errors $errors signal $signal]
}

# ----------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------

# Function and source line of a frame, or its object where it has none
proc lef_memcheck::place {frame} {
    set function [dict get $frame function]
    if {$function eq ""} {
        set function [file tail [dict get $frame object]]
    }
    return [string trim "$function [dict get $frame place]"]
}

# Problems and notes of one log. A memory error fails when one frame of
# its stack lies in Magic's own folder, the folder of the program that
# valgrind ran. Leak records are read and not judged.
proc lef_memcheck::judge {path} {
    set log     [read_log $path]

    # valgrind gives the program as started and each object with its links
    # resolved, so both are normalised before they are compared
    set folder  [file dirname [file normalize [dict get $log program]]]
    set problems {}
    set notes    {}

    set signal [dict get $log signal]
    if {$signal ne ""} {
        lappend problems "the program died of $signal"
    }

    foreach record [dict get $log errors] {
        set kind [dict get $record kind]
        if {[string match Leak_* $kind]} {
            continue
        }
        set frames [dict get $record frames]
        if {[llength $frames] == 0} {
            error "$path: error [dict get $record unique] ($kind) has no stack"
        }

        set magic   -1
        set unknown 0
        set index   0
        foreach frame $frames {
            set object [dict get $frame object]
            if {$object eq ""} {
                set unknown 1
            } elseif {[file dirname [file normalize $object]] eq $folder && $magic < 0} {
                set magic $index
            }
            incr index
        }

        if {$magic >= 0} {
            set at [place [lindex $frames $magic]]
            set caller [lindex $frames [expr {$magic + 1}]]
            if {$caller ne ""} {
                append at " from [place $caller]"
            }
            lappend problems "$kind in Magic at $at: [dict get $record what]"
        } elseif {$unknown} {
            error "$path: error [dict get $record unique] ($kind) has a frame with no object, so whether it passes through Magic is undecided"
        } else {
            lappend notes "$kind outside Magic at [place [lindex $frames 0]]"
        }
    }
    return [dict create problems $problems notes $notes]
}

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

# Magic's batch program, which the magic command starts
proc lef_memcheck::program {} {
    variable magic
    if {[auto_execok $magic] eq ""} {
        error "$magic is not installed"
    }
    set prefix [lindex [split [string trim [exec $magic --prefix < /dev/null]] \n] end]
    set path [file join $prefix magic tcl magicdnull]
    if {![file executable $path]} {
        error "no Magic batch program at $path"
    }
    return $path
}

# Run the LEF step of CELL, whose .mag lies in MAGDIR, under memcheck in
# RUNDIR, and return its log. The LEF and GDS go to RUNDIR too.
proc lef_memcheck::run {cell magdir rundir} {
    variable valgrind
    variable options
    variable step
    variable runner
    variable timeout

    if {[auto_execok $valgrind] eq ""} {
        error "$valgrind is not installed"
    }
    set program [program]
    set magdir  [file normalize $magdir]
    set rundir  [file normalize $rundir]
    if {![file isfile [file join $magdir $cell.mag]]} {
        error "no layout [file join $magdir $cell.mag]"
    }
    foreach name {PDK_ROOT PDK} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    file delete -force $rundir
    file mkdir $rundir

    set log [file join $rundir memcheck.xml]
    set rc  [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).magicrc]
    set command [list env HOME=$rundir CALOXA_CELL=$cell CALOXA_MAG=$magdir \
        CALOXA_LEF=$rundir CALOXA_GDS=$rundir CALOXA_STEP=$step \
        timeout $timeout $valgrind {*}$options --xml-file=$log \
        $program -nowrapper -dnull -noconsole -rcfile $rc $runner]

    # A step that writes no LEF fails too
    set status [catch {exec {*}$command < /dev/null > [file join $rundir step.log] 2>@1}]
    set lef [file join $rundir $cell.lef]
    if {$status || ![file isfile $lef] || [file size $lef] == 0} {
        error "$cell: the LEF step failed under memcheck, see [file join $rundir step.log]"
    }
    return $log
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh checks/lef_memcheck.tcl CELL MAGDIR RUNDIR"
        exit 2
    }
    lassign $argv cell magdir rundir
    if {[catch {lef_memcheck::judge [lef_memcheck::run $cell $magdir $rundir]} result]} {
        puts stderr "lef_memcheck: $result"
        exit 1
    }
    foreach note [dict get $result notes] {
        puts "$cell: note: $note"
    }
    foreach problem [dict get $result problems] {
        puts "$cell: $problem"
    }
    set count [llength [dict get $result problems]]
    puts "$cell: $count memory errors in Magic"
    exit [expr {$count > 0}]
}
