/* compare_paths.lib : stages for the path tests, every table a + b x slew + c x load */
library (compare_paths) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (linear_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0, 1");
    index_2 ("0, 0.1");
  }

  /* A: rise is the slower delay, fall the larger transition.
     B: fall is the slower delay, rise the larger transition. */
  cell (path_first) {
    area : 10;
    cell_leakage_power : 100;
    pin (X) {
      direction : "output";
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (linear_2x2) {
          values ("0.1, 0.4", "0.3, 0.6");
        }
        rise_transition (linear_2x2) {
          values ("0.02, 0.22", "0.12, 0.32");
        }
        cell_fall (linear_2x2) {
          values ("0.05, 0.25", "0.15, 0.35");
        }
        fall_transition (linear_2x2) {
          values ("0.03, 0.53", "0.13, 0.63");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (linear_2x2) {
          values ("0.06, 0.36", "0.26, 0.56");
        }
        rise_transition (linear_2x2) {
          values ("0.04, 0.24", "0.14, 0.34");
        }
        cell_fall (linear_2x2) {
          values ("0.08, 0.38", "0.28, 0.58");
        }
        fall_transition (linear_2x2) {
          values ("0.01, 0.21", "0.11, 0.31");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002;
    }
  }

  /* B is slower than A. EN has no timing and no capacitance. */
  cell (path_second) {
    area : 20;
    cell_leakage_power : 200;
    pin (Y) {
      direction : "output";
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (linear_2x2) {
          values ("0.2, 0.3", "0.7, 0.8");
        }
        rise_transition (linear_2x2) {
          values ("0.05, 0.25", "0.25, 0.45");
        }
        cell_fall (linear_2x2) {
          values ("0.15, 0.25", "0.65, 0.75");
        }
        fall_transition (linear_2x2) {
          values ("0.05, 0.25", "0.25, 0.45");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (linear_2x2) {
          values ("0.4, 0.5", "0.9, 1");
        }
        rise_transition (linear_2x2) {
          values ("0.05, 0.25", "0.25, 0.45");
        }
        cell_fall (linear_2x2) {
          values ("0.3, 0.4", "0.8, 0.9");
        }
        fall_transition (linear_2x2) {
          values ("0.05, 0.25", "0.25, 0.45");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.004;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.008;
    }
    pin (EN) {
      direction : "input";
    }
  }

  cell (path_no_transition) {
    area : 5;
    cell_leakage_power : 50;
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (linear_2x2) {
          values ("0.2, 0.3", "0.7, 0.8");
        }
        cell_fall (linear_2x2) {
          values ("0.15, 0.25", "0.65, 0.75");
        }
        fall_transition (linear_2x2) {
          values ("0.05, 0.25", "0.25, 0.45");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.004;
    }
  }
}
