# ----------------------------------------------------------------------
# view_input.tcl   Line readers shared by the view checks
# ----------------------------------------------------------------------

package require Tcl 8.6

namespace eval view_input {
    variable number_pattern {^-?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)$}
    variable track_options  {-x_offset -x_pitch -y_offset -y_pitch}
}

# ----------------------------------------------------------------------
# Lines and numbers
# ----------------------------------------------------------------------

# Lines of a file, or an error naming it
proc view_input::read_lines {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    if {[catch {open $path r} handle]} {
        error "$path: cannot be read: $handle"
    }
    set text [read $handle]
    close $handle
    return [split $text \n]
}

proc view_input::unparsed {path number line} {
    error "$path:$number: unparsed line: [string trim $line]"
}

# A decimal number, or an error naming the line it came from
proc view_input::number {value path number line} {
    variable number_pattern
    if {![regexp $number_pattern $value]} {
        error "$path:$number: not a number: $value in [string trim $line]"
    }
    return [expr {double($value)}]
}

# ----------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------

# LEF statement words with the comment and the closing semicolon
# removed, with flags for a closed statement and for words that parse
proc view_input::lef_words {line} {
    regsub {#.*$} $line {} line
    set line [string trim $line]
    set closed [expr {[string index $line end] eq ";"}]
    if {$closed} {
        set line [string trimright [string range $line 0 end-1]]
    }
    if {![string is list $line]} {
        return [list {} $closed 0]
    }
    return [list $line $closed 1]
}

# ----------------------------------------------------------------------
# Track file
# ----------------------------------------------------------------------

# Layer and option values of one make_tracks line, nothing for a blank
# or comment line. Each value goes through the command prefix convert as
# soon as its option is accepted, so that a number error stays ahead of
# a parse error later in the line.
proc view_input::track_line {path number line convert} {
    variable track_options
    set text [string trim $line]
    if {$text eq "" || [string index $text 0] eq "#"} {
        return {}
    }
    if {![string is list $text] || [lindex $text 0] ne "make_tracks" \
            || [llength $text] % 2 != 0} {
        unparsed $path $number $line
    }
    set values {}
    foreach {option value} [lrange $text 2 end] {
        if {$option ni $track_options || [dict exists $values $option]} {
            unparsed $path $number $line
        }
        dict set values $option [{*}$convert $value $path $number $line]
    }
    return [list [lindex $text 1] $values]
}
