# ----------------------------------------------------------------------
# liberty_reader.tcl   Parse tree and accessors of Liberty files
# ----------------------------------------------------------------------

package require Tcl 8.6

namespace eval liberty {

    # Simple attributes whose value must be a number
    variable numeric_simple {
        area cell_leakage_power value capacitance rise_capacitance fall_capacitance
        max_capacitance min_capacitance max_transition min_transition max_fanout
        fanout_load nom_process nom_voltage nom_temperature process voltage temperature
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library default_cell_leakage_power default_fanout_load
        default_inout_pin_cap default_input_pin_cap default_output_pin_cap
        default_max_transition
    }

    # Complex attributes whose arguments are lists of numbers, and those
    # with one numeric argument at a given place
    variable numeric_lists   {index_1 index_2 index_3 values}
    variable numeric_places  {capacitive_load_unit 0 voltage_map 1}

    # Leakage power units in pW
    variable power_units {
        1pW 1      10pW 10      100pW 100
        1nW 1e3    10nW 1e4     100nW 1e5
        1uW 1e6    10uW 1e7     100uW 1e8
        1mW 1e9    10mW 1e10    100mW 1e11
        1W  1e12
    }
}

# ----------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------

# A decimal number as Liberty writes it: no hex, no Inf, no NaN
proc liberty::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Numbers of one quoted list such as "0.05, 0.1, 0.2"
proc liberty::number_list {path line what text} {
    set numbers {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![is_number $item]} {
            error "$path line $line: $what holds '$item', which is not a number"
        }
        lappend numbers $item
    }
    return $numbers
}

# ----------------------------------------------------------------------
# Tokens
# ----------------------------------------------------------------------

# Tokens of a Liberty text, each a list of type (word, string or one of
# the marks), text and line
proc liberty::tokens {path text} {
    set tokens {}
    set line 1
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set char [string index $text $position]

        # Blanks and line ends
        if {$char eq "\n"} {
            incr line
            incr position
            continue
        }
        if {[string is space $char]} {
            incr position
            continue
        }

        # Line continuation
        if {[regexp -start $position -indices {\A\\[ \t\r]*\n} $text match]} {
            incr line
            set position [expr {[lindex $match 1] + 1}]
            continue
        }

        # Comment
        if {[string range $text $position $position+1] eq "/*"} {
            set end [string first "*/" $text $position+2]
            if {$end < 0} {
                error "$path line $line: comment is not closed"
            }
            incr line [regexp -all {\n} [string range $text $position $end]]
            set position [expr {$end + 2}]
            continue
        }

        # Quoted string
        if {$char eq "\""} {
            set start $line
            set value ""
            incr position
            while 1 {
                if {$position >= $length} {
                    error "$path line $start: string is not closed"
                }
                set char [string index $text $position]
                if {$char eq "\""} {
                    incr position
                    break
                }
                if {$char eq "\n"} {
                    error "$path line $start: string runs past the end of its line"
                }
                if {[regexp -start $position -indices {\A\\[ \t\r]*\n} $text match]} {
                    incr line
                    set position [expr {[lindex $match 1] + 1}]
                    continue
                }
                append value $char
                incr position
            }
            lappend tokens [list string $value $start]
            continue
        }

        # Marks
        if {[string first $char "{}():;,"] >= 0} {
            lappend tokens [list $char $char $line]
            incr position
            continue
        }

        # Word
        if {[regexp -start $position -indices {\A[A-Za-z0-9_.+!&|*^'<>=~\[\]-]+} $text match]} {
            lassign $match first last
            lappend tokens [list word [string range $text $first $last] $line]
            set position [expr {$last + 1}]
            continue
        }

        error "$path line $line: unparsed character '$char'"
    }
    return $tokens
}

# ----------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------

# Tree of a Liberty file, a dict of its path (file) and its library
# group (root). Every node is a dict of kind (group, simple or complex),
# name and line. A group holds args and body, a simple attribute holds
# value, a complex attribute holds args and the line of each. Strings
# lose their quotes. Every error names the file and a line.
proc liberty::read {path} {
    if {![file exists $path]} {
        error "$path: no such Liberty file"
    }
    if {[catch {
        set handle [open $path r]
        set text [::read $handle]
        close $handle
    } message]} {
        error "$path: cannot read the Liberty file: $message"
    }
    set tokens [tokens $path $text]
    if {[llength $tokens] == 0} {
        error "$path line 1: the Liberty file is empty"
    }

    set index 0
    set root [statement $path $tokens index]
    if {[dict get $root kind] ne "group" || [dict get $root name] ne "library"} {
        error "$path line [dict get $root line]: the file does not begin with a library group"
    }
    if {$index < [llength $tokens]} {
        lassign [lindex $tokens $index] type text line
        if {$type eq "\}"} {
            error "$path line $line: unbalanced brace, '\}' closes no group"
        }
        error "$path line $line: unparsed token '$text' after the library group"
    }
    return [dict create file $path root $root]
}

# Token at the index, or an error at the end of the file
proc liberty::peek {path tokens index what} {
    if {$index >= [llength $tokens]} {
        set line [lindex $tokens end 2]
        error "$path line $line: file ends where $what is due"
    }
    return [lindex $tokens $index]
}

# One statement from the index on, which moves past it
proc liberty::statement {path tokens indexName} {
    upvar 1 $indexName index
    variable numeric_simple

    # Name
    lassign [peek $path $tokens $index "a statement"] type text line
    if {$type eq "\}"} {
        error "$path line $line: unbalanced brace, '\}' closes no group"
    }
    if {$type ne "word"} {
        error "$path line $line: unparsed token '$text' where a name is due"
    }
    set name $text
    incr index

    # Simple attribute
    lassign [peek $path $tokens $index "':' or '(' after $name"] type text
    if {$type eq ":"} {
        incr index
        lassign [peek $path $tokens $index "the value of $name"] type value
        if {$type ni {word string}} {
            error "$path line $line: unparsed token '$value' as the value of $name"
        }
        incr index
        lassign [peek $path $tokens $index "';' after $name"] type text
        if {$type ne ";"} {
            error "$path line $line: unparsed token '$text' after $name : $value, ';' is due"
        }
        incr index
        if {$name in $numeric_simple && ![is_number $value]} {
            error "$path line $line: $name '$value' is not a number"
        }
        return [dict create kind simple name $name value $value line $line]
    }
    if {$type ne "("} {
        error "$path line $line: unparsed token '$text' after $name"
    }

    # Arguments
    incr index
    set args {}
    set lines {}
    lassign [peek $path $tokens $index "the arguments of $name"] type text
    if {$type ne ")"} {
        while 1 {
            lassign [peek $path $tokens $index "an argument of $name"] type text at
            if {$type ni {word string}} {
                error "$path line $at: unparsed token '$text' in the arguments of $name"
            }
            lappend args $text
            lappend lines $at
            incr index
            lassign [peek $path $tokens $index "',' or ')' in $name"] type text at
            if {$type eq ")"} {
                break
            }
            if {$type ne ","} {
                error "$path line $at: unparsed token '$text' in the arguments of $name"
            }
            incr index
        }
    }
    incr index

    # Complex attribute or group
    lassign [peek $path $tokens $index "';' or '\{' after $name (...)"] type text at
    if {$type eq ";"} {
        incr index
        check_arguments $path $name $args $lines
        return [dict create kind complex name $name args $args lines $lines line $line]
    }
    if {$type ne "\{"} {
        error "$path line $at: unparsed token '$text' after $name (...)"
    }
    incr index
    set body {}
    while 1 {
        if {$index >= [llength $tokens]} {
            error "$path line $line: unbalanced brace, group $name ([join $args {, }]) is not closed"
        }
        if {[lindex $tokens $index 0] eq "\}"} {
            incr index
            break
        }
        lappend body [statement $path $tokens index]
    }
    return [dict create kind group name $name args $args line $line body $body]
}

# Numeric arguments of complex attributes
proc liberty::check_arguments {path name args lines} {
    variable numeric_lists
    variable numeric_places
    if {$name in $numeric_lists} {
        if {[llength $args] == 0} {
            error "$path line [lindex $lines 0]: $name has no values"
        }
        foreach arg $args at $lines {
            number_list $path $at $name $arg
        }
    }
    if {[dict exists $numeric_places $name]} {
        set place [dict get $numeric_places $name]
        set at [lindex $lines $place]
        if {[llength $args] <= $place} {
            error "$path line $at: $name has too few arguments"
        }
        if {![is_number [lindex $args $place]]} {
            error "$path line $at: $name argument '[lindex $args $place]' is not a number"
        }
    }
}

# ----------------------------------------------------------------------
# Nodes
# ----------------------------------------------------------------------

proc liberty::where {tree node} {
    return "[dict get $tree file] line [dict get $node line]"
}

# First argument of a group, its name
proc liberty::name {node} {
    return [lindex [dict get $node args] 0]
}

proc liberty::library {tree} {
    return [dict get $tree root]
}

proc liberty::library_name {tree} {
    return [name [library $tree]]
}

# Child groups of a group by kind, in file order
proc liberty::groups {node kind} {
    set found {}
    foreach child [dict get $node body] {
        if {[dict get $child kind] eq "group" && [dict get $child name] eq $kind} {
            lappend found $child
        }
    }
    return $found
}

# The one child group of a kind and name
proc liberty::group {tree node kind title} {
    set found {}
    foreach child [groups $node $kind] {
        if {[name $child] eq $title} {
            lappend found $child
        }
    }
    if {[llength $found] == 0} {
        error "[where $tree $node]: no $kind group $title"
    }
    if {[llength $found] > 1} {
        error "[where $tree [lindex $found 1]]: $kind group $title given twice"
    }
    return [lindex $found 0]
}

# Child attributes of a kind (simple or complex) and name
proc liberty::attributes {node kind title} {
    set found {}
    foreach child [dict get $node body] {
        if {[dict get $child kind] eq $kind && [dict get $child name] eq $title} {
            lappend found $child
        }
    }
    return $found
}

proc liberty::has {node title} {
    return [expr {[llength [attributes $node simple $title]] > 0}]
}

# Value of a simple attribute that the group must hold once
proc liberty::attribute {tree node title} {
    set found [attributes $node simple $title]
    if {[llength $found] == 0} {
        error "[where $tree $node]: [dict get $node name] [name $node] has no $title"
    }
    if {[llength $found] > 1} {
        error "[where $tree [lindex $found 1]]: $title given twice"
    }
    return [dict get [lindex $found 0] value]
}

proc liberty::number {tree node title} {
    set value [attribute $tree $node $title]
    if {![is_number $value]} {
        error "[where $tree $node]: $title '$value' is not a number"
    }
    return $value
}

# Arguments of a complex attribute that the group must hold once
proc liberty::complex {tree node title} {
    set found [attributes $node complex $title]
    if {[llength $found] == 0} {
        error "[where $tree $node]: [dict get $node name] [name $node] has no $title"
    }
    if {[llength $found] > 1} {
        error "[where $tree [lindex $found 1]]: $title given twice"
    }
    return [lindex $found 0]
}

# ----------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------

# Units as written, and the leakage power unit in pW
proc liberty::units {tree} {
    variable power_units
    set library [library $tree]
    set units [dict create]
    foreach title {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit} {
        dict set units $title [attribute $tree $library $title]
    }
    set load [complex $tree $library capacitive_load_unit]
    dict set units capacitive_load_unit [dict get $load args]

    set power [dict get $units leakage_power_unit]
    if {![dict exists $power_units $power]} {
        error "[where $tree $library]: unknown leakage_power_unit $power"
    }
    dict set units leakage_pw [dict get $power_units $power]
    return $units
}

proc liberty::nom_voltage {tree} {
    return [number $tree [library $tree] nom_voltage]
}

proc liberty::default_conditions {tree} {
    return [attribute $tree [library $tree] default_operating_conditions]
}

# Process, voltage and temperature of an operating_conditions group
proc liberty::operating_conditions {tree title} {
    set node [group $tree [library $tree] operating_conditions $title]
    set conditions [dict create]
    foreach key {process voltage temperature} {
        dict set conditions $key [number $tree $node $key]
    }
    return $conditions
}

# ----------------------------------------------------------------------
# Cells and pins
# ----------------------------------------------------------------------

proc liberty::cells {tree} {
    return [lmap node [groups [library $tree] cell] {name $node}]
}

proc liberty::cell {tree title} {
    return [group $tree [library $tree] cell $title]
}

proc liberty::cell_attribute {tree title attribute} {
    return [attribute $tree [cell $tree $title] $attribute]
}

proc liberty::pins {tree title} {
    return [lmap node [groups [cell $tree $title] pin] {name $node}]
}

proc liberty::pg_pins {tree title} {
    return [lmap node [groups [cell $tree $title] pg_pin] {name $node}]
}

proc liberty::pin {tree title pin} {
    return [group $tree [cell $tree $title] pin $pin]
}

proc liberty::direction {tree title pin} {
    return [attribute $tree [pin $tree $title $pin] direction]
}

# Function of a pin, empty when it has none
proc liberty::function {tree title pin} {
    set node [pin $tree $title $pin]
    if {![has $node function]} {
        return ""
    }
    return [attribute $tree $node function]
}

# Input pins in file order
proc liberty::inputs {tree title} {
    set inputs {}
    foreach pin [pins $tree $title] {
        if {[direction $tree $title $pin] eq "input"} {
            lappend inputs $pin
        }
    }
    return $inputs
}

# ----------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------

# leakage_power groups as a list of when, value and line; the when is
# empty for a group without one
proc liberty::leakage {tree title} {
    set entries {}
    foreach node [groups [cell $tree $title] leakage_power] {
        set when ""
        if {[has $node when]} {
            set when [attribute $tree $node when]
        }
        lappend entries [list $when [number $tree $node value] [dict get $node line]]
    }
    return $entries
}

proc liberty::cell_leakage {tree title} {
    return [number $tree [cell $tree $title] cell_leakage_power]
}

# ----------------------------------------------------------------------
# Timing tables
# ----------------------------------------------------------------------

# Template, indices and rows of one table group. Rows must match
# index_1 in count and index_2 in length, where those are given.
proc liberty::table {tree node} {
    set table [dict create template [name $node] index_1 {} index_2 {} values {}]
    foreach title {index_1 index_2} {
        set found [attributes $node complex $title]
        if {[llength $found] > 1} {
            error "[where $tree [lindex $found 1]]: $title given twice"
        }
        if {[llength $found] == 1} {
            set attribute [lindex $found 0]
            dict set table $title [number_list [dict get $tree file] \
                [dict get $attribute line] $title [join [dict get $attribute args] ,]]
        }
    }
    set values [complex $tree $node values]
    set rows {}
    foreach arg [dict get $values args] at [dict get $values lines] {
        lappend rows [number_list [dict get $tree file] $at values $arg]
    }
    set first  [llength [dict get $table index_1]]
    set second [llength [dict get $table index_2]]
    if {$first > 0 && [llength $rows] != $first} {
        error "[where $tree $values]: [llength $rows] rows of values for $first index_1 entries"
    }
    foreach row $rows {
        if {$second > 0 && [llength $row] != $second} {
            error "[where $tree $values]: a row of [llength $row] values for $second index_2 entries"
        }
    }
    dict set table values $rows
    return $table
}

# timing groups of an output pin, each a dict of related_pin,
# timing_sense, timing_type, line and tables by name
proc liberty::timing {tree title pin} {
    set arcs {}
    foreach node [groups [pin $tree $title $pin] timing] {
        set arc [dict create line [dict get $node line] tables [dict create]]
        foreach key {related_pin timing_sense timing_type} {
            dict set arc $key ""
            if {[has $node $key]} {
                dict set arc $key [attribute $tree $node $key]
            }
        }
        foreach child [dict get $node body] {
            if {[dict get $child kind] ne "group"} {
                continue
            }
            set kind [dict get $child name]
            if {[dict exists $arc tables $kind]} {
                error "[where $tree $child]: $kind given twice in one timing group"
            }
            dict set arc tables $kind [table $tree $child]
        }
        lappend arcs $arc
    }
    return $arcs
}
