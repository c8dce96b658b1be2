/* core_path_garbled.lib : core_path_cells.lib cut off inside a cell */
library (core_path_cells) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.03");
  }

  /* rise twice fall, 185 ps and 92.5 ps at 0.2 ns and 0.02 pF */
  cell (ogsp_test_buf) {
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.100, 0.200", "0.140, 0.300");
        }
        cell_fall (delay_2x2) {
          values ("0.050, 0.100", "0.070, 0.150");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
  }

  /* 81.25 ps rise and 55 ps fall at 0.15 ns and 0.015 pF */
  cell (ogsp_test_nand2) {
    pin (Y) {
      direction : "output";
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negat