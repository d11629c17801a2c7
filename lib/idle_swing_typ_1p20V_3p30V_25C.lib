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
  cell (hv_buf_x4) {
    area : 33.8688;
    cell_leakage_power : 0.002753;
    leakage_power () {
      when : "!A";
      value : 0.003246;
    }
    leakage_power () {
      when : "A";
      value : 0.002261;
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
      capacitance : 0.006248;
      rise_capacitance : 0.006248;
      fall_capacitance : 0.006248;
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
            "0.12662, 0.13446, 0.15022, 0.17595, 0.21495, 0.27754, 0.40020", \
            "0.13355, 0.14138, 0.15713, 0.18285, 0.22182, 0.28440, 0.40706", \
            "0.15182, 0.15965, 0.17538, 0.20102, 0.23987, 0.30233, 0.42496", \
            "0.19403, 0.20232, 0.21863, 0.24468, 0.28343, 0.34529, 0.46726", \
            "0.23254, 0.24176, 0.25965, 0.28751, 0.32770, 0.38979, 0.51126", \
            "0.26969, 0.28019, 0.30047, 0.33128, 0.37464, 0.43852, 0.55967", \
            "0.28697, 0.29908, 0.32257, 0.35785, 0.40619, 0.47508, 0.59915" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.02784, 0.03413, 0.04857, 0.07509, 0.12144, 0.20452, 0.37593", \
            "0.02786, 0.03414, 0.04857, 0.07509, 0.12144, 0.20452, 0.37593", \
            "0.02785, 0.03415, 0.04859, 0.07514, 0.12151, 0.20455, 0.37594", \
            "0.03222, 0.03852, 0.05274, 0.07875, 0.12384, 0.20553, 0.37612", \
            "0.03967, 0.04632, 0.06082, 0.08691, 0.13065, 0.20975, 0.37780", \
            "0.05120, 0.05848, 0.07386, 0.10048, 0.14368, 0.21939, 0.38263", \
            "0.06878, 0.07679, 0.09389, 0.12185, 0.16610, 0.24003, 0.39833" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.14161, 0.14981, 0.16607, 0.19171, 0.22821, 0.28155, 0.37970", \
            "0.15048, 0.15865, 0.17487, 0.20047, 0.23695, 0.29029, 0.38844", \
            "0.17419, 0.18236, 0.19856, 0.22409, 0.26049, 0.31380, 0.41195", \
            "0.23804, 0.24639, 0.26272, 0.28804, 0.32416, 0.37719, 0.47504", \
            "0.32056, 0.32969, 0.34751, 0.37483, 0.41299, 0.46756, 0.56580", \
            "0.45131, 0.46150, 0.48137, 0.51149, 0.55271, 0.61043, 0.71006", \
            "0.66045, 0.67204, 0.69481, 0.72927, 0.77578, 0.83980, 0.94575" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.03044, 0.03687, 0.04960, 0.07076, 0.10411, 0.16092, 0.28036", \
            "0.03046, 0.03687, 0.04961, 0.07077, 0.10414, 0.16092, 0.28037", \
            "0.03043, 0.03688, 0.04961, 0.07083, 0.10420, 0.16097, 0.28038", \
            "0.03383, 0.04021, 0.05269, 0.07334, 0.10603, 0.16214, 0.28084", \
            "0.04180, 0.04885, 0.06234, 0.08351, 0.11572, 0.16960, 0.28444", \
            "0.05406, 0.06197, 0.07684, 0.09917, 0.13164, 0.18330, 0.29304", \
            "0.07332, 0.08240, 0.09963, 0.12474, 0.15930, 0.21131, 0.31587" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.20378, 0.19713, 0.18952, 0.18504, 0.18394, 0.18513, 0.18734", \
            "0.20303, 0.19638, 0.18874, 0.18421, 0.18299, 0.18412, 0.18635", \
            "0.20631, 0.19963, 0.19188, 0.18691, 0.18494, 0.18547, 0.18755", \
            "0.24518, 0.23676, 0.22542, 0.21617, 0.20941, 0.20550, 0.20419", \
            "0.31673, 0.30588, 0.28881, 0.27392, 0.26169, 0.25201, 0.24499", \
            "0.45495, 0.44176, 0.41782, 0.39352, 0.37383, 0.35611, 0.33977", \
            "0.71578, 0.70057, 0.67012, 0.63183, 0.60031, 0.57176, 0.54185" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.29647, 0.28987, 0.27929, 0.26998, 0.26484, 0.26204, 0.26018", \
            "0.29519, 0.28856, 0.27791, 0.26849, 0.26328, 0.26048, 0.25865", \
            "0.29724, 0.29056, 0.27973, 0.26994, 0.26433, 0.26138, 0.25967", \
            "0.32956, 0.32205, 0.30924, 0.29609, 0.28667, 0.28051, 0.27647", \
            "0.40010, 0.39098, 0.37446, 0.35535, 0.33965, 0.32764, 0.31821", \
            "0.53431, 0.52360, 0.50303, 0.47650, 0.45187, 0.43102, 0.41226", \
            "0.79140, 0.77910, 0.75428, 0.71904, 0.68169, 0.64764, 0.61396" \
          );
        }
      }
    }
  }
  cell (hv_inv_x1) {
    area : 11.2896;
    cell_leakage_power : 0.000554;
    leakage_power () {
      when : "!A";
      value : 0.000394;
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
      capacitance : 0.005915;
      rise_capacitance : 0.005915;
      fall_capacitance : 0.005915;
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
            "0.02667, 0.04466, 0.08693, 0.16903, 0.31153, 0.55527, 1.04242", \
            "0.03645, 0.05414, 0.09585, 0.17811, 0.32084, 0.56474, 1.05201", \
            "0.05180, 0.07614, 0.12003, 0.20119, 0.34351, 0.58731, 1.07456", \
            "0.08264, 0.11659, 0.17672, 0.26600, 0.40597, 0.64806, 1.13412", \
            "0.12420, 0.16963, 0.24758, 0.36147, 0.51595, 0.75465, 1.23724", \
            "0.19517, 0.25651, 0.36086, 0.50814, 0.70533, 0.97598, 1.45226", \
            "0.32065, 0.40344, 0.54456, 0.74151, 0.99677, 1.34138, 1.89481" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.01954, 0.04263, 0.10038, 0.21598, 0.41829, 0.76512, 1.45877", \
            "0.02487, 0.04384, 0.10039, 0.21598, 0.41829, 0.76512, 1.45877", \
            "0.03674, 0.05767, 0.10517, 0.21598, 0.41829, 0.76512, 1.45877", \
            "0.05880, 0.08600, 0.13935, 0.23343, 0.42006, 0.76511, 1.45877", \
            "0.08884, 0.12450, 0.18818, 0.29035, 0.45570, 0.77204, 1.45877", \
            "0.13813, 0.18747, 0.27010, 0.39185, 0.56926, 0.85071, 1.47679", \
            "0.22126, 0.28989, 0.40389, 0.56011, 0.77117, 1.08018, 1.64135" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.02307, 0.03714, 0.07012, 0.13443, 0.24622, 0.43755, 0.82002", \
            "0.02852, 0.04442, 0.07710, 0.14147, 0.25336, 0.44475, 0.82727", \
            "0.03231, 0.05529, 0.09535, 0.15922, 0.27075, 0.46195, 0.84435", \
            "0.03201, 0.06500, 0.12252, 0.20541, 0.31857, 0.50835, 0.88962", \
            "0.02184, 0.06580, 0.14195, 0.25068, 0.39440, 0.58990, 0.96827", \
            "-0.00987, 0.04886, 0.15047, 0.29459, 0.48301, 0.73509, 1.13277", \
            "-0.08828, -0.01012, 0.12578, 0.31820, 0.56826, 0.89906, 1.41527" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.01324, 0.03014, 0.07232, 0.15679, 0.30463, 0.55810, 1.06503", \
            "0.01990, 0.03280, 0.07229, 0.15678, 0.30463, 0.55810, 1.06503", \
            "0.03198, 0.04915, 0.08214, 0.15792, 0.30463, 0.55810, 1.06503", \
            "0.05674, 0.08146, 0.12412, 0.19018, 0.31535, 0.55809, 1.06503", \
            "0.09025, 0.12487, 0.18081, 0.26151, 0.37602, 0.58662, 1.06549", \
            "0.14619, 0.19582, 0.27387, 0.37854, 0.51810, 0.71605, 1.13006", \
            "0.24187, 0.31308, 0.42498, 0.57036, 0.75119, 0.99448, 1.39678" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.04759, 0.04982, 0.05209, 0.05336, 0.05397, 0.05428, 0.05446", \
            "0.04901, 0.04945, 0.05093, 0.05242, 0.05337, 0.05392, 0.05427", \
            "0.05662, 0.05487, 0.05348, 0.05325, 0.05357, 0.05394, 0.05424", \
            "0.07978, 0.07545, 0.06958, 0.06420, 0.06046, 0.05813, 0.05659", \
            "0.12062, 0.11414, 0.10394, 0.09254, 0.08210, 0.07351, 0.06639", \
            "0.20413, 0.19548, 0.18021, 0.16088, 0.14050, 0.12035, 0.10005", \
            "0.37295, 0.36207, 0.34157, 0.31249, 0.27858, 0.24130, 0.19735" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.01535, -0.01329, -0.01149, -0.01057, -0.01013, -0.00992, -0.00980", \
            "-0.01435, -0.01356, -0.01218, -0.01110, -0.01049, -0.01016, -0.00995", \
            "-0.00733, -0.00871, -0.00961, -0.00981, -0.00980, -0.00977, -0.00974", \
            "0.01558, 0.01149, 0.00588, 0.00100, -0.00247, -0.00491, -0.00679", \
            "0.05642, 0.05028, 0.04015, 0.02881, 0.01885, 0.01071, 0.00364", \
            "0.14004, 0.13190, 0.11703, 0.09735, 0.07666, 0.05698, 0.03750", \
            "0.30906, 0.29895, 0.27934, 0.25056, 0.21569, 0.17733, 0.13378" \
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
    cell_leakage_power : 0.003422;
    is_level_shifter : true;
    level_shifter_type : LH;
    leakage_power () {
      when : "!A";
      value : 0.003870;
    }
    leakage_power () {
      when : "A";
      value : 0.002974;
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
      capacitance : 0.018974;
      rise_capacitance : 0.018973;
      fall_capacitance : 0.018975;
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
            "0.65252, 0.66878, 0.69874, 0.74596, 0.81909, 0.94109, 1.18466", \
            "0.66772, 0.68399, 0.71395, 0.76116, 0.83429, 0.95630, 1.19987", \
            "0.70451, 0.72077, 0.75073, 0.79795, 0.87108, 0.99308, 1.23665", \
            "0.80377, 0.82003, 0.84999, 0.89721, 0.97034, 1.09235, 1.33592", \
            "0.96349, 0.97975, 1.00971, 1.05693, 1.13006, 1.25206, 1.49563", \
            "1.24869, 1.26496, 1.29492, 1.34214, 1.41526, 1.53726, 1.78084", \
            "1.76082, 1.77709, 1.80706, 1.85429, 1.92741, 2.04941, 2.29298" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.03926, 0.05188, 0.07905, 0.12982, 0.22312, 0.39205, 0.73733", \
            "0.03926, 0.05187, 0.07905, 0.12982, 0.22312, 0.39205, 0.73733", \
            "0.03926, 0.05187, 0.07905, 0.12982, 0.22312, 0.39205, 0.73733", \
            "0.03926, 0.05188, 0.07904, 0.12982, 0.22312, 0.39205, 0.73733", \
            "0.03927, 0.05189, 0.07905, 0.12981, 0.22312, 0.39205, 0.73733", \
            "0.03927, 0.05189, 0.07906, 0.12982, 0.22312, 0.39205, 0.73733", \
            "0.03931, 0.05192, 0.07908, 0.12985, 0.22314, 0.39206, 0.73733" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.68022, 0.69577, 0.72486, 0.77034, 0.83758, 0.94520, 1.15722", \
            "0.69099, 0.70653, 0.73562, 0.78109, 0.84834, 0.95595, 1.16799", \
            "0.72246, 0.73799, 0.76709, 0.81255, 0.87980, 0.98742, 1.19946", \
            "0.81231, 0.82784, 0.85694, 0.90239, 0.96964, 1.07726, 1.28932", \
            "0.96863, 0.98416, 1.01325, 1.05871, 1.12595, 1.23358, 1.44563", \
            "1.27753, 1.29306, 1.32214, 1.36759, 1.43483, 1.54246, 1.75452", \
            "1.78790, 1.80344, 1.83249, 1.87790, 1.94510, 2.05269, 2.26474" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.03423, 0.04659, 0.07080, 0.11295, 0.18662, 0.32012, 0.59759", \
            "0.03420, 0.04656, 0.07076, 0.11292, 0.18660, 0.32012, 0.59760", \
            "0.03413, 0.04654, 0.07073, 0.11289, 0.18659, 0.32012, 0.59761", \
            "0.03412, 0.04652, 0.07071, 0.11287, 0.18658, 0.32013, 0.59762", \
            "0.03410, 0.04651, 0.07070, 0.11286, 0.18658, 0.32013, 0.59763", \
            "0.03415, 0.04649, 0.07070, 0.11286, 0.18658, 0.32013, 0.59763", \
            "0.03438, 0.04674, 0.07092, 0.11305, 0.18670, 0.32019, 0.59765" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.29689, 0.28921, 0.28121, 0.27542, 0.27189, 0.27020, 0.26960", \
            "0.29665, 0.28897, 0.28097, 0.27519, 0.27165, 0.26996, 0.26936", \
            "0.29747, 0.28980, 0.28180, 0.27601, 0.27248, 0.27079, 0.27019", \
            "0.30456, 0.29688, 0.28889, 0.28310, 0.27957, 0.27788, 0.27728", \
            "0.32003, 0.31235, 0.30435, 0.29857, 0.29503, 0.29334, 0.29275", \
            "0.34836, 0.34068, 0.33268, 0.32689, 0.32335, 0.32165, 0.32105", \
            "0.39737, 0.38968, 0.38166, 0.37586, 0.37230, 0.37059, 0.36998" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.32222, 0.31669, 0.31009, 0.30590, 0.30383, 0.30289, 0.30240", \
            "0.31873, 0.31320, 0.30663, 0.30245, 0.30040, 0.29947, 0.29898", \
            "0.31573, 0.31021, 0.30365, 0.29949, 0.29745, 0.29653, 0.29605", \
            "0.31329, 0.30778, 0.30123, 0.29708, 0.29506, 0.29414, 0.29366", \
            "0.31190, 0.30639, 0.29985, 0.29571, 0.29369, 0.29277, 0.29230", \
            "0.31340, 0.30789, 0.30134, 0.29719, 0.29515, 0.29423, 0.29376", \
            "0.32372, 0.31813, 0.31139, 0.30697, 0.30472, 0.30368, 0.30317" \
          );
        }
      }
    }
  }
  cell (ifsi_x1) {
    area : 107.251;
    cell_leakage_power : 0.003544;
    is_level_shifter : true;
    level_shifter_type : LH;
    leakage_power () {
      when : "!A";
      value : 0.003598;
    }
    leakage_power () {
      when : "A";
      value : 0.003491;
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
      capacitance : 0.019196;
      rise_capacitance : 0.019195;
      fall_capacitance : 0.019196;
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
            "1.05739, 1.07363, 1.10357, 1.15069, 1.22367, 1.34557, 1.58908", \
            "1.07163, 1.08786, 1.11780, 1.16493, 1.23790, 1.35980, 1.60331", \
            "1.10605, 1.12228, 1.15223, 1.19935, 1.27233, 1.39423, 1.63773", \
            "1.19808, 1.21431, 1.24426, 1.29138, 1.36435, 1.48626, 1.72976", \
            "1.35541, 1.37164, 1.40159, 1.44871, 1.52169, 1.64359, 1.88709", \
            "1.66678, 1.68302, 1.71296, 1.76008, 1.83306, 1.95496, 2.19846", \
            "2.18708, 2.20331, 2.23325, 2.28038, 2.35335, 2.47525, 2.71876" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.03996, 0.05250, 0.07956, 0.13013, 0.22332, 0.39229, 0.73760", \
            "0.03995, 0.05251, 0.07956, 0.13013, 0.22333, 0.39229, 0.73760", \
            "0.03994, 0.05251, 0.07956, 0.13013, 0.22333, 0.39229, 0.73760", \
            "0.03994, 0.05251, 0.07956, 0.13013, 0.22333, 0.39229, 0.73760", \
            "0.03997, 0.05252, 0.07955, 0.13012, 0.22333, 0.39229, 0.73760", \
            "0.03996, 0.05251, 0.07956, 0.13013, 0.22333, 0.39229, 0.73760", \
            "0.03998, 0.05252, 0.07956, 0.13012, 0.22333, 0.39229, 0.73760" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.31531, 0.33069, 0.35960, 0.40483, 0.47186, 0.57947, 0.79163", \
            "0.33070, 0.34608, 0.37498, 0.42021, 0.48725, 0.59485, 0.80701", \
            "0.36751, 0.38290, 0.41180, 0.45703, 0.52406, 0.63167, 0.84383", \
            "0.46748, 0.48287, 0.51178, 0.55701, 0.62404, 0.73164, 0.94380", \
            "0.64149, 0.65688, 0.68578, 0.73098, 0.79798, 0.90557, 1.11772", \
            "0.97611, 0.99161, 1.02052, 1.06564, 1.13250, 1.23994, 1.45197", \
            "1.57507, 1.59120, 1.62089, 1.66658, 1.73351, 1.84067, 2.05237" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.03438, 0.04664, 0.07065, 0.11267, 0.18653, 0.32043, 0.59806", \
            "0.03440, 0.04663, 0.07066, 0.11267, 0.18653, 0.32043, 0.59806", \
            "0.03442, 0.04663, 0.07067, 0.11268, 0.18653, 0.32042, 0.59806", \
            "0.03443, 0.04665, 0.07068, 0.11269, 0.18654, 0.32043, 0.59806", \
            "0.03451, 0.04673, 0.07076, 0.11276, 0.18658, 0.32044, 0.59806", \
            "0.03596, 0.04821, 0.07208, 0.11377, 0.18714, 0.32064, 0.59809", \
            "0.04006, 0.05253, 0.07625, 0.11710, 0.18912, 0.32140, 0.59822" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.35491, 0.34727, 0.33916, 0.33312, 0.32925, 0.32721, 0.32624", \
            "0.35480, 0.34715, 0.33904, 0.33300, 0.32913, 0.32709, 0.32613", \
            "0.35463, 0.34698, 0.33887, 0.33283, 0.32896, 0.32692, 0.32596", \
            "0.35438, 0.34673, 0.33862, 0.33258, 0.32871, 0.32667, 0.32571", \
            "0.35412, 0.34648, 0.33837, 0.33233, 0.32846, 0.32641, 0.32545", \
            "0.35523, 0.34758, 0.33948, 0.33344, 0.32957, 0.32752, 0.32656", \
            "0.36222, 0.35457, 0.34646, 0.34042, 0.33654, 0.33450, 0.33353" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.30976, 0.30430, 0.29780, 0.29360, 0.29136, 0.29007, 0.28916", \
            "0.30958, 0.30411, 0.29761, 0.29341, 0.29117, 0.28988, 0.28897", \
            "0.31016, 0.30469, 0.29819, 0.29399, 0.29174, 0.29045, 0.28955", \
            "0.31654, 0.31107, 0.30455, 0.30034, 0.29808, 0.29680, 0.29590", \
            "0.33601, 0.33052, 0.32393, 0.31958, 0.31723, 0.31594, 0.31506", \
            "0.38246, 0.37660, 0.36919, 0.36378, 0.36056, 0.35876, 0.35765", \
            "0.46650, 0.45994, 0.45103, 0.44374, 0.43882, 0.43578, 0.43384" \
          );
        }
      }
    }
  }
  cell (isi_acc_x1) {
    area : 124.186;
    cell_leakage_power : 0.001719;
    is_level_shifter : true;
    level_shifter_type : LH;
    leakage_power () {
      when : "!A";
      value : 0.000866;
    }
    leakage_power () {
      when : "A";
      value : 0.002572;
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
      capacitance : 0.014869;
      rise_capacitance : 0.014868;
      fall_capacitance : 0.014870;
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
            "1.09553, 1.12490, 1.17724, 1.25996, 1.40105, 1.64404, 2.13093", \
            "1.10666, 1.13604, 1.18837, 1.27109, 1.41217, 1.65515, 2.14203", \
            "1.13589, 1.16527, 1.21759, 1.30030, 1.44136, 1.68433, 2.17120", \
            "1.21967, 1.24904, 1.30135, 1.38404, 1.52508, 1.76803, 2.25488", \
            "1.37045, 1.39983, 1.45214, 1.53481, 1.67583, 1.91876, 2.40561", \
            "1.68373, 1.71312, 1.76544, 1.84810, 1.98909, 2.23200, 2.71885", \
            "2.31920, 2.34859, 2.40092, 2.48357, 2.62452, 2.86739, 3.35424" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.05640, 0.07950, 0.12704, 0.22706, 0.42230, 0.76751, 1.46039", \
            "0.05640, 0.07951, 0.12704, 0.22706, 0.42230, 0.76751, 1.46039", \
            "0.05639, 0.07952, 0.12705, 0.22706, 0.42230, 0.76751, 1.46039", \
            "0.05640, 0.07953, 0.12706, 0.22707, 0.42230, 0.76751, 1.46039", \
            "0.05645, 0.07955, 0.12709, 0.22709, 0.42230, 0.76751, 1.46039", \
            "0.05650, 0.07964, 0.12717, 0.22713, 0.42232, 0.76752, 1.46039", \
            "0.05657, 0.07972, 0.12728, 0.22721, 0.42235, 0.76753, 1.46039" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.81948, 0.84867, 0.90150, 0.98273, 1.10287, 1.29615, 1.67822", \
            "0.83504, 0.86424, 0.91705, 0.99828, 1.11842, 1.31170, 1.69377", \
            "0.87070, 0.89990, 0.95271, 1.03392, 1.15406, 1.34733, 1.72940", \
            "0.96101, 0.99019, 1.04297, 1.12414, 1.24424, 1.43750, 1.81956", \
            "1.11544, 1.14462, 1.19737, 1.27852, 1.39861, 1.59185, 1.97391", \
            "1.43553, 1.46470, 1.51744, 1.59857, 1.71864, 1.91188, 2.29394", \
            "2.08302, 2.11219, 2.16487, 2.24590, 2.36590, 2.55910, 2.94117" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.05617, 0.07869, 0.12135, 0.19650, 0.32947, 0.57098, 1.07192", \
            "0.05617, 0.07870, 0.12134, 0.19650, 0.32947, 0.57098, 1.07192", \
            "0.05617, 0.07870, 0.12135, 0.19650, 0.32948, 0.57098, 1.07192", \
            "0.05619, 0.07871, 0.12137, 0.19652, 0.32949, 0.57099, 1.07193", \
            "0.05620, 0.07873, 0.12138, 0.19654, 0.32950, 0.57099, 1.07193", \
            "0.05621, 0.07875, 0.12140, 0.19656, 0.32951, 0.57100, 1.07193", \
            "0.05658, 0.07914, 0.12181, 0.19690, 0.32971, 0.57107, 1.07194" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.26060, 0.25444, 0.24826, 0.24345, 0.24061, 0.23926, 0.23879", \
            "0.26036, 0.25419, 0.24801, 0.24320, 0.24035, 0.23900, 0.23853", \
            "0.25999, 0.25382, 0.24763, 0.24282, 0.23996, 0.23860, 0.23812", \
            "0.25948, 0.25330, 0.24710, 0.24227, 0.23939, 0.23801, 0.23752", \
            "0.25924, 0.25305, 0.24682, 0.24195, 0.23903, 0.23762, 0.23709", \
            "0.25957, 0.25334, 0.24706, 0.24211, 0.23911, 0.23761, 0.23700", \
            "0.26091, 0.25464, 0.24830, 0.24327, 0.24016, 0.23854, 0.23777" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.27259, 0.26662, 0.25969, 0.25502, 0.25232, 0.25066, 0.24940", \
            "0.27241, 0.26643, 0.25950, 0.25484, 0.25213, 0.25047, 0.24920", \
            "0.27176, 0.26579, 0.25885, 0.25418, 0.25147, 0.24980, 0.24853", \
            "0.26933, 0.26335, 0.25638, 0.25168, 0.24893, 0.24724, 0.24597", \
            "0.26863, 0.26264, 0.25566, 0.25093, 0.24816, 0.24645, 0.24518", \
            "0.27849, 0.27250, 0.26550, 0.26074, 0.25795, 0.25624, 0.25498", \
            "0.31624, 0.31017, 0.30295, 0.29788, 0.29485, 0.29305, 0.29179" \
          );
        }
      }
    }
  }
  cell (isi_basic_x1) {
    area : 101.606;
    cell_leakage_power : 0.001727;
    is_level_shifter : true;
    level_shifter_type : LH;
    leakage_power () {
      when : "!A";
      value : 0.000868;
    }
    leakage_power () {
      when : "A";
      value : 0.002586;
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
      capacitance : 0.014729;
      rise_capacitance : 0.014728;
      fall_capacitance : 0.014729;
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
            "0.91377, 0.94562, 1.00122, 1.08571, 1.22539, 1.46710, 1.95296", \
            "0.92237, 0.95422, 1.00982, 1.09430, 1.23399, 1.47570, 1.96155", \
            "0.94872, 0.98057, 1.03617, 1.12066, 1.26034, 1.50205, 1.98791", \
            "1.03163, 1.06348, 1.11908, 1.20356, 1.34325, 1.58495, 2.07081", \
            "1.18385, 1.21571, 1.27131, 1.35579, 1.49548, 1.73718, 2.22304", \
            "1.49890, 1.53075, 1.58634, 1.67083, 1.81052, 2.05222, 2.53808", \
            "2.12028, 2.15213, 2.20765, 2.29197, 2.43145, 2.67301, 3.15877" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.06122, 0.08545, 0.13393, 0.23012, 0.42122, 0.76595, 1.45927", \
            "0.06122, 0.08544, 0.13393, 0.23013, 0.42122, 0.76594, 1.45927", \
            "0.06122, 0.08544, 0.13393, 0.23013, 0.42122, 0.76594, 1.45927", \
            "0.06122, 0.08544, 0.13394, 0.23013, 0.42122, 0.76595, 1.45927", \
            "0.06123, 0.08544, 0.13394, 0.23013, 0.42122, 0.76595, 1.45927", \
            "0.06121, 0.08544, 0.13392, 0.23012, 0.42122, 0.76594, 1.45927", \
            "0.06146, 0.08562, 0.13406, 0.23020, 0.42123, 0.76595, 1.45927" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.61892, 0.65083, 0.70781, 0.79429, 0.91933, 1.11489, 1.49649", \
            "0.63442, 0.66633, 0.72329, 0.80977, 0.93480, 1.13036, 1.51197", \
            "0.66959, 0.70150, 0.75844, 0.84490, 0.96992, 1.16548, 1.54708", \
            "0.75955, 0.79144, 0.84834, 0.93477, 1.05977, 1.25532, 1.63692", \
            "0.91581, 0.94768, 1.00458, 1.09099, 1.21598, 1.41152, 1.79313", \
            "1.23970, 1.27157, 1.32844, 1.41480, 1.53978, 1.73534, 2.11696", \
            "1.87783, 1.90978, 1.96666, 2.05296, 2.17791, 2.37345, 2.75506" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.06208, 0.08689, 0.13200, 0.20918, 0.34121, 0.57858, 1.07550", \
            "0.06208, 0.08689, 0.13200, 0.20918, 0.34121, 0.57858, 1.07550", \
            "0.06207, 0.08689, 0.13200, 0.20918, 0.34122, 0.57858, 1.07550", \
            "0.06207, 0.08689, 0.13201, 0.20919, 0.34122, 0.57859, 1.07550", \
            "0.06207, 0.08690, 0.13202, 0.20919, 0.34123, 0.57859, 1.07550", \
            "0.06212, 0.08695, 0.13208, 0.20926, 0.34128, 0.57861, 1.07551", \
            "0.06296, 0.08780, 0.13291, 0.20996, 0.34173, 0.57880, 1.07555" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.23187, 0.22474, 0.21737, 0.21139, 0.20743, 0.20513, 0.20375", \
            "0.23149, 0.22435, 0.21698, 0.21100, 0.20705, 0.20474, 0.20336", \
            "0.23093, 0.22380, 0.21643, 0.21045, 0.20649, 0.20419, 0.20281", \
            "0.23026, 0.22313, 0.21576, 0.20978, 0.20582, 0.20352, 0.20214", \
            "0.22984, 0.22271, 0.21534, 0.20936, 0.20540, 0.20310, 0.20172", \
            "0.22940, 0.22227, 0.21490, 0.20892, 0.20497, 0.20266, 0.20129", \
            "0.23450, 0.22734, 0.21987, 0.21367, 0.20945, 0.20693, 0.20542" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.24429, 0.23776, 0.22951, 0.22350, 0.21970, 0.21712, 0.21508", \
            "0.24410, 0.23755, 0.22931, 0.22329, 0.21949, 0.21691, 0.21487", \
            "0.24320, 0.23665, 0.22840, 0.22237, 0.21856, 0.21597, 0.21393", \
            "0.24039, 0.23384, 0.22556, 0.21951, 0.21568, 0.21308, 0.21104", \
            "0.24188, 0.23532, 0.22703, 0.22096, 0.21712, 0.21451, 0.21249", \
            "0.25896, 0.25239, 0.24405, 0.23789, 0.23400, 0.23141, 0.22940", \
            "0.30549, 0.29880, 0.29017, 0.28358, 0.27935, 0.27660, 0.27456" \
          );
        }
      }
    }
  }
}
