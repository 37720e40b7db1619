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
            "0.0511034, 0.0680844, 0.0839472, 0.115092, 0.158193, 0.229313, 0.348288, 0.546502, 0.87687", \
            "0.067909, 0.0849102, 0.100857, 0.132095, 0.175266, 0.246441, 0.365454, 0.56366, 0.894048", \
            "0.0830588, 0.100046, 0.116012, 0.147294, 0.190486, 0.261692, 0.380704, 0.579024, 0.909421", \
            "0.105926, 0.123381, 0.139462, 0.170794, 0.213925, 0.285065, 0.404073, 0.602353, 0.93279", \
            "0.138676, 0.157406, 0.173532, 0.204866, 0.248145, 0.319289, 0.43811, 0.636243, 0.966578", \
            "0.183067, 0.205157, 0.222068, 0.253326, 0.296341, 0.367436, 0.486426, 0.684388, 1.01438", \
            "0.24182, 0.269827, 0.289645, 0.322378, 0.365341, 0.436251, 0.555061, 0.752948, 1.08295", \
            "0.319538, 0.355746, 0.381307, 0.420164, 0.46533, 0.536875, 0.656346, 0.854771, 1.18473" \
          );
        }
        rise_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0204166, 0.0421329, 0.0643257, 0.108996, 0.171332, 0.274465, 0.447109, 0.735021, 1.21473", \
            "0.0205362, 0.0421521, 0.064319, 0.108998, 0.171345, 0.274448, 0.447207, 0.735061, 1.21478", \
            "0.0215737, 0.0424214, 0.0643864, 0.108976, 0.171279, 0.274471, 0.447193, 0.735101, 1.21489", \
            "0.0246203, 0.0440989, 0.0654005, 0.109423, 0.17144, 0.274415, 0.447057, 0.735097, 1.21496", \
            "0.0308198, 0.0477228, 0.0677097, 0.110804, 0.172402, 0.275025, 0.447276, 0.734857, 1.21469", \
            "0.0414964, 0.056256, 0.0735584, 0.113753, 0.174085, 0.276401, 0.4484, 0.735541, 1.21463", \
            "0.057803, 0.072952, 0.087546, 0.122568, 0.179025, 0.279061, 0.450175, 0.737088, 1.21599", \
            "0.082345, 0.10069, 0.115334, 0.145207, 0.194963, 0.289075, 0.456915, 0.741516, 1.2186" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0744425, 0.109952, 0.143949, 0.211005, 0.303876, 0.457155, 0.713626, 1.14097, 1.85309", \
            "0.103979, 0.139236, 0.173411, 0.240806, 0.333981, 0.487492, 0.744151, 1.17156, 1.88381", \
            "0.125051, 0.160378, 0.194425, 0.261775, 0.354967, 0.508578, 0.765334, 1.19282, 1.9051", \
            "0.154351, 0.189446, 0.223514, 0.291069, 0.384071, 0.537585, 0.794344, 1.22193, 1.9343", \
            "0.192903, 0.228614, 0.262207, 0.32922, 0.422437, 0.576116, 0.832549, 1.25992, 1.97225", \
            "0.240471, 0.279612, 0.313291, 0.379563, 0.472203, 0.625583, 0.88226, 1.30945, 2.02095", \
            "0.295093, 0.34175, 0.378289, 0.445191, 0.537754, 0.691205, 0.947892, 1.37544, 2.08732" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0383027, 0.0824242, 0.126571, 0.21474, 0.337471, 0.540451, 0.880252, 1.44655, 2.39045", \
            "0.0386211, 0.0824479, 0.126513, 0.214723, 0.337472, 0.540462, 0.88005, 1.44659, 2.39041", \
            "0.0404366, 0.083203, 0.126851, 0.214639, 0.337422, 0.540442, 0.880201, 1.44657, 2.39039", \
            "0.0438483, 0.0848847, 0.128189, 0.215538, 0.33777, 0.540145, 0.880155, 1.44655, 2.39001", \
            "0.0513899, 0.0886673, 0.130173, 0.216796, 0.339093, 0.541221, 0.880151, 1.44611, 2.39033", \
            "0.065264, 0.098706, 0.136533, 0.219844, 0.340758, 0.542734, 0.881569, 1.44676, 2.38975", \
            "0.087816, 0.120736, 0.154113, 0.230816, 0.347787, 0.547422, 0.884454, 1.44892, 2.39098" \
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
            "0.0283667, 0.0449185, 0.0607965, 0.0920451, 0.135236, 0.20646, 0.325505, 0.523846, 0.854269", \
            "0.0445973, 0.0613977, 0.0773628, 0.10873, 0.152014, 0.223313, 0.342397, 0.540745, 0.871215", \
            "0.056961, 0.0780392, 0.0941396, 0.12554, 0.168863, 0.240169, 0.359336, 0.557718, 0.888097", \
            "0.0743051, 0.104032, 0.125674, 0.159102, 0.202444, 0.27377, 0.392925, 0.591348, 0.921817", \
            "0.0970188, 0.139779, 0.171327, 0.219346, 0.269959, 0.341521, 0.46067, 0.658982, 0.98947", \
            "0.124313, 0.185359, 0.231419, 0.302479, 0.377632, 0.472613, 0.596761, 0.794992, 1.12526", \
            "0.153538, 0.239327, 0.305261, 0.408886, 0.52051, 0.662647, 0.842387, 1.06715, 1.39744", \
            "0.17784, 0.296841, 0.389423, 0.537059, 0.698944, 0.909128, 1.17874, 1.51573, 1.93423" \
          );
        }
        rise_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0223215, 0.044691, 0.0670231, 0.111738, 0.174082, 0.277288, 0.450056, 0.738004, 1.21784", \
            "0.0269762, 0.0456734, 0.0669538, 0.111714, 0.174057, 0.277285, 0.450044, 0.738026, 1.21792", \
            "0.0364589, 0.0520179, 0.0703971, 0.111952, 0.174049, 0.277265, 0.44996, 0.737945, 1.21783", \
            "0.0523091, 0.07099, 0.0857999, 0.120451, 0.176213, 0.277193, 0.450002, 0.738032, 1.21768", \
            "0.0776588, 0.104713, 0.124225, 0.154892, 0.199553, 0.28653, 0.450192, 0.7379, 1.21758", \
            "0.116896, 0.157554, 0.186507, 0.229973, 0.276448, 0.344821, 0.480946, 0.742541, 1.21779", \
            "0.177494, 0.238527, 0.282175, 0.347451, 0.415581, 0.501679, 0.616611, 0.826968, 1.24254", \
            "0.2739, 0.363884, 0.428919, 0.527176, 0.630102, 0.759237, 0.921383, 1.12855, 1.45357" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0565307, 0.0912156, 0.124936, 0.191793, 0.284575, 0.43781, 0.694254, 1.1216, 1.83379", \
            "0.0813084, 0.116517, 0.150629, 0.218038, 0.311263, 0.464877, 0.721601, 1.14913, 1.86142", \
            "0.0998303, 0.141523, 0.176177, 0.243774, 0.337185, 0.491022, 0.747955, 1.17563, 1.88797", \
            "0.126636, 0.181507, 0.224199, 0.296237, 0.389869, 0.543885, 0.801074, 1.22903, 1.94162", \
            "0.16233, 0.239104, 0.296832, 0.389034, 0.495117, 0.650914, 0.908309, 1.33633, 2.04918", \
            "0.214486, 0.319391, 0.399151, 0.52543, 0.665075, 0.854457, 1.1239, 1.55208, 2.26471", \
            "0.294611, 0.436171, 0.544558, 0.717587, 0.909621, 1.16476, 1.50867, 1.98358, 2.69842" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0381149, 0.0824318, 0.126555, 0.2147, 0.337489, 0.540458, 0.880266, 1.44657, 2.39019", \
            "0.0416167, 0.0828663, 0.126525, 0.214726, 0.337495, 0.540456, 0.880239, 1.44634, 2.39006", \
            "0.0524559, 0.0903979, 0.130249, 0.214781, 0.337385, 0.540392, 0.880212, 1.44654, 2.39046", \
            "0.0736697, 0.114752, 0.150656, 0.226067, 0.34053, 0.540142, 0.880206, 1.44646, 2.39018", \
            "0.112297, 0.161387, 0.201754, 0.273922, 0.372898, 0.554173, 0.880701, 1.44609, 2.39002", \
            "0.174049, 0.238338, 0.289404, 0.374531, 0.477467, 0.636345, 0.925502, 1.45486, 2.3896", \
            "0.268635, 0.356863, 0.426305, 0.538664, 0.667146, 0.847587, 1.11791, 1.57601, 2.42985" \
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
            "0.0476256, 0.0643983, 0.0805821, 0.1122, 0.155693, 0.227176, 0.346456, 0.544962, 0.875551", \
            "0.0616571, 0.0813058, 0.0974214, 0.129068, 0.172578, 0.24406, 0.363373, 0.56191, 0.892401", \
            "0.0817597, 0.10931, 0.12991, 0.162722, 0.206241, 0.277721, 0.397023, 0.595578, 0.92613", \
            "0.108758, 0.148306, 0.178224, 0.224549, 0.274006, 0.345586, 0.464845, 0.66326, 0.993812", \
            "0.1424, 0.198894, 0.242553, 0.310955, 0.384174, 0.477586, 0.601068, 0.799372, 1.12969", \
            "0.181109, 0.260348, 0.322845, 0.422525, 0.531156, 0.670716, 0.848401, 1.07171, 1.402", \
            "0.22046, 0.329971, 0.417394, 0.559011, 0.716321, 0.922564, 1.18859, 1.52299, 1.9395" \
          );
        }
        rise_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0262885, 0.0486564, 0.0709996, 0.115771, 0.178188, 0.281448, 0.454305, 0.742328, 1.22225", \
            "0.0293364, 0.0491498, 0.0709128, 0.115733, 0.178188, 0.281415, 0.454303, 0.742362, 1.22235", \
            "0.0381328, 0.0545451, 0.0736391, 0.115864, 0.178167, 0.281373, 0.454233, 0.742249, 1.22227", \
            "0.0541536, 0.0725011, 0.0878107, 0.123532, 0.179959, 0.281355, 0.454273, 0.742352, 1.22214", \
            "0.0801315, 0.106439, 0.125705, 0.156506, 0.202238, 0.290119, 0.454385, 0.742271, 1.22209", \
            "0.120326, 0.159921, 0.18835, 0.231506, 0.277838, 0.347, 0.484221, 0.746648, 1.22221", \
            "0.181545, 0.241276, 0.284476, 0.34928, 0.417095, 0.503166, 0.618411, 0.829952, 1.24646", \
            "0.276571, 0.365239, 0.430033, 0.528371, 0.631443, 0.760545, 0.922691, 1.12987, 1.45643" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0613993, 0.0960388, 0.129744, 0.196579, 0.289359, 0.442601, 0.699044, 1.12636, 1.83856", \
            "0.0866943, 0.121562, 0.155614, 0.222974, 0.316188, 0.469764, 0.726469, 1.154, 1.86629", \
            "0.105427, 0.144094, 0.178325, 0.245787, 0.339128, 0.492926, 0.749833, 1.17748, 1.88981", \
            "0.132489, 0.180053, 0.219974, 0.290909, 0.38438, 0.538312, 0.795462, 1.22337, 1.93597", \
            "0.16697, 0.232818, 0.284041, 0.369846, 0.473577, 0.629643, 0.886936, 1.31491, 2.02775", \
            "0.209332, 0.304432, 0.37579, 0.489245, 0.618379, 0.801064, 1.07102, 1.49902, 2.21157", \
            "0.27492, 0.405714, 0.50487, 0.661545, 0.834684, 1.06819, 1.39463, 1.86538, 2.58222" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0381161, 0.0824255, 0.126559, 0.214749, 0.337484, 0.540428, 0.880243, 1.44659, 2.39027", \
            "0.03955, 0.0824671, 0.126512, 0.214702, 0.337426, 0.540454, 0.880265, 1.44644, 2.39016", \
            "0.0465001, 0.087109, 0.128753, 0.214718, 0.337406, 0.540355, 0.880182, 1.44656, 2.39046", \
            "0.0615303, 0.104291, 0.143405, 0.223093, 0.339984, 0.540142, 0.88017, 1.44654, 2.39005", \
            "0.0948223, 0.141463, 0.182592, 0.259747, 0.365502, 0.552333, 0.881223, 1.44621, 2.39002", \
            "0.159719, 0.2137, 0.259519, 0.341687, 0.448594, 0.619305, 0.919916, 1.45633, 2.38927", \
            "0.262241, 0.334386, 0.392725, 0.490902, 0.609831, 0.79007, 1.07698, 1.55915, 2.43094" \
          );
        }
      }
    }
  }
}
