/* core_path_cells.lib : small tables for the core path sum and FO4 */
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
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.060, 0.120", "0.080, 0.160");
        }
        cell_fall (delay_2x2) {
          values ("0.040, 0.080", "0.060, 0.100");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.060, 0.120", "0.080, 0.160");
        }
        cell_fall (delay_2x2) {
          values ("0.040, 0.080", "0.060, 0.100");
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

  /* three arcs on A of 50, 70 and 90 ps, least first */
  cell (ogsp_test_xor2) {
    pin (X) {
      direction : "output";
      function : "A ^ B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_2x2) {
          values ("0.050, 0.050", "0.050, 0.050");
        }
        cell_fall (delay_2x2) {
          values ("0.050, 0.050", "0.050, 0.050");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.070, 0.070", "0.070, 0.070");
        }
        cell_fall (delay_2x2) {
          values ("0.070, 0.070", "0.070, 0.070");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x2) {
          values ("0.090, 0.090", "0.090, 0.090");
        }
        cell_fall (delay_2x2) {
          values ("0.090, 0.090", "0.090, 0.090");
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

  /* three arcs on A of 90, 70 and 50 ps, greatest first */
  cell (ogsp_test_xnor2) {
    pin (Y) {
      direction : "output";
      function : "!(A ^ B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_2x2) {
          values ("0.090, 0.090", "0.090, 0.090");
        }
        cell_fall (delay_2x2) {
          values ("0.090, 0.090", "0.090, 0.090");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.070, 0.070", "0.070, 0.070");
        }
        cell_fall (delay_2x2) {
          values ("0.070, 0.070", "0.070, 0.070");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x2) {
          values ("0.050, 0.050", "0.050, 0.050");
        }
        cell_fall (delay_2x2) {
          values ("0.050, 0.050", "0.050, 0.050");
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

  /* FO4 load 0.008 pF, slews settle at 60 ps rise and 40 ps fall, delays
     35 ps rise and 30 ps fall */
  cell (sg13g2_inv_1) {
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (fo4_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.004, 0.012");
          values ("0.020, 0.040", "0.030, 0.050");
        }
        rise_transition (fo4_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.004, 0.012");
          values ("0.040, 0.080", "0.040, 0.080");
        }
        cell_fall (fo4_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.004, 0.012");
          values ("0.010, 0.030", "0.020, 0.040");
        }
        fall_transition (fo4_2x2) {
          index_1 ("0.02, 0.06");
          index_2 ("0.004, 0.012");
          values ("0.030, 0.050", "0.030, 0.050");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
  }
}
