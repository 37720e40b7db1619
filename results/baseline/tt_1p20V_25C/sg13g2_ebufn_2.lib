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
            "0.0554868, 0.0753967, 0.0932534, 0.110437, 0.127306, 0.193751, 0.283519, 0.431621, 0.6794, 1.09222, 1.78011", \
            "0.0725595, 0.0919552, 0.10967, 0.126857, 0.143788, 0.210448, 0.300393, 0.448611, 0.696452, 1.1093, 1.79732", \
            "0.0887532, 0.107732, 0.125304, 0.142456, 0.159387, 0.226136, 0.316221, 0.464522, 0.712475, 1.1253, 1.81331", \
            "0.113912, 0.133263, 0.150673, 0.167655, 0.184491, 0.251145, 0.341218, 0.489639, 0.737647, 1.15066, 1.83872", \
            "0.149871, 0.170985, 0.188273, 0.205075, 0.221785, 0.288283, 0.378124, 0.526425, 0.774415, 1.18751, 1.87549", \
            "0.198873, 0.223772, 0.24208, 0.258797, 0.275203, 0.340906, 0.430639, 0.578657, 0.826259, 1.23914, 1.92726", \
            "0.235083, 0.262766, 0.282708, 0.299948, 0.316353, 0.381412, 0.470713, 0.618714, 0.866142, 1.27872, 1.96644", \
            "0.264933, 0.294689, 0.316244, 0.334369, 0.351077, 0.415763, 0.504615, 0.652158, 0.899606, 1.31206, 1.99958", \
            "0.290814, 0.322183, 0.345219, 0.364337, 0.381558, 0.446315, 0.53488, 0.682357, 0.929723, 1.34198, 2.02924", \
            "0.313943, 0.346613, 0.370955, 0.391079, 0.408955, 0.474114, 0.562449, 0.70979, 0.956953, 1.36885, 2.05607", \
            "0.354476, 0.389203, 0.415753, 0.437733, 0.457011, 0.523866, 0.611879, 0.758832, 1.00558, 1.41728, 2.10453" \
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0226743, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0194843, 0.0417907, 0.0646239, 0.0875695, 0.11049, 0.202294, 0.327265, 0.534, 0.880158, 1.45703, 2.41827", \
            "0.0195492, 0.0418184, 0.0646426, 0.0875681, 0.110499, 0.202282, 0.327328, 0.534058, 0.880188, 1.45702, 2.41861", \
            "0.0203903, 0.0419774, 0.0646847, 0.0875634, 0.110491, 0.202284, 0.327323, 0.533938, 0.880203, 1.45681, 2.41818", \
            "0.0240098, 0.0437258, 0.065494, 0.0879888, 0.110756, 0.202227, 0.327211, 0.533985, 0.880025, 1.45702, 2.41848", \
            "0.0306203, 0.0481717, 0.0682082, 0.0897904, 0.112127, 0.202893, 0.327452, 0.533809, 0.879951, 1.45707, 2.41806", \
            "0.0410151, 0.0581121, 0.0753571, 0.0947513, 0.115597, 0.204422, 0.328559, 0.53453, 0.88004, 1.4567, 2.41849", \
            "0.049494, 0.067242, 0.083336, 0.100977, 0.120313, 0.20623, 0.329622, 0.535336, 0.880618, 1.45677, 2.41811", \
            "0.057011, 0.07537, 0.091297, 0.107812, 0.125873, 0.20876, 0.330745, 0.536261, 0.881181, 1.4573, 2.41795", \
            "0.063927, 0.082759, 0.09892, 0.114819, 0.131935, 0.211736, 0.332325, 0.537117, 0.881802, 1.45748, 2.41797", \
            "0.070392, 0.089577, 0.106101, 0.121827, 0.138208, 0.215383, 0.334138, 0.538245, 0.88253, 1.45803, 2.41834", \
            "0.082363, 0.101939, 0.119422, 0.135302, 0.151036, 0.223443, 0.338772, 0.540853, 0.884501, 1.45894, 2.41873" \
          );
        }
        cell_fall (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0657336, 0.117432, 0.16465, 0.228382, 0.333428, 0.508972, 0.801423, 1.28872", \
            "0.0976805, 0.149243, 0.196608, 0.260432, 0.365514, 0.541114, 0.833604, 1.32094", \
            "0.122776, 0.174889, 0.222215, 0.286014, 0.391107, 0.566778, 0.85928, 1.34658", \
            "0.157617, 0.211286, 0.258786, 0.322583, 0.427468, 0.602972, 0.895442, 1.38277", \
            "0.202721, 0.260277, 0.307422, 0.371042, 0.476108, 0.651419, 0.9434, 1.43056", \
            "0.258117, 0.324053, 0.371669, 0.434673, 0.539128, 0.714407, 1.00657, 1.49304", \
            "0.322794, 0.402604, 0.45445, 0.518121, 0.62234, 0.797312, 1.08912, 1.57588" \
          );
        }
        fall_transition (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0223248, 0.0826006, 0.144359, 0.228764, 0.368518, 0.602406, 0.992029, 1.6417", \
            "0.0228606, 0.0826611, 0.144369, 0.228817, 0.368475, 0.602413, 0.992157, 1.6416", \
            "0.0262771, 0.083361, 0.144466, 0.228738, 0.368482, 0.602359, 0.992205, 1.64193", \
            "0.0327529, 0.0861531, 0.146089, 0.229594, 0.368582, 0.602236, 0.992138, 1.64189", \
            "0.0437408, 0.0917615, 0.14909, 0.231623, 0.370199, 0.603061, 0.991929, 1.64173", \
            "0.060603, 0.104665, 0.156447, 0.235628, 0.372604, 0.605329, 0.993638, 1.64203", \
            "0.086373, 0.131345, 0.17619, 0.248508, 0.380442, 0.60995, 0.996976, 1.64413" \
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
            "0.0544534, 0.104054, 0.150884, 0.214384, 0.319241, 0.494718, 0.787108, 1.27436", \
            "0.0834595, 0.133349, 0.180183, 0.243688, 0.348558, 0.524042, 0.816414, 1.30367", \
            "0.101547, 0.152623, 0.199567, 0.263068, 0.367919, 0.543424, 0.835798, 1.32305", \
            "0.125962, 0.178884, 0.226212, 0.290038, 0.394945, 0.570307, 0.862698, 1.35002", \
            "0.156772, 0.213829, 0.26153, 0.325442, 0.430701, 0.606463, 0.898784, 1.38603", \
            "0.192797, 0.258324, 0.307548, 0.371915, 0.477317, 0.653238, 0.946167, 1.43351", \
            "0.229919, 0.311004, 0.364644, 0.431065, 0.537951, 0.714926, 1.00843, 1.49686" \
          );
        }
        fall_transition (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0215003, 0.0826644, 0.144402, 0.228822, 0.36852, 0.602369, 0.992102, 1.64185", \
            "0.0219911, 0.082709, 0.144358, 0.228813, 0.368504, 0.60232, 0.992219, 1.64187", \
            "0.0231085, 0.0833047, 0.144614, 0.228751, 0.368469, 0.602297, 0.992248, 1.64191", \
            "0.0254825, 0.0842183, 0.145263, 0.229269, 0.368639, 0.602161, 0.992066, 1.64183", \
            "0.0301319, 0.0864095, 0.146094, 0.229714, 0.369127, 0.60266, 0.991907, 1.64136", \
            "0.038333, 0.092189, 0.149333, 0.231178, 0.369737, 0.603229, 0.992531, 1.64151", \
            "0.052096, 0.105257, 0.158814, 0.23761, 0.373592, 0.605509, 0.994033, 1.64254" \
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
            "0.162169, 0.232556, 0.296469, 0.358387, 0.419566, 0.662339, 0.99261, 1.53931, 2.45606, 3.98548, 6.53722", \
            "0.170701, 0.240428, 0.305568, 0.368911, 0.431375, 0.677549, 1.01029, 1.55921, 2.47769, 4.00844, 6.56074", \
            "0.177145, 0.24592, 0.310978, 0.374489, 0.437147, 0.684398, 1.01794, 1.56778, 2.4871, 4.01871, 6.57126", \
            "0.188734, 0.255942, 0.320411, 0.383694, 0.446339, 0.693944, 1.02816, 1.57867, 2.49895, 4.03128, 6.58481", \
            "0.206877, 0.272079, 0.33593, 0.398589, 0.460819, 0.70773, 1.04203, 1.59269, 2.51353, 4.04653, 6.60095", \
            "0.235123, 0.297739, 0.359511, 0.421082, 0.48247, 0.727828, 1.06095, 1.6111, 2.53164, 4.06487, 6.61951", \
            "0.25683, 0.317583, 0.378109, 0.43872, 0.499354, 0.7425, 1.07459, 1.62374, 2.54333, 4.07633, 6.63035", \
            "0.274798, 0.334636, 0.394531, 0.454673, 0.51516, 0.756555, 1.08765, 1.6356, 2.5542, 4.08656, 6.64056", \
            "0.2896, 0.349657, 0.408931, 0.468652, 0.528489, 0.768886, 1.09779, 1.64456, 2.56214, 4.09323, 6.64665", \
            "0.301303, 0.362981, 0.42154, 0.480542, 0.539917, 0.778499, 1.10603, 1.65213, 2.56864, 4.09885, 6.6522", \
            "0.319928, 0.385352, 0.44309, 0.500941, 0.559234, 0.79521, 1.12106, 1.66521, 2.58019, 4.10887, 6.66027" \
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0226743, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0194843, 0.0417907, 0.0646239, 0.0875634, 0.11049, 0.202227, 0.327211, 0.533809, 0.879951, 1.4567, 2.41795", \
            "0.0194843, 0.0417907, 0.0646239, 0.0875634, 0.11049, 0.202227, 0.327211, 0.533809, 0.879951, 1.4567, 2.41795", \
            "0.0194843, 0.0417907, 0.0646239, 0.0875634, 0.11049, 0.202227, 0.327211, 0.533809, 0.879951, 1.4567, 2.41795", \
            "0.0194843, 0.0417907, 0.0646239, 0.0875634, 0.11049, 0.202227, 0.327211, 0.533809, 0.879951, 1.4567, 2.41795", \
            "0.0194843, 0.0417907, 0.0646239, 0.0875634, 0.11049, 0.202227, 0.327211, 0.533809, 0.879951, 1.4567, 2.41795", \
            "0.0194843, 0.0417907, 0.0646239, 0.0875634, 0.11049, 0.202227, 0.327211, 0.533809, 0.879951, 1.4567, 2.41795", \
            "0.0194843, 0.0417907, 0.0646239, 0.0875634, 0.11049, 0.202227, 0.327211, 0.533809, 0.879951, 1.4567, 2.41795", \
            "0.0194843, 0.0417907, 0.0646239, 0.0875634, 0.11049, 0.202227, 0.327211, 0.533809, 0.879951, 1.4567, 2.41795", \
            "0.0194843, 0.0417907, 0.0646239, 0.0875634, 0.11049, 0.202227, 0.327211, 0.533809, 0.879951, 1.4567, 2.41795", \
            "0.0194843, 0.0417907, 0.0646239, 0.0875634, 0.11049, 0.202227, 0.327211, 0.533809, 0.879951, 1.4567, 2.41795", \
            "0.0194843, 0.0417907, 0.0646239, 0.0875634, 0.11049, 0.202227, 0.327211, 0.533809, 0.879951, 1.4567, 2.41795" \
          );
        }
        cell_fall (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.206654, 0.463739, 0.710469, 1.04506, 1.59769, 2.52324, 4.06601, 6.63917", \
            "0.180854, 0.439907, 0.689938, 1.02697, 1.58167, 2.50875, 4.05289, 6.62625", \
            "0.178875, 0.427972, 0.676642, 1.01351, 1.56866, 2.49628, 4.04089, 6.61493", \
            "0.167584, 0.420242, 0.661861, 0.994796, 1.54729, 2.47335, 4.01747, 6.59123", \
            "0.183484, 0.419915, 0.658713, 0.97938, 1.52101, 2.43865, 3.97686, 6.54671", \
            "0.238738, 0.456016, 0.675303, 0.990723, 1.51074, 2.40359, 3.92073, 6.47479", \
            "0.346338, 0.577419, 0.783043, 1.06504, 1.55579, 2.41386, 3.87894, 6.38502" \
          );
        }
        fall_transition (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0223248, 0.0826006, 0.144359, 0.228738, 0.368475, 0.602236, 0.991929, 1.6416", \
            "0.0223248, 0.0826006, 0.144359, 0.228738, 0.368475, 0.602236, 0.991929, 1.6416", \
            "0.0223248, 0.0826006, 0.144359, 0.228738, 0.368475, 0.602236, 0.991929, 1.6416", \
            "0.0223248, 0.0826006, 0.144359, 0.228738, 0.368475, 0.602236, 0.991929, 1.6416", \
            "0.0223248, 0.0826006, 0.144359, 0.228738, 0.368475, 0.602236, 0.991929, 1.6416", \
            "0.0223248, 0.0826006, 0.144359, 0.228738, 0.368475, 0.602236, 0.991929, 1.6416", \
            "0.0223248, 0.0826006, 0.144359, 0.228738, 0.368475, 0.602236, 0.991929, 1.6416" \
          );
        }
      }
    }
  }
}
