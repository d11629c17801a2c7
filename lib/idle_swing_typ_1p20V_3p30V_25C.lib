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
            "0.12659, 0.13444, 0.15022, 0.17596, 0.21497, 0.27756, 0.40023", \
            "0.13352, 0.14136, 0.15713, 0.18286, 0.22185, 0.28442, 0.40709", \
            "0.15179, 0.15964, 0.17539, 0.20103, 0.23989, 0.30236, 0.42499", \
            "0.19400, 0.20231, 0.21864, 0.24471, 0.28346, 0.34532, 0.46730", \
            "0.23252, 0.24176, 0.25967, 0.28755, 0.32775, 0.38984, 0.51131", \
            "0.26969, 0.28021, 0.30051, 0.33134, 0.37471, 0.43860, 0.55975", \
            "0.28699, 0.29913, 0.32264, 0.35794, 0.40630, 0.47520, 0.59926" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.02779, 0.03409, 0.04853, 0.07505, 0.12140, 0.20448, 0.37589", \
            "0.02781, 0.03410, 0.04854, 0.07506, 0.12141, 0.20448, 0.37588", \
            "0.02781, 0.03411, 0.04855, 0.07511, 0.12147, 0.20451, 0.37589", \
            "0.03217, 0.03848, 0.05271, 0.07872, 0.12381, 0.20549, 0.37607", \
            "0.03963, 0.04628, 0.06078, 0.08688, 0.13062, 0.20972, 0.37775", \
            "0.05117, 0.05844, 0.07383, 0.10045, 0.14366, 0.21936, 0.38259", \
            "0.06875, 0.07677, 0.09387, 0.12183, 0.16609, 0.24001, 0.39830" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.14158, 0.14979, 0.16608, 0.19173, 0.22825, 0.28160, 0.37975", \
            "0.15045, 0.15863, 0.17488, 0.20049, 0.23699, 0.29033, 0.38849", \
            "0.17416, 0.18235, 0.19857, 0.22411, 0.26053, 0.31384, 0.41200", \
            "0.23802, 0.24638, 0.26273, 0.28806, 0.32420, 0.37723, 0.47509", \
            "0.32054, 0.32969, 0.34753, 0.37487, 0.41303, 0.46762, 0.56586", \
            "0.45131, 0.46152, 0.48141, 0.51155, 0.55278, 0.61051, 0.71014", \
            "0.66047, 0.67208, 0.69488, 0.72935, 0.77588, 0.83990, 0.94587" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.03039, 0.03684, 0.04958, 0.07075, 0.10410, 0.16091, 0.28034", \
            "0.03042, 0.03683, 0.04959, 0.07076, 0.10413, 0.16091, 0.28035", \
            "0.03038, 0.03685, 0.04959, 0.07082, 0.10419, 0.16096, 0.28036", \
            "0.03377, 0.04017, 0.05267, 0.07332, 0.10602, 0.16213, 0.28082", \
            "0.04175, 0.04882, 0.06232, 0.08350, 0.11571, 0.16959, 0.28442", \
            "0.05401, 0.06193, 0.07683, 0.09916, 0.13163, 0.18330, 0.29303", \
            "0.07327, 0.08237, 0.09962, 0.12474, 0.15931, 0.21132, 0.31587" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.20349, 0.19681, 0.18915, 0.18465, 0.18354, 0.18474, 0.18694", \
            "0.20274, 0.19605, 0.18837, 0.18382, 0.18259, 0.18373, 0.18595", \
            "0.20601, 0.19930, 0.19151, 0.18652, 0.18454, 0.18507, 0.18716", \
            "0.24491, 0.23645, 0.22505, 0.21578, 0.20901, 0.20510, 0.20379", \
            "0.31649, 0.30560, 0.28847, 0.27354, 0.26130, 0.25161, 0.24458", \
            "0.45475, 0.44153, 0.41753, 0.39316, 0.37345, 0.35571, 0.33937", \
            "0.71565, 0.70041, 0.66991, 0.63153, 0.59996, 0.57138, 0.54146" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.29680, 0.29018, 0.27956, 0.27022, 0.26506, 0.26226, 0.26039", \
            "0.29552, 0.28887, 0.27818, 0.26873, 0.26350, 0.26070, 0.25887", \
            "0.29757, 0.29086, 0.28000, 0.27017, 0.26455, 0.26160, 0.25988", \
            "0.32988, 0.32235, 0.30950, 0.29632, 0.28689, 0.28071, 0.27668", \
            "0.40046, 0.39132, 0.37475, 0.35560, 0.33988, 0.32785, 0.31842", \
            "0.53471, 0.52397, 0.50336, 0.47678, 0.45211, 0.43124, 0.41247", \
            "0.79185, 0.77953, 0.75467, 0.71937, 0.68196, 0.64788, 0.61418" \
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
