/* -------------------------------------------------------------------- */
/* liberty_reader_not_library.lib   A cell group at the top              */
/* -------------------------------------------------------------------- */
cell (caloxa__inv_1) {
    area : 7.8144 ;
}
