/* libread_not_library.lib : a lone cell group */
cell (inv) {
  area : 3.6288;
}
