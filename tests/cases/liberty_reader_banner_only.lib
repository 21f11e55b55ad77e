/* -------------------------------------------------------------------- */
/* liberty_reader_banner_only.lib   A banner and nothing else            */
/* -------------------------------------------------------------------- */
