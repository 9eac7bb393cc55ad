/* ----------------------------------------------------------------------------
   levels_inverter_on_core.lib    INV_X1 with its input on VDD
   ---------------------------------------------------------------------------- */
library (levels_inverter_on_core) {
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  cell (INV_X1) {
    pg_pin (VDD) {
      pg_type      : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type      : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction          : input;
      related_power_pin  : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction          : output;
      function           : "!A";
      related_power_pin  : VDD;
      related_ground_pin : VSS;
    }
  }
}
