/* ------------------------------------------------------------------------------
   lcrff_x1_specify.lib    retention flip-flop for the Verilog specify writer
   ------------------------------------------------------------------------------ */
library (lcrff_x1_specify) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);

  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.25, 2");
    index_2 ("0.001, 0.015, 0.1");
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

  cell (LCRFF_X1) {
    area : 200.0;
    pin (D) {
      direction : input;
      capacitance : 0.0021;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.11, 0.13, 0.19", "0.12, 0.1427, 0.2", "0.16, 0.18, 0.24");
        }
        fall_constraint (constraint_3x3) {
          values ("0.13, 0.15, 0.21", "0.14, 0.1642, 0.22", "0.18, 0.2, 0.26");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ("-0.03, -0.04, -0.09", "-0.03, -0.0415, -0.1", "-0.05, -0.06, -0.12");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.05, -0.06, -0.11", "-0.05, -0.0633, -0.12", "-0.07, -0.08, -0.14");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0034;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_width_3) {
          values ("0.28, 0.3108, 0.39");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.33, 0.37, 0.52", "0.36, 0.4115, 0.55", "0.52, 0.56, 0.71");
        }
        rise_transition (delay_3x3) {
          values ("0.04, 0.09, 0.45", "0.04, 0.09, 0.45", "0.05, 0.1, 0.46");
        }
        cell_fall (delay_3x3) {
          values ("0.29, 0.33, 0.46", "0.32, 0.3655, 0.49", "0.47, 0.51, 0.64");
        }
        fall_transition (delay_3x3) {
          values ("0.03, 0.07, 0.33", "0.03, 0.07, 0.33", "0.04, 0.08, 0.34");
        }
      }
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
