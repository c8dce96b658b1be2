/* compare_kit.lib : kit stand-ins for the comparison tests, on a 3 x 3 grid */
library (compare_kit) {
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

  /* worst delay 0.5 ns on A rise, energy 10 fJ */
  cell (sg13g2_or2_1) {
    area : 9.072;
    cell_leakage_power : 114.895;
    pin (X) {
      direction : "output";
      function : "(A+B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.5, 0.6", "0.3, 0.6, 0.9");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.45, 0.6", "0.3, 0.6, 0.9");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.48, 0.6", "0.3, 0.6, 0.9");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.44, 0.6", "0.3, 0.6, 0.9");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          values ("0.001, 0.002, 0.003", "0.005, 0.006, 0.007", "0.009, 0.01, 0.011");
        }
        fall_power (power_3x3) {
          values ("0.001, 0.002, 0.003", "0.003, 0.004, 0.005", "0.009, 0.01, 0.011");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_3x3) {
          values ("0.001, 0.002, 0.003", "0.005, 0.02, 0.007", "0.009, 0.01, 0.011");
        }
        fall_power (power_3x3) {
          values ("0.001, 0.002, 0.003", "0.003, 0.02, 0.005", "0.009, 0.01, 0.011");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0025;
    }
  }

  /* worst delay 0.4 ns on B fall, energy 5 fJ */
  cell (sg13g2_and2_1) {
    area : 9.072;
    cell_leakage_power : 137.61;
    pin (X) {
      direction : "output";
      function : "(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.35, 0.6", "0.3, 0.6, 0.9");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.36, 0.6", "0.3, 0.6, 0.9");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.38, 0.6", "0.3, 0.6, 0.9");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.4, 0.6", "0.3, 0.6, 0.9");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          values ("0.001, 0.002, 0.003", "0.005, 0.03, 0.007", "0.009, 0.01, 0.011");
        }
        fall_power (power_3x3) {
          values ("0.001, 0.002, 0.003", "0.003, 0.03, 0.005", "0.009, 0.01, 0.011");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_3x3) {
          values ("0.001, 0.002, 0.003", "0.005, 0.003, 0.007", "0.009, 0.01, 0.011");
        }
        fall_power (power_3x3) {
          values ("0.001, 0.002, 0.003", "0.003, 0.002, 0.005", "0.009, 0.01, 0.011");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0025;
    }
  }

  /* worst delay 0.3 ns on A1 rise when !B1, energy 9 fJ from the group
     of the same condition */
  cell (sg13g2_a21o_1) {
    area : 12.7008;
    cell_leakage_power : 158.296;
    pin (X) {
      direction : "output";
      function : "((A1*A2)+B1)";
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        when : "!B1";
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.6", "0.3, 0.6, 0.9");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.28, 0.6", "0.3, 0.6, 0.9");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.25, 0.6", "0.3, 0.6, 0.9");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.24, 0.6", "0.3, 0.6, 0.9");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.22, 0.6", "0.3, 0.6, 0.9");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.21, 0.6", "0.3, 0.6, 0.9");
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "!B1";
        rise_power (power_3x3) {
          values ("0.001, 0.002, 0.003", "0.005, 0.008, 0.007", "0.009, 0.01, 0.011");
        }
        fall_power (power_3x3) {
          values ("0.001, 0.002, 0.003", "0.003, 0.001, 0.005", "0.009, 0.01, 0.011");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (power_3x3) {
          values ("0.001, 0.002, 0.003", "0.005, 0.002, 0.007", "0.009, 0.01, 0.011");
        }
        fall_power (power_3x3) {
          values ("0.001, 0.002, 0.003", "0.003, 0.002, 0.005", "0.009, 0.01, 0.011");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (power_3x3) {
          values ("0.001, 0.002, 0.003", "0.005, 0.004, 0.007", "0.009, 0.01, 0.011");
        }
        fall_power (power_3x3) {
          values ("0.001, 0.002, 0.003", "0.003, 0.004, 0.005", "0.009, 0.01, 0.011");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0027;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0028;
    }
    pin (B1) {
      direction : "input";
      capacitance : 0.0026;
    }
  }
}
