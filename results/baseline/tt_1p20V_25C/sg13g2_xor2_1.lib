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
      capacitance : 0.00580061;
      rise_capacitance : 0.00580042;
      fall_capacitance : 0.00580081;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00498455;
      rise_capacitance : 0.00491912;
      fall_capacitance : 0.00504998;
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
            "0.0694556, 0.0872167, 0.104245, 0.137441, 0.202561, 0.292476, 0.440694, 0.688568, 1.10144, 1.78939", \
            "0.102846, 0.120189, 0.137011, 0.170068, 0.235274, 0.325438, 0.473891, 0.721876, 1.13495, 1.823", \
            "0.117359, 0.134564, 0.151306, 0.184291, 0.249458, 0.339608, 0.488147, 0.736255, 1.14926, 1.83744", \
            "0.130182, 0.147259, 0.163927, 0.196846, 0.261961, 0.352067, 0.500609, 0.748743, 1.16189, 1.85005", \
            "0.170873, 0.188258, 0.204727, 0.237292, 0.302062, 0.392022, 0.540444, 0.788591, 1.20179, 1.89011", \
            "0.227564, 0.246618, 0.263265, 0.295533, 0.359936, 0.449565, 0.597656, 0.845624, 1.25846, 1.94674", \
            "0.304009, 0.326755, 0.344983, 0.377575, 0.441308, 0.530574, 0.678395, 0.925531, 1.33813, 2.02599", \
            "0.407848, 0.435611, 0.45751, 0.493503, 0.557321, 0.645755, 0.79313, 1.04002, 1.45217, 2.13883" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0314131, 0.0537591, 0.0762014, 0.12111, 0.210835, 0.335783, 0.542487, 0.888628, 1.46539, 2.42645", \
            "0.0315873, 0.053811, 0.0762291, 0.121089, 0.210802, 0.335867, 0.542597, 0.888563, 1.46562, 2.42695", \
            "0.0320987, 0.0539737, 0.0762836, 0.121127, 0.210842, 0.335807, 0.542572, 0.888722, 1.46534, 2.42701", \
            "0.0328094, 0.0542297, 0.0763788, 0.121179, 0.210832, 0.33577, 0.542544, 0.888637, 1.46561, 2.42707", \
            "0.0370022, 0.0564213, 0.0774822, 0.121462, 0.210919, 0.335779, 0.542501, 0.888651, 1.46538, 2.42712", \
            "0.0453564, 0.0625695, 0.0816988, 0.123509, 0.211524, 0.336036, 0.542534, 0.888334, 1.46525, 2.42678", \
            "0.058341, 0.075188, 0.091854, 0.129559, 0.21425, 0.337494, 0.543163, 0.888848, 1.46504, 2.42648", \
            "0.077053, 0.095756, 0.112066, 0.144964, 0.222026, 0.341484, 0.545898, 0.890655, 1.46587, 2.42651" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0873912, 0.106522, 0.121367, 0.147887, 0.182909, 0.239881, 0.334957, 0.493335, 0.756348", \
            "0.10169, 0.120763, 0.135631, 0.162182, 0.19721, 0.254112, 0.348928, 0.506775, 0.769744", \
            "0.114435, 0.133489, 0.148421, 0.175031, 0.210074, 0.266994, 0.361826, 0.519691, 0.782663", \
            "0.136163, 0.156029, 0.171241, 0.198075, 0.233206, 0.290132, 0.38494, 0.542805, 0.80578", \
            "0.166377, 0.188087, 0.204356, 0.232341, 0.268266, 0.325571, 0.420305, 0.578018, 0.840912", \
            "0.204359, 0.229534, 0.247473, 0.277042, 0.313714, 0.371542, 0.466985, 0.625046, 0.887706", \
            "0.249665, 0.280721, 0.301942, 0.334912, 0.373532, 0.432283, 0.527784, 0.685952, 0.949325", \
            "0.303315, 0.342313, 0.368957, 0.408668, 0.452168, 0.514499, 0.612229, 0.771588, 1.03516" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0219171, 0.0382201, 0.0539202, 0.0854619, 0.130344, 0.205886, 0.333678, 0.547347, 0.903713", \
            "0.0219323, 0.0382247, 0.0539295, 0.0854977, 0.130367, 0.205946, 0.333756, 0.547456, 0.903705", \
            "0.0220539, 0.0383056, 0.0539379, 0.0854692, 0.130366, 0.205946, 0.333775, 0.547413, 0.90373", \
            "0.0241242, 0.0397293, 0.0548893, 0.0859038, 0.130515, 0.205932, 0.333737, 0.547438, 0.903787", \
            "0.028455, 0.0439626, 0.0588509, 0.0893128, 0.13297, 0.207327, 0.334121, 0.547372, 0.903601", \
            "0.0368378, 0.0520902, 0.0660473, 0.0947227, 0.136974, 0.210337, 0.336491, 0.548798, 0.90407", \
            "0.050694, 0.067071, 0.080336, 0.106604, 0.145758, 0.215713, 0.339424, 0.551206, 0.906142", \
            "0.070855, 0.090497, 0.104802, 0.129974, 0.165982, 0.231261, 0.350082, 0.557473, 0.910122" \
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
            "0.0582757, 0.0753153, 0.0918914, 0.124557, 0.189267, 0.27899, 0.427123, 0.674927, 1.08777, 1.77582", \
            "0.0855662, 0.102772, 0.119463, 0.152329, 0.217286, 0.307224, 0.455538, 0.703477, 1.11635, 1.80434", \
            "0.096039, 0.114885, 0.131773, 0.164685, 0.229697, 0.319687, 0.468069, 0.716022, 1.12906, 1.81697", \
            "0.104833, 0.1253, 0.14357, 0.176852, 0.241938, 0.331963, 0.480374, 0.728443, 1.14139, 1.82946", \
            "0.130601, 0.157386, 0.180488, 0.220894, 0.290495, 0.380788, 0.52937, 0.777532, 1.19075, 1.87891", \
            "0.160447, 0.198195, 0.22998, 0.283837, 0.372128, 0.475644, 0.627224, 0.875729, 1.28907, 1.97749", \
            "0.19439, 0.247282, 0.29172, 0.36638, 0.485982, 0.620605, 0.806315, 1.07187, 1.48591, 2.17435", \
            "0.239671, 0.310914, 0.371225, 0.473093, 0.636844, 0.819734, 1.06568, 1.40273, 1.87323, 2.56925" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391681, 0.0620268, 0.0847009, 0.129853, 0.21987, 0.345016, 0.551897, 0.898182, 1.47518, 2.43706", \
            "0.0416372, 0.0631404, 0.0849634, 0.1298, 0.219837, 0.345044, 0.552027, 0.898357, 1.47515, 2.43661", \
            "0.046288, 0.0666106, 0.0875507, 0.130635, 0.219821, 0.345043, 0.552011, 0.898202, 1.47548, 2.43655", \
            "0.0512098, 0.0714672, 0.0915067, 0.133166, 0.22005, 0.344991, 0.551968, 0.898377, 1.47514, 2.43673", \
            "0.0706341, 0.0933868, 0.114093, 0.152502, 0.231467, 0.348856, 0.551778, 0.898258, 1.47531, 2.43676", \
            "0.107753, 0.134695, 0.158462, 0.201164, 0.278252, 0.382262, 0.568373, 0.900221, 1.47488, 2.4369", \
            "0.170775, 0.205115, 0.23469, 0.286342, 0.374994, 0.484592, 0.653175, 0.951043, 1.48927, 2.43583", \
            "0.263485, 0.311419, 0.352159, 0.421328, 0.534418, 0.666516, 0.857087, 1.14604, 1.62217, 2.49182" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0433248, 0.0680932, 0.0916761, 0.137967, 0.201845, 0.307037, 0.482775, 0.775353, 1.26277", \
            "0.0580901, 0.0830661, 0.106767, 0.153179, 0.217134, 0.322379, 0.498144, 0.790779, 1.27817", \
            "0.0716337, 0.0972725, 0.121051, 0.167538, 0.231554, 0.336853, 0.512658, 0.805312, 1.29278", \
            "0.0927657, 0.123772, 0.149109, 0.195814, 0.259925, 0.365287, 0.541179, 0.833899, 1.32139", \
            "0.123235, 0.165011, 0.197456, 0.251396, 0.316775, 0.422337, 0.59833, 0.891137, 1.37869", \
            "0.163561, 0.223499, 0.268844, 0.340946, 0.422415, 0.536389, 0.712854, 1.00576, 1.49345", \
            "0.217048, 0.302334, 0.367457, 0.469996, 0.582096, 0.731418, 0.936983, 1.23501, 1.7229", \
            "0.291549, 0.409702, 0.501443, 0.647446, 0.807654, 1.01737, 1.2943, 1.66521, 2.18157" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0293957, 0.0599057, 0.0903098, 0.151104, 0.235727, 0.375528, 0.609698, 0.999781, 1.64973", \
            "0.0297602, 0.059842, 0.0902774, 0.151088, 0.235684, 0.37551, 0.609716, 0.999712, 1.64973", \
            "0.033579, 0.0613072, 0.0905423, 0.151015, 0.235661, 0.375506, 0.609729, 0.999737, 1.64951", \
            "0.0439798, 0.0701422, 0.0964139, 0.152809, 0.235635, 0.375504, 0.609705, 0.999536, 1.64949", \
            "0.064375, 0.0940666, 0.119691, 0.168951, 0.243857, 0.376765, 0.609481, 0.999544, 1.64973", \
            "0.101059, 0.138525, 0.168408, 0.220377, 0.286698, 0.402999, 0.617496, 0.999264, 1.64952", \
            "0.160496, 0.213138, 0.25266, 0.316613, 0.391725, 0.503416, 0.687168, 1.03025, 1.65145", \
            "0.24983, 0.328811, 0.386616, 0.475881, 0.573476, 0.706978, 0.90114, 1.20038, 1.7456" \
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
            "0.0694556, 0.0872167, 0.104245, 0.137441, 0.202561, 0.292476, 0.440694, 0.688568, 1.10144, 1.78939", \
            "0.102846, 0.120189, 0.137011, 0.170068, 0.235274, 0.325438, 0.473891, 0.721876, 1.13495, 1.823", \
            "0.117359, 0.134564, 0.151306, 0.184291, 0.249458, 0.339608, 0.488147, 0.736255, 1.14926, 1.83744", \
            "0.130182, 0.147259, 0.163927, 0.196846, 0.261961, 0.352067, 0.500609, 0.748743, 1.16189, 1.85005", \
            "0.170873, 0.188258, 0.204727, 0.237292, 0.302062, 0.392022, 0.540444, 0.788591, 1.20179, 1.89011", \
            "0.227564, 0.246618, 0.263265, 0.295533, 0.372128, 0.475644, 0.627224, 0.875729, 1.28907, 1.97749", \
            "0.304009, 0.326755, 0.344983, 0.377575, 0.485982, 0.620605, 0.806315, 1.07187, 1.48591, 2.17435", \
            "0.407848, 0.435611, 0.45751, 0.493503, 0.636844, 0.819734, 1.06568, 1.40273, 1.87323, 2.56925" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391681, 0.0620268, 0.0847009, 0.129853, 0.21987, 0.345016, 0.551897, 0.898182, 1.47518, 2.43706", \
            "0.0416372, 0.0631404, 0.0849634, 0.1298, 0.219837, 0.345044, 0.552027, 0.898357, 1.47515, 2.43661", \
            "0.046288, 0.0666106, 0.0875507, 0.130635, 0.219821, 0.345043, 0.552011, 0.898202, 1.47548, 2.43655", \
            "0.0512098, 0.0714672, 0.0915067, 0.133166, 0.22005, 0.344991, 0.551968, 0.898377, 1.47514, 2.43673", \
            "0.0706341, 0.0933868, 0.114093, 0.152502, 0.231467, 0.348856, 0.551778, 0.898258, 1.47531, 2.43676", \
            "0.107753, 0.134695, 0.158462, 0.201164, 0.278252, 0.382262, 0.568373, 0.900221, 1.47488, 2.4369", \
            "0.170775, 0.205115, 0.23469, 0.286342, 0.374994, 0.484592, 0.653175, 0.951043, 1.48927, 2.43583", \
            "0.263485, 0.311419, 0.352159, 0.421328, 0.534418, 0.666516, 0.857087, 1.14604, 1.62217, 2.49182" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0873912, 0.106522, 0.121367, 0.147887, 0.201845, 0.307037, 0.482775, 0.775353, 1.26277", \
            "0.10169, 0.120763, 0.135631, 0.162182, 0.217134, 0.322379, 0.498144, 0.790779, 1.27817", \
            "0.114435, 0.133489, 0.148421, 0.175031, 0.231554, 0.336853, 0.512658, 0.805312, 1.29278", \
            "0.136163, 0.156029, 0.171241, 0.198075, 0.259925, 0.365287, 0.541179, 0.833899, 1.32139", \
            "0.166377, 0.188087, 0.204356, 0.251396, 0.316775, 0.422337, 0.59833, 0.891137, 1.37869", \
            "0.204359, 0.229534, 0.268844, 0.340946, 0.422415, 0.536389, 0.712854, 1.00576, 1.49345", \
            "0.249665, 0.302334, 0.367457, 0.469996, 0.582096, 0.731418, 0.936983, 1.23501, 1.7229", \
            "0.303315, 0.409702, 0.501443, 0.647446, 0.807654, 1.01737, 1.2943, 1.66521, 2.18157" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0293957, 0.0599057, 0.0903098, 0.151104, 0.235727, 0.375528, 0.609698, 0.999781, 1.64973", \
            "0.0297602, 0.059842, 0.0902774, 0.151088, 0.235684, 0.37551, 0.609716, 0.999712, 1.64973", \
            "0.033579, 0.0613072, 0.0905423, 0.151015, 0.235661, 0.375506, 0.609729, 0.999737, 1.64951", \
            "0.0439798, 0.0701422, 0.0964139, 0.152809, 0.235635, 0.375504, 0.609705, 0.999536, 1.64949", \
            "0.064375, 0.0940666, 0.119691, 0.168951, 0.243857, 0.376765, 0.609481, 0.999544, 1.64973", \
            "0.101059, 0.138525, 0.168408, 0.220377, 0.286698, 0.402999, 0.617496, 0.999264, 1.64952", \
            "0.160496, 0.213138, 0.25266, 0.316613, 0.391725, 0.503416, 0.687168, 1.03025, 1.65145", \
            "0.24983, 0.328811, 0.386616, 0.475881, 0.573476, 0.706978, 0.90114, 1.20038, 1.7456" \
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
            "0.0731739, 0.0897935, 0.105772, 0.137238, 0.200142, 0.288397, 0.43523, 0.682043, 1.09422, 1.78178", \
            "0.101885, 0.118776, 0.13522, 0.167591, 0.231642, 0.3206, 0.467771, 0.714643, 1.12667, 1.81395", \
            "0.113783, 0.130768, 0.147261, 0.179738, 0.243982, 0.333122, 0.480469, 0.727406, 1.13947, 1.82671", \
            "0.124639, 0.141351, 0.15783, 0.19036, 0.254717, 0.343946, 0.491389, 0.738396, 1.15042, 1.83774", \
            "0.158669, 0.175874, 0.192333, 0.224785, 0.288782, 0.378143, 0.525759, 0.772892, 1.1851, 1.87238", \
            "0.205887, 0.224733, 0.241395, 0.273702, 0.338064, 0.427415, 0.574271, 0.821478, 1.23357, 1.92083", \
            "0.26866, 0.291582, 0.310103, 0.342992, 0.406761, 0.495914, 0.643582, 0.890502, 1.30189, 1.9889", \
            "0.351064, 0.379728, 0.402621, 0.440182, 0.505033, 0.593668, 0.741111, 0.988168, 1.39995, 2.08554" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391871, 0.062032, 0.0847007, 0.129817, 0.219838, 0.345082, 0.551985, 0.898298, 1.47541, 2.43717", \
            "0.0394967, 0.0620751, 0.0846921, 0.129797, 0.219849, 0.345054, 0.551879, 0.89833, 1.47536, 2.4367", \
            "0.0388776, 0.0615789, 0.0844621, 0.129806, 0.219775, 0.345052, 0.551924, 0.898309, 1.47545, 2.43679", \
            "0.0382029, 0.0609332, 0.0835477, 0.129112, 0.219772, 0.344979, 0.551922, 0.898303, 1.47523, 2.4369", \
            "0.0401786, 0.0606934, 0.0823039, 0.127107, 0.217469, 0.343494, 0.551748, 0.898136, 1.47545, 2.4371", \
            "0.0473421, 0.0656143, 0.0852059, 0.127411, 0.215934, 0.341368, 0.548797, 0.8963, 1.47475, 2.43683", \
            "0.06063, 0.078731, 0.095882, 0.133573, 0.217899, 0.341236, 0.547453, 0.893999, 1.47198, 2.43535", \
            "0.081607, 0.102099, 0.119445, 0.152735, 0.228353, 0.346257, 0.550037, 0.894618, 1.47068, 2.43216" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0786425, 0.0975865, 0.112226, 0.13852, 0.173401, 0.230269, 0.325234, 0.483288, 0.74628", \
            "0.0918759, 0.11066, 0.125371, 0.151731, 0.186617, 0.243392, 0.338122, 0.495914, 0.758811", \
            "0.106053, 0.124867, 0.139684, 0.166146, 0.201065, 0.257862, 0.352604, 0.510363, 0.773302", \
            "0.129551, 0.14955, 0.164907, 0.191726, 0.226757, 0.283552, 0.378238, 0.536009, 0.79893", \
            "0.161966, 0.183407, 0.199409, 0.227215, 0.263231, 0.32078, 0.415347, 0.572916, 0.835704", \
            "0.20355, 0.228408, 0.245682, 0.274301, 0.310381, 0.367994, 0.463672, 0.6221, 0.884583", \
            "0.254826, 0.285258, 0.305531, 0.336747, 0.373837, 0.43153, 0.526629, 0.684881, 0.94879", \
            "0.315346, 0.353489, 0.379097, 0.416673, 0.457683, 0.517623, 0.613917, 0.772689, 1.03615" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0219494, 0.0384276, 0.0541729, 0.0856696, 0.130454, 0.20593, 0.33371, 0.547438, 0.903837", \
            "0.0220484, 0.0384716, 0.0541622, 0.0856745, 0.130468, 0.206008, 0.333764, 0.54738, 0.903833", \
            "0.0224328, 0.0386507, 0.0542252, 0.085648, 0.130458, 0.20595, 0.333718, 0.547471, 0.903717", \
            "0.0255534, 0.0411252, 0.0560626, 0.0866027, 0.130824, 0.206048, 0.333773, 0.547402, 0.903659", \
            "0.0313757, 0.0455178, 0.0599335, 0.0903292, 0.134186, 0.208284, 0.334719, 0.547323, 0.903749", \
            "0.0412359, 0.0543747, 0.0670742, 0.094873, 0.137156, 0.211151, 0.337905, 0.549969, 0.904653", \
            "0.056083, 0.070145, 0.081607, 0.105927, 0.144511, 0.214983, 0.339756, 0.552607, 0.907773", \
            "0.078713, 0.095717, 0.107929, 0.130076, 0.163975, 0.228847, 0.348753, 0.557621, 0.911263" \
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
            "0.0494879, 0.0669989, 0.083759, 0.116556, 0.181321, 0.271045, 0.41914, 0.666934, 1.0798, 1.76786", \
            "0.0751753, 0.0931544, 0.110049, 0.143184, 0.208476, 0.298673, 0.447165, 0.695246, 1.1082, 1.79631", \
            "0.084043, 0.104372, 0.121985, 0.155202, 0.220572, 0.31085, 0.459484, 0.707665, 1.12083, 1.80886", \
            "0.091373, 0.113659, 0.132954, 0.167093, 0.232559, 0.322895, 0.471607, 0.71991, 1.13307, 1.82124", \
            "0.111495, 0.141586, 0.166489, 0.208904, 0.280373, 0.371061, 0.519981, 0.768532, 1.18208, 1.87041", \
            "0.132113, 0.175303, 0.210146, 0.26745, 0.358953, 0.464472, 0.617173, 0.866109, 1.27984, 1.96864", \
            "0.152923, 0.213843, 0.262865, 0.342854, 0.467657, 0.605632, 0.793953, 1.06148, 1.47602, 2.1649", \
            "0.179417, 0.261671, 0.328452, 0.438103, 0.609766, 0.79809, 1.04852, 1.38897, 1.86195, 2.55913" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0311104, 0.0536578, 0.0761543, 0.121079, 0.210853, 0.335795, 0.54247, 0.888545, 1.4653, 2.42696", \
            "0.0348551, 0.0555265, 0.0768971, 0.121212, 0.210856, 0.335883, 0.542593, 0.888705, 1.46528, 2.42652", \
            "0.0402502, 0.0596784, 0.0800236, 0.122399, 0.210907, 0.335788, 0.542595, 0.88863, 1.46562, 2.42647", \
            "0.044973, 0.0654432, 0.084557, 0.125348, 0.211388, 0.335869, 0.54259, 0.888735, 1.46533, 2.42665", \
            "0.0643169, 0.0873213, 0.108155, 0.146481, 0.223902, 0.340253, 0.542518, 0.888616, 1.4656, 2.42651", \
            "0.101759, 0.128717, 0.152585, 0.195388, 0.27235, 0.375127, 0.560037, 0.891011, 1.46529, 2.42694", \
            "0.168153, 0.2007, 0.229657, 0.280751, 0.369187, 0.478817, 0.64661, 0.942944, 1.48023, 2.4262", \
            "0.267677, 0.311732, 0.350816, 0.418081, 0.529717, 0.660924, 0.851166, 1.13991, 1.6142, 2.48275" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0376952, 0.062721, 0.0863861, 0.132741, 0.196654, 0.301865, 0.477627, 0.770221, 1.25765", \
            "0.0523014, 0.0774142, 0.101229, 0.147755, 0.211779, 0.317074, 0.492889, 0.785519, 1.27294", \
            "0.0665314, 0.0927367, 0.11653, 0.163075, 0.227144, 0.332488, 0.508334, 0.801016, 1.28848", \
            "0.0873545, 0.121748, 0.147537, 0.193938, 0.257934, 0.363251, 0.539113, 0.831832, 1.31933", \
            "0.116645, 0.164227, 0.20001, 0.256093, 0.320592, 0.425619, 0.601284, 0.893905, 1.38133", \
            "0.156404, 0.222432, 0.272927, 0.352365, 0.438726, 0.552157, 0.727022, 1.01896, 1.50604", \
            "0.209533, 0.300308, 0.370815, 0.483369, 0.606862, 0.76791, 0.978395, 1.27147, 1.75687", \
            "0.280524, 0.404355, 0.501345, 0.658014, 0.832483, 1.06322, 1.36524, 1.75444, 2.26387" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0294104, 0.0599111, 0.090323, 0.151109, 0.235681, 0.375585, 0.609618, 0.999754, 1.6497", \
            "0.0309701, 0.0597595, 0.0902805, 0.151096, 0.235728, 0.375599, 0.609662, 0.999766, 1.64974", \
            "0.0383378, 0.0628872, 0.090878, 0.151017, 0.235709, 0.375579, 0.609712, 0.999675, 1.64958", \
            "0.0530033, 0.0772521, 0.100466, 0.153773, 0.235624, 0.375531, 0.609713, 0.999589, 1.64945", \
            "0.0771512, 0.109774, 0.13405, 0.177457, 0.247308, 0.376867, 0.609522, 0.999474, 1.64974", \
            "0.115056, 0.161875, 0.195443, 0.247475, 0.306744, 0.412987, 0.619318, 0.999179, 1.64962", \
            "0.173981, 0.242121, 0.290807, 0.364713, 0.443957, 0.548965, 0.713754, 1.0383, 1.65052", \
            "0.26765, 0.366731, 0.437403, 0.54503, 0.65919, 0.805957, 0.998475, 1.26666, 1.77365" \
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
            "0.0731739, 0.0897935, 0.105772, 0.137238, 0.200142, 0.288397, 0.43523, 0.682043, 1.09422, 1.78178", \
            "0.101885, 0.118776, 0.13522, 0.167591, 0.231642, 0.3206, 0.467771, 0.714643, 1.12667, 1.81395", \
            "0.113783, 0.130768, 0.147261, 0.179738, 0.243982, 0.333122, 0.480469, 0.727406, 1.13947, 1.82671", \
            "0.124639, 0.141351, 0.15783, 0.19036, 0.254717, 0.343946, 0.491389, 0.738396, 1.15042, 1.83774", \
            "0.158669, 0.175874, 0.192333, 0.224785, 0.288782, 0.378143, 0.525759, 0.772892, 1.1851, 1.87238", \
            "0.205887, 0.224733, 0.241395, 0.273702, 0.358953, 0.464472, 0.617173, 0.866109, 1.27984, 1.96864", \
            "0.26866, 0.291582, 0.310103, 0.342992, 0.467657, 0.605632, 0.793953, 1.06148, 1.47602, 2.1649", \
            "0.351064, 0.379728, 0.402621, 0.440182, 0.609766, 0.79809, 1.04852, 1.38897, 1.86195, 2.55913" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391871, 0.062032, 0.0847007, 0.129817, 0.219838, 0.345082, 0.551985, 0.898298, 1.47541, 2.43717", \
            "0.0394967, 0.0620751, 0.0846921, 0.129797, 0.219849, 0.345054, 0.551879, 0.89833, 1.47536, 2.4367", \
            "0.0402502, 0.0615789, 0.0844621, 0.129806, 0.219775, 0.345052, 0.551924, 0.898309, 1.47545, 2.43679", \
            "0.044973, 0.0654432, 0.084557, 0.129112, 0.219772, 0.344979, 0.551922, 0.898303, 1.47523, 2.4369", \
            "0.0643169, 0.0873213, 0.108155, 0.146481, 0.223902, 0.343494, 0.551748, 0.898136, 1.47545, 2.4371", \
            "0.101759, 0.128717, 0.152585, 0.195388, 0.27235, 0.375127, 0.560037, 0.8963, 1.47475, 2.43683", \
            "0.168153, 0.2007, 0.229657, 0.280751, 0.369187, 0.478817, 0.64661, 0.942944, 1.48023, 2.43535", \
            "0.267677, 0.311732, 0.350816, 0.418081, 0.529717, 0.660924, 0.851166, 1.13991, 1.6142, 2.48275" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0786425, 0.0975865, 0.112226, 0.13852, 0.196654, 0.301865, 0.477627, 0.770221, 1.25765", \
            "0.0918759, 0.11066, 0.125371, 0.151731, 0.211779, 0.317074, 0.492889, 0.785519, 1.27294", \
            "0.106053, 0.124867, 0.139684, 0.166146, 0.227144, 0.332488, 0.508334, 0.801016, 1.28848", \
            "0.129551, 0.14955, 0.164907, 0.193938, 0.257934, 0.363251, 0.539113, 0.831832, 1.31933", \
            "0.161966, 0.183407, 0.20001, 0.256093, 0.320592, 0.425619, 0.601284, 0.893905, 1.38133", \
            "0.20355, 0.228408, 0.272927, 0.352365, 0.438726, 0.552157, 0.727022, 1.01896, 1.50604", \
            "0.254826, 0.300308, 0.370815, 0.483369, 0.606862, 0.76791, 0.978395, 1.27147, 1.75687", \
            "0.315346, 0.404355, 0.501345, 0.658014, 0.832483, 1.06322, 1.36524, 1.75444, 2.26387" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0294104, 0.0599111, 0.090323, 0.151109, 0.235681, 0.375585, 0.609618, 0.999754, 1.6497", \
            "0.0309701, 0.0597595, 0.0902805, 0.151096, 0.235728, 0.375599, 0.609662, 0.999766, 1.64974", \
            "0.0383378, 0.0628872, 0.090878, 0.151017, 0.235709, 0.375579, 0.609712, 0.999675, 1.64958", \
            "0.0530033, 0.0772521, 0.100466, 0.153773, 0.235624, 0.375531, 0.609713, 0.999589, 1.64945", \
            "0.0771512, 0.109774, 0.13405, 0.177457, 0.247308, 0.376867, 0.609522, 0.999474, 1.64974", \
            "0.115056, 0.161875, 0.195443, 0.247475, 0.306744, 0.412987, 0.619318, 0.999179, 1.64962", \
            "0.173981, 0.242121, 0.290807, 0.364713, 0.443957, 0.548965, 0.713754, 1.0383, 1.65052", \
            "0.26765, 0.366731, 0.437403, 0.54503, 0.65919, 0.805957, 0.998475, 1.26666, 1.77365" \
          );
        }
      }
    }
  }
}
