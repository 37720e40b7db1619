/* written by opal-drift characterize --corner tt_1p20V_25C */
library (sg13g2_nand3b_1_tt_1p20V_25C) {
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
  lu_table_template (delay_template_8x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_template_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_nand3b_1) {
    area : 12.7008;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00279847;
      rise_capacitance : 0.00279756;
      fall_capacitance : 0.00279937;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00364999;
      rise_capacitance : 0.00369286;
      fall_capacitance : 0.00360713;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00363487;
      rise_capacitance : 0.00368281;
      fall_capacitance : 0.00358693;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!(!A_N&B&C)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0511034, 0.0680845, 0.0839472, 0.115094, 0.158193, 0.229313, 0.348288, 0.546502, 0.87687", \
            "0.067909, 0.0849102, 0.100857, 0.132095, 0.175266, 0.246441, 0.365454, 0.563661, 0.894049", \
            "0.0830588, 0.100046, 0.116012, 0.147294, 0.190486, 0.26169, 0.380737, 0.579017, 0.909412", \
            "0.105926, 0.12338, 0.139462, 0.170794, 0.213925, 0.285065, 0.404073, 0.602353, 0.93279", \
            "0.138677, 0.157406, 0.173532, 0.204866, 0.248146, 0.31929, 0.438106, 0.636243, 0.966623", \
            "0.183067, 0.205157, 0.222067, 0.253326, 0.296341, 0.367435, 0.486426, 0.684388, 1.01438", \
            "0.241821, 0.269827, 0.289645, 0.322378, 0.365341, 0.436243, 0.55506, 0.752948, 1.08295", \
            "0.319538, 0.355749, 0.381301, 0.420164, 0.46533, 0.536872, 0.656346, 0.854768, 1.18473" \
          );
        }
        rise_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0204163, 0.0421326, 0.0643259, 0.108982, 0.171331, 0.274466, 0.447107, 0.735021, 1.21473", \
            "0.0205363, 0.0421521, 0.064319, 0.108994, 0.171345, 0.27445, 0.447206, 0.73506, 1.21477", \
            "0.0215735, 0.0424212, 0.0643863, 0.108976, 0.171279, 0.274413, 0.447215, 0.734936, 1.2147", \
            "0.0246206, 0.0440988, 0.0654003, 0.109423, 0.17144, 0.274415, 0.447059, 0.735098, 1.21496", \
            "0.0308198, 0.0477198, 0.0677093, 0.110804, 0.172402, 0.275025, 0.447277, 0.734983, 1.21485", \
            "0.0414957, 0.0562566, 0.0735615, 0.113755, 0.174086, 0.276401, 0.4484, 0.735541, 1.21463", \
            "0.057795, 0.07295, 0.087557, 0.122566, 0.179022, 0.279062, 0.450174, 0.737087, 1.21598", \
            "0.08235, 0.100671, 0.115347, 0.145181, 0.194951, 0.289104, 0.456916, 0.741515, 1.2186" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0744425, 0.109952, 0.143949, 0.211005, 0.303876, 0.457155, 0.713626, 1.14097, 1.85309", \
            "0.103979, 0.139236, 0.173411, 0.240806, 0.333972, 0.487497, 0.744138, 1.1716, 1.88378", \
            "0.125051, 0.160378, 0.194425, 0.261775, 0.354967, 0.508578, 0.765334, 1.19282, 1.9051", \
            "0.154351, 0.189446, 0.223514, 0.291069, 0.384071, 0.537585, 0.794344, 1.22193, 1.9343", \
            "0.192902, 0.228613, 0.262207, 0.32922, 0.422437, 0.576116, 0.832541, 1.25992, 1.97225", \
            "0.240471, 0.279613, 0.313291, 0.379563, 0.472203, 0.625583, 0.88226, 1.30945, 2.02095", \
            "0.295093, 0.341751, 0.37829, 0.44519, 0.537754, 0.691205, 0.947892, 1.37544, 2.08733" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0383029, 0.0824241, 0.126571, 0.21474, 0.337471, 0.540451, 0.880252, 1.44655, 2.39045", \
            "0.0386212, 0.0824479, 0.126513, 0.214723, 0.337499, 0.540427, 0.880243, 1.44644, 2.39042", \
            "0.0404367, 0.0832029, 0.126851, 0.214639, 0.337422, 0.540442, 0.8802, 1.44657, 2.39039", \
            "0.0438489, 0.0848845, 0.128189, 0.215539, 0.337769, 0.540145, 0.880157, 1.44655, 2.39001", \
            "0.051389, 0.088665, 0.130173, 0.216796, 0.339093, 0.541221, 0.880154, 1.44611, 2.39033", \
            "0.065263, 0.098701, 0.136534, 0.219844, 0.340758, 0.542734, 0.881569, 1.44676, 2.38979", \
            "0.087818, 0.120744, 0.154099, 0.230817, 0.347787, 0.547422, 0.884453, 1.44891, 2.39098" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0283667, 0.0449185, 0.0607965, 0.0920451, 0.135237, 0.20646, 0.325505, 0.523846, 0.854269", \
            "0.0445973, 0.0613977, 0.0773629, 0.10873, 0.152014, 0.223313, 0.342397, 0.540744, 0.871214", \
            "0.056961, 0.0780393, 0.0941397, 0.12554, 0.168863, 0.240168, 0.35932, 0.557667, 0.888142", \
            "0.0743049, 0.104032, 0.125674, 0.159102, 0.202444, 0.27377, 0.392925, 0.591348, 0.921816", \
            "0.0970191, 0.139779, 0.171327, 0.219345, 0.26996, 0.341521, 0.460682, 0.658982, 0.98947", \
            "0.124312, 0.185358, 0.231419, 0.302479, 0.377632, 0.472613, 0.596761, 0.794993, 1.12526", \
            "0.153538, 0.239328, 0.305261, 0.408886, 0.520511, 0.662647, 0.842387, 1.06714, 1.39744", \
            "0.177837, 0.296841, 0.389423, 0.537058, 0.698943, 0.90913, 1.17874, 1.51573, 1.93424" \
          );
        }
        rise_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0223215, 0.044691, 0.0670232, 0.111738, 0.174082, 0.277288, 0.450056, 0.738003, 1.21783", \
            "0.0269761, 0.0456734, 0.0669538, 0.111714, 0.174058, 0.277284, 0.450043, 0.738025, 1.21793", \
            "0.0364592, 0.0520179, 0.0703972, 0.111951, 0.174049, 0.277211, 0.450062, 0.737982, 1.21794", \
            "0.0523089, 0.0709899, 0.0857995, 0.120451, 0.176213, 0.277193, 0.450003, 0.738032, 1.21768", \
            "0.0776588, 0.104713, 0.124225, 0.154872, 0.199553, 0.28653, 0.450164, 0.7379, 1.21759", \
            "0.116896, 0.157554, 0.186507, 0.229972, 0.276448, 0.344821, 0.480946, 0.742541, 1.21779", \
            "0.177494, 0.238527, 0.282175, 0.347451, 0.415578, 0.501679, 0.616613, 0.827006, 1.24253", \
            "0.273897, 0.363885, 0.42892, 0.527175, 0.630101, 0.759227, 0.921264, 1.12855, 1.45358" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0565307, 0.0912156, 0.124936, 0.191793, 0.284575, 0.43781, 0.694254, 1.1216, 1.83379", \
            "0.0813084, 0.116517, 0.150629, 0.218038, 0.311274, 0.464876, 0.721596, 1.1491, 1.86137", \
            "0.0998297, 0.141523, 0.176177, 0.243774, 0.337185, 0.491022, 0.747955, 1.17563, 1.88797", \
            "0.126636, 0.181507, 0.224199, 0.296238, 0.389869, 0.543885, 0.801074, 1.22903, 1.94162", \
            "0.16233, 0.239104, 0.296832, 0.389034, 0.495118, 0.650915, 0.908304, 1.33633, 2.04919", \
            "0.214486, 0.319391, 0.399151, 0.52543, 0.665075, 0.854457, 1.1239, 1.55208, 2.26471", \
            "0.294616, 0.436172, 0.544558, 0.717588, 0.909621, 1.16476, 1.50867, 1.98358, 2.69843" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0381149, 0.0824318, 0.126555, 0.2147, 0.337489, 0.540458, 0.880266, 1.44657, 2.39019", \
            "0.0416168, 0.0828663, 0.126525, 0.214726, 0.337456, 0.540438, 0.880224, 1.44658, 2.39043", \
            "0.0524435, 0.0903979, 0.130249, 0.214781, 0.337385, 0.540392, 0.880212, 1.44654, 2.39046", \
            "0.0736696, 0.114752, 0.150655, 0.226067, 0.34053, 0.540142, 0.880206, 1.44646, 2.39018", \
            "0.112281, 0.161386, 0.201754, 0.273921, 0.372898, 0.554173, 0.880722, 1.44608, 2.39001", \
            "0.17405, 0.238338, 0.289402, 0.374531, 0.477468, 0.636345, 0.925502, 1.45486, 2.38962", \
            "0.268631, 0.356859, 0.426305, 0.538661, 0.667145, 0.847587, 1.1179, 1.57601, 2.42984" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0309276, 0.0478551, 0.0639628, 0.095504, 0.138939, 0.210386, 0.329641, 0.528139, 0.858697", \
            "0.0476256, 0.0643983, 0.0805821, 0.1122, 0.155693, 0.227176, 0.346455, 0.544962, 0.875551", \
            "0.0616571, 0.0813059, 0.0974214, 0.129068, 0.172578, 0.244059, 0.363394, 0.561859, 0.892473", \
            "0.0817597, 0.10931, 0.12991, 0.162722, 0.206241, 0.277721, 0.397023, 0.595578, 0.926129", \
            "0.108758, 0.148306, 0.178224, 0.224552, 0.274006, 0.345586, 0.464862, 0.66326, 0.993812", \
            "0.142401, 0.198894, 0.242553, 0.310955, 0.384174, 0.477586, 0.601068, 0.799372, 1.12969", \
            "0.181108, 0.260348, 0.322845, 0.422525, 0.531156, 0.670716, 0.848401, 1.0717, 1.402", \
            "0.220462, 0.329973, 0.417394, 0.55901, 0.716321, 0.922565, 1.18859, 1.523, 1.9395" \
          );
        }
        rise_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0262885, 0.0486563, 0.0709998, 0.115771, 0.178188, 0.281447, 0.454304, 0.742327, 1.22225", \
            "0.0293366, 0.0491498, 0.0709127, 0.115733, 0.178188, 0.281418, 0.454303, 0.742362, 1.22235", \
            "0.0381329, 0.0545448, 0.0736392, 0.115864, 0.178166, 0.281407, 0.454317, 0.742338, 1.22237", \
            "0.0541535, 0.0725015, 0.0878106, 0.123532, 0.179959, 0.281355, 0.454273, 0.742353, 1.22215", \
            "0.0801314, 0.106439, 0.125705, 0.156506, 0.202238, 0.290118, 0.454354, 0.742271, 1.22209", \
            "0.120326, 0.15992, 0.188349, 0.231505, 0.277836, 0.347, 0.484221, 0.746648, 1.22222", \
            "0.181544, 0.241274, 0.284476, 0.34928, 0.417096, 0.503166, 0.618411, 0.829959, 1.24646", \
            "0.276568, 0.365239, 0.430032, 0.528371, 0.631442, 0.760545, 0.922769, 1.12986, 1.45643" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0613993, 0.0960388, 0.129744, 0.196579, 0.289359, 0.442601, 0.699044, 1.12636, 1.83856", \
            "0.0866943, 0.121562, 0.155614, 0.222974, 0.316188, 0.46978, 0.72649, 1.15396, 1.86623", \
            "0.105427, 0.144094, 0.178325, 0.245787, 0.339128, 0.492926, 0.749833, 1.17748, 1.88981", \
            "0.132489, 0.180053, 0.219974, 0.290909, 0.38438, 0.538312, 0.795462, 1.22337, 1.93597", \
            "0.16697, 0.232813, 0.284041, 0.369846, 0.473577, 0.629643, 0.886933, 1.31491, 2.02775", \
            "0.209332, 0.304432, 0.37579, 0.489245, 0.618379, 0.801064, 1.07102, 1.49902, 2.21157", \
            "0.274921, 0.405714, 0.504869, 0.661535, 0.834685, 1.06819, 1.39463, 1.86538, 2.58222" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0381161, 0.0824256, 0.126559, 0.214749, 0.337483, 0.540428, 0.880243, 1.44659, 2.39027", \
            "0.0395499, 0.0824671, 0.126512, 0.214702, 0.337456, 0.540352, 0.880149, 1.44659, 2.39045", \
            "0.0465001, 0.087109, 0.128753, 0.214718, 0.337406, 0.540356, 0.880182, 1.44656, 2.39046", \
            "0.0615302, 0.104291, 0.143405, 0.223093, 0.339983, 0.540142, 0.88017, 1.44654, 2.39005", \
            "0.0948221, 0.141466, 0.182591, 0.259746, 0.365501, 0.552333, 0.881227, 1.44621, 2.39002", \
            "0.15972, 0.2137, 0.259518, 0.341687, 0.448594, 0.619305, 0.919917, 1.45633, 2.38916", \
            "0.262239, 0.334385, 0.392725, 0.490907, 0.609829, 0.79007, 1.07698, 1.55914, 2.43094" \
          );
        }
      }
    }
  }
}
