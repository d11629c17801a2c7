/* idle_swing_typ_1p20V_3p30V_25C: written by idle_swing.char.liberty from ngspice runs on the netlists of signoff extract.
   Input ramps are straight; thresholds 50 % (delay) and 20 to 80 % (slew) of each pin's rail.
   Largest transient step 2 ps. Energies exclude leakage and the load's CV^2.
   Leakage is given to 1 fW. */
library (idle_swing_typ_1p20V_3p30V_25C) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 25;
  operating_conditions (typ_1p20V_3p30V_25C) {
    process : 1;
    voltage : 3.3;
    temperature : 25;
  }
  default_operating_conditions : typ_1p20V_3p30V_25C;
  voltage_map (VDD, 3.3);
  voltage_map (VINT, 1.2);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : 2.4;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.6, 1.2, 2.4");
    index_2 ("0.001, 0.005, 0.015, 0.035, 0.07, 0.13, 0.25");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.6, 1.2, 2.4");
    index_2 ("0.001, 0.005, 0.015, 0.035, 0.07, 0.13, 0.25");
  }
  cell (hv_inv_x1) {
    area : 11.2896;
    cell_leakage_power : 0.000553;
    leakage_power () {
      when : "!A";
      value : 0.000393;
    }
    leakage_power () {
      when : "A";
      value : 0.000714;
    }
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
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.006088;
      rise_capacitance : 0.006088;
      fall_capacitance : 0.006089;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.25;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.02623, 0.04423, 0.08653, 0.16864, 0.31114, 0.55488, 1.04204", \
            "0.03587, 0.05371, 0.09543, 0.17770, 0.32044, 0.56435, 1.05162", \
            "0.05097, 0.07555, 0.11961, 0.20076, 0.34310, 0.58691, 1.07416", \
            "0.08139, 0.11573, 0.17612, 0.26558, 0.40555, 0.64765, 1.13372", \
            "0.12247, 0.16845, 0.24678, 0.36089, 0.51552, 0.75423, 1.23682", \
            "0.19279, 0.25489, 0.35978, 0.50737, 0.70475, 0.97554, 1.45184", \
            "0.31740, 0.40122, 0.54307, 0.74046, 0.99599, 1.34078, 1.89436" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.01876, 0.04184, 0.09962, 0.21522, 0.41753, 0.76435, 1.45801", \
            "0.02428, 0.04314, 0.09962, 0.21521, 0.41753, 0.76435, 1.45801", \
            "0.03591, 0.05714, 0.10449, 0.21521, 0.41753, 0.76435, 1.45801", \
            "0.05768, 0.08518, 0.13874, 0.23277, 0.41932, 0.76435, 1.45801", \
            "0.08731, 0.12348, 0.18742, 0.28977, 0.45504, 0.77131, 1.45801", \
            "0.13601, 0.18606, 0.26915, 0.39111, 0.56866, 0.85007, 1.47607", \
            "0.21834, 0.28790, 0.40260, 0.55920, 0.77043, 1.07957, 1.64071" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.02271, 0.03679, 0.06979, 0.13409, 0.24589, 0.43722, 0.81969", \
            "0.02797, 0.04407, 0.07676, 0.14113, 0.25302, 0.44442, 0.82694", \
            "0.03146, 0.05469, 0.09496, 0.15887, 0.27040, 0.46161, 0.84401", \
            "0.03072, 0.06410, 0.12192, 0.20499, 0.31822, 0.50800, 0.88928", \
            "0.02009, 0.06459, 0.14112, 0.25009, 0.39397, 0.58955, 0.96792", \
            "-0.01223, 0.04721, 0.14935, 0.29378, 0.48242, 0.73464, 1.13242", \
            "-0.09143, -0.01234, 0.12426, 0.31711, 0.56744, 0.89844, 1.41481" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.01269, 0.02956, 0.07176, 0.15623, 0.30408, 0.55754, 1.06448", \
            "0.01935, 0.03233, 0.07174, 0.15623, 0.30408, 0.55754, 1.06448", \
            "0.03131, 0.04867, 0.08171, 0.15739, 0.30408, 0.55754, 1.06448", \
            "0.05573, 0.08081, 0.12366, 0.18977, 0.31486, 0.55754, 1.06448", \
            "0.08882, 0.12397, 0.18022, 0.26106, 0.37562, 0.58614, 1.06494", \
            "0.14414, 0.19453, 0.27306, 0.37798, 0.51765, 0.71566, 1.12959", \
            "0.23894, 0.31122, 0.42384, 0.56959, 0.75062, 0.99401, 1.39640" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.04745, 0.04976, 0.05209, 0.05339, 0.05401, 0.05432, 0.05450", \
            "0.04894, 0.04938, 0.05090, 0.05242, 0.05339, 0.05396, 0.05430", \
            "0.05663, 0.05484, 0.05344, 0.05323, 0.05357, 0.05395, 0.05427", \
            "0.07987, 0.07548, 0.06958, 0.06418, 0.06045, 0.05813, 0.05661", \
            "0.12078, 0.11423, 0.10396, 0.09254, 0.08208, 0.07349, 0.06638", \
            "0.20437, 0.19563, 0.18029, 0.16090, 0.14050, 0.12034, 0.10004", \
            "0.37326, 0.36229, 0.34171, 0.31256, 0.27861, 0.24130, 0.19734" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.01678, -0.01465, -0.01280, -0.01185, -0.01141, -0.01120, -0.01107", \
            "-0.01574, -0.01493, -0.01350, -0.01240, -0.01178, -0.01144, -0.01123", \
            "-0.00863, -0.01004, -0.01094, -0.01112, -0.01110, -0.01105, -0.01103", \
            "0.01439, 0.01024, 0.00458, -0.00031, -0.00378, -0.00621, -0.00808", \
            "0.05530, 0.04910, 0.03890, 0.02752, 0.01755, 0.00940, 0.00234", \
            "0.13899, 0.13079, 0.11584, 0.09610, 0.07537, 0.05567, 0.03620", \
            "0.30809, 0.29790, 0.27821, 0.24937, 0.21445, 0.17605, 0.13248" \
          );
        }
      }
    }
  }
  cell (hv_tiehi) {
    area : 11.2896;
    cell_leakage_power : 0.0;
    leakage_power () {
      value : 0.0;
    }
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
    pin (L_HI) {
      direction : output;
      function : "1";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (hv_tielo) {
    area : 11.2896;
    cell_leakage_power : 0.0;
    leakage_power () {
      value : 0.0;
    }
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
    pin (L_LO) {
      direction : output;
      function : "0";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}
