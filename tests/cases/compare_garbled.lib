/* compare_garbled.lib : library cut off inside a table */
library (compare_ours) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0966, 0.3294, 1.263");
    index_2 ("0.0234, 0.0648, 0.18");
  }
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0966, 0.3294, 1.263");
    index_2 ("0.0234, 0.0648, 0.18");
  }

  /* worst delay 0.45 ns on B_N to P_N rise, energy 12 fJ */
  cell (ogsp_pg_1) {
    area : 18.144;
    cell_leakage_power : 223.1;
    pin (G_N) {
      direction : "output";
      function : "A_N | B_N";
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.4, 0.6", "0.3, 0.6, 0.9");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.6", "0.3, 0.6, 0.9");
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (power_3x3) {
