/* ------------------------------------------------------------------------------
   two_arcs.lib    small library for the Verilog specify writer
   ------------------------------------------------------------------------------ */
library (two_arcs) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);

  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
  }

  cell (INV_X1) {
    area : 14.5152;
    pg_pin (VDDH) { pg_type : primary_power; voltage_name : "VDDH"; }
    pg_pin (VSS)  { pg_type : primary_ground; voltage_name : "VSS"; }
    pin (A) { direction : input; related_power_pin : VDDH; related_ground_pin : VSS; capacitance : 0.0021; }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDDH; related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ("0.011, 0.012, 0.013, 0.014, 0.015", \
                  "0.021, 0.022, 0.023, 0.024, 0.025", \
                  "0.031, 0.032, 0.123456, 0.034, 0.035", \
                  "0.041, 0.042, 0.043, 0.044, 0.045", \
                  "0.051, 0.052, 0.053, 0.054, 0.055");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ("0.1, 0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1, 0.1", \
                  "0.1, 0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1, 0.1");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ("0.061, 0.062, 0.063, 0.064, 0.065", \
                  "0.071, 0.072, 0.073, 0.074, 0.075", \
                  "0.081, 0.082, 0.0987, 0.084, 0.085", \
                  "0.091, 0.092, 0.093, 0.094, 0.095", \
                  "0.101, 0.102, 0.103, 0.104, 0.105");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ("0.1, 0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1, 0.1", \
                  "0.1, 0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1, 0.1");
        }
      }
    }
  }

  cell (XOR_X1) {
    area : 29.0304;
    pin (A) { direction : input; capacitance : 0.0030; }
    pin (B) { direction : input; capacitance : 0.0030; }
    pin (Y) {
      direction : output;
      function : "A ^ B";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002");
          values ("0.20, 0.21", "0.22, 0.23", "0.24, 0.25", "0.26, 0.27");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002");
          values ("0.30, 0.31", "0.32, 0.33", "0.34, 0.35", "0.36, 0.37");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ("0.011, 0.012, 0.013, 0.014, 0.015", \
                  "0.021, 0.022, 0.023, 0.024, 0.025", \
                  "0.031, 0.032, 0.2345, 0.034, 0.035", \
                  "0.041, 0.042, 0.043, 0.044, 0.045", \
                  "0.051, 0.052, 0.053, 0.054, 0.055");
        }
        cell_fall (delay_template) {
          values ("0.011, 0.012, 0.013, 0.014, 0.015", \
                  "0.021, 0.022, 0.023, 0.024, 0.025", \
                  "0.031, 0.032, 0.3456, 0.034, 0.035", \
                  "0.041, 0.042, 0.043, 0.044, 0.045", \
                  "0.051, 0.052, 0.053, 0.054, 0.055");
        }
      }
    }
  }

  cell (TIEHI_X1) {
    area : 7.2576;
    pin (Y) { direction : output; function : "1"; }
  }

  cell (SHORT_X1) {
    area : 14.5152;
    pin (A) { direction : input; capacitance : 0.0021; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ("0.011, 0.012, 0.013, 0.014, 0.015", \
                  "0.021, 0.022, 0.023, 0.024, 0.025", \
                  "0.031, 0.032, 0.033, 0.034");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ("0.061, 0.062, 0.063, 0.064, 0.065");
        }
      }
    }
  }

  cell (LATCH_X1) {
    area : 43.5456;
    pin (D) {
      direction : input;
      capacitance : 0.0021;
      timing () {
        related_pin : "G";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.05"); }
        fall_constraint (scalar) { values ("0.05"); }
      }
    }
    pin (G) { direction : input; capacitance : 0.0021; }
    pin (Q) { direction : output; function : "IQ"; }
  }
}
