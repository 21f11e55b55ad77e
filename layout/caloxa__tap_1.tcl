# ----------------------------------------------------------------------
# caloxa__tap_1.tcl   One-site well tap under both rails
# ----------------------------------------------------------------------

proc draw {sizes} {
    set width [dev::frame 1]

    # taps inset from both sides so that two tap_1 cells abut
    set x1 $template::tap_inset
    set x2 [expr {$width - $template::tap_inset}]
    dev::ring::draw p $x1 $template::ptap_bottom $x2 $template::ptap_top 0 ""
    dev::ring::draw n $x1 $template::ntap_bottom $x2 $template::ntap_top 0 "" \
        {nwell_enclosure 0}

    # nwell past both sides for the N tap's enclosure
    set reach $template::tap_nwell_reach
    dev::rect nwell [expr {-$reach}] $template::nwell_bottom \
        [expr {$width + $reach}] $template::nwell_top
}
