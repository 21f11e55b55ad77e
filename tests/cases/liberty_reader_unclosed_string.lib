/* -------------------------------------------------------------------- */
/* liberty_reader_unclosed_string.lib   A string that runs off its line  */
/* -------------------------------------------------------------------- */
library (trial) {
    cell (caloxa__inv_1) {
        cell_footprint : "inv ;
    }
}
