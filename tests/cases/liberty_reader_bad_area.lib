/* -------------------------------------------------------------------- */
/* liberty_reader_bad_area.lib   An area that is not a number            */
/* -------------------------------------------------------------------- */
library (trial) {
    cell (caloxa__inv_1) {
        area : 7.81.44 ;
    }
}
