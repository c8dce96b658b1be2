/* libread_two_libraries.lib : two top groups */
library (first) {
  time_unit : "1ns";
}
library (second) {
  time_unit : "1ns";
}
