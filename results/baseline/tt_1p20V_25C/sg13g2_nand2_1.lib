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
            "0.0221359, 0.0305094, 0.0385695, 0.0543327, 0.0854373, 0.12853, 0.199624, 0.318594, 0.516874, 0.847252", \
            "0.0360159, 0.0467171, 0.0548608, 0.070693, 0.101964, 0.145185, 0.216413, 0.335496, 0.533751, 0.864204", \
            "0.0448231, 0.0593663, 0.0703573, 0.0874078, 0.118681, 0.161952, 0.233223, 0.352375, 0.550727, 0.881103", \
            "0.0566753, 0.0771488, 0.0927373, 0.11687, 0.152172, 0.195428, 0.266726, 0.385877, 0.584265, 0.914784", \
            "0.0715468, 0.100504, 0.122984, 0.158155, 0.209651, 0.2625, 0.334376, 0.453486, 0.651842, 0.98238", \
            "0.0884987, 0.129006, 0.160975, 0.211961, 0.287968, 0.366451, 0.464094, 0.589493, 0.787764, 1.11807", \
            "0.104634, 0.160646, 0.205386, 0.277687, 0.387879, 0.50405, 0.650007, 0.83286, 1.05987, 1.3902", \
            "0.113032, 0.189559, 0.251383, 0.352204, 0.508207, 0.675911, 0.891223, 1.16492, 1.50537, 1.92642" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0140808, 0.0252707, 0.0364606, 0.0588611, 0.103639, 0.166013, 0.26918, 0.4419, 0.7298, 1.20955", \
            "0.022741, 0.0298212, 0.0387403, 0.0591324, 0.103615, 0.165983, 0.269174, 0.441844, 0.729801, 1.20964", \
            "0.0313438, 0.0399929, 0.0469564, 0.0639032, 0.104232, 0.166008, 0.269107, 0.441901, 0.729787, 1.20951", \
            "0.0453011, 0.0573841, 0.0666385, 0.0815266, 0.114316, 0.168869, 0.269114, 0.441823, 0.729814, 1.20938", \
            "0.0672721, 0.0850468, 0.0985116, 0.119476, 0.151013, 0.19404, 0.279587, 0.442231, 0.729544, 1.20941", \
            "0.102013, 0.127882, 0.14788, 0.179067, 0.224655, 0.27229, 0.339802, 0.474362, 0.734814, 1.20942", \
            "0.158031, 0.195109, 0.224228, 0.270287, 0.338807, 0.409008, 0.496763, 0.611904, 0.820822, 1.23505", \
            "0.25188, 0.303954, 0.345631, 0.412459, 0.513169, 0.618581, 0.750213, 0.91513, 1.1238, 1.44758" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0291234, 0.0532472, 0.0764536, 0.122293, 0.185817, 0.29069, 0.466195, 0.758583, 1.24585", \
            "0.0432092, 0.0676217, 0.0909675, 0.137079, 0.200836, 0.305888, 0.481507, 0.77394, 1.26127", \
            "0.0536088, 0.0829761, 0.106145, 0.152224, 0.216033, 0.321191, 0.496886, 0.789416, 1.27678", \
            "0.0685747, 0.108601, 0.136718, 0.182952, 0.246629, 0.351761, 0.527528, 0.820136, 1.30758", \
            "0.0894324, 0.145041, 0.18433, 0.243835, 0.309217, 0.413946, 0.589481, 0.882042, 1.36949", \
            "0.1182, 0.194904, 0.250272, 0.334777, 0.424551, 0.540562, 0.715108, 1.00694, 1.49401", \
            "0.157873, 0.262575, 0.339353, 0.458595, 0.586871, 0.751995, 0.965775, 1.25954, 1.74478", \
            "0.213234, 0.355144, 0.460249, 0.62521, 0.805762, 1.04174, 1.34835, 1.74091, 2.25229" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0194702, 0.0498528, 0.0801657, 0.140808, 0.225296, 0.364988, 0.598741, 0.98866, 1.63835", \
            "0.02464, 0.0502445, 0.080146, 0.140819, 0.22527, 0.364989, 0.598763, 0.9887, 1.6384", \
            "0.0332405, 0.0555035, 0.0817772, 0.140753, 0.225222, 0.364911, 0.598799, 0.98863, 1.63837", \
            "0.0467666, 0.0728734, 0.0939462, 0.144907, 0.225236, 0.364863, 0.598815, 0.988621, 1.63802", \
            "0.0682965, 0.104111, 0.129355, 0.1715, 0.239034, 0.366868, 0.598655, 0.988595, 1.63836", \
            "0.102227, 0.153063, 0.188477, 0.242143, 0.3017, 0.405503, 0.609657, 0.988197, 1.63821", \
            "0.157262, 0.228626, 0.279327, 0.355952, 0.437005, 0.543556, 0.706624, 1.02914, 1.63958", \
            "0.249952, 0.349123, 0.420319, 0.529665, 0.64655, 0.796203, 0.99082, 1.25948, 1.76425" \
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
            "0.0418288, 0.0509108, 0.0589882, 0.0748477, 0.106113, 0.149339, 0.220598, 0.339674, 0.537988, 0.868452", \
            "0.0532298, 0.0655778, 0.0754182, 0.0916821, 0.122962, 0.166207, 0.237464, 0.356609, 0.554967, 0.885341", \
            "0.0691519, 0.0865386, 0.100446, 0.122727, 0.156602, 0.199857, 0.271105, 0.390206, 0.588591, 0.91906", \
            "0.0899572, 0.11474, 0.134844, 0.167294, 0.216171, 0.267382, 0.338946, 0.457998, 0.656267, 0.986733", \
            "0.115237, 0.15016, 0.178901, 0.226095, 0.298265, 0.37418, 0.46983, 0.594238, 0.792369, 1.12258", \
            "0.143432, 0.191798, 0.232138, 0.299208, 0.403937, 0.516314, 0.65916, 0.839522, 1.06474, 1.39492", \
            "0.170167, 0.236408, 0.291997, 0.385358, 0.533487, 0.695595, 0.905967, 1.17579, 1.51312, 1.93197" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0182273, 0.0294959, 0.0407407, 0.063206, 0.108087, 0.170515, 0.273794, 0.446607, 0.734601, 1.21445", \
            "0.0240093, 0.0325687, 0.0422423, 0.0633128, 0.10806, 0.170535, 0.2738, 0.446576, 0.73461, 1.21454", \
            "0.033045, 0.0413784, 0.0491921, 0.067283, 0.108475, 0.170509, 0.273775, 0.446569, 0.734564, 1.21443", \
            "0.0476056, 0.0591452, 0.0682697, 0.0833954, 0.117593, 0.172977, 0.273706, 0.446497, 0.734625, 1.21425", \
            "0.0706569, 0.087584, 0.100661, 0.121251, 0.152735, 0.196998, 0.283547, 0.446836, 0.734423, 1.21425", \
            "0.105877, 0.131236, 0.15087, 0.181534, 0.226647, 0.27403, 0.342442, 0.478152, 0.739332, 1.21438", \
            "0.160226, 0.197657, 0.226947, 0.273132, 0.341138, 0.411065, 0.498655, 0.614223, 0.824374, 1.23952", \
            "0.247146, 0.30135, 0.344034, 0.412276, 0.514339, 0.620182, 0.752264, 0.916961, 1.12561, 1.45076" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0350565, 0.0587586, 0.0818099, 0.127535, 0.191007, 0.29585, 0.471311, 0.763673, 1.25093", \
            "0.0496198, 0.0733969, 0.096632, 0.142595, 0.206244, 0.311221, 0.486781, 0.779206, 1.26647", \
            "0.0609383, 0.0874657, 0.110726, 0.156778, 0.220522, 0.325609, 0.501251, 0.793747, 1.28105", \
            "0.0775973, 0.111774, 0.138303, 0.184824, 0.248666, 0.353858, 0.529633, 0.822241, 1.30967", \
            "0.099778, 0.148119, 0.183101, 0.239233, 0.305284, 0.410656, 0.586559, 0.879307, 1.36688", \
            "0.127843, 0.198388, 0.248258, 0.324597, 0.408602, 0.524409, 0.700856, 0.993755, 1.48144", \
            "0.167518, 0.266672, 0.33806, 0.446992, 0.563412, 0.716066, 0.924028, 1.22284, 1.71076", \
            "0.225908, 0.362537, 0.462277, 0.616521, 0.782483, 0.997065, 1.27795, 1.65154, 2.16954" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019472, 0.0498495, 0.0801855, 0.140815, 0.225282, 0.364923, 0.598845, 0.988699, 1.63839", \
            "0.0211156, 0.0498571, 0.0801408, 0.140822, 0.225302, 0.364974, 0.598855, 0.988665, 1.6384", \
            "0.0264557, 0.052493, 0.0808476, 0.140761, 0.225282, 0.364961, 0.598755, 0.988555, 1.6384", \
            "0.0368382, 0.0636305, 0.0883867, 0.143329, 0.225213, 0.364834, 0.598848, 0.988583, 1.63807", \
            "0.0568904, 0.0878603, 0.113576, 0.161553, 0.234844, 0.366545, 0.598686, 0.988629, 1.63834", \
            "0.0925926, 0.131829, 0.162265, 0.214414, 0.280296, 0.394466, 0.607596, 0.98815, 1.63799", \
            "0.149316, 0.203795, 0.244467, 0.309589, 0.385222, 0.497035, 0.679168, 1.0204, 1.6405", \
            "0.236249, 0.314923, 0.373476, 0.464403, 0.563737, 0.698669, 0.893535, 1.19253, 1.73604" \
          );
        }
      }
    }
  }
}
