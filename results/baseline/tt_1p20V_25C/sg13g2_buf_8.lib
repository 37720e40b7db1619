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
            "0.0443651, 0.0653352, 0.0822102, 0.114807, 0.157972, 0.229111, 0.348136, 0.54633, 0.876744", \
            "0.0779158, 0.0989018, 0.115678, 0.148236, 0.19149, 0.262721, 0.3818, 0.580103, 0.910531", \
            "0.102314, 0.1256, 0.142515, 0.174939, 0.218063, 0.28922, 0.408287, 0.606543, 0.937031", \
            "0.136915, 0.164499, 0.182062, 0.214477, 0.257522, 0.328489, 0.44734, 0.645474, 0.975867", \
            "0.184076, 0.218078, 0.237824, 0.27073, 0.313405, 0.384199, 0.502936, 0.700725, 1.03068", \
            "0.247347, 0.289181, 0.313591, 0.349625, 0.392386, 0.462544, 0.580857, 0.778412, 1.10801", \
            "0.332029, 0.382343, 0.413916, 0.458297, 0.504586, 0.575255, 0.693428, 0.891056, 1.22032" \
          );
        }
        rise_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0113783, 0.0326938, 0.055232, 0.101364, 0.16363, 0.266758, 0.439523, 0.727286, 1.2071", \
            "0.0132671, 0.0331223, 0.0553689, 0.101352, 0.16363, 0.266724, 0.439502, 0.727327, 1.20723", \
            "0.0176163, 0.0357867, 0.0567237, 0.101815, 0.163742, 0.266728, 0.439468, 0.727206, 1.20729", \
            "0.0247548, 0.0418258, 0.0606232, 0.103756, 0.164696, 0.267279, 0.439649, 0.727215, 1.20726", \
            "0.0357812, 0.0534907, 0.0695354, 0.108502, 0.167288, 0.268741, 0.440526, 0.727925, 1.20707", \
            "0.052657, 0.072724, 0.087627, 0.120629, 0.174333, 0.272368, 0.442828, 0.729421, 1.20821", \
            "0.07893, 0.101916, 0.118978, 0.148443, 0.194239, 0.284527, 0.449863, 0.733994, 1.21101" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0517194, 0.0723512, 0.087013, 0.113692, 0.148321, 0.20513, 0.299941, 0.457795, 0.720776", \
            "0.0843998, 0.104854, 0.11955, 0.146321, 0.181043, 0.237948, 0.332829, 0.490686, 0.753674", \
            "0.109081, 0.131616, 0.146759, 0.173636, 0.208273, 0.265063, 0.359868, 0.517739, 0.780747", \
            "0.143078, 0.169242, 0.185374, 0.212932, 0.247841, 0.304693, 0.399178, 0.556881, 0.819743", \
            "0.18728, 0.218868, 0.237122, 0.265991, 0.301055, 0.357768, 0.452471, 0.609998, 0.872352", \
            "0.242721, 0.281188, 0.303428, 0.335788, 0.372051, 0.42875, 0.522965, 0.680275, 0.942635", \
            "0.309776, 0.356087, 0.384556, 0.424306, 0.465029, 0.523927, 0.618862, 0.776398, 1.03859" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0127488, 0.0296435, 0.0459662, 0.0794023, 0.125092, 0.201408, 0.329676, 0.543439, 0.899783", \
            "0.0137675, 0.0300136, 0.046167, 0.0794583, 0.125117, 0.201436, 0.329652, 0.543489, 0.899858", \
            "0.0181305, 0.0330906, 0.0481536, 0.0803686, 0.125448, 0.201497, 0.329679, 0.543486, 0.899795", \
            "0.0253673, 0.0394999, 0.0533362, 0.0839259, 0.127785, 0.202725, 0.330142, 0.543474, 0.899858", \
            "0.0365884, 0.0509797, 0.0631473, 0.0906602, 0.132189, 0.205644, 0.332098, 0.544819, 0.900286", \
            "0.053534, 0.069535, 0.081014, 0.104753, 0.142047, 0.211605, 0.335549, 0.547343, 0.902074", \
            "0.079551, 0.098005, 0.110965, 0.133025, 0.165196, 0.228049, 0.346372, 0.554107, 0.906669" \
          );
        }
      }
    }
  }
}
