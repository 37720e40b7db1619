/* written by opal-drift characterize --corner ss_1p08V_125C */
library (sg13g2_buf_8_ss_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss_1p08V_125C;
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
      capacitance : 0.00911425;
      rise_capacitance : 0.00911424;
      fall_capacitance : 0.00911427;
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
            "0.0664529, 0.0989777, 0.125276, 0.176166, 0.243745, 0.355196, 0.541609, 0.852261, 1.36987", \
            "0.102003, 0.13414, 0.1604, 0.211404, 0.279085, 0.390647, 0.577117, 0.887798, 1.40544", \
            "0.134922, 0.167855, 0.194, 0.244952, 0.312662, 0.42427, 0.610795, 0.921464, 1.43908", \
            "0.183674, 0.221536, 0.248042, 0.298779, 0.366186, 0.477634, 0.664108, 0.974763, 1.49243", \
            "0.251296, 0.298275, 0.326483, 0.377233, 0.444429, 0.555574, 0.741527, 1.05187, 1.56935", \
            "0.341736, 0.402005, 0.435428, 0.488095, 0.554722, 0.665131, 0.850709, 1.16049, 1.67723", \
            "0.461336, 0.537489, 0.580803, 0.641944, 0.710071, 0.819603, 1.00419, 1.31313, 1.8293" \
          );
        }
        rise_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0177674, 0.0506305, 0.0855541, 0.156874, 0.253137, 0.412478, 0.679302, 1.12416, 1.86544", \
            "0.0179043, 0.050744, 0.0855692, 0.156904, 0.253134, 0.412534, 0.679357, 1.12429, 1.86567", \
            "0.0216984, 0.0516092, 0.0858281, 0.156933, 0.253142, 0.412536, 0.679375, 1.12394, 1.86553", \
            "0.0305842, 0.0573569, 0.0890089, 0.158011, 0.253443, 0.41247, 0.67942, 1.12425, 1.8655", \
            "0.045084, 0.0703072, 0.0976815, 0.162488, 0.25595, 0.413761, 0.679912, 1.12417, 1.86567", \
            "0.067412, 0.094827, 0.117762, 0.174056, 0.262244, 0.417526, 0.682147, 1.12564, 1.86583", \
            "0.101555, 0.134109, 0.15675, 0.203262, 0.280495, 0.427243, 0.688076, 1.12967, 1.86826" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0756451, 0.108329, 0.132154, 0.176269, 0.234008, 0.328912, 0.487412, 0.751394, 1.19123", \
            "0.110246, 0.142616, 0.166478, 0.210698, 0.268525, 0.363469, 0.522058, 0.786054, 1.22592", \
            "0.143301, 0.176003, 0.199895, 0.244169, 0.302039, 0.397047, 0.555652, 0.819696, 1.25963", \
            "0.192547, 0.229479, 0.254246, 0.298855, 0.356531, 0.451378, 0.609924, 0.873935, 1.31375", \
            "0.258974, 0.303323, 0.330075, 0.375624, 0.4336, 0.528573, 0.686611, 0.950196, 1.3898", \
            "0.3435, 0.39895, 0.430143, 0.478476, 0.536733, 0.631123, 0.789076, 1.05267, 1.49141", \
            "0.447246, 0.516674, 0.555946, 0.611841, 0.672888, 0.767415, 0.924545, 1.18718, 1.62584" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0196798, 0.0472817, 0.0744792, 0.130298, 0.20642, 0.333163, 0.545768, 0.900177, 1.49087", \
            "0.0197353, 0.0474054, 0.0745439, 0.130312, 0.206425, 0.33316, 0.545774, 0.900159, 1.49094", \
            "0.0223701, 0.0481566, 0.0748899, 0.130413, 0.20645, 0.333174, 0.545774, 0.900182, 1.49094", \
            "0.0309853, 0.0545286, 0.079274, 0.132446, 0.207241, 0.333273, 0.545752, 0.900231, 1.4909", \
            "0.0454575, 0.0674312, 0.0893765, 0.13918, 0.211786, 0.335816, 0.54692, 0.900334, 1.49103", \
            "0.067801, 0.090664, 0.10959, 0.153092, 0.220611, 0.341523, 0.551033, 0.90306, 1.49225", \
            "0.101563, 0.128071, 0.146198, 0.183034, 0.241874, 0.354553, 0.55859, 0.908695, 1.49641" \
          );
        }
      }
    }
  }
}
