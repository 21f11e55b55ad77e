# ----------------------------------------------------------------------
# verilog.tcl   Verilog models with delays from the Liberty tables
# ----------------------------------------------------------------------

package require Tcl 8.6

namespace eval verilog {
    variable here [file dirname [file normalize [info script]]]

    # The specify delays are the typical corner's table entries at this
    # point: the transition and load by their place in the index, counted
    # from 1. The third transition is the specification's 0.3 ns ramp,
    # and the fourth of seven loads is the middle one.
    variable point {transition 3 load 4}

    variable supplies {VPWR VGND VPB VNB}
}

source [file join $verilog::here liberty_reader.tcl]

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

# Ports of a cell in the order of its schematic netlist
proc verilog::ports {path cell} {
    if {![file readable $path]} {
        error "cannot read netlist $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            if {[llength $found]} {
                error "$path defines $cell twice"
            }
            set found [lrange $words 2 end]
            if {![llength $found]} {
                error "$path gives $cell no ports"
            }
        }
    }
    if {![llength $found]} {
        error "$path has no subcircuit $cell"
    }
    return $found
}

# Verilog expression of a Liberty function
proc verilog::expression {function} {
    set function [string trim $function]
    if {$function eq "1"} {
        return "1'b1"
    }
    if {$function eq "0"} {
        return "1'b0"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$|^[A-Za-z0-9_!&|^() ]+$} $function]} {
        error "unparsed function: $function"
    }
    set words {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|^()]|\S} $function] {
        switch -- $token {
            !       {lappend words ~}
            &       {lappend words &}
            |       {lappend words |}
            ^       {lappend words ^}
            (       {lappend words (}
            )       {lappend words )}
            default {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $token]} {
                    error "unparsed function: $function"
                }
                lappend words $token
            }
        }
    }
    return [string map {"~ " ~ "( " ( " )" )} [join $words " "]]
}

# Entry of a table at the stated point
proc verilog::entry {table what} {
    variable point
    set row    [expr {[dict get $point transition] - 1}]
    set column [expr {[dict get $point load] - 1}]
    set values [dict get $table values]
    if {$row >= [llength $values] || $column >= [llength [lindex $values $row]]} {
        error "$what has no entry at transition [dict get $point transition] and load [dict get $point load]"
    }
    return [lindex $values $row $column]
}

# Rise and fall delay of each arc of a cell, as from, to, rise, fall
proc verilog::delays {tree cell} {
    set delays {}
    foreach pin [liberty::pins $tree $cell] {
        if {[liberty::direction $tree $cell $pin] ne "output"} {
            continue
        }
        foreach arc [liberty::timing $tree $cell $pin] {
            set from [dict get $arc related_pin]
            if {$from eq ""} {
                error "$cell: a timing group of $pin has no related_pin"
            }
            set pair {}
            foreach kind {cell_rise cell_fall} {
                if {![dict exists $arc tables $kind]} {
                    error "$cell: the arc from $from to $pin has no $kind table"
                }
                lappend pair [entry [dict get $arc tables $kind] "$cell $kind from $from to $pin"]
            }
            lappend delays [list $from $pin {*}$pair]
        }
    }
    return $delays
}

# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------

proc verilog::model {tree cell ports source} {
    variable supplies

    set pins [liberty::pins $tree $cell]
    foreach pin $pins {
        if {$pin ni $ports} {
            error "$cell: Liberty pin $pin is no port of the netlist"
        }
    }
    foreach port $ports {
        if {$port ni $pins && $port ni $supplies} {
            error "$cell: port $port is neither a Liberty pin nor a supply"
        }
    }

    set delays [delays $tree $cell]
    set title "Model of $cell"
    if {[llength $delays]} {
        append title " with its delays"
    }
    set rule "// [string repeat - 70]"
    set lines [list $rule "// $cell.v   $title" $rule \
        "// Written by make verilog through char/verilog.tcl from" \
        "// [file tail $source]. Do not edit this file." "" \
        "`timescale 1ns / 1ps" "" "`celldefine" \
        "module $cell ([join $ports {, }]);"]

    foreach port $ports {
        if {$port in $supplies} {
            set direction inout
        } else {
            set direction [liberty::direction $tree $cell $port]
        }
        lappend lines [format "    %-6s %s;" $direction $port]
    }
    lappend lines ""

    foreach pin $pins {
        if {[liberty::direction $tree $cell $pin] ne "output"} {
            continue
        }
        set function [liberty::function $tree $cell $pin]
        if {$function eq ""} {
            error "$cell: output $pin has no function"
        }
        lappend lines "    assign $pin = [expression $function];"
    }

    if {[llength $delays]} {
        lappend lines "" "    specify"
        foreach delay $delays {
            lassign $delay from to rise fall
            lappend lines "        ($from => $to) = ($rise, $fall);"
        }
        lappend lines "    endspecify"
    }
    lappend lines "endmodule" "`endcelldefine" ""
    return [join $lines \n]
}

# Write the model of every cell of a Liberty file into a folder, each
# through a neighbour so that a failed run leaves no part
proc verilog::write_models {liberty netlists folder} {
    variable tree
    set tree [liberty::read $liberty]
    set written {}
    foreach cell [liberty::cells $tree] {
        set ports [ports [file join $netlists $cell.cdl] $cell]
        set text [model $tree $cell $ports $liberty]
        file mkdir $folder
        set path [file join $folder $cell.v]
        set handle [open $path.partial w]
        puts -nonewline $handle $text
        close $handle
        file rename -force $path.partial $path
        lappend written $path
    }
    return $written
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 3} {
        puts stderr "usage: tclsh char/verilog.tcl LIBERTY NETLIST_FOLDER VERILOG_FOLDER"
        exit 2
    }
    lassign $::argv liberty netlists folder
    if {[catch {verilog::write_models $liberty $netlists $folder} written]} {
        puts stderr "verilog: $written"
        exit 1
    }
    puts "verilog: wrote [llength $written] models into $folder"
}
