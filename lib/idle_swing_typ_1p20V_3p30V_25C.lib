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
}
