/* written by opal-drift characterize --corner tt_1p20V_25C */
library (sg13g2_xor2_1_tt_1p20V_25C) {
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
  lu_table_template (delay_template_8x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_template_8x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_xor2_1) {
    area : 14.5152;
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
      capacitance : 0.00580069;
      rise_capacitance : 0.00580249;
      fall_capacitance : 0.00579889;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00498484;
      rise_capacitance : 0.00492068;
      fall_capacitance : 0.00504899;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "(B == 1'b0)";
        cell_rise (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0694642, 0.0872063, 0.104228, 0.137395, 0.202477, 0.292384, 0.440585, 0.688412, 1.10122, 1.78913", \
            "0.102845, 0.120188, 0.137028, 0.170112, 0.235349, 0.325467, 0.473891, 0.72188, 1.13479, 1.82281", \
            "0.11735, 0.134556, 0.151303, 0.184317, 0.249537, 0.339695, 0.488162, 0.736238, 1.14923, 1.83725", \
            "0.130176, 0.147242, 0.163914, 0.196849, 0.262024, 0.352177, 0.500701, 0.748807, 1.16185, 1.84985", \
            "0.170866, 0.188239, 0.204698, 0.23725, 0.302048, 0.39209, 0.540595, 0.788769, 1.20189, 1.89002", \
            "0.227552, 0.246598, 0.263226, 0.295477, 0.359854, 0.449478, 0.597622, 0.845677, 1.25881, 1.94698", \
            "0.303991, 0.326738, 0.344949, 0.377498, 0.441181, 0.530382, 0.67821, 0.925772, 1.33858, 2.02654", \
            "0.407833, 0.435584, 0.457485, 0.493448, 0.557183, 0.645567, 0.792846, 1.04008, 1.45249, 2.13985" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0314144, 0.0537646, 0.0762062, 0.12111, 0.210811, 0.335823, 0.542413, 0.888235, 1.46498, 2.42583", \
            "0.0315968, 0.053807, 0.0762428, 0.121094, 0.210816, 0.335782, 0.542589, 0.888609, 1.46497, 2.42592", \
            "0.0321148, 0.0539924, 0.0763135, 0.121125, 0.210814, 0.335723, 0.542323, 0.888611, 1.46541, 2.42663", \
            "0.0328068, 0.05424, 0.0763809, 0.121174, 0.210852, 0.3357, 0.542596, 0.888707, 1.46566, 2.42591", \
            "0.0370159, 0.0564129, 0.0774709, 0.121482, 0.210919, 0.335859, 0.542493, 0.888775, 1.4655, 2.42706", \
            "0.0453882, 0.0625762, 0.0816168, 0.123469, 0.21158, 0.336015, 0.542427, 0.888399, 1.46568, 2.42681", \
            "0.0583, 0.075187, 0.091752, 0.129431, 0.214177, 0.337561, 0.543308, 0.889066, 1.46571, 2.42611", \
            "0.076991, 0.095732, 0.111936, 0.144831, 0.221773, 0.341265, 0.546073, 0.890367, 1.46643, 2.42704" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0873953, 0.10652, 0.121357, 0.147861, 0.182857, 0.239744, 0.33456, 0.492373, 0.755356", \
            "0.101692, 0.120765, 0.135646, 0.162203, 0.197226, 0.254121, 0.348953, 0.506766, 0.769691", \
            "0.114435, 0.13349, 0.148426, 0.175053, 0.210116, 0.267037, 0.361883, 0.519724, 0.782674", \
            "0.136161, 0.156021, 0.171232, 0.19807, 0.233225, 0.290191, 0.385038, 0.542872, 0.805851", \
            "0.166369, 0.188073, 0.204338, 0.232319, 0.268245, 0.325574, 0.420383, 0.57819, 0.841095", \
            "0.204337, 0.229514, 0.247452, 0.277006, 0.313666, 0.371487, 0.466961, 0.625132, 0.887827", \
            "0.249642, 0.280702, 0.301925, 0.334879, 0.373478, 0.43221, 0.527708, 0.685914, 0.949333", \
            "0.303284, 0.342279, 0.368937, 0.408644, 0.452132, 0.514411, 0.612095, 0.771378, 1.03482" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0219239, 0.0382017, 0.0538983, 0.0854404, 0.130304, 0.205838, 0.333564, 0.547141, 0.903271", \
            "0.0219492, 0.0382208, 0.0538949, 0.0854375, 0.130306, 0.205847, 0.333596, 0.547167, 0.903305", \
            "0.0220535, 0.038288, 0.0539272, 0.0854426, 0.130304, 0.205845, 0.333605, 0.547192, 0.903333", \
            "0.0241358, 0.0397093, 0.0548677, 0.0858812, 0.130488, 0.205909, 0.333596, 0.547182, 0.903329", \
            "0.0284447, 0.0439436, 0.0588113, 0.0892593, 0.13292, 0.20726, 0.334068, 0.547218, 0.90336", \
            "0.036865, 0.0520505, 0.0659927, 0.0946309, 0.136871, 0.210255, 0.336369, 0.548714, 0.903881", \
            "0.050685, 0.067047, 0.080284, 0.106492, 0.145605, 0.215546, 0.3393, 0.551077, 0.905978", \
            "0.070887, 0.090471, 0.10477, 0.129854, 0.165753, 0.230992, 0.349776, 0.557162, 0.909677" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "(B == 1'b1)";
        cell_rise (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0582796, 0.0753174, 0.0918907, 0.124557, 0.189256, 0.278975, 0.427096, 0.67484, 1.08768, 1.77557", \
            "0.0855654, 0.102781, 0.119484, 0.152367, 0.217344, 0.307259, 0.45554, 0.703434, 1.11631, 1.80425", \
            "0.0960397, 0.114893, 0.131786, 0.164719, 0.229769, 0.319753, 0.468103, 0.71604, 1.12896, 1.81692", \
            "0.104836, 0.125306, 0.143584, 0.176884, 0.242009, 0.332068, 0.480453, 0.728446, 1.14141, 1.82941", \
            "0.130588, 0.157392, 0.180496, 0.22092, 0.29053, 0.380906, 0.529545, 0.777734, 1.19082, 1.87889", \
            "0.160427, 0.198196, 0.229991, 0.283862, 0.372165, 0.475715, 0.627379, 0.876053, 1.28938, 1.9777", \
            "0.194397, 0.247278, 0.291736, 0.366433, 0.486037, 0.620692, 0.806419, 1.07208, 1.48644, 2.17511", \
            "0.23967, 0.310958, 0.371248, 0.473185, 0.636954, 0.819834, 1.06584, 1.40294, 1.87358, 2.57013" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391702, 0.0620306, 0.0846617, 0.129816, 0.219853, 0.345, 0.551692, 0.89799, 1.47473, 2.43605", \
            "0.0416357, 0.0631291, 0.0849595, 0.129822, 0.21986, 0.345075, 0.551906, 0.898381, 1.47538, 2.43581", \
            "0.0462865, 0.066605, 0.0875678, 0.130649, 0.219849, 0.345075, 0.551789, 0.898332, 1.47474, 2.4362", \
            "0.0512165, 0.0714826, 0.0915182, 0.133112, 0.220077, 0.344966, 0.552003, 0.898286, 1.47543, 2.43711", \
            "0.0706062, 0.0933948, 0.114033, 0.152443, 0.231498, 0.348832, 0.551992, 0.898355, 1.47453, 2.43664", \
            "0.10774, 0.134614, 0.15848, 0.201243, 0.278097, 0.38212, 0.568478, 0.9005, 1.47499, 2.43571", \
            "0.170857, 0.205159, 0.234571, 0.286184, 0.374826, 0.484262, 0.652927, 0.951137, 1.48987, 2.43606", \
            "0.263558, 0.311131, 0.351796, 0.420889, 0.534132, 0.666022, 0.856948, 1.14528, 1.62124, 2.49281" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0433302, 0.0680994, 0.0916809, 0.13797, 0.201847, 0.307031, 0.482748, 0.775324, 1.26271", \
            "0.0580941, 0.083085, 0.106797, 0.15321, 0.21716, 0.322395, 0.498165, 0.790764, 1.27817", \
            "0.0716363, 0.0972869, 0.121082, 0.167593, 0.231613, 0.336903, 0.512713, 0.805328, 1.29273", \
            "0.092763, 0.123781, 0.149131, 0.195869, 0.260014, 0.365411, 0.541296, 0.833976, 1.32142", \
            "0.123237, 0.165024, 0.19748, 0.25143, 0.316843, 0.422475, 0.598518, 0.891323, 1.37887", \
            "0.16356, 0.223522, 0.268878, 0.340999, 0.42248, 0.536485, 0.713084, 1.00616, 1.49382", \
            "0.217064, 0.30236, 0.367529, 0.470039, 0.582195, 0.731505, 0.937154, 1.23534, 1.72354", \
            "0.291624, 0.409789, 0.501502, 0.647561, 0.807762, 1.01752, 1.2945, 1.66547, 2.18197" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029389, 0.0598728, 0.0902602, 0.151001, 0.235554, 0.375342, 0.609282, 0.999089, 1.64858", \
            "0.0297709, 0.0598403, 0.0902621, 0.150994, 0.235553, 0.375296, 0.609298, 0.999074, 1.64864", \
            "0.0335861, 0.0612947, 0.0905151, 0.15101, 0.23556, 0.375321, 0.609297, 0.998999, 1.64864", \
            "0.0439674, 0.0701208, 0.0963814, 0.152779, 0.23558, 0.375334, 0.609266, 0.999116, 1.64849", \
            "0.0643454, 0.0940362, 0.119721, 0.168816, 0.243754, 0.376686, 0.609309, 0.999066, 1.64859", \
            "0.101013, 0.138482, 0.168274, 0.220272, 0.286468, 0.402744, 0.617398, 0.999145, 1.64854", \
            "0.16054, 0.213055, 0.252533, 0.316405, 0.391537, 0.503063, 0.686768, 1.02986, 1.65119", \
            "0.249755, 0.328682, 0.386428, 0.475472, 0.573047, 0.706569, 0.900193, 1.19952, 1.74469" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0694642, 0.0872063, 0.104228, 0.137395, 0.202477, 0.292384, 0.440585, 0.688412, 1.10122, 1.78913", \
            "0.102845, 0.120188, 0.137028, 0.170112, 0.235349, 0.325467, 0.473891, 0.72188, 1.13479, 1.82281", \
            "0.11735, 0.134556, 0.151303, 0.184317, 0.249537, 0.339695, 0.488162, 0.736238, 1.14923, 1.83725", \
            "0.130176, 0.147242, 0.163914, 0.196849, 0.262024, 0.352177, 0.500701, 0.748807, 1.16185, 1.84985", \
            "0.170866, 0.188239, 0.204698, 0.23725, 0.302048, 0.39209, 0.540595, 0.788769, 1.20189, 1.89002", \
            "0.227552, 0.246598, 0.263226, 0.295477, 0.372165, 0.475715, 0.627379, 0.876053, 1.28938, 1.9777", \
            "0.303991, 0.326738, 0.344949, 0.377498, 0.486037, 0.620692, 0.806419, 1.07208, 1.48644, 2.17511", \
            "0.407833, 0.435584, 0.457485, 0.493448, 0.636954, 0.819834, 1.06584, 1.40294, 1.87358, 2.57013" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391702, 0.0620306, 0.0846617, 0.129816, 0.219853, 0.345, 0.551692, 0.89799, 1.47473, 2.43605", \
            "0.0416357, 0.0631291, 0.0849595, 0.129822, 0.21986, 0.345075, 0.551906, 0.898381, 1.47538, 2.43581", \
            "0.0462865, 0.066605, 0.0875678, 0.130649, 0.219849, 0.345075, 0.551789, 0.898332, 1.47474, 2.4362", \
            "0.0512165, 0.0714826, 0.0915182, 0.133112, 0.220077, 0.344966, 0.552003, 0.898286, 1.47543, 2.43711", \
            "0.0706062, 0.0933948, 0.114033, 0.152443, 0.231498, 0.348832, 0.551992, 0.898355, 1.47453, 2.43664", \
            "0.10774, 0.134614, 0.15848, 0.201243, 0.278097, 0.38212, 0.568478, 0.9005, 1.47499, 2.43571", \
            "0.170857, 0.205159, 0.234571, 0.286184, 0.374826, 0.484262, 0.652927, 0.951137, 1.48987, 2.43606", \
            "0.263558, 0.311131, 0.351796, 0.420889, 0.534132, 0.666022, 0.856948, 1.14528, 1.62124, 2.49281" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0873953, 0.10652, 0.121357, 0.147861, 0.201847, 0.307031, 0.482748, 0.775324, 1.26271", \
            "0.101692, 0.120765, 0.135646, 0.162203, 0.21716, 0.322395, 0.498165, 0.790764, 1.27817", \
            "0.114435, 0.13349, 0.148426, 0.175053, 0.231613, 0.336903, 0.512713, 0.805328, 1.29273", \
            "0.136161, 0.156021, 0.171232, 0.19807, 0.260014, 0.365411, 0.541296, 0.833976, 1.32142", \
            "0.166369, 0.188073, 0.204338, 0.25143, 0.316843, 0.422475, 0.598518, 0.891323, 1.37887", \
            "0.204337, 0.229514, 0.268878, 0.340999, 0.42248, 0.536485, 0.713084, 1.00616, 1.49382", \
            "0.249642, 0.30236, 0.367529, 0.470039, 0.582195, 0.731505, 0.937154, 1.23534, 1.72354", \
            "0.303284, 0.409789, 0.501502, 0.647561, 0.807762, 1.01752, 1.2945, 1.66547, 2.18197" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029389, 0.0598728, 0.0902602, 0.151001, 0.235554, 0.375342, 0.609282, 0.999089, 1.64858", \
            "0.0297709, 0.0598403, 0.0902621, 0.150994, 0.235553, 0.375296, 0.609298, 0.999074, 1.64864", \
            "0.0335861, 0.0612947, 0.0905151, 0.15101, 0.23556, 0.375321, 0.609297, 0.998999, 1.64864", \
            "0.0439674, 0.0701208, 0.0963814, 0.152779, 0.23558, 0.375334, 0.609266, 0.999116, 1.64849", \
            "0.0643454, 0.0940362, 0.119721, 0.168816, 0.243754, 0.376686, 0.609309, 0.999066, 1.64859", \
            "0.101013, 0.138482, 0.168274, 0.220272, 0.286468, 0.402744, 0.617398, 0.999145, 1.64854", \
            "0.16054, 0.213055, 0.252533, 0.316405, 0.391537, 0.503063, 0.686768, 1.02986, 1.65119", \
            "0.249755, 0.328682, 0.386428, 0.475472, 0.573047, 0.706569, 0.900193, 1.19952, 1.74469" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "(A == 1'b0)";
        cell_rise (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0731844, 0.0898036, 0.105781, 0.137241, 0.200133, 0.288369, 0.43519, 0.681968, 1.09405, 1.78149", \
            "0.10188, 0.118782, 0.135246, 0.167637, 0.23172, 0.32065, 0.467808, 0.714608, 1.12657, 1.81386", \
            "0.113775, 0.130763, 0.147264, 0.179778, 0.24408, 0.33322, 0.480523, 0.727386, 1.13937, 1.82664", \
            "0.12463, 0.14134, 0.157823, 0.190377, 0.2548, 0.344075, 0.491476, 0.73845, 1.15044, 1.83758", \
            "0.158655, 0.175855, 0.192309, 0.224757, 0.288756, 0.378244, 0.525929, 0.773072, 1.1851, 1.87233", \
            "0.205872, 0.224707, 0.24136, 0.273649, 0.33799, 0.427394, 0.574384, 0.821728, 1.23389, 1.92107", \
            "0.268627, 0.29156, 0.310077, 0.342925, 0.406666, 0.495807, 0.643476, 0.890546, 1.30184, 1.98909", \
            "0.351021, 0.379702, 0.402605, 0.440148, 0.504932, 0.593537, 0.740897, 0.987998, 1.40001, 2.08576" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391811, 0.0620216, 0.0846945, 0.129827, 0.219848, 0.34496, 0.551656, 0.897769, 1.47458, 2.43607", \
            "0.0395012, 0.0620961, 0.0847069, 0.129836, 0.219843, 0.345026, 0.551719, 0.897872, 1.47517, 2.43582", \
            "0.0388939, 0.0615799, 0.0844557, 0.129846, 0.219862, 0.344942, 0.551718, 0.898042, 1.47528, 2.43677", \
            "0.0381929, 0.0609084, 0.083567, 0.129157, 0.219853, 0.344856, 0.551931, 0.898347, 1.47489, 2.43594", \
            "0.0401828, 0.0606505, 0.0822779, 0.127101, 0.217532, 0.343632, 0.552023, 0.898293, 1.47498, 2.4372", \
            "0.0473411, 0.0655826, 0.0851125, 0.127342, 0.215944, 0.341319, 0.548876, 0.896177, 1.47451, 2.43612", \
            "0.060632, 0.078666, 0.095837, 0.133453, 0.217827, 0.341252, 0.547284, 0.893905, 1.47193, 2.43528", \
            "0.081599, 0.102043, 0.119321, 0.152581, 0.228103, 0.345961, 0.549978, 0.894636, 1.47018, 2.43193" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0786439, 0.0975804, 0.112209, 0.138481, 0.17332, 0.230079, 0.324807, 0.482568, 0.745494", \
            "0.0918785, 0.110667, 0.125387, 0.151756, 0.186635, 0.243416, 0.33815, 0.495925, 0.758804", \
            "0.10605, 0.124865, 0.139687, 0.166166, 0.201099, 0.257898, 0.35263, 0.510405, 0.773278", \
            "0.129545, 0.149541, 0.164896, 0.19172, 0.226775, 0.28361, 0.378341, 0.536087, 0.798987", \
            "0.161955, 0.1834, 0.199395, 0.227193, 0.263211, 0.320778, 0.415433, 0.573083, 0.835856", \
            "0.203538, 0.228402, 0.245673, 0.274272, 0.310334, 0.367944, 0.463619, 0.622134, 0.884652", \
            "0.254806, 0.285252, 0.30553, 0.336727, 0.373787, 0.431453, 0.526542, 0.684792, 0.948685", \
            "0.315316, 0.353482, 0.379092, 0.416655, 0.457653, 0.517539, 0.613789, 0.772469, 1.03574" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0219514, 0.0384067, 0.0541433, 0.0856386, 0.130416, 0.205894, 0.333596, 0.547186, 0.903345", \
            "0.0220619, 0.0384566, 0.0541392, 0.0856134, 0.130402, 0.205883, 0.333616, 0.547198, 0.903328", \
            "0.022447, 0.0386381, 0.0542105, 0.0856318, 0.130404, 0.205882, 0.333609, 0.54718, 0.903328", \
            "0.0255747, 0.0410947, 0.0560338, 0.0865596, 0.130798, 0.206009, 0.333628, 0.547197, 0.903326", \
            "0.0313872, 0.0454829, 0.0598881, 0.0902747, 0.134108, 0.208237, 0.334626, 0.547266, 0.90333", \
            "0.0412701, 0.054324, 0.0670185, 0.0947945, 0.137057, 0.211029, 0.337778, 0.549909, 0.904434", \
            "0.056062, 0.070128, 0.081551, 0.105805, 0.144356, 0.214823, 0.339641, 0.552468, 0.907621", \
            "0.078777, 0.095693, 0.107859, 0.129929, 0.163758, 0.228617, 0.348508, 0.557356, 0.910852" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "(A == 1'b1)";
        cell_rise (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0494938, 0.0670056, 0.0837586, 0.116549, 0.181301, 0.27101, 0.419107, 0.66688, 1.07968, 1.7676", \
            "0.0751772, 0.0931589, 0.110058, 0.143217, 0.208532, 0.2987, 0.447142, 0.695196, 1.10817, 1.79614", \
            "0.0840403, 0.104375, 0.121993, 0.15523, 0.220635, 0.310922, 0.459515, 0.707651, 1.12069, 1.80881", \
            "0.0913703, 0.11366, 0.132959, 0.167114, 0.232619, 0.322985, 0.471674, 0.719927, 1.13308, 1.8212", \
            "0.111482, 0.141584, 0.166493, 0.208917, 0.280411, 0.371178, 0.520179, 0.768703, 1.18212, 1.87043", \
            "0.132096, 0.1753, 0.210154, 0.267468, 0.358981, 0.464537, 0.617334, 0.866417, 1.28021, 1.9688", \
            "0.152911, 0.213856, 0.262888, 0.342898, 0.4677, 0.605719, 0.79406, 1.06169, 1.47653, 2.16566", \
            "0.179387, 0.261711, 0.328497, 0.438196, 0.609887, 0.798254, 1.04869, 1.38919, 1.86229, 2.55991" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0311147, 0.0536581, 0.0761554, 0.121058, 0.210808, 0.335696, 0.542245, 0.888293, 1.46499, 2.426", \
            "0.0348568, 0.0555152, 0.0769042, 0.121253, 0.210881, 0.335891, 0.542252, 0.888611, 1.46522, 2.42622", \
            "0.0402653, 0.0596794, 0.0800138, 0.122391, 0.210954, 0.335776, 0.542615, 0.888578, 1.46482, 2.42667", \
            "0.0449766, 0.0654173, 0.0845202, 0.125315, 0.211322, 0.335881, 0.542417, 0.888674, 1.46562, 2.42665", \
            "0.06432, 0.0873225, 0.108114, 0.146405, 0.223761, 0.340342, 0.54267, 0.888376, 1.46525, 2.42611", \
            "0.101794, 0.128789, 0.152489, 0.195255, 0.272222, 0.375186, 0.560111, 0.891378, 1.46569, 2.42654", \
            "0.168259, 0.200688, 0.229503, 0.280648, 0.368952, 0.478293, 0.646358, 0.942743, 1.48052, 2.42694", \
            "0.267776, 0.311752, 0.350494, 0.417815, 0.529314, 0.660538, 0.851239, 1.13913, 1.61428, 2.48279" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0377019, 0.0627262, 0.086391, 0.132743, 0.196652, 0.301859, 0.477604, 0.770188, 1.25757", \
            "0.0523055, 0.0774346, 0.101258, 0.147782, 0.2118, 0.317082, 0.492896, 0.785512, 1.27293", \
            "0.0665194, 0.0927524, 0.116559, 0.163126, 0.227188, 0.332526, 0.508361, 0.801005, 1.28846", \
            "0.087352, 0.12175, 0.147558, 0.193985, 0.258008, 0.363344, 0.539203, 0.83186, 1.31932", \
            "0.11665, 0.164241, 0.200025, 0.25612, 0.32066, 0.425734, 0.601448, 0.894031, 1.38147", \
            "0.156379, 0.222456, 0.272972, 0.352415, 0.438788, 0.552245, 0.727216, 1.01928, 1.50633", \
            "0.209511, 0.300338, 0.370832, 0.48344, 0.606938, 0.768041, 0.978538, 1.27175, 1.75746", \
            "0.280563, 0.40439, 0.501441, 0.65811, 0.832647, 1.06333, 1.36548, 1.75465, 2.26434" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029414, 0.0598782, 0.0902642, 0.151002, 0.235548, 0.375323, 0.609314, 0.999107, 1.64861", \
            "0.0309696, 0.05974, 0.0902584, 0.151007, 0.235554, 0.375341, 0.609282, 0.999065, 1.64859", \
            "0.0383191, 0.0628882, 0.0908911, 0.151006, 0.235552, 0.375324, 0.60924, 0.99903, 1.6486", \
            "0.0530355, 0.0772102, 0.100474, 0.153815, 0.235579, 0.375324, 0.609254, 0.999001, 1.6485", \
            "0.0771616, 0.109805, 0.134018, 0.177458, 0.247237, 0.376852, 0.609315, 0.999118, 1.64861", \
            "0.115135, 0.161862, 0.195411, 0.24753, 0.306637, 0.412936, 0.619196, 0.999101, 1.64864", \
            "0.174004, 0.242077, 0.290753, 0.36447, 0.44415, 0.548677, 0.714036, 1.03832, 1.65052", \
            "0.267443, 0.366532, 0.437225, 0.544804, 0.659133, 0.806108, 0.998072, 1.26684, 1.77425" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0731844, 0.0898036, 0.105781, 0.137241, 0.200133, 0.288369, 0.43519, 0.681968, 1.09405, 1.78149", \
            "0.10188, 0.118782, 0.135246, 0.167637, 0.23172, 0.32065, 0.467808, 0.714608, 1.12657, 1.81386", \
            "0.113775, 0.130763, 0.147264, 0.179778, 0.24408, 0.33322, 0.480523, 0.727386, 1.13937, 1.82664", \
            "0.12463, 0.14134, 0.157823, 0.190377, 0.2548, 0.344075, 0.491476, 0.73845, 1.15044, 1.83758", \
            "0.158655, 0.175855, 0.192309, 0.224757, 0.288756, 0.378244, 0.525929, 0.773072, 1.1851, 1.87233", \
            "0.205872, 0.224707, 0.24136, 0.273649, 0.358981, 0.464537, 0.617334, 0.866417, 1.28021, 1.9688", \
            "0.268627, 0.29156, 0.310077, 0.342925, 0.4677, 0.605719, 0.79406, 1.06169, 1.47653, 2.16566", \
            "0.351021, 0.379702, 0.402605, 0.440148, 0.609887, 0.798254, 1.04869, 1.38919, 1.86229, 2.55991" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391811, 0.0620216, 0.0846945, 0.129827, 0.219848, 0.34496, 0.551656, 0.897769, 1.47458, 2.43607", \
            "0.0395012, 0.0620961, 0.0847069, 0.129836, 0.219843, 0.345026, 0.551719, 0.897872, 1.47517, 2.43582", \
            "0.0402653, 0.0615799, 0.0844557, 0.129846, 0.219862, 0.344942, 0.551718, 0.898042, 1.47528, 2.43677", \
            "0.0449766, 0.0654173, 0.0845202, 0.129157, 0.219853, 0.344856, 0.551931, 0.898347, 1.47489, 2.43594", \
            "0.06432, 0.0873225, 0.108114, 0.146405, 0.223761, 0.343632, 0.552023, 0.898293, 1.47498, 2.4372", \
            "0.101794, 0.128789, 0.152489, 0.195255, 0.272222, 0.375186, 0.560111, 0.896177, 1.47451, 2.43612", \
            "0.168259, 0.200688, 0.229503, 0.280648, 0.368952, 0.478293, 0.646358, 0.942743, 1.48052, 2.43528", \
            "0.267776, 0.311752, 0.350494, 0.417815, 0.529314, 0.660538, 0.851239, 1.13913, 1.61428, 2.48279" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0786439, 0.0975804, 0.112209, 0.138481, 0.196652, 0.301859, 0.477604, 0.770188, 1.25757", \
            "0.0918785, 0.110667, 0.125387, 0.151756, 0.2118, 0.317082, 0.492896, 0.785512, 1.27293", \
            "0.10605, 0.124865, 0.139687, 0.166166, 0.227188, 0.332526, 0.508361, 0.801005, 1.28846", \
            "0.129545, 0.149541, 0.164896, 0.193985, 0.258008, 0.363344, 0.539203, 0.83186, 1.31932", \
            "0.161955, 0.1834, 0.200025, 0.25612, 0.32066, 0.425734, 0.601448, 0.894031, 1.38147", \
            "0.203538, 0.228402, 0.272972, 0.352415, 0.438788, 0.552245, 0.727216, 1.01928, 1.50633", \
            "0.254806, 0.300338, 0.370832, 0.48344, 0.606938, 0.768041, 0.978538, 1.27175, 1.75746", \
            "0.315316, 0.40439, 0.501441, 0.65811, 0.832647, 1.06333, 1.36548, 1.75465, 2.26434" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029414, 0.0598782, 0.0902642, 0.151002, 0.235548, 0.375323, 0.609314, 0.999107, 1.64861", \
            "0.0309696, 0.05974, 0.0902584, 0.151007, 0.235554, 0.375341, 0.609282, 0.999065, 1.64859", \
            "0.0383191, 0.0628882, 0.0908911, 0.151006, 0.235552, 0.375324, 0.60924, 0.99903, 1.6486", \
            "0.0530355, 0.0772102, 0.100474, 0.153815, 0.235579, 0.375324, 0.609254, 0.999001, 1.6485", \
            "0.0771616, 0.109805, 0.134018, 0.177458, 0.247237, 0.376852, 0.609315, 0.999118, 1.64861", \
            "0.115135, 0.161862, 0.195411, 0.24753, 0.306637, 0.412936, 0.619196, 0.999101, 1.64864", \
            "0.174004, 0.242077, 0.290753, 0.36447, 0.44415, 0.548677, 0.714036, 1.03832, 1.65052", \
            "0.267443, 0.366532, 0.437225, 0.544804, 0.659133, 0.806108, 0.998072, 1.26684, 1.77425" \
          );
        }
      }
    }
  }
}
