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
            "0.0749002, 0.086261, 0.0957507, 0.112888, 0.14501, 0.188722, 0.260449, 0.379645, 0.578058, 0.908596", \
            "0.104633, 0.115856, 0.125241, 0.14225, 0.174261, 0.217839, 0.289337, 0.408644, 0.607117, 0.937565", \
            "0.131669, 0.143412, 0.153032, 0.170117, 0.202087, 0.245633, 0.317095, 0.436374, 0.634894, 0.965483", \
            "0.170331, 0.183565, 0.193752, 0.211395, 0.243836, 0.287812, 0.359228, 0.478395, 0.676827, 1.00738", \
            "0.221831, 0.238076, 0.24986, 0.268798, 0.301594, 0.345313, 0.417061, 0.536816, 0.735162, 1.0654", \
            "0.287533, 0.308062, 0.322862, 0.345329, 0.38034, 0.424308, 0.495782, 0.615253, 0.813856, 1.14466", \
            "0.368038, 0.393951, 0.413105, 0.442011, 0.483889, 0.530719, 0.603, 0.722883, 0.921842, 1.2523" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0193204, 0.0296361, 0.0399211, 0.0609994, 0.104495, 0.166239, 0.269084, 0.441699, 0.729619, 1.20926", \
            "0.0193187, 0.0296652, 0.0399532, 0.0610315, 0.104523, 0.166275, 0.269157, 0.441739, 0.72961, 1.20938", \
            "0.0217549, 0.0314929, 0.0412966, 0.0617548, 0.104687, 0.166272, 0.269097, 0.441752, 0.729521, 1.20913", \
            "0.0272353, 0.0360996, 0.0451367, 0.0646643, 0.106859, 0.167618, 0.269775, 0.441734, 0.729485, 1.20939", \
            "0.036313, 0.0453386, 0.0533474, 0.0705054, 0.109856, 0.169494, 0.271499, 0.443336, 0.73035, 1.20912", \
            "0.049724, 0.060477, 0.068702, 0.083917, 0.11839, 0.174051, 0.273382, 0.444834, 0.732073, 1.21094", \
            "0.069863, 0.083316, 0.093422, 0.109552, 0.139726, 0.188858, 0.282217, 0.449817, 0.735272, 1.21334" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0946221, 0.122635, 0.141277, 0.171572, 0.208827, 0.266987, 0.362376, 0.520606, 0.783849", \
            "0.121021, 0.148794, 0.167397, 0.197713, 0.235, 0.293186, 0.388512, 0.546562, 0.809607", \
            "0.147864, 0.17616, 0.194894, 0.225339, 0.262697, 0.320901, 0.416223, 0.57428, 0.837413", \
            "0.186765, 0.219037, 0.239247, 0.271218, 0.30949, 0.367989, 0.463293, 0.621234, 0.884334", \
            "0.239504, 0.277958, 0.300692, 0.334748, 0.374275, 0.434081, 0.530851, 0.689139, 0.951849", \
            "0.31057, 0.356952, 0.38411, 0.422688, 0.464736, 0.525694, 0.622261, 0.781257, 1.04582", \
            "0.407814, 0.463005, 0.496529, 0.543451, 0.591613, 0.656799, 0.755323, 0.914476, 1.17831" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0281757, 0.0465112, 0.0613768, 0.0911715, 0.133888, 0.207026, 0.332844, 0.545549, 0.901786", \
            "0.0282677, 0.0467899, 0.0615731, 0.0912457, 0.133931, 0.207078, 0.332959, 0.545631, 0.901832", \
            "0.0310706, 0.0481897, 0.0624868, 0.0917317, 0.134157, 0.207121, 0.332921, 0.545718, 0.901763", \
            "0.0392972, 0.055763, 0.0688596, 0.096573, 0.137488, 0.20884, 0.333397, 0.545701, 0.901697", \
            "0.0523341, 0.0684975, 0.0796202, 0.104724, 0.143991, 0.214491, 0.337518, 0.547983, 0.901953", \
            "0.071181, 0.088208, 0.098268, 0.120097, 0.155251, 0.221049, 0.341479, 0.551925, 0.905827", \
            "0.098834, 0.116908, 0.127771, 0.148559, 0.179674, 0.2389, 0.351996, 0.556436, 0.908791" \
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
            "0.0699519, 0.0833433, 0.0936567, 0.111474, 0.143832, 0.187368, 0.258749, 0.377909, 0.576206, 0.906533", \
            "0.0992606, 0.112562, 0.1228, 0.140541, 0.172875, 0.216403, 0.287774, 0.406931, 0.605266, 0.93558", \
            "0.124094, 0.138683, 0.149426, 0.167487, 0.199909, 0.243419, 0.31476, 0.433892, 0.632293, 0.962753", \
            "0.159073, 0.176631, 0.188638, 0.207861, 0.241125, 0.285173, 0.35652, 0.475553, 0.673841, 1.00428", \
            "0.205564, 0.227664, 0.242345, 0.264227, 0.298962, 0.343098, 0.414737, 0.53437, 0.732531, 1.06271", \
            "0.2657, 0.293227, 0.31182, 0.338912, 0.378147, 0.423665, 0.495248, 0.614402, 0.81303, 1.14366", \
            "0.341738, 0.374904, 0.398192, 0.432857, 0.481685, 0.532848, 0.606651, 0.726377, 0.925024, 1.25583" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228702, 0.0329278, 0.0425085, 0.0626534, 0.105115, 0.166217, 0.268749, 0.441337, 0.729161, 1.20909", \
            "0.023367, 0.0334365, 0.0429131, 0.0628864, 0.105181, 0.166271, 0.268786, 0.441382, 0.729266, 1.20904", \
            "0.0277815, 0.0370054, 0.0455858, 0.0644613, 0.105809, 0.16645, 0.268807, 0.441393, 0.729105, 1.20885", \
            "0.0360418, 0.0449309, 0.0523448, 0.069368, 0.109066, 0.168331, 0.269703, 0.441437, 0.72919, 1.20889", \
            "0.048698, 0.0586539, 0.0652753, 0.0793589, 0.114732, 0.171601, 0.271935, 0.443132, 0.730064, 1.20878", \
            "0.067211, 0.079008, 0.086212, 0.098752, 0.128632, 0.179761, 0.275387, 0.444872, 0.73172, 1.21064", \
            "0.094701, 0.107889, 0.116672, 0.130761, 0.15796, 0.201797, 0.288769, 0.45146, 0.735056, 1.21295" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101565, 0.123795, 0.140229, 0.168444, 0.204516, 0.262145, 0.357528, 0.516155, 0.779885", \
            "0.127784, 0.149868, 0.166233, 0.194417, 0.230495, 0.288131, 0.38345, 0.541655, 0.804915", \
            "0.155814, 0.177939, 0.194316, 0.222533, 0.258636, 0.316271, 0.411572, 0.569816, 0.833116", \
            "0.197766, 0.222088, 0.239398, 0.268722, 0.305567, 0.363329, 0.458561, 0.616698, 0.879966", \
            "0.253988, 0.282076, 0.300769, 0.331021, 0.368351, 0.427031, 0.523665, 0.682117, 0.945007", \
            "0.327781, 0.361872, 0.383608, 0.416524, 0.454977, 0.513799, 0.609805, 0.768987, 1.03389", \
            "0.425099, 0.467521, 0.494659, 0.533837, 0.576214, 0.637328, 0.734316, 0.893653, 1.15814" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0226198, 0.0396274, 0.055226, 0.0863136, 0.130526, 0.205341, 0.332531, 0.545926, 0.90226", \
            "0.0226329, 0.039691, 0.0552808, 0.0863287, 0.130556, 0.2054, 0.332659, 0.546092, 0.90242", \
            "0.0237837, 0.0402207, 0.0556166, 0.0865007, 0.130598, 0.205366, 0.332669, 0.546164, 0.902228", \
            "0.0291592, 0.0450334, 0.0599657, 0.0900888, 0.133038, 0.206577, 0.33286, 0.545957, 0.90233", \
            "0.038011, 0.0532067, 0.0666789, 0.0949559, 0.137165, 0.21082, 0.336331, 0.548143, 0.902437", \
            "0.051051, 0.067465, 0.079904, 0.105124, 0.143994, 0.214301, 0.338757, 0.551664, 0.906261", \
            "0.070752, 0.090491, 0.103708, 0.126982, 0.16162, 0.226562, 0.346096, 0.555044, 0.909362" \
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
            "0.0749002, 0.086261, 0.0957507, 0.112888, 0.14501, 0.188722, 0.260449, 0.379645, 0.578058, 0.908596", \
            "0.104633, 0.115856, 0.125241, 0.14225, 0.174261, 0.217839, 0.289337, 0.408644, 0.607117, 0.937565", \
            "0.131669, 0.143412, 0.153032, 0.170117, 0.202087, 0.245633, 0.317095, 0.436374, 0.634894, 0.965483", \
            "0.170331, 0.183565, 0.193752, 0.211395, 0.243836, 0.287812, 0.359228, 0.478395, 0.676827, 1.00738", \
            "0.221831, 0.238076, 0.24986, 0.268798, 0.301594, 0.345313, 0.417061, 0.536816, 0.735162, 1.0654", \
            "0.287533, 0.308062, 0.322862, 0.345329, 0.38034, 0.424308, 0.495782, 0.615253, 0.813856, 1.14466", \
            "0.368038, 0.393951, 0.413105, 0.442011, 0.483889, 0.532848, 0.606651, 0.726377, 0.925024, 1.25583" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228702, 0.0329278, 0.0425085, 0.0626534, 0.105115, 0.166239, 0.269084, 0.441699, 0.729619, 1.20926", \
            "0.023367, 0.0334365, 0.0429131, 0.0628864, 0.105181, 0.166275, 0.269157, 0.441739, 0.72961, 1.20938", \
            "0.0277815, 0.0370054, 0.0455858, 0.0644613, 0.105809, 0.16645, 0.269097, 0.441752, 0.729521, 1.20913", \
            "0.0360418, 0.0449309, 0.0523448, 0.069368, 0.109066, 0.168331, 0.269775, 0.441734, 0.729485, 1.20939", \
            "0.048698, 0.0586539, 0.0652753, 0.0793589, 0.114732, 0.171601, 0.271935, 0.443336, 0.73035, 1.20912", \
            "0.067211, 0.079008, 0.086212, 0.098752, 0.128632, 0.179761, 0.275387, 0.444872, 0.732073, 1.21094", \
            "0.094701, 0.107889, 0.116672, 0.130761, 0.15796, 0.201797, 0.288769, 0.45146, 0.735272, 1.21334" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101565, 0.123795, 0.141277, 0.171572, 0.208827, 0.266987, 0.362376, 0.520606, 0.783849", \
            "0.127784, 0.149868, 0.167397, 0.197713, 0.235, 0.293186, 0.388512, 0.546562, 0.809607", \
            "0.155814, 0.177939, 0.194894, 0.225339, 0.262697, 0.320901, 0.416223, 0.57428, 0.837413", \
            "0.197766, 0.222088, 0.239398, 0.271218, 0.30949, 0.367989, 0.463293, 0.621234, 0.884334", \
            "0.253988, 0.282076, 0.300769, 0.334748, 0.374275, 0.434081, 0.530851, 0.689139, 0.951849", \
            "0.327781, 0.361872, 0.38411, 0.422688, 0.464736, 0.525694, 0.622261, 0.781257, 1.04582", \
            "0.425099, 0.467521, 0.496529, 0.543451, 0.591613, 0.656799, 0.755323, 0.914476, 1.17831" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0281757, 0.0465112, 0.0613768, 0.0911715, 0.133888, 0.207026, 0.332844, 0.545926, 0.90226", \
            "0.0282677, 0.0467899, 0.0615731, 0.0912457, 0.133931, 0.207078, 0.332959, 0.546092, 0.90242", \
            "0.0310706, 0.0481897, 0.0624868, 0.0917317, 0.134157, 0.207121, 0.332921, 0.546164, 0.902228", \
            "0.0392972, 0.055763, 0.0688596, 0.096573, 0.137488, 0.20884, 0.333397, 0.545957, 0.90233", \
            "0.0523341, 0.0684975, 0.0796202, 0.104724, 0.143991, 0.214491, 0.337518, 0.548143, 0.902437", \
            "0.071181, 0.088208, 0.098268, 0.120097, 0.155251, 0.221049, 0.341479, 0.551925, 0.906261", \
            "0.098834, 0.116908, 0.127771, 0.148559, 0.179674, 0.2389, 0.351996, 0.556436, 0.909362" \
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
            "0.0747062, 0.0860272, 0.0954946, 0.112608, 0.14471, 0.188419, 0.260137, 0.379305, 0.57773, 0.90825", \
            "0.104494, 0.115687, 0.125055, 0.142043, 0.17404, 0.217613, 0.289112, 0.408417, 0.606888, 0.937333", \
            "0.131556, 0.143286, 0.152897, 0.16997, 0.20193, 0.245473, 0.316933, 0.43621, 0.634731, 0.965319", \
            "0.170238, 0.183464, 0.193647, 0.211283, 0.243717, 0.287689, 0.359105, 0.478271, 0.676702, 1.00722", \
            "0.221752, 0.237991, 0.249772, 0.268707, 0.301499, 0.345214, 0.416961, 0.536715, 0.73508, 1.0653", \
            "0.287462, 0.307985, 0.322783, 0.345247, 0.380256, 0.424223, 0.495695, 0.615166, 0.813767, 1.14457", \
            "0.367966, 0.393876, 0.413028, 0.44193, 0.483807, 0.530635, 0.602916, 0.722799, 0.921758, 1.25222" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192122, 0.0295324, 0.0398238, 0.0609285, 0.104443, 0.166215, 0.269069, 0.441671, 0.729614, 1.20919", \
            "0.0192551, 0.0295887, 0.0398809, 0.0609719, 0.104483, 0.166255, 0.269142, 0.441738, 0.729609, 1.20938", \
            "0.0217199, 0.0314576, 0.0412579, 0.061716, 0.104659, 0.166257, 0.269084, 0.441749, 0.729515, 1.20913", \
            "0.0272085, 0.0360743, 0.0451142, 0.0646421, 0.106839, 0.167606, 0.269769, 0.441731, 0.729389, 1.20932", \
            "0.0362899, 0.0453162, 0.0533253, 0.0704921, 0.109844, 0.169486, 0.271495, 0.443335, 0.730349, 1.20911", \
            "0.049705, 0.060459, 0.068686, 0.083902, 0.11838, 0.174046, 0.273376, 0.444832, 0.732071, 1.21094", \
            "0.069844, 0.083295, 0.093408, 0.109539, 0.139716, 0.188852, 0.282215, 0.449816, 0.735271, 1.21334" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0945302, 0.122588, 0.141232, 0.171525, 0.208777, 0.266936, 0.362323, 0.520554, 0.783829", \
            "0.120976, 0.148792, 0.167397, 0.197711, 0.234995, 0.293178, 0.388502, 0.546552, 0.809598", \
            "0.147837, 0.176165, 0.1949, 0.225344, 0.2627, 0.3209, 0.416221, 0.574278, 0.837411", \
            "0.186758, 0.219059, 0.239267, 0.271235, 0.309504, 0.368, 0.463302, 0.621243, 0.884344", \
            "0.239511, 0.277995, 0.300727, 0.334778, 0.374301, 0.434103, 0.530872, 0.68916, 0.95187", \
            "0.310591, 0.356998, 0.384153, 0.422728, 0.464772, 0.525724, 0.622289, 0.781284, 1.04585", \
            "0.407851, 0.463051, 0.496571, 0.543489, 0.591649, 0.65683, 0.755349, 0.9145, 1.17834" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0282213, 0.0465511, 0.0613877, 0.0911662, 0.133879, 0.207019, 0.332839, 0.545552, 0.90177", \
            "0.0283057, 0.0468259, 0.0615836, 0.0912409, 0.133923, 0.207071, 0.332954, 0.545629, 0.901832", \
            "0.0310911, 0.0482153, 0.0624942, 0.0917258, 0.134148, 0.207113, 0.332916, 0.545716, 0.901763", \
            "0.0393228, 0.0557834, 0.0688583, 0.0965606, 0.137477, 0.208831, 0.333392, 0.5457, 0.901696", \
            "0.0523671, 0.0685172, 0.0796185, 0.104709, 0.143974, 0.214479, 0.33751, 0.547981, 0.901953", \
            "0.071219, 0.088227, 0.098263, 0.120083, 0.155235, 0.221032, 0.341468, 0.55192, 0.905827", \
            "0.098868, 0.116913, 0.127757, 0.148544, 0.179655, 0.238881, 0.35198, 0.556428, 0.908788" \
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
            "0.0701085, 0.083477, 0.0937837, 0.111595, 0.14395, 0.187488, 0.258872, 0.378025, 0.576322, 0.906664", \
            "0.0993185, 0.112606, 0.12284, 0.140576, 0.172906, 0.216433, 0.287804, 0.406962, 0.605297, 0.935611", \
            "0.124119, 0.138698, 0.149442, 0.167501, 0.199919, 0.243428, 0.314769, 0.433901, 0.632302, 0.962762", \
            "0.15908, 0.176625, 0.188632, 0.207857, 0.241121, 0.285168, 0.356515, 0.475548, 0.673836, 1.00427", \
            "0.205557, 0.227644, 0.242325, 0.264209, 0.298946, 0.343083, 0.414722, 0.534355, 0.732515, 1.06269", \
            "0.265681, 0.293197, 0.311792, 0.338886, 0.378123, 0.423644, 0.495228, 0.614381, 0.813009, 1.14363", \
            "0.341709, 0.374871, 0.398163, 0.432831, 0.481662, 0.532828, 0.606634, 0.726361, 0.925007, 1.25581" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228295, 0.0328963, 0.0424795, 0.0626405, 0.105103, 0.166211, 0.268749, 0.441344, 0.729143, 1.20909", \
            "0.0233556, 0.0334181, 0.0428989, 0.0628759, 0.105174, 0.166267, 0.268787, 0.441381, 0.729265, 1.20904", \
            "0.0277698, 0.0369955, 0.0455826, 0.064458, 0.105803, 0.166447, 0.268806, 0.441393, 0.729106, 1.20885", \
            "0.0360237, 0.0449177, 0.0523424, 0.0693726, 0.109067, 0.168331, 0.269702, 0.441436, 0.729189, 1.20889", \
            "0.0486749, 0.0586373, 0.0652691, 0.0793644, 0.11474, 0.171604, 0.271937, 0.443132, 0.730063, 1.2088", \
            "0.067187, 0.078994, 0.086209, 0.098762, 0.128641, 0.17977, 0.275391, 0.444874, 0.73172, 1.21064", \
            "0.094684, 0.107884, 0.116675, 0.130776, 0.157975, 0.201809, 0.288778, 0.451466, 0.735057, 1.21295" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101668, 0.123927, 0.140376, 0.168609, 0.204693, 0.262329, 0.357718, 0.516351, 0.780094", \
            "0.127863, 0.149976, 0.166356, 0.194558, 0.230646, 0.288286, 0.38361, 0.541816, 0.805076", \
            "0.15587, 0.178008, 0.194396, 0.222627, 0.25874, 0.31638, 0.411684, 0.569928, 0.833229", \
            "0.19782, 0.222147, 0.239461, 0.268794, 0.305643, 0.363409, 0.458644, 0.616781, 0.88005", \
            "0.254039, 0.282131, 0.300825, 0.33108, 0.368414, 0.427098, 0.523734, 0.682186, 0.945076", \
            "0.327831, 0.361926, 0.383664, 0.416581, 0.455034, 0.513859, 0.609866, 0.769048, 1.03395", \
            "0.425153, 0.467578, 0.494716, 0.533895, 0.576273, 0.637387, 0.734376, 0.893714, 1.1582" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0226717, 0.0396703, 0.0552801, 0.0863612, 0.130564, 0.205366, 0.332548, 0.545925, 0.902263", \
            "0.0226791, 0.0397428, 0.0553341, 0.0863734, 0.130595, 0.205452, 0.332674, 0.546094, 0.902423", \
            "0.0238013, 0.0402525, 0.0556509, 0.0865384, 0.130628, 0.205385, 0.332678, 0.546169, 0.902227", \
            "0.0291729, 0.0450471, 0.0599849, 0.090107, 0.133053, 0.206589, 0.332868, 0.545959, 0.902331", \
            "0.0380243, 0.0532161, 0.0666874, 0.0949684, 0.137178, 0.210832, 0.336337, 0.548146, 0.902438", \
            "0.051065, 0.067478, 0.079912, 0.105132, 0.144001, 0.214307, 0.338763, 0.551668, 0.906261", \
            "0.070764, 0.090501, 0.103717, 0.126988, 0.161623, 0.226567, 0.346098, 0.555046, 0.909363" \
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
            "0.0747062, 0.0860272, 0.0954946, 0.112608, 0.14471, 0.188419, 0.260137, 0.379305, 0.57773, 0.90825", \
            "0.104494, 0.115687, 0.125055, 0.142043, 0.17404, 0.217613, 0.289112, 0.408417, 0.606888, 0.937333", \
            "0.131556, 0.143286, 0.152897, 0.16997, 0.20193, 0.245473, 0.316933, 0.43621, 0.634731, 0.965319", \
            "0.170238, 0.183464, 0.193647, 0.211283, 0.243717, 0.287689, 0.359105, 0.478271, 0.676702, 1.00722", \
            "0.221752, 0.237991, 0.249772, 0.268707, 0.301499, 0.345214, 0.416961, 0.536715, 0.73508, 1.0653", \
            "0.287462, 0.307985, 0.322783, 0.345247, 0.380256, 0.424223, 0.495695, 0.615166, 0.813767, 1.14457", \
            "0.367966, 0.393876, 0.413028, 0.44193, 0.483807, 0.532828, 0.606634, 0.726361, 0.925007, 1.25581" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228295, 0.0328963, 0.0424795, 0.0626405, 0.105103, 0.166215, 0.269069, 0.441671, 0.729614, 1.20919", \
            "0.0233556, 0.0334181, 0.0428989, 0.0628759, 0.105174, 0.166267, 0.269142, 0.441738, 0.729609, 1.20938", \
            "0.0277698, 0.0369955, 0.0455826, 0.064458, 0.105803, 0.166447, 0.269084, 0.441749, 0.729515, 1.20913", \
            "0.0360237, 0.0449177, 0.0523424, 0.0693726, 0.109067, 0.168331, 0.269769, 0.441731, 0.729389, 1.20932", \
            "0.0486749, 0.0586373, 0.0652691, 0.0793644, 0.11474, 0.171604, 0.271937, 0.443335, 0.730349, 1.20911", \
            "0.067187, 0.078994, 0.086209, 0.098762, 0.128641, 0.17977, 0.275391, 0.444874, 0.732071, 1.21094", \
            "0.094684, 0.107884, 0.116675, 0.130776, 0.157975, 0.201809, 0.288778, 0.451466, 0.735271, 1.21334" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101668, 0.123927, 0.141232, 0.171525, 0.208777, 0.266936, 0.362323, 0.520554, 0.783829", \
            "0.127863, 0.149976, 0.167397, 0.197711, 0.234995, 0.293178, 0.388502, 0.546552, 0.809598", \
            "0.15587, 0.178008, 0.1949, 0.225344, 0.2627, 0.3209, 0.416221, 0.574278, 0.837411", \
            "0.19782, 0.222147, 0.239461, 0.271235, 0.309504, 0.368, 0.463302, 0.621243, 0.884344", \
            "0.254039, 0.282131, 0.300825, 0.334778, 0.374301, 0.434103, 0.530872, 0.68916, 0.95187", \
            "0.327831, 0.361926, 0.384153, 0.422728, 0.464772, 0.525724, 0.622289, 0.781284, 1.04585", \
            "0.425153, 0.467578, 0.496571, 0.543489, 0.591649, 0.65683, 0.755349, 0.9145, 1.17834" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0282213, 0.0465511, 0.0613877, 0.0911662, 0.133879, 0.207019, 0.332839, 0.545925, 0.902263", \
            "0.0283057, 0.0468259, 0.0615836, 0.0912409, 0.133923, 0.207071, 0.332954, 0.546094, 0.902423", \
            "0.0310911, 0.0482153, 0.0624942, 0.0917258, 0.134148, 0.207113, 0.332916, 0.546169, 0.902227", \
            "0.0393228, 0.0557834, 0.0688583, 0.0965606, 0.137477, 0.208831, 0.333392, 0.545959, 0.902331", \
            "0.0523671, 0.0685172, 0.0796185, 0.104709, 0.143974, 0.214479, 0.33751, 0.548146, 0.902438", \
            "0.071219, 0.088227, 0.098263, 0.120083, 0.155235, 0.221032, 0.341468, 0.55192, 0.906261", \
            "0.098868, 0.116913, 0.127757, 0.148544, 0.179655, 0.238881, 0.35198, 0.556428, 0.909363" \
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
            "0.107889, 0.119146, 0.12855, 0.145576, 0.177578, 0.221133, 0.292617, 0.411868, 0.610338, 0.940798", \
            "0.133107, 0.14476, 0.154324, 0.171448, 0.203497, 0.247066, 0.318519, 0.437775, 0.636263, 0.966837", \
            "0.171393, 0.184341, 0.194546, 0.212282, 0.244716, 0.288509, 0.360012, 0.479274, 0.67766, 1.00816", \
            "0.223848, 0.239417, 0.251076, 0.27022, 0.303434, 0.34731, 0.418962, 0.538368, 0.736821, 1.06717", \
            "0.291848, 0.311498, 0.325939, 0.348363, 0.384015, 0.428571, 0.500273, 0.619742, 0.818147, 1.14847", \
            "0.381044, 0.40561, 0.423972, 0.452109, 0.49385, 0.541302, 0.614084, 0.734067, 0.93304, 1.26354" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192044, 0.0295191, 0.039824, 0.0609316, 0.104439, 0.166205, 0.269088, 0.441731, 0.729575, 1.2093", \
            "0.0192788, 0.029603, 0.0398934, 0.0609721, 0.104474, 0.16626, 0.269171, 0.441715, 0.72956, 1.20938", \
            "0.0208707, 0.0308423, 0.0408384, 0.0615403, 0.104698, 0.166318, 0.269162, 0.441751, 0.729552, 1.20916", \
            "0.0248803, 0.0345742, 0.04413, 0.0640129, 0.106258, 0.16719, 0.269579, 0.441801, 0.729621, 1.20936", \
            "0.0324876, 0.0423095, 0.0512026, 0.0695242, 0.109476, 0.169026, 0.270708, 0.442681, 0.730055, 1.20947", \
            "0.044431, 0.05573, 0.064762, 0.081524, 0.117718, 0.173927, 0.273146, 0.444159, 0.731211, 1.2103", \
            "0.06112, 0.075056, 0.085729, 0.103233, 0.136007, 0.186918, 0.281072, 0.448693, 0.734157, 1.2123" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.107851, 0.130052, 0.146466, 0.17466, 0.21072, 0.268321, 0.363626, 0.522209, 0.785837", \
            "0.134813, 0.15695, 0.173332, 0.201509, 0.237567, 0.295175, 0.390456, 0.548662, 0.811854", \
            "0.158541, 0.180789, 0.197223, 0.225476, 0.261575, 0.319189, 0.414465, 0.572668, 0.835955", \
            "0.19524, 0.219411, 0.236718, 0.265869, 0.302545, 0.360403, 0.455714, 0.613878, 0.877119", \
            "0.245655, 0.273275, 0.292195, 0.322911, 0.360485, 0.41903, 0.515003, 0.67342, 0.936604", \
            "0.312795, 0.346058, 0.367975, 0.401782, 0.441205, 0.500737, 0.596887, 0.755645, 1.01943", \
            "0.403684, 0.444505, 0.471265, 0.510851, 0.554365, 0.616823, 0.714627, 0.87415, 1.13823" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0226075, 0.0396021, 0.055211, 0.0862836, 0.130493, 0.205245, 0.33251, 0.545915, 0.902156", \
            "0.0226245, 0.0396503, 0.0552428, 0.0862909, 0.130545, 0.205413, 0.332682, 0.546065, 0.902338", \
            "0.0233926, 0.0401092, 0.0555691, 0.0865028, 0.130601, 0.20539, 0.332616, 0.546139, 0.902235", \
            "0.0271211, 0.0438204, 0.0589282, 0.0891868, 0.132491, 0.206403, 0.332988, 0.546116, 0.902431", \
            "0.0339958, 0.0508831, 0.0654198, 0.0944404, 0.136583, 0.209502, 0.335134, 0.547404, 0.902615", \
            "0.045198, 0.063376, 0.077489, 0.104729, 0.144439, 0.214561, 0.338127, 0.549669, 0.904804", \
            "0.061314, 0.082655, 0.097607, 0.123853, 0.160843, 0.226937, 0.346277, 0.554521, 0.907899" \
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
            "0.142174, 0.153519, 0.16298, 0.180065, 0.212087, 0.255626, 0.327081, 0.446306, 0.644746, 0.975241", \
            "0.164358, 0.175719, 0.185185, 0.202283, 0.23434, 0.27786, 0.349265, 0.468496, 0.666891, 0.997484", \
            "0.194977, 0.20637, 0.21585, 0.232966, 0.265065, 0.308679, 0.380106, 0.499241, 0.697603, 1.02811", \
            "0.235717, 0.2472, 0.256716, 0.273858, 0.305982, 0.349647, 0.42123, 0.540448, 0.738661, 1.06922", \
            "0.287737, 0.29953, 0.309184, 0.326439, 0.358629, 0.402288, 0.473795, 0.592731, 0.790902, 1.12103", \
            "0.350228, 0.362834, 0.372877, 0.390475, 0.422854, 0.466633, 0.538351, 0.657381, 0.855541, 1.18554" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0193497, 0.0296524, 0.0399367, 0.0610252, 0.104504, 0.166226, 0.269108, 0.441767, 0.729498, 1.20937", \
            "0.0193473, 0.0296629, 0.039936, 0.0610237, 0.104536, 0.166305, 0.269176, 0.441705, 0.729477, 1.20921", \
            "0.0194568, 0.0297408, 0.0400094, 0.0610674, 0.104548, 0.166288, 0.269138, 0.441688, 0.729595, 1.2094", \
            "0.0196238, 0.0299, 0.0401416, 0.06116, 0.104592, 0.166308, 0.269129, 0.441714, 0.729436, 1.2094", \
            "0.02006, 0.0302641, 0.0404385, 0.0613672, 0.104682, 0.166331, 0.269136, 0.441686, 0.729472, 1.20928", \
            "0.021227, 0.031257, 0.041262, 0.061936, 0.105025, 0.166524, 0.269195, 0.441739, 0.72948, 1.20905", \
            "0.023863, 0.033619, 0.043301, 0.063403, 0.105868, 0.16697, 0.269497, 0.441949, 0.729513, 1.20907" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.133733, 0.155966, 0.172399, 0.200621, 0.236705, 0.294331, 0.38963, 0.54793, 0.811681", \
            "0.165253, 0.187478, 0.203899, 0.232091, 0.268157, 0.325751, 0.421048, 0.579214, 0.842472", \
            "0.187826, 0.210047, 0.226474, 0.254694, 0.290758, 0.348326, 0.443578, 0.601781, 0.865029", \
            "0.220433, 0.242672, 0.259114, 0.287375, 0.323502, 0.381138, 0.476356, 0.63442, 0.897728", \
            "0.266333, 0.288579, 0.305032, 0.333314, 0.369475, 0.427205, 0.52265, 0.680822, 0.944018", \
            "0.330305, 0.352762, 0.369306, 0.397688, 0.433925, 0.491736, 0.587411, 0.746239, 1.0096", \
            "0.418505, 0.441915, 0.458871, 0.48765, 0.524086, 0.581922, 0.677381, 0.835651, 1.09899" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0226684, 0.0396728, 0.0552484, 0.0863282, 0.13053, 0.2053, 0.33252, 0.545839, 0.90206", \
            "0.0226771, 0.0396729, 0.0552586, 0.0863545, 0.130591, 0.2054, 0.332661, 0.546127, 0.902394", \
            "0.0226889, 0.0396965, 0.0552851, 0.0863535, 0.130548, 0.205411, 0.33268, 0.546077, 0.902309", \
            "0.0227466, 0.0397714, 0.0553525, 0.0864218, 0.130606, 0.205389, 0.332591, 0.546017, 0.902419", \
            "0.0228915, 0.0398936, 0.0554515, 0.0864881, 0.130639, 0.205401, 0.332604, 0.545974, 0.902033", \
            "0.023556, 0.040445, 0.055923, 0.08681, 0.130832, 0.205552, 0.332707, 0.545982, 0.902138", \
            "0.025658, 0.042362, 0.057592, 0.088049, 0.131707, 0.206065, 0.332954, 0.546208, 0.902195" \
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
            "0.142174, 0.153519, 0.16298, 0.180065, 0.212087, 0.255626, 0.327081, 0.446306, 0.644746, 0.975241", \
            "0.164358, 0.175719, 0.185185, 0.202283, 0.23434, 0.27786, 0.349265, 0.468496, 0.666891, 0.997484", \
            "0.194977, 0.20637, 0.21585, 0.232966, 0.265065, 0.308679, 0.380106, 0.499241, 0.697603, 1.02811", \
            "0.235717, 0.2472, 0.256716, 0.273858, 0.305982, 0.349647, 0.42123, 0.540448, 0.738661, 1.06922", \
            "0.291848, 0.311498, 0.325939, 0.348363, 0.384015, 0.428571, 0.500273, 0.619742, 0.818147, 1.14847", \
            "0.381044, 0.40561, 0.423972, 0.452109, 0.49385, 0.541302, 0.614084, 0.734067, 0.93304, 1.26354" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0193497, 0.0296524, 0.0399367, 0.0610252, 0.104504, 0.166226, 0.269108, 0.441767, 0.729575, 1.20937", \
            "0.0193473, 0.0296629, 0.039936, 0.0610237, 0.104536, 0.166305, 0.269176, 0.441715, 0.72956, 1.20938", \
            "0.0208707, 0.0308423, 0.0408384, 0.0615403, 0.104698, 0.166318, 0.269162, 0.441751, 0.729595, 1.2094", \
            "0.0248803, 0.0345742, 0.04413, 0.0640129, 0.106258, 0.16719, 0.269579, 0.441801, 0.729621, 1.2094", \
            "0.0324876, 0.0423095, 0.0512026, 0.0695242, 0.109476, 0.169026, 0.270708, 0.442681, 0.730055, 1.20947", \
            "0.044431, 0.05573, 0.064762, 0.081524, 0.117718, 0.173927, 0.273146, 0.444159, 0.731211, 1.2103", \
            "0.06112, 0.075056, 0.085729, 0.103233, 0.136007, 0.186918, 0.281072, 0.448693, 0.734157, 1.2123" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.133733, 0.155966, 0.172399, 0.200621, 0.236705, 0.294331, 0.38963, 0.54793, 0.811681", \
            "0.165253, 0.187478, 0.203899, 0.232091, 0.268157, 0.325751, 0.421048, 0.579214, 0.842472", \
            "0.187826, 0.210047, 0.226474, 0.254694, 0.290758, 0.348326, 0.443578, 0.601781, 0.865029", \
            "0.220433, 0.242672, 0.259114, 0.287375, 0.323502, 0.381138, 0.476356, 0.63442, 0.897728", \
            "0.266333, 0.288579, 0.305032, 0.333314, 0.369475, 0.427205, 0.52265, 0.680822, 0.944018", \
            "0.330305, 0.352762, 0.369306, 0.401782, 0.441205, 0.500737, 0.596887, 0.755645, 1.01943", \
            "0.418505, 0.444505, 0.471265, 0.510851, 0.554365, 0.616823, 0.714627, 0.87415, 1.13823" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0226684, 0.0396728, 0.0552484, 0.0863282, 0.13053, 0.2053, 0.33252, 0.545915, 0.902156", \
            "0.0226771, 0.0396729, 0.0552586, 0.0863545, 0.130591, 0.205413, 0.332682, 0.546127, 0.902394", \
            "0.0233926, 0.0401092, 0.0555691, 0.0865028, 0.130601, 0.205411, 0.33268, 0.546139, 0.902309", \
            "0.0271211, 0.0438204, 0.0589282, 0.0891868, 0.132491, 0.206403, 0.332988, 0.546116, 0.902431", \
            "0.0339958, 0.0508831, 0.0654198, 0.0944404, 0.136583, 0.209502, 0.335134, 0.547404, 0.902615", \
            "0.045198, 0.063376, 0.077489, 0.104729, 0.144439, 0.214561, 0.338127, 0.549669, 0.904804", \
            "0.061314, 0.082655, 0.097607, 0.123853, 0.160843, 0.226937, 0.346277, 0.554521, 0.907899" \
          );
        }
      }
    }
  }
}
