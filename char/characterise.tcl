# ----------------------------------------------------------------------
# characterise.tcl   Cell timing, energy and leakage at one corner
# ----------------------------------------------------------------------

package require Tcl 8.6

namespace eval char {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# The sizing sweep's TOML, corner and netlist readers and ngspice log checks
source [file join $char::root sizing inputs.tcl]
source [file join $char::root sizing netlists.tcl]
source [file join $char::root sizing simulation.tcl]
source [file join $char::here settings.tcl]
source [file join $char::here ngspice.tcl]

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

proc char::cell_settings {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "no characterisation settings for cell $cell"
    }
    return [dict get $cells $cell]
}

proc char::corner {name} {
    variable root
    variable corners_path
    return [sizing::read_corner [file join $root $corners_path] $name]
}

proc char::options {} {
    variable root
    variable config_path
    return [sizing::spice_options [file join $root $config_path]]
}

proc char::models {} {
    return [ngspice::models]
}

# Ports of a subcircuit in a netlist, in order
proc char::ports {path cell} {
    return [lindex [sizing::read_subcircuit $path $cell] 0]
}

# Width and height of a cell's LEF in um
proc char::size {path cell} {
    if {![file readable $path]} {
        error "cannot read LEF $path"
    }
    set text [sizing::read_file $path]
    if {![regexp "MACRO\\s+$cell\\M(.*?)END\\s+$cell\\M" $text -> body]} {
        error "$path has no macro $cell"
    }
    if {![regexp {\mSIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "$path: no readable SIZE in macro $cell"
    }
    return [list $width $height]
}

# Inputs and outputs of a cell from its ports and functions. Every port
# that is no supply is an output if it has a function and an input if not.
proc char::pins {cell ports} {
    variable supplies
    set functions [dict get [cell_settings $cell] functions]
    set inputs {}
    set outputs {}
    foreach port $ports {
        if {[dict exists $supplies $port]} {
            continue
        }
        if {[dict exists $functions $port]} {
            lappend outputs $port
        } else {
            lappend inputs $port
        }
    }
    foreach output [dict keys $functions] {
        if {$output ni $outputs} {
            error "$cell has a function for $output, which is not a port"
        }
    }
    if {[llength $inputs] > 1} {
        error "$cell has inputs [join $inputs {, }]; the characteriser handles cells of one input"
    }
    return [list $inputs $outputs]
}

# ----------------------------------------------------------------------
# Functions
# ----------------------------------------------------------------------

# Value of a Liberty function for a dict of input levels
proc char::evaluate {function levels} {
    if {![regexp {^[A-Za-z0-9_!&|() ]+$} $function]} {
        error "unparsed function: $function"
    }
    set expression ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9]+|[!&|()]} $function] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $levels $token]} {
                error "function $function names $token, which is no input"
            }
            append expression " [dict get $levels $token]"
        } else {
            append expression " [string map {& && | ||} $token]"
        }
    }
    if {[catch {expr $expression} value]} {
        error "unparsed function: $function"
    }
    return [expr {$value ? 1 : 0}]
}

# Sense of an output in its one input: positive, negative, or none for a
# constant output. A function that is neither fails.
proc char::sense {function input} {
    set low  [evaluate $function [dict create $input 0]]
    set high [evaluate $function [dict create $input 1]]
    if {$low == $high} {
        return none
    }
    return [expr {$high ? "positive_unate" : "negative_unate"}]
}

# Every state of the inputs, each a dict of levels, first input most
# significant
proc char::states {inputs} {
    set states {}
    set count [llength $inputs]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state [dict create]
        set bit $count
        foreach input $inputs {
            incr bit -1
            dict set state $input [expr {($code >> $bit) & 1}]
        }
        lappend states $state
    }
    return $states
}

# Liberty condition of a state, in port order
proc char::when {state} {
    set terms {}
    dict for {input level} $state {
        lappend terms [expr {$level ? $input : "!$input"}]
    }
    return [join $terms &]
}

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

proc char::connect {ports nodes} {
    set words {}
    foreach port $ports {
        if {![dict exists $nodes $port]} {
            error "no node for port $port"
        }
        lappend words [dict get $nodes $port]
    }
    return [join $words]
}

proc char::number {value} {
    return [format %.6g $value]
}

# Deck of one cell at one corner: a copy for each input state at an
# operating point, and one timing copy that a loop in the control block
# drives through every point of the grid
proc char::deck {cell ports netlist corner models options} {
    variable supplies
    variable transitions
    variable start
    variable window
    variable step
    variable thresholds

    set vdd [dict get $corner vdd]
    lassign [pins $cell $ports] inputs outputs
    set lines [list \
        "* $cell at [dict get $corner name]" \
        ".lib $models [dict get $corner process]" \
        ".option $options" \
        ".temp [dict get $corner temp]" \
        ".include $netlist" ""]

    # Leakage copies, with inputs held from a source of their own so that
    # gate current is no supply current
    set states [states $inputs]
    if {[llength $inputs]} {
        lappend lines "Vhigh high 0 $vdd"
    }
    set prints {}
    set index 0
    foreach state $states {
        set nodes [dict create VGND 0 VNB 0]
        foreach supply {VPWR VPB} {
            if {$supply in $ports} {
                lappend lines "V[string tolower $supply]_$index [string tolower $supply]_$index 0 $vdd"
                dict set nodes $supply [string tolower $supply]_$index
                lappend prints "let current = i(v[string tolower $supply]_$index)" \
                    "echo \"leakage $index [string tolower $supply] = \$&current\""
            }
        }
        dict for {input level} $state {
            dict set nodes $input [expr {$level ? "high" : 0}]
        }
        foreach output $outputs {
            dict set nodes $output [string tolower $output]_$index
        }
        lappend lines "Xleakage_$index [connect $ports $nodes] $cell"
        incr index
    }
    lappend lines ""

    set control [list ".control" "op" {*}$prints "destroy \$curplot" "setplot const"]

    # Timing copy
    if {[llength $inputs] && [llength $outputs]} {
        set input [lindex $inputs 0]
        set output [lindex $outputs 0]
        set loads [dict get [cell_settings $cell] loads]
        set nodes [dict create VPWR vpwr VGND 0 VPB vpb VNB 0 $input in]
        foreach name $outputs {
            dict set nodes $name [expr {$name eq $output ? "out" : "free_[string tolower $name]"}]
        }
        set period [expr {4 * $window}]
        set stop [expr {$start + 2 * $window}]
        set finish [finish $cell]
        lappend lines \
            "Vvpwr vpwr 0 $vdd" \
            "Vvpb vpb 0 $vdd" \
            "Vin in 0 pulse(0 $vdd ${start}n 1n 1n [number [expr {$window - 1}]]n ${period}n)" \
            "Xtiming [connect $ports $nodes] $cell" \
            "Cload out 0 1f" ""

        set ramps [lmap transition $transitions {string cat [number [expr {$transition / 0.8}]] n}]
        set middle [expr {$vdd * [dict get $thresholds delay]}]
        set low    [expr {$vdd * [dict get $thresholds low]}]
        set high   [expr {$vdd * [dict get $thresholds high]}]
        set rising  "${start}n"
        set falling "[number [expr {$start + $window}]]n"
        set ending  "[number $stop]n"
        lappend control \
            "compose ramps values [join $ramps]" \
            "compose loads values [join [lmap load $loads {string cat [number $load] f}]]" \
            "let row = 0" \
            "while row < length(ramps)" \
            "  let column = 0" \
            "  while column < length(loads)" \
            "    let ramp = ramps\[row\]" \
            "    let width = ${window}n - ramp" \
            "    let load = loads\[column\]" \
            "    let rise_middle = ${start}n + ramp / 2" \
            "    let fall_middle = $falling + ramp / 2" \
            "    alter @vin\[pulse\] = \[ 0 $vdd ${start}n \$&ramp \$&ramp \$&width ${period}n \]" \
            "    alter cload = \$&load" \
            "    tran 1p [number $finish]n 0 ${step}p" \
            "    meas tran input_rise_delay trig v(in) val=$middle rise=1 targ v(out) val=$middle cross=1" \
            "    meas tran input_fall_delay trig v(in) val=$middle fall=1 targ v(out) val=$middle cross=2" \
            "    meas tran output_rise_transition trig v(out) val=$low rise=1 targ v(out) val=$high rise=1" \
            "    meas tran output_fall_transition trig v(out) val=$high fall=1 targ v(out) val=$low fall=1" \
            "    meas tran input_rise_vpwr integ i(vvpwr) from=$rising to=$falling" \
            "    meas tran input_rise_vpb integ i(vvpb) from=$rising to=$falling" \
            "    meas tran input_fall_vpwr integ i(vvpwr) from=$falling to=$ending" \
            "    meas tran input_fall_vpb integ i(vvpb) from=$falling to=$ending" \
            "    meas tran input_rise_charge integ i(vin) from=$rising to=$falling" \
            "    meas tran input_fall_charge integ i(vin) from=$falling to=$ending" \
            "    meas tran input_rise_half_charge integ i(vin) from=$rising to=\$&rise_middle" \
            "    meas tran input_fall_half_charge integ i(vin) from=$falling to=\$&fall_middle" \
            "    meas tran input_rise_settled find v(out) at=$falling" \
            "    meas tran input_fall_settled find v(out) at=$ending"
        foreach name $::char::measures {
            lappend control "    echo \"point \$&row \$&column $name = \$&$name\""
        }
        lappend control \
            "    destroy \$curplot" \
            "    setplot const" \
            "    let column = column + 1" \
            "  end" \
            "  let row = row + 1" \
            "end"
    }

    lappend lines {*}$control ".endc" ".end" ""
    return [join $lines \n]
}

# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

# Values printed by the grid loop, point row column name = value, as a
# dict keyed by name, row and column. A name printed twice at a point, a
# missing or empty value and an unparsed point line fail.
proc char::grid_values {text rows columns names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![string match "point *" $line]} {
            continue
        }
        if {![regexp {^point (\d+) (\d+) (\w+) = (\S+)\s*$} $line -> row column name value]} {
            error "unparsed point line: $line"
        }
        if {![string is double -strict $value]} {
            error "no value for $name at point $row $column"
        }
        if {[dict exists $values $name $row $column]} {
            error "$name printed twice at point $row $column"
        }
        dict set values $name $row $column $value
    }
    foreach name $names {
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                if {![dict exists $values $name $row $column]} {
                    error "no value for $name at point $row $column"
                }
            }
        }
    }
    return $values
}

# Table of a measured name in the given unit, rows by columns
proc char::table {values name scale rows columns} {
    set table {}
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend line [expr {[dict get $values $name $row $column] * $scale}]
        }
        lappend table $line
    }
    return $table
}

# Leakage of each state in pW, from the currents printed as leakage
# index supply = value, which flow into the positive node of each source
proc char::leakage {text states ports vdd} {
    set currents [dict create]
    foreach line [split $text \n] {
        if {![string match "leakage *" $line]} {
            continue
        }
        if {![regexp {^leakage (\d+) (vpwr|vpb) = (\S+)\s*$} $line -> index supply value]
                || ![string is double -strict $value]} {
            error "unparsed leakage line: $line"
        }
        if {[dict exists $currents $index $supply]} {
            error "leakage of $supply in state $index printed twice"
        }
        dict set currents $index $supply $value
    }

    set entries {}
    set index 0
    foreach state $states {
        set total 0.0
        foreach supply {vpwr vpb} {
            if {[string toupper $supply] ni $ports} {
                continue
            }
            if {![dict exists $currents $index $supply]} {
                error "no leakage of $supply in state $index"
            }
            set total [expr {$total - [dict get $currents $index $supply]}]
        }
        lappend entries [dict create when [when $state] value [expr {$total * $vdd * 1e12}]]
        incr index
    }
    if {[dict size $currents] != [llength $states]} {
        error "leakage printed for [dict size $currents] states, not [llength $states]"
    }
    return $entries
}

# Worst of the leakage entries. Of equal entries the first is kept.
proc char::worst_leakage {entries} {
    if {![llength $entries]} {
        error "no leakage entries"
    }
    set worst [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[dict get $entry value] > [dict get $worst value]} {
            set worst $entry
        }
    }
    return $worst
}

# Timing, energy and capacitance of the one arc of a cell from the
# printed grid values and the leakage entries of its states
proc char::arc {cell input output values corner leakage} {
    variable transitions
    variable settled
    variable window
    variable capacitance_point

    set vdd [dict get $corner vdd]
    set loads [dict get [cell_settings $cell] loads]
    set rows [llength $transitions]
    set columns [llength $loads]
    set sense [sense [dict get [cell_settings $cell] functions $output] $input]
    if {$sense eq "none"} {
        error "$output of $cell does not follow $input"
    }

    # The output at the end of each window must lie at its rail
    set after_rise [expr {$sense eq "positive_unate" ? $vdd : 0}]
    set after_fall [expr {$vdd - $after_rise}]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            foreach {name level} [list input_rise_settled $after_rise input_fall_settled $after_fall] {
                set value [dict get $values $name $row $column]
                if {abs($value - $level) > $settled * $vdd} {
                    error "$output of $cell ends a window at $value V, not at $level V,\
                        at transition [lindex $transitions $row] ns and load [lindex $loads $column] fF;\
                        the window of $window ns is too short"
                }
            }
        }
    }

    # The output rises on the input's rising edge when positive unate
    if {$sense eq "positive_unate"} {
        set output_rise input_rise
        set output_fall input_fall
    } else {
        set output_rise input_fall
        set output_fall input_rise
    }
    set arc [dict create from $input to $output sense $sense \
        cell_rise       [table $values ${output_rise}_delay 1e9 $rows $columns] \
        cell_fall       [table $values ${output_fall}_delay 1e9 $rows $columns] \
        rise_transition [table $values output_rise_transition 1e9 $rows $columns] \
        fall_transition [table $values output_fall_transition 1e9 $rows $columns]]
    foreach key {cell_rise cell_fall rise_transition fall_transition} {
        foreach line [dict get $arc $key] {
            foreach value $line {
                if {$value <= 0} {
                    error "$key of $cell is $value ns, not positive"
                }
            }
        }
    }

    # Energy from the supplies in pJ, less the leakage of the state that
    # the edge leaves over its window, and less the load's CV2 on a rising
    # output
    set after [dict create input_rise 1 input_fall 0]
    foreach {key edge} [list rise_power $output_rise fall_power $output_fall] {
        set state [when [dict create $input [dict get $after $edge]]]
        set entry [lsearch -inline -index 1 $leakage $state]
        if {$entry eq ""} {
            error "$cell has no leakage entry for $state"
        }
        set drain [expr {[dict get $entry value] * $window * 1e-9}]
        set table {}
        for {set row 0} {$row < $rows} {incr row} {
            set line {}
            for {set column 0} {$column < $columns} {incr column} {
                set charge [expr {-([dict get $values ${edge}_vpwr $row $column]
                    + [dict get $values ${edge}_vpb $row $column])}]
                set energy [expr {$charge * $vdd * 1e12 - $drain}]
                if {$key eq "rise_power"} {
                    set energy [expr {$energy - [lindex $loads $column] * 1e-3 * $vdd * $vdd}]
                }
                lappend line $energy
            }
            lappend table $line
        }
        dict set arc $key $table
    }

    # Pin capacitance in pF, the charge into the input over its whole swing
    # for each edge, as the arcs check of signoff defines it. The charge up
    # to the middle of the swing over half the swing is kept beside it,
    # since a gate load's charge is not even over the swing and a driver's
    # delay ends at the middle.
    lassign $capacitance_point row column
    set rise [expr {-[dict get $values input_rise_charge $row $column] / $vdd * 1e12}]
    set fall [expr {[dict get $values input_fall_charge $row $column] / $vdd * 1e12}]
    set middle_rise [expr {-[dict get $values input_rise_half_charge $row $column] / ($vdd / 2.0) * 1e12}]
    set middle_fall [expr {[dict get $values input_fall_half_charge $row $column] / ($vdd / 2.0) * 1e12}]
    foreach {name value} [list rising $rise falling $fall "rising to the middle" $middle_rise \
            "falling to the middle" $middle_fall] {
        if {$value <= 0} {
            error "capacitance of $input of $cell is $value pF $name, not positive"
        }
    }
    return [list $arc [dict create rise $rise fall $fall \
        middle [dict create rise $middle_rise fall $middle_fall]]]
}

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

# Characterise one cell at one corner on its netlist and LEF, in a run
# folder of its own, and return the results as a dict
proc char::characterise {cell corner_name netlist lef folder} {
    variable transitions
    variable measures

    set settings [cell_settings $cell]
    set corner   [corner $corner_name]
    set options  [options]
    set models   [models]
    sizing::check_section $models [dict get $corner process]
    set ports    [ports $netlist $cell]
    lassign [size $lef $cell] width height
    lassign [pins $cell $ports] inputs outputs

    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder $cell.spice]
    set text [simulate $deck [deck $cell $ports [file normalize $netlist] $corner $models $options] \
        [finish $cell]]

    set vdd [dict get $corner vdd]
    set states [states $inputs]
    set leakage [leakage $text $states $ports $vdd]
    set results [dict create \
        cell      $cell \
        corner    $corner \
        options   $options \
        simulator [sizing::simulator_version] \
        ports     $ports \
        area      [expr {$width * $height}] \
        footprint [dict get $settings footprint] \
        inputs    $inputs \
        outputs   $outputs \
        functions [dict get $settings functions] \
        leakage   $leakage \
        worst     [worst_leakage $leakage] \
        arcs      {} \
        capacitance {}]

    if {[llength $inputs] && [llength $outputs]} {
        set input [lindex $inputs 0]
        set output [lindex $outputs 0]
        set loads [dict get $settings loads]
        set values [grid_values $text [llength $transitions] [llength $loads] $measures]
        lassign [arc $cell $input $output $values $corner $leakage] arc capacitance
        dict set results transitions $transitions
        dict set results loads [lmap load $loads {expr {$load * 1e-3}}]
        dict set results arcs [list $arc]
        dict set results capacitance [dict create $input $capacitance]
    }
    return $results
}

# Time in ns at which each grid run stops
proc char::finish {cell} {
    variable start
    variable window
    return [expr {2 * $start + 2 * $window}]
}

# Run one deck in batch mode in its folder, beside a .spiceinit with the
# characteriser's settings, keep its log beside it and return the log
# once it has passed every check. finish is the stop time in ns.
proc char::simulate {deck text finish} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    file delete $deck $log
    sizing::write_file [file join $folder .spiceinit] [sizing::spiceinit]\n
    sizing::write_file $deck $text
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec [sizing::simulator] -b [file tail $deck] 2>@1} output]
    } finally {
        cd $here
    }
    sizing::write_file $log $output
    set kept [stops_at_end $output $finish]
    if {$status} {
        if {$kept eq $output} {
            error "ngspice failed on $deck, see $log"
        }
        if {[catch {batch_complaint $kept} kept]} {
            error "ngspice failed on $deck, see $log: $kept"
        }
    }
    sizing::check_log $kept
    check_lines $kept
    return $kept
}

# Log without the complaint of batch mode after the last transient ended
# in the stop that stops_at_end excuses. ngspice then says that no
# simulation ran and exits 1, though every measure was printed. The three
# lines of that complaint and the exit line of Tcl's exec must all be
# there, and nothing else is taken out.
proc char::batch_complaint {text} {
    set complaint {
        {^Error: incomplete or empty netlist$}
        {^\s*or no "\.plot", "\.print", or "\.fourier" lines in batch mode;$}
        {^no simulations run!$}
        {^child process exited abnormally$}
    }
    set lines [split $text \n]
    foreach pattern $complaint {
        set index [lsearch -regexp $lines $pattern]
        if {$index < 0} {
            error "ngspice exited 1 without the complaint of batch mode"
        }
        set lines [lreplace $lines $index $index]
    }
    return [join $lines \n]
}

# Log without the time-step failures that fall one rounding step short
# of the stop time. ngspice 45 ends some runs of the grid with a time
# step of about 1e-23 s right at the stop time, after every measured
# window, and calls the run aborted. Only that failure and the abort line
# after it are let through; a stop at any other time or with a larger
# step still fails.
proc char::stops_at_end {text finish} {
    set kept {}
    set excused 0
    foreach line [split $text \n] {
        if {[regexp {Timestep too small; time = (\S+), timestep = (\S+):} $line -> time delta]
                && [string is double -strict $time] && [string is double -strict $delta]
                && abs($time * 1e9 - $finish) < 1e-9 && $delta < 1e-20} {
            regsub {doAnalyses: TRAN:\s+Timestep too small;.*$} $line {} line
            set excused 1
        } elseif {$excused && [string trim $line] eq "tran simulation(s) aborted"} {
            set excused 0
            continue
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# Fail on any line of the log that is neither a known ngspice note nor a
# printed value, since ngspice drops a netlist line it cannot read with a
# warning and exits 0
proc char::check_lines {text} {
    set number {[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?}
    set own [list \
        {^No\. of Data Rows : \d+$} \
        {^Initial Transient Solution$} \
        {^Node\s+Voltage$} \
        {^-+(\s+-+)?$} \
        [string map [list NUMBER $number] {^[\w#.]+\s+NUMBER$}] \
        [string map [list NUMBER $number] {^\w+\s*=\s*NUMBER(\s+\w+=\s*NUMBER)*\s*$}] \
        {^point \d+ \d+ \w+ = \S*$} \
        {^leakage \d+ (vpwr|vpb) = \S*$}]
    set count 0
    foreach line [split $text \n] {
        incr count
        if {![ngspice::known $line $own]} {
            error "ngspice output line $count: unparsed line: [string trim $line]"
        }
    }
}

# Write a file through a neighbour, so that a failed run leaves no part
proc char::write_whole {path text} {
    file mkdir [file dirname $path]
    set partial $path.partial
    sizing::write_file $partial $text
    file rename -force $partial $path
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 5} {
        puts stderr "usage: tclsh char/characterise.tcl CELL CORNER NETLIST LEF RESULTS"
        exit 2
    }
    lassign $::argv cell corner_name netlist lef output
    set began [clock milliseconds]
    set folder [file rootname $output]
    file delete $output
    if {[catch {char::characterise $cell $corner_name $netlist $lef $folder} results]} {
        puts stderr "characterise: $cell at $corner_name: $results"
        exit 1
    }
    set seconds [expr {([clock milliseconds] - $began) / 1000.0}]
    dict set results seconds $seconds
    char::write_whole $output $results\n
    puts [format "characterise: %s at %s in %.1f s" $cell $corner_name $seconds]
}
