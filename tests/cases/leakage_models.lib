* ----------------------------------------------------------------------
* leakage_models.lib   Stand-in model library of the leakage check
* ----------------------------------------------------------------------

* The stand-in cells hold only resistors and controlled sources, so each
* section needs no model. A section must still exist for each process.
.lib tt
.param standin_process = 1
.endl tt

.lib ss
.param standin_process = 2
.endl ss

.lib ff
.param standin_process = 3
.endl ff
