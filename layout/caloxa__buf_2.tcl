# ----------------------------------------------------------------------
# caloxa__buf_2.tcl   Buffer layout from its schematic sizes
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] buffer.tcl]

proc draw {sizes} {
    buffer::draw $sizes {XMN1 XMP1 XMN2 XMP2}
}
