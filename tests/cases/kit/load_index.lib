/* load indices of output tables, for tests/test_kit.py; the values are placeholders */
library (load_index) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("0.01, 0.1");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.1, 1");
    index_2 ("0.1, 1");
  }
  cell (flop_agreeing) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1");
          index_2 ("0.002, 0.05, 0.4");
          values ("1, 2, 3", "4, 5, 6");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1");
          index_2 ("0.002, 0.05, 0.4");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (delay_2x2) {
          index_1 ("0.1, 1");
          index_2 ("0.01, 0.1");
          values ("1, 2", "3, 4");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1");
          index_2 ("0.002, 0.05, 0.4");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.1, 1");
          index_2 ("0.1, 1");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
  cell (flop_disagreeing) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1");
          index_2 ("0.002, 0.05, 0.4");
          values ("1, 2, 3", "4, 5, 6");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1");
          index_2 ("0.002, 0.05, 0.8");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
  cell (flop_unindexed) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1");
          index_2 ("0.002, 0.05, 0.4");
          values ("1, 2, 3", "4, 5, 6");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
  cell (flop_garbled) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1");
          index_2 ("0.002, 0.4, 0.05");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
  cell (flop_untimed) {
    pin (Q) {
      direction : output;
    }
  }
}
