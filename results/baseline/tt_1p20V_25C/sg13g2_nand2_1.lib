/* written by opal-drift characterize --corner tt_1p20V_25C */
library (sg13g2_nand2_1_tt_1p20V_25C) {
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
  cell (sg13g2_nand2_1) {
    area : 7.2576;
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
      capacitance : 0.00374901;
      rise_capacitance : 0.00374854;
      fall_capacitance : 0.00374948;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00364955;
      rise_capacitance : 0.0036919;
      fall_capacitance : 0.00360719;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0221366, 0.030509, 0.0385679, 0.0543289, 0.0854222, 0.128494, 0.199588, 0.318534, 0.516718, 0.846987", \
            "0.0360167, 0.0467211, 0.05486, 0.0706918, 0.101961, 0.145179, 0.216388, 0.335418, 0.533657, 0.863962", \
            "0.0448249, 0.059369, 0.0703614, 0.0874103, 0.118674, 0.16194, 0.233208, 0.352296, 0.550577, 0.88091", \
            "0.0566735, 0.0771502, 0.092741, 0.116877, 0.152165, 0.195409, 0.266712, 0.385854, 0.584187, 0.914556", \
            "0.0715503, 0.1005, 0.122983, 0.158165, 0.209648, 0.262517, 0.33437, 0.453454, 0.651796, 0.982188", \
            "0.0885048, 0.129016, 0.160988, 0.211962, 0.287971, 0.366441, 0.464127, 0.589552, 0.787725, 1.118", \
            "0.104644, 0.160648, 0.205397, 0.277716, 0.387861, 0.504039, 0.650008, 0.832899, 1.05994, 1.39016", \
            "0.113047, 0.189552, 0.251347, 0.352211, 0.508183, 0.675962, 0.891254, 1.16499, 1.50552, 1.9265" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0140833, 0.0252699, 0.0364561, 0.0588319, 0.103589, 0.165929, 0.269033, 0.441671, 0.729402, 1.20895", \
            "0.0227528, 0.029829, 0.0387628, 0.0591239, 0.103604, 0.165936, 0.269039, 0.441674, 0.729405, 1.20896", \
            "0.0313643, 0.0400268, 0.046951, 0.0639436, 0.104286, 0.165954, 0.269047, 0.441682, 0.729407, 1.20896", \
            "0.0453243, 0.0574056, 0.0666824, 0.0815523, 0.114327, 0.168894, 0.269079, 0.441712, 0.729426, 1.20897", \
            "0.067306, 0.0850678, 0.0985512, 0.119492, 0.151068, 0.194149, 0.279808, 0.442271, 0.729471, 1.209", \
            "0.102034, 0.127882, 0.147932, 0.179179, 0.224817, 0.272397, 0.340035, 0.474715, 0.735096, 1.20914", \
            "0.158003, 0.195123, 0.22426, 0.270433, 0.338906, 0.409131, 0.497167, 0.612287, 0.821451, 1.23568", \
            "0.251901, 0.303932, 0.345633, 0.412485, 0.513214, 0.618724, 0.750518, 0.915366, 1.12431, 1.4483" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0291232, 0.0532453, 0.0764457, 0.122277, 0.185799, 0.290664, 0.466126, 0.758478, 1.24568", \
            "0.0432115, 0.0676222, 0.0909686, 0.137082, 0.200821, 0.305859, 0.481443, 0.773877, 1.26113", \
            "0.0536119, 0.0829799, 0.106147, 0.152227, 0.216038, 0.321166, 0.496831, 0.789326, 1.27662", \
            "0.068572, 0.1086, 0.136723, 0.18295, 0.24663, 0.35177, 0.527498, 0.82006, 1.30741", \
            "0.0894288, 0.145041, 0.184339, 0.243862, 0.309226, 0.413927, 0.589492, 0.882007, 1.36936", \
            "0.118204, 0.194892, 0.250281, 0.334764, 0.424564, 0.540591, 0.715083, 1.00697, 1.49401", \
            "0.157878, 0.262573, 0.339343, 0.45857, 0.586875, 0.752044, 0.965802, 1.25956, 1.74483", \
            "0.213236, 0.355118, 0.460218, 0.625255, 0.805799, 1.04184, 1.34833, 1.74094, 2.25242" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0194737, 0.0498203, 0.0801273, 0.140728, 0.225128, 0.364707, 0.598419, 0.987936, 1.63713", \
            "0.0246453, 0.05028, 0.0801494, 0.140745, 0.225136, 0.364714, 0.598423, 0.987939, 1.63713", \
            "0.0332706, 0.0555288, 0.0818399, 0.140769, 0.225156, 0.36472, 0.59843, 0.987945, 1.63714", \
            "0.0467916, 0.0729318, 0.0939906, 0.145004, 0.225275, 0.36477, 0.598449, 0.98796, 1.63714", \
            "0.0682961, 0.104125, 0.129387, 0.171626, 0.239177, 0.366953, 0.598518, 0.988017, 1.63717", \
            "0.102234, 0.15309, 0.188576, 0.242348, 0.301795, 0.405626, 0.610011, 0.988205, 1.63733", \
            "0.157262, 0.22867, 0.27936, 0.356075, 0.437308, 0.543646, 0.707069, 1.02982, 1.63984", \
            "0.249894, 0.349131, 0.420344, 0.529787, 0.646607, 0.796561, 0.991628, 1.26016, 1.76537" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0260977, 0.0344293, 0.0424769, 0.0582614, 0.0894239, 0.132567, 0.203732, 0.322743, 0.52098, 0.851289", \
            "0.0418292, 0.0509129, 0.0589873, 0.0748371, 0.106106, 0.149328, 0.220555, 0.33961, 0.537876, 0.868205", \
            "0.0532294, 0.0655777, 0.0754185, 0.0916858, 0.122949, 0.166194, 0.23745, 0.356532, 0.554819, 0.885161", \
            "0.0691535, 0.0865359, 0.100445, 0.122724, 0.156617, 0.199838, 0.271094, 0.390187, 0.588488, 0.918843", \
            "0.0899522, 0.114728, 0.134845, 0.167279, 0.216178, 0.267404, 0.338939, 0.457961, 0.656222, 0.986554", \
            "0.115237, 0.150138, 0.178903, 0.226107, 0.298273, 0.374204, 0.46984, 0.594264, 0.792329, 1.1225", \
            "0.143415, 0.191817, 0.232122, 0.299189, 0.403967, 0.516345, 0.659156, 0.839556, 1.06481, 1.39487", \
            "0.170147, 0.236392, 0.292035, 0.385366, 0.533456, 0.695544, 0.90603, 1.17581, 1.51327, 1.93203" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018235, 0.0294882, 0.0407207, 0.0631695, 0.108019, 0.170442, 0.273634, 0.446366, 0.734196, 1.21385", \
            "0.0240227, 0.0325889, 0.042257, 0.0633386, 0.108031, 0.170452, 0.273639, 0.44637, 0.734198, 1.21385", \
            "0.0330549, 0.0414025, 0.0492299, 0.0673174, 0.108515, 0.170471, 0.273652, 0.446377, 0.734202, 1.21385", \
            "0.0476321, 0.0591913, 0.068286, 0.0834184, 0.117687, 0.173094, 0.273674, 0.446402, 0.73422, 1.21386", \
            "0.0706533, 0.087623, 0.100712, 0.121326, 0.152775, 0.197094, 0.283676, 0.446907, 0.73427, 1.21389", \
            "0.105906, 0.131292, 0.15092, 0.181625, 0.226778, 0.274126, 0.342725, 0.478346, 0.739541, 1.21405", \
            "0.160212, 0.197632, 0.227011, 0.273167, 0.341311, 0.411147, 0.499028, 0.614555, 0.824989, 1.2402", \
            "0.247154, 0.301439, 0.34417, 0.41229, 0.514403, 0.620454, 0.752247, 0.917196, 1.12618, 1.45144" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0350566, 0.058756, 0.081806, 0.127521, 0.190983, 0.29581, 0.471247, 0.763584, 1.25078", \
            "0.0496218, 0.073409, 0.0966509, 0.142616, 0.206252, 0.311212, 0.486742, 0.779141, 1.26637", \
            "0.06094, 0.0874782, 0.110743, 0.156808, 0.220551, 0.32561, 0.50122, 0.793674, 1.28094", \
            "0.0775991, 0.111779, 0.138317, 0.184852, 0.248714, 0.353914, 0.529649, 0.822203, 1.30954", \
            "0.0997768, 0.148117, 0.183114, 0.239257, 0.305327, 0.410715, 0.586639, 0.879353, 1.36681", \
            "0.127841, 0.198395, 0.248271, 0.32461, 0.40862, 0.524486, 0.700978, 0.993935, 1.48158", \
            "0.167518, 0.26667, 0.33807, 0.446961, 0.563415, 0.716072, 0.924118, 1.22305, 1.71107", \
            "0.225912, 0.362532, 0.462306, 0.616504, 0.782454, 0.997117, 1.27799, 1.65165, 2.16987" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0194767, 0.0498198, 0.0801281, 0.140728, 0.225128, 0.364708, 0.598419, 0.987936, 1.63713", \
            "0.0211175, 0.0498704, 0.0801562, 0.140743, 0.225137, 0.364714, 0.598423, 0.987939, 1.63713", \
            "0.0264638, 0.0525218, 0.080881, 0.14076, 0.225159, 0.364723, 0.598431, 0.987944, 1.63714", \
            "0.0368399, 0.0636684, 0.0884055, 0.143411, 0.225227, 0.364753, 0.598459, 0.987959, 1.63715", \
            "0.0569109, 0.087884, 0.113651, 0.161595, 0.235026, 0.366707, 0.598538, 0.988002, 1.63718", \
            "0.0926096, 0.131826, 0.162313, 0.214512, 0.280384, 0.394764, 0.608062, 0.988261, 1.63729", \
            "0.149353, 0.203808, 0.244559, 0.309635, 0.385498, 0.497364, 0.679485, 1.02117, 1.64079", \
            "0.236338, 0.314958, 0.37363, 0.464404, 0.563768, 0.699076, 0.894079, 1.19304, 1.73695" \
          );
        }
      }
    }
  }
}
