/* ------------------------------------------------------------------------------
   lsup_lo_x1.lib    level-up latch for the Verilog specify writer
   ------------------------------------------------------------------------------ */
library (lsup_lo_x1) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);

  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.25, 0.7, 2");
    index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.25, 2");
    index_2 ("0.02, 0.25, 2");
  }
  lu_table_template (pulse_width_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.02, 0.25, 2");
  }

  cell (LSUP_LO_X1) {
    area : 145.152;
    pin (D) {
      direction : input;
      capacitance : 0.0053;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("4.28, 4.75, 5.33", "4.33, 4.807, 5.39", "4.51, 4.99, 5.56");
        }
        fall_constraint (constraint_3x3) {
          values ("5.92, 6.39, 6.77", "5.99, 6.473, 6.86", "6.67, 7.15, 7.53");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("-0.54, -0.67, -1.45", "-0.62, -0.746, -1.53", "-0.89, -1.02, -1.8");
        }
        fall_constraint (constraint_3x3) {
          values ("-5.91, -6.39, -6.77", "-5.99, -6.472, -6.86", "-6.67, -7.14, -7.53");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.015;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_width_3) {
          values ("5.1, 5.703, 6.2");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ("0.66, 0.71, 0.81, 0.99, 1.41", "0.68, 0.74, 0.83, 1.01, 1.43", \
                  "0.74, 0.79, 0.8841, 1.07, 1.49", "0.83, 0.88, 0.98, 1.16, 1.58", \
                  "1.02, 1.07, 1.17, 1.35, 1.77");
        }
        rise_transition (delay_5x5) {
          values ("0.08, 0.12, 0.21, 0.43, 1.02", "0.08, 0.12, 0.21, 0.43, 1.02", \
                  "0.08, 0.12, 0.21, 0.43, 1.02", "0.08, 0.12, 0.21, 0.43, 1.02", \
                  "0.08, 0.13, 0.22, 0.43, 1.02");
        }
        cell_fall (delay_5x5) {
          values ("13.53, 13.71, 14.04, 14.62, 15.58", "13.56, 13.74, 14.07, 14.64, 15.61", \
                  "13.62, 13.8, 14.132, 14.71, 15.67", "13.81, 13.99, 14.32, 14.89, 15.86", \
                  "14.29, 14.47, 14.8, 15.37, 16.34");
        }
        fall_transition (delay_5x5) {
          values ("1.0, 1.17, 1.47, 1.96, 2.73", "1.0, 1.17, 1.47, 1.96, 2.73", \
                  "1.0, 1.17, 1.47, 1.96, 2.73", "1.0, 1.17, 1.47, 1.96, 2.73", \
                  "1.0, 1.17, 1.47, 1.96, 2.73");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          values ("0.41, 0.46, 0.56, 0.74, 1.16", "0.43, 0.49, 0.58, 0.76, 1.18", \
                  "0.51, 0.56, 0.6581, 0.84, 1.26", "0.72, 0.78, 0.87, 1.05, 1.47", \
                  "1.27, 1.33, 1.44, 1.62, 2.04");
        }
        rise_transition (delay_5x5) {
          values ("0.08, 0.12, 0.21, 0.43, 1.02", "0.08, 0.12, 0.21, 0.43, 1.02", \
                  "0.08, 0.12, 0.21, 0.43, 1.02", "0.08, 0.12, 0.21, 0.43, 1.02", \
                  "0.1, 0.15, 0.24, 0.45, 1.02");
        }
        cell_fall (delay_5x5) {
          values ("12.72, 12.9, 13.23, 13.8, 14.77", "12.69, 12.87, 13.2, 13.77, 14.74", \
                  "12.74, 12.92, 13.251, 13.83, 14.79", "12.82, 13.01, 13.34, 13.91, 14.88", \
                  "12.88, 13.07, 13.4, 13.97, 14.94");
        }
        fall_transition (delay_5x5) {
          values ("1.0, 1.17, 1.47, 1.96, 2.73", "1.0, 1.17, 1.47, 1.96, 2.73", \
                  "1.0, 1.17, 1.47, 1.96, 2.73", "1.0, 1.17, 1.47, 1.96, 2.73", \
                  "1.0, 1.17, 1.47, 1.96, 2.73");
        }
      }
    }
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
  }
}
