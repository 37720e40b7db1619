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
          index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0443646, 0.0821769, 0.114717, 0.157873, 0.229011, 0.34798, 0.546176, 0.876451", \
            "0.0779168, 0.115684, 0.148223, 0.191455, 0.262673, 0.381704, 0.579941, 0.910242", \
            "0.102315, 0.142536, 0.174999, 0.218222, 0.289392, 0.408408, 0.606642, 0.936944", \
            "0.136916, 0.182073, 0.214514, 0.257612, 0.328788, 0.44757, 0.645672, 0.975903", \
            "0.184076, 0.237832, 0.270749, 0.313457, 0.384383, 0.503335, 0.700891, 1.0308", \
            "0.247346, 0.313595, 0.349637, 0.392422, 0.462662, 0.581286, 0.779147, 1.10819", \
            "0.332027, 0.413914, 0.458306, 0.504605, 0.575316, 0.693617, 0.89184, 1.22133" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0113785, 0.0552122, 0.101326, 0.163566, 0.266631, 0.439249, 0.726967, 1.20651", \
            "0.0132672, 0.0553726, 0.101354, 0.163596, 0.266644, 0.43926, 0.726974, 1.20651", \
            "0.0176169, 0.0567306, 0.101796, 0.163722, 0.266679, 0.439288, 0.726992, 1.20653", \
            "0.0247489, 0.060653, 0.103763, 0.1647, 0.267206, 0.439515, 0.727043, 1.20654", \
            "0.0357813, 0.0695599, 0.108531, 0.167367, 0.268758, 0.440508, 0.727811, 1.20675", \
            "0.052656, 0.087635, 0.120698, 0.174372, 0.272431, 0.442853, 0.729461, 1.20815", \
            "0.078939, 0.118967, 0.148515, 0.194343, 0.284543, 0.449988, 0.733919, 1.21092" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0517187, 0.0870027, 0.113681, 0.14832, 0.205109, 0.29991, 0.457735, 0.72067", \
            "0.0844006, 0.119552, 0.146316, 0.181017, 0.23786, 0.332701, 0.490553, 0.753506", \
            "0.109081, 0.146771, 0.173665, 0.208346, 0.265192, 0.360013, 0.517853, 0.780802", \
            "0.143079, 0.185381, 0.212951, 0.247897, 0.304832, 0.399543, 0.557199, 0.820038", \
            "0.187279, 0.237125, 0.266003, 0.301089, 0.35785, 0.452698, 0.610354, 0.87245", \
            "0.242722, 0.303435, 0.335793, 0.372068, 0.428798, 0.523116, 0.680679, 0.943158", \
            "0.309774, 0.384552, 0.424309, 0.465045, 0.52396, 0.618949, 0.776604, 1.03924" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0127481, 0.0459495, 0.0793686, 0.125069, 0.201355, 0.329477, 0.543137, 0.89928", \
            "0.0137671, 0.0461663, 0.0794658, 0.125103, 0.201379, 0.329494, 0.543148, 0.899286", \
            "0.0181296, 0.0481596, 0.0803687, 0.125439, 0.201478, 0.329532, 0.543171, 0.899301", \
            "0.0253729, 0.0533581, 0.0839551, 0.1278, 0.202711, 0.330092, 0.543269, 0.899352", \
            "0.0365902, 0.0631695, 0.0906445, 0.132254, 0.205714, 0.332093, 0.544803, 0.900001", \
            "0.053533, 0.081017, 0.104806, 0.14204, 0.211611, 0.335634, 0.547496, 0.902104", \
            "0.079539, 0.110981, 0.133029, 0.16526, 0.228101, 0.34638, 0.554161, 0.906767" \
          );
        }
      }
    }
  }
}
