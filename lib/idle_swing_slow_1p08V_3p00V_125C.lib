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
  cell (hv_buf_x4) {
    area : 33.8688;
    cell_leakage_power : 0.330975;
    leakage_power () {
      when : "!A";
      value : 0.450765;
    }
    leakage_power () {
      when : "A";
      value : 0.211186;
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
      capacitance : 0.006000;
      rise_capacitance : 0.006000;
      fall_capacitance : 0.006000;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.25;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.17431, 0.18639, 0.21098, 0.25109, 0.31200, 0.40969, 0.60087", \
            "0.18240, 0.19448, 0.21905, 0.25915, 0.32005, 0.41773, 0.60892", \
            "0.20293, 0.21501, 0.23957, 0.27960, 0.34042, 0.43806, 0.62927", \
            "0.25848, 0.27053, 0.29487, 0.33444, 0.39469, 0.49186, 0.68280", \
            "0.32240, 0.33571, 0.36211, 0.40394, 0.46541, 0.56256, 0.75267", \
            "0.39880, 0.41375, 0.44305, 0.48867, 0.55357, 0.65192, 0.84161", \
            "0.48111, 0.49820, 0.53161, 0.58277, 0.65415, 0.75738, 0.94875" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.04072, 0.05082, 0.07359, 0.11537, 0.18891, 0.32010, 0.58967", \
            "0.04070, 0.05083, 0.07358, 0.11537, 0.18892, 0.32011, 0.58967", \
            "0.04070, 0.05083, 0.07359, 0.11540, 0.18895, 0.32012, 0.58967", \
            "0.04262, 0.05254, 0.07497, 0.11651, 0.18966, 0.32042, 0.58973", \
            "0.05169, 0.06201, 0.08485, 0.12577, 0.19624, 0.32365, 0.59053", \
            "0.06505, 0.07609, 0.09979, 0.14147, 0.20991, 0.33248, 0.59449", \
            "0.08533, 0.09747, 0.12299, 0.16638, 0.23515, 0.35302, 0.60637" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.21595, 0.22831, 0.25279, 0.29100, 0.34465, 0.42240, 0.56385", \
            "0.22428, 0.23661, 0.26106, 0.29925, 0.35289, 0.43065, 0.57211", \
            "0.24610, 0.25842, 0.28282, 0.32094, 0.37453, 0.45228, 0.59374", \
            "0.30800, 0.32025, 0.34447, 0.38230, 0.43564, 0.51326, 0.65469", \
            "0.39931, 0.41239, 0.43792, 0.47707, 0.53148, 0.60940, 0.75058", \
            "0.53374, 0.54817, 0.57625, 0.61874, 0.67682, 0.75810, 0.90109", \
            "0.73933, 0.75564, 0.78742, 0.83517, 0.89937, 0.98716, 1.13423" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.04570, 0.05530, 0.07444, 0.10597, 0.15534, 0.23878, 0.41272", \
            "0.04567, 0.05531, 0.07444, 0.10598, 0.15535, 0.23878, 0.41272", \
            "0.04570, 0.05530, 0.07446, 0.10600, 0.15538, 0.23880, 0.41272", \
            "0.04584, 0.05552, 0.07482, 0.10652, 0.15589, 0.23915, 0.41287", \
            "0.05473, 0.06469, 0.08404, 0.11507, 0.16266, 0.24343, 0.41456", \
            "0.06807, 0.07900, 0.09985, 0.13194, 0.17946, 0.25749, 0.42331", \
            "0.08888, 0.10124, 0.12465, 0.15932, 0.20815, 0.28347, 0.44039" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.15474, 0.15089, 0.14708, 0.14561, 0.14645, 0.14837, 0.15050", \
            "0.15389, 0.15003, 0.14621, 0.14470, 0.14552, 0.14744, 0.14959", \
            "0.15380, 0.14994, 0.14607, 0.14439, 0.14495, 0.14677, 0.14899", \
            "0.16564, 0.16126, 0.15620, 0.15259, 0.15104, 0.15133, 0.15285", \
            "0.19882, 0.19241, 0.18388, 0.17679, 0.17167, 0.16875, 0.16777", \
            "0.26392, 0.25526, 0.24182, 0.22978, 0.21996, 0.21224, 0.20658", \
            "0.38887, 0.37806, 0.35872, 0.33869, 0.32237, 0.30790, 0.29461" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.22964, 0.22497, 0.21778, 0.21192, 0.20914, 0.20801, 0.20746", \
            "0.22858, 0.22389, 0.21667, 0.21078, 0.20800, 0.20688, 0.20634", \
            "0.22816, 0.22344, 0.21613, 0.21009, 0.20718, 0.20604, 0.20556", \
            "0.23527, 0.23038, 0.22256, 0.21553, 0.21155, 0.20975, 0.20909", \
            "0.26669, 0.26073, 0.25060, 0.24015, 0.23260, 0.22773, 0.22465", \
            "0.32909, 0.32182, 0.30866, 0.29335, 0.28060, 0.27089, 0.26329", \
            "0.44958, 0.44097, 0.42443, 0.40300, 0.38281, 0.36574, 0.35038" \
          );
        }
      }
    }
  }
  cell (hv_inv_x1) {
    area : 11.2896;
    cell_leakage_power : 0.066614;
    leakage_power () {
      when : "!A";
      value : 0.026245;
    }
    leakage_power () {
      when : "A";
      value : 0.106982;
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
      capacitance : 0.005667;
      rise_capacitance : 0.005667;
      fall_capacitance : 0.005667;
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
            "0.03878, 0.06682, 0.13207, 0.25946, 0.48116, 0.86071, 1.61951", \
            "0.04791, 0.07495, 0.14040, 0.26831, 0.49036, 0.87011, 1.62904", \
            "0.06495, 0.09837, 0.16251, 0.29013, 0.51230, 0.89222, 1.65128", \
            "0.09477, 0.14047, 0.22303, 0.35066, 0.57143, 0.95062, 1.70929", \
            "0.13293, 0.19257, 0.29800, 0.45411, 0.67488, 1.05157, 1.80825", \
            "0.19399, 0.27352, 0.41132, 0.61124, 0.88165, 1.26098, 2.01218", \
            "0.29485, 0.40165, 0.58559, 0.84658, 1.19308, 1.66663, 2.43347" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.03137, 0.06753, 0.15825, 0.33980, 0.65753, 1.20223, 2.29164", \
            "0.03340, 0.06749, 0.15825, 0.33980, 0.65753, 1.20223, 2.29164", \
            "0.04921, 0.07705, 0.15870, 0.33980, 0.65753, 1.20223, 2.29164", \
            "0.07295, 0.11159, 0.18617, 0.34572, 0.65753, 1.20223, 2.29164", \
            "0.10668, 0.15413, 0.24486, 0.39223, 0.67198, 1.20223, 2.29164", \
            "0.16225, 0.22536, 0.33623, 0.51028, 0.76709, 1.24125, 2.29164", \
            "0.25398, 0.34125, 0.48772, 0.69908, 1.00126, 1.44278, 2.38101" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.03197, 0.05187, 0.09854, 0.18990, 0.34900, 0.62140, 1.16603", \
            "0.04020, 0.05981, 0.10667, 0.19834, 0.35762, 0.63014, 1.17483", \
            "0.05025, 0.07834, 0.12737, 0.21883, 0.37812, 0.65066, 1.19539", \
            "0.06086, 0.10238, 0.17405, 0.27467, 0.43288, 0.70474, 1.24898", \
            "0.06567, 0.12147, 0.21758, 0.35317, 0.52784, 0.79773, 1.34022", \
            "0.05987, 0.13515, 0.26454, 0.44644, 0.68176, 0.98940, 1.52766", \
            "0.02749, 0.12892, 0.30363, 0.54873, 0.86447, 1.27840, 1.91131" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.02011, 0.04457, 0.10604, 0.22913, 0.44456, 0.81389, 1.55256", \
            "0.02310, 0.04471, 0.10605, 0.22912, 0.44456, 0.81389, 1.55256", \
            "0.03793, 0.05856, 0.10937, 0.22912, 0.44456, 0.81389, 1.55256", \
            "0.06495, 0.09540, 0.14889, 0.24566, 0.44542, 0.81389, 1.55256", \
            "0.10116, 0.14288, 0.21249, 0.31428, 0.48283, 0.81905, 1.55256", \
            "0.16054, 0.21990, 0.31460, 0.44575, 0.62248, 0.90610, 1.56769", \
            "0.25934, 0.34486, 0.47931, 0.65643, 0.88332, 1.19281, 1.75408" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.03916, 0.04107, 0.04249, 0.04315, 0.04343, 0.04337, 0.04225", \
            "0.03864, 0.03984, 0.04144, 0.04252, 0.04307, 0.04316, 0.04215", \
            "0.04118, 0.04086, 0.04127, 0.04208, 0.04271, 0.04294, 0.04206", \
            "0.05096, 0.04872, 0.04626, 0.04471, 0.04405, 0.04367, 0.04252", \
            "0.06921, 0.06528, 0.05980, 0.05456, 0.05066, 0.04792, 0.04515", \
            "0.10736, 0.10159, 0.09232, 0.08178, 0.07191, 0.06345, 0.05552", \
            "0.18529, 0.17761, 0.16400, 0.14641, 0.12769, 0.10892, 0.08917" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.01068, -0.00908, -0.00785, -0.00729, -0.00704, -0.00692, -0.00685", \
            "-0.01137, -0.01012, -0.00869, -0.00780, -0.00735, -0.00711, -0.00697", \
            "-0.00927, -0.00925, -0.00865, -0.00795, -0.00749, -0.00721, -0.00704", \
            "0.00034, -0.00160, -0.00367, -0.00495, -0.00565, -0.00607, -0.00638", \
            "0.01869, 0.01516, 0.01001, 0.00514, 0.00149, -0.00117, -0.00329", \
            "0.05705, 0.05197, 0.04328, 0.03300, 0.02348, 0.01536, 0.00807", \
            "0.13529, 0.12867, 0.11634, 0.09947, 0.08089, 0.06245, 0.04350" \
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
