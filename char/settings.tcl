# ----------------------------------------------------------------------
# settings.tcl   Cells, grids and corners of the characteriser
# ----------------------------------------------------------------------

namespace eval char {

    # ------------------------------------------------------------------
    # Cells
    # ------------------------------------------------------------------

    # cell  footprint, each output's function in Liberty syntax, and the
    # output loads of its tables in fF. A cell with no output has no
    # function, and a cell with no input no loads.
    variable cells {
        caloxa__tap_1    {footprint tap     functions {}              loads {}}
        caloxa__inv_1    {footprint inv     functions {Y "!A"}        loads {0.5 1 2 4 8 16 32}}
        caloxa__buf_2    {footprint buf     functions {X "A"}         loads {1 2.5 5 10 20 40 80}}
        caloxa__clkbuf_4 {footprint clkbuf  functions {X "A"}         loads {2 5 10 25 50 100 200}}
        caloxa__conb_1   {footprint conb    functions {HI "1" LO "0"} loads {}}
    }

    # Input transitions of every table in ns, 10 to 90 percent. The
    # specification's 0.3 ns ramp is a point of the grid.
    variable transitions {0.05 0.1 0.3 0.6 1.2 2.4 4.8}

    # Supply and well ports, each with its level
    variable supplies {VPWR vdd VGND 0 VPB vdd VNB 0}

    # ------------------------------------------------------------------
    # Measurement
    # ------------------------------------------------------------------

    # The input rises at start and falls one window later. Each window
    # must hold the slowest edge of the grid and let the output settle.
    variable start         1.0
    variable window        30.0

    # Largest time step in ps. Transition, delay and settling thresholds
    # are shares of VDD.
    variable step          10
    variable thresholds    {delay 0.5 low 0.1 high 0.9}
    variable settled       0.01

    # Measures that the grid loop prints at every point
    variable measures {
        input_rise_delay        input_fall_delay
        output_rise_transition  output_fall_transition
        input_rise_vpwr         input_rise_vpb
        input_fall_vpwr         input_fall_vpb
        input_rise_charge       input_fall_charge
        input_rise_half_charge  input_fall_half_charge
        input_rise_settled      input_fall_settled
    }

    # Grid point of the pin capacitance: transition and load by index
    variable capacitance_point {2 3}

    # Leakage entries are printed to this many significant digits
    variable leakage_digits 5

    # ------------------------------------------------------------------
    # Files
    # ------------------------------------------------------------------

    # The corners of the Liberty files are read from the locked limits,
    # and the [spice] options from the sign-off settings. The netlists and
    # LEFs are given on the command line.
    variable corners_path  signoff/central.limits.toml
    variable config_path   signoff/library.toml
    variable library_name  caloxa
}
