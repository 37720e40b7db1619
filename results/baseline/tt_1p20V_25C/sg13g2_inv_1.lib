/* written by opal-drift characterize --corner tt_1p20V_25C */
library (sg13g2_inv_1_tt_1p20V_25C) {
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
  cell (sg13g2_inv_1) {
    area : 5.4432;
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
      capacitance : 0.00374871;
      rise_capacitance : 0.00374751;
      fall_capacitance : 0.00374992;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!A";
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
            "0.0194002, 0.027717, 0.0357697, 0.0515436, 0.0826689, 0.125763, 0.196872, 0.315855, 0.514129, 0.844512", \
            "0.0318387, 0.0436979, 0.0521906, 0.0679284, 0.0991472, 0.142361, 0.213612, 0.332697, 0.530945, 0.861409", \
            "0.0393159, 0.055448, 0.0671177, 0.0847522, 0.115906, 0.159131, 0.230393, 0.349546, 0.547896, 0.878291", \
            "0.0492815, 0.0718755, 0.088432, 0.113489, 0.149523, 0.192683, 0.263921, 0.383047, 0.581418, 0.911971", \
            "0.0618444, 0.0934508, 0.117181, 0.15364, 0.206218, 0.259742, 0.331698, 0.450695, 0.649025, 0.979561", \
            "0.0765376, 0.120177, 0.153633, 0.206135, 0.283556, 0.362887, 0.461204, 0.586914, 0.785053, 1.11528", \
            "0.091653, 0.151171, 0.197447, 0.271267, 0.382834, 0.499861, 0.64659, 0.829987, 1.05748, 1.38762", \
            "0.103195, 0.183236, 0.246383, 0.348234, 0.504842, 0.67287, 0.888426, 1.16231, 1.50297, 1.92424" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0109338, 0.0219136, 0.0331061, 0.0554989, 0.100284, 0.162666, 0.265812, 0.438529, 0.726452, 1.20621", \
            "0.0203487, 0.0276887, 0.0361534, 0.0560281, 0.10025, 0.162655, 0.265774, 0.438479, 0.726432, 1.20629", \
            "0.0280517, 0.0378368, 0.0450289, 0.061416, 0.101161, 0.162646, 0.26575, 0.438461, 0.726305, 1.20628", \
            "0.0402994, 0.0541453, 0.064176, 0.0797177, 0.111876, 0.165903, 0.265747, 0.438515, 0.726438, 1.20608", \
            "0.0594427, 0.0797339, 0.0944496, 0.116631, 0.14917, 0.191791, 0.276872, 0.438915, 0.726274, 1.2061", \
            "0.0898585, 0.119041, 0.140835, 0.173928, 0.221337, 0.269999, 0.33762, 0.471728, 0.731701, 1.20598", \
            "0.139729, 0.180784, 0.212168, 0.260833, 0.332127, 0.404242, 0.493625, 0.609719, 0.818225, 1.23202", \
            "0.225596, 0.28162, 0.325629, 0.395331, 0.499721, 0.608153, 0.742845, 0.910104, 1.12055, 1.44481" \
          );
        }
        cell_fall (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180516, 0.0247727, 0.031198, 0.043745, 0.068494, 0.102779, 0.159373, 0.254052, 0.411841, 0.674752", \
            "0.0306584, 0.041028, 0.0484774, 0.0610547, 0.085913, 0.120296, 0.176971, 0.271739, 0.429561, 0.69251", \
            "0.0387426, 0.0529667, 0.0632037, 0.0786261, 0.103551, 0.137935, 0.194642, 0.289436, 0.447287, 0.710273", \
            "0.0501052, 0.0703266, 0.0849952, 0.107065, 0.138577, 0.173212, 0.229868, 0.324633, 0.482495, 0.745469", \
            "0.06551, 0.0944079, 0.115792, 0.148315, 0.19476, 0.241658, 0.30106, 0.395665, 0.553375, 0.816333", \
            "0.085756, 0.126558, 0.157363, 0.20508, 0.274421, 0.344737, 0.431204, 0.538836, 0.696169, 0.958754", \
            "0.111701, 0.168372, 0.21192, 0.280478, 0.38241, 0.487741, 0.618327, 0.78015, 0.979356, 1.24466", \
            "0.14454, 0.221906, 0.282311, 0.378811, 0.52492, 0.67929, 0.874495, 1.11945, 1.42109, 1.79087" \
          );
        }
        fall_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00819199, 0.0161743, 0.0244845, 0.041117, 0.0743729, 0.120695, 0.19734, 0.325643, 0.539477, 0.895834", \
            "0.0165956, 0.022289, 0.028026, 0.0420836, 0.0743582, 0.120697, 0.197342, 0.32558, 0.539397, 0.895776", \
            "0.0237369, 0.0314389, 0.0371399, 0.0480394, 0.0760324, 0.12067, 0.197291, 0.325638, 0.539376, 0.895828", \
            "0.0354361, 0.04657, 0.0544541, 0.0665443, 0.0880682, 0.125773, 0.197512, 0.325535, 0.539478, 0.895877", \
            "0.05424, 0.0710466, 0.082876, 0.100379, 0.125541, 0.154247, 0.212464, 0.327904, 0.539263, 0.895658", \
            "0.0845375, 0.109713, 0.127799, 0.154651, 0.192154, 0.229934, 0.278094, 0.367732, 0.55054, 0.895507", \
            "0.134589, 0.17142, 0.1985, 0.239425, 0.297381, 0.354812, 0.424613, 0.512867, 0.649729, 0.936289", \
            "0.220715, 0.272825, 0.31237, 0.373427, 0.461582, 0.550701, 0.658431, 0.789833, 0.952444, 1.17175" \
          );
        }
      }
    }
  }
}
