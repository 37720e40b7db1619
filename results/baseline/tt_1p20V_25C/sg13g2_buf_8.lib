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
      capacitance : 0.00968996;
      rise_capacitance : 0.00968992;
      fall_capacitance : 0.00969;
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
            "0.0443656, 0.0653256, 0.0821865, 0.114734, 0.157886, 0.22903, 0.348022, 0.546252, 0.876572", \
            "0.0779131, 0.0988898, 0.115669, 0.148249, 0.191493, 0.262735, 0.381779, 0.580042, 0.910409", \
            "0.102311, 0.12559, 0.142498, 0.174927, 0.218059, 0.289245, 0.408311, 0.606547, 0.936939", \
            "0.136911, 0.164489, 0.182037, 0.214448, 0.25749, 0.328465, 0.447331, 0.64547, 0.975796", \
            "0.184069, 0.218075, 0.237808, 0.270677, 0.31333, 0.384063, 0.502762, 0.70057, 1.03064", \
            "0.24734, 0.289177, 0.31359, 0.349582, 0.392298, 0.462453, 0.580579, 0.778142, 1.10783", \
            "0.332016, 0.382337, 0.413908, 0.458289, 0.504513, 0.57511, 0.693221, 0.890545, 1.21976" \
          );
        }
        rise_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.011372, 0.032678, 0.0552272, 0.101362, 0.163601, 0.266685, 0.439409, 0.727223, 1.20694", \
            "0.0132608, 0.0331038, 0.0553549, 0.101372, 0.163586, 0.26671, 0.43927, 0.727232, 1.20682", \
            "0.0176136, 0.0357584, 0.0566945, 0.101781, 0.163682, 0.266701, 0.439396, 0.727198, 1.20693", \
            "0.0247385, 0.0417795, 0.0605723, 0.10371, 0.164703, 0.267182, 0.439475, 0.7271, 1.20695", \
            "0.0357685, 0.0534412, 0.0694437, 0.10837, 0.167249, 0.268697, 0.440533, 0.727729, 1.20687", \
            "0.052654, 0.072664, 0.087516, 0.120473, 0.174129, 0.272264, 0.442695, 0.729222, 1.20803", \
            "0.078928, 0.101854, 0.118855, 0.148294, 0.194025, 0.284139, 0.449612, 0.733772, 1.21073" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0517208, 0.0723548, 0.0870132, 0.113694, 0.148338, 0.205125, 0.299949, 0.457787, 0.720722", \
            "0.0843965, 0.104846, 0.11954, 0.146315, 0.181032, 0.237888, 0.332742, 0.490617, 0.753561", \
            "0.109076, 0.131609, 0.146751, 0.173623, 0.208284, 0.265098, 0.35993, 0.517812, 0.780815", \
            "0.143074, 0.169238, 0.185362, 0.212909, 0.247817, 0.304676, 0.399253, 0.556952, 0.819801", \
            "0.187274, 0.218868, 0.237115, 0.265964, 0.301012, 0.357708, 0.452411, 0.610022, 0.872468", \
            "0.242717, 0.281188, 0.303427, 0.335769, 0.372003, 0.428671, 0.522857, 0.680136, 0.942733", \
            "0.309768, 0.356077, 0.384555, 0.424306, 0.465007, 0.523847, 0.618742, 0.776182, 1.0383" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.012744, 0.0296238, 0.0459498, 0.0793754, 0.125078, 0.201369, 0.329517, 0.543178, 0.899333", \
            "0.0137638, 0.0299946, 0.0461402, 0.0794343, 0.1251, 0.20138, 0.329503, 0.543184, 0.899353", \
            "0.0181267, 0.0330627, 0.0481249, 0.0803158, 0.125376, 0.201411, 0.329507, 0.543191, 0.899329", \
            "0.0253666, 0.0394818, 0.0532964, 0.083873, 0.127717, 0.202621, 0.329961, 0.543191, 0.899366", \
            "0.0365839, 0.0509452, 0.063092, 0.090552, 0.13212, 0.205583, 0.332005, 0.544487, 0.899815", \
            "0.053522, 0.069503, 0.080958, 0.104647, 0.141898, 0.211391, 0.335472, 0.547223, 0.901838", \
            "0.079541, 0.097957, 0.110921, 0.13292, 0.165031, 0.227822, 0.346084, 0.553835, 0.906232" \
          );
        }
      }
    }
  }
}
