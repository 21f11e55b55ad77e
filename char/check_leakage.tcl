# ----------------------------------------------------------------------
# check_leakage.tcl   Liberty leakage entries against one operating point
# ----------------------------------------------------------------------

package require Tcl 8.6

namespace eval leakage {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}
namespace eval sizing {}

source [file join $leakage::root sizing inputs.tcl]
source [file join $leakage::here liberty_reader.tcl]
source [file join $leakage::here ngspice.tcl]

namespace eval leakage {

    # ------------------------------------------------------------------
    # Settings
    # ------------------------------------------------------------------

    # Corner files in the order searched, and the file of spice options
    variable corner_files {signoff/central.limits.toml char/corners.toml}
    variable settings     signoff/library.toml

    # Default folders
    variable netlists     build/extracted
    variable runs         build/check_leakage

    # An entry passes within 1 percent of its operating point, or within
    # the floor in pW. The solver leaves a roundoff of up to about 5e-16 A
    # on a supply current of the central cells (VPB of clkbuf_4 at tt), so
    # a figure under about 1e-3 pW is roundoff and passes on the floor.
    variable tolerance    0.01
    variable floor_pw     1e-3

    # Supply ports whose currents are summed, and ports tied to ground
    variable supplies     {VPWR VPB}
    variable grounds      {VGND VNB}

    # Most inputs of a cell whose states are listed, and most ngspice
    # runs at once
    variable max_inputs   10
    variable jobs         2
}

# ----------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------

# True when a Liberty figure agrees with its operating point
proc leakage::agrees {liberty operating} {
    variable tolerance
    variable floor_pw
    set difference [expr {abs($liberty - $operating)}]
    return [expr {$difference <= $tolerance * abs($operating) || $difference <= $floor_pw}]
}

# Difference in percent of the operating point, or - at zero
proc leakage::percent {liberty operating} {
    if {$operating == 0} {
        if {$liberty == 0} {
            return 0.00
        }
        return -
    }
    set text [format %.2f [expr {100.0 * ($liberty - $operating) / abs($operating)}]]
    if {$text eq "-0.00"} {
        return 0.00
    }
    return $text
}

# State with the greatest value from a list of when and value pairs.
# Of equal values the earlier state wins.
proc leakage::worst_state {states} {
    if {[llength $states] == 0} {
        error "no states to pick the worst from"
    }
    set worst ""
    foreach state $states {
        if {[llength $state] != 2} {
            error "a state needs a when and a value: $state"
        }
        lassign $state when value
        if {![string is double -strict $value]} {
            error "leakage of state $when is not a number: $value"
        }
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst $state
        }
    }
    return $worst
}

# ----------------------------------------------------------------------
# States
# ----------------------------------------------------------------------

# Input levels that a when sets, as a dict of pin and 0 or 1. A when is
# a conjunction of inputs, each plain or negated by ! or a trailing '.
proc leakage::parse_when {when inputs cell} {
    if {[regexp {[|^+()]} $when]} {
        error "when \"$when\" of $cell is not a conjunction of inputs"
    }
    set state [dict create]
    foreach term [split [string map {* &} $when] &] {
        set term [string trim $term]
        if {[regexp {^!\s*([A-Za-z_][A-Za-z0-9_\[\]]*)$} $term -> pin]} {
            set level 0
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_\[\]]*)'$} $term -> pin]} {
            set level 0
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_\[\]]*)$} $term -> pin]} {
            set level 1
        } else {
            error "unparsed term \"$term\" in when \"$when\" of $cell"
        }
        if {$pin ni $inputs} {
            error "when \"$when\" names $pin, which is not an input of $cell"
        }
        if {[dict exists $state $pin]} {
            error "when \"$when\" of $cell names $pin twice"
        }
        dict set state $pin $level
    }
    foreach pin $inputs {
        if {![dict exists $state $pin]} {
            error "when \"$when\" of $cell leaves input $pin unset"
        }
    }
    return $state
}

# When of a state in the order of the inputs, as in "!A&B"
proc leakage::state_name {inputs state} {
    if {[llength $inputs] == 0} {
        return "-"
    }
    set terms {}
    foreach pin $inputs {
        lappend terms [expr {[dict get $state $pin] ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Every state of the inputs, the first input as the most significant bit
proc leakage::all_states {inputs} {
    set count [llength $inputs]
    set states {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state [dict create]
        for {set place 0} {$place < $count} {incr place} {
            dict set state [lindex $inputs $place] [expr {($code >> ($count - 1 - $place)) & 1}]
        }
        lappend states $state
    }
    return $states
}

# Entries of one cell, each a dict of when, name, state and value in pW,
# and the problems that keep the cell from being simulated
proc leakage::cell_entries {tree cell scale} {
    variable max_inputs
    set problems {}
    set entries {}
    set file [dict get $tree file]

    set inputs {}
    foreach pin [liberty::pins $tree $cell] {
        set direction [liberty::direction $tree $cell $pin]
        if {$direction eq "input"} {
            lappend inputs $pin
        } elseif {$direction ne "output"} {
            lappend problems "pin $pin of $cell has direction $direction, which the check does not drive"
        }
    }
    if {[llength $inputs] > $max_inputs} {
        lappend problems "$cell has [llength $inputs] inputs, more than the $max_inputs whose states the check lists"
        return [list {} $problems $inputs]
    }

    # Entries and their states
    set seen [dict create]
    foreach entry [liberty::leakage $tree $cell] {
        lassign $entry when value line
        if {$when eq "" && [llength $inputs] > 0} {
            lappend problems "$file line $line: leakage_power of $cell has no when, though $cell has inputs"
            continue
        }
        if {[catch {parse_when $when $inputs $cell} state]} {
            lappend problems "$file line $line: $state"
            continue
        }
        if {$when eq ""} {
            set state [dict create]
        }
        set name [state_name $inputs $state]
        if {[dict exists $seen $name]} {
            lappend problems "$file line $line: state $name of $cell given twice"
            continue
        }
        dict set seen $name $line
        lappend entries [dict create when $when name $name state $state \
            value $value pw [expr {$value * $scale}] line $line]
    }

    # States without an entry
    foreach state [all_states $inputs] {
        set name [state_name $inputs $state]
        if {![dict exists $seen $name]} {
            lappend problems "$file line [dict get [liberty::cell $tree $cell] line]: state $name of $cell has no leakage_power entry"
        }
    }
    return [list $entries $problems $inputs]
}

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

# Ports of the subcircuit of a cell in its netlist
proc leakage::netlist_ports {path cell} {
    if {![file readable $path]} {
        error "no netlist $path for $cell"
    }
    set lines [split [sizing::read_file $path] \n]

    # Continuation lines join the line before
    set joined {}
    foreach line $lines {
        if {[string index $line 0] eq "+" && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }

    set found {}
    set ends 0
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq $cell} {
            lappend found [lrange $words 2 end]
        } elseif {$keyword eq ".ends"} {
            incr ends
        }
    }
    if {[llength $found] == 0} {
        error "netlist $path has no subcircuit $cell"
    }
    if {[llength $found] > 1} {
        error "netlist $path defines $cell twice"
    }
    if {$ends == 0} {
        error "netlist $path has no .ends"
    }
    set ports {}
    foreach word [lindex $found 0] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend ports $word
    }
    if {[llength $ports] == 0} {
        error "subcircuit $cell of $path has no ports"
    }
    return $ports
}

# Name, process, VDD and temperature of a corner from the corner files.
# A corner named in two files is an error.
proc leakage::corner {name} {
    variable root
    variable corner_files
    set holders {}
    foreach relative $corner_files {
        set path [file join $root $relative]
        foreach table [sizing::read_toml $path "corner file"] {
            lassign $table header first fields
            if {$header eq "\[\[corner\]\]" && [dict exists $fields name]
                    && [lindex [dict get $fields name] 1] eq $name} {
                lappend holders $path
            }
        }
    }
    if {[llength $holders] == 0} {
        error "no corner $name in [join $corner_files { or }]"
    }
    if {[llength [lsort -unique $holders]] > 1} {
        error "corner $name is in both [join [lsort -unique $holders] { and }]"
    }
    return [sizing::read_corner [lindex $holders 0] $name]
}

# Options string of the [spice] table of the sign-off settings
proc leakage::options {} {
    variable root
    variable settings
    return [sizing::spice_options [file join $root $settings]]
}

# gmin of an options string
proc leakage::gmin {options} {
    if {![regexp {(?:^|\s)gmin=(\S+)} $options -> value] || ![string is double -strict $value]} {
        error "no numeric gmin in the spice options: $options"
    }
    return $value
}

# Kit model library, which must hold the corner's process
proc leakage::models {process {path ""}} {
    if {$path eq ""} {
        set path [ngspice::models]
    }
    if {![file readable $path]} {
        error "cannot read model library $path"
    }
    sizing::check_section $path $process
    return [file normalize $path]
}

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

# One operating-point deck of copies, each a dict of cell, netlist,
# ports and state. Each copy has its own supply sources, ground ports
# go to 0, inputs to low or high, and every other port to a node of its
# own. Returns the deck and each copy's supply current vectors.
proc leakage::deck {title conditions models options copies} {
    variable supplies
    variable grounds
    set vdd [dict get $conditions vdd]

    set lines [list "* $title" \
        ".lib $models [dict get $conditions process]" \
        ".option $options" \
        ".temp [dict get $conditions temp]" ""]
    set netlists {}
    foreach copy $copies {
        lappend netlists [file normalize [dict get $copy netlist]]
    }
    foreach netlist [lsort -unique $netlists] {
        lappend lines ".include $netlist"
    }
    lappend lines "" "Vlow low 0 0" "Vhigh high 0 $vdd" ""

    set vectors {}
    set index 0
    foreach copy $copies {
        incr index
        set cell  [dict get $copy cell]
        set state [dict get $copy state]
        set nodes {}
        set currents {}
        lappend lines "* $index $cell [dict get $copy name]"
        foreach port [dict get $copy ports] {
            if {$port in $supplies} {
                set node [string tolower ${port}_$index]
                lappend lines "V$node $node 0 $vdd"
                lappend currents "i(v$node)"
            } elseif {$port in $grounds} {
                set node 0
            } elseif {[dict exists $state $port]} {
                set node [expr {[dict get $state $port] ? "high" : "low"}]
            } else {
                set node [string tolower o${index}_$port]
            }
            lappend nodes $node
        }
        if {[llength $currents] == 0} {
            error "$cell has no supply port among [join $supplies {, }]"
        }
        lappend lines "X$index [join $nodes] $cell" ""
        lappend vectors $currents
    }

    lappend lines ".control" "set numdgt=12" "op"
    foreach currents $vectors {
        foreach vector $currents {
            lappend lines "print $vector"
        }
    }
    lappend lines ".endc" ".end" ""
    return [list [join $lines \n] $vectors]
}

# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------

proc leakage::spiceinit {} {
    return [join {
        "* ngspice settings of the leakage check"
        "set ngbehavior=hsa"
        "set ng_nomodcheck"
        "set num_threads=1"
        "set rndseed=1"
        ""
    } \n]
}

# Run decks, each in its own emptied folder and all at once, and return
# for each a status of ok or failed with its output or failure
proc leakage::simulate {folders decks} {
    set program [auto_execok ngspice]
    if {$program eq ""} {
        error "ngspice not found on PATH"
    }
    set channels {}
    set start [pwd]
    try {
        foreach folder $folders deck $decks {
            file delete -force $folder
            file mkdir $folder
            sizing::write_file [file join $folder leakage.sp] $deck
            sizing::write_file [file join $folder .spiceinit] [spiceinit]
            cd $folder
            lappend channels [open |[list {*}$program -b leakage.sp 2>@1] r]
            cd $start
        }
    } finally {
        cd $start
    }

    set results {}
    foreach folder $folders channel $channels {
        set output [read $channel]
        set log [file join $folder leakage.log]
        sizing::write_file $log $output
        if {[catch {close $channel} message]} {
            set said [lindex [regexp -all -inline -line {^.*[Ee]rror.*$} $output] 0]
            lappend results [list failed \
                "ngspice failed ($message), [expr {$said eq "" ? "" : "$said, "}]see $log"]
        } else {
            lappend results [list ok $output]
        }
    }
    return $results
}

# Supply currents of the vectors from an ngspice output, each printed
# once. Any line that is neither a known ngspice note nor a vector fails.
proc leakage::read_currents {output vectors} {
    set own {{^No\. of Data Rows : 1$}}
    set wanted [concat {*}$vectors]
    set values [dict create]
    set number 0
    foreach line [split $output \n] {
        incr number
        if {[regexp {^(i\(\S+\)) = (\S+)$} $line -> vector value]} {
            if {$vector ni $wanted} {
                error "ngspice output line $number: vector $vector is not one of the deck's"
            }
            if {[dict exists $values $vector]} {
                error "ngspice output line $number: $vector printed twice"
            }
            if {![liberty::is_number $value]} {
                error "ngspice output line $number: $vector = $value is not a number"
            }
            dict set values $vector $value
            continue
        }
        if {![ngspice::known $line $own]} {
            error "ngspice output line $number: unparsed line: [string trim $line]"
        }
    }
    foreach vector $wanted {
        if {![dict exists $values $vector]} {
            error "ngspice printed no value of $vector"
        }
    }
    return $values
}

# Leakage in pW of each copy from its supply currents
proc leakage::powers {values vectors vdd} {
    set powers {}
    foreach currents $vectors {
        set total 0.0
        foreach vector $currents {
            set total [expr {$total - [dict get $values $vector]}]
        }
        lappend powers [expr {$total * $vdd * 1e12}]
    }
    return $powers
}

# ----------------------------------------------------------------------
# One Liberty file
# ----------------------------------------------------------------------

# Adds a problem of a Liberty file to a result, named by its path
proc leakage::note {resultName path message} {
    upvar 1 $resultName result
    if {[string first $path $message] != 0} {
        set message "$path: $message"
    }
    dict lappend result problems $message
}

# Reads one file and builds its deck. Returns its result, a dict of
# lines, entries, misses and problems, and of the deck and what judging
# needs once the file has no problem.
proc leakage::prepare {path settings} {
    set result [dict create path $path lines {} entries 0 cells 0 misses {} problems {}]
    if {[catch {liberty::read $path} tree]} {
        note result $path $tree
        return $result
    }

    # Library, corner and models
    if {[catch {
        set library [liberty::library_name $tree]
        set scale   [dict get [liberty::units $tree] leakage_pw]
        set name    [liberty::default_conditions $tree]
        set corner  [corner $name]
        set written [liberty::operating_conditions $tree $name]
        set nominal [liberty::nom_voltage $tree]
        set models  [models [dict get $corner process] [dict get $settings models]]
        set options [options]
        set gmin    [gmin $options]
    } message]} {
        note result $path "$message"
        return $result
    }
    set vdd [dict get $corner vdd]
    foreach {key have} [list voltage [dict get $written voltage] temperature \
            [dict get $written temperature] nom_voltage $nominal] {
        set want [dict get $corner [expr {$key eq "temperature" ? "temp" : "vdd"}]]
        if {abs($have - $want) > 1e-9} {
            note result $path "$key $have of $name differs from the corner's $want"
        }
    }

    # Cells, entries and netlists
    set copies {}
    set cells {}
    foreach cell [liberty::cells $tree] {
        if {[catch {cell_entries $tree $cell $scale} found]} {
            note result $path $found
            continue
        }
        lassign $found entries problems inputs
        foreach problem $problems {
            note result $path $problem
        }
        if {[llength $entries] == 0} {
            note result $path "$cell has no leakage_power entry"
        }
        if {[catch {liberty::cell_leakage $tree $cell} worst_written]} {
            note result $path $worst_written
            continue
        }

        set netlist [file join [dict get $settings netlists] $cell.spice]
        if {[catch {netlist_ports $netlist $cell} ports]} {
            note result $path $ports
            continue
        }
        set declared [concat [liberty::pg_pins $tree $cell] [liberty::pins $tree $cell]]
        foreach port $ports {
            if {$port ni $declared} {
                note result $path "port $port of $netlist is not a pin of $cell in Liberty"
            }
        }
        foreach pin $declared {
            if {$pin ni $ports} {
                note result $path "pin $pin of $cell is not a port of $netlist"
            }
        }

        dict set cells $cell [dict create entries $entries written $worst_written]
        foreach entry $entries {
            lappend copies [dict create cell $cell netlist $netlist ports $ports \
                state [dict get $entry state] name [dict get $entry name]]
        }
    }
    if {[llength [dict get $result problems]] > 0} {
        return $result
    }
    if {[llength $copies] == 0} {
        note result $path "no cell to check"
        return $result
    }

    # One operating point of every entry
    if {[catch {deck "$library leakage at $name" $corner $models $options $copies} built]} {
        note result $path $built
        return $result
    }
    lassign $built text vectors
    dict set result library $library
    dict set result deck    $text
    dict set result vectors $vectors
    dict set result record  $cells
    dict set result scale   $scale
    dict set result vdd     $vdd
    dict set result title   "$library at $name, [dict get $corner process] [dict get $corner vdd] V\
        [dict get $corner temp] C, gmin $gmin"
    return $result
}

# Judges the entries of a prepared file against the ngspice output of
# its deck, run in folder
proc leakage::judge {result folder output} {
    set path [dict get $result path]
    dict with result {}
    if {[catch {powers [read_currents $output $vectors] $vectors $vdd} powers]} {
        note result $path $powers
        return $result
    }

    # Entries against their operating points
    set lines [list "$title, deck [file join $folder leakage.sp]"]
    lappend lines [format "%-20s %-16s %14s %14s %10s" cell state liberty_pw operating_pw difference_pct]
    set index 0
    set misses {}
    dict for {cell cell_record} $record {
        set states {}
        foreach entry [dict get $cell_record entries] {
            set operating [lindex $powers $index]
            incr index
            set liberty [dict get $entry pw]
            set name [dict get $entry name]
            lappend lines [format "%-20s %-16s %14.5g %14.5g %10s" $cell $name \
                $liberty $operating [percent $liberty $operating]]
            if {![agrees $liberty $operating]} {
                lappend misses [format "MISS %s %s: Liberty %.5g pW, operating point %.5g pW, %s percent apart" \
                    $cell $name $liberty $operating [percent $liberty $operating]]
            }
            lappend states [list $name $liberty]
        }
        lassign [worst_state $states] worst value
        set written [expr {[dict get $cell_record written] * $scale}]
        if {![agrees $written $value]} {
            lappend misses [format "MISS %s cell_leakage_power: %.5g pW, the worst entry is %s at %.5g pW" \
                $cell $written $worst $value]
        }
    }
    dict set result lines $lines
    dict set result entries $index
    dict set result cells [dict size $record]
    dict set result misses $misses
    return $result
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
#
# tclsh char/check_leakage.tcl ?-netlists DIR? ?-models FILE? ?-runs DIR?
# LIBERTY ?LIBERTY ...? exits 1 when any file fails and 2 on a usage
# error. Tests point -models at a small model library of their own, so
# that their decks skip the 12 s load of the kit's models.

proc leakage::count {number one many} {
    return "$number [expr {$number == 1 ? $one : $many}]"
}

proc leakage::main {arguments} {
    variable root
    variable netlists
    variable runs
    variable tolerance
    variable floor_pw
    variable jobs

    set settings [dict create netlists [file join $root $netlists] \
        runs [file join $root $runs] models ""]
    while {[string index [lindex $arguments 0] 0] eq "-"} {
        set arguments [lassign $arguments flag value]
        switch -- $flag {
            -netlists { dict set settings netlists $value }
            -models   { dict set settings models $value }
            -runs     { dict set settings runs $value }
            default {
                puts stderr "check_leakage: unknown option $flag"
                return 2
            }
        }
        if {$value eq ""} {
            puts stderr "check_leakage: $flag needs a value"
            return 2
        }
    }
    if {[llength $arguments] == 0} {
        puts stderr "usage: tclsh char/check_leakage.tcl ?-netlists DIR? ?-models FILE? ?-runs DIR? LIBERTY ?LIBERTY ...?"
        return 2
    }

    # Files and their decks
    set results {}
    set ready {}
    set folders {}
    foreach path $arguments {
        set result [prepare $path $settings]
        if {[llength [dict get $result problems]] == 0} {
            set name [dict get $result library]
            set folder [file join [dict get $settings runs] $name]
            for {set copy 2} {$folder in $folders} {incr copy} {
                set folder [file join [dict get $settings runs] ${name}_$copy]
            }
            lappend ready [llength $results]
            lappend folders $folder
        }
        lappend results $result
    }

    # Decks, jobs at a time
    for {set first 0} {$first < [llength $ready]} {incr first $jobs} {
        set last [expr {$first + $jobs - 1}]
        set batch [lrange $ready $first $last]
        set decks [lmap index $batch {dict get [lindex $results $index] deck}]
        if {[catch {simulate [lrange $folders $first $last] $decks} outcomes]} {
            set outcomes [lmap index $batch {list failed $outcomes}]
        }
        foreach index $batch folder [lrange $folders $first $last] run $outcomes {
            lassign $run status text
            set result [lindex $results $index]
            if {$status eq "ok"} {
                set result [judge $result $folder $text]
            } else {
                note result [dict get $result path] $text
            }
            lset results $index $result
        }
    }

    # Results in the order of the files
    set failed 0
    set entries 0
    set cells 0
    set misses 0
    foreach result $results {
        foreach line [dict get $result lines] {
            puts $line
        }
        foreach line [dict get $result misses] {
            puts $line
        }
        foreach problem [dict get $result problems] {
            puts "FAIL $problem"
        }
        incr entries [dict get $result entries]
        incr cells [dict get $result cells]
        incr misses [llength [dict get $result misses]]
        if {[llength [dict get $result misses]] + [llength [dict get $result problems]] > 0} {
            incr failed
        }
    }

    set files [count [llength $arguments] "Liberty file" "Liberty files"]
    set limit "[format %g [expr {100 * $tolerance}]] percent or $floor_pw pW"
    if {$failed > 0} {
        puts "check_leakage: FAIL, $failed of $files failed,\
            [count $misses miss misses] in [count $entries entry entries] simulated"
        return 1
    }
    puts "check_leakage: PASS, [count $entries entry entries] of [count $cells cell cells]\
        in $files within $limit"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [leakage::main $argv]
}
