/* libread_tables.lib : one table fault in each cell, for the Liberty reader */
library (libread_tables) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.01, 0.04, 0.08");
  }
  lu_table_template (slew_only) {
    variable_1 : input_net_transition;
    index_1 ("0.1, 0.5");
  }

  cell (good) {
    area : 3.6288;
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.4, 0.6");
        }
        cell_fall (delay_2x3) {
          index_1 ("0.2, 0.6");
          values ("0.11, 0.21, 0.31", "0.21, 0.41, 0.61");
        }
      }
    }
  }

  cell (empty_row) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          values ("0.1, 0.2, 0.3", "");
        }
      }
    }
  }

  cell (short_row) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.4");
        }
      }
    }
  }

  cell (long_row) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          values ("0.1, 0.2, 0.3, 0.4", "0.2, 0.4, 0.6");
        }
      }
    }
  }

  cell (extra_row) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.4, 0.6", "0.3, 0.6, 0.9");
        }
      }
    }
  }

  cell (no_values) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.1, 0.5");
        }
      }
    }
  }

  cell (no_index_2) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (slew_only) {
          values ("0.1, 0.2, 0.3", "0.2, 0.4, 0.6");
        }
      }
    }
  }

  cell (unknown_template) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_9x9) {
          values ("0.1, 0.2, 0.3", "0.2, 0.4, 0.6");
        }
      }
    }
  }

  cell (garbled_value) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.4.5, 0.6");
        }
      }
    }
  }

  cell (garbled_index) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_2 ("0.01, 0.04, O.08");
          values ("0.1, 0.2, 0.3", "0.2, 0.4, 0.6");
        }
      }
    }
  }

  cell (equal_index) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_2 ("0.01, 0.04, 0.04");
          values ("0.1, 0.2, 0.3", "0.2, 0.4, 0.6");
        }
      }
    }
  }

  cell (falling_index) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.5, 0.1");
          values ("0.1, 0.2, 0.3", "0.2, 0.4, 0.6");
        }
      }
    }
  }

  cell (no_related_pin) {
    pin (Y) {
      timing () {
        cell_rise (delay_2x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.4, 0.6");
        }
      }
    }
  }

  cell (garbled_area) {
    area : 3.6x;
  }
}
