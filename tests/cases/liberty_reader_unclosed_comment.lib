/* -------------------------------------------------------------------- */
/* liberty_reader_unclosed_comment.lib   A comment that never closes     */
/* -------------------------------------------------------------------- */
library (trial) {
    /* cell (caloxa__inv_1) {
}
