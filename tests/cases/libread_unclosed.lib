/* libread_unclosed.lib : an index list whose parenthesis never closes */
library (unclosed) {
  lu_table_template (delay_2x3) {
    index_1 ("0.1, 0.5";
  }
}
