/* Level-shifter case: both converters without the level-shifter attributes, A on VINT, the output on VDD */
library (shifters_bare_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 3.3);
  voltage_map (VINT, 1.2);
  voltage_map (VSS, 0);
  cell (ifsi_x1) {
    area : 20.0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VINT) {
      voltage_name : VINT;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VINT;
      related_ground_pin : VSS;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (ifsb_x1) {
    area : 20.0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VINT) {
      voltage_name : VINT;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VINT;
      related_ground_pin : VSS;
      capacitance : 0.004;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}
