/* libread_stray_brace.lib : a closing brace past the library */
library (stray) {
  time_unit : "1ns";
}
}
