/* written by opal-drift characterize --corner tt_1p20V_25C */
library (sg13g2_buf_8_tt_1p20V_25C) {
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
  lu_table_template (delay_template_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
  }
  cell (sg13g2_buf_8) {
    area : 23.5872;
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
      capacitance : 0.00968988;
      rise_capacitance : 0.00968617;
      fall_capacitance : 0.00969358;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 2.4;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0443635, 0.0653261, 0.0821952, 0.114746, 0.157925, 0.229066, 0.348079, 0.546343, 0.87674", \
            "0.0779158, 0.0988984, 0.115667, 0.14822, 0.19145, 0.262691, 0.381777, 0.580071, 0.910502", \
            "0.102314, 0.1256, 0.142515, 0.174932, 0.218048, 0.289206, 0.408229, 0.606561, 0.936968", \
            "0.136915, 0.164499, 0.182062, 0.214477, 0.257521, 0.328473, 0.447262, 0.645392, 0.975764", \
            "0.184076, 0.218078, 0.237824, 0.27073, 0.313405, 0.384199, 0.502936, 0.700667, 1.03062", \
            "0.247347, 0.289181, 0.313591, 0.349625, 0.392386, 0.462544, 0.580857, 0.778412, 1.10802", \
            "0.332029, 0.382343, 0.413916, 0.458297, 0.504586, 0.575255, 0.693428, 0.891056, 1.22032" \
          );
        }
        rise_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0113758, 0.0326942, 0.055236, 0.101352, 0.163642, 0.266725, 0.439505, 0.72736, 1.20725", \
            "0.0132671, 0.0331174, 0.0553697, 0.101377, 0.163643, 0.266741, 0.439501, 0.72733, 1.20726", \
            "0.0176163, 0.0357867, 0.0567164, 0.101787, 0.163689, 0.266715, 0.439458, 0.727395, 1.20709", \
            "0.0247548, 0.0418258, 0.0606232, 0.103756, 0.164702, 0.267208, 0.439509, 0.727107, 1.2071", \
            "0.0357812, 0.0534907, 0.0695354, 0.108502, 0.167288, 0.268741, 0.440494, 0.727771, 1.20709", \
            "0.052657, 0.072724, 0.087627, 0.120629, 0.174333, 0.272368, 0.442828, 0.729452, 1.20791", \
            "0.07893, 0.101916, 0.118978, 0.148443, 0.194239, 0.284527, 0.449863, 0.733994, 1.21101" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0517192, 0.0723549, 0.0870223, 0.11372, 0.14839, 0.205246, 0.300072, 0.457933, 0.720904", \
            "0.0843998, 0.10485, 0.11954, 0.146297, 0.180991, 0.237828, 0.332705, 0.49058, 0.753538", \
            "0.109081, 0.131616, 0.146759, 0.173631, 0.208273, 0.265051, 0.359849, 0.51773, 0.780742", \
            "0.143078, 0.169242, 0.185374, 0.212932, 0.247841, 0.30469, 0.399185, 0.556817, 0.819686", \
            "0.18728, 0.218868, 0.237122, 0.265991, 0.301055, 0.357768, 0.452471, 0.609992, 0.872306", \
            "0.242721, 0.281188, 0.303428, 0.335788, 0.372051, 0.42875, 0.522965, 0.680275, 0.942627", \
            "0.309776, 0.356087, 0.384556, 0.424306, 0.465029, 0.523927, 0.618862, 0.776398, 1.03859" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0127467, 0.029641, 0.045971, 0.0793857, 0.1251, 0.201418, 0.329674, 0.543407, 0.89984", \
            "0.013767, 0.0300085, 0.0461659, 0.079455, 0.125114, 0.201458, 0.329661, 0.543477, 0.899877", \
            "0.0181305, 0.0330906, 0.0481505, 0.0803407, 0.125397, 0.201442, 0.32962, 0.543466, 0.899671", \
            "0.0253673, 0.0394999, 0.0533362, 0.0839259, 0.127768, 0.202677, 0.330012, 0.543323, 0.899783", \
            "0.0365884, 0.0509797, 0.0631473, 0.0906602, 0.132189, 0.205644, 0.332101, 0.544618, 0.899925", \
            "0.053534, 0.069535, 0.081014, 0.104753, 0.142047, 0.211605, 0.335549, 0.547343, 0.902087", \
            "0.079551, 0.098005, 0.110965, 0.133025, 0.165196, 0.228049, 0.346372, 0.554107, 0.906669" \
          );
        }
      }
    }
  }
}
