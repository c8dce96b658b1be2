/* libread_cut_off.lib : a library that ends inside a cell */
library (cut_off) {
  cell (inv) {
    area : 3.6288;
