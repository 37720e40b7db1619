/* written by opal-drift characterize --corner tt_1p20V_25C */
library (sg13g2_ebufn_2_tt_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_25C;
  lu_table_template (delay_template_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
    index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0226743, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
  }
  lu_table_template (delay_template_7x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
  }
  cell (sg13g2_ebufn_2) {
    area : 18.144;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00329992;
      rise_capacitance : 0.00329887;
      fall_capacitance : 0.00330097;
      max_transition : 2.5074;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00619126;
      rise_capacitance : 0.00608485;
      fall_capacitance : 0.00629767;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.00478433;
      rise_capacitance : 0.00441597;
      fall_capacitance : 0.00515269;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.607404;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0226743, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0554869, 0.0753967, 0.0932533, 0.110437, 0.127306, 0.193751, 0.283519, 0.431621, 0.679399, 1.09222, 1.78011", \
            "0.0725595, 0.0919553, 0.10967, 0.126857, 0.143788, 0.210447, 0.300393, 0.44861, 0.696452, 1.1093, 1.79732", \
            "0.088753, 0.107732, 0.125304, 0.142456, 0.159387, 0.22614, 0.316215, 0.464539, 0.712434, 1.12539, 1.81334", \
            "0.113912, 0.133263, 0.150673, 0.167655, 0.184491, 0.251145, 0.341218, 0.489639, 0.737647, 1.15066, 1.83872", \
            "0.149871, 0.170985, 0.188272, 0.205074, 0.221785, 0.288283, 0.378124, 0.526425, 0.774415, 1.18751, 1.87549", \
            "0.198873, 0.223773, 0.24208, 0.258797, 0.275203, 0.340906, 0.430639, 0.578657, 0.826378, 1.23914, 1.92726", \
            "0.235083, 0.262766, 0.282708, 0.299951, 0.316352, 0.381411, 0.470712, 0.618714, 0.866142, 1.27872, 1.96644", \
            "0.264934, 0.29469, 0.316244, 0.334368, 0.351076, 0.415762, 0.504615, 0.652158, 0.899606, 1.31206, 1.99958", \
            "0.290814, 0.322182, 0.345215, 0.364335, 0.381556, 0.446313, 0.53488, 0.682356, 0.929724, 1.34198, 2.02924", \
            "0.313943, 0.346614, 0.370955, 0.391081, 0.408953, 0.474114, 0.562449, 0.709789, 0.956955, 1.36885, 2.05607", \
            "0.354475, 0.389209, 0.415748, 0.437732, 0.457012, 0.523869, 0.611879, 0.758831, 1.00558, 1.41728, 2.10453" \
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0226743, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.019484, 0.0417911, 0.0646243, 0.0875696, 0.11049, 0.202292, 0.327267, 0.534001, 0.880154, 1.45703, 2.41828", \
            "0.019549, 0.0418184, 0.0646426, 0.0875682, 0.110498, 0.20228, 0.327328, 0.534058, 0.880189, 1.45703, 2.41861", \
            "0.0203906, 0.0419775, 0.0646847, 0.0875634, 0.110491, 0.202283, 0.327292, 0.534032, 0.880038, 1.45709, 2.41834", \
            "0.0240101, 0.0437255, 0.065494, 0.0879888, 0.110756, 0.202227, 0.32721, 0.533986, 0.880025, 1.45702, 2.41848", \
            "0.0306201, 0.0481716, 0.0682052, 0.0897902, 0.112126, 0.202892, 0.327452, 0.533809, 0.880086, 1.45708, 2.41807", \
            "0.0410201, 0.0581081, 0.0753529, 0.0947472, 0.115598, 0.204422, 0.32856, 0.53453, 0.880045, 1.4567, 2.41849", \
            "0.049499, 0.067238, 0.083329, 0.100974, 0.120318, 0.206228, 0.329622, 0.535336, 0.880618, 1.45677, 2.41811", \
            "0.057014, 0.075355, 0.091306, 0.107808, 0.125873, 0.208755, 0.330742, 0.53626, 0.881181, 1.4573, 2.41795", \
            "0.063926, 0.082762, 0.098919, 0.114804, 0.131957, 0.21174, 0.332325, 0.537115, 0.881801, 1.45748, 2.41796", \
            "0.070388, 0.089575, 0.106096, 0.121826, 0.138207, 0.215381, 0.33413, 0.538244, 0.88253, 1.45803, 2.41834", \
            "0.082362, 0.101935, 0.119434, 0.135308, 0.151045, 0.223429, 0.338766, 0.540858, 0.884497, 1.45894, 2.41873" \
          );
        }
        cell_fall (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0657337, 0.117432, 0.16465, 0.228382, 0.333429, 0.508974, 0.801423, 1.28872", \
            "0.0976805, 0.149243, 0.196608, 0.260432, 0.365515, 0.541133, 0.833614, 1.32091", \
            "0.122776, 0.174889, 0.222215, 0.286014, 0.391107, 0.566778, 0.859281, 1.34658", \
            "0.157618, 0.211286, 0.258786, 0.322583, 0.427469, 0.602972, 0.895439, 1.38277", \
            "0.202721, 0.260278, 0.307421, 0.371042, 0.476108, 0.651419, 0.943405, 1.43056", \
            "0.258118, 0.324053, 0.371667, 0.434672, 0.539126, 0.714409, 1.00657, 1.49305", \
            "0.322794, 0.402611, 0.45445, 0.518118, 0.622335, 0.797308, 1.08912, 1.57592" \
          );
        }
        fall_transition (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.022326, 0.0826006, 0.144363, 0.228764, 0.368517, 0.6024, 0.992044, 1.64168", \
            "0.0228591, 0.082661, 0.14437, 0.228811, 0.368481, 0.602332, 0.992073, 1.6419", \
            "0.0262757, 0.0833608, 0.144466, 0.228738, 0.368482, 0.602363, 0.9922, 1.64193", \
            "0.0327542, 0.0861526, 0.146087, 0.229594, 0.368581, 0.602227, 0.992156, 1.64186", \
            "0.0437414, 0.0917394, 0.149089, 0.231622, 0.370198, 0.60306, 0.991928, 1.64173", \
            "0.0606, 0.104671, 0.156461, 0.235623, 0.372604, 0.605331, 0.99364, 1.64203", \
            "0.086373, 0.131335, 0.176194, 0.248517, 0.380445, 0.609952, 0.996974, 1.64414" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_fall (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0544534, 0.104054, 0.150883, 0.214384, 0.319241, 0.494719, 0.787109, 1.27436", \
            "0.0834595, 0.13335, 0.180183, 0.243688, 0.348565, 0.524042, 0.816411, 1.30371", \
            "0.101547, 0.152624, 0.199567, 0.263069, 0.367919, 0.543424, 0.835798, 1.32305", \
            "0.125962, 0.178888, 0.226212, 0.290039, 0.394946, 0.570307, 0.862698, 1.35001", \
            "0.156772, 0.213828, 0.261531, 0.325441, 0.430701, 0.606465, 0.898784, 1.38603", \
            "0.1928, 0.258325, 0.307547, 0.371914, 0.477315, 0.653237, 0.946165, 1.43351", \
            "0.22992, 0.311003, 0.364644, 0.431064, 0.53795, 0.714925, 1.00843, 1.49679" \
          );
        }
        fall_transition (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0214999, 0.082662, 0.144402, 0.228822, 0.36852, 0.602364, 0.992098, 1.64184", \
            "0.0219915, 0.0827089, 0.144357, 0.228814, 0.368429, 0.602356, 0.992206, 1.64164", \
            "0.0231056, 0.0833047, 0.144614, 0.228751, 0.368469, 0.602297, 0.992248, 1.64192", \
            "0.0254844, 0.0842169, 0.145262, 0.229269, 0.36864, 0.602159, 0.992072, 1.64184", \
            "0.0301349, 0.0864112, 0.146091, 0.229713, 0.369127, 0.60266, 0.991906, 1.64134", \
            "0.038326, 0.09219, 0.149324, 0.231181, 0.369734, 0.603229, 0.99253, 1.64151", \
            "0.052098, 0.105227, 0.158809, 0.237584, 0.373584, 0.605505, 0.994029, 1.64272" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template_11x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0226743, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.162169, 0.232556, 0.296469, 0.358386, 0.419565, 0.662338, 0.992609, 1.53931, 2.45606, 3.98548, 6.53722", \
            "0.170701, 0.240428, 0.305568, 0.368911, 0.431375, 0.67755, 1.01029, 1.55921, 2.47769, 4.00843, 6.56075", \
            "0.177145, 0.24592, 0.310978, 0.374489, 0.437187, 0.684356, 1.01803, 1.56786, 2.48723, 4.01898, 6.57192", \
            "0.188734, 0.255942, 0.320415, 0.383694, 0.446339, 0.693944, 1.02816, 1.57867, 2.49895, 4.03128, 6.58481", \
            "0.206877, 0.272079, 0.33593, 0.398589, 0.460819, 0.70773, 1.04203, 1.59269, 2.51353, 4.04653, 6.60095", \
            "0.235123, 0.297739, 0.359511, 0.421082, 0.48247, 0.727828, 1.06095, 1.6111, 2.53164, 4.06487, 6.61951", \
            "0.25683, 0.317583, 0.378109, 0.438719, 0.499354, 0.7425, 1.07459, 1.62374, 2.54333, 4.07633, 6.63035", \
            "0.274797, 0.334635, 0.394531, 0.454673, 0.515161, 0.756555, 1.08765, 1.6356, 2.5542, 4.08656, 6.64033", \
            "0.289603, 0.349647, 0.408928, 0.468651, 0.528489, 0.768886, 1.09779, 1.64456, 2.56214, 4.09323, 6.64665", \
            "0.301308, 0.362978, 0.421534, 0.480542, 0.539918, 0.778499, 1.10603, 1.65213, 2.56864, 4.09885, 6.6522", \
            "0.319934, 0.385352, 0.44309, 0.500944, 0.559233, 0.795208, 1.12106, 1.66521, 2.58019, 4.10887, 6.66027" \
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0226743, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.019484, 0.0417911, 0.0646243, 0.0875634, 0.11049, 0.202227, 0.32721, 0.533809, 0.880025, 1.4567, 2.41795", \
            "0.019484, 0.0417911, 0.0646243, 0.0875634, 0.11049, 0.202227, 0.32721, 0.533809, 0.880025, 1.4567, 2.41795", \
            "0.019484, 0.0417911, 0.0646243, 0.0875634, 0.11049, 0.202227, 0.32721, 0.533809, 0.880025, 1.4567, 2.41795", \
            "0.019484, 0.0417911, 0.0646243, 0.0875634, 0.11049, 0.202227, 0.32721, 0.533809, 0.880025, 1.4567, 2.41795", \
            "0.019484, 0.0417911, 0.0646243, 0.0875634, 0.11049, 0.202227, 0.32721, 0.533809, 0.880025, 1.4567, 2.41795", \
            "0.019484, 0.0417911, 0.0646243, 0.0875634, 0.11049, 0.202227, 0.32721, 0.533809, 0.880025, 1.4567, 2.41795", \
            "0.019484, 0.0417911, 0.0646243, 0.0875634, 0.11049, 0.202227, 0.32721, 0.533809, 0.880025, 1.4567, 2.41795", \
            "0.019484, 0.0417911, 0.0646243, 0.0875634, 0.11049, 0.202227, 0.32721, 0.533809, 0.880025, 1.4567, 2.41795", \
            "0.019484, 0.0417911, 0.0646243, 0.0875634, 0.11049, 0.202227, 0.32721, 0.533809, 0.880025, 1.4567, 2.41795", \
            "0.019484, 0.0417911, 0.0646243, 0.0875634, 0.11049, 0.202227, 0.32721, 0.533809, 0.880025, 1.4567, 2.41795", \
            "0.019484, 0.0417911, 0.0646243, 0.0875634, 0.11049, 0.202227, 0.32721, 0.533809, 0.880025, 1.4567, 2.41795" \
          );
        }
        cell_fall (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.206652, 0.463745, 0.710474, 1.04507, 1.59768, 2.52324, 4.066, 6.63917", \
            "0.180854, 0.439863, 0.689966, 1.02693, 1.58182, 2.50898, 4.05322, 6.62677", \
            "0.178875, 0.427972, 0.676641, 1.01351, 1.56866, 2.49628, 4.04089, 6.61493", \
            "0.167584, 0.420242, 0.661861, 0.994759, 1.54728, 2.47351, 4.01757, 6.59116", \
            "0.183484, 0.419915, 0.658713, 0.97938, 1.52101, 2.43865, 3.97685, 6.5467", \
            "0.238738, 0.456017, 0.675303, 0.990723, 1.51074, 2.40359, 3.92073, 6.4748", \
            "0.346336, 0.577419, 0.783043, 1.06504, 1.55579, 2.41386, 3.87894, 6.38502" \
          );
        }
        fall_transition (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.022326, 0.0826006, 0.144363, 0.228738, 0.368481, 0.602227, 0.991928, 1.64168", \
            "0.022326, 0.0826006, 0.144363, 0.228738, 0.368481, 0.602227, 0.991928, 1.64168", \
            "0.022326, 0.0826006, 0.144363, 0.228738, 0.368481, 0.602227, 0.991928, 1.64168", \
            "0.022326, 0.0826006, 0.144363, 0.228738, 0.368481, 0.602227, 0.991928, 1.64168", \
            "0.022326, 0.0826006, 0.144363, 0.228738, 0.368481, 0.602227, 0.991928, 1.64168", \
            "0.022326, 0.0826006, 0.144363, 0.228738, 0.368481, 0.602227, 0.991928, 1.64168", \
            "0.022326, 0.0826006, 0.144363, 0.228738, 0.368481, 0.602227, 0.991928, 1.64168" \
          );
        }
      }
    }
  }
}
