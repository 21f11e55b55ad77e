/* -------------------------------------------------------------------- */
/* liberty_reader_extra_brace.lib   A brace after the library closes     */
/* -------------------------------------------------------------------- */
library (trial) {
    cell (caloxa__tap_1) {
        area : 1.9536 ;
    }
}
}
