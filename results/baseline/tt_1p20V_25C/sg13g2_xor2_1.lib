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
            "0.102846, 0.120189, 0.137011, 0.170068, 0.235274, 0.325421, 0.473878, 0.721922, 1.13489, 1.82291", \
            "0.117359, 0.134564, 0.151306, 0.184291, 0.249458, 0.339608, 0.488147, 0.736255, 1.14926, 1.83744", \
            "0.130182, 0.147259, 0.163927, 0.196846, 0.261961, 0.352067, 0.500609, 0.748743, 1.16189, 1.85005", \
            "0.170873, 0.188258, 0.204727, 0.237297, 0.302062, 0.392022, 0.540444, 0.788591, 1.20179, 1.89011", \
            "0.227564, 0.246618, 0.263264, 0.295533, 0.359936, 0.449565, 0.597656, 0.845514, 1.25846, 1.94674", \
            "0.304009, 0.326754, 0.344983, 0.377575, 0.441308, 0.530574, 0.678395, 0.925531, 1.33814, 2.02599", \
            "0.407852, 0.435611, 0.457509, 0.493504, 0.55732, 0.645756, 0.793131, 1.04002, 1.45217, 2.13883" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0314131, 0.0537592, 0.0762014, 0.12111, 0.210835, 0.335782, 0.542487, 0.888627, 1.46539, 2.42644", \
            "0.0315873, 0.053811, 0.0762291, 0.121089, 0.210818, 0.335818, 0.542568, 0.888673, 1.46545, 2.42651", \
            "0.0320987, 0.0539737, 0.0762836, 0.121127, 0.210842, 0.335806, 0.542573, 0.888722, 1.46534, 2.42701", \
            "0.0328094, 0.0542296, 0.0763788, 0.121179, 0.210832, 0.33577, 0.542545, 0.888638, 1.46561, 2.42707", \
            "0.0370028, 0.056421, 0.0774819, 0.121462, 0.210919, 0.335779, 0.542501, 0.888651, 1.46538, 2.42712", \
            "0.0453561, 0.0625678, 0.0817003, 0.123509, 0.211524, 0.336036, 0.542534, 0.888304, 1.46525, 2.42678", \
            "0.05834, 0.07519, 0.091859, 0.129563, 0.21425, 0.337493, 0.543163, 0.888848, 1.46504, 2.42648", \
            "0.077039, 0.09577, 0.11207, 0.144965, 0.222043, 0.341485, 0.545899, 0.890656, 1.46587, 2.42651" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0873912, 0.106522, 0.121367, 0.147887, 0.182909, 0.239881, 0.334956, 0.493335, 0.756347", \
            "0.10169, 0.120763, 0.13563, 0.162182, 0.19721, 0.254112, 0.348928, 0.506775, 0.769744", \
            "0.114435, 0.133489, 0.148421, 0.175031, 0.210074, 0.266996, 0.361833, 0.51968, 0.782637", \
            "0.136163, 0.156029, 0.171241, 0.198075, 0.233206, 0.290131, 0.38494, 0.542805, 0.80578", \
            "0.166377, 0.188087, 0.204356, 0.232341, 0.268266, 0.325571, 0.420305, 0.578067, 0.840912", \
            "0.204359, 0.229534, 0.247474, 0.277043, 0.313714, 0.371542, 0.466985, 0.625045, 0.887704", \
            "0.249666, 0.280724, 0.301942, 0.334908, 0.373533, 0.432284, 0.527784, 0.685953, 0.949324", \
            "0.303316, 0.342312, 0.368956, 0.408675, 0.452169, 0.514501, 0.612232, 0.771587, 1.03517" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021917, 0.03822, 0.0539215, 0.0854605, 0.130344, 0.205887, 0.33368, 0.547341, 0.903722", \
            "0.0219324, 0.0382247, 0.0539296, 0.0854977, 0.130363, 0.205944, 0.333756, 0.547456, 0.903706", \
            "0.0220538, 0.0383057, 0.0539379, 0.0854692, 0.130366, 0.20593, 0.333785, 0.547422, 0.903757", \
            "0.0241242, 0.0397291, 0.0548888, 0.0859037, 0.130515, 0.205932, 0.333736, 0.547438, 0.903784", \
            "0.0284548, 0.0439626, 0.0588518, 0.089313, 0.132969, 0.207327, 0.334121, 0.547378, 0.903603", \
            "0.036841, 0.052091, 0.0660474, 0.0947231, 0.136977, 0.210339, 0.336492, 0.548798, 0.904071", \
            "0.050692, 0.067073, 0.080337, 0.106602, 0.145749, 0.215715, 0.339421, 0.551207, 0.906143", \
            "0.070851, 0.090505, 0.104824, 0.129999, 0.165982, 0.231272, 0.350093, 0.557466, 0.910125" \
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
            "0.0855662, 0.102772, 0.119463, 0.152327, 0.217286, 0.307235, 0.455527, 0.703426, 1.11641, 1.80447", \
            "0.096039, 0.114885, 0.131773, 0.164685, 0.229697, 0.319687, 0.468069, 0.716022, 1.12906, 1.81697", \
            "0.104833, 0.1253, 0.14357, 0.176852, 0.241938, 0.331963, 0.480374, 0.728443, 1.14139, 1.82946", \
            "0.130601, 0.157386, 0.180488, 0.220894, 0.290495, 0.380788, 0.52937, 0.777532, 1.19075, 1.87891", \
            "0.160447, 0.198195, 0.22998, 0.283837, 0.372128, 0.475644, 0.627224, 0.875729, 1.28907, 1.97749", \
            "0.19439, 0.247282, 0.29172, 0.36638, 0.485982, 0.620605, 0.806314, 1.07187, 1.48591, 2.17435", \
            "0.239673, 0.310914, 0.371227, 0.473093, 0.636843, 0.819734, 1.06568, 1.40273, 1.87323, 2.56925" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039168, 0.0620265, 0.084701, 0.129853, 0.219871, 0.345016, 0.551896, 0.898185, 1.47518, 2.43706", \
            "0.0416373, 0.0631407, 0.0849634, 0.129801, 0.219837, 0.34508, 0.551959, 0.898139, 1.4754, 2.43708", \
            "0.0462881, 0.0666106, 0.0875507, 0.130635, 0.219821, 0.345043, 0.552011, 0.898202, 1.47548, 2.43655", \
            "0.0512098, 0.0714673, 0.0915066, 0.133166, 0.22005, 0.344991, 0.551968, 0.898377, 1.47514, 2.43673", \
            "0.0706343, 0.0933869, 0.114094, 0.152502, 0.231467, 0.348856, 0.551778, 0.898258, 1.47532, 2.43676", \
            "0.107752, 0.134696, 0.158462, 0.201165, 0.278252, 0.382262, 0.568373, 0.900222, 1.47487, 2.43689", \
            "0.170775, 0.205116, 0.23469, 0.286342, 0.374994, 0.48459, 0.653176, 0.951043, 1.48927, 2.43584", \
            "0.263484, 0.311419, 0.352163, 0.421329, 0.534423, 0.666517, 0.857089, 1.14605, 1.62217, 2.49183" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0433247, 0.0680932, 0.0916761, 0.137967, 0.201845, 0.307038, 0.482775, 0.775354, 1.26277", \
            "0.05809, 0.0830661, 0.106767, 0.153179, 0.217134, 0.322379, 0.498143, 0.79078, 1.27817", \
            "0.0716336, 0.0972725, 0.121051, 0.167538, 0.231554, 0.336852, 0.512668, 0.805327, 1.29273", \
            "0.0927655, 0.123772, 0.149109, 0.195814, 0.259925, 0.365287, 0.541179, 0.833899, 1.32139", \
            "0.123235, 0.165011, 0.197456, 0.251396, 0.316775, 0.422337, 0.59833, 0.891137, 1.37869", \
            "0.163562, 0.2235, 0.268844, 0.340946, 0.422415, 0.536389, 0.712854, 1.00576, 1.49344", \
            "0.217048, 0.302334, 0.367456, 0.469996, 0.582096, 0.731418, 0.936983, 1.23501, 1.7229", \
            "0.291549, 0.409702, 0.501442, 0.647445, 0.807654, 1.01737, 1.2943, 1.66521, 2.18157" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029396, 0.0599057, 0.0903099, 0.151103, 0.235727, 0.375527, 0.609698, 0.999781, 1.64973", \
            "0.0297602, 0.059842, 0.0902775, 0.151088, 0.235685, 0.375511, 0.609717, 0.999706, 1.64973", \
            "0.0335789, 0.0613073, 0.0905424, 0.151015, 0.235654, 0.375589, 0.609687, 0.999558, 1.64974", \
            "0.0439801, 0.0701421, 0.0964139, 0.152809, 0.23563, 0.375504, 0.609705, 0.999537, 1.6495", \
            "0.0643746, 0.0940672, 0.119692, 0.168951, 0.243857, 0.376765, 0.609481, 0.999548, 1.64973", \
            "0.101065, 0.138526, 0.168408, 0.220377, 0.286699, 0.403, 0.617497, 0.999264, 1.64952", \
            "0.160494, 0.213138, 0.25266, 0.316616, 0.391726, 0.503416, 0.687168, 1.03025, 1.65145", \
            "0.249831, 0.328811, 0.386616, 0.47588, 0.573477, 0.70698, 0.901144, 1.20038, 1.7456" \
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
            "0.102846, 0.120189, 0.137011, 0.170068, 0.235274, 0.325421, 0.473878, 0.721922, 1.13489, 1.82291", \
            "0.117359, 0.134564, 0.151306, 0.184291, 0.249458, 0.339608, 0.488147, 0.736255, 1.14926, 1.83744", \
            "0.130182, 0.147259, 0.163927, 0.196846, 0.261961, 0.352067, 0.500609, 0.748743, 1.16189, 1.85005", \
            "0.170873, 0.188258, 0.204727, 0.237297, 0.302062, 0.392022, 0.540444, 0.788591, 1.20179, 1.89011", \
            "0.227564, 0.246618, 0.263264, 0.295533, 0.372128, 0.475644, 0.627224, 0.875729, 1.28907, 1.97749", \
            "0.304009, 0.326754, 0.344983, 0.377575, 0.485982, 0.620605, 0.806314, 1.07187, 1.48591, 2.17435", \
            "0.407852, 0.435611, 0.457509, 0.493504, 0.636843, 0.819734, 1.06568, 1.40273, 1.87323, 2.56925" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039168, 0.0620265, 0.084701, 0.129853, 0.219871, 0.345016, 0.551896, 0.898185, 1.47518, 2.43706", \
            "0.0416373, 0.0631407, 0.0849634, 0.129801, 0.219837, 0.34508, 0.551959, 0.898139, 1.4754, 2.43708", \
            "0.0462881, 0.0666106, 0.0875507, 0.130635, 0.219821, 0.345043, 0.552011, 0.898202, 1.47548, 2.43655", \
            "0.0512098, 0.0714673, 0.0915066, 0.133166, 0.22005, 0.344991, 0.551968, 0.898377, 1.47514, 2.43673", \
            "0.0706343, 0.0933869, 0.114094, 0.152502, 0.231467, 0.348856, 0.551778, 0.898258, 1.47532, 2.43676", \
            "0.107752, 0.134696, 0.158462, 0.201165, 0.278252, 0.382262, 0.568373, 0.900222, 1.47487, 2.43689", \
            "0.170775, 0.205116, 0.23469, 0.286342, 0.374994, 0.48459, 0.653176, 0.951043, 1.48927, 2.43584", \
            "0.263484, 0.311419, 0.352163, 0.421329, 0.534423, 0.666517, 0.857089, 1.14605, 1.62217, 2.49183" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0873912, 0.106522, 0.121367, 0.147887, 0.201845, 0.307038, 0.482775, 0.775354, 1.26277", \
            "0.10169, 0.120763, 0.13563, 0.162182, 0.217134, 0.322379, 0.498143, 0.79078, 1.27817", \
            "0.114435, 0.133489, 0.148421, 0.175031, 0.231554, 0.336852, 0.512668, 0.805327, 1.29273", \
            "0.136163, 0.156029, 0.171241, 0.198075, 0.259925, 0.365287, 0.541179, 0.833899, 1.32139", \
            "0.166377, 0.188087, 0.204356, 0.251396, 0.316775, 0.422337, 0.59833, 0.891137, 1.37869", \
            "0.204359, 0.229534, 0.268844, 0.340946, 0.422415, 0.536389, 0.712854, 1.00576, 1.49344", \
            "0.249666, 0.302334, 0.367456, 0.469996, 0.582096, 0.731418, 0.936983, 1.23501, 1.7229", \
            "0.303316, 0.409702, 0.501442, 0.647445, 0.807654, 1.01737, 1.2943, 1.66521, 2.18157" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029396, 0.0599057, 0.0903099, 0.151103, 0.235727, 0.375527, 0.609698, 0.999781, 1.64973", \
            "0.0297602, 0.059842, 0.0902775, 0.151088, 0.235685, 0.375511, 0.609717, 0.999706, 1.64973", \
            "0.0335789, 0.0613073, 0.0905424, 0.151015, 0.235654, 0.375589, 0.609687, 0.999558, 1.64974", \
            "0.0439801, 0.0701421, 0.0964139, 0.152809, 0.23563, 0.375504, 0.609705, 0.999537, 1.6495", \
            "0.0643746, 0.0940672, 0.119692, 0.168951, 0.243857, 0.376765, 0.609481, 0.999548, 1.64973", \
            "0.101065, 0.138526, 0.168408, 0.220377, 0.286699, 0.403, 0.617497, 0.999264, 1.64952", \
            "0.160494, 0.213138, 0.25266, 0.316616, 0.391726, 0.503416, 0.687168, 1.03025, 1.65145", \
            "0.249831, 0.328811, 0.386616, 0.47588, 0.573477, 0.70698, 0.901144, 1.20038, 1.7456" \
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
            "0.0731739, 0.0897935, 0.105772, 0.137238, 0.200142, 0.288397, 0.43523, 0.682044, 1.09422, 1.78178", \
            "0.101885, 0.118776, 0.13522, 0.167587, 0.231642, 0.32061, 0.467786, 0.714651, 1.12664, 1.81402", \
            "0.113783, 0.130768, 0.147261, 0.179738, 0.243982, 0.333122, 0.480469, 0.727406, 1.13947, 1.82671", \
            "0.124639, 0.141351, 0.15783, 0.19036, 0.254717, 0.343946, 0.491389, 0.738396, 1.15042, 1.83773", \
            "0.158669, 0.175874, 0.192333, 0.224785, 0.288788, 0.378143, 0.525759, 0.772892, 1.1851, 1.87238", \
            "0.205887, 0.224733, 0.241395, 0.273702, 0.338064, 0.427415, 0.57427, 0.821478, 1.23357, 1.92083", \
            "0.268658, 0.291582, 0.310103, 0.342993, 0.406762, 0.495914, 0.643582, 0.890505, 1.30189, 1.9889", \
            "0.351066, 0.379733, 0.402622, 0.440183, 0.505036, 0.593668, 0.741112, 0.988168, 1.39995, 2.08554" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391871, 0.062032, 0.0847007, 0.129817, 0.219838, 0.345082, 0.551985, 0.8983, 1.47541, 2.43717", \
            "0.0394967, 0.0620751, 0.0846922, 0.129797, 0.219851, 0.345083, 0.551991, 0.898342, 1.47523, 2.43695", \
            "0.0388775, 0.0615789, 0.0844621, 0.129806, 0.219775, 0.345052, 0.551924, 0.898309, 1.47545, 2.43678", \
            "0.0382035, 0.0609332, 0.0835478, 0.129112, 0.219772, 0.344979, 0.551922, 0.898304, 1.47523, 2.4369", \
            "0.0401794, 0.0606937, 0.0823041, 0.127107, 0.217476, 0.343494, 0.551748, 0.898136, 1.47545, 2.43709", \
            "0.0473414, 0.0656139, 0.0852055, 0.127411, 0.215934, 0.341368, 0.548797, 0.8963, 1.47475, 2.43683", \
            "0.060635, 0.078727, 0.095888, 0.133572, 0.217901, 0.341236, 0.547453, 0.894, 1.47198, 2.43535", \
            "0.081589, 0.10209, 0.11946, 0.152725, 0.228355, 0.34626, 0.550036, 0.894618, 1.47068, 2.43216" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0786425, 0.0975865, 0.112226, 0.13852, 0.173401, 0.230269, 0.325233, 0.483288, 0.74628", \
            "0.0918759, 0.11066, 0.125371, 0.151731, 0.186617, 0.243391, 0.338123, 0.495914, 0.758811", \
            "0.106053, 0.124867, 0.139684, 0.166146, 0.201065, 0.257854, 0.352594, 0.510376, 0.773282", \
            "0.129551, 0.14955, 0.164907, 0.191726, 0.226756, 0.283552, 0.378238, 0.536009, 0.79893", \
            "0.161966, 0.183407, 0.199409, 0.227215, 0.263231, 0.32078, 0.415347, 0.572969, 0.835704", \
            "0.20355, 0.228407, 0.245682, 0.274301, 0.310381, 0.367994, 0.463672, 0.622099, 0.884581", \
            "0.254825, 0.285256, 0.305531, 0.336748, 0.373836, 0.431531, 0.526628, 0.684882, 0.948789", \
            "0.315347, 0.35349, 0.379094, 0.416668, 0.457684, 0.517623, 0.61392, 0.772686, 1.03615" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0219495, 0.038428, 0.0541735, 0.0856699, 0.130454, 0.205929, 0.33371, 0.547436, 0.903836", \
            "0.0220485, 0.0384715, 0.0541624, 0.0856746, 0.130466, 0.206007, 0.333758, 0.547372, 0.903833", \
            "0.0224327, 0.0386504, 0.0542251, 0.0856481, 0.130458, 0.205995, 0.333774, 0.54749, 0.903836", \
            "0.0255533, 0.0411254, 0.0560626, 0.0866024, 0.130824, 0.206049, 0.333773, 0.547403, 0.903655", \
            "0.0313761, 0.0455191, 0.059934, 0.0903296, 0.134186, 0.208284, 0.33472, 0.547395, 0.903749", \
            "0.0412354, 0.0543754, 0.0670742, 0.0948749, 0.137155, 0.211151, 0.337905, 0.549969, 0.904654", \
            "0.056085, 0.070138, 0.081623, 0.10592, 0.144508, 0.214985, 0.339753, 0.552607, 0.907774", \
            "0.078704, 0.095717, 0.107939, 0.130077, 0.163975, 0.228848, 0.348767, 0.557615, 0.911266" \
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
            "0.0494879, 0.0669989, 0.0837591, 0.116556, 0.181321, 0.271045, 0.419139, 0.666934, 1.07979, 1.76786", \
            "0.0751753, 0.0931544, 0.110049, 0.143183, 0.208476, 0.298657, 0.447133, 0.695206, 1.1083, 1.79643", \
            "0.084043, 0.104372, 0.121985, 0.155202, 0.220572, 0.31085, 0.459484, 0.707665, 1.12083, 1.80886", \
            "0.091373, 0.113659, 0.132954, 0.167093, 0.232559, 0.322895, 0.471607, 0.71991, 1.13307, 1.82124", \
            "0.111495, 0.141586, 0.166489, 0.208904, 0.280372, 0.371061, 0.519982, 0.768532, 1.18208, 1.87041", \
            "0.132113, 0.175303, 0.210146, 0.26745, 0.358953, 0.464472, 0.617173, 0.866109, 1.27984, 1.96864", \
            "0.152923, 0.213843, 0.262865, 0.342854, 0.467657, 0.605632, 0.793953, 1.06148, 1.47602, 2.1649", \
            "0.179418, 0.261671, 0.328452, 0.438103, 0.609766, 0.79809, 1.04852, 1.38897, 1.86195, 2.55913" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0311104, 0.0536578, 0.0761543, 0.121079, 0.210853, 0.335795, 0.542468, 0.888542, 1.46529, 2.42696", \
            "0.0348551, 0.0555265, 0.0768971, 0.121212, 0.210843, 0.335836, 0.542471, 0.888511, 1.46555, 2.427", \
            "0.0402503, 0.0596784, 0.0800238, 0.122399, 0.210907, 0.335788, 0.542595, 0.88863, 1.46562, 2.42647", \
            "0.044973, 0.0654432, 0.084557, 0.125348, 0.211388, 0.335869, 0.542589, 0.888735, 1.46533, 2.42664", \
            "0.0643226, 0.0873211, 0.108155, 0.146481, 0.223902, 0.340253, 0.54252, 0.888616, 1.4656, 2.4265", \
            "0.101759, 0.128718, 0.152585, 0.195388, 0.27235, 0.375127, 0.560037, 0.891011, 1.46528, 2.42693", \
            "0.168153, 0.2007, 0.229657, 0.28075, 0.369189, 0.478818, 0.646611, 0.942944, 1.48023, 2.4262", \
            "0.267683, 0.311736, 0.350816, 0.418084, 0.529721, 0.660923, 0.851166, 1.13991, 1.6142, 2.48275" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0376952, 0.062721, 0.0863861, 0.132741, 0.196654, 0.301865, 0.477627, 0.77022, 1.25764", \
            "0.0523014, 0.0774141, 0.101229, 0.147755, 0.211779, 0.317074, 0.492889, 0.78552, 1.27294", \
            "0.0665313, 0.0927367, 0.11653, 0.163075, 0.227144, 0.332477, 0.508346, 0.801019, 1.28846", \
            "0.0873545, 0.121748, 0.147537, 0.193938, 0.257938, 0.363251, 0.539113, 0.831832, 1.31933", \
            "0.116645, 0.164227, 0.200009, 0.256093, 0.320592, 0.425619, 0.601284, 0.893905, 1.38133", \
            "0.156404, 0.222432, 0.272928, 0.352364, 0.438726, 0.552157, 0.727021, 1.01895, 1.50604", \
            "0.209533, 0.300308, 0.370815, 0.483369, 0.606861, 0.767909, 0.978394, 1.27147, 1.75687", \
            "0.280525, 0.404354, 0.501347, 0.658013, 0.832483, 1.06321, 1.36524, 1.75444, 2.26387" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0294101, 0.0599111, 0.090323, 0.151109, 0.235682, 0.375584, 0.609618, 0.999756, 1.6497", \
            "0.0309699, 0.0597595, 0.0902804, 0.151096, 0.235728, 0.375597, 0.609665, 0.999764, 1.64974", \
            "0.0383379, 0.0628872, 0.0908781, 0.151017, 0.235709, 0.375602, 0.609602, 0.999643, 1.64972", \
            "0.0530038, 0.0772523, 0.100466, 0.153772, 0.235621, 0.375531, 0.609713, 0.999589, 1.64945", \
            "0.0771515, 0.109774, 0.13405, 0.177457, 0.247308, 0.376867, 0.609522, 0.999478, 1.64974", \
            "0.115056, 0.161876, 0.195444, 0.247475, 0.306744, 0.412987, 0.619318, 0.999179, 1.64962", \
            "0.173981, 0.24212, 0.290807, 0.364713, 0.443958, 0.548965, 0.713754, 1.03831, 1.65052", \
            "0.267651, 0.366731, 0.437389, 0.54503, 0.65919, 0.805956, 0.998476, 1.26666, 1.77365" \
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
            "0.0731739, 0.0897935, 0.105772, 0.137238, 0.200142, 0.288397, 0.43523, 0.682044, 1.09422, 1.78178", \
            "0.101885, 0.118776, 0.13522, 0.167587, 0.231642, 0.32061, 0.467786, 0.714651, 1.12664, 1.81402", \
            "0.113783, 0.130768, 0.147261, 0.179738, 0.243982, 0.333122, 0.480469, 0.727406, 1.13947, 1.82671", \
            "0.124639, 0.141351, 0.15783, 0.19036, 0.254717, 0.343946, 0.491389, 0.738396, 1.15042, 1.83773", \
            "0.158669, 0.175874, 0.192333, 0.224785, 0.288788, 0.378143, 0.525759, 0.772892, 1.1851, 1.87238", \
            "0.205887, 0.224733, 0.241395, 0.273702, 0.358953, 0.464472, 0.617173, 0.866109, 1.27984, 1.96864", \
            "0.268658, 0.291582, 0.310103, 0.342993, 0.467657, 0.605632, 0.793953, 1.06148, 1.47602, 2.1649", \
            "0.351066, 0.379733, 0.402622, 0.440183, 0.609766, 0.79809, 1.04852, 1.38897, 1.86195, 2.55913" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391871, 0.062032, 0.0847007, 0.129817, 0.219838, 0.345082, 0.551985, 0.8983, 1.47541, 2.43717", \
            "0.0394967, 0.0620751, 0.0846922, 0.129797, 0.219851, 0.345083, 0.551991, 0.898342, 1.47523, 2.43695", \
            "0.0402503, 0.0615789, 0.0844621, 0.129806, 0.219775, 0.345052, 0.551924, 0.898309, 1.47545, 2.43678", \
            "0.044973, 0.0654432, 0.084557, 0.129112, 0.219772, 0.344979, 0.551922, 0.898304, 1.47523, 2.4369", \
            "0.0643226, 0.0873211, 0.108155, 0.146481, 0.223902, 0.343494, 0.551748, 0.898136, 1.47545, 2.43709", \
            "0.101759, 0.128718, 0.152585, 0.195388, 0.27235, 0.375127, 0.560037, 0.8963, 1.47475, 2.43683", \
            "0.168153, 0.2007, 0.229657, 0.28075, 0.369189, 0.478818, 0.646611, 0.942944, 1.48023, 2.43535", \
            "0.267683, 0.311736, 0.350816, 0.418084, 0.529721, 0.660923, 0.851166, 1.13991, 1.6142, 2.48275" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0786425, 0.0975865, 0.112226, 0.13852, 0.196654, 0.301865, 0.477627, 0.77022, 1.25764", \
            "0.0918759, 0.11066, 0.125371, 0.151731, 0.211779, 0.317074, 0.492889, 0.78552, 1.27294", \
            "0.106053, 0.124867, 0.139684, 0.166146, 0.227144, 0.332477, 0.508346, 0.801019, 1.28846", \
            "0.129551, 0.14955, 0.164907, 0.193938, 0.257938, 0.363251, 0.539113, 0.831832, 1.31933", \
            "0.161966, 0.183407, 0.200009, 0.256093, 0.320592, 0.425619, 0.601284, 0.893905, 1.38133", \
            "0.20355, 0.228407, 0.272928, 0.352364, 0.438726, 0.552157, 0.727021, 1.01895, 1.50604", \
            "0.254825, 0.300308, 0.370815, 0.483369, 0.606861, 0.767909, 0.978394, 1.27147, 1.75687", \
            "0.315347, 0.404354, 0.501347, 0.658013, 0.832483, 1.06321, 1.36524, 1.75444, 2.26387" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0294101, 0.0599111, 0.090323, 0.151109, 0.235682, 0.375584, 0.609618, 0.999756, 1.6497", \
            "0.0309699, 0.0597595, 0.0902804, 0.151096, 0.235728, 0.375597, 0.609665, 0.999764, 1.64974", \
            "0.0383379, 0.0628872, 0.0908781, 0.151017, 0.235709, 0.375602, 0.609602, 0.999643, 1.64972", \
            "0.0530038, 0.0772523, 0.100466, 0.153772, 0.235621, 0.375531, 0.609713, 0.999589, 1.64945", \
            "0.0771515, 0.109774, 0.13405, 0.177457, 0.247308, 0.376867, 0.609522, 0.999478, 1.64974", \
            "0.115056, 0.161876, 0.195444, 0.247475, 0.306744, 0.412987, 0.619318, 0.999179, 1.64962", \
            "0.173981, 0.24212, 0.290807, 0.364713, 0.443958, 0.548965, 0.713754, 1.03831, 1.65052", \
            "0.267651, 0.366731, 0.437389, 0.54503, 0.65919, 0.805956, 0.998476, 1.26666, 1.77365" \
          );
        }
      }
    }
  }
}
