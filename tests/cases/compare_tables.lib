/* compare_tables.lib : tables on and off the comparison point, and gaps */
library (compare_tables) {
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
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }

  /* point between grid points, on cell_rise */
  cell (interpolated) {
    area : 1;
    cell_leakage_power : 1;
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.04, 0.08");
          values ("0.2, 0.3", "0.4, 0.7");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.04, 0.08");
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
    }
  }

  /* point on the middle grid point of the template, on cell_fall */
  cell (on_grid) {
    area : 1;
    cell_leakage_power : 1;
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.295713, 0.6", "0.3, 0.6, 0.9");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.337999, 0.6", "0.3, 0.6, 0.9");
        }
      }
    }
  }

  /* point on the last corner of the table */
  cell (at_edge) {
    area : 1;
    cell_leakage_power : 1;
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.0966, 0.3294");
          index_2 ("0.0234, 0.0648");
          values ("0.1, 0.2", "0.2, 0.341977");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0966, 0.3294");
          index_2 ("0.0234, 0.0648");
          values ("0.1, 0.2", "0.2, 0.3");
        }
      }
    }
  }

  /* loads end just short of the point */
  cell (past_load) {
    area : 1;
    cell_leakage_power : 1;
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.0966, 0.3294");
          index_2 ("0.0234, 0.0647");
          values ("0.1, 0.2", "0.2, 0.3");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0966, 0.3294");
          index_2 ("0.0234, 0.0647");
          values ("0.1, 0.2", "0.2, 0.3");
        }
      }
    }
  }

  /* slews start just past the point */
  cell (past_slew) {
    area : 1;
    cell_leakage_power : 1;
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.3295, 0.6408");
          index_2 ("0.0234, 0.0648");
          values ("0.1, 0.2", "0.2, 0.3");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.3295, 0.6408");
          index_2 ("0.0234, 0.0648");
          values ("0.1, 0.2", "0.2, 0.3");
        }
      }
    }
  }

  cell (no_fall) {
    area : 1;
    cell_leakage_power : 1;
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.6", "0.3, 0.6, 0.9");
        }
      }
    }
  }

  cell (no_area) {
    cell_leakage_power : 1;
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.6", "0.3, 0.6, 0.9");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.6", "0.3, 0.6, 0.9");
        }
      }
    }
  }

  cell (no_timing) {
    area : 1;
    cell_leakage_power : 1;
    pin (Y) {
      direction : "output";
    }
  }

  /* no internal power anywhere in the cell */
  cell (no_power) {
    area : 1;
    cell_leakage_power : 1;
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.6", "0.3, 0.6, 0.9");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.6", "0.3, 0.6, 0.9");
        }
      }
    }
  }

  /* internal power for B only, while A sets the worst delay */
  cell (other_power) {
    area : 1;
    cell_leakage_power : 1;
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.4, 0.6", "0.3, 0.6, 0.9");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.6", "0.3, 0.6, 0.9");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.6", "0.3, 0.6, 0.9");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.6", "0.3, 0.6, 0.9");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (delay_3x3) {
          values ("0.001, 0.002, 0.003", "0.005, 0.004, 0.007", "0.009, 0.01, 0.011");
        }
        fall_power (delay_3x3) {
          values ("0.001, 0.002, 0.003", "0.003, 0.004, 0.005", "0.009, 0.01, 0.011");
        }
      }
    }
  }

  /* internal power of the worst arc without its rise_power */
  cell (no_rise_power) {
    area : 1;
    cell_leakage_power : 1;
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.4, 0.6", "0.3, 0.6, 0.9");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.6", "0.3, 0.6, 0.9");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (delay_3x3) {
          values ("0.001, 0.002, 0.003", "0.003, 0.004, 0.005", "0.009, 0.01, 0.011");
        }
      }
    }
  }
}
