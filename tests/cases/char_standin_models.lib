* ----------------------------------------------------------------------
* char_standin_models.lib   Empty model sections for the stand-in cells
* ----------------------------------------------------------------------

.lib tt
.endl tt

.lib ss
.endl ss
