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
            "0.0748994, 0.0862586, 0.0957476, 0.112879, 0.144967, 0.18856, 0.26004, 0.379308, 0.577675, 0.908243", \
            "0.104635, 0.115863, 0.125257, 0.142289, 0.174376, 0.218102, 0.289912, 0.409158, 0.607657, 0.938096", \
            "0.131669, 0.143412, 0.153032, 0.170125, 0.202102, 0.245657, 0.317154, 0.436441, 0.634987, 0.965459", \
            "0.170331, 0.183565, 0.193752, 0.211395, 0.243836, 0.287812, 0.359253, 0.478416, 0.676907, 1.00747", \
            "0.221831, 0.238076, 0.24986, 0.268798, 0.301592, 0.345313, 0.417061, 0.536816, 0.735227, 1.06547", \
            "0.287531, 0.308062, 0.322862, 0.345328, 0.380342, 0.424306, 0.495781, 0.615253, 0.813856, 1.14477", \
            "0.368037, 0.393952, 0.413109, 0.442014, 0.48389, 0.530721, 0.602999, 0.722884, 0.921842, 1.2523" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0193216, 0.0296381, 0.0399192, 0.0610102, 0.104511, 0.166253, 0.269105, 0.441756, 0.729604, 1.20937", \
            "0.0193163, 0.0296705, 0.0399606, 0.061035, 0.104511, 0.166226, 0.26912, 0.441761, 0.72952, 1.20934", \
            "0.0217551, 0.0314903, 0.0413006, 0.0617739, 0.104724, 0.166274, 0.269114, 0.441747, 0.729572, 1.20933", \
            "0.0272355, 0.0360997, 0.0451353, 0.0646632, 0.106867, 0.167647, 0.269848, 0.441844, 0.729609, 1.20941", \
            "0.0363135, 0.0453399, 0.0533491, 0.0705051, 0.109851, 0.169491, 0.271498, 0.443373, 0.730575, 1.20943", \
            "0.049716, 0.060479, 0.068701, 0.083914, 0.118378, 0.174045, 0.273383, 0.444834, 0.732232, 1.21121", \
            "0.069875, 0.083327, 0.093424, 0.109525, 0.139729, 0.188855, 0.282211, 0.449813, 0.735271, 1.21334" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.094623, 0.122638, 0.141281, 0.171574, 0.208822, 0.266953, 0.362222, 0.5202, 0.783424", \
            "0.121022, 0.148801, 0.16741, 0.197747, 0.235065, 0.29329, 0.388733, 0.546951, 0.810167", \
            "0.147864, 0.176164, 0.194902, 0.225364, 0.262752, 0.321, 0.416407, 0.574639, 0.837923", \
            "0.186765, 0.219037, 0.239247, 0.271218, 0.309498, 0.368016, 0.46332, 0.62129, 0.884405", \
            "0.239504, 0.277958, 0.300693, 0.334748, 0.374275, 0.43408, 0.530851, 0.689166, 0.951871", \
            "0.31057, 0.356953, 0.38411, 0.422688, 0.464736, 0.525693, 0.622258, 0.781257, 1.04582", \
            "0.407806, 0.463003, 0.496531, 0.543446, 0.591613, 0.656799, 0.75532, 0.914476, 1.17831" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028169, 0.0465195, 0.0613581, 0.09118, 0.13387, 0.207023, 0.332813, 0.545566, 0.901697", \
            "0.0282737, 0.0468187, 0.0616211, 0.0912968, 0.13396, 0.207042, 0.332822, 0.545584, 0.901798", \
            "0.0310767, 0.0482021, 0.0625025, 0.0917547, 0.134205, 0.207091, 0.332852, 0.54556, 0.901777", \
            "0.0392968, 0.0557631, 0.0688601, 0.0965891, 0.137516, 0.20887, 0.333454, 0.545597, 0.901608", \
            "0.0523342, 0.0685022, 0.0796227, 0.104722, 0.143989, 0.214492, 0.337619, 0.548059, 0.902335", \
            "0.071181, 0.088208, 0.098269, 0.120101, 0.155244, 0.221042, 0.341478, 0.551923, 0.905905", \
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
            "0.0699509, 0.0833418, 0.0936552, 0.111468, 0.143809, 0.1873, 0.258686, 0.377793, 0.576033, 0.906343", \
            "0.0992604, 0.112566, 0.122811, 0.14057, 0.172946, 0.216557, 0.288064, 0.407209, 0.605559, 0.935877", \
            "0.124094, 0.138683, 0.149426, 0.167492, 0.199927, 0.243451, 0.314818, 0.433998, 0.632381, 0.962744", \
            "0.159074, 0.176631, 0.188638, 0.20786, 0.241125, 0.285173, 0.356538, 0.475588, 0.673934, 1.00439", \
            "0.205564, 0.227664, 0.242345, 0.264227, 0.298962, 0.343098, 0.414737, 0.53437, 0.732589, 1.06287", \
            "0.265701, 0.293224, 0.31182, 0.338913, 0.378147, 0.423664, 0.495247, 0.614401, 0.81303, 1.14377", \
            "0.341738, 0.374906, 0.398198, 0.432857, 0.481685, 0.532847, 0.60665, 0.726377, 0.925023, 1.25591" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228707, 0.0329233, 0.0425108, 0.0626603, 0.105102, 0.166209, 0.268731, 0.441371, 0.729268, 1.20898", \
            "0.0233738, 0.0334495, 0.0429289, 0.0629036, 0.105195, 0.1662, 0.268763, 0.441312, 0.729233, 1.20902", \
            "0.0277816, 0.0370072, 0.045591, 0.0644708, 0.105832, 0.166459, 0.268815, 0.441281, 0.729243, 1.209", \
            "0.0360421, 0.044931, 0.0523455, 0.0693678, 0.109076, 0.168348, 0.269778, 0.441515, 0.729268, 1.20909", \
            "0.0486976, 0.0586523, 0.0652759, 0.0793662, 0.114729, 0.171602, 0.271934, 0.443163, 0.73019, 1.20901", \
            "0.067212, 0.079007, 0.086213, 0.098748, 0.128632, 0.179758, 0.275382, 0.444872, 0.731892, 1.21091", \
            "0.094702, 0.107894, 0.116682, 0.130752, 0.157955, 0.201796, 0.288767, 0.451451, 0.735054, 1.21295" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101565, 0.123796, 0.140231, 0.168449, 0.204524, 0.26215, 0.357457, 0.515697, 0.779488", \
            "0.127785, 0.149876, 0.166247, 0.194449, 0.230551, 0.288213, 0.383683, 0.542395, 0.806124", \
            "0.155814, 0.177943, 0.194325, 0.222555, 0.258684, 0.316369, 0.411784, 0.570186, 0.833728", \
            "0.197766, 0.222088, 0.239398, 0.268722, 0.305573, 0.363347, 0.458587, 0.616739, 0.880029", \
            "0.253988, 0.282076, 0.300768, 0.331021, 0.36835, 0.427031, 0.523665, 0.682136, 0.945049", \
            "0.327781, 0.361877, 0.383609, 0.416523, 0.45498, 0.513799, 0.609805, 0.768986, 1.03389", \
            "0.425099, 0.467521, 0.49466, 0.533839, 0.576212, 0.637327, 0.734316, 0.893681, 1.15814" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0226268, 0.0396255, 0.0552234, 0.0863126, 0.130527, 0.205321, 0.332595, 0.546032, 0.902123", \
            "0.0226414, 0.0397045, 0.0552987, 0.0863567, 0.130526, 0.205359, 0.332589, 0.546031, 0.902318", \
            "0.0237866, 0.0402226, 0.0556269, 0.0865023, 0.130608, 0.205343, 0.332602, 0.546077, 0.902321", \
            "0.0291583, 0.0450323, 0.0599662, 0.0900943, 0.133083, 0.206658, 0.332891, 0.546075, 0.902293", \
            "0.0380086, 0.0532068, 0.0666718, 0.0949555, 0.137164, 0.21082, 0.336429, 0.548274, 0.902867", \
            "0.051052, 0.06747, 0.079903, 0.10513, 0.143977, 0.214297, 0.338762, 0.551663, 0.906585", \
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
            "0.0748994, 0.0862586, 0.0957476, 0.112879, 0.144967, 0.18856, 0.26004, 0.379308, 0.577675, 0.908243", \
            "0.104635, 0.115863, 0.125257, 0.142289, 0.174376, 0.218102, 0.289912, 0.409158, 0.607657, 0.938096", \
            "0.131669, 0.143412, 0.153032, 0.170125, 0.202102, 0.245657, 0.317154, 0.436441, 0.634987, 0.965459", \
            "0.170331, 0.183565, 0.193752, 0.211395, 0.243836, 0.287812, 0.359253, 0.478416, 0.676907, 1.00747", \
            "0.221831, 0.238076, 0.24986, 0.268798, 0.301592, 0.345313, 0.417061, 0.536816, 0.735227, 1.06547", \
            "0.287531, 0.308062, 0.322862, 0.345328, 0.380342, 0.424306, 0.495781, 0.615253, 0.813856, 1.14477", \
            "0.368037, 0.393952, 0.413109, 0.442014, 0.48389, 0.532847, 0.60665, 0.726377, 0.925023, 1.25591" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228707, 0.0329233, 0.0425108, 0.0626603, 0.105102, 0.166253, 0.269105, 0.441756, 0.729604, 1.20937", \
            "0.0233738, 0.0334495, 0.0429289, 0.0629036, 0.105195, 0.166226, 0.26912, 0.441761, 0.72952, 1.20934", \
            "0.0277816, 0.0370072, 0.045591, 0.0644708, 0.105832, 0.166459, 0.269114, 0.441747, 0.729572, 1.20933", \
            "0.0360421, 0.044931, 0.0523455, 0.0693678, 0.109076, 0.168348, 0.269848, 0.441844, 0.729609, 1.20941", \
            "0.0486976, 0.0586523, 0.0652759, 0.0793662, 0.114729, 0.171602, 0.271934, 0.443373, 0.730575, 1.20943", \
            "0.067212, 0.079007, 0.086213, 0.098748, 0.128632, 0.179758, 0.275382, 0.444872, 0.732232, 1.21121", \
            "0.094702, 0.107894, 0.116682, 0.130752, 0.157955, 0.201796, 0.288767, 0.451451, 0.735271, 1.21334" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101565, 0.123796, 0.141281, 0.171574, 0.208822, 0.266953, 0.362222, 0.5202, 0.783424", \
            "0.127785, 0.149876, 0.16741, 0.197747, 0.235065, 0.29329, 0.388733, 0.546951, 0.810167", \
            "0.155814, 0.177943, 0.194902, 0.225364, 0.262752, 0.321, 0.416407, 0.574639, 0.837923", \
            "0.197766, 0.222088, 0.239398, 0.271218, 0.309498, 0.368016, 0.46332, 0.62129, 0.884405", \
            "0.253988, 0.282076, 0.300768, 0.334748, 0.374275, 0.43408, 0.530851, 0.689166, 0.951871", \
            "0.327781, 0.361877, 0.38411, 0.422688, 0.464736, 0.525693, 0.622258, 0.781257, 1.04582", \
            "0.425099, 0.467521, 0.496531, 0.543446, 0.591613, 0.656799, 0.75532, 0.914476, 1.17831" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028169, 0.0465195, 0.0613581, 0.09118, 0.13387, 0.207023, 0.332813, 0.546032, 0.902123", \
            "0.0282737, 0.0468187, 0.0616211, 0.0912968, 0.13396, 0.207042, 0.332822, 0.546031, 0.902318", \
            "0.0310767, 0.0482021, 0.0625025, 0.0917547, 0.134205, 0.207091, 0.332852, 0.546077, 0.902321", \
            "0.0392968, 0.0557631, 0.0688601, 0.0965891, 0.137516, 0.20887, 0.333454, 0.546075, 0.902293", \
            "0.0523342, 0.0685022, 0.0796227, 0.104722, 0.143989, 0.214492, 0.337619, 0.548274, 0.902867", \
            "0.071181, 0.088208, 0.098269, 0.120101, 0.155244, 0.221042, 0.341478, 0.551923, 0.906585", \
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
            "0.0747055, 0.086025, 0.0954912, 0.112599, 0.144672, 0.188261, 0.259745, 0.379052, 0.57741, 0.90798", \
            "0.104496, 0.115694, 0.125071, 0.142084, 0.174154, 0.217878, 0.28968, 0.408938, 0.607437, 0.937891", \
            "0.131556, 0.143286, 0.152897, 0.169979, 0.201944, 0.245496, 0.31699, 0.436277, 0.63482, 0.965297", \
            "0.170238, 0.183464, 0.193647, 0.211283, 0.243717, 0.287689, 0.35913, 0.478291, 0.676786, 1.00735", \
            "0.221752, 0.237991, 0.249772, 0.268707, 0.301497, 0.345214, 0.416961, 0.536715, 0.735124, 1.06537", \
            "0.287459, 0.307985, 0.322783, 0.345246, 0.380258, 0.424221, 0.495694, 0.615166, 0.813767, 1.14468", \
            "0.367964, 0.393877, 0.413031, 0.441933, 0.483807, 0.530638, 0.602915, 0.7228, 0.921758, 1.25222" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192065, 0.0295341, 0.0398254, 0.0609355, 0.104466, 0.166226, 0.269092, 0.441755, 0.729593, 1.20939", \
            "0.0192495, 0.0295949, 0.0398911, 0.0609747, 0.104468, 0.166199, 0.269109, 0.441748, 0.729536, 1.20931", \
            "0.0217205, 0.0314561, 0.0412621, 0.0617347, 0.104693, 0.166259, 0.269107, 0.44174, 0.729573, 1.20932", \
            "0.0272084, 0.0360745, 0.045113, 0.0646411, 0.106849, 0.167635, 0.269842, 0.44184, 0.729609, 1.20941", \
            "0.0362906, 0.0453178, 0.0533276, 0.07049, 0.109839, 0.169483, 0.271494, 0.443372, 0.730574, 1.20942", \
            "0.049698, 0.06046, 0.068682, 0.083899, 0.118361, 0.174041, 0.273376, 0.444832, 0.732231, 1.21121", \
            "0.069856, 0.083309, 0.093405, 0.109514, 0.13972, 0.18885, 0.28221, 0.449813, 0.735271, 1.21334" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0945307, 0.12259, 0.141236, 0.171527, 0.208772, 0.266899, 0.362164, 0.52014, 0.783395", \
            "0.120976, 0.148798, 0.167409, 0.197745, 0.23506, 0.293281, 0.388724, 0.546944, 0.81016", \
            "0.147837, 0.176169, 0.194909, 0.225369, 0.262755, 0.320999, 0.416406, 0.574639, 0.83792", \
            "0.186758, 0.219059, 0.239267, 0.271235, 0.309511, 0.368027, 0.463329, 0.6213, 0.884414", \
            "0.239511, 0.277995, 0.300727, 0.334778, 0.374301, 0.434103, 0.530872, 0.689186, 0.951892", \
            "0.310592, 0.356998, 0.384153, 0.422728, 0.464772, 0.525724, 0.622286, 0.781284, 1.04585", \
            "0.407842, 0.463049, 0.496573, 0.543485, 0.591648, 0.65683, 0.755346, 0.914501, 1.17834" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0282183, 0.0465574, 0.0613666, 0.0911771, 0.133861, 0.207016, 0.33281, 0.545568, 0.90167", \
            "0.0283102, 0.0468541, 0.0616321, 0.0912921, 0.133952, 0.207035, 0.332818, 0.545584, 0.901798", \
            "0.0310969, 0.0482282, 0.0625099, 0.0917486, 0.134197, 0.207084, 0.332848, 0.54556, 0.90178", \
            "0.0393224, 0.0557835, 0.0688588, 0.0965764, 0.137504, 0.208861, 0.33345, 0.545595, 0.901609", \
            "0.0523671, 0.0685274, 0.0796209, 0.104707, 0.143973, 0.214479, 0.337611, 0.548056, 0.902334", \
            "0.07122, 0.088226, 0.098263, 0.120086, 0.155227, 0.221025, 0.341467, 0.551918, 0.905904", \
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
            "0.0701078, 0.0834755, 0.0937827, 0.11159, 0.14393, 0.187424, 0.258815, 0.377917, 0.576156, 0.906468", \
            "0.0993182, 0.112609, 0.122851, 0.140605, 0.172978, 0.216588, 0.288098, 0.407242, 0.60559, 0.935899", \
            "0.124119, 0.138698, 0.149442, 0.167505, 0.199937, 0.24346, 0.314826, 0.434006, 0.632389, 0.96275", \
            "0.15908, 0.176625, 0.188632, 0.207857, 0.241121, 0.285169, 0.356534, 0.475583, 0.673929, 1.00438", \
            "0.205557, 0.227644, 0.242325, 0.264209, 0.298946, 0.343082, 0.414722, 0.534355, 0.732573, 1.06285", \
            "0.265682, 0.293194, 0.311792, 0.338886, 0.378123, 0.423643, 0.495226, 0.614381, 0.813009, 1.14375", \
            "0.341709, 0.374873, 0.398168, 0.432831, 0.481662, 0.532826, 0.606633, 0.726361, 0.925006, 1.25589" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228257, 0.0328825, 0.0424932, 0.0626412, 0.105095, 0.166205, 0.268732, 0.441374, 0.729269, 1.20898", \
            "0.02336, 0.0334279, 0.0429147, 0.0628911, 0.105187, 0.166194, 0.268761, 0.441312, 0.729221, 1.20903", \
            "0.0277698, 0.0369979, 0.0455881, 0.0644675, 0.105827, 0.166455, 0.268814, 0.441282, 0.729243, 1.209", \
            "0.0360239, 0.0449178, 0.0523431, 0.0693724, 0.109077, 0.168348, 0.269778, 0.441516, 0.729267, 1.20909", \
            "0.0486745, 0.058635, 0.0652697, 0.0793717, 0.114735, 0.171606, 0.271936, 0.443163, 0.73019, 1.20901", \
            "0.067188, 0.078993, 0.086209, 0.098758, 0.128641, 0.179766, 0.275387, 0.444874, 0.731894, 1.2109", \
            "0.094684, 0.10789, 0.116687, 0.130768, 0.15797, 0.201808, 0.288776, 0.451457, 0.735056, 1.21295" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101668, 0.123928, 0.140378, 0.168614, 0.204701, 0.262333, 0.357642, 0.515884, 0.779519", \
            "0.127864, 0.149983, 0.166371, 0.19459, 0.230703, 0.28838, 0.383843, 0.542559, 0.806302", \
            "0.15587, 0.178012, 0.194405, 0.222649, 0.258789, 0.316479, 0.411898, 0.570304, 0.833852", \
            "0.19782, 0.222147, 0.239461, 0.268794, 0.30565, 0.363427, 0.45867, 0.616823, 0.880114", \
            "0.254039, 0.282131, 0.300824, 0.33108, 0.368414, 0.427099, 0.523734, 0.682205, 0.945118", \
            "0.327831, 0.361931, 0.383664, 0.41658, 0.455037, 0.513859, 0.609867, 0.769048, 1.03395", \
            "0.425153, 0.467578, 0.494717, 0.533897, 0.57627, 0.637386, 0.734376, 0.893742, 1.1582" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0226801, 0.039669, 0.0552779, 0.0863597, 0.130565, 0.205348, 0.332607, 0.546038, 0.902192", \
            "0.0226884, 0.0397569, 0.0553498, 0.0864034, 0.13056, 0.20535, 0.332602, 0.546037, 0.902322", \
            "0.0238036, 0.0402531, 0.0556652, 0.0865377, 0.130639, 0.205361, 0.332613, 0.546082, 0.902322", \
            "0.0291734, 0.045046, 0.0599852, 0.0901122, 0.133101, 0.20667, 0.332898, 0.546078, 0.902294", \
            "0.0380218, 0.0532164, 0.0666798, 0.0949679, 0.137177, 0.210832, 0.336436, 0.548276, 0.902867", \
            "0.051066, 0.067482, 0.079911, 0.105139, 0.143988, 0.214303, 0.338768, 0.551667, 0.906586", \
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
            "0.0747055, 0.086025, 0.0954912, 0.112599, 0.144672, 0.188261, 0.259745, 0.379052, 0.57741, 0.90798", \
            "0.104496, 0.115694, 0.125071, 0.142084, 0.174154, 0.217878, 0.28968, 0.408938, 0.607437, 0.937891", \
            "0.131556, 0.143286, 0.152897, 0.169979, 0.201944, 0.245496, 0.31699, 0.436277, 0.63482, 0.965297", \
            "0.170238, 0.183464, 0.193647, 0.211283, 0.243717, 0.287689, 0.35913, 0.478291, 0.676786, 1.00735", \
            "0.221752, 0.237991, 0.249772, 0.268707, 0.301497, 0.345214, 0.416961, 0.536715, 0.735124, 1.06537", \
            "0.287459, 0.307985, 0.322783, 0.345246, 0.380258, 0.424221, 0.495694, 0.615166, 0.813767, 1.14468", \
            "0.367964, 0.393877, 0.413031, 0.441933, 0.483807, 0.532826, 0.606633, 0.726361, 0.925006, 1.25589" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228257, 0.0328825, 0.0424932, 0.0626412, 0.105095, 0.166226, 0.269092, 0.441755, 0.729593, 1.20939", \
            "0.02336, 0.0334279, 0.0429147, 0.0628911, 0.105187, 0.166199, 0.269109, 0.441748, 0.729536, 1.20931", \
            "0.0277698, 0.0369979, 0.0455881, 0.0644675, 0.105827, 0.166455, 0.269107, 0.44174, 0.729573, 1.20932", \
            "0.0360239, 0.0449178, 0.0523431, 0.0693724, 0.109077, 0.168348, 0.269842, 0.44184, 0.729609, 1.20941", \
            "0.0486745, 0.058635, 0.0652697, 0.0793717, 0.114735, 0.171606, 0.271936, 0.443372, 0.730574, 1.20942", \
            "0.067188, 0.078993, 0.086209, 0.098758, 0.128641, 0.179766, 0.275387, 0.444874, 0.732231, 1.21121", \
            "0.094684, 0.10789, 0.116687, 0.130768, 0.15797, 0.201808, 0.288776, 0.451457, 0.735271, 1.21334" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101668, 0.123928, 0.141236, 0.171527, 0.208772, 0.266899, 0.362164, 0.52014, 0.783395", \
            "0.127864, 0.149983, 0.167409, 0.197745, 0.23506, 0.293281, 0.388724, 0.546944, 0.81016", \
            "0.15587, 0.178012, 0.194909, 0.225369, 0.262755, 0.320999, 0.416406, 0.574639, 0.83792", \
            "0.19782, 0.222147, 0.239461, 0.271235, 0.309511, 0.368027, 0.463329, 0.6213, 0.884414", \
            "0.254039, 0.282131, 0.300824, 0.334778, 0.374301, 0.434103, 0.530872, 0.689186, 0.951892", \
            "0.327831, 0.361931, 0.384153, 0.422728, 0.464772, 0.525724, 0.622286, 0.781284, 1.04585", \
            "0.425153, 0.467578, 0.496573, 0.543485, 0.591648, 0.65683, 0.755346, 0.914501, 1.17834" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0282183, 0.0465574, 0.0613666, 0.0911771, 0.133861, 0.207016, 0.33281, 0.546038, 0.902192", \
            "0.0283102, 0.0468541, 0.0616321, 0.0912921, 0.133952, 0.207035, 0.332818, 0.546037, 0.902322", \
            "0.0310969, 0.0482282, 0.0625099, 0.0917486, 0.134197, 0.207084, 0.332848, 0.546082, 0.902322", \
            "0.0393224, 0.0557835, 0.0688588, 0.0965764, 0.137504, 0.208861, 0.33345, 0.546078, 0.902294", \
            "0.0523671, 0.0685274, 0.0796209, 0.104707, 0.143973, 0.214479, 0.337611, 0.548276, 0.902867", \
            "0.07122, 0.088226, 0.098263, 0.120086, 0.155227, 0.221025, 0.341467, 0.551918, 0.906586", \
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
            "0.0788237, 0.0901442, 0.0996072, 0.116707, 0.14877, 0.192361, 0.263952, 0.383083, 0.581512, 0.911931", \
            "0.107891, 0.119151, 0.128565, 0.145614, 0.177687, 0.221414, 0.293162, 0.412323, 0.610788, 0.941296", \
            "0.133107, 0.14476, 0.154324, 0.171454, 0.203518, 0.247089, 0.31858, 0.43784, 0.636367, 0.966819", \
            "0.171392, 0.184341, 0.194546, 0.21228, 0.244716, 0.288509, 0.360039, 0.479247, 0.677765, 1.00836", \
            "0.223847, 0.239416, 0.251076, 0.27022, 0.303433, 0.34731, 0.418962, 0.538368, 0.736871, 1.06724", \
            "0.291848, 0.311499, 0.325938, 0.348363, 0.384015, 0.42857, 0.500271, 0.619742, 0.818147, 1.14859", \
            "0.381041, 0.405615, 0.423972, 0.452109, 0.493849, 0.5413, 0.614083, 0.734064, 0.93304, 1.26344" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192115, 0.0295209, 0.0398298, 0.0609229, 0.104458, 0.166216, 0.269071, 0.441723, 0.729507, 1.20929", \
            "0.0192848, 0.0296019, 0.0398893, 0.0609604, 0.104465, 0.166216, 0.269049, 0.441697, 0.729586, 1.20912", \
            "0.0208711, 0.0308386, 0.0408452, 0.0615418, 0.10474, 0.166306, 0.269131, 0.441768, 0.729567, 1.20932", \
            "0.0248794, 0.0345759, 0.0441304, 0.0640161, 0.106261, 0.167216, 0.269647, 0.441971, 0.729518, 1.20932", \
            "0.0324899, 0.0422997, 0.0512147, 0.0695218, 0.109473, 0.169024, 0.270725, 0.442697, 0.730246, 1.20959", \
            "0.044425, 0.05573, 0.06476, 0.081521, 0.117718, 0.17393, 0.273144, 0.444159, 0.731311, 1.21053", \
            "0.061129, 0.075062, 0.085711, 0.103235, 0.135974, 0.186915, 0.281063, 0.448695, 0.734154, 1.21232" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10785, 0.130055, 0.146471, 0.174678, 0.210761, 0.268372, 0.363685, 0.522285, 0.785921", \
            "0.134815, 0.156956, 0.173346, 0.201541, 0.237615, 0.29524, 0.39064, 0.549284, 0.81292", \
            "0.158543, 0.180793, 0.197233, 0.2255, 0.26163, 0.3193, 0.414688, 0.573088, 0.836668", \
            "0.19524, 0.219411, 0.236718, 0.265869, 0.302548, 0.360413, 0.455729, 0.613907, 0.877206", \
            "0.245655, 0.273274, 0.292195, 0.322911, 0.360485, 0.41903, 0.515003, 0.673439, 0.93667", \
            "0.312795, 0.346057, 0.367976, 0.401782, 0.441205, 0.500736, 0.596887, 0.755644, 1.01943", \
            "0.403683, 0.444505, 0.471266, 0.510853, 0.554363, 0.616822, 0.714624, 0.87414, 1.13823" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0226153, 0.0396045, 0.0552122, 0.0862894, 0.130492, 0.205316, 0.332472, 0.54589, 0.902218", \
            "0.0226262, 0.0396629, 0.0552463, 0.0863295, 0.130508, 0.205339, 0.332485, 0.545933, 0.902275", \
            "0.0233983, 0.0401133, 0.0555911, 0.0865124, 0.130599, 0.205372, 0.332595, 0.546036, 0.902226", \
            "0.0271199, 0.0438203, 0.0589278, 0.0891855, 0.132483, 0.206484, 0.333097, 0.546225, 0.902336", \
            "0.0339953, 0.0508806, 0.0654212, 0.0944425, 0.136583, 0.209502, 0.335241, 0.547621, 0.902996", \
            "0.045199, 0.063379, 0.077491, 0.104716, 0.144444, 0.214562, 0.338129, 0.549668, 0.904922", \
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
            "0.111138, 0.12249, 0.131969, 0.149102, 0.181239, 0.224994, 0.296582, 0.415783, 0.614164, 0.944732", \
            "0.142177, 0.153526, 0.162994, 0.180105, 0.2122, 0.255851, 0.327434, 0.446611, 0.644976, 0.975543", \
            "0.164359, 0.175722, 0.185194, 0.202303, 0.234403, 0.278052, 0.349675, 0.468836, 0.667269, 0.997802", \
            "0.194977, 0.20637, 0.215849, 0.232965, 0.265065, 0.308681, 0.380131, 0.499288, 0.697723, 1.02824", \
            "0.235717, 0.2472, 0.256715, 0.273859, 0.305982, 0.349647, 0.42123, 0.540448, 0.738711, 1.06939", \
            "0.287736, 0.29953, 0.309183, 0.326437, 0.358628, 0.402287, 0.473795, 0.592735, 0.790902, 1.12103", \
            "0.350228, 0.362834, 0.372877, 0.390474, 0.422854, 0.466633, 0.538353, 0.657381, 0.855545, 1.18555" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01935, 0.0296542, 0.0399491, 0.061023, 0.104517, 0.166203, 0.269089, 0.441738, 0.729586, 1.20933", \
            "0.0193524, 0.0296652, 0.0399565, 0.0610121, 0.104524, 0.166231, 0.269119, 0.44178, 0.729571, 1.20939", \
            "0.0194642, 0.0297443, 0.0400066, 0.0610627, 0.104504, 0.166251, 0.269066, 0.441685, 0.729619, 1.20919", \
            "0.0196203, 0.0298994, 0.0401451, 0.0611607, 0.104608, 0.166312, 0.269207, 0.441815, 0.7296, 1.20941", \
            "0.0200613, 0.0302595, 0.0404379, 0.061366, 0.104682, 0.166332, 0.269184, 0.441745, 0.729595, 1.20942", \
            "0.021223, 0.031247, 0.041269, 0.061946, 0.105024, 0.166523, 0.269193, 0.441739, 0.729538, 1.20928", \
            "0.023866, 0.033618, 0.043302, 0.063403, 0.105869, 0.16697, 0.269496, 0.441951, 0.729512, 1.20907" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.13374, 0.155984, 0.172431, 0.200696, 0.2369, 0.294697, 0.389988, 0.548356, 0.812132", \
            "0.165255, 0.187485, 0.203916, 0.23213, 0.268216, 0.325845, 0.421187, 0.579521, 0.843281", \
            "0.187827, 0.21005, 0.226483, 0.254718, 0.290811, 0.34845, 0.443899, 0.602585, 0.866262", \
            "0.220433, 0.242672, 0.259114, 0.287375, 0.323507, 0.381151, 0.476385, 0.634464, 0.897782", \
            "0.266333, 0.288579, 0.305031, 0.333313, 0.369475, 0.427205, 0.522651, 0.680836, 0.944075", \
            "0.330304, 0.352762, 0.369305, 0.397688, 0.433922, 0.491735, 0.587411, 0.746238, 1.0096", \
            "0.418505, 0.441916, 0.45887, 0.48765, 0.524087, 0.581922, 0.677352, 0.835649, 1.09898" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0226649, 0.0396711, 0.0552595, 0.0863207, 0.130531, 0.20528, 0.332488, 0.545884, 0.902034", \
            "0.0226797, 0.0396804, 0.0552859, 0.0863616, 0.130526, 0.20536, 0.332592, 0.545995, 0.902283", \
            "0.0226877, 0.039705, 0.055296, 0.086361, 0.13056, 0.205331, 0.332564, 0.545925, 0.902312", \
            "0.0227469, 0.0397718, 0.0553531, 0.0864199, 0.13062, 0.205424, 0.332683, 0.546042, 0.902407", \
            "0.0228859, 0.0398934, 0.0554546, 0.0864863, 0.130638, 0.205401, 0.332684, 0.546118, 0.902233", \
            "0.023557, 0.040449, 0.055911, 0.086805, 0.130839, 0.205553, 0.332706, 0.545981, 0.902251", \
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
            "0.111138, 0.12249, 0.131969, 0.149102, 0.181239, 0.224994, 0.296582, 0.415783, 0.614164, 0.944732", \
            "0.142177, 0.153526, 0.162994, 0.180105, 0.2122, 0.255851, 0.327434, 0.446611, 0.644976, 0.975543", \
            "0.164359, 0.175722, 0.185194, 0.202303, 0.234403, 0.278052, 0.349675, 0.468836, 0.667269, 0.997802", \
            "0.194977, 0.20637, 0.215849, 0.232965, 0.265065, 0.308681, 0.380131, 0.499288, 0.697723, 1.02824", \
            "0.235717, 0.2472, 0.256715, 0.273859, 0.305982, 0.349647, 0.42123, 0.540448, 0.738711, 1.06939", \
            "0.291848, 0.311499, 0.325938, 0.348363, 0.384015, 0.42857, 0.500271, 0.619742, 0.818147, 1.14859", \
            "0.381041, 0.405615, 0.423972, 0.452109, 0.493849, 0.5413, 0.614083, 0.734064, 0.93304, 1.26344" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01935, 0.0296542, 0.0399491, 0.061023, 0.104517, 0.166216, 0.269089, 0.441738, 0.729586, 1.20933", \
            "0.0193524, 0.0296652, 0.0399565, 0.0610121, 0.104524, 0.166231, 0.269119, 0.44178, 0.729586, 1.20939", \
            "0.0208711, 0.0308386, 0.0408452, 0.0615418, 0.10474, 0.166306, 0.269131, 0.441768, 0.729619, 1.20932", \
            "0.0248794, 0.0345759, 0.0441304, 0.0640161, 0.106261, 0.167216, 0.269647, 0.441971, 0.7296, 1.20941", \
            "0.0324899, 0.0422997, 0.0512147, 0.0695218, 0.109473, 0.169024, 0.270725, 0.442697, 0.730246, 1.20959", \
            "0.044425, 0.05573, 0.06476, 0.081521, 0.117718, 0.17393, 0.273144, 0.444159, 0.731311, 1.21053", \
            "0.061129, 0.075062, 0.085711, 0.103235, 0.135974, 0.186915, 0.281063, 0.448695, 0.734154, 1.21232" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.13374, 0.155984, 0.172431, 0.200696, 0.2369, 0.294697, 0.389988, 0.548356, 0.812132", \
            "0.165255, 0.187485, 0.203916, 0.23213, 0.268216, 0.325845, 0.421187, 0.579521, 0.843281", \
            "0.187827, 0.21005, 0.226483, 0.254718, 0.290811, 0.34845, 0.443899, 0.602585, 0.866262", \
            "0.220433, 0.242672, 0.259114, 0.287375, 0.323507, 0.381151, 0.476385, 0.634464, 0.897782", \
            "0.266333, 0.288579, 0.305031, 0.333313, 0.369475, 0.427205, 0.522651, 0.680836, 0.944075", \
            "0.330304, 0.352762, 0.369305, 0.401782, 0.441205, 0.500736, 0.596887, 0.755644, 1.01943", \
            "0.418505, 0.444505, 0.471266, 0.510853, 0.554363, 0.616822, 0.714624, 0.87414, 1.13823" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0226649, 0.0396711, 0.0552595, 0.0863207, 0.130531, 0.205316, 0.332488, 0.54589, 0.902218", \
            "0.0226797, 0.0396804, 0.0552859, 0.0863616, 0.130526, 0.20536, 0.332592, 0.545995, 0.902283", \
            "0.0233983, 0.0401133, 0.0555911, 0.0865124, 0.130599, 0.205372, 0.332595, 0.546036, 0.902312", \
            "0.0271199, 0.0438203, 0.0589278, 0.0891855, 0.132483, 0.206484, 0.333097, 0.546225, 0.902407", \
            "0.0339953, 0.0508806, 0.0654212, 0.0944425, 0.136583, 0.209502, 0.335241, 0.547621, 0.902996", \
            "0.045199, 0.063379, 0.077491, 0.104716, 0.144444, 0.214562, 0.338129, 0.549668, 0.904922", \
            "0.061313, 0.082655, 0.097593, 0.123839, 0.160835, 0.226941, 0.346282, 0.554512, 0.907895" \
          );
        }
      }
    }
  }
}
