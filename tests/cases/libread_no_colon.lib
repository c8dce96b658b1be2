/* libread_no_colon.lib : an attribute without its colon */
library (no_colon) {
  time_unit "1ns";
}
