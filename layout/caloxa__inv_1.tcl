# ----------------------------------------------------------------------
# caloxa__inv_1.tcl   Inverter layout from its schematic sizes
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] inverter.tcl]

proc draw {sizes} {
    inverter::draw $sizes XMN XMP
}
