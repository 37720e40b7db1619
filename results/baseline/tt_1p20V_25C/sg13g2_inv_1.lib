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
      capacitance : 0.00374893;
      rise_capacitance : 0.00374894;
      fall_capacitance : 0.00374893;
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
            "0.0194023, 0.0277221, 0.0357805, 0.0515542, 0.0826656, 0.125756, 0.196863, 0.31581, 0.514031, 0.84435", \
            "0.0318396, 0.0437013, 0.0522006, 0.0679491, 0.099182, 0.142392, 0.213629, 0.332665, 0.530921, 0.861311", \
            "0.0393117, 0.0554498, 0.0671245, 0.0847624, 0.115946, 0.159181, 0.230449, 0.349575, 0.547883, 0.878252", \
            "0.0492766, 0.0718846, 0.0884362, 0.113506, 0.14954, 0.192744, 0.264024, 0.383175, 0.581506, 0.911978", \
            "0.0618307, 0.0934554, 0.117201, 0.153665, 0.20625, 0.259789, 0.331779, 0.450886, 0.649215, 0.979681", \
            "0.0765071, 0.12018, 0.153635, 0.206176, 0.283597, 0.362935, 0.461296, 0.587063, 0.785353, 1.1157", \
            "0.09162, 0.15116, 0.197479, 0.271316, 0.382869, 0.499965, 0.646691, 0.830149, 1.05767, 1.3881", \
            "0.103167, 0.183216, 0.246355, 0.348282, 0.504935, 0.672958, 0.888554, 1.16261, 1.50328, 1.92455" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0109536, 0.0219145, 0.0331193, 0.0555094, 0.100241, 0.162696, 0.265872, 0.438578, 0.726282, 1.20568", \
            "0.0203667, 0.0277096, 0.0362088, 0.0560273, 0.100298, 0.162661, 0.265721, 0.438552, 0.726473, 1.2057", \
            "0.0281056, 0.0378267, 0.045077, 0.0614671, 0.101162, 0.162696, 0.265808, 0.438423, 0.726125, 1.20647", \
            "0.0403609, 0.0541953, 0.0641457, 0.0796816, 0.11187, 0.166013, 0.265758, 0.438504, 0.726548, 1.2062", \
            "0.0595418, 0.0798233, 0.0944336, 0.116557, 0.149101, 0.191746, 0.276925, 0.439102, 0.726556, 1.20646", \
            "0.0898964, 0.119198, 0.140717, 0.173925, 0.221117, 0.269773, 0.337703, 0.471961, 0.731707, 1.20609", \
            "0.139909, 0.181027, 0.211996, 0.260852, 0.331888, 0.404008, 0.493212, 0.609636, 0.818464, 1.23222", \
            "0.225764, 0.281626, 0.325773, 0.395517, 0.499368, 0.607751, 0.742265, 0.909069, 1.11934, 1.44489" \
          );
        }
        cell_fall (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180517, 0.0247772, 0.0312056, 0.0437543, 0.0684989, 0.102778, 0.159373, 0.254061, 0.411831, 0.674743", \
            "0.030654, 0.0410288, 0.0484818, 0.0610656, 0.0859387, 0.120325, 0.177009, 0.271752, 0.429553, 0.692489", \
            "0.0387397, 0.0529708, 0.0632079, 0.0786355, 0.103572, 0.137976, 0.194691, 0.289473, 0.447307, 0.71026", \
            "0.0500893, 0.0703235, 0.0850007, 0.107078, 0.138595, 0.173247, 0.229932, 0.324722, 0.482574, 0.745529", \
            "0.0655161, 0.0944074, 0.115811, 0.148334, 0.194781, 0.241695, 0.301118, 0.39578, 0.553555, 0.816507", \
            "0.0857234, 0.126541, 0.15736, 0.205113, 0.274463, 0.344776, 0.431264, 0.538905, 0.696349, 0.958995", \
            "0.111698, 0.168379, 0.211911, 0.280498, 0.382432, 0.487815, 0.618428, 0.780267, 0.979462, 1.24494", \
            "0.144508, 0.221883, 0.282298, 0.378837, 0.524985, 0.679375, 0.874605, 1.1196, 1.42124, 1.79108" \
          );
        }
        fall_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00820393, 0.0161762, 0.0244844, 0.0411059, 0.074346, 0.120651, 0.197225, 0.325449, 0.539158, 0.895314", \
            "0.0166135, 0.0222833, 0.0280334, 0.0421135, 0.0743474, 0.120652, 0.197224, 0.325455, 0.539143, 0.895313", \
            "0.0237355, 0.0314579, 0.0371439, 0.0480528, 0.0760237, 0.120656, 0.197231, 0.325446, 0.539169, 0.895367", \
            "0.0354776, 0.0465647, 0.0544574, 0.0665162, 0.0880575, 0.125809, 0.19747, 0.325435, 0.539146, 0.89535", \
            "0.0543036, 0.071061, 0.082867, 0.100368, 0.125487, 0.154164, 0.212485, 0.327958, 0.539207, 0.895357", \
            "0.0846748, 0.109694, 0.127722, 0.154608, 0.192026, 0.229808, 0.277934, 0.367703, 0.550639, 0.895391", \
            "0.134731, 0.171431, 0.198436, 0.239313, 0.297226, 0.354617, 0.424554, 0.512717, 0.649588, 0.936566", \
            "0.220696, 0.272713, 0.312252, 0.373292, 0.461494, 0.550469, 0.658036, 0.789702, 0.951975, 1.17098" \
          );
        }
      }
    }
  }
}
