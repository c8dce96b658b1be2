/* compare_adder_kit.lib : kit gates of the full-adder stand-in and the mux, every table flat */
library (compare_adder_kit) {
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

  /* worst 0.2 ns, A rise */
  cell (sg13g2_xor2_1) {
    area : 14.5152;
    cell_leakage_power : 100;
    pin (X) {
      direction : "output";
      function : "(A^B)";
      timing () {
        related_pin : "A";
        cell_rise (flat_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.15, 0.15", "0.15, 0.15");
        }
        fall_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (flat_2x2) {
          values ("0.18, 0.18", "0.18, 0.18");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.12, 0.12", "0.12, 0.12");
        }
        fall_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.005;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.005;
    }
  }

  /* 0.25 ns from A, 0.3 ns from B */
  cell (sg13g2_xnor2_1) {
    area : 14.5152;
    cell_leakage_power : 110;
    pin (Y) {
      direction : "output";
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        cell_rise (flat_2x2) {
          values ("0.25, 0.25", "0.25, 0.25");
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
      timing () {
        related_pin : "B";
        cell_rise (flat_2x2) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        fall_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.005;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.005;
    }
  }

  /* worst 0.12 ns, A fall */
  cell (sg13g2_nand2_1) {
    area : 5.4432;
    cell_leakage_power : 50;
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        cell_rise (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.12, 0.12", "0.12, 0.12");
        }
        fall_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (flat_2x2) {
          values ("0.09, 0.09", "0.09, 0.09");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.11, 0.11", "0.11, 0.11");
        }
        fall_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
    }
  }

  /* worst 0.18 ns, B1 rise */
  cell (sg13g2_o21ai_1) {
    area : 7.2576;
    cell_leakage_power : 60;
    pin (Y) {
      direction : "output";
      function : "!((A1+A2)*B1)";
      timing () {
        related_pin : "A1";
        cell_rise (flat_2x2) {
          values ("0.17, 0.17", "0.17, 0.17");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.14, 0.14", "0.14, 0.14");
        }
        fall_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "A2";
        cell_rise (flat_2x2) {
          values ("0.16, 0.16", "0.16, 0.16");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.13, 0.13", "0.13, 0.13");
        }
        fall_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "B1";
        cell_rise (flat_2x2) {
          values ("0.18, 0.18", "0.18, 0.18");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.12, 0.12", "0.12, 0.12");
        }
        fall_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B1) {
      direction : "input";
      capacitance : 0.003;
    }
  }

  /* 0.2 ns from A, 0.22 ns from B */
  cell (sg13g2_and2_1) {
    area : 9.072;
    cell_leakage_power : 70;
    pin (X) {
      direction : "output";
      function : "(A*B)";
      timing () {
        related_pin : "A";
        cell_rise (flat_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.19, 0.19", "0.19, 0.19");
        }
        fall_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (flat_2x2) {
          values ("0.21, 0.21", "0.21, 0.21");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.22, 0.22", "0.22, 0.22");
        }
        fall_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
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

  /* worst 0.35 ns on S rise when !A0&A1, energy 8 fJ */
  cell (sg13g2_mux2_1) {
    area : 18.144;
    cell_leakage_power : 186;
    pin (X) {
      direction : "output";
      function : "(!S&A0)|(S&A1)";
      timing () {
        related_pin : "A0";
        cell_rise (flat_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.19, 0.19", "0.19, 0.19");
        }
        fall_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "A1";
        cell_rise (flat_2x2) {
          values ("0.21, 0.21", "0.21, 0.21");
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
      timing () {
        related_pin : "S";
        when : "!A0&A1";
        cell_rise (flat_2x2) {
          values ("0.35, 0.35", "0.35, 0.35");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
        fall_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "S";
        when : "A0&!A1";
        cell_rise (flat_2x2) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.33, 0.33", "0.33, 0.33");
        }
        fall_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "S";
        cell_rise (flat_2x2) {
          values ("0.35, 0.35", "0.35, 0.35");
        }
        rise_transition (flat_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (flat_2x2) {
          values ("0.33, 0.33", "0.33, 0.33");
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
          values ("0.005, 0.005", "0.005, 0.005");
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
          values ("0.004, 0.004", "0.004, 0.004");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (power_2x2) {
          values ("0.006, 0.006", "0.006, 0.006");
        }
        fall_power (power_2x2) {
          values ("0.006, 0.006", "0.006, 0.006");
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
