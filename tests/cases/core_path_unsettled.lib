/* core_path_unsettled.lib : an inverter whose slews double at every step */
library (core_path_unsettled) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (fo4_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06");
    index_2 ("0.004, 0.012");
  }
  cell (sg13g2_inv_1) {
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (fo4_2x2) {
          values ("0.020, 0.040", "0.030, 0.050");
        }
        rise_transition (fo4_2x2) {
          values ("0.040, 0.040", "0.120, 0.120");
        }
        cell_fall (fo4_2x2) {
          values ("0.010, 0.030", "0.020, 0.040");
        }
        fall_transition (fo4_2x2) {
          values ("0.040, 0.040", "0.120, 0.120");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
  }
}
