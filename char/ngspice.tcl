# ----------------------------------------------------------------------
# ngspice.tcl   Model library and log lines of ngspice runs
# ----------------------------------------------------------------------

namespace eval ngspice {
    variable models_path libs.tech/combined/sky130.lib.spice

    # Lines that ngspice prints on every run
    variable notes {
        {^\s*$}
        {^Note: Compatibility modes selected: [a-z ]+$}
        {^Circuit: .*$}
        {^option SCALE: Scale is set to \S+ for instance and model parameters$}
        {^Doing analysis at TEMP = \S+ and TNOM = \S+$}
        {^Using (SPARSE|KLU) \S+ as Direct Linear Solver$}
        {^(\s*Reference value\s*:\s*\S+)+\s*$}
        {^Note: Simulation executed from \.control section\s*$}
    }
}

# Whether a log line is one of the notes, or matches one of more patterns
proc ngspice::known {line {patterns {}}} {
    variable notes
    foreach pattern [concat $notes $patterns] {
        if {[regexp $pattern $line]} {
            return 1
        }
    }
    return 0
}

# The kit's combined model library under PDK_ROOT and PDK
proc ngspice::models {} {
    variable models_path
    foreach name {PDK_ROOT PDK} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set path [file join $::env(PDK_ROOT) $::env(PDK) $models_path]
    if {![file readable $path]} {
        error "cannot read model library $path"
    }
    return $path
}
