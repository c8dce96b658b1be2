/* libread_unexpected.lib : a statement that starts with a semicolon */
library (unexpected) {
  time_unit : "1ns";
  ;
}
