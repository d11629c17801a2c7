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
            "0.17426, 0.18637, 0.21098, 0.25111, 0.31203, 0.40973, 0.60091", \
            "0.18235, 0.19445, 0.21905, 0.25916, 0.32008, 0.41777, 0.60896", \
            "0.20288, 0.21498, 0.23957, 0.27962, 0.34044, 0.43810, 0.62930", \
            "0.25843, 0.27051, 0.29487, 0.33446, 0.39472, 0.49190, 0.68285", \
            "0.32236, 0.33571, 0.36213, 0.40398, 0.46547, 0.56261, 0.75273", \
            "0.39879, 0.41376, 0.44309, 0.48873, 0.55365, 0.65202, 0.84170", \
            "0.48113, 0.49824, 0.53169, 0.58287, 0.65427, 0.75751, 0.94888" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.04064, 0.05075, 0.07353, 0.11532, 0.18886, 0.32004, 0.58960", \
            "0.04062, 0.05076, 0.07353, 0.11532, 0.18886, 0.32004, 0.58960", \
            "0.04062, 0.05076, 0.07354, 0.11535, 0.18889, 0.32006, 0.58960", \
            "0.04254, 0.05247, 0.07491, 0.11646, 0.18960, 0.32036, 0.58966", \
            "0.05162, 0.06195, 0.08479, 0.12572, 0.19619, 0.32359, 0.59046", \
            "0.06498, 0.07603, 0.09974, 0.14143, 0.20987, 0.33243, 0.59442", \
            "0.08527, 0.09742, 0.12295, 0.16634, 0.23512, 0.35298, 0.60631" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.21591, 0.22830, 0.25281, 0.29104, 0.34470, 0.42247, 0.56393", \
            "0.22424, 0.23660, 0.26108, 0.29929, 0.35295, 0.43073, 0.57219", \
            "0.24606, 0.25840, 0.28284, 0.32098, 0.37459, 0.45235, 0.59383", \
            "0.30796, 0.32024, 0.34449, 0.38234, 0.43570, 0.51333, 0.65477", \
            "0.39929, 0.41239, 0.43795, 0.47712, 0.53155, 0.60949, 0.75068", \
            "0.53373, 0.54820, 0.57630, 0.61882, 0.67692, 0.75822, 0.90122", \
            "0.73935, 0.75569, 0.78750, 0.83528, 0.89950, 0.98731, 1.13440" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.04563, 0.05525, 0.07441, 0.10595, 0.15533, 0.23876, 0.41269", \
            "0.04561, 0.05526, 0.07441, 0.10596, 0.15533, 0.23876, 0.41269", \
            "0.04563, 0.05525, 0.07442, 0.10598, 0.15537, 0.23879, 0.41270", \
            "0.04577, 0.05547, 0.07479, 0.10650, 0.15587, 0.23914, 0.41285", \
            "0.05466, 0.06463, 0.08401, 0.11505, 0.16265, 0.24342, 0.41453", \
            "0.06800, 0.07895, 0.09983, 0.13193, 0.17946, 0.25749, 0.42330", \
            "0.08882, 0.10120, 0.12463, 0.15932, 0.20815, 0.28348, 0.44039" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.15448, 0.15060, 0.14676, 0.14528, 0.14612, 0.14805, 0.15017", \
            "0.15362, 0.14974, 0.14589, 0.14437, 0.14519, 0.14712, 0.14927", \
            "0.15354, 0.14965, 0.14575, 0.14406, 0.14462, 0.14644, 0.14867", \
            "0.16538, 0.16097, 0.15588, 0.15226, 0.15071, 0.15100, 0.15253", \
            "0.19858, 0.19214, 0.18357, 0.17646, 0.17134, 0.16842, 0.16744", \
            "0.26371, 0.25503, 0.24153, 0.22947, 0.21963, 0.21191, 0.20625", \
            "0.38872, 0.37787, 0.35848, 0.33840, 0.32205, 0.30757, 0.29428" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.22990, 0.22521, 0.21799, 0.21211, 0.20932, 0.20819, 0.20763", \
            "0.22884, 0.22413, 0.21688, 0.21097, 0.20818, 0.20705, 0.20651", \
            "0.22842, 0.22368, 0.21635, 0.21028, 0.20736, 0.20622, 0.20574", \
            "0.23552, 0.23061, 0.22277, 0.21572, 0.21172, 0.20992, 0.20926", \
            "0.26696, 0.26097, 0.25082, 0.24034, 0.23278, 0.22790, 0.22482", \
            "0.32938, 0.32210, 0.30890, 0.29356, 0.28079, 0.27106, 0.26346", \
            "0.44991, 0.44128, 0.42470, 0.40323, 0.38301, 0.36592, 0.35055" \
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
