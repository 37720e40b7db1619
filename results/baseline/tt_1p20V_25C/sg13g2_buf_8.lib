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
            "0.0443635, 0.0653263, 0.0821952, 0.114744, 0.157925, 0.229064, 0.34808, 0.546339, 0.876736", \
            "0.0779158, 0.0988989, 0.115668, 0.148219, 0.191446, 0.262692, 0.381775, 0.580069, 0.910501", \
            "0.102314, 0.1256, 0.142515, 0.174932, 0.218042, 0.289204, 0.408229, 0.606555, 0.936967", \
            "0.136915, 0.1645, 0.182063, 0.214478, 0.257522, 0.328472, 0.447286, 0.645392, 0.975771", \
            "0.184076, 0.218079, 0.237824, 0.270733, 0.31341, 0.384202, 0.502937, 0.700666, 1.03062", \
            "0.247346, 0.289179, 0.313591, 0.349627, 0.392387, 0.462547, 0.580868, 0.778412, 1.10801", \
            "0.332026, 0.382345, 0.413916, 0.458299, 0.504589, 0.575245, 0.693444, 0.891057, 1.2203" \
          );
        }
        rise_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0113761, 0.0326932, 0.0552348, 0.101346, 0.163646, 0.266736, 0.439508, 0.727321, 1.20728", \
            "0.0132673, 0.0331189, 0.0553703, 0.101376, 0.163638, 0.266778, 0.43947, 0.727305, 1.20723", \
            "0.0176157, 0.0357848, 0.0567173, 0.101786, 0.163692, 0.266718, 0.439441, 0.727304, 1.20708", \
            "0.024755, 0.0418276, 0.0606283, 0.103755, 0.164699, 0.267208, 0.439479, 0.727197, 1.20721", \
            "0.0357811, 0.0535013, 0.0695465, 0.108502, 0.167291, 0.268742, 0.440496, 0.727771, 1.20712", \
            "0.052667, 0.07275, 0.087612, 0.120638, 0.174328, 0.2724, 0.442831, 0.729459, 1.20795", \
            "0.078931, 0.101923, 0.118976, 0.148504, 0.194265, 0.28449, 0.449871, 0.734001, 1.211" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0517192, 0.0723549, 0.0870214, 0.113721, 0.148391, 0.205245, 0.300073, 0.457932, 0.720908", \
            "0.0843999, 0.10485, 0.11954, 0.146297, 0.18099, 0.237838, 0.332705, 0.490575, 0.753544", \
            "0.109081, 0.131615, 0.14676, 0.173632, 0.208272, 0.26505, 0.359849, 0.517731, 0.780742", \
            "0.143078, 0.169242, 0.185374, 0.212929, 0.247842, 0.30469, 0.399185, 0.556844, 0.819686", \
            "0.18728, 0.21887, 0.237122, 0.265992, 0.301058, 0.357768, 0.452471, 0.609988, 0.872297", \
            "0.242722, 0.281192, 0.303429, 0.335786, 0.372055, 0.428752, 0.522967, 0.680278, 0.94264", \
            "0.309773, 0.35608, 0.384552, 0.424306, 0.465031, 0.523935, 0.618866, 0.776389, 1.03861" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0127466, 0.0296391, 0.0459706, 0.0793826, 0.125097, 0.201424, 0.329674, 0.543429, 0.899795", \
            "0.0137669, 0.0300078, 0.0461655, 0.0794549, 0.125115, 0.201482, 0.329655, 0.543498, 0.899872", \
            "0.0181305, 0.0330956, 0.04815, 0.0803414, 0.125397, 0.201444, 0.329613, 0.543449, 0.899674", \
            "0.0253676, 0.0395058, 0.053344, 0.0839335, 0.127766, 0.202678, 0.330016, 0.543246, 0.899764", \
            "0.0365884, 0.0509753, 0.0631698, 0.0906619, 0.132197, 0.205653, 0.332102, 0.544624, 0.899928", \
            "0.053535, 0.069549, 0.081002, 0.104771, 0.142078, 0.211618, 0.335562, 0.547345, 0.902094", \
            "0.079549, 0.097995, 0.110961, 0.13305, 0.16524, 0.228115, 0.346368, 0.55412, 0.90668" \
          );
        }
      }
    }
  }
}
