/* written by opal-drift characterize --corner fs_1p20V_25C */
library (sg13g2_buf_8_fs_1p20V_25C) {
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
  operating_conditions (fs_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fs_1p20V_25C;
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
      capacitance : 0.00965688;
      rise_capacitance : 0.00965683;
      fall_capacitance : 0.00965692;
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
            "0.0431021, 0.0656404, 0.0843112, 0.120473, 0.168446, 0.247536, 0.379766, 0.600133, 0.96731", \
            "0.0748735, 0.097441, 0.116022, 0.152243, 0.200332, 0.279527, 0.411873, 0.632239, 0.999462", \
            "0.0964602, 0.120971, 0.139659, 0.17575, 0.223738, 0.302892, 0.435243, 0.655613, 1.02282", \
            "0.125202, 0.153536, 0.172607, 0.208626, 0.256558, 0.33555, 0.467722, 0.688013, 1.05523", \
            "0.159969, 0.194436, 0.215158, 0.251262, 0.298787, 0.377565, 0.509644, 0.729618, 1.0966", \
            "0.197363, 0.239662, 0.264576, 0.302795, 0.35006, 0.428241, 0.559768, 0.779494, 1.14621", \
            "0.228772, 0.279722, 0.31166, 0.357201, 0.406697, 0.484971, 0.61643, 0.835831, 1.20199" \
          );
        }
        rise_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.011323, 0.0353639, 0.0605186, 0.111624, 0.180453, 0.294354, 0.48501, 0.803038, 1.33294", \
            "0.0133764, 0.0358287, 0.0606436, 0.11165, 0.180454, 0.294343, 0.485106, 0.802975, 1.33293", \
            "0.0174777, 0.0382031, 0.0619033, 0.112038, 0.180542, 0.29433, 0.484967, 0.802901, 1.33267", \
            "0.0244014, 0.0434707, 0.0651774, 0.113791, 0.181529, 0.294875, 0.485225, 0.802975, 1.33281", \
            "0.0352339, 0.0541892, 0.0728317, 0.117647, 0.183724, 0.296321, 0.486138, 0.803327, 1.33298", \
            "0.051894, 0.072776, 0.089277, 0.127884, 0.189413, 0.299387, 0.488351, 0.804949, 1.3338", \
            "0.077905, 0.101674, 0.119525, 0.152815, 0.206474, 0.309515, 0.494501, 0.808986, 1.33638" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0537212, 0.0737489, 0.0874504, 0.111903, 0.143325, 0.194703, 0.28039, 0.423015, 0.660605", \
            "0.08801, 0.107842, 0.121577, 0.146105, 0.177588, 0.229002, 0.314726, 0.457358, 0.694953", \
            "0.116001, 0.137868, 0.152002, 0.176608, 0.208055, 0.259441, 0.34514, 0.487801, 0.725358", \
            "0.156574, 0.182404, 0.19773, 0.223189, 0.254913, 0.306291, 0.391729, 0.534209, 0.771698", \
            "0.214136, 0.245734, 0.263481, 0.29064, 0.322729, 0.374036, 0.459545, 0.601878, 0.83897", \
            "0.296656, 0.335407, 0.357439, 0.388691, 0.422485, 0.47404, 0.559082, 0.701047, 0.938136", \
            "0.418497, 0.465301, 0.493799, 0.533003, 0.572098, 0.626605, 0.712519, 0.854644, 1.09137" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.013266, 0.0288629, 0.0436873, 0.073993, 0.115603, 0.185329, 0.302658, 0.498465, 0.824865", \
            "0.0138984, 0.0291623, 0.0438496, 0.07405, 0.115622, 0.185331, 0.302682, 0.498491, 0.824873", \
            "0.0184257, 0.0320735, 0.0456759, 0.0748448, 0.115884, 0.185384, 0.302682, 0.498486, 0.824871", \
            "0.0259765, 0.039021, 0.0513997, 0.0787826, 0.118366, 0.186593, 0.303096, 0.49851, 0.824911", \
            "0.0375904, 0.0512052, 0.0621285, 0.0864339, 0.123521, 0.18992, 0.305192, 0.499782, 0.82531", \
            "0.055026, 0.070458, 0.081125, 0.10214, 0.134804, 0.196765, 0.309117, 0.502578, 0.827347", \
            "0.081666, 0.099686, 0.112101, 0.132269, 0.160365, 0.215281, 0.320956, 0.509722, 0.832026" \
          );
        }
      }
    }
  }
}
