/* written by opal-drift characterize --corner tt_1p20V_25C */
library (sg13g2_nand2_1_tt_1p20V_25C) {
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
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_template_8x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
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
      capacitance : 0.00374901;
      rise_capacitance : 0.00374854;
      fall_capacitance : 0.00374948;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00364955;
      rise_capacitance : 0.0036919;
      fall_capacitance : 0.00360719;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0221359, 0.0305102, 0.0385695, 0.0543327, 0.0854373, 0.12853, 0.199625, 0.318594, 0.516874, 0.847252", \
            "0.0360159, 0.0467171, 0.0548608, 0.070693, 0.101964, 0.145185, 0.216414, 0.335497, 0.53375, 0.864203", \
            "0.0448232, 0.0593664, 0.0703573, 0.0874075, 0.11868, 0.161952, 0.233224, 0.352359, 0.550701, 0.881105", \
            "0.0566754, 0.0771488, 0.0927374, 0.11687, 0.152171, 0.195429, 0.266727, 0.385877, 0.584265, 0.914785", \
            "0.0715469, 0.100504, 0.122984, 0.158155, 0.209652, 0.2625, 0.334376, 0.453516, 0.651842, 0.98238", \
            "0.0884987, 0.129006, 0.160975, 0.211961, 0.287968, 0.366451, 0.464094, 0.589494, 0.787764, 1.11805", \
            "0.104634, 0.160647, 0.205386, 0.277688, 0.387879, 0.504049, 0.650007, 0.832861, 1.05987, 1.3902", \
            "0.113031, 0.189559, 0.251383, 0.352204, 0.508207, 0.675911, 0.891223, 1.16492, 1.50537, 1.92642" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0140808, 0.0252707, 0.0364604, 0.0588611, 0.103639, 0.166013, 0.269181, 0.4419, 0.729803, 1.20955", \
            "0.0227407, 0.0298212, 0.0387403, 0.0591323, 0.103615, 0.165982, 0.269173, 0.441838, 0.7298, 1.20964", \
            "0.0313438, 0.0399926, 0.0469564, 0.0639031, 0.104233, 0.166008, 0.269163, 0.441845, 0.729708, 1.20964", \
            "0.045301, 0.0573839, 0.0666387, 0.0815265, 0.114316, 0.168869, 0.269114, 0.441823, 0.729815, 1.20939", \
            "0.067272, 0.0850468, 0.098511, 0.119475, 0.151013, 0.194039, 0.279586, 0.442169, 0.72954, 1.2094", \
            "0.102013, 0.127882, 0.14788, 0.179067, 0.224655, 0.272289, 0.339801, 0.474362, 0.734815, 1.20942", \
            "0.158031, 0.195108, 0.224228, 0.270286, 0.338807, 0.409008, 0.496764, 0.611902, 0.820821, 1.23504", \
            "0.25186, 0.303953, 0.345632, 0.412459, 0.513169, 0.61858, 0.750211, 0.915128, 1.12379, 1.44758" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0291234, 0.0532472, 0.0764536, 0.122293, 0.185816, 0.29069, 0.466195, 0.758583, 1.24585", \
            "0.0432093, 0.0676217, 0.0909676, 0.137079, 0.200836, 0.305889, 0.481507, 0.773941, 1.26127", \
            "0.0536088, 0.0829761, 0.106145, 0.152224, 0.216033, 0.321189, 0.496889, 0.789432, 1.27678", \
            "0.0685747, 0.108601, 0.136718, 0.182952, 0.246629, 0.351761, 0.527528, 0.820136, 1.30758", \
            "0.0894324, 0.145041, 0.18433, 0.243835, 0.309217, 0.413946, 0.589481, 0.882042, 1.36949", \
            "0.1182, 0.194904, 0.250272, 0.334777, 0.424551, 0.540562, 0.715108, 1.00694, 1.49402", \
            "0.157873, 0.262575, 0.339367, 0.458595, 0.586872, 0.751995, 0.965775, 1.25954, 1.74478", \
            "0.213234, 0.355145, 0.460248, 0.62521, 0.805762, 1.04174, 1.34835, 1.74091, 2.25229" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0194702, 0.0498528, 0.0801657, 0.140808, 0.225297, 0.364988, 0.59874, 0.98866, 1.63835", \
            "0.02464, 0.0502445, 0.080146, 0.140819, 0.225271, 0.364988, 0.598761, 0.9887, 1.6384", \
            "0.0332404, 0.0555035, 0.081777, 0.140753, 0.225272, 0.364964, 0.598805, 0.988531, 1.63829", \
            "0.0467666, 0.0728735, 0.0939461, 0.144907, 0.225236, 0.364862, 0.598816, 0.988623, 1.63802", \
            "0.0682965, 0.104111, 0.129355, 0.1715, 0.239034, 0.366868, 0.598655, 0.988595, 1.63837", \
            "0.102227, 0.153063, 0.188477, 0.242144, 0.301711, 0.405502, 0.609657, 0.988198, 1.63821", \
            "0.157262, 0.228626, 0.279348, 0.355952, 0.437005, 0.543555, 0.706625, 1.02914, 1.63958", \
            "0.249952, 0.349123, 0.42032, 0.529664, 0.646551, 0.796201, 0.99082, 1.25948, 1.76425" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0261004, 0.0344302, 0.0424799, 0.0582712, 0.0894441, 0.132597, 0.203781, 0.322804, 0.521136, 0.851552", \
            "0.0418288, 0.0509109, 0.0589883, 0.0748495, 0.106114, 0.149339, 0.220598, 0.339675, 0.537987, 0.868452", \
            "0.0532298, 0.0655778, 0.0754183, 0.0916822, 0.122961, 0.166207, 0.237464, 0.356572, 0.554926, 0.885369", \
            "0.0691519, 0.0865386, 0.100446, 0.122727, 0.156602, 0.199857, 0.271105, 0.390206, 0.588591, 0.91906", \
            "0.0899571, 0.11474, 0.134845, 0.167293, 0.216171, 0.267382, 0.338947, 0.45799, 0.656267, 0.986733", \
            "0.115237, 0.15016, 0.178901, 0.226095, 0.298266, 0.37418, 0.46983, 0.594239, 0.792369, 1.12256", \
            "0.143432, 0.191798, 0.232138, 0.299208, 0.403937, 0.516314, 0.65916, 0.839522, 1.06474, 1.39492", \
            "0.170163, 0.236406, 0.291997, 0.385358, 0.533487, 0.695595, 0.905968, 1.1758, 1.51312, 1.93197" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0182273, 0.0294959, 0.0407407, 0.0632061, 0.108087, 0.170515, 0.273793, 0.446608, 0.734602, 1.21446", \
            "0.0240093, 0.0325685, 0.0422423, 0.063312, 0.10806, 0.170535, 0.2738, 0.446571, 0.734608, 1.21454", \
            "0.033045, 0.0413781, 0.0491924, 0.0672831, 0.108473, 0.170509, 0.273771, 0.446593, 0.734543, 1.21455", \
            "0.0476056, 0.0591451, 0.0682698, 0.0833952, 0.117593, 0.172977, 0.273706, 0.446497, 0.734625, 1.21425", \
            "0.070657, 0.0875837, 0.100661, 0.121253, 0.152735, 0.196998, 0.283547, 0.446825, 0.734425, 1.21425", \
            "0.105877, 0.131235, 0.15087, 0.181534, 0.226647, 0.27403, 0.342442, 0.478151, 0.739333, 1.21438", \
            "0.160226, 0.197658, 0.226946, 0.273132, 0.341138, 0.411064, 0.498654, 0.614225, 0.824372, 1.23952", \
            "0.247144, 0.30135, 0.344034, 0.412276, 0.514337, 0.620183, 0.752264, 0.916956, 1.12561, 1.45076" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0350565, 0.0587586, 0.0818099, 0.127535, 0.191007, 0.29585, 0.471311, 0.763673, 1.25093", \
            "0.0496192, 0.0733969, 0.0966321, 0.142595, 0.206244, 0.311221, 0.486781, 0.779205, 1.26647", \
            "0.0609383, 0.0874657, 0.110726, 0.156778, 0.220522, 0.325594, 0.501243, 0.793749, 1.28108", \
            "0.0775973, 0.111773, 0.138303, 0.184824, 0.248667, 0.353858, 0.529633, 0.822241, 1.30967", \
            "0.0997781, 0.148119, 0.183101, 0.239233, 0.305284, 0.410656, 0.586559, 0.879307, 1.36688", \
            "0.127842, 0.198388, 0.248258, 0.324597, 0.408602, 0.524409, 0.700857, 0.993755, 1.48144", \
            "0.167518, 0.266672, 0.33806, 0.446992, 0.563412, 0.716066, 0.924028, 1.22284, 1.71076", \
            "0.225908, 0.362537, 0.462277, 0.616521, 0.782483, 0.997066, 1.27795, 1.65166, 2.16954" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019472, 0.0498495, 0.0801854, 0.140816, 0.225282, 0.364923, 0.598843, 0.988699, 1.63839", \
            "0.0211158, 0.049857, 0.0801409, 0.140823, 0.225302, 0.364974, 0.598854, 0.988667, 1.6384", \
            "0.0264554, 0.052493, 0.0808475, 0.140761, 0.225253, 0.364989, 0.598873, 0.988613, 1.63823", \
            "0.0368383, 0.0636334, 0.0883866, 0.143329, 0.225213, 0.364834, 0.598848, 0.988587, 1.63807", \
            "0.05689, 0.0878602, 0.113576, 0.161553, 0.234844, 0.366545, 0.598686, 0.98863, 1.63834", \
            "0.0925927, 0.131829, 0.162263, 0.214414, 0.280295, 0.394464, 0.607596, 0.98815, 1.63798", \
            "0.149316, 0.203794, 0.244465, 0.309589, 0.385223, 0.497032, 0.679167, 1.0204, 1.6405", \
            "0.236249, 0.314924, 0.373476, 0.464401, 0.56374, 0.698669, 0.893535, 1.19243, 1.73604" \
          );
        }
      }
    }
  }
}
