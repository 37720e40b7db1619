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
            "0.069463, 0.0872331, 0.104288, 0.137513, 0.20278, 0.292731, 0.440964, 0.688829, 1.10172, 1.7897", \
            "0.10285, 0.120201, 0.137035, 0.170128, 0.235408, 0.325538, 0.473982, 0.722028, 1.13503, 1.82303", \
            "0.117359, 0.134568, 0.151311, 0.184306, 0.249488, 0.339666, 0.488169, 0.736276, 1.14935, 1.8375", \
            "0.130182, 0.147259, 0.163932, 0.196851, 0.26199, 0.352106, 0.500639, 0.748739, 1.16186, 1.84998", \
            "0.170873, 0.188258, 0.204727, 0.237295, 0.302075, 0.392053, 0.540511, 0.788715, 1.20191, 1.89008", \
            "0.227564, 0.246618, 0.263265, 0.295533, 0.359936, 0.449565, 0.597678, 0.845607, 1.25857, 1.94684", \
            "0.304009, 0.326755, 0.344983, 0.377575, 0.441308, 0.530574, 0.678395, 0.925531, 1.33826, 2.02618", \
            "0.407848, 0.435611, 0.45751, 0.493503, 0.557321, 0.645755, 0.79313, 1.04002, 1.45217, 2.13883" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0314072, 0.0537605, 0.0762066, 0.121091, 0.210812, 0.335793, 0.542557, 0.888691, 1.46556, 2.42685", \
            "0.031593, 0.0538149, 0.076229, 0.121122, 0.21087, 0.335772, 0.542518, 0.888662, 1.46549, 2.42661", \
            "0.0321008, 0.0539857, 0.0763136, 0.121153, 0.210865, 0.335858, 0.542543, 0.88868, 1.46557, 2.42708", \
            "0.0328094, 0.0542446, 0.0763882, 0.121209, 0.210917, 0.335865, 0.542518, 0.888534, 1.46546, 2.42677", \
            "0.0370022, 0.0564213, 0.0774822, 0.121452, 0.210922, 0.335917, 0.542646, 0.888713, 1.4656, 2.42674", \
            "0.0453564, 0.0625695, 0.0816988, 0.123509, 0.211524, 0.336089, 0.542674, 0.888697, 1.46534, 2.42666", \
            "0.058341, 0.075188, 0.091854, 0.129559, 0.21425, 0.337494, 0.543163, 0.888741, 1.46561, 2.42675", \
            "0.077053, 0.095756, 0.112066, 0.144964, 0.222026, 0.341484, 0.545898, 0.890655, 1.46623, 2.4267" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.087391, 0.106525, 0.121373, 0.147896, 0.182916, 0.239826, 0.33471, 0.492972, 0.756065", \
            "0.101692, 0.120772, 0.135648, 0.162204, 0.197232, 0.254149, 0.349092, 0.5074, 0.770493", \
            "0.114437, 0.133496, 0.148436, 0.175068, 0.210157, 0.267177, 0.362267, 0.520415, 0.783422", \
            "0.136163, 0.156029, 0.171245, 0.198083, 0.233227, 0.290159, 0.385, 0.542885, 0.805888", \
            "0.166377, 0.188087, 0.204356, 0.232341, 0.268266, 0.325582, 0.420317, 0.578061, 0.840991", \
            "0.204359, 0.229534, 0.247473, 0.277042, 0.313714, 0.371542, 0.466985, 0.625081, 0.887761", \
            "0.249665, 0.280721, 0.301942, 0.334912, 0.373532, 0.432283, 0.527784, 0.685952, 0.949323", \
            "0.303315, 0.342313, 0.368957, 0.408668, 0.452168, 0.514499, 0.612229, 0.771588, 1.03516" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0219099, 0.0382209, 0.0539332, 0.0854805, 0.13035, 0.205861, 0.333662, 0.5474, 0.903638", \
            "0.0219388, 0.0382436, 0.0539199, 0.0854863, 0.13035, 0.205889, 0.333636, 0.547445, 0.903772", \
            "0.0220503, 0.0383163, 0.0539537, 0.0854816, 0.130318, 0.205873, 0.333681, 0.547416, 0.903819", \
            "0.0241242, 0.0397357, 0.0549002, 0.0859169, 0.130533, 0.205964, 0.333719, 0.54741, 0.903673", \
            "0.028455, 0.0439626, 0.0588509, 0.0893128, 0.133002, 0.207348, 0.334185, 0.547411, 0.903689", \
            "0.0368378, 0.0520902, 0.0660473, 0.0947227, 0.136974, 0.210337, 0.336478, 0.548989, 0.904293", \
            "0.050694, 0.067071, 0.080336, 0.106604, 0.145758, 0.215713, 0.339424, 0.551206, 0.906414", \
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
            "0.0582741, 0.0753109, 0.0918846, 0.124547, 0.189247, 0.278977, 0.427101, 0.674929, 1.08781, 1.77583", \
            "0.0855662, 0.102775, 0.119467, 0.152339, 0.217307, 0.307254, 0.455524, 0.703442, 1.11639, 1.80437", \
            "0.096039, 0.114885, 0.131778, 0.164693, 0.229712, 0.319729, 0.468093, 0.716028, 1.12904, 1.81712", \
            "0.104833, 0.1253, 0.14357, 0.176861, 0.241958, 0.332005, 0.480422, 0.728464, 1.14146, 1.82944", \
            "0.130601, 0.157386, 0.180488, 0.220894, 0.290497, 0.3808, 0.529433, 0.777663, 1.1908, 1.87906", \
            "0.160447, 0.198195, 0.22998, 0.283837, 0.372128, 0.475644, 0.627269, 0.87583, 1.28927, 1.97754", \
            "0.19439, 0.247282, 0.29172, 0.36638, 0.485982, 0.620605, 0.806315, 1.07187, 1.48604, 2.17461", \
            "0.239671, 0.310914, 0.371225, 0.473093, 0.636844, 0.819734, 1.06568, 1.40273, 1.87323, 2.56945" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391654, 0.0620315, 0.084704, 0.129851, 0.219863, 0.34506, 0.551958, 0.898323, 1.47546, 2.43719", \
            "0.0416474, 0.0631573, 0.085005, 0.129857, 0.219861, 0.345087, 0.55194, 0.898174, 1.47529, 2.43673", \
            "0.046288, 0.0666176, 0.0875728, 0.130651, 0.21985, 0.345073, 0.552019, 0.898134, 1.47533, 2.43706", \
            "0.0512098, 0.0714629, 0.0915243, 0.133194, 0.220136, 0.345055, 0.552015, 0.898361, 1.47535, 2.43656", \
            "0.0706341, 0.0933868, 0.114093, 0.152517, 0.231562, 0.348903, 0.552032, 0.898359, 1.47531, 2.43718", \
            "0.107753, 0.134695, 0.158462, 0.201164, 0.278252, 0.382377, 0.568533, 0.900581, 1.47545, 2.43667", \
            "0.170775, 0.205115, 0.23469, 0.286342, 0.374994, 0.484592, 0.653288, 0.951305, 1.48988, 2.43695", \
            "0.263485, 0.311419, 0.352159, 0.421328, 0.534418, 0.666516, 0.857087, 1.14604, 1.62186, 2.49221" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0433306, 0.0681113, 0.0917007, 0.137993, 0.201874, 0.307054, 0.482811, 0.775414, 1.26278", \
            "0.0580906, 0.0830666, 0.106769, 0.153186, 0.217139, 0.322381, 0.498159, 0.79076, 1.27821", \
            "0.0716336, 0.0972724, 0.121053, 0.167543, 0.231568, 0.336861, 0.51268, 0.805314, 1.29277", \
            "0.0927657, 0.123772, 0.149109, 0.195818, 0.25993, 0.365313, 0.541199, 0.833911, 1.32138", \
            "0.123235, 0.165011, 0.197456, 0.251396, 0.316779, 0.422348, 0.598361, 0.891149, 1.37869", \
            "0.163561, 0.223499, 0.268844, 0.340946, 0.422415, 0.536389, 0.712882, 1.00583, 1.49357", \
            "0.217048, 0.302334, 0.367457, 0.469996, 0.582096, 0.731418, 0.936983, 1.23503, 1.72301", \
            "0.291549, 0.409702, 0.501443, 0.647446, 0.807654, 1.01737, 1.2943, 1.66521, 2.18157" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0294113, 0.0599131, 0.0903249, 0.151085, 0.235702, 0.375601, 0.609632, 0.999642, 1.64973", \
            "0.0297766, 0.0598602, 0.0903079, 0.151106, 0.235723, 0.375597, 0.6097, 0.999778, 1.6497", \
            "0.0335886, 0.0613198, 0.0905789, 0.151108, 0.235661, 0.37558, 0.609625, 0.99975, 1.64967", \
            "0.0439798, 0.0701594, 0.0964428, 0.152869, 0.235753, 0.375518, 0.609692, 0.999547, 1.64967", \
            "0.064375, 0.0940666, 0.119691, 0.168933, 0.243974, 0.376977, 0.6097, 0.999779, 1.64973", \
            "0.101059, 0.138525, 0.168408, 0.220377, 0.286698, 0.403027, 0.61768, 0.999707, 1.6496", \
            "0.160496, 0.213138, 0.25266, 0.316613, 0.391725, 0.503416, 0.687301, 1.03035, 1.65216", \
            "0.24983, 0.328811, 0.386616, 0.475881, 0.573476, 0.706978, 0.90114, 1.2004, 1.74613" \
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
            "0.069463, 0.0872331, 0.104288, 0.137513, 0.20278, 0.292731, 0.440964, 0.688829, 1.10172, 1.7897", \
            "0.10285, 0.120201, 0.137035, 0.170128, 0.235408, 0.325538, 0.473982, 0.722028, 1.13503, 1.82303", \
            "0.117359, 0.134568, 0.151311, 0.184306, 0.249488, 0.339666, 0.488169, 0.736276, 1.14935, 1.8375", \
            "0.130182, 0.147259, 0.163932, 0.196851, 0.26199, 0.352106, 0.500639, 0.748739, 1.16186, 1.84998", \
            "0.170873, 0.188258, 0.204727, 0.237295, 0.302075, 0.392053, 0.540511, 0.788715, 1.20191, 1.89008", \
            "0.227564, 0.246618, 0.263265, 0.295533, 0.372128, 0.475644, 0.627269, 0.87583, 1.28927, 1.97754", \
            "0.304009, 0.326755, 0.344983, 0.377575, 0.485982, 0.620605, 0.806315, 1.07187, 1.48604, 2.17461", \
            "0.407848, 0.435611, 0.45751, 0.493503, 0.636844, 0.819734, 1.06568, 1.40273, 1.87323, 2.56945" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391654, 0.0620315, 0.084704, 0.129851, 0.219863, 0.34506, 0.551958, 0.898323, 1.47546, 2.43719", \
            "0.0416474, 0.0631573, 0.085005, 0.129857, 0.219861, 0.345087, 0.55194, 0.898174, 1.47529, 2.43673", \
            "0.046288, 0.0666176, 0.0875728, 0.130651, 0.21985, 0.345073, 0.552019, 0.898134, 1.47533, 2.43706", \
            "0.0512098, 0.0714629, 0.0915243, 0.133194, 0.220136, 0.345055, 0.552015, 0.898361, 1.47535, 2.43656", \
            "0.0706341, 0.0933868, 0.114093, 0.152517, 0.231562, 0.348903, 0.552032, 0.898359, 1.47531, 2.43718", \
            "0.107753, 0.134695, 0.158462, 0.201164, 0.278252, 0.382377, 0.568533, 0.900581, 1.47545, 2.43667", \
            "0.170775, 0.205115, 0.23469, 0.286342, 0.374994, 0.484592, 0.653288, 0.951305, 1.48988, 2.43695", \
            "0.263485, 0.311419, 0.352159, 0.421328, 0.534418, 0.666516, 0.857087, 1.14604, 1.62186, 2.49221" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.087391, 0.106525, 0.121373, 0.147896, 0.201874, 0.307054, 0.482811, 0.775414, 1.26278", \
            "0.101692, 0.120772, 0.135648, 0.162204, 0.217139, 0.322381, 0.498159, 0.79076, 1.27821", \
            "0.114437, 0.133496, 0.148436, 0.175068, 0.231568, 0.336861, 0.51268, 0.805314, 1.29277", \
            "0.136163, 0.156029, 0.171245, 0.198083, 0.25993, 0.365313, 0.541199, 0.833911, 1.32138", \
            "0.166377, 0.188087, 0.204356, 0.251396, 0.316779, 0.422348, 0.598361, 0.891149, 1.37869", \
            "0.204359, 0.229534, 0.268844, 0.340946, 0.422415, 0.536389, 0.712882, 1.00583, 1.49357", \
            "0.249665, 0.302334, 0.367457, 0.469996, 0.582096, 0.731418, 0.936983, 1.23503, 1.72301", \
            "0.303315, 0.409702, 0.501443, 0.647446, 0.807654, 1.01737, 1.2943, 1.66521, 2.18157" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0294113, 0.0599131, 0.0903249, 0.151085, 0.235702, 0.375601, 0.609632, 0.999642, 1.64973", \
            "0.0297766, 0.0598602, 0.0903079, 0.151106, 0.235723, 0.375597, 0.6097, 0.999778, 1.6497", \
            "0.0335886, 0.0613198, 0.0905789, 0.151108, 0.235661, 0.37558, 0.609625, 0.99975, 1.64967", \
            "0.0439798, 0.0701594, 0.0964428, 0.152869, 0.235753, 0.375518, 0.609692, 0.999547, 1.64967", \
            "0.064375, 0.0940666, 0.119691, 0.168933, 0.243974, 0.376977, 0.6097, 0.999779, 1.64973", \
            "0.101059, 0.138525, 0.168408, 0.220377, 0.286698, 0.403027, 0.61768, 0.999707, 1.6496", \
            "0.160496, 0.213138, 0.25266, 0.316613, 0.391725, 0.503416, 0.687301, 1.03035, 1.65216", \
            "0.24983, 0.328811, 0.386616, 0.475881, 0.573476, 0.706978, 0.90114, 1.2004, 1.74613" \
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
            "0.0732382, 0.0899389, 0.105998, 0.137634, 0.200894, 0.289095, 0.435789, 0.682509, 1.09464, 1.78211", \
            "0.101887, 0.11878, 0.135228, 0.167604, 0.231681, 0.320643, 0.467821, 0.714665, 1.1267, 1.81411", \
            "0.113783, 0.130769, 0.147263, 0.179748, 0.244003, 0.333165, 0.480479, 0.727406, 1.13945, 1.82675", \
            "0.124639, 0.141351, 0.157832, 0.190366, 0.254726, 0.343982, 0.49142, 0.738437, 1.15045, 1.8377", \
            "0.158669, 0.175874, 0.192333, 0.224785, 0.288788, 0.378145, 0.525812, 0.773016, 1.18515, 1.8724", \
            "0.205887, 0.224733, 0.241395, 0.273702, 0.338064, 0.427415, 0.574299, 0.821526, 1.2337, 1.92097", \
            "0.26866, 0.291582, 0.310103, 0.342992, 0.406761, 0.495914, 0.643582, 0.890504, 1.30199, 1.98922", \
            "0.351064, 0.379728, 0.402621, 0.440182, 0.505033, 0.593668, 0.741111, 0.988168, 1.39995, 2.08554" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039182, 0.0620322, 0.0847012, 0.129833, 0.219853, 0.34508, 0.551971, 0.898204, 1.47534, 2.43689", \
            "0.0395025, 0.0620999, 0.0847076, 0.129843, 0.21986, 0.345086, 0.552006, 0.898309, 1.47537, 2.43715", \
            "0.0388911, 0.0615988, 0.0845033, 0.129847, 0.219864, 0.345079, 0.551887, 0.898241, 1.47535, 2.43688", \
            "0.0382029, 0.060937, 0.0835704, 0.12915, 0.219855, 0.34503, 0.551912, 0.898367, 1.47528, 2.4367", \
            "0.0401786, 0.0606934, 0.0823039, 0.127124, 0.217529, 0.343541, 0.551946, 0.898346, 1.47547, 2.43706", \
            "0.0473421, 0.0656143, 0.0852059, 0.127411, 0.215934, 0.341439, 0.549015, 0.8965, 1.47518, 2.43688", \
            "0.06063, 0.078731, 0.095882, 0.133573, 0.217899, 0.341236, 0.547453, 0.89403, 1.4723, 2.43614", \
            "0.081607, 0.102099, 0.119445, 0.152735, 0.228353, 0.346257, 0.550037, 0.894618, 1.47068, 2.43306" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0786424, 0.0975868, 0.112223, 0.138506, 0.173352, 0.230131, 0.324914, 0.483078, 0.746159", \
            "0.0918789, 0.110669, 0.125389, 0.151758, 0.186654, 0.243491, 0.338465, 0.496717, 0.759698", \
            "0.106055, 0.124875, 0.139702, 0.166192, 0.201146, 0.25802, 0.352972, 0.511014, 0.774028", \
            "0.129551, 0.14955, 0.16491, 0.191736, 0.226775, 0.283583, 0.37829, 0.536075, 0.798991", \
            "0.161966, 0.183407, 0.199409, 0.227215, 0.263231, 0.320789, 0.415353, 0.573002, 0.835766", \
            "0.20355, 0.228408, 0.245682, 0.274301, 0.310381, 0.367994, 0.463672, 0.622143, 0.884629", \
            "0.254826, 0.285258, 0.305531, 0.336747, 0.373837, 0.43153, 0.526629, 0.684881, 0.948788", \
            "0.315346, 0.353489, 0.379097, 0.416673, 0.457683, 0.517623, 0.613917, 0.772689, 1.03615" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021945, 0.0384219, 0.0541668, 0.0856857, 0.130465, 0.205923, 0.333688, 0.547424, 0.90367", \
            "0.0220533, 0.0384855, 0.0541584, 0.085658, 0.130449, 0.205935, 0.33369, 0.547422, 0.903816", \
            "0.0224301, 0.0386637, 0.0542497, 0.0856666, 0.130437, 0.205925, 0.333657, 0.547399, 0.903642", \
            "0.0255534, 0.0411361, 0.0560755, 0.0866094, 0.130873, 0.206044, 0.333709, 0.547377, 0.903787", \
            "0.0313757, 0.0455178, 0.0599335, 0.0903292, 0.134198, 0.20836, 0.334811, 0.547452, 0.903766", \
            "0.0412359, 0.0543747, 0.0670742, 0.094873, 0.137156, 0.211151, 0.337896, 0.550096, 0.904927", \
            "0.056083, 0.070145, 0.081607, 0.105927, 0.144511, 0.214983, 0.339756, 0.552607, 0.908032", \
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
            "0.0494947, 0.0670082, 0.0837668, 0.11657, 0.181329, 0.271058, 0.419167, 0.666977, 1.07986, 1.76788", \
            "0.0751753, 0.0931594, 0.110052, 0.143196, 0.208509, 0.298696, 0.447181, 0.695236, 1.10822, 1.79631", \
            "0.084043, 0.104372, 0.121992, 0.15521, 0.220602, 0.310906, 0.459517, 0.70769, 1.12074, 1.80894", \
            "0.091373, 0.113659, 0.132954, 0.167095, 0.232574, 0.322919, 0.47166, 0.719924, 1.13315, 1.82134", \
            "0.111495, 0.141586, 0.166489, 0.208904, 0.280373, 0.371098, 0.520019, 0.768674, 1.18212, 1.87059", \
            "0.132113, 0.175303, 0.210146, 0.26745, 0.358953, 0.464472, 0.617209, 0.866185, 1.28004, 1.96864", \
            "0.152923, 0.213843, 0.262865, 0.342854, 0.467657, 0.605632, 0.793953, 1.06148, 1.47618, 2.1652", \
            "0.179417, 0.261671, 0.328452, 0.438103, 0.609766, 0.79809, 1.04852, 1.38897, 1.86195, 2.55926" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0311032, 0.0536313, 0.076122, 0.121061, 0.210846, 0.335841, 0.54252, 0.888655, 1.46558, 2.42709", \
            "0.0348571, 0.0555209, 0.0769227, 0.121244, 0.210917, 0.335884, 0.54255, 0.888555, 1.46528, 2.42645", \
            "0.0402502, 0.0596737, 0.0800259, 0.122435, 0.211, 0.335918, 0.542604, 0.888628, 1.46528, 2.42677", \
            "0.044973, 0.0654432, 0.084548, 0.125377, 0.211432, 0.335894, 0.542625, 0.888675, 1.46555, 2.42678", \
            "0.0643169, 0.0873213, 0.108155, 0.146481, 0.223951, 0.340407, 0.542673, 0.88878, 1.4655, 2.42711", \
            "0.101759, 0.128717, 0.152585, 0.195388, 0.27235, 0.375234, 0.560211, 0.891266, 1.46566, 2.42659", \
            "0.168153, 0.2007, 0.229657, 0.280751, 0.369187, 0.478817, 0.64661, 0.943075, 1.48071, 2.42707", \
            "0.267677, 0.311732, 0.350816, 0.418081, 0.529717, 0.660924, 0.851166, 1.13991, 1.61447, 2.48326" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0376945, 0.0627218, 0.0863868, 0.132743, 0.196649, 0.301867, 0.477626, 0.770199, 1.25767", \
            "0.0523002, 0.0774148, 0.101231, 0.147761, 0.211784, 0.317073, 0.492877, 0.785521, 1.273", \
            "0.0665314, 0.0927356, 0.116531, 0.16308, 0.227156, 0.332487, 0.508353, 0.801019, 1.28849", \
            "0.0873545, 0.121748, 0.147537, 0.193942, 0.257945, 0.363275, 0.539144, 0.831844, 1.31932", \
            "0.116645, 0.164227, 0.20001, 0.256093, 0.320598, 0.425634, 0.601325, 0.893925, 1.38136", \
            "0.156404, 0.222432, 0.272927, 0.352365, 0.438726, 0.552157, 0.727041, 1.01902, 1.50618", \
            "0.209533, 0.300308, 0.370815, 0.483369, 0.606862, 0.76791, 0.978395, 1.27149, 1.75694", \
            "0.280524, 0.404355, 0.501345, 0.658014, 0.832483, 1.06322, 1.36524, 1.75444, 2.26389" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0294361, 0.0599153, 0.0903047, 0.151103, 0.235718, 0.375528, 0.609672, 0.999783, 1.64958", \
            "0.0309852, 0.0597852, 0.0903266, 0.151108, 0.235677, 0.375588, 0.609718, 0.999768, 1.64957", \
            "0.0383378, 0.0629093, 0.0909351, 0.151111, 0.235726, 0.375605, 0.609591, 0.999696, 1.64962", \
            "0.0530033, 0.0772521, 0.100497, 0.153866, 0.235721, 0.37556, 0.609664, 0.999592, 1.64964", \
            "0.0771512, 0.109774, 0.13405, 0.177532, 0.247378, 0.377035, 0.609665, 0.999765, 1.64971", \
            "0.115056, 0.161875, 0.195443, 0.247475, 0.306751, 0.413154, 0.619659, 0.999636, 1.64935", \
            "0.173981, 0.242121, 0.290807, 0.364713, 0.443957, 0.548965, 0.714113, 1.03883, 1.65137", \
            "0.26765, 0.366731, 0.437403, 0.54503, 0.65919, 0.805957, 0.998475, 1.2666, 1.77434" \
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
            "0.0732382, 0.0899389, 0.105998, 0.137634, 0.200894, 0.289095, 0.435789, 0.682509, 1.09464, 1.78211", \
            "0.101887, 0.11878, 0.135228, 0.167604, 0.231681, 0.320643, 0.467821, 0.714665, 1.1267, 1.81411", \
            "0.113783, 0.130769, 0.147263, 0.179748, 0.244003, 0.333165, 0.480479, 0.727406, 1.13945, 1.82675", \
            "0.124639, 0.141351, 0.157832, 0.190366, 0.254726, 0.343982, 0.49142, 0.738437, 1.15045, 1.8377", \
            "0.158669, 0.175874, 0.192333, 0.224785, 0.288788, 0.378145, 0.525812, 0.773016, 1.18515, 1.8724", \
            "0.205887, 0.224733, 0.241395, 0.273702, 0.358953, 0.464472, 0.617209, 0.866185, 1.28004, 1.96864", \
            "0.26866, 0.291582, 0.310103, 0.342992, 0.467657, 0.605632, 0.793953, 1.06148, 1.47618, 2.1652", \
            "0.351064, 0.379728, 0.402621, 0.440182, 0.609766, 0.79809, 1.04852, 1.38897, 1.86195, 2.55926" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039182, 0.0620322, 0.0847012, 0.129833, 0.219853, 0.34508, 0.551971, 0.898204, 1.47534, 2.43689", \
            "0.0395025, 0.0620999, 0.0847076, 0.129843, 0.21986, 0.345086, 0.552006, 0.898309, 1.47537, 2.43715", \
            "0.0402502, 0.0615988, 0.0845033, 0.129847, 0.219864, 0.345079, 0.551887, 0.898241, 1.47535, 2.43688", \
            "0.044973, 0.0654432, 0.084548, 0.12915, 0.219855, 0.34503, 0.551912, 0.898367, 1.47528, 2.4367", \
            "0.0643169, 0.0873213, 0.108155, 0.146481, 0.223951, 0.343541, 0.551946, 0.898346, 1.47547, 2.43706", \
            "0.101759, 0.128717, 0.152585, 0.195388, 0.27235, 0.375234, 0.560211, 0.8965, 1.47518, 2.43688", \
            "0.168153, 0.2007, 0.229657, 0.280751, 0.369187, 0.478817, 0.64661, 0.943075, 1.48071, 2.43614", \
            "0.267677, 0.311732, 0.350816, 0.418081, 0.529717, 0.660924, 0.851166, 1.13991, 1.61447, 2.48326" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0786424, 0.0975868, 0.112223, 0.138506, 0.196649, 0.301867, 0.477626, 0.770199, 1.25767", \
            "0.0918789, 0.110669, 0.125389, 0.151758, 0.211784, 0.317073, 0.492877, 0.785521, 1.273", \
            "0.106055, 0.124875, 0.139702, 0.166192, 0.227156, 0.332487, 0.508353, 0.801019, 1.28849", \
            "0.129551, 0.14955, 0.16491, 0.193942, 0.257945, 0.363275, 0.539144, 0.831844, 1.31932", \
            "0.161966, 0.183407, 0.20001, 0.256093, 0.320598, 0.425634, 0.601325, 0.893925, 1.38136", \
            "0.20355, 0.228408, 0.272927, 0.352365, 0.438726, 0.552157, 0.727041, 1.01902, 1.50618", \
            "0.254826, 0.300308, 0.370815, 0.483369, 0.606862, 0.76791, 0.978395, 1.27149, 1.75694", \
            "0.315346, 0.404355, 0.501345, 0.658014, 0.832483, 1.06322, 1.36524, 1.75444, 2.26389" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0294361, 0.0599153, 0.0903047, 0.151103, 0.235718, 0.375528, 0.609672, 0.999783, 1.64958", \
            "0.0309852, 0.0597852, 0.0903266, 0.151108, 0.235677, 0.375588, 0.609718, 0.999768, 1.64957", \
            "0.0383378, 0.0629093, 0.0909351, 0.151111, 0.235726, 0.375605, 0.609591, 0.999696, 1.64962", \
            "0.0530033, 0.0772521, 0.100497, 0.153866, 0.235721, 0.37556, 0.609664, 0.999592, 1.64964", \
            "0.0771512, 0.109774, 0.13405, 0.177532, 0.247378, 0.377035, 0.609665, 0.999765, 1.64971", \
            "0.115056, 0.161875, 0.195443, 0.247475, 0.306751, 0.413154, 0.619659, 0.999636, 1.64935", \
            "0.173981, 0.242121, 0.290807, 0.364713, 0.443957, 0.548965, 0.714113, 1.03883, 1.65137", \
            "0.26765, 0.366731, 0.437403, 0.54503, 0.65919, 0.805957, 0.998475, 1.2666, 1.77434" \
          );
        }
      }
    }
  }
}
