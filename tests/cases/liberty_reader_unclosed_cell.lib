/* -------------------------------------------------------------------- */
/* liberty_reader_unclosed_cell.lib   A cell group that never closes     */
/* -------------------------------------------------------------------- */
library (trial) {
    cell (caloxa__tap_1) {
        area : 1.9536 ;
    cell (caloxa__inv_1) {
        area : 7.8144 ;
    }
}
