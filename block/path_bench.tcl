# ----------------------------------------------------------------------
# path_bench.tcl   Block clock paths in ngspice against OpenSTA
# ----------------------------------------------------------------------

package require Tcl 8.6

namespace eval pathbench {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}

# The characteriser's corners, options, models, ports and log checks
source [file join $pathbench::root char characterise.tcl]
source [file join $pathbench::root char liberty_reader.tcl]

namespace eval pathbench {

    # ------------------------------------------------------------------
    # Settings
    # ------------------------------------------------------------------

    # Corner of the block's timing report
    variable corner        ss_100C_3v00

    # Inputs under the project's root, with BLOCK and CORNER filled in.
    # The report lies in the block's folder.
    variable block_folder  build/block/BLOCK
    variable netlists      build/extracted
    variable constraints   block/BLOCK/BLOCK.sdc
    variable liberty_path  build/lib/caloxa__CORNER.lib
    variable report_path   reports/timing_CORNER.txt

    # A path passes when OpenSTA's arrival lies within 10 percent of the
    # ngspice delay. The Liberty tables come from the same extracted
    # netlists, so the two agree within a few percent, and an arrival
    # doubled or halved fails by far. The two launches of one output
    # arrive closer together than that, so the launch of each row is
    # read from its time instead, and the sense of each path is held to
    # the level at the end of its window.
    variable limit         0.10

    # Units of the Liberty file and the SPEF in SI
    variable time_units         {1ps 1e-12 10ps 1e-11 100ps 1e-10 1ns 1e-9}
    variable capacitance_units  {ff 1e-15 pf 1e-12}
    variable spef_units         {FF 1e-15 PF 1e-12}
}

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

proc pathbench::read_text {path what} {
    if {![file readable $path]} {
        error "cannot read $what $path"
    }
    return [sizing::read_file $path]
}

# Path of a setting with BLOCK and CORNER filled in
proc pathbench::setting_path {pattern block} {
    variable corner
    return [string map [list BLOCK $block CORNER $corner] $pattern]
}

# Liberty thresholds in percent of the characteriser's, at which the
# bench measures as well
proc pathbench::thresholds {} {
    set percent [dict map {name share} $char::thresholds {expr {round(100 * $share)}}]
    set thresholds [dict create]
    foreach edge {rise fall} {
        dict set thresholds input_threshold_pct_$edge      [dict get $percent delay]
        dict set thresholds output_threshold_pct_$edge     [dict get $percent delay]
        dict set thresholds slew_lower_threshold_pct_$edge [dict get $percent low]
        dict set thresholds slew_upper_threshold_pct_$edge [dict get $percent high]
    }
    dict set thresholds slew_derate_from_library 1
    return $thresholds
}

# Time and capacitance units of a Liberty file in s and F. The file
# must measure delay and transition at the bench's thresholds.
proc pathbench::liberty_units {path} {
    variable time_units
    variable capacitance_units
    if {![file readable $path]} {
        error "cannot read Liberty file $path"
    }
    set tree [liberty::read $path]
    set library [liberty::library $tree]
    dict for {title value} [thresholds] {
        set written [liberty::number $tree $library $title]
        if {$written != $value} {
            error "$path: $title is $written, where the bench measures at $value"
        }
    }

    set units [liberty::units $tree]
    set time [dict get $units time_unit]
    lassign [dict get $units capacitive_load_unit] count unit
    set unit [string tolower [string trim $unit \"]]
    if {![dict exists $time_units $time]} {
        error "$path: unknown time_unit $time"
    }
    if {![dict exists $capacitance_units $unit] || ![string is double -strict $count]} {
        error "$path: unknown capacitive_load_unit $count $unit"
    }
    return [list [dict get $time_units $time] [expr {$count * [dict get $capacitance_units $unit]}]]
}

# ----------------------------------------------------------------------
# Block netlist
# ----------------------------------------------------------------------

# Module of a structural Verilog netlist as a dict: its name, each port
# bit with its direction, the nets bit by bit, and the instances in
# order, each a list of name, cell and a dict of pin and net
proc pathbench::read_verilog {path} {
    set text [read_text $path "block netlist"]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    set statements [split $text ";"]
    if {[string trim [lindex $statements end]] ne "endmodule"} {
        error "$path: the module does not close with endmodule"
    }
    set statements [lmap statement [lrange $statements 0 end-1] {string trim $statement}]

    set word {[A-Za-z_][A-Za-z0-9_]*}
    set header [string map [list WORD $word] {^module\s+(WORD)\s*\(([^()]*)\)$}]
    if {![regexp $header [lindex $statements 0] -> module listed]} {
        error "$path: unparsed module header: [lindex $statements 0]"
    }
    set listed [lmap name [split $listed ,] {string trim $name}]

    # Declarations, bit by bit
    set declaration [string map [list WORD $word] \
        {^(input|output|inout|wire)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(WORD(?:\s*,\s*WORD)*)$}]
    set instance [string map [list WORD $word] {^(WORD)\s+(WORD)\s*\((.*)\)$}]
    set connection [string map [list WORD $word] {^\.(WORD)\s*\(\s*(WORD(?:\[\d+\])?)?\s*\)$}]
    set ports [dict create]
    set nets {}
    set buses [dict create]
    set instances {}
    foreach statement [lrange $statements 1 end] {
        if {[regexp $declaration $statement -> kind high low names]} {
            foreach name [lmap name [split $names ,] {string trim $name}] {
                if {[dict exists $buses $name]} {
                    error "$path: $name declared twice"
                }
                dict set buses $name $kind
                if {$high eq ""} {
                    set bits [list $name]
                } else {
                    set step [expr {$high >= $low ? -1 : 1}]
                    set bits {}
                    for {set index $high} {$index != $low + $step} {incr index $step} {
                        lappend bits $name\[$index\]
                    }
                }
                foreach bit $bits {
                    lappend nets $bit
                    if {$kind ne "wire"} {
                        dict set ports $bit $kind
                    }
                }
            }
        } elseif {[regexp $instance $statement -> cell name body]} {
            set pins [dict create]
            set body [string trim $body]
            if {$body ne ""} {
                foreach item [split $body ,] {
                    if {![regexp $connection [string trim $item] -> pin net]} {
                        error "$path: unparsed connection of $name: [string trim $item]"
                    }
                    if {[dict exists $pins $pin]} {
                        error "$path: pin $pin of $name connected twice"
                    }
                    if {$net ne "" && $net ni $nets} {
                        error "$path: $name connects $pin to $net, which is not declared"
                    }
                    dict set pins $pin $net
                }
            }
            if {$name in [lmap item $instances {lindex $item 0}]} {
                error "$path: two instances named $name"
            }
            lappend instances [list $name $cell $pins]
        } else {
            error "$path: unparsed statement: [regsub -all {\s+} $statement " "]"
        }
    }

    # Header ports against the declared ones
    foreach name $listed {
        if {![dict exists $buses $name] || [dict get $buses $name] eq "wire"} {
            error "$path: port $name of the module header has no direction"
        }
    }
    dict for {name kind} $buses {
        if {$kind ne "wire" && $name ni $listed} {
            error "$path: $kind $name is not in the module header"
        }
    }
    return [dict create module $module ports $ports nets $nets instances $instances]
}

# Design of a block netlist joined with the extracted netlists of its
# cells, as a dict of its input and output ports, its nets, its cells
# with their netlists, and each instance with its nodes in the order of
# its subcircuit. Supply ports are left out, and every net that is read
# or leaves the block must have one driver.
proc pathbench::design {netlist folder} {
    set supplies $char::supplies

    # Ports
    set inputs {}
    set outputs {}
    dict for {port direction} [dict get $netlist ports] {
        if {[dict exists $supplies $port]} {
            continue
        }
        switch -- $direction {
            input   { lappend inputs $port }
            output  { lappend outputs $port }
            default { error "$direction port $port is no supply, and the bench drives no such port" }
        }
    }
    set nets [lmap net [dict get $netlist nets] {
        if {[dict exists $supplies $net] && [dict exists [dict get $netlist ports] $net]} {
            continue
        }
        set net
    }]

    # Instances on their subcircuits
    set drivers [dict create]
    foreach port $inputs {
        dict set drivers $port [list port $port]
    }
    set loads [dict create]
    set instances {}
    set cells {}
    set netlists [dict create]
    foreach item [dict get $netlist instances] {
        lassign $item name cell pins
        set path [file join $folder $cell.spice]
        set ports [char::ports $path $cell]
        lassign [char::pins $cell $ports] cell_inputs cell_outputs
        dict for {pin net} $pins {
            if {$pin ni $ports} {
                error "$name connects $pin, which is no port of $cell in $path"
            }
        }
        set nodes {}
        foreach port $ports {
            if {[dict exists $supplies $port]} {
                set level [dict get $supplies $port]
                if {[dict exists $pins $port] && [dict get $pins $port] ne ""} {
                    set net [dict get $pins $port]
                    if {![dict exists $supplies $net] || [dict get $supplies $net] ne $level} {
                        error "$name ties supply $port to $net"
                    }
                }
                lappend nodes [expr {$level eq "vdd" ? "vpwr" : 0}]
                continue
            }
            if {![dict exists $pins $port] || [dict get $pins $port] eq ""} {
                error "$name leaves $port of $cell unconnected"
            }
            set net [dict get $pins $port]
            if {$net ni $nets} {
                error "$name connects $port to $net, which is a supply"
            }
            lappend nodes [list net $net]
            if {$port in $cell_outputs} {
                if {[dict exists $drivers $net]} {
                    error "net $net has two drivers, [lindex [dict get $drivers $net] 1] and $name"
                }
                dict set drivers $net [list instance $name $port]
            } else {
                dict lappend loads $net [list $name $port]
            }
        }
        if {$cell ni $cells} {
            lappend cells $cell
            dict set netlists $cell [file normalize $path]
        }
        lappend instances [dict create name $name cell $cell nodes $nodes \
            inputs $cell_inputs outputs $cell_outputs pins $pins]
    }

    # Every net that is read or leaves the block has one driver
    foreach net [concat [dict keys $loads] $outputs] {
        if {![dict exists $drivers $net]} {
            error "net $net has no driver"
        }
    }
    return [dict create inputs $inputs outputs $outputs nets $nets instances $instances \
        cells $cells netlists $netlists]
}

# Output ports that a port reaches through the instances, each with its
# sense, positive or negative
proc pathbench::reached {design start} {
    set senses [dict create $start positive]
    set queue [list $start]
    while {[llength $queue]} {
        set queue [lassign $queue net]
        set sense [dict get $senses $net]
        foreach instance [dict get $design instances] {
            set pins [dict get $instance pins]
            set cell [dict get $instance cell]
            foreach input [dict get $instance inputs] {
                if {[dict get $pins $input] ne $net} {
                    continue
                }
                foreach output [dict get $instance outputs] {
                    set function [dict get [char::cell_settings $cell] functions $output]
                    set arc [char::sense $function $input]
                    if {$arc eq "none"} {
                        continue
                    }
                    set next [expr {($arc eq "negative_unate") == ($sense eq "negative")
                        ? "positive" : "negative"}]
                    set target [dict get $pins $output]
                    if {[dict exists $senses $target]} {
                        if {[dict get $senses $target] ne $next} {
                            error "net $target follows $start both inverted and not"
                        }
                        continue
                    }
                    dict set senses $target $next
                    lappend queue $target
                }
            }
        }
    }
    set found [dict create]
    foreach output [dict get $design outputs] {
        if {[dict exists $senses $output]} {
            dict set found $output [dict get $senses $output]
        }
    }
    return $found
}

# ----------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------

# Total capacitance in F of each net of a SPEF file, checked against the
# sum of the net's capacitors
proc pathbench::read_spef {path} {
    variable spef_units
    set text [read_text $path "parasitics"]
    set headers {SPEF DESIGN DATE VENDOR PROGRAM VERSION DESIGN_FLOW DIVIDER DELIMITER
        BUS_DELIMITER T_UNIT C_UNIT R_UNIT L_UNIT}
    set decimal {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}

    set scale ""
    set names [dict create]
    set totals [dict create]
    set section header
    set net ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match //* $line]} {
            continue
        }
        set where "$path line $number"

        # Sections
        if {$line in {*NAME_MAP *PORTS} && $net eq ""} {
            set section [string range $line 1 end]
            continue
        }
        if {[regexp {^\*D_NET\s+(\S+)\s+(\S+)$} $line -> name total]} {
            if {$net ne ""} {
                error "$where: *D_NET inside net $net"
            }
            if {$scale eq ""} {
                error "$where: *D_NET before *C_UNIT"
            }
            if {[dict exists $names $name]} {
                set name [dict get $names $name]
            } elseif {[string index $name 0] eq "*"} {
                error "$where: $name is not in the name map"
            }
            set name [regsub -all {\\(.)} $name {\1}]
            if {![regexp "^$decimal\$" $total] || $total < 0} {
                error "$where: total capacitance $total of $name is not a number"
            }
            if {[dict exists $totals $name]} {
                error "$where: net $name given twice"
            }
            set net $name
            set written $total
            set summed 0.0
            set section connections
            continue
        }

        switch -- $section {
            header {
                if {![regexp {^\*(\w+)(?:\s+(.*))?$} $line -> key value] || $key ni $headers} {
                    error "$where: unparsed header line: $line"
                }
                if {$key eq "C_UNIT"} {
                    if {![regexp "^($decimal)\\s+(\\w+)\$" $value -> multiple unit]
                            || ![dict exists $spef_units [string toupper $unit]]} {
                        error "$where: unparsed *C_UNIT $value"
                    }
                    set scale [expr {$multiple * [dict get $spef_units [string toupper $unit]]}]
                }
            }
            NAME_MAP {
                if {![regexp {^(\*\d+)\s+(\S+)$} $line -> index name]} {
                    error "$where: unparsed name map line: $line"
                }
                dict set names $index $name
            }
            PORTS {
                if {![regexp {^\S+\s+[IOB](\s.*)?$} $line]} {
                    error "$where: unparsed port line: $line"
                }
            }
            connections - capacitors - resistors {
                if {$line in {*CONN *CAP *RES}} {
                    set section [dict get {*CONN connections *CAP capacitors *RES resistors} $line]
                } elseif {$line eq "*END"} {
                    if {abs($summed - $written) > 1e-4 * $written + 1e-9} {
                        error "$where: net $net totals $written, but its capacitors sum to [format %.6g $summed]"
                    }
                    dict set totals $net [expr {$written * $scale}]
                    set net ""
                    set section nets
                } else {
                    set patterns [dict create \
                        connections {^\*[PI]\s+\S+\s+[IOB](\s.*)?$} \
                        capacitors  "^\\d+\\s+\\S+(?:\\s+\\S+)?\\s+($decimal)\$" \
                        resistors   "^\\d+\\s+\\S+\\s+\\S+\\s+$decimal\$"]
                    if {![regexp [dict get $patterns $section] $line -> value]} {
                        error "$where: unparsed line in net $net: $line"
                    }
                    if {$section eq "capacitors"} {
                        set summed [expr {$summed + $value}]
                    }
                }
            }
            default {
                error "$where: unparsed line: $line"
            }
        }
    }
    if {$net ne ""} {
        error "$path: net $net has no *END"
    }
    if {[dict size $totals] == 0} {
        error "$path: no *D_NET"
    }
    return $totals
}

# ----------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------

# Clock, input transitions and port loads of an SDC file, in its own
# units. The file runs in a safe interpreter that knows only the
# commands below, so any other command fails.
proc pathbench::read_sdc {path ports} {
    variable constraint
    set text [read_text $path "constraints"]
    set constraint [dict create clocks {} transitions {} loads {}]
    set interpreter [interp create -safe]
    try {
        foreach command {create_clock set_output_delay set_max_delay set_max_transition} {
            interp alias $interpreter $command {} pathbench::sdc_$command
        }
        interp alias $interpreter set_input_transition {} \
            pathbench::sdc_port_value set_input_transition transitions
        interp alias $interpreter set_load {} pathbench::sdc_port_value set_load loads
        interp alias $interpreter get_ports {} pathbench::sdc_get_ports $ports
        interp alias $interpreter unknown {} pathbench::sdc_unknown
        $interpreter eval $text
    } on error {message} {
        error "$path: $message"
    } finally {
        interp delete $interpreter
    }
    if {[llength [dict get $constraint clocks]] != 1} {
        error "$path: [llength [dict get $constraint clocks]] clocks, where the bench takes one"
    }
    return $constraint
}

proc pathbench::sdc_unknown {command args} {
    error "unknown SDC command $command"
}

# Port names that match a list of patterns, where only * and ? are
# wild. A pattern that matches no port fails.
proc pathbench::sdc_get_ports {ports patterns} {
    set found {}
    foreach pattern $patterns {
        set glob [string map {\[ \\\[ \] \\\] \\ \\\\} $pattern]
        set matched [lsearch -all -inline -glob $ports $glob]
        if {[llength $matched] == 0} {
            error "get_ports $pattern matches no port"
        }
        lappend found {*}$matched
    }
    return [lsort -unique $found]
}

proc pathbench::sdc_value {command value} {
    if {![string is double -strict $value] || $value < 0} {
        error "$command value $value is not a number"
    }
}

proc pathbench::sdc_create_clock {args} {
    variable constraint
    set name ""
    set waveform ""
    set period ""
    while {[string index [lindex $args 0] 0] eq "-"} {
        set args [lassign $args option value]
        switch -- $option {
            -name     { set name $value }
            -period   { set period $value }
            -waveform { set waveform $value }
            default   { error "create_clock option $option, which the bench does not read" }
        }
    }
    if {[llength $args] != 1 || [llength [lindex $args 0]] != 1} {
        error "create_clock needs one port"
    }
    sdc_value create_clock $period
    if {$waveform eq ""} {
        set waveform [list 0 [expr {$period / 2.0}]]
    }
    if {[llength $waveform] != 2 || [lindex $waveform 0] != 0} {
        error "create_clock waveform $waveform does not rise at 0"
    }
    sdc_value create_clock [lindex $waveform 1]
    set port [lindex $args 0 0]
    dict lappend constraint clocks [dict create name [expr {$name eq "" ? $port : $name}] \
        port $port period $period fall [lindex $waveform 1]]
}

# A value on some ports, kept under key for each port
proc pathbench::sdc_port_value {command key args} {
    variable constraint
    if {[llength $args] != 2} {
        error "$command takes a value and ports, no options: $args"
    }
    lassign $args value ports
    sdc_value $command $value
    foreach port $ports {
        dict set constraint $key $port $value
    }
}

# An output delay moves the required time, not the arrival
proc pathbench::sdc_set_output_delay {args} {
    if {[llength $args] != 4 || [lindex $args 0] ne "-clock"} {
        error "set_output_delay takes -clock, a value and ports: $args"
    }
    sdc_value set_output_delay [lindex $args 2]
}

# A path's delay limit and a port's transition limit set no figure of
# the simulation
proc pathbench::sdc_set_max_delay {args} {
    if {[llength $args] != 5 || [lindex $args 1] ne "-from" || [lindex $args 3] ne "-to"} {
        error "set_max_delay takes a value, -from ports and -to ports: $args"
    }
    sdc_value set_max_delay [lindex $args 0]
}

proc pathbench::sdc_set_max_transition {args} {
    if {[llength $args] != 2} {
        error "set_max_transition takes a value and ports, no options: $args"
    }
    sdc_value set_max_transition [lindex $args 0]
}

# ----------------------------------------------------------------------
# Timing report
# ----------------------------------------------------------------------

# Clock port and rows of the arrivals table of a report of
# block/timing.tcl, each row an output port, its launching edge and its
# arrival in ns
proc pathbench::read_report {path block corner} {
    set text [read_text $path "timing report"]
    if {![regexp -line {^#.*\mfor block (\S+) at (\S+);} $text -> named at]} {
        error "$path: no header that names the block and corner"
    }
    if {$named ne $block || $at ne $corner} {
        error "$path: report of block $named at $at, not of $block at $corner"
    }
    if {![regexp -line {^tns max \S+$} $text]} {
        error "$path: no tns line, so the report is not whole"
    }

    set lines [split $text \n]
    set first [lsearch -regexp $lines {^Arrivals from each edge of \S+$}]
    if {$first < 0} {
        error "$path: no arrivals table"
    }
    set port [lindex [lindex $lines $first] end]
    if {![regexp {^output\s+launch\s+arrival_ns\s+required_ns\s+slack_ns$} [lindex $lines $first+1]]} {
        error "$path line [expr {$first + 2}]: unparsed head of the arrivals table"
    }

    set number {[-+]?[0-9]*\.?[0-9]+}
    set row [string map [list NUMBER $number] \
        {^(\S+)\s+(rise|fall)\s+(NUMBER)\s+(NUMBER)\s+(NUMBER)$}]
    set rows {}
    for {set index [expr {$first + 2}]} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[string trim $line] eq ""} {
            break
        }
        if {![regexp $row $line -> output edge arrival required slack]} {
            error "$path line [expr {$index + 1}]: unparsed row: $line"
        }
        lappend rows [list $output $edge $arrival]
    }
    if {[llength $rows] == 0} {
        error "$path: the arrivals table has no rows"
    }
    return [list $port $rows]
}

# Arrival of each output from the rising and the falling launch, as a
# dict of output, edge and arrival
proc pathbench::launches {rows} {
    set arrivals [dict create]
    foreach row $rows {
        lassign $row output edge arrival
        if {$arrival < 0} {
            error "$output arrives at $arrival, before the launch"
        }
        if {[dict exists $arrivals $output $edge]} {
            error "the report gives $output two rows from the $edge launch"
        }
        dict set arrivals $output $edge $arrival
    }
    dict for {output edges} $arrivals {
        foreach edge {rise fall} {
            if {![dict exists $edges $edge]} {
                error "the report gives $output no row from the $edge launch"
            }
        }
    }
    return $arrivals
}

# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

# SPICE node of a net, with every character outside words turned into _
proc pathbench::node {net} {
    return [string tolower [string trimright [regsub -all {[^A-Za-z0-9_]+} $net _] _]]
}

# Every input of a block read and checked against the others, as a dict
# that the deck and the judgement take. Nothing is simulated here.
proc pathbench::prepare {block folder netlists} {
    variable root
    variable corner
    variable constraints
    variable liberty_path
    variable report_path

    set netlist [read_verilog [file join $folder final.v]]
    set design  [design $netlist $netlists]
    set totals  [read_spef [file join $folder final.spef]]
    lassign [liberty_units [file join $root [setting_path $liberty_path $block]]] time_unit load_unit
    set ports [concat [dict get $design inputs] [dict get $design outputs]]
    set constraint [read_sdc [file join $root [setting_path $constraints $block]] $ports]
    set report [file join $folder [setting_path $report_path $block]]
    lassign [read_report $report $block $corner] timed rows

    # Clock
    set clock [lindex [dict get $constraint clocks] 0]
    set port [dict get $clock port]
    if {$port ni [dict get $design inputs]} {
        error "clock port $port is no input of the block"
    }
    foreach input [dict get $design inputs] {
        if {$input ne $port} {
            error "input $input is not the clock, and the bench drives the clock only"
        }
    }
    if {$timed ne $port} {
        error "$report: arrivals from $timed, not from clock port $port"
    }
    if {![dict exists $constraint transitions $port]} {
        error "no input transition on clock port $port"
    }
    set transition [expr {[dict get $constraint transitions $port] * $time_unit}]

    # Outputs that the clock reaches, which the report must time
    set senses [reached $design $port]
    set arrivals [launches $rows]
    foreach output [dict keys $arrivals] {
        if {![dict exists $senses $output]} {
            error "$report times $output, which the clock does not reach"
        }
    }
    foreach output [dict keys $senses] {
        if {![dict exists $arrivals $output]} {
            error "$report does not time $output, which the clock reaches"
        }
    }

    # Nets against the parasitics, and their nodes
    set nodes [dict create]
    set owners [dict create 0 ground vpwr VPWR]
    foreach net [dict get $design nets] {
        set node [node $net]
        if {[dict exists $owners $node]} {
            error "nets $net and [dict get $owners $node] share node $node"
        }
        dict set owners $node $net
        dict set nodes $net $node
        if {![dict exists $totals $net]} {
            error "net $net has no parasitics"
        }
    }
    foreach net [dict keys $totals] {
        if {![dict exists $nodes $net]} {
            error "parasitics of $net, which is no net of the block"
        }
    }
    set loads [dict create]
    dict for {output value} [dict get $constraint loads] {
        dict set loads $output [expr {$value * $load_unit}]
    }

    # Paths, in output order, each from the rising then the falling launch
    set paths {}
    foreach output [lsort -dictionary [dict keys $senses]] {
        foreach edge {rise fall} {
            lappend paths [dict create output $output edge $edge \
                sense [dict get $senses $output] \
                sta [expr {[dict get $arrivals $output $edge] * 1e-9}]]
        }
    }
    return [dict create block $block corner [char::corner $corner] design $design \
        nodes $nodes totals $totals loads $loads clock $port transition $transition \
        paths $paths]
}

# Times of the run in ns. The clock rises at start and falls one window
# later, as in the characteriser. Each edge is a ramp whose time between
# the transition thresholds is the input transition.
proc pathbench::times {transition} {
    set start  $char::start
    set window $char::window
    set span [expr {[dict get $char::thresholds high] - [dict get $char::thresholds low]}]
    set ramp [expr {$transition * 1e9 / $span}]
    return [dict create start $start window $window ramp $ramp \
        falling [expr {$start + $window}] ending [expr {$start + 2 * $window}] \
        finish [expr {2 * $start + 2 * $window}]]
}

# ngspice deck of a prepared block, and the names of its measures
proc pathbench::deck {bench models options} {
    set corner [dict get $bench corner]
    set design [dict get $bench design]
    set nodes  [dict get $bench nodes]
    set vdd    [dict get $corner vdd]
    set middle [expr {$vdd * [dict get $char::thresholds delay]}]
    set timing [times [dict get $bench transition]]
    dict with timing {}

    set lines [list \
        "* [dict get $bench block] clock paths at [dict get $corner name]" \
        ".lib $models [dict get $corner process]" \
        ".option $options" \
        ".temp [dict get $corner temp]"]
    foreach cell [dict get $design cells] {
        lappend lines ".include [dict get $design netlists $cell]"
    }

    # Supplies and clock
    set period [expr {4 * $window}]
    set clock [dict get $nodes [dict get $bench clock]]
    lappend lines "" "* Supply and clock" \
        "Vvpwr vpwr 0 $vdd" \
        [format "Vclock %s 0 pulse(0 %s %sn %sn %sn %sn %sn)" $clock $vdd $start \
            [char::number $ramp] [char::number $ramp] [char::number [expr {$window - $ramp}]] $period] ""

    # Instances
    lappend lines "* Instances of the routed netlist"
    foreach instance [dict get $design instances] {
        set words {}
        foreach node [dict get $instance nodes] {
            lappend words [expr {[llength $node] == 2 ? [dict get $nodes [lindex $node 1]] : $node}]
        }
        lappend lines "X[dict get $instance name] [join $words] [dict get $instance cell]"
    }

    # Each net is one node, since the wire resistance is left out, and
    # carries its total capacitance from the SPEF to ground at its driver
    lappend lines "" "* Total capacitance of each net from the SPEF at its driver, no wire resistance"
    dict for {net node} $nodes {
        lappend lines "Cnet_$node $node 0 [char::number [expr {[dict get $bench totals $net] * 1e15}]]f"
    }
    lappend lines "" "* Port loads of the SDC"
    dict for {output load} [dict get $bench loads] {
        set node [dict get $nodes $output]
        lappend lines "Cload_$node $node 0 [char::number [expr {$load * 1e15}]]f"
    }

    # Measures of each path and the level that each window ends at
    set measures {}
    set control [list "" ".control" "tran 1p [char::number $finish]n 0 ${char::step}p"]
    set index 0
    foreach path [dict get $bench paths] {
        incr index
        set node [dict get $nodes [dict get $path output]]
        set edge [dict get $path edge]
        set cross [expr {$edge eq "rise" ? 1 : 2}]
        set end [expr {$edge eq "rise" ? $falling : $ending}]
        lappend control \
            "meas tran delay_$index trig v($clock) val=$middle $edge=1 targ v($node) val=$middle cross=$cross" \
            "meas tran level_$index find v($node) at=[char::number $end]n"
        lappend measures delay_$index level_$index
    }
    lappend control ".endc" ".end" ""
    return [list [join [concat $lines $control] \n] $measures]
}

# Values of the named measures, each printed once as name = value
proc pathbench::measures {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value] && $name in $names} {
            if {[dict exists $values $name]} {
                error "ngspice printed $name twice"
            }
            if {![string is double -strict $value]} {
                error "ngspice printed $name = $value, not a number"
            }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "ngspice printed no value of $name"
        }
    }
    return $values
}

# ----------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------

# Difference of OpenSTA's arrival from the ngspice delay in percent of
# the ngspice delay
proc pathbench::difference {sta spice} {
    if {![string is double -strict $sta] || ![string is double -strict $spice] || $spice <= 0} {
        error "no difference of $sta from $spice"
    }
    return [expr {100.0 * ($sta - $spice) / $spice}]
}

proc pathbench::agrees {sta spice} {
    variable limit
    return [expr {abs([difference $sta $spice]) <= 100.0 * $limit}]
}

# Path of the greatest difference either way. Of equal differences the
# earlier path is kept.
proc pathbench::worst {paths} {
    if {[llength $paths] == 0} {
        error "no paths to pick the worst from"
    }
    set worst ""
    foreach path $paths {
        set size [expr {abs([dict get $path difference])}]
        if {$worst eq "" || $size > abs([dict get $worst difference])} {
            set worst $path
        }
    }
    return $worst
}

# Paths with their ngspice delays and differences, from the measures.
# A window that ends off the rail of the path's sense fails.
proc pathbench::judge {bench values} {
    set vdd [dict get $bench corner vdd]
    set judged {}
    set index 0
    foreach path [dict get $bench paths] {
        incr index
        set delay [dict get $values delay_$index]
        set level [dict get $values level_$index]
        set output [dict get $path output]
        set edge [dict get $path edge]
        set high [expr {($edge eq "rise") == ([dict get $path sense] eq "positive")}]
        set rail [expr {$high ? $vdd : 0}]
        if {abs($level - $rail) > $char::settled * $vdd} {
            error "$output ends the $edge launch's window at $level V, not at $rail V"
        }
        if {$delay <= 0} {
            error "$output crosses the middle $delay s from the clock's $edge, not after it"
        }
        dict set path spice $delay
        dict set path difference [difference [dict get $path sta] $delay]
        lappend judged $path
    }
    return $judged
}

proc pathbench::line {path} {
    return [format "%-12s %-6s %10.4f %12.4f %16.2f" [dict get $path output] \
        [dict get $path edge] [expr {[dict get $path sta] * 1e9}] \
        [expr {[dict get $path spice] * 1e9}] [dict get $path difference]]
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
#
# tclsh block/path_bench.tcl ?-block DIR? ?-netlists DIR? BLOCK RUN
# exits 1 when a path fails or an input cannot be read and 2 on a usage
# error. -block names the folder of final.v, final.spef and the reports.

proc pathbench::main {arguments} {
    variable root
    variable block_folder
    variable netlists
    variable limit

    set began [clock milliseconds]
    set folder ""
    set extracted [file join $root $netlists]
    while {[string index [lindex $arguments 0] 0] eq "-"} {
        set arguments [lassign $arguments flag value]
        switch -- $flag {
            -block    { set folder $value }
            -netlists { set extracted $value }
            default {
                puts stderr "path_bench: unknown option $flag"
                return 2
            }
        }
        if {$value eq ""} {
            puts stderr "path_bench: $flag needs a value"
            return 2
        }
    }
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh block/path_bench.tcl ?-block DIR? ?-netlists DIR? BLOCK RUN"
        return 2
    }
    lassign $arguments block run
    if {$folder eq ""} {
        set folder [file join $root [setting_path $block_folder $block]]
    }

    if {[catch {
        set bench [prepare $block $folder $extracted]
        set models [char::models]
        sizing::check_section $models [dict get $bench corner process]
        lassign [deck $bench $models [char::options]] text names
        set finish [dict get [times [dict get $bench transition]] finish]
        file mkdir $run
        set log [char::simulate [file join $run paths.spice] $text $finish]
        set paths [judge $bench [measures $log $names]]
    } message]} {
        puts "FAIL $message"
        puts "path_bench: FAIL, block $block not judged"
        return 1
    }

    puts "path_bench: block $block at [dict get $bench corner name],\
        deck [file join $run paths.spice]"
    puts [format "%-12s %-6s %10s %12s %16s" output launch sta_ns ngspice_ns difference_pct]
    set misses {}
    foreach path $paths {
        puts [line $path]
        if {![agrees [dict get $path sta] [dict get $path spice]]} {
            lappend misses $path
        }
    }
    foreach path $misses {
        puts [format "MISS %s %s: OpenSTA %.4f ns, ngspice %.4f ns, %.2f percent apart" \
            [dict get $path output] [dict get $path edge] [expr {[dict get $path sta] * 1e9}] \
            [expr {[dict get $path spice] * 1e9}] [dict get $path difference]]
    }

    set worst [worst $paths]
    set seconds [expr {([clock milliseconds] - $began) / 1000.0}]
    set summary [format "the worst %s %s at %.2f percent, %.1f s" [dict get $worst output] \
        [dict get $worst edge] [dict get $worst difference] $seconds]
    set percent [format %g [expr {100 * $limit}]]
    if {[llength $misses] > 0} {
        puts "path_bench: FAIL, [llength $misses] of [llength $paths] paths past $percent percent, $summary"
        return 1
    }
    puts "path_bench: PASS, [llength $paths] paths within $percent percent, $summary"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [pathbench::main $argv]
}
