/* -------------------------------------------------------------------- */
/* liberty_reader_missing_semicolon.lib   An attribute without its ';'   */
/* -------------------------------------------------------------------- */
library (trial) {
    cell (caloxa__tap_1) {
        area : 1.9536
        cell_leakage_power : 0 ;
    }
}
