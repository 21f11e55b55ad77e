# ----------------------------------------------------------------------
# environment.tcl   Settings that every block script takes
# ----------------------------------------------------------------------

namespace eval environment {
    variable tech_lef_path libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
}

# Environment variables that must be set
proc environment::require {names} {
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
}

# The kit's technology LEF, read where the kit keeps it
proc environment::tech_lef {} {
    variable tech_lef_path
    require {PDK_ROOT PDK}
    set path [file join $::env(PDK_ROOT) $::env(PDK) {*}[file split $tech_lef_path]]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    return $path
}
