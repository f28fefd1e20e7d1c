/* hand-written test case: templates and one small table in each cell for the Liberty reader, good ones and faulty ones */
library (case_reader) {
  time_unit : "1ns";
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (open_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.2, 2");
  }
  lu_table_template (cube_2x2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : related_out_total_output_net_capacitance;
    index_1 ("0.02, 0.2");
    index_2 ("0.001, 0.01");
    index_3 ("0.001, 0.01");
  }
  power_lut_template (power_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (own_indices) {
    pin (Y) {
      timing () {
        cell_rise (delay_2x3) {
          index_1 ("0.05, 0.5");
          index_2 ("0.002, 0.02, 0.2");
          values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23");
        }
      }
    }
  }
  cell (template_indices) {
    pin (Y) {
      timing () {
        cell_rise (delay_2x3) {
          index_2 ("0.004, 0.04, 0.4");
          values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23");
        }
      }
      timing () {
        rise_constraint (width_3) {
          values ("0.31, 0.32, 0.33");
        }
      }
      timing () {
        rise_power (power_2x3) {
          values ("1.1, 1.2, 1.3", "2.1, 2.2, 2.3");
        }
      }
    }
  }
  cell (largest_float) {
    pin (Y) {
      timing () {
        cell_rise (delay_2x3) {
          values ("0.11, 1.7e308, 0.13", "0.21, 0.22, 0.23");
        }
      }
    }
  }
  cell (past_float) {
    pin (Y) {
      timing () {
        cell_rise (delay_2x3) {
          values ("0.11, 1.8e308, 0.13", "0.21, 0.22, 0.23");
        }
      }
    }
  }
  cell (garbled_number) {
    pin (Y) {
      timing () {
        cell_rise (delay_2x3) {
          values ("0.11, 0.1z2, 0.13", "0.21, 0.22, 0.23");
        }
      }
    }
  }
  cell (not_a_number) {
    pin (Y) {
      timing () {
        cell_rise (delay_2x3) {
          values ("0.11, 0.12, 0.13", "0.21, NaN, 0.23");
        }
      }
    }
  }
  cell (infinite) {
    pin (Y) {
      timing () {
        cell_rise (delay_2x3) {
          values ("0.11, 0.12, 0.13", "0.21, 0.22, -inf");
        }
      }
    }
  }
  cell (ragged) {
    pin (Y) {
      timing () {
        cell_rise (delay_2x3) {
          values ("0.11, 0.12, 0.13", "0.21, 0.22");
        }
      }
    }
  }
  cell (narrow) {
    pin (Y) {
      timing () {
        cell_rise (delay_2x3) {
          values ("0.11, 0.12", "0.21, 0.22");
        }
      }
    }
  }
  cell (turned) {
    pin (Y) {
      timing () {
        cell_rise (delay_2x3) {
          values ("0.11, 0.12", "0.21, 0.22", "0.31, 0.32");
        }
      }
    }
  }
  cell (one_row_of_two) {
    pin (Y) {
      timing () {
        rise_constraint (width_3) {
          values ("0.31, 0.32");
        }
      }
    }
  }
  cell (two_values) {
    pin (Y) {
      timing () {
        cell_rise (delay_2x3) {
          values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23");
          values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23");
        }
      }
    }
  }
  cell (two_tables) {
    pin (Y) {
      timing () {
        cell_rise (delay_2x3) {
          values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23");
        }
        cell_rise (delay_2x3) {
          values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23");
        }
      }
    }
  }
  cell (no_index) {
    pin (Y) {
      timing () {
        cell_rise (open_2x3) {
          values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23");
        }
      }
    }
  }
  cell (index_of_two_rows) {
    pin (Y) {
      timing () {
        cell_rise (delay_2x3) {
          index_1 ("0.02, 0.2", "0.02, 0.2");
          values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23");
        }
      }
    }
  }
  cell (unknown_template) {
    pin (Y) {
      timing () {
        cell_rise (delay_9x9) {
          values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23");
        }
      }
    }
  }
  cell (power_on_a_delay_template) {
    pin (Y) {
      timing () {
        rise_power (delay_2x3) {
          values ("1.1, 1.2, 1.3", "2.1, 2.2, 2.3");
        }
      }
    }
  }
  cell (delay_on_a_power_template) {
    pin (Y) {
      timing () {
        cell_rise (power_2x3) {
          values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23");
        }
      }
    }
  }
  cell (three_variables) {
    pin (Y) {
      timing () {
        cell_rise (cube_2x2x2) {
          values ("0.11, 0.12", "0.21, 0.22");
        }
      }
    }
  }
  cell (area_twice) {
    area : 1;
    area : 2;
  }
}
