/* written by opal-drift characterize --corner ss_1p08V_125C */
library (sg13g2_ebufn_2_ss_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss_1p08V_125C;
  lu_table_template (delay_template_11x13) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
    index_2 ("0.00486468, 0.00558031, 0.00629593, 0.00772718, 0.0105897, 0.0163147, 0.0277647, 0.0506647, 0.0818647, 0.133465, 0.219865, 0.363865, 0.603865");
  }
  lu_table_template (delay_template_7x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.00838324, 0.0312832, 0.0541832, 0.0853832, 0.136983, 0.223383, 0.367383, 0.607383");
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
      capacitance : 0.00313079;
      rise_capacitance : 0.0031308;
      fall_capacitance : 0.00313078;
      max_transition : 2.5074;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00583233;
      rise_capacitance : 0.00573242;
      fall_capacitance : 0.00593225;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.00473864;
      rise_capacitance : 0.00437385;
      fall_capacitance : 0.00510344;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.607383;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x13) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.00486468, 0.00558031, 0.00629593, 0.00772718, 0.0105897, 0.0163147, 0.0277647, 0.0506647, 0.0818647, 0.133465, 0.219865, 0.363865, 0.603865");
          values ( \
            "0.0805056, 0.0849876, 0.0892168, 0.0972329, 0.112222, 0.140273, 0.193714, 0.29814, 0.439397, 0.672517, 1.06257, 1.7124, 2.79548", \
            "0.115766, 0.120113, 0.124203, 0.131958, 0.146583, 0.174397, 0.228008, 0.332823, 0.474341, 0.707647, 1.09781, 1.74779, 2.83091", \
            "0.149023, 0.153313, 0.157311, 0.164862, 0.179172, 0.206685, 0.260224, 0.365236, 0.506969, 0.740456, 1.13077, 1.78082, 2.86397", \
            "0.19945, 0.204351, 0.208781, 0.216798, 0.231277, 0.258485, 0.311554, 0.416288, 0.558057, 0.791683, 1.18212, 1.83224, 2.9154", \
            "0.269968, 0.27601, 0.281391, 0.290864, 0.306857, 0.334452, 0.38678, 0.490978, 0.632392, 0.865769, 1.25615, 1.90631, 2.98958", \
            "0.322073, 0.328891, 0.335009, 0.34579, 0.363673, 0.392815, 0.444931, 0.548251, 0.6894, 0.922537, 1.31258, 1.9626, 3.04592", \
            "0.364779, 0.372126, 0.378792, 0.390616, 0.410215, 0.441354, 0.494006, 0.59655, 0.737183, 0.970182, 1.36003, 2.00986, 3.09281", \
            "0.401625, 0.409368, 0.416449, 0.429095, 0.450184, 0.483373, 0.537172, 0.639125, 0.77927, 1.01191, 1.40167, 2.05117, 3.1342", \
            "0.434396, 0.442434, 0.449847, 0.463179, 0.485559, 0.5207, 0.576071, 0.677714, 0.817366, 1.04966, 1.43924, 2.08857, 3.17137", \
            "0.464146, 0.472421, 0.480107, 0.494018, 0.517516, 0.554484, 0.611668, 0.713294, 0.852504, 1.08442, 1.47379, 2.12312, 3.20564", \
            "0.491558, 0.500043, 0.507933, 0.522328, 0.546823, 0.585475, 0.644598, 0.746518, 0.885318, 1.11696, 1.50606, 2.15527, 3.23768" \
          );
        }
        rise_transition (delay_template_11x13) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.00486468, 0.00558031, 0.00629593, 0.00772718, 0.0105897, 0.0163147, 0.0277647, 0.0506647, 0.0818647, 0.133465, 0.219865, 0.363865, 0.603865");
          values ( \
            "0.0266129, 0.0307336, 0.034931, 0.043478, 0.0609326, 0.0963474, 0.167464, 0.309717, 0.503524, 0.823971, 1.36086, 2.25551, 3.74648", \
            "0.026711, 0.0308552, 0.0350524, 0.0435803, 0.0610064, 0.0963401, 0.167456, 0.309808, 0.503705, 0.824067, 1.36071, 2.25495, 3.74598", \
            "0.0289568, 0.0326601, 0.0364909, 0.0445538, 0.061405, 0.096456, 0.167508, 0.309783, 0.503709, 0.824127, 1.3608, 2.2549, 3.74591", \
            "0.0368054, 0.0401031, 0.0434515, 0.05038, 0.0654853, 0.0985482, 0.168174, 0.309908, 0.503651, 0.824308, 1.36107, 2.25574, 3.74672", \
            "0.0505441, 0.0538695, 0.0571426, 0.0633483, 0.0761368, 0.105179, 0.171342, 0.311397, 0.504444, 0.82422, 1.36097, 2.25563, 3.74596", \
            "0.061992, 0.065576, 0.068961, 0.07531, 0.087472, 0.113582, 0.175464, 0.313195, 0.505459, 0.825095, 1.36133, 2.25575, 3.74566", \
            "0.072, 0.075751, 0.079284, 0.085948, 0.098193, 0.122687, 0.180682, 0.315098, 0.506855, 0.825911, 1.36158, 2.25513, 3.74681", \
            "0.08108, 0.08492, 0.088604, 0.095567, 0.108135, 0.131948, 0.186663, 0.317565, 0.508089, 0.827056, 1.36246, 2.25612, 3.74576", \
            "0.089497, 0.09334, 0.097144, 0.104374, 0.117343, 0.140994, 0.193107, 0.320404, 0.509455, 0.827813, 1.36286, 2.25653, 3.74684", \
            "0.097439, 0.101314, 0.105129, 0.112578, 0.12596, 0.149798, 0.199982, 0.323577, 0.510976, 0.828935, 1.36354, 2.25696, 3.74665", \
            "0.105004, 0.108818, 0.11269, 0.120294, 0.134049, 0.158301, 0.207037, 0.327306, 0.512733, 0.829665, 1.36421, 2.25725, 3.74589" \
          );
        }
        cell_fall (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00838324, 0.0312832, 0.0541832, 0.0853832, 0.136983, 0.223383, 0.367383, 0.607383");
          values ( \
            "0.0985382, 0.182884, 0.261038, 0.366708, 0.541037, 0.832645, 1.31848, 2.12815", \
            "0.132546, 0.2169, 0.295273, 0.401089, 0.575511, 0.867171, 1.35308, 2.16274", \
            "0.165081, 0.249278, 0.327849, 0.433819, 0.608366, 0.900142, 1.38611, 2.19582", \
            "0.215549, 0.300835, 0.379214, 0.485176, 0.659784, 0.951616, 1.43762, 2.24736", \
            "0.284416, 0.372654, 0.451018, 0.557044, 0.731231, 1.02284, 1.50872, 2.31834", \
            "0.371629, 0.468422, 0.546039, 0.65117, 0.825306, 1.11685, 1.60206, 2.41141", \
            "0.476037, 0.590656, 0.66984, 0.773754, 0.946548, 1.2371, 1.72223, 2.53102" \
          );
        }
        fall_transition (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00838324, 0.0312832, 0.0541832, 0.0853832, 0.136983, 0.223383, 0.367383, 0.607383");
          values ( \
            "0.0355743, 0.135321, 0.237245, 0.376385, 0.606545, 0.991947, 1.6343, 2.70467", \
            "0.0357335, 0.135324, 0.237249, 0.376393, 0.60656, 0.991915, 1.63421, 2.70475", \
            "0.0369137, 0.135397, 0.237256, 0.376396, 0.606563, 0.991938, 1.63411, 2.70468", \
            "0.0437719, 0.136961, 0.237664, 0.376407, 0.606558, 0.991951, 1.63424, 2.70478", \
            "0.0570121, 0.142192, 0.240714, 0.378139, 0.60734, 0.991934, 1.63422, 2.70471", \
            "0.079474, 0.154231, 0.246749, 0.381981, 0.610264, 0.994024, 1.63512, 2.70479", \
            "0.113765, 0.182388, 0.26345, 0.391141, 0.61545, 0.998006, 1.63816, 2.70663" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_11x13) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.00486468, 0.00558031, 0.00629593, 0.00772718, 0.0105897, 0.0163147, 0.0277647, 0.0506647, 0.0818647, 0.133465, 0.219865, 0.363865, 0.603865");
          values ( \
            "0.0413575, 0.0452212, 0.0488156, 0.0556784, 0.0690284, 0.0952739, 0.147252, 0.250786, 0.391668, 0.624571, 1.01444, 1.66425, 2.74738", \
            "0.069886, 0.0743208, 0.0783644, 0.0856687, 0.099238, 0.125631, 0.177712, 0.281301, 0.422212, 0.655128, 1.04505, 1.69491, 2.77785", \
            "0.087173, 0.092724, 0.0977933, 0.106973, 0.123403, 0.152173, 0.204695, 0.308487, 0.449468, 0.682441, 1.07241, 1.72228, 2.80521", \
            "0.107799, 0.115732, 0.122949, 0.135844, 0.158195, 0.195491, 0.256591, 0.362039, 0.503345, 0.736534, 1.12662, 1.77652, 2.85958", \
            "0.121648, 0.13421, 0.145639, 0.165854, 0.199799, 0.253798, 0.336393, 0.464048, 0.609981, 0.8439, 1.23442, 1.88456, 2.9678", \
            "0.116343, 0.133203, 0.148528, 0.175687, 0.220556, 0.290608, 0.394237, 0.546895, 0.712287, 0.950327, 1.34159, 1.99218, 3.07568", \
            "0.099601, 0.120556, 0.139541, 0.173209, 0.228531, 0.313923, 0.437998, 0.615284, 0.80114, 1.05595, 1.44834, 2.09951, 3.18332", \
            "0.074836, 0.099727, 0.122242, 0.162067, 0.227505, 0.327596, 0.471475, 0.672994, 0.879053, 1.15524, 1.55462, 2.20652, 3.29079", \
            "0.04394, 0.072656, 0.098606, 0.144379, 0.219625, 0.333862, 0.49698, 0.722242, 0.948334, 1.24562, 1.66039, 2.31332, 3.39818", \
            "0.008096, 0.040575, 0.069867, 0.121452, 0.206156, 0.33417, 0.515992, 0.7646, 1.01048, 1.32866, 1.76484, 2.41996, 3.50539", \
            "-0.031833, 0.00431, 0.036869, 0.094157, 0.187997, 0.329537, 0.529602, 0.801071, 1.06657, 1.40547, 1.8636, 2.52623, 3.61245" \
          );
        }
        rise_transition (delay_template_11x13) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.00486468, 0.00558031, 0.00629593, 0.00772718, 0.0105897, 0.0163147, 0.0277647, 0.0506647, 0.0818647, 0.133465, 0.219865, 0.363865, 0.603865");
          values ( \
            "0.0262961, 0.0304395, 0.0346553, 0.0431804, 0.0605445, 0.0961324, 0.167415, 0.309825, 0.503548, 0.823982, 1.36103, 2.25554, 3.7454", \
            "0.0295058, 0.0332276, 0.0371156, 0.0451459, 0.061697, 0.096308, 0.16746, 0.309834, 0.503678, 0.824286, 1.36079, 2.25487, 3.74659", \
            "0.0374972, 0.0417556, 0.0460326, 0.0543308, 0.069821, 0.101704, 0.168967, 0.309733, 0.503693, 0.824308, 1.36087, 2.25504, 3.74679", \
            "0.0550061, 0.0600558, 0.0650546, 0.0746316, 0.092279, 0.124126, 0.184003, 0.314444, 0.503744, 0.823977, 1.36063, 2.25568, 3.74641", \
            "0.0911803, 0.0976597, 0.104045, 0.115975, 0.137074, 0.173094, 0.235423, 0.350389, 0.521678, 0.82665, 1.36058, 2.25572, 3.74621", \
            "0.126403, 0.134267, 0.141871, 0.156004, 0.180518, 0.220834, 0.287849, 0.404747, 0.560707, 0.846909, 1.36263, 2.25554, 3.74575", \
            "0.160621, 0.169803, 0.178466, 0.194717, 0.222462, 0.267168, 0.33911, 0.460523, 0.61241, 0.880838, 1.37608, 2.25517, 3.74618", \
            "0.193895, 0.204609, 0.214269, 0.232332, 0.263254, 0.312208, 0.389112, 0.515304, 0.670301, 0.924664, 1.40077, 2.25881, 3.74602", \
            "0.2266, 0.238594, 0.249473, 0.269197, 0.30284, 0.356079, 0.438023, 0.569175, 0.727476, 0.976114, 1.43325, 2.27056, 3.74581", \
            "0.258927, 0.271927, 0.284011, 0.305298, 0.341789, 0.398949, 0.485839, 0.622246, 0.783871, 1.03325, 1.47274, 2.28933, 3.7458", \
            "0.290989, 0.30487, 0.317916, 0.34094, 0.379991, 0.440969, 0.532714, 0.674468, 0.839688, 1.09236, 1.51718, 2.31407, 3.74887" \
          );
        }
        cell_fall (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00838324, 0.0312832, 0.0541832, 0.0853832, 0.136983, 0.223383, 0.367383, 0.607383");
          values ( \
            "0.0826497, 0.163863, 0.241522, 0.346942, 0.521135, 0.812651, 1.29843, 2.10805", \
            "0.116665, 0.197917, 0.275575, 0.381013, 0.555186, 0.846701, 1.33251, 2.14215", \
            "0.143383, 0.225255, 0.302969, 0.40843, 0.582624, 0.874142, 1.35996, 2.1696", \
            "0.180877, 0.26477, 0.342792, 0.448323, 0.622558, 0.914115, 1.39992, 2.20952", \
            "0.230174, 0.317903, 0.396377, 0.502401, 0.676881, 0.968476, 1.45432, 2.26393", \
            "0.290499, 0.387012, 0.466329, 0.572478, 0.747314, 1.03956, 1.52553, 2.33517", \
            "0.358858, 0.473127, 0.555779, 0.663015, 0.838383, 1.13079, 1.61734, 2.42757" \
          );
        }
        fall_transition (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00838324, 0.0312832, 0.0541832, 0.0853832, 0.136983, 0.223383, 0.367383, 0.607383");
          values ( \
            "0.0345792, 0.135393, 0.23726, 0.376401, 0.606542, 0.991947, 1.6343, 2.7047", \
            "0.0345766, 0.135397, 0.237259, 0.376392, 0.606556, 0.991924, 1.63425, 2.70474", \
            "0.0355298, 0.135494, 0.237267, 0.376399, 0.606557, 0.991936, 1.63422, 2.70453", \
            "0.0377597, 0.13656, 0.237766, 0.376512, 0.606571, 0.991923, 1.63422, 2.70465", \
            "0.0428135, 0.138269, 0.238821, 0.377379, 0.607185, 0.992138, 1.63432, 2.70476", \
            "0.052651, 0.143028, 0.240586, 0.378123, 0.608012, 0.993022, 1.63479, 2.70486", \
            "0.069594, 0.155649, 0.247775, 0.381553, 0.609283, 0.994006, 1.63595, 2.7058" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template_11x13) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.00486468, 0.00558031, 0.00629593, 0.00772718, 0.0105897, 0.0163147, 0.0277647, 0.0506647, 0.0818647, 0.133465, 0.219865, 0.363865, 0.603865");
          values ( \
            "0.159613, 0.169441, 0.178903, 0.196998, 0.231, 0.294941, 0.418046, 0.661289, 0.992588, 1.54155, 2.46252, 3.99983, 6.56464", \
            "0.184205, 0.193405, 0.202394, 0.220018, 0.253919, 0.318922, 0.445051, 0.692477, 1.02691, 1.57867, 2.50197, 4.04112, 6.60721", \
            "0.201442, 0.21025, 0.218937, 0.236048, 0.269455, 0.333782, 0.459817, 0.707469, 1.04272, 1.5952, 2.51942, 4.05927, 6.62596", \
            "0.228103, 0.236456, 0.244733, 0.261077, 0.293747, 0.357035, 0.481843, 0.729005, 1.06424, 1.61703, 2.54171, 4.08212, 6.64941", \
            "0.268582, 0.276375, 0.284101, 0.299467, 0.330068, 0.391279, 0.513638, 0.758876, 1.09279, 1.64483, 2.56978, 4.11013, 6.6777", \
            "0.297133, 0.305487, 0.313414, 0.328636, 0.358374, 0.417955, 0.538341, 0.781099, 1.11386, 1.66496, 2.58886, 4.1283, 6.69612", \
            "0.316055, 0.3258, 0.334942, 0.351595, 0.381763, 0.440302, 0.558988, 0.799864, 1.13087, 1.68097, 2.60335, 4.14323, 6.70956", \
            "0.331804, 0.341423, 0.350923, 0.369117, 0.401368, 0.459769, 0.577014, 0.816051, 1.14571, 1.69442, 2.61622, 4.15479, 6.72057", \
            "0.347261, 0.356281, 0.36534, 0.383396, 0.417535, 0.477081, 0.593154, 0.830623, 1.15886, 1.70599, 2.62637, 4.16505, 6.73093", \
            "0.362281, 0.370812, 0.379392, 0.396687, 0.431029, 0.492574, 0.607868, 0.843827, 1.17081, 1.71665, 2.63638, 4.17363, 6.73973", \
            "0.376697, 0.384841, 0.393045, 0.409602, 0.443143, 0.506411, 0.621469, 0.855971, 1.18179, 1.72661, 2.64518, 4.18034, 6.74528" \
          );
        }
        rise_transition (delay_template_11x13) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.00486468, 0.00558031, 0.00629593, 0.00772718, 0.0105897, 0.0163147, 0.0277647, 0.0506647, 0.0818647, 0.133465, 0.219865, 0.363865, 0.603865");
          values ( \
            "0.0266129, 0.0307336, 0.034931, 0.043478, 0.0609326, 0.0963401, 0.167456, 0.309717, 0.503524, 0.823971, 1.36071, 2.2549, 3.74566", \
            "0.0266129, 0.0307336, 0.034931, 0.043478, 0.0609326, 0.0963401, 0.167456, 0.309717, 0.503524, 0.823971, 1.36071, 2.2549, 3.74566", \
            "0.0266129, 0.0307336, 0.034931, 0.043478, 0.0609326, 0.0963401, 0.167456, 0.309717, 0.503524, 0.823971, 1.36071, 2.2549, 3.74566", \
            "0.0266129, 0.0307336, 0.034931, 0.043478, 0.0609326, 0.0963401, 0.167456, 0.309717, 0.503524, 0.823971, 1.36071, 2.2549, 3.74566", \
            "0.0266129, 0.0307336, 0.034931, 0.043478, 0.0609326, 0.0963401, 0.167456, 0.309717, 0.503524, 0.823971, 1.36071, 2.2549, 3.74566", \
            "0.0266129, 0.0307336, 0.034931, 0.043478, 0.0609326, 0.0963401, 0.167456, 0.309717, 0.503524, 0.823971, 1.36071, 2.2549, 3.74566", \
            "0.0266129, 0.0307336, 0.034931, 0.043478, 0.0609326, 0.0963401, 0.167456, 0.309717, 0.503524, 0.823971, 1.36071, 2.2549, 3.74566", \
            "0.0266129, 0.0307336, 0.034931, 0.043478, 0.0609326, 0.0963401, 0.167456, 0.309717, 0.503524, 0.823971, 1.36071, 2.2549, 3.74566", \
            "0.0266129, 0.0307336, 0.034931, 0.043478, 0.0609326, 0.0963401, 0.167456, 0.309717, 0.503524, 0.823971, 1.36071, 2.2549, 3.74566", \
            "0.0266129, 0.0307336, 0.034931, 0.043478, 0.0609326, 0.0963401, 0.167456, 0.309717, 0.503524, 0.823971, 1.36071, 2.2549, 3.74566", \
            "0.0266129, 0.0307336, 0.034931, 0.043478, 0.0609326, 0.0963401, 0.167456, 0.309717, 0.503524, 0.823971, 1.36071, 2.2549, 3.74566" \
          );
        }
        cell_fall (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00838324, 0.0312832, 0.0541832, 0.0853832, 0.136983, 0.223383, 0.367383, 0.607383");
          values ( \
            "0.210654, 0.467315, 0.715625, 1.05269, 1.60971, 2.54262, 4.09825, 6.69234", \
            "0.181541, 0.44148, 0.691844, 1.03039, 1.58858, 2.52238, 4.07874, 6.67328", \
            "0.173087, 0.425741, 0.675584, 1.01411, 1.57266, 2.50682, 4.06351, 6.65839", \
            "0.144232, 0.406362, 0.651288, 0.986969, 1.54362, 2.47685, 4.03316, 6.62776", \
            "0.137421, 0.377725, 0.62358, 0.949528, 1.49722, 2.42392, 3.97611, 6.56799", \
            "0.138494, 0.366087, 0.588501, 0.907297, 1.43902, 2.34601, 3.87977, 6.4602", \
            "0.13427, 0.38191, 0.598346, 0.887067, 1.38295, 2.25597, 3.74596, 6.28579" \
          );
        }
        fall_transition (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00838324, 0.0312832, 0.0541832, 0.0853832, 0.136983, 0.223383, 0.367383, 0.607383");
          values ( \
            "0.0355743, 0.135321, 0.237245, 0.376385, 0.606545, 0.991915, 1.63411, 2.70467", \
            "0.0355743, 0.135321, 0.237245, 0.376385, 0.606545, 0.991915, 1.63411, 2.70467", \
            "0.0355743, 0.135321, 0.237245, 0.376385, 0.606545, 0.991915, 1.63411, 2.70467", \
            "0.0355743, 0.135321, 0.237245, 0.376385, 0.606545, 0.991915, 1.63411, 2.70467", \
            "0.0355743, 0.135321, 0.237245, 0.376385, 0.606545, 0.991915, 1.63411, 2.70467", \
            "0.0355743, 0.135321, 0.237245, 0.376385, 0.606545, 0.991915, 1.63411, 2.70467", \
            "0.0355743, 0.135321, 0.237245, 0.376385, 0.606545, 0.991915, 1.63411, 2.70467" \
          );
        }
      }
    }
  }
}
