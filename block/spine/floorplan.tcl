# ----------------------------------------------------------------------
# floorplan.tcl   Flow and timing settings of block A
# ----------------------------------------------------------------------

namespace eval floorplan {
    variable top          caloxa_spine

    # Core of whole rows and sites, ringed by room for the pins
    variable rows         6
    variable sites        44
    variable margin_sites 10
    variable margin_rows  1

    # tapcell sets taps in a checkerboard at twice this distance along
    # each row, so 7 um puts them 14 um apart
    variable tap_distance 7.0

    variable density      0.50
    variable strap_width  1.60
    variable strap_pitch  10.56
    variable strap_offset 3.00
    variable route_seed   1

    # Least load on each output, in fF, from the delay rows of the
    # specification. The timing step holds the constraints to these, so
    # that a load lost from them fails. The tie outputs carry none.
    variable least_loads {
        clk_out* 50.0
        clk_buf* 20.0
        clk_n    13.0
    }
    variable constant_outputs {tie_hi tie_lo}
    variable supplies         {VPWR VGND}
    variable clock            clk
}
