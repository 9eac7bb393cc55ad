/* ------------------------------------------------------------------------------
   lcrff_x1.lib    retention flip-flop for the Verilog specify writer
   ------------------------------------------------------------------------------ */
library (lcrff_x1) {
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

  cell (LCRFF_X1) {
    retention_cell : "slave_on_backup";
    pg_pin (VDD)  { pg_type : primary_power;  voltage_name : "VDD"; }
    pg_pin (VDDH) { pg_type : backup_power;   voltage_name : "VDDH"; }
    pg_pin (VSS)  { pg_type : primary_ground; voltage_name : "VSS"; }
    pin (D) {
      direction : input;
      capacitance : 0.0095;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("-0.0078, -0.0918, -0.3145", "0.084, -0.002, -0.2266", "0.2656, 0.1914, 0.0176");
        }
        fall_constraint (constraint_3x3) {
          values ("0.0625, 0.0156, -0.0664", "0.1641, 0.1035, 0.0254", "0.5586, 0.4844, 0.4219");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ("0.0156, 0.0938, 0.3164", "-0.082, 0.0039, 0.2285", "-0.2637, -0.1895, -0.0156");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.0547, -0.0137, 0.0684", "-0.1621, -0.1016, -0.0234", "-0.5576, -0.4834, -0.4209");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0025;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_width_3) {
          values ("4.805, 4.84, 5.066");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      power_down_function : "!VDD + VSS";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          values ("0.7455, 0.8677, 1.144, 1.799, 3.28", "0.772, 0.8942, 1.17, 1.826, 3.306", \
                  "0.8349, 0.957, 1.2332, 1.888, 3.369", "0.935, 1.057, 1.333, 1.989, 3.469", \
                  "1.097, 1.219, 1.495, 2.15, 3.631");
        }
        rise_transition (delay_5x5) {
          values ("0.087, 0.211, 0.539, 1.317, 3.138", "0.087, 0.211, 0.539, 1.317, 3.138", \
                  "0.087, 0.211, 0.539, 1.317, 3.138", "0.087, 0.211, 0.539, 1.317, 3.138", \
                  "0.087, 0.211, 0.539, 1.317, 3.138");
        }
        cell_fall (delay_5x5) {
          values ("8.339, 8.729, 9.223, 9.889, 10.8", "8.366, 8.756, 9.25, 9.916, 10.82", \
                  "8.43, 8.82, 9.3144, 9.981, 10.89", "8.533, 8.923, 9.417, 10.08, 10.99", \
                  "8.7, 9.09, 9.584, 10.25, 11.16");
        }
        fall_transition (delay_5x5) {
          values ("0.46, 0.637, 0.873, 1.224, 1.766", "0.46, 0.637, 0.873, 1.224, 1.766", \
                  "0.46, 0.637, 0.873, 1.224, 1.766", "0.46, 0.637, 0.873, 1.224, 1.766", \
                  "0.46, 0.637, 0.873, 1.224, 1.766");
        }
      }
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
