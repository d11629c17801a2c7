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
  cell (ifsb_x1) {
    area : 112.896;
    cell_leakage_power : 0.328377;
    is_level_shifter : true;
    level_shifter_type : LH;
    leakage_power () {
      when : "!A";
      value : 0.385141;
    }
    leakage_power () {
      when : "A";
      value : 0.271614;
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
      related_power_pin : VINT;
      related_ground_pin : VSS;
      capacitance : 0.018164;
      rise_capacitance : 0.018163;
      fall_capacitance : 0.018164;
      level_shifter_data_pin : true;
      input_voltage_range (0.9, 1.2);
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      output_voltage_range (3, 3.6);
      max_capacitance : 0.25;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "1.14347, 1.16913, 1.21685, 1.29157, 1.40645, 1.59701, 1.97670", \
            "1.15936, 1.18502, 1.23274, 1.30746, 1.42234, 1.61290, 1.99259", \
            "1.19713, 1.22279, 1.27050, 1.34522, 1.46010, 1.65066, 2.03035", \
            "1.29916, 1.32482, 1.37254, 1.44725, 1.56213, 1.75269, 2.13238", \
            "1.47851, 1.50417, 1.55189, 1.62660, 1.74148, 1.93204, 2.31173", \
            "1.84376, 1.86942, 1.91714, 1.99185, 2.10673, 2.29729, 2.67698", \
            "2.54229, 2.56794, 2.61566, 2.69037, 2.80525, 2.99581, 3.37550" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.06048, 0.08081, 0.12398, 0.20390, 0.35039, 0.61540, 1.15742", \
            "0.06049, 0.08081, 0.12399, 0.20390, 0.35039, 0.61540, 1.15742", \
            "0.06048, 0.08081, 0.12399, 0.20389, 0.35039, 0.61540, 1.15741", \
            "0.06047, 0.08081, 0.12398, 0.20389, 0.35039, 0.61540, 1.15741", \
            "0.06048, 0.08080, 0.12397, 0.20389, 0.35039, 0.61540, 1.15741", \
            "0.06047, 0.08079, 0.12397, 0.20388, 0.35038, 0.61540, 1.15741", \
            "0.06047, 0.08078, 0.12395, 0.20388, 0.35038, 0.61540, 1.15741" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.30722, 1.33113, 1.37524, 1.44275, 1.54102, 1.69591, 1.99847", \
            "1.31668, 1.34058, 1.38467, 1.45215, 1.55042, 1.70532, 2.00789", \
            "1.34508, 1.36896, 1.41302, 1.48049, 1.57875, 1.73365, 2.03624", \
            "1.42901, 1.45286, 1.49689, 1.56434, 1.66259, 1.81749, 2.12010", \
            "1.57855, 1.60239, 1.64640, 1.71384, 1.81208, 1.96699, 2.26961", \
            "1.88688, 1.91071, 1.95470, 2.02213, 2.12037, 2.27528, 2.57791", \
            "2.48676, 2.51059, 2.55458, 2.62200, 2.72023, 2.87514, 3.17778" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.05488, 0.07357, 0.10957, 0.17141, 0.27844, 0.47146, 0.87391", \
            "0.05480, 0.07349, 0.10949, 0.17134, 0.27839, 0.47145, 0.87392", \
            "0.05470, 0.07339, 0.10939, 0.17125, 0.27834, 0.47143, 0.87394", \
            "0.05461, 0.07329, 0.10929, 0.17117, 0.27829, 0.47142, 0.87396", \
            "0.05456, 0.07323, 0.10923, 0.17112, 0.27826, 0.47142, 0.87397", \
            "0.05452, 0.07319, 0.10919, 0.17109, 0.27824, 0.47141, 0.87397", \
            "0.05453, 0.07319, 0.10919, 0.17109, 0.27824, 0.47142, 0.87398" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.24446, 0.23901, 0.23351, 0.22964, 0.22748, 0.22659, 0.22641", \
            "0.24420, 0.23875, 0.23326, 0.22939, 0.22723, 0.22634, 0.22615", \
            "0.24397, 0.23852, 0.23303, 0.22916, 0.22700, 0.22611, 0.22592", \
            "0.24510, 0.23965, 0.23415, 0.23028, 0.22812, 0.22724, 0.22705", \
            "0.25026, 0.24481, 0.23931, 0.23544, 0.23329, 0.23240, 0.23222", \
            "0.26493, 0.25948, 0.25398, 0.25011, 0.24796, 0.24708, 0.24689", \
            "0.29491, 0.28945, 0.28396, 0.28009, 0.27793, 0.27705, 0.27687" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.27438, 0.27008, 0.26484, 0.26131, 0.25956, 0.25882, 0.25853", \
            "0.27222, 0.26793, 0.26271, 0.25920, 0.25746, 0.25674, 0.25645", \
            "0.26977, 0.26549, 0.26029, 0.25680, 0.25508, 0.25437, 0.25409", \
            "0.26724, 0.26296, 0.25778, 0.25431, 0.25261, 0.25191, 0.25164", \
            "0.26568, 0.26141, 0.25623, 0.25278, 0.25109, 0.25040, 0.25013", \
            "0.26448, 0.26021, 0.25504, 0.25160, 0.24992, 0.24923, 0.24897", \
            "0.26648, 0.26220, 0.25702, 0.25357, 0.25188, 0.25118, 0.25092" \
          );
        }
      }
    }
  }
  cell (ifsi_x1) {
    area : 107.251;
    cell_leakage_power : 0.338177;
    is_level_shifter : true;
    level_shifter_type : LH;
    leakage_power () {
      when : "!A";
      value : 0.279553;
    }
    leakage_power () {
      when : "A";
      value : 0.396801;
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
      related_power_pin : VINT;
      related_ground_pin : VSS;
      capacitance : 0.018386;
      rise_capacitance : 0.018386;
      fall_capacitance : 0.018386;
      level_shifter_data_pin : true;
      input_voltage_range (0.9, 1.2);
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      output_voltage_range (3, 3.6);
      max_capacitance : 0.25;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "1.88808, 1.91373, 1.96147, 2.03610, 2.15079, 2.34124, 2.72085", \
            "1.90245, 1.92809, 1.97584, 2.05046, 2.16516, 2.35560, 2.73522", \
            "1.93650, 1.96214, 2.00988, 2.08450, 2.19920, 2.38964, 2.76926", \
            "2.02620, 2.05183, 2.09955, 2.17417, 2.28887, 2.47931, 2.85893", \
            "2.17902, 2.20465, 2.25236, 2.32698, 2.44167, 2.63211, 3.01173", \
            "2.48957, 2.51519, 2.56290, 2.63751, 2.75220, 2.94264, 3.32226", \
            "3.09603, 3.12165, 3.16936, 3.24396, 3.35866, 3.54910, 3.92872" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.06155, 0.08177, 0.12477, 0.20440, 0.35073, 0.61578, 1.15783", \
            "0.06153, 0.08177, 0.12477, 0.20440, 0.35073, 0.61578, 1.15783", \
            "0.06153, 0.08178, 0.12477, 0.20440, 0.35073, 0.61578, 1.15783", \
            "0.06153, 0.08178, 0.12477, 0.20440, 0.35073, 0.61578, 1.15783", \
            "0.06154, 0.08176, 0.12477, 0.20440, 0.35073, 0.61578, 1.15783", \
            "0.06154, 0.08177, 0.12477, 0.20440, 0.35073, 0.61578, 1.15783", \
            "0.06153, 0.08178, 0.12477, 0.20440, 0.35073, 0.61578, 1.15783" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.65175, 0.67578, 0.72010, 0.78776, 0.88599, 1.04096, 1.34384", \
            "0.66793, 0.69196, 0.73629, 0.80394, 0.90218, 1.05715, 1.36003", \
            "0.70606, 0.73009, 0.77441, 0.84207, 0.94031, 1.09528, 1.39816", \
            "0.80774, 0.83178, 0.87611, 0.94378, 1.04202, 1.19699, 1.49987", \
            "0.98644, 1.01049, 1.05484, 1.12251, 1.22076, 1.37573, 1.67861", \
            "1.36362, 1.38768, 1.43205, 1.49975, 1.59799, 1.75295, 2.05582", \
            "2.13825, 2.16243, 2.20688, 2.27456, 2.37271, 2.52755, 2.83034" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.05704, 0.07572, 0.11151, 0.17285, 0.27949, 0.47258, 0.87504", \
            "0.05704, 0.07572, 0.11152, 0.17286, 0.27950, 0.47258, 0.87504", \
            "0.05705, 0.07573, 0.11153, 0.17287, 0.27950, 0.47259, 0.87504", \
            "0.05708, 0.07575, 0.11156, 0.17289, 0.27952, 0.47259, 0.87504", \
            "0.05713, 0.07582, 0.11162, 0.17294, 0.27955, 0.47260, 0.87504", \
            "0.05725, 0.07593, 0.11174, 0.17303, 0.27960, 0.47262, 0.87504", \
            "0.05825, 0.07697, 0.11272, 0.17381, 0.28006, 0.47278, 0.87505" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.28857, 0.28339, 0.27813, 0.27423, 0.27186, 0.27072, 0.27027", \
            "0.28855, 0.28336, 0.27809, 0.27419, 0.27181, 0.27067, 0.27022", \
            "0.28854, 0.28333, 0.27803, 0.27412, 0.27174, 0.27060, 0.27015", \
            "0.28853, 0.28329, 0.27794, 0.27400, 0.27162, 0.27048, 0.27003", \
            "0.28854, 0.28325, 0.27784, 0.27387, 0.27148, 0.27034, 0.26989", \
            "0.28854, 0.28319, 0.27770, 0.27368, 0.27129, 0.27015, 0.26969", \
            "0.29012, 0.28471, 0.27916, 0.27510, 0.27270, 0.27156, 0.27111" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.27330, 0.26887, 0.26334, 0.25944, 0.25728, 0.25610, 0.25535", \
            "0.27312, 0.26869, 0.26316, 0.25926, 0.25710, 0.25592, 0.25516", \
            "0.27296, 0.26853, 0.26300, 0.25909, 0.25693, 0.25575, 0.25499", \
            "0.27386, 0.26943, 0.26389, 0.25998, 0.25781, 0.25663, 0.25587", \
            "0.27852, 0.27407, 0.26852, 0.26460, 0.26242, 0.26124, 0.26048", \
            "0.29484, 0.29038, 0.28480, 0.28084, 0.27862, 0.27742, 0.27667", \
            "0.33848, 0.33390, 0.32803, 0.32364, 0.32104, 0.31962, 0.31881" \
          );
        }
      }
    }
  }
  cell (isi_acc_x1) {
    area : 124.186;
    cell_leakage_power : 0.198401;
    is_level_shifter : true;
    level_shifter_type : LH;
    leakage_power () {
      when : "!A";
      value : 0.077628;
    }
    leakage_power () {
      when : "A";
      value : 0.319174;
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
      related_power_pin : VINT;
      related_ground_pin : VSS;
      capacitance : 0.014231;
      rise_capacitance : 0.014230;
      fall_capacitance : 0.014233;
      level_shifter_data_pin : true;
      input_voltage_range (0.9, 1.2);
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      output_voltage_range (3, 3.6);
      max_capacitance : 0.25;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "2.06512, 2.12099, 2.21772, 2.35831, 2.57791, 2.95564, 3.71393", \
            "2.07694, 2.13267, 2.22930, 2.36986, 2.58944, 2.96716, 3.72544", \
            "2.10697, 2.16246, 2.25888, 2.39937, 2.61892, 2.99660, 3.75486", \
            "2.18916, 2.24425, 2.34035, 2.48072, 2.70018, 3.07778, 3.83597", \
            "2.33340, 2.38827, 2.48416, 2.62441, 2.84373, 3.22123, 3.97932", \
            "2.63490, 2.68970, 2.78550, 2.92562, 3.14474, 3.52203, 4.27996", \
            "3.25568, 3.31056, 3.40639, 3.54641, 3.76520, 4.14216, 4.89980" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.11570, 0.15650, 0.23534, 0.38009, 0.67022, 1.20731, 2.29480", \
            "0.11572, 0.15651, 0.23534, 0.38009, 0.67022, 1.20731, 2.29480", \
            "0.11574, 0.15653, 0.23537, 0.38011, 0.67022, 1.20731, 2.29480", \
            "0.11580, 0.15660, 0.23543, 0.38014, 0.67023, 1.20731, 2.29480", \
            "0.11590, 0.15671, 0.23553, 0.38021, 0.67025, 1.20731, 2.29480", \
            "0.11611, 0.15694, 0.23576, 0.38035, 0.67029, 1.20732, 2.29480", \
            "0.11660, 0.15748, 0.23631, 0.38071, 0.67041, 1.20734, 2.29480" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "2.14194, 2.18749, 2.26848, 2.39049, 2.56734, 2.84612, 3.39147", \
            "2.15861, 2.20415, 2.28512, 2.40713, 2.58398, 2.86276, 3.40811", \
            "2.19641, 2.24196, 2.32291, 2.44490, 2.62175, 2.90053, 3.44587", \
            "2.29140, 2.33697, 2.41790, 2.53985, 2.71667, 2.99543, 3.54076", \
            "2.44577, 2.49131, 2.57220, 2.69408, 2.87084, 3.14957, 3.69487", \
            "2.76721, 2.81273, 2.89357, 3.01540, 3.19212, 3.47080, 4.01609", \
            "3.44450, 3.49000, 3.57081, 3.69261, 3.86930, 4.14796, 4.69323" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.09310, 0.12780, 0.19231, 0.30311, 0.49529, 0.84272, 1.56787", \
            "0.09310, 0.12779, 0.19231, 0.30311, 0.49529, 0.84272, 1.56787", \
            "0.09310, 0.12780, 0.19231, 0.30311, 0.49529, 0.84272, 1.56787", \
            "0.09312, 0.12781, 0.19232, 0.30312, 0.49530, 0.84273, 1.56787", \
            "0.09314, 0.12785, 0.19235, 0.30314, 0.49531, 0.84274, 1.56787", \
            "0.09319, 0.12788, 0.19238, 0.30317, 0.49533, 0.84274, 1.56787", \
            "0.09323, 0.12792, 0.19242, 0.30320, 0.49535, 0.84275, 1.56787" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.22971, 0.22553, 0.22186, 0.21815, 0.21444, 0.21145, 0.20827", \
            "0.22993, 0.22567, 0.22187, 0.21808, 0.21435, 0.21137, 0.20821", \
            "0.23042, 0.22601, 0.22196, 0.21800, 0.21422, 0.21126, 0.20812", \
            "0.23156, 0.22680, 0.22222, 0.21789, 0.21403, 0.21109, 0.20801", \
            "0.23313, 0.22791, 0.22266, 0.21788, 0.21389, 0.21097, 0.20797", \
            "0.23544, 0.22963, 0.22349, 0.21811, 0.21393, 0.21102, 0.20816", \
            "0.23851, 0.23210, 0.22510, 0.21910, 0.21466, 0.21170, 0.20901" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.27484, 0.27002, 0.26394, 0.25919, 0.25619, 0.25444, 0.25330", \
            "0.27481, 0.26998, 0.26389, 0.25915, 0.25615, 0.25439, 0.25325", \
            "0.27462, 0.26979, 0.26368, 0.25893, 0.25593, 0.25418, 0.25304", \
            "0.27377, 0.26892, 0.26280, 0.25804, 0.25503, 0.25327, 0.25212", \
            "0.27164, 0.26677, 0.26062, 0.25584, 0.25281, 0.25103, 0.24987", \
            "0.26966, 0.26477, 0.25860, 0.25379, 0.25074, 0.24894, 0.24777", \
            "0.27471, 0.26981, 0.26362, 0.25879, 0.25572, 0.25391, 0.25273" \
          );
        }
      }
    }
  }
  cell (isi_basic_x1) {
    area : 101.606;
    cell_leakage_power : 0.175772;
    is_level_shifter : true;
    level_shifter_type : LH;
    leakage_power () {
      when : "!A";
      value : 0.082112;
    }
    leakage_power () {
      when : "A";
      value : 0.269432;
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
      related_power_pin : VINT;
      related_ground_pin : VSS;
      capacitance : 0.014088;
      rise_capacitance : 0.014087;
      fall_capacitance : 0.014088;
      level_shifter_data_pin : true;
      input_voltage_range (0.9, 1.2);
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      output_voltage_range (3, 3.6);
      max_capacitance : 0.25;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "1.79342, 1.85296, 1.95469, 2.10075, 2.31791, 2.69153, 3.44589", \
            "1.80259, 1.86213, 1.96385, 2.10991, 2.32707, 2.70069, 3.45505", \
            "1.82816, 1.88769, 1.98941, 2.13546, 2.35262, 2.72624, 3.48060", \
            "1.90458, 1.96408, 2.06579, 2.21183, 2.42899, 2.80261, 3.55698", \
            "2.04655, 2.10605, 2.20774, 2.35378, 2.57094, 2.94456, 3.69893", \
            "2.34880, 2.40829, 2.50997, 2.65601, 2.87318, 3.24679, 4.00116", \
            "2.97043, 3.02990, 3.13157, 3.27760, 3.49478, 3.86841, 4.62279" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.12762, 0.17070, 0.25152, 0.39212, 0.67269, 1.20465, 2.29273", \
            "0.12762, 0.17070, 0.25152, 0.39212, 0.67269, 1.20465, 2.29273", \
            "0.12761, 0.17070, 0.25152, 0.39212, 0.67269, 1.20465, 2.29272", \
            "0.12762, 0.17070, 0.25152, 0.39212, 0.67269, 1.20465, 2.29273", \
            "0.12762, 0.17070, 0.25152, 0.39212, 0.67269, 1.20465, 2.29273", \
            "0.12762, 0.17070, 0.25152, 0.39212, 0.67269, 1.20465, 2.29273", \
            "0.12754, 0.17062, 0.25144, 0.39206, 0.67267, 1.20465, 2.29272" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.51625, 1.56632, 1.65463, 1.78617, 1.97288, 2.25880, 2.80826", \
            "1.53316, 1.58321, 1.67150, 1.80304, 1.98976, 2.27568, 2.82515", \
            "1.57067, 1.62071, 1.70897, 1.84049, 2.02720, 2.31312, 2.86258", \
            "1.66331, 1.71335, 1.80156, 1.93302, 2.11969, 2.40559, 2.95504", \
            "1.81591, 1.86592, 1.95407, 2.08547, 2.27210, 2.55797, 3.10741", \
            "2.14128, 2.19127, 2.27938, 2.41073, 2.59733, 2.88317, 3.43261", \
            "2.86953, 2.91951, 3.00758, 3.13888, 3.32544, 3.61128, 4.16073" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.09937, 0.13802, 0.20745, 0.32305, 0.51639, 0.86015, 1.58129", \
            "0.09937, 0.13802, 0.20745, 0.32305, 0.51639, 0.86015, 1.58129", \
            "0.09938, 0.13802, 0.20744, 0.32305, 0.51639, 0.86015, 1.58129", \
            "0.09937, 0.13803, 0.20745, 0.32305, 0.51639, 0.86015, 1.58129", \
            "0.09938, 0.13802, 0.20746, 0.32306, 0.51640, 0.86015, 1.58129", \
            "0.09938, 0.13804, 0.20746, 0.32307, 0.51641, 0.86016, 1.58129", \
            "0.09941, 0.13807, 0.20749, 0.32310, 0.51643, 0.86017, 1.58129" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.22141, 0.21392, 0.20526, 0.19774, 0.19191, 0.18753, 0.18314", \
            "0.22125, 0.21376, 0.20510, 0.19759, 0.19176, 0.18738, 0.18301", \
            "0.22100, 0.21351, 0.20485, 0.19733, 0.19151, 0.18715, 0.18282", \
            "0.22059, 0.21310, 0.20444, 0.19692, 0.19110, 0.18679, 0.18254", \
            "0.22023, 0.21274, 0.20408, 0.19657, 0.19076, 0.18649, 0.18235", \
            "0.21991, 0.21242, 0.20377, 0.19625, 0.19045, 0.18626, 0.18231", \
            "0.21933, 0.21185, 0.20320, 0.19570, 0.18992, 0.18582, 0.18219" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.23386, 0.22878, 0.22218, 0.21702, 0.21373, 0.21162, 0.21005", \
            "0.23387, 0.22878, 0.22218, 0.21702, 0.21373, 0.21162, 0.21005", \
            "0.23362, 0.22854, 0.22193, 0.21676, 0.21347, 0.21137, 0.20980", \
            "0.23234, 0.22725, 0.22063, 0.21545, 0.21215, 0.21004, 0.20847", \
            "0.22974, 0.22464, 0.21801, 0.21282, 0.20951, 0.20738, 0.20580", \
            "0.22875, 0.22364, 0.21701, 0.21180, 0.20847, 0.20634, 0.20476", \
            "0.24327, 0.23817, 0.23151, 0.22629, 0.22293, 0.22080, 0.21923" \
          );
        }
      }
    }
  }
}
