/* idle_swing_slow_1p08V_3p00V_125C: written by idle_swing.char.liberty from ngspice runs on the netlists of signoff extract.
   Input ramps are straight; thresholds 50 % (delay) and 20 to 80 % (slew) of each pin's rail.
   Largest transient step 2 ps. Energies exclude leakage and the load's CV^2.
   Leakage is given to 1 fW. */
library (idle_swing_slow_1p08V_3p00V_125C) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3;
  nom_temperature : 125;
  operating_conditions (slow_1p08V_3p00V_125C) {
    process : 1;
    voltage : 3;
    temperature : 125;
  }
  default_operating_conditions : slow_1p08V_3p00V_125C;
  voltage_map (VDD, 3);
  voltage_map (VINT, 1.08);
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
    cell_leakage_power : 0.066569;
    leakage_power () {
      when : "!A";
      value : 0.026213;
    }
    leakage_power () {
      when : "A";
      value : 0.106925;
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
      capacitance : 0.005840;
      rise_capacitance : 0.005840;
      fall_capacitance : 0.005841;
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
            "0.03795, 0.06608, 0.13136, 0.25876, 0.48046, 0.86002, 1.61882", \
            "0.04713, 0.07417, 0.13966, 0.26760, 0.48966, 0.86941, 1.62834", \
            "0.06369, 0.09750, 0.16175, 0.28939, 0.51159, 0.89151, 1.65058", \
            "0.09294, 0.13918, 0.22215, 0.34991, 0.57069, 0.94990, 1.70858", \
            "0.13044, 0.19085, 0.29681, 0.45327, 0.67414, 1.05084, 1.80752", \
            "0.19060, 0.27119, 0.40974, 0.61009, 0.88079, 1.26023, 2.01145", \
            "0.29024, 0.39847, 0.58344, 0.84505, 1.19192, 1.66574, 2.43272" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.02999, 0.06617, 0.15691, 0.33847, 0.65620, 1.20090, 2.29031", \
            "0.03226, 0.06615, 0.15691, 0.33847, 0.65620, 1.20090, 2.29031", \
            "0.04788, 0.07596, 0.15741, 0.33847, 0.65620, 1.20090, 2.29031", \
            "0.07128, 0.11031, 0.18509, 0.34447, 0.65620, 1.20090, 2.29031", \
            "0.10452, 0.15259, 0.24368, 0.39114, 0.67074, 1.20090, 2.29031", \
            "0.15928, 0.22335, 0.33479, 0.50914, 0.76601, 1.24003, 2.29031", \
            "0.24984, 0.33848, 0.48586, 0.69769, 1.00011, 1.44171, 2.37981" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.03134, 0.05129, 0.09799, 0.18935, 0.34844, 0.62085, 1.16547", \
            "0.03945, 0.05921, 0.10609, 0.19777, 0.35706, 0.62958, 1.17428", \
            "0.04906, 0.07754, 0.12679, 0.21826, 0.37755, 0.65010, 1.19483", \
            "0.05904, 0.10112, 0.17322, 0.27409, 0.43231, 0.70417, 1.24841", \
            "0.06318, 0.11974, 0.21642, 0.35237, 0.52726, 0.79715, 1.33965", \
            "0.05647, 0.13279, 0.26295, 0.44532, 0.68095, 0.98881, 1.52709", \
            "0.02290, 0.12571, 0.30145, 0.54719, 0.86333, 1.27755, 1.91071" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.01919, 0.04365, 0.10514, 0.22822, 0.44366, 0.81299, 1.55166", \
            "0.02236, 0.04385, 0.10514, 0.22822, 0.44366, 0.81299, 1.55166", \
            "0.03702, 0.05794, 0.10855, 0.22822, 0.44366, 0.81299, 1.55166", \
            "0.06362, 0.09450, 0.14824, 0.24490, 0.44454, 0.81299, 1.55166", \
            "0.09928, 0.14167, 0.21166, 0.31366, 0.48208, 0.81819, 1.55166", \
            "0.15784, 0.21820, 0.31351, 0.44495, 0.62185, 0.90537, 1.56684", \
            "0.25545, 0.34241, 0.47779, 0.65539, 0.88252, 1.19217, 1.75336" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.03898, 0.04098, 0.04245, 0.04313, 0.04341, 0.04335, 0.04224", \
            "0.03850, 0.03973, 0.04138, 0.04248, 0.04304, 0.04314, 0.04214", \
            "0.04110, 0.04077, 0.04119, 0.04202, 0.04267, 0.04291, 0.04204", \
            "0.05095, 0.04868, 0.04619, 0.04464, 0.04400, 0.04363, 0.04250", \
            "0.06927, 0.06528, 0.05976, 0.05449, 0.05059, 0.04787, 0.04511", \
            "0.10749, 0.10165, 0.09231, 0.08174, 0.07185, 0.06339, 0.05547", \
            "0.18550, 0.17774, 0.16405, 0.14640, 0.12765, 0.10887, 0.08911" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.01198, -0.01030, -0.00902, -0.00844, -0.00819, -0.00807, -0.00800", \
            "-0.01266, -0.01136, -0.00987, -0.00896, -0.00850, -0.00826, -0.00812", \
            "-0.01049, -0.01048, -0.00986, -0.00913, -0.00865, -0.00837, -0.00819", \
            "-0.00078, -0.00277, -0.00486, -0.00614, -0.00683, -0.00724, -0.00754", \
            "0.01763, 0.01405, 0.00885, 0.00396, 0.00031, -0.00234, -0.00446", \
            "0.05606, 0.05092, 0.04217, 0.03185, 0.02230, 0.01419, 0.00690", \
            "0.13436, 0.12768, 0.11529, 0.09836, 0.07975, 0.06128, 0.04232" \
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
