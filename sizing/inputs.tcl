# ----------------------------------------------------------------------
# inputs.tcl   Files, settings and corners that the sizing sweeps read
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

proc sizing::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc sizing::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc sizing::cell_settings {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "no sizing settings for cell $cell"
    }
    return [dict get $cells $cell]
}

# Namespace of the procedures that differ between inverters, buffers and
# the tie cell
proc sizing::flavour {cell} {
    foreach flavour {::sizing::buffer ::sizing::tie} {
        if {[namespace exists $flavour] && [dict exists [set ${flavour}::cells] $cell]} {
            return $flavour
        }
    }
    cell_settings $cell
    return ::sizing
}

# Delay target in ns, rounded to the femtosecond
proc sizing::target {cell} {
    variable margin
    set limit [dict get [cell_settings $cell] delay_limit]
    return [expr {round($margin * $limit * 1e6) / 1e6}]
}

# Path of a file of the kit under PDK_ROOT, which must be readable
proc sizing::kit_file {relative what} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $relative]
    if {![file readable $path]} {
        error "cannot read $what $path"
    }
    return $path
}

proc sizing::models {} {
    variable models_path
    return [kit_file $models_path "model library"]
}

# Fail unless the model library defines a section
proc sizing::check_section {path section} {
    set text [read_file $path]
    set sections {}
    foreach {line name} [regexp -all -inline -line {^\.lib\s+(\S+)\s*$} $text] {
        lappend sections $name
    }
    if {$section ni $sections} {
        error "model library $path has no section $section"
    }
}

# ----------------------------------------------------------------------
# Settings files
# ----------------------------------------------------------------------

# Tables of a small TOML file in order, each a list of header, line and
# fields, where a field maps a key to its kind, value and line. Keys
# before the first header go to a table with an empty header.
proc sizing::read_toml {path what} {
    if {![file readable $path]} {
        error "cannot read $what $path"
    }
    set lines [split [read_file $path] \n]

    set tables {}
    set header ""
    set first 0
    set fields [dict create]
    set forms [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # Table header
        if {[string index $line 0] eq "\["} {
            if {![regexp {^(\[\[?)\s*([A-Za-z0-9_-]+)\s*(\]\]?)\s*(#.*)?$} $line -> open name close]
                    || [string length $open] != [string length $close]} {
                error "$path line $number: unparsed table header: $line"
            }
            if {[dict exists $forms $name] && ($open eq "\[" || [dict get $forms $name] ne $open)} {
                error "$path line $number: table $name defined twice"
            }
            dict set forms $name $open
            lappend tables [list $header $first $fields]
            set header $open$name$close
            set first $number
            set fields [dict create]
            continue
        }

        # Key and value
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key text]} {
            error "$path line $number: unparsed line: $line"
        }
        if {[dict exists $fields $key]} {
            error "$path line $number: key $key given twice in one table"
        }
        if {[catch {toml_value $text} value]} {
            error "$path line $number: $value of $key: $text"
        }
        dict set fields $key [list {*}$value $number]
    }
    lappend tables [list $header $first $fields]
    return $tables
}

# Kind and value of one TOML value: a plain string, a decimal number, a
# boolean, or an array or inline table kept as text
proc sizing::toml_value {text} {
    # Comment start outside any string
    set quoted 0
    set end [string length $text]
    for {set index 0} {$index < [string length $text]} {incr index} {
        set char [string index $text $index]
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            set end $index
            break
        }
    }
    set text [string trim [string range $text 0 $end-1]]

    if {[regexp {^"([^"\\]*)"$} $text -> value]} {
        return [list string $value]
    }
    if {[regexp {^[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $text]} {
        return [list number $text]
    }
    if {$text in {true false}} {
        return [list boolean $text]
    }
    if {!$quoted && [regexp {^(\[.*\]|\{.*\})$} $text]} {
        return [list text $text]
    }
    error "unparsed value"
}

# Value of one key of a table, which must be of the kind asked for
proc sizing::toml_get {path table key kind} {
    lassign $table header first fields
    if {![dict exists $fields $key]} {
        error "$path line $first: $header table without $key"
    }
    lassign [dict get $fields $key] have value number
    if {$have ne $kind} {
        error "$path line $number: $key is a $have, not a $kind"
    }
    return $value
}

# Options string of the [spice] table of a sign-off configuration
proc sizing::spice_options {path} {
    set options ""
    foreach table [read_toml $path "sign-off configuration"] {
        lassign $table header first fields
        if {$header eq "\[spice\]" && [dict exists $fields options]} {
            set options [toml_get $path $table options string]
        }
    }
    if {$options eq ""} {
        error "no options string in the \[spice\] table of $path"
    }
    if {![regexp {(^|\s)gmin=\S+} $options]} {
        error "no gmin in the \[spice\] options of $path: $options"
    }
    return $options
}

# Name, process, VDD and temperature of one [[corner]] table of a file.
# Every corner of the file is checked, not only the one asked for.
proc sizing::read_corner {path name} {
    set corners [dict create]
    foreach table [read_toml $path "corner file"] {
        lassign $table header first fields
        if {$header ne "\[\[corner\]\]"} {
            continue
        }
        foreach key [dict keys $fields] {
            if {$key ni {name process vdd temp}} {
                error "$path line [lindex [dict get $fields $key] 2]: unknown corner key $key"
            }
        }
        set title [toml_get $path $table name string]
        if {[dict exists $corners $title]} {
            error "$path line $first: corner $title named twice"
        }
        set corner [dict create \
            name    $title \
            process [toml_get $path $table process string] \
            vdd     [toml_get $path $table vdd number] \
            temp    [toml_get $path $table temp number]]
        check_corner_name $path $first $corner
        dict set corners $title $corner
    }
    if {![dict exists $corners $name]} {
        error "$path has no corner $name"
    }
    return [dict get $corners $name]
}

# A corner's name spells its process, temperature and VDD, as in
# ss_100C_3v00 or ff_n40C_3v60, and must agree with its fields
proc sizing::check_corner_name {path line corner} {
    set name [dict get $corner name]
    if {![regexp {^([a-z]+)_(n?)([0-9]+)C_([0-9]+)v([0-9]+)$} $name -> process sign temp whole fraction]} {
        error "$path line $line: corner name $name does not spell a process, temperature and VDD"
    }
    set temp [expr {($sign eq "n" ? -1 : 1) * [scan $temp %d]}]
    set vdd  [expr {[scan $whole %d] + [scan $fraction %d] / pow(10, [string length $fraction])}]
    set problems {}
    if {$process ne [dict get $corner process]} {
        lappend problems "process [dict get $corner process]"
    }
    if {$temp != [dict get $corner temp]} {
        lappend problems "temp [dict get $corner temp]"
    }
    if {abs($vdd - [dict get $corner vdd]) > 1e-9} {
        lappend problems "vdd [dict get $corner vdd]"
    }
    if {[llength $problems] > 0} {
        error "$path line $line: corner $name holds [join $problems {, }]"
    }
}

# Conditions of the delay or the leakage corner, read from its file
proc sizing::corner {use} {
    variable root
    variable corners
    if {![dict exists $corners $use]} {
        error "no $use corner in the sweep settings"
    }
    lassign [dict get $corners $use] name path
    return [read_corner [file join $root $path] $name]
}
