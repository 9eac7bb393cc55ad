/* ------------------------------------------------------------------------------
   level_shifter.lib    small typ library holding the level-up shifter
   ------------------------------------------------------------------------------ */
library (ocels_typ_1p20V_3p30V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);

  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08");
    index_2 ("0.001, 0.005");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08");
    index_2 ("0.001, 0.005");
  }

  cell (LSUP_XC_X1) {
    area : 43.5456;
    cell_leakage_power : 22.91;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3, 3.6);
    pg_pin (VDD)  { pg_type : primary_power;  voltage_name : "VDD"; std_cell_main_rail : true; }
    pg_pin (VDDH) { pg_type : primary_power;  voltage_name : "VDDH"; }
    pg_pin (VSS)  { pg_type : primary_ground; voltage_name : "VSS"; }
    leakage_power () { value : 16.56; when : "!A"; }
    leakage_power () { value : 29.27; when : "A"; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00648;
      level_shifter_data_pin : true;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2)       { values ("0.2001, 0.2438", "0.2312, 0.2749"); }
        rise_transition (delay_2x2) { values ("0.0520, 0.0902", "0.0520, 0.0902"); }
        cell_fall (delay_2x2)       { values ("0.5329, 0.5841", "0.5587, 0.6099"); }
        fall_transition (delay_2x2) { values ("0.0751, 0.1149", "0.0751, 0.1148"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) { values ("0.1126, 0.1077", "0.1125, 0.1076"); }
        fall_power (energy_2x2) { values ("0.1433, 0.1372", "0.1432, 0.1370"); }
      }
    }
  }
}
