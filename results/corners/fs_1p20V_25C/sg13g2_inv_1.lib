/* written by opal-drift characterize --corner fs_1p20V_25C */
library (sg13g2_inv_1_fs_1p20V_25C) {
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
  lu_table_template (delay_template_8x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_template_9x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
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
      capacitance : 0.00373792;
      rise_capacitance : 0.00373794;
      fall_capacitance : 0.0037379;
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
            "0.0207762, 0.0300688, 0.0390542, 0.0566264, 0.0912471, 0.139158, 0.218222, 0.35048, 0.570778, 0.937982", \
            "0.0350548, 0.0470936, 0.0559903, 0.0735222, 0.108284, 0.156366, 0.235575, 0.367938, 0.588349, 0.955556", \
            "0.0444787, 0.0608288, 0.0726741, 0.0909634, 0.125641, 0.173738, 0.253008, 0.385443, 0.605912, 0.973145", \
            "0.0582431, 0.0811453, 0.0979157, 0.12334, 0.160547, 0.208541, 0.287803, 0.420282, 0.640802, 1.00815", \
            "0.0783338, 0.110362, 0.134415, 0.171366, 0.224683, 0.279046, 0.358169, 0.490553, 0.711055, 1.07841", \
            "0.107945, 0.152169, 0.186083, 0.239314, 0.317752, 0.398176, 0.498012, 0.632148, 0.852438, 1.21961", \
            "0.152638, 0.212954, 0.259884, 0.334727, 0.447802, 0.56644, 0.715149, 0.901245, 1.13595, 1.50273", \
            "0.223125, 0.304227, 0.368186, 0.471483, 0.630241, 0.800606, 1.01911, 1.29678, 1.6422, 2.06998" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0118295, 0.0241783, 0.0365366, 0.0612858, 0.110748, 0.179654, 0.293599, 0.484341, 0.802431, 1.33231", \
            "0.0206492, 0.0286381, 0.0385969, 0.0613386, 0.110725, 0.179581, 0.293505, 0.484351, 0.802338, 1.3324", \
            "0.0283985, 0.0383864, 0.0461767, 0.0653986, 0.110934, 0.179614, 0.293511, 0.484303, 0.802273, 1.33239", \
            "0.0407684, 0.0549025, 0.0650293, 0.081283, 0.118942, 0.181115, 0.293479, 0.484286, 0.802356, 1.33185", \
            "0.0601401, 0.0806314, 0.0957032, 0.118166, 0.151684, 0.201774, 0.299942, 0.484368, 0.802396, 1.33231", \
            "0.0907027, 0.120294, 0.142391, 0.176185, 0.224147, 0.273789, 0.350714, 0.506619, 0.80335, 1.33233", \
            "0.140693, 0.182556, 0.213958, 0.263488, 0.335917, 0.408986, 0.500291, 0.625532, 0.869317, 1.34469", \
            "0.227103, 0.283385, 0.328126, 0.398889, 0.504467, 0.61458, 0.751574, 0.921443, 1.13801, 1.51626" \
          );
        }
        cell_fall (delay_template_9x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0170352, 0.0201011, 0.0230689, 0.0288481, 0.0401491, 0.0624776, 0.0934339, 0.144553, 0.230088, 0.372632, 0.610162", \
            "0.0279605, 0.0336159, 0.0381719, 0.0454927, 0.0570695, 0.0795037, 0.110541, 0.161717, 0.247309, 0.389883, 0.627431", \
            "0.0343264, 0.0421267, 0.0484138, 0.0585027, 0.0736466, 0.0966701, 0.127725, 0.178936, 0.264537, 0.407125, 0.644699", \
            "0.042227, 0.0533324, 0.0623658, 0.0769005, 0.0986956, 0.129668, 0.162009, 0.213208, 0.298818, 0.441397, 0.678992", \
            "0.0505549, 0.066397, 0.0794694, 0.1008, 0.133097, 0.179008, 0.225179, 0.282295, 0.367853, 0.510379, 0.747911", \
            "0.0564038, 0.0787705, 0.0973987, 0.128274, 0.175962, 0.244927, 0.314519, 0.39978, 0.505528, 0.64901, 0.886357", \
            "0.053411, 0.084402, 0.110526, 0.154272, 0.223084, 0.324996, 0.429935, 0.559459, 0.719268, 0.915227, 1.16377", \
            "0.042638, 0.079796, 0.111387, 0.164576, 0.248946, 0.375468, 0.507535, 0.672423, 0.87699, 1.12723, 1.43391", \
            "0.028056, 0.070218, 0.10615, 0.16705, 0.264159, 0.410879, 0.565429, 0.760147, 1.00354, 1.30182, 1.66621" \
          );
        }
        fall_transition (delay_template_9x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00785477, 0.0111512, 0.0148639, 0.0224783, 0.037707, 0.0681755, 0.110607, 0.180788, 0.298302, 0.494155, 0.820501", \
            "0.0165111, 0.0196164, 0.0222105, 0.0270928, 0.0394019, 0.0681749, 0.110611, 0.180785, 0.298284, 0.49416, 0.820577", \
            "0.0236756, 0.0278054, 0.0312099, 0.036816, 0.0465361, 0.071027, 0.110759, 0.180787, 0.298299, 0.494167, 0.820576", \
            "0.0353992, 0.0415522, 0.046376, 0.0540805, 0.065945, 0.085362, 0.118325, 0.182041, 0.298305, 0.494155, 0.820631", \
            "0.0544002, 0.0636023, 0.0709752, 0.0825621, 0.0997365, 0.124451, 0.151129, 0.201655, 0.303603, 0.494192, 0.820584", \
            "0.0849168, 0.098716, 0.109883, 0.127727, 0.154202, 0.191033, 0.228036, 0.275224, 0.352708, 0.513541, 0.8212", \
            "0.135153, 0.155327, 0.171928, 0.198838, 0.239386, 0.296744, 0.35315, 0.421519, 0.508262, 0.630516, 0.880431", \
            "0.179796, 0.204419, 0.225054, 0.258828, 0.31054, 0.384251, 0.457367, 0.545565, 0.653933, 0.790629, 0.999616", \
            "0.221768, 0.249865, 0.27379, 0.313303, 0.374014, 0.461804, 0.549785, 0.655839, 0.78503, 0.944203, 1.15036" \
          );
        }
      }
    }
  }
}
