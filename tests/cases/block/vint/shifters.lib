/* V_int check case: one level shifter, one inverter and one buffer */
library (vint_case) {
  voltage_map (VDD, 3.3);
  voltage_map (VINT, 1.2);
  voltage_map (VSS, 0);
  cell (shift) {
    is_level_shifter : true;
    level_shifter_type : LH;
    pin (A) {
      direction : input;
      related_power_pin : VINT;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      function : "!A";
    }
  }
  cell (inv) {
    pin (A) {
      direction : input;
      related_power_pin : VDD;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      function : "!A";
    }
  }
}
