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
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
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
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0443646, 0.0653201, 0.0821769, 0.114717, 0.157873, 0.229011, 0.34798, 0.546176, 0.876451", \
            "0.077917, 0.0989053, 0.115681, 0.148223, 0.191455, 0.262673, 0.381704, 0.579941, 0.910242", \
            "0.102315, 0.125609, 0.142535, 0.174999, 0.21823, 0.289392, 0.408408, 0.606642, 0.936944", \
            "0.136916, 0.164503, 0.182071, 0.214516, 0.257611, 0.328831, 0.44757, 0.645672, 0.975903", \
            "0.184077, 0.218082, 0.237832, 0.27075, 0.313445, 0.384389, 0.503263, 0.700891, 1.0308", \
            "0.247348, 0.289179, 0.313599, 0.349637, 0.392423, 0.46267, 0.58129, 0.779161, 1.10813", \
            "0.332026, 0.38234, 0.413907, 0.458302, 0.504607, 0.575317, 0.693632, 0.89187, 1.22152" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0113783, 0.0326767, 0.0552122, 0.101326, 0.163566, 0.266631, 0.439249, 0.726967, 1.20651", \
            "0.0132681, 0.0331271, 0.0553722, 0.101354, 0.163596, 0.266644, 0.43926, 0.726974, 1.20651", \
            "0.0176186, 0.0358022, 0.0567297, 0.101794, 0.163719, 0.266679, 0.439288, 0.726992, 1.20653", \
            "0.0247521, 0.0418241, 0.0606445, 0.10377, 0.164709, 0.26726, 0.439515, 0.727043, 1.20654", \
            "0.035775, 0.0535067, 0.0695543, 0.108533, 0.167362, 0.268761, 0.44057, 0.727811, 1.20675", \
            "0.052655, 0.072758, 0.087643, 0.120646, 0.174372, 0.27244, 0.442783, 0.729468, 1.20826", \
            "0.078931, 0.101952, 0.118984, 0.148447, 0.194318, 0.28457, 0.44997, 0.733913, 1.21087" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0517187, 0.0723466, 0.0870027, 0.113681, 0.14832, 0.205109, 0.29991, 0.457735, 0.72067", \
            "0.0844006, 0.104856, 0.119552, 0.146315, 0.181017, 0.23786, 0.332701, 0.490553, 0.753506", \
            "0.109081, 0.13162, 0.146771, 0.173665, 0.208346, 0.265192, 0.360013, 0.517853, 0.780802", \
            "0.143079, 0.169246, 0.185381, 0.212952, 0.247898, 0.304832, 0.399543, 0.557199, 0.820038", \
            "0.187279, 0.21887, 0.237125, 0.266004, 0.301087, 0.357843, 0.452704, 0.610354, 0.87245", \
            "0.242722, 0.281193, 0.303435, 0.335795, 0.372068, 0.428792, 0.523115, 0.68067, 0.943152", \
            "0.309775, 0.356081, 0.384554, 0.424307, 0.465044, 0.52396, 0.618948, 0.776618, 1.03927" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0127481, 0.0296299, 0.0459495, 0.0793686, 0.125069, 0.201355, 0.329477, 0.543137, 0.89928", \
            "0.0137669, 0.0300178, 0.0461691, 0.079465, 0.125103, 0.201379, 0.329494, 0.543148, 0.899286", \
            "0.0181297, 0.0330948, 0.0481697, 0.080366, 0.125439, 0.201478, 0.329532, 0.543171, 0.899301", \
            "0.0253729, 0.0395247, 0.0533628, 0.0839446, 0.127799, 0.202711, 0.330092, 0.543269, 0.899352", \
            "0.0365848, 0.0509976, 0.0631545, 0.0906857, 0.132242, 0.205717, 0.332085, 0.544803, 0.900001", \
            "0.053531, 0.069551, 0.081018, 0.104807, 0.142091, 0.21158, 0.335597, 0.547477, 0.902097", \
            "0.079546, 0.098017, 0.11098, 0.133056, 0.16524, 0.228164, 0.346377, 0.554161, 0.906733" \
          );
        }
      }
    }
  }
}
