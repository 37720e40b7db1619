/* written by opal-drift characterize --corner tt_1p20V_25C */
library (sg13g2_mux2_1_tt_1p20V_25C) {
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
  lu_table_template (delay_template_7x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_template_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_mux2_1) {
    area : 18.144;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00352433;
      rise_capacitance : 0.00352351;
      fall_capacitance : 0.00352515;
      max_transition : 2.5074;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00352433;
      rise_capacitance : 0.00352353;
      fall_capacitance : 0.00352513;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00611825;
      rise_capacitance : 0.00611793;
      fall_capacitance : 0.00611858;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "(A0&!S)|(A1&S)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A1&!S";
        sdf_cond : "(A1 == 1'b0 && S == 1'b0)";
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0749002, 0.086261, 0.0957506, 0.112887, 0.14501, 0.188722, 0.26045, 0.379645, 0.578058, 0.908595", \
            "0.104633, 0.115856, 0.125241, 0.14225, 0.174261, 0.217839, 0.289353, 0.408606, 0.607103, 0.937651", \
            "0.131669, 0.143412, 0.153032, 0.170117, 0.202087, 0.245633, 0.317095, 0.436374, 0.634895, 0.965484", \
            "0.170331, 0.183565, 0.193752, 0.211395, 0.243836, 0.287812, 0.359228, 0.478394, 0.676827, 1.00738", \
            "0.221831, 0.238076, 0.24986, 0.268798, 0.301592, 0.345313, 0.417061, 0.536821, 0.735161, 1.0654", \
            "0.287531, 0.308062, 0.322862, 0.345328, 0.380342, 0.424306, 0.495781, 0.615253, 0.813856, 1.14466", \
            "0.368037, 0.393952, 0.413109, 0.442014, 0.48389, 0.530721, 0.602999, 0.722884, 0.921842, 1.2523" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0193203, 0.029636, 0.0399214, 0.0609988, 0.104496, 0.166238, 0.269082, 0.441701, 0.729621, 1.20926", \
            "0.0193185, 0.0296654, 0.0399531, 0.0610314, 0.104523, 0.166275, 0.26918, 0.441787, 0.729459, 1.20941", \
            "0.0217551, 0.0314928, 0.0412965, 0.0617549, 0.104687, 0.166272, 0.269097, 0.441753, 0.729516, 1.20912", \
            "0.0272355, 0.0360997, 0.0451353, 0.0646632, 0.106859, 0.167618, 0.269775, 0.441736, 0.729484, 1.20939", \
            "0.0363135, 0.0453399, 0.0533491, 0.0705051, 0.109851, 0.169491, 0.271497, 0.443336, 0.730349, 1.20912", \
            "0.049716, 0.060479, 0.068701, 0.083914, 0.118378, 0.174045, 0.273383, 0.444834, 0.732073, 1.21094", \
            "0.069875, 0.083327, 0.093424, 0.109525, 0.139729, 0.188855, 0.282211, 0.449813, 0.735271, 1.21334" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0946221, 0.122635, 0.141277, 0.171572, 0.208826, 0.266988, 0.362376, 0.520606, 0.783849", \
            "0.121021, 0.148794, 0.167397, 0.197713, 0.235009, 0.293187, 0.388507, 0.546552, 0.809637", \
            "0.147864, 0.17616, 0.194894, 0.225339, 0.262697, 0.320901, 0.416223, 0.57428, 0.837413", \
            "0.186765, 0.219037, 0.239247, 0.271218, 0.30949, 0.367989, 0.463293, 0.621229, 0.884334", \
            "0.239504, 0.277958, 0.300693, 0.334748, 0.374275, 0.43408, 0.530851, 0.68914, 0.95185", \
            "0.31057, 0.356953, 0.38411, 0.422688, 0.464736, 0.525693, 0.622258, 0.781257, 1.04582", \
            "0.407806, 0.463003, 0.496531, 0.543446, 0.591613, 0.656799, 0.75532, 0.914476, 1.17831" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0281755, 0.0465112, 0.0613764, 0.0911725, 0.133887, 0.207026, 0.332844, 0.545553, 0.901785", \
            "0.0282677, 0.0467898, 0.0615727, 0.0912455, 0.133946, 0.207042, 0.332952, 0.545706, 0.901704", \
            "0.0310704, 0.0481895, 0.0624864, 0.0917318, 0.134157, 0.207121, 0.332918, 0.54572, 0.901749", \
            "0.0392968, 0.0557631, 0.0688601, 0.0965706, 0.137487, 0.20884, 0.333396, 0.545697, 0.901694", \
            "0.0523342, 0.0685022, 0.0796227, 0.104722, 0.143989, 0.214492, 0.337518, 0.547983, 0.901953", \
            "0.071181, 0.088208, 0.098269, 0.120101, 0.155244, 0.221042, 0.341478, 0.551923, 0.905829", \
            "0.098829, 0.116915, 0.127766, 0.14856, 0.179636, 0.238889, 0.351985, 0.556439, 0.908788" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A1&!S";
        sdf_cond : "(A1 == 1'b1 && S == 1'b0)";
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.069952, 0.0833433, 0.0936567, 0.111474, 0.143832, 0.187368, 0.258749, 0.377908, 0.576205, 0.906532", \
            "0.0992606, 0.112562, 0.1228, 0.140541, 0.172873, 0.216403, 0.287769, 0.406904, 0.605263, 0.935672", \
            "0.124094, 0.138683, 0.149426, 0.167487, 0.199909, 0.243419, 0.31476, 0.433892, 0.632293, 0.962754", \
            "0.159074, 0.176631, 0.188638, 0.20786, 0.241125, 0.285174, 0.35652, 0.475551, 0.673841, 1.00423", \
            "0.205564, 0.227664, 0.242345, 0.264227, 0.298962, 0.343098, 0.414737, 0.53437, 0.732531, 1.06271", \
            "0.265701, 0.293224, 0.31182, 0.338913, 0.378147, 0.423664, 0.495247, 0.614401, 0.81303, 1.14366", \
            "0.341738, 0.374906, 0.398198, 0.432857, 0.481685, 0.532847, 0.60665, 0.726377, 0.925023, 1.25591" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228701, 0.032928, 0.0425086, 0.0626534, 0.105115, 0.166216, 0.268748, 0.441341, 0.729154, 1.20908", \
            "0.0233671, 0.0334365, 0.0429128, 0.0628864, 0.105183, 0.166271, 0.268834, 0.441374, 0.729139, 1.20909", \
            "0.0277816, 0.0370054, 0.0455857, 0.0644614, 0.105808, 0.16645, 0.268807, 0.441393, 0.729105, 1.20886", \
            "0.0360421, 0.044931, 0.0523455, 0.0693678, 0.109065, 0.168332, 0.269703, 0.441438, 0.729136, 1.20903", \
            "0.0486976, 0.0586523, 0.0652759, 0.0793662, 0.114729, 0.171602, 0.271934, 0.443132, 0.730064, 1.20878", \
            "0.067212, 0.079007, 0.086213, 0.098748, 0.128632, 0.179758, 0.275382, 0.444872, 0.73172, 1.21063", \
            "0.094702, 0.107894, 0.116682, 0.130752, 0.157955, 0.201796, 0.288767, 0.451451, 0.735054, 1.21295" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101565, 0.123795, 0.140229, 0.168444, 0.204516, 0.262145, 0.357528, 0.516155, 0.779885", \
            "0.127784, 0.149868, 0.166233, 0.194417, 0.230494, 0.288134, 0.383447, 0.541663, 0.804906", \
            "0.155814, 0.177939, 0.194316, 0.222533, 0.258636, 0.316272, 0.411572, 0.569816, 0.833116", \
            "0.197766, 0.222088, 0.239398, 0.268722, 0.305567, 0.363329, 0.458562, 0.616694, 0.879966", \
            "0.253988, 0.282076, 0.300768, 0.331021, 0.36835, 0.427031, 0.523665, 0.682117, 0.945007", \
            "0.327781, 0.361877, 0.383609, 0.416523, 0.45498, 0.513799, 0.609805, 0.768986, 1.03389", \
            "0.425099, 0.467521, 0.49466, 0.533839, 0.576212, 0.637327, 0.734316, 0.893681, 1.15814" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0226199, 0.0396274, 0.0552263, 0.0863135, 0.130526, 0.205341, 0.332531, 0.545916, 0.902256", \
            "0.0226327, 0.0396909, 0.0552807, 0.0863285, 0.130556, 0.205414, 0.332707, 0.5461, 0.902368", \
            "0.0237842, 0.0402207, 0.0556158, 0.0865007, 0.130598, 0.205365, 0.332672, 0.546164, 0.902241", \
            "0.0291583, 0.0450323, 0.0599662, 0.0900882, 0.133037, 0.206577, 0.332859, 0.545948, 0.902328", \
            "0.0380086, 0.0532068, 0.0666718, 0.0949555, 0.137164, 0.21082, 0.336331, 0.548144, 0.902436", \
            "0.051052, 0.06747, 0.079903, 0.10513, 0.143977, 0.214297, 0.338762, 0.551663, 0.906259", \
            "0.070744, 0.090492, 0.103721, 0.126981, 0.161586, 0.226567, 0.346089, 0.555047, 0.909361" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0749002, 0.086261, 0.0957506, 0.112887, 0.14501, 0.188722, 0.26045, 0.379645, 0.578058, 0.908595", \
            "0.104633, 0.115856, 0.125241, 0.14225, 0.174261, 0.217839, 0.289353, 0.408606, 0.607103, 0.937651", \
            "0.131669, 0.143412, 0.153032, 0.170117, 0.202087, 0.245633, 0.317095, 0.436374, 0.634895, 0.965484", \
            "0.170331, 0.183565, 0.193752, 0.211395, 0.243836, 0.287812, 0.359228, 0.478394, 0.676827, 1.00738", \
            "0.221831, 0.238076, 0.24986, 0.268798, 0.301592, 0.345313, 0.417061, 0.536821, 0.735161, 1.0654", \
            "0.287531, 0.308062, 0.322862, 0.345328, 0.380342, 0.424306, 0.495781, 0.615253, 0.813856, 1.14466", \
            "0.368037, 0.393952, 0.413109, 0.442014, 0.48389, 0.532847, 0.60665, 0.726377, 0.925023, 1.25591" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228701, 0.032928, 0.0425086, 0.0626534, 0.105115, 0.166238, 0.269082, 0.441701, 0.729621, 1.20926", \
            "0.0233671, 0.0334365, 0.0429128, 0.0628864, 0.105183, 0.166275, 0.26918, 0.441787, 0.729459, 1.20941", \
            "0.0277816, 0.0370054, 0.0455857, 0.0644614, 0.105808, 0.16645, 0.269097, 0.441753, 0.729516, 1.20912", \
            "0.0360421, 0.044931, 0.0523455, 0.0693678, 0.109065, 0.168332, 0.269775, 0.441736, 0.729484, 1.20939", \
            "0.0486976, 0.0586523, 0.0652759, 0.0793662, 0.114729, 0.171602, 0.271934, 0.443336, 0.730349, 1.20912", \
            "0.067212, 0.079007, 0.086213, 0.098748, 0.128632, 0.179758, 0.275382, 0.444872, 0.732073, 1.21094", \
            "0.094702, 0.107894, 0.116682, 0.130752, 0.157955, 0.201796, 0.288767, 0.451451, 0.735271, 1.21334" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101565, 0.123795, 0.141277, 0.171572, 0.208826, 0.266988, 0.362376, 0.520606, 0.783849", \
            "0.127784, 0.149868, 0.167397, 0.197713, 0.235009, 0.293187, 0.388507, 0.546552, 0.809637", \
            "0.155814, 0.177939, 0.194894, 0.225339, 0.262697, 0.320901, 0.416223, 0.57428, 0.837413", \
            "0.197766, 0.222088, 0.239398, 0.271218, 0.30949, 0.367989, 0.463293, 0.621229, 0.884334", \
            "0.253988, 0.282076, 0.300768, 0.334748, 0.374275, 0.43408, 0.530851, 0.68914, 0.95185", \
            "0.327781, 0.361877, 0.38411, 0.422688, 0.464736, 0.525693, 0.622258, 0.781257, 1.04582", \
            "0.425099, 0.467521, 0.496531, 0.543446, 0.591613, 0.656799, 0.75532, 0.914476, 1.17831" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0281755, 0.0465112, 0.0613764, 0.0911725, 0.133887, 0.207026, 0.332844, 0.545916, 0.902256", \
            "0.0282677, 0.0467898, 0.0615727, 0.0912455, 0.133946, 0.207042, 0.332952, 0.5461, 0.902368", \
            "0.0310704, 0.0481895, 0.0624864, 0.0917318, 0.134157, 0.207121, 0.332918, 0.546164, 0.902241", \
            "0.0392968, 0.0557631, 0.0688601, 0.0965706, 0.137487, 0.20884, 0.333396, 0.545948, 0.902328", \
            "0.0523342, 0.0685022, 0.0796227, 0.104722, 0.143989, 0.214492, 0.337518, 0.548144, 0.902436", \
            "0.071181, 0.088208, 0.098269, 0.120101, 0.155244, 0.221042, 0.341478, 0.551923, 0.906259", \
            "0.098829, 0.116915, 0.127766, 0.14856, 0.179636, 0.238889, 0.351985, 0.556439, 0.909361" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&S";
        sdf_cond : "(A0 == 1'b0 && S == 1'b1)";
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0747062, 0.0860272, 0.0954945, 0.112608, 0.14471, 0.188419, 0.260138, 0.379305, 0.57773, 0.908251", \
            "0.104494, 0.115687, 0.125055, 0.142043, 0.17404, 0.217613, 0.289125, 0.40838, 0.606876, 0.93742", \
            "0.131556, 0.143286, 0.152897, 0.16997, 0.20193, 0.245473, 0.316933, 0.43621, 0.634731, 0.96532", \
            "0.170238, 0.183464, 0.193647, 0.211283, 0.243717, 0.28769, 0.359105, 0.47827, 0.676702, 1.00722", \
            "0.221752, 0.237991, 0.249772, 0.268707, 0.301497, 0.345214, 0.416961, 0.53672, 0.735081, 1.0653", \
            "0.287459, 0.307985, 0.322783, 0.345246, 0.380258, 0.424221, 0.495694, 0.615166, 0.813767, 1.14457", \
            "0.367964, 0.393877, 0.413031, 0.441933, 0.483807, 0.530638, 0.602915, 0.7228, 0.921758, 1.25222" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192115, 0.0295324, 0.0398242, 0.0609281, 0.104445, 0.166215, 0.269068, 0.441672, 0.729613, 1.20919", \
            "0.0192549, 0.0295888, 0.0398808, 0.0609719, 0.104483, 0.166255, 0.269169, 0.441778, 0.729459, 1.20941", \
            "0.0217205, 0.0314576, 0.0412579, 0.0617155, 0.104659, 0.166257, 0.269084, 0.44175, 0.72951, 1.20912", \
            "0.0272084, 0.0360745, 0.045113, 0.0646411, 0.106839, 0.167606, 0.269769, 0.441732, 0.729385, 1.20931", \
            "0.0362906, 0.0453178, 0.0533276, 0.07049, 0.109839, 0.169483, 0.271494, 0.443335, 0.730349, 1.20911", \
            "0.049698, 0.06046, 0.068682, 0.083899, 0.118361, 0.174041, 0.273376, 0.444832, 0.732071, 1.21094", \
            "0.069856, 0.083309, 0.093405, 0.109514, 0.13972, 0.18885, 0.28221, 0.449813, 0.735271, 1.21334" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0945302, 0.122588, 0.141232, 0.171525, 0.208777, 0.266936, 0.362323, 0.520554, 0.783829", \
            "0.120976, 0.148792, 0.167397, 0.197711, 0.234999, 0.293176, 0.388497, 0.546542, 0.809628", \
            "0.147837, 0.176166, 0.1949, 0.225344, 0.2627, 0.320901, 0.416221, 0.574278, 0.837411", \
            "0.186758, 0.219059, 0.239267, 0.271235, 0.309504, 0.368, 0.463303, 0.621239, 0.884344", \
            "0.239511, 0.277995, 0.300727, 0.334778, 0.374301, 0.434103, 0.530872, 0.68916, 0.951871", \
            "0.310592, 0.356998, 0.384153, 0.422728, 0.464772, 0.525724, 0.622286, 0.781284, 1.04585", \
            "0.407842, 0.463049, 0.496573, 0.543485, 0.591648, 0.65683, 0.755346, 0.914501, 1.17834" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0282213, 0.0465512, 0.0613868, 0.0911673, 0.133878, 0.207018, 0.33284, 0.545555, 0.901768", \
            "0.0283056, 0.0468258, 0.0615833, 0.0912407, 0.133917, 0.207072, 0.332948, 0.545705, 0.901705", \
            "0.031091, 0.0482151, 0.0624937, 0.091726, 0.134148, 0.207113, 0.332913, 0.545718, 0.901749", \
            "0.0393224, 0.0557835, 0.0688588, 0.0965584, 0.137475, 0.208831, 0.333391, 0.545687, 0.901694", \
            "0.0523671, 0.0685274, 0.0796209, 0.104707, 0.143973, 0.214479, 0.33751, 0.547981, 0.901952", \
            "0.07122, 0.088226, 0.098263, 0.120086, 0.155227, 0.221025, 0.341467, 0.551918, 0.905828", \
            "0.098864, 0.116921, 0.127751, 0.148544, 0.179618, 0.238869, 0.351969, 0.55643, 0.908785" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A0&S";
        sdf_cond : "(A0 == 1'b1 && S == 1'b1)";
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0701085, 0.083477, 0.0937837, 0.111595, 0.143949, 0.187488, 0.258872, 0.378024, 0.576322, 0.906663", \
            "0.0993186, 0.112606, 0.12284, 0.140576, 0.172904, 0.216433, 0.2878, 0.406935, 0.605294, 0.935704", \
            "0.124119, 0.138698, 0.149442, 0.167501, 0.199919, 0.243428, 0.314769, 0.433901, 0.632302, 0.962763", \
            "0.15908, 0.176625, 0.188632, 0.207857, 0.241121, 0.285169, 0.356515, 0.475546, 0.673836, 1.00423", \
            "0.205557, 0.227644, 0.242325, 0.264209, 0.298946, 0.343082, 0.414722, 0.534355, 0.732515, 1.06269", \
            "0.265682, 0.293194, 0.311792, 0.338886, 0.378123, 0.423643, 0.495226, 0.614381, 0.813009, 1.14363", \
            "0.341709, 0.374873, 0.398168, 0.432831, 0.481662, 0.532826, 0.606633, 0.726361, 0.925006, 1.25589" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228295, 0.0328964, 0.0424795, 0.0626406, 0.105103, 0.166211, 0.268749, 0.441347, 0.729135, 1.20909", \
            "0.0233557, 0.0334182, 0.0428986, 0.0628759, 0.105176, 0.166267, 0.268833, 0.441374, 0.729138, 1.20909", \
            "0.0277698, 0.0369956, 0.0455825, 0.0644581, 0.105803, 0.166447, 0.268806, 0.441393, 0.729106, 1.20886", \
            "0.0360239, 0.0449178, 0.0523431, 0.0693724, 0.109067, 0.168331, 0.269702, 0.441438, 0.729136, 1.20903", \
            "0.0486745, 0.058635, 0.0652697, 0.0793717, 0.114735, 0.171606, 0.271936, 0.443132, 0.730064, 1.2088", \
            "0.067188, 0.078993, 0.086209, 0.098758, 0.128641, 0.179766, 0.275387, 0.444874, 0.731721, 1.21064", \
            "0.094684, 0.10789, 0.116687, 0.130768, 0.15797, 0.201808, 0.288776, 0.451457, 0.735056, 1.21295" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101668, 0.123926, 0.140376, 0.168609, 0.204694, 0.262329, 0.357718, 0.516351, 0.780095", \
            "0.127863, 0.149976, 0.166356, 0.194558, 0.230646, 0.288291, 0.383606, 0.541823, 0.805067", \
            "0.15587, 0.178008, 0.194396, 0.222628, 0.25874, 0.316381, 0.411684, 0.569928, 0.833229", \
            "0.19782, 0.222147, 0.239461, 0.268794, 0.305643, 0.363409, 0.458644, 0.616777, 0.88005", \
            "0.254039, 0.282131, 0.300824, 0.33108, 0.368414, 0.427099, 0.523734, 0.682186, 0.945076", \
            "0.327831, 0.361931, 0.383664, 0.41658, 0.455037, 0.513859, 0.609867, 0.769048, 1.03395", \
            "0.425153, 0.467578, 0.494717, 0.533897, 0.57627, 0.637386, 0.734376, 0.893742, 1.1582" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022672, 0.0396825, 0.0552806, 0.0863612, 0.130564, 0.205367, 0.332547, 0.545918, 0.902256", \
            "0.0226789, 0.0397427, 0.055334, 0.0863732, 0.130594, 0.205439, 0.33272, 0.546107, 0.902369", \
            "0.0238016, 0.0402526, 0.0556499, 0.0865383, 0.130628, 0.205385, 0.332681, 0.546169, 0.90224", \
            "0.0291734, 0.045046, 0.0599852, 0.0901063, 0.133052, 0.206589, 0.332868, 0.545954, 0.902329", \
            "0.0380218, 0.0532164, 0.0666798, 0.0949679, 0.137177, 0.210832, 0.336337, 0.548147, 0.902438", \
            "0.051066, 0.067482, 0.079911, 0.105139, 0.143988, 0.214303, 0.338768, 0.551667, 0.906259", \
            "0.070756, 0.090502, 0.103729, 0.126987, 0.161587, 0.22657, 0.346091, 0.55505, 0.909362" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0747062, 0.0860272, 0.0954945, 0.112608, 0.14471, 0.188419, 0.260138, 0.379305, 0.57773, 0.908251", \
            "0.104494, 0.115687, 0.125055, 0.142043, 0.17404, 0.217613, 0.289125, 0.40838, 0.606876, 0.93742", \
            "0.131556, 0.143286, 0.152897, 0.16997, 0.20193, 0.245473, 0.316933, 0.43621, 0.634731, 0.96532", \
            "0.170238, 0.183464, 0.193647, 0.211283, 0.243717, 0.28769, 0.359105, 0.47827, 0.676702, 1.00722", \
            "0.221752, 0.237991, 0.249772, 0.268707, 0.301497, 0.345214, 0.416961, 0.53672, 0.735081, 1.0653", \
            "0.287459, 0.307985, 0.322783, 0.345246, 0.380258, 0.424221, 0.495694, 0.615166, 0.813767, 1.14457", \
            "0.367964, 0.393877, 0.413031, 0.441933, 0.483807, 0.532826, 0.606633, 0.726361, 0.925006, 1.25589" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228295, 0.0328964, 0.0424795, 0.0626406, 0.105103, 0.166215, 0.269068, 0.441672, 0.729613, 1.20919", \
            "0.0233557, 0.0334182, 0.0428986, 0.0628759, 0.105176, 0.166267, 0.269169, 0.441778, 0.729459, 1.20941", \
            "0.0277698, 0.0369956, 0.0455825, 0.0644581, 0.105803, 0.166447, 0.269084, 0.44175, 0.72951, 1.20912", \
            "0.0360239, 0.0449178, 0.0523431, 0.0693724, 0.109067, 0.168331, 0.269769, 0.441732, 0.729385, 1.20931", \
            "0.0486745, 0.058635, 0.0652697, 0.0793717, 0.114735, 0.171606, 0.271936, 0.443335, 0.730349, 1.20911", \
            "0.067188, 0.078993, 0.086209, 0.098758, 0.128641, 0.179766, 0.275387, 0.444874, 0.732071, 1.21094", \
            "0.094684, 0.10789, 0.116687, 0.130768, 0.15797, 0.201808, 0.288776, 0.451457, 0.735271, 1.21334" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101668, 0.123926, 0.141232, 0.171525, 0.208777, 0.266936, 0.362323, 0.520554, 0.783829", \
            "0.127863, 0.149976, 0.167397, 0.197711, 0.234999, 0.293176, 0.388497, 0.546542, 0.809628", \
            "0.15587, 0.178008, 0.1949, 0.225344, 0.2627, 0.320901, 0.416221, 0.574278, 0.837411", \
            "0.19782, 0.222147, 0.239461, 0.271235, 0.309504, 0.368, 0.463303, 0.621239, 0.884344", \
            "0.254039, 0.282131, 0.300824, 0.334778, 0.374301, 0.434103, 0.530872, 0.68916, 0.951871", \
            "0.327831, 0.361931, 0.384153, 0.422728, 0.464772, 0.525724, 0.622286, 0.781284, 1.04585", \
            "0.425153, 0.467578, 0.496573, 0.543485, 0.591648, 0.65683, 0.755346, 0.914501, 1.17834" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0282213, 0.0465512, 0.0613868, 0.0911673, 0.133878, 0.207018, 0.33284, 0.545918, 0.902256", \
            "0.0283056, 0.0468258, 0.0615833, 0.0912407, 0.133917, 0.207072, 0.332948, 0.546107, 0.902369", \
            "0.031091, 0.0482151, 0.0624937, 0.091726, 0.134148, 0.207113, 0.332913, 0.546169, 0.90224", \
            "0.0393224, 0.0557835, 0.0688588, 0.0965584, 0.137475, 0.208831, 0.333391, 0.545954, 0.902329", \
            "0.0523671, 0.0685274, 0.0796209, 0.104707, 0.143973, 0.214479, 0.33751, 0.548147, 0.902438", \
            "0.07122, 0.088226, 0.098263, 0.120086, 0.155227, 0.221025, 0.341467, 0.551918, 0.906259", \
            "0.098864, 0.116921, 0.127751, 0.148544, 0.179618, 0.238869, 0.351969, 0.55643, 0.909362" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        sdf_cond : "(A0 == 1'b0 && A1 == 1'b1)";
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0788208, 0.0901376, 0.0995978, 0.116692, 0.148762, 0.192436, 0.264164, 0.383295, 0.58166, 0.912219", \
            "0.107889, 0.119146, 0.12855, 0.145576, 0.177578, 0.221133, 0.292621, 0.411865, 0.610305, 0.940867", \
            "0.133107, 0.14476, 0.154324, 0.171448, 0.203497, 0.247066, 0.318519, 0.437775, 0.636263, 0.966838", \
            "0.171392, 0.184341, 0.194546, 0.21228, 0.244716, 0.288509, 0.360012, 0.479218, 0.67766, 1.00816", \
            "0.223847, 0.239416, 0.251076, 0.27022, 0.303433, 0.34731, 0.418962, 0.538372, 0.73682, 1.06717", \
            "0.291848, 0.311499, 0.325938, 0.348363, 0.384015, 0.42857, 0.500271, 0.619742, 0.818148, 1.14847", \
            "0.381041, 0.405615, 0.423972, 0.452109, 0.493849, 0.5413, 0.614083, 0.734064, 0.93304, 1.26344" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192056, 0.029519, 0.039824, 0.0609317, 0.104439, 0.166204, 0.269088, 0.441733, 0.729575, 1.20931", \
            "0.0192779, 0.0296029, 0.039893, 0.060972, 0.104475, 0.166259, 0.269139, 0.441805, 0.729515, 1.20937", \
            "0.0208711, 0.0308415, 0.0408386, 0.0615401, 0.104698, 0.166318, 0.269162, 0.441753, 0.729548, 1.20916", \
            "0.0248794, 0.0345759, 0.0441304, 0.0640161, 0.106258, 0.16719, 0.269579, 0.441855, 0.729621, 1.20936", \
            "0.0324899, 0.0422997, 0.0512147, 0.0695218, 0.109473, 0.169024, 0.270708, 0.442682, 0.730055, 1.20947", \
            "0.044425, 0.05573, 0.06476, 0.081521, 0.117718, 0.17393, 0.273144, 0.444159, 0.731211, 1.2103", \
            "0.061129, 0.075062, 0.085711, 0.103235, 0.135974, 0.186915, 0.281063, 0.448695, 0.734154, 1.21232" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.107851, 0.130052, 0.146466, 0.17466, 0.21072, 0.268321, 0.363625, 0.52221, 0.785838", \
            "0.134813, 0.15695, 0.173332, 0.201509, 0.237567, 0.295174, 0.39047, 0.548646, 0.811897", \
            "0.158541, 0.180789, 0.197223, 0.225476, 0.261575, 0.319189, 0.414465, 0.572668, 0.835955", \
            "0.19524, 0.219411, 0.236718, 0.265869, 0.302545, 0.360403, 0.455714, 0.613874, 0.877119", \
            "0.245655, 0.273274, 0.292195, 0.322911, 0.360485, 0.41903, 0.515003, 0.67342, 0.936603", \
            "0.312795, 0.346057, 0.367976, 0.401782, 0.441205, 0.500736, 0.596887, 0.755644, 1.01944", \
            "0.403683, 0.444505, 0.471266, 0.510853, 0.554363, 0.616822, 0.714624, 0.87414, 1.13823" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0226078, 0.0396019, 0.0552111, 0.0862835, 0.130493, 0.205245, 0.33251, 0.545916, 0.902155", \
            "0.0226243, 0.0396504, 0.0552426, 0.0862906, 0.130544, 0.205412, 0.332648, 0.546108, 0.902181", \
            "0.0233925, 0.0401095, 0.0555694, 0.0865029, 0.130601, 0.20539, 0.33262, 0.546141, 0.902232", \
            "0.0271199, 0.0438203, 0.0589278, 0.0891864, 0.13249, 0.206403, 0.332988, 0.546066, 0.902431", \
            "0.0339953, 0.0508806, 0.0654212, 0.0944425, 0.136583, 0.209502, 0.335135, 0.547404, 0.902616", \
            "0.045199, 0.063379, 0.077491, 0.104716, 0.144444, 0.214562, 0.338129, 0.549668, 0.904804", \
            "0.061313, 0.082655, 0.097593, 0.123839, 0.160835, 0.226941, 0.346282, 0.554512, 0.907895" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        sdf_cond : "(A0 == 1'b1 && A1 == 1'b0)";
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.111137, 0.122488, 0.131968, 0.149091, 0.181205, 0.224864, 0.296431, 0.41558, 0.61396, 0.944449", \
            "0.142174, 0.153519, 0.16298, 0.180065, 0.212087, 0.255626, 0.327073, 0.446292, 0.64469, 0.975204", \
            "0.164358, 0.175718, 0.185185, 0.202283, 0.23434, 0.27786, 0.349265, 0.468496, 0.666892, 0.997484", \
            "0.194977, 0.20637, 0.215849, 0.232965, 0.265065, 0.308679, 0.380106, 0.499238, 0.697603, 1.02811", \
            "0.235717, 0.2472, 0.256715, 0.273859, 0.305982, 0.349647, 0.42123, 0.540448, 0.738661, 1.06922", \
            "0.287736, 0.29953, 0.309183, 0.326437, 0.358628, 0.402287, 0.473795, 0.592735, 0.790902, 1.12103", \
            "0.350228, 0.362834, 0.372877, 0.390474, 0.422854, 0.466633, 0.538353, 0.657381, 0.855545, 1.18555" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0193503, 0.0296542, 0.0399372, 0.0610254, 0.104502, 0.166228, 0.269108, 0.441767, 0.7295, 1.20937", \
            "0.0193473, 0.0296628, 0.039936, 0.0610236, 0.104536, 0.166305, 0.269118, 0.441809, 0.729602, 1.20939", \
            "0.0194569, 0.0297405, 0.0400089, 0.0610674, 0.104548, 0.166288, 0.269137, 0.441686, 0.729594, 1.20939", \
            "0.0196203, 0.0298994, 0.0401451, 0.0611607, 0.104592, 0.166308, 0.269129, 0.441715, 0.729437, 1.2094", \
            "0.0200613, 0.0302595, 0.0404379, 0.061366, 0.104682, 0.166332, 0.269137, 0.441685, 0.729472, 1.20928", \
            "0.021223, 0.031247, 0.041269, 0.061946, 0.105024, 0.166523, 0.269193, 0.441739, 0.729479, 1.20905", \
            "0.023866, 0.033618, 0.043302, 0.063403, 0.105869, 0.16697, 0.269496, 0.441951, 0.729512, 1.20907" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.133733, 0.155966, 0.172399, 0.200621, 0.236705, 0.294331, 0.38963, 0.54793, 0.811681", \
            "0.165253, 0.187478, 0.203899, 0.232091, 0.268158, 0.325758, 0.421049, 0.579234, 0.842474", \
            "0.187826, 0.210047, 0.226474, 0.254694, 0.290758, 0.348326, 0.443578, 0.601781, 0.865029", \
            "0.220433, 0.242672, 0.259114, 0.287374, 0.323502, 0.381138, 0.476356, 0.634419, 0.897728", \
            "0.266333, 0.288579, 0.305031, 0.333313, 0.369475, 0.427205, 0.52265, 0.680822, 0.944018", \
            "0.330304, 0.352762, 0.369305, 0.397688, 0.433922, 0.491735, 0.587411, 0.746238, 1.00959", \
            "0.418505, 0.441916, 0.45887, 0.48765, 0.524087, 0.581922, 0.677352, 0.835649, 1.09898" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0226681, 0.0396599, 0.0552483, 0.0863282, 0.13053, 0.205299, 0.33252, 0.545844, 0.902058", \
            "0.0226771, 0.0396731, 0.0552586, 0.0863541, 0.130591, 0.205425, 0.332666, 0.546065, 0.902309", \
            "0.0226887, 0.039696, 0.0552845, 0.0863534, 0.130548, 0.205412, 0.332676, 0.546084, 0.902313", \
            "0.0227469, 0.0397718, 0.0553531, 0.0864212, 0.130606, 0.205388, 0.332591, 0.546019, 0.902419", \
            "0.0228859, 0.0398934, 0.0554546, 0.0864863, 0.130638, 0.205401, 0.332604, 0.545975, 0.902033", \
            "0.023557, 0.040449, 0.055911, 0.086805, 0.130839, 0.205553, 0.332706, 0.545981, 0.902138", \
            "0.025658, 0.042367, 0.057597, 0.088049, 0.131705, 0.206064, 0.332952, 0.546208, 0.902193" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.111137, 0.122488, 0.131968, 0.149091, 0.181205, 0.224864, 0.296431, 0.41558, 0.61396, 0.944449", \
            "0.142174, 0.153519, 0.16298, 0.180065, 0.212087, 0.255626, 0.327073, 0.446292, 0.64469, 0.975204", \
            "0.164358, 0.175718, 0.185185, 0.202283, 0.23434, 0.27786, 0.349265, 0.468496, 0.666892, 0.997484", \
            "0.194977, 0.20637, 0.215849, 0.232965, 0.265065, 0.308679, 0.380106, 0.499238, 0.697603, 1.02811", \
            "0.235717, 0.2472, 0.256715, 0.273859, 0.305982, 0.349647, 0.42123, 0.540448, 0.738661, 1.06922", \
            "0.291848, 0.311499, 0.325938, 0.348363, 0.384015, 0.42857, 0.500271, 0.619742, 0.818148, 1.14847", \
            "0.381041, 0.405615, 0.423972, 0.452109, 0.493849, 0.5413, 0.614083, 0.734064, 0.93304, 1.26344" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0193503, 0.0296542, 0.0399372, 0.0610254, 0.104502, 0.166228, 0.269108, 0.441767, 0.729575, 1.20937", \
            "0.0193473, 0.0296628, 0.039936, 0.0610236, 0.104536, 0.166305, 0.269139, 0.441809, 0.729602, 1.20939", \
            "0.0208711, 0.0308415, 0.0408386, 0.0615401, 0.104698, 0.166318, 0.269162, 0.441753, 0.729594, 1.20939", \
            "0.0248794, 0.0345759, 0.0441304, 0.0640161, 0.106258, 0.16719, 0.269579, 0.441855, 0.729621, 1.2094", \
            "0.0324899, 0.0422997, 0.0512147, 0.0695218, 0.109473, 0.169024, 0.270708, 0.442682, 0.730055, 1.20947", \
            "0.044425, 0.05573, 0.06476, 0.081521, 0.117718, 0.17393, 0.273144, 0.444159, 0.731211, 1.2103", \
            "0.061129, 0.075062, 0.085711, 0.103235, 0.135974, 0.186915, 0.281063, 0.448695, 0.734154, 1.21232" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.133733, 0.155966, 0.172399, 0.200621, 0.236705, 0.294331, 0.38963, 0.54793, 0.811681", \
            "0.165253, 0.187478, 0.203899, 0.232091, 0.268158, 0.325758, 0.421049, 0.579234, 0.842474", \
            "0.187826, 0.210047, 0.226474, 0.254694, 0.290758, 0.348326, 0.443578, 0.601781, 0.865029", \
            "0.220433, 0.242672, 0.259114, 0.287374, 0.323502, 0.381138, 0.476356, 0.634419, 0.897728", \
            "0.266333, 0.288579, 0.305031, 0.333313, 0.369475, 0.427205, 0.52265, 0.680822, 0.944018", \
            "0.330304, 0.352762, 0.369305, 0.401782, 0.441205, 0.500736, 0.596887, 0.755644, 1.01944", \
            "0.418505, 0.444505, 0.471266, 0.510853, 0.554363, 0.616822, 0.714624, 0.87414, 1.13823" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0226681, 0.0396599, 0.0552483, 0.0863282, 0.13053, 0.205299, 0.33252, 0.545916, 0.902155", \
            "0.0226771, 0.0396731, 0.0552586, 0.0863541, 0.130591, 0.205425, 0.332666, 0.546108, 0.902309", \
            "0.0233925, 0.0401095, 0.0555694, 0.0865029, 0.130601, 0.205412, 0.332676, 0.546141, 0.902313", \
            "0.0271199, 0.0438203, 0.0589278, 0.0891864, 0.13249, 0.206403, 0.332988, 0.546066, 0.902431", \
            "0.0339953, 0.0508806, 0.0654212, 0.0944425, 0.136583, 0.209502, 0.335135, 0.547404, 0.902616", \
            "0.045199, 0.063379, 0.077491, 0.104716, 0.144444, 0.214562, 0.338129, 0.549668, 0.904804", \
            "0.061313, 0.082655, 0.097593, 0.123839, 0.160835, 0.226941, 0.346282, 0.554512, 0.907895" \
          );
        }
      }
    }
  }
}
