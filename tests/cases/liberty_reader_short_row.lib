/* -------------------------------------------------------------------- */
/* liberty_reader_short_row.lib   A table row one value short            */
/* -------------------------------------------------------------------- */
library (trial) {
    cell (caloxa__inv_1) {
        pin (Y) { direction : output ;
            timing () { related_pin : "A" ;
                cell_rise (delay_template) {
                    index_1 ("0.1, 1") ;
                    index_2 ("0.001, 0.01") ;
                    values ("0.11, 0.12", "0.21") ;
                }
            }
        }
    }
}
