/* -------------------------------------------------------------------- */
/* liberty_reader_stray.lib   An attribute written with '=' for ':'      */
/* -------------------------------------------------------------------- */
library (trial) {
    cell (caloxa__inv_1) {
        area = 7.8144 ;
    }
}
