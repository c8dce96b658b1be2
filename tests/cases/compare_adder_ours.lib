/* compare_adder_ours.lib : library cells of the full adder and the mux, every table flat */
library (compare_adder_ours) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (flat_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0, 1");
    index_2 ("0, 0.1");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0, 1");
    index_2 ("0, 0.1");
  }


  /* worst 0.32 ns to S_N on B fall, and 0.26 ns to CO_N on CI rise */
  cell (ogsp_fa_1) {
    area : 30;
    cell_leakage_power : 195;
    pin (S_N) {
      direction : "output";
      function : "!(A^B^CI)";
      timing () {
        related_pin : "A";
        cell_rise (flat_2x2) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.29, 0.29", "0.29, 0.29");
        }
        fall_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (flat_2x2) {
          values ("0.31, 0.31", "0.31, 0.31");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.32, 0.32", "0.32, 0.32");
        }
        fall_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "CI";
        cell_rise (flat_2x2) {
          values ("0.28, 0.28", "0.28, 0.28");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.27, 0.27", "0.27, 0.27");
        }
        fall_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
    }
    pin (CO_N) {
      direction : "output";
      function : "!((A*B)+(CI*(A+B)))";
      timing () {
        related_pin : "A";
        cell_rise (flat_2x2) {
          values ("0.25, 0.25", "0.25, 0.25");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.24, 0.24", "0.24, 0.24");
        }
        fall_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (flat_2x2) {
          values ("0.24, 0.24", "0.24, 0.24");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.25, 0.25", "0.25, 0.25");
        }
        fall_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "CI";
        cell_rise (flat_2x2) {
          values ("0.26, 0.26", "0.26, 0.26");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        fall_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.004;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.004;
    }
    pin (CI) {
      direction : "input";
      capacitance : 0.004;
    }
  }

  /* worst 0.28 ns on S fall when A0&!A1, energy 6 fJ */
  cell (ogsp_tgmux2_1) {
    area : 14.5152;
    cell_leakage_power : 150;
    pin (X) {
      direction : "output";
      function : "(!S&A0)|(S&A1)";
      timing () {
        related_pin : "A0";
        cell_rise (flat_2x2) {
          values ("0.15, 0.15", "0.15, 0.15");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.16, 0.16", "0.16, 0.16");
        }
        fall_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "A1";
        cell_rise (flat_2x2) {
          values ("0.17, 0.17", "0.17, 0.17");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.16, 0.16", "0.16, 0.16");
        }
        fall_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "S";
        when : "!A0&A1";
        cell_rise (flat_2x2) {
          values ("0.25, 0.25", "0.25, 0.25");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.26, 0.26", "0.26, 0.26");
        }
        fall_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "S";
        when : "A0&!A1";
        cell_rise (flat_2x2) {
          values ("0.27, 0.27", "0.27, 0.27");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.28, 0.28", "0.28, 0.28");
        }
        fall_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "S";
        cell_rise (flat_2x2) {
          values ("0.27, 0.27", "0.27, 0.27");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.28, 0.28", "0.28, 0.28");
        }
        fall_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (power_2x2) {
          values ("0.002, 0.002", "0.002, 0.002");
        }
        fall_power (power_2x2) {
          values ("0.002, 0.002", "0.002, 0.002");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (power_2x2) {
          values ("0.002, 0.002", "0.002, 0.002");
        }
        fall_power (power_2x2) {
          values ("0.002, 0.002", "0.002, 0.002");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (power_2x2) {
          values ("0.003, 0.003", "0.003, 0.003");
        }
        fall_power (power_2x2) {
          values ("0.003, 0.003", "0.003, 0.003");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (power_2x2) {
          values ("0.004, 0.004", "0.004, 0.004");
        }
        fall_power (power_2x2) {
          values ("0.002, 0.002", "0.002, 0.002");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (power_2x2) {
          values ("0.005, 0.005", "0.005, 0.005");
        }
        fall_power (power_2x2) {
          values ("0.005, 0.005", "0.005, 0.005");
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.003;
    }
  }
}
