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
          ecsm_waveform (0) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0112366, 0.0125339, 0.0146746, 0.0163189, 0.0178152, 0.0194023, 0.0211355, 0.0231297, 0.0256281, 0.0294632, 0.0330642");
          }
          ecsm_waveform (1) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0136322, 0.0155571, 0.0184223, 0.0213771, 0.0244602, 0.0277221, 0.0312709, 0.0353166, 0.0403369, 0.0479796, 0.0551189");
          }
          ecsm_waveform (2) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0151371, 0.0173493, 0.0216861, 0.0261622, 0.0308371, 0.0357805, 0.0411447, 0.0472384, 0.0548054, 0.0662525, 0.0769255");
          }
          ecsm_waveform (3) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0170171, 0.0205872, 0.0278702, 0.0354042, 0.0432522, 0.0515542, 0.060544, 0.0707417, 0.0833796, 0.102439, 0.120183");
          }
          ecsm_waveform (4) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0201624, 0.026624, 0.0398167, 0.053448, 0.0676536, 0.0826656, 0.0989269, 0.117326, 0.140058, 0.1744, 0.206281");
          }
          ecsm_waveform (5) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0242947, 0.0347841, 0.0562002, 0.0783272, 0.101386, 0.125756, 0.152121, 0.181976, 0.218896, 0.274431, 0.325984");
          }
          ecsm_waveform (6) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0309755, 0.0481264, 0.0831461, 0.119331, 0.157033, 0.196863, 0.239956, 0.288727, 0.349018, 0.439688, 0.523824");
          }
          ecsm_waveform (7) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0420531, 0.0703564, 0.128161, 0.18789, 0.25011, 0.31581, 0.386948, 0.467342, 0.566739, 0.716179, 0.854867");
          }
          ecsm_waveform (8) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0604615, 0.107352, 0.203133, 0.302088, 0.40517, 0.514031, 0.631863, 0.764997, 0.929415, 1.17706, 1.40657");
          }
          ecsm_waveform (9) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0910893, 0.168968, 0.328037, 0.492367, 0.663552, 0.84435, 1.04001, 1.26111, 1.53372, 1.94528, 2.32628");
          }
          ecsm_waveform (10) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0119528, 0.015654, 0.0210018, 0.0251468, 0.0286648, 0.0318396, 0.0348422, 0.0378912, 0.0413684, 0.0465372, 0.0505799");
          }
          ecsm_waveform (11) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0170611, 0.0220175, 0.029213, 0.0347372, 0.0394341, 0.0437013, 0.0478149, 0.0518785, 0.0569226, 0.0645546, 0.0716893");
          }
          ecsm_waveform (12) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0206098, 0.0265433, 0.0350268, 0.04159, 0.0471768, 0.0522006, 0.0575616, 0.0636534, 0.0712356, 0.0826744, 0.0933298");
          }
          ecsm_waveform (13) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.025762, 0.0331799, 0.0437268, 0.0517965, 0.0596497, 0.0679491, 0.0769443, 0.0871358, 0.0997541, 0.118853, 0.136593");
          }
          ecsm_waveform (14) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0326677, 0.0423401, 0.0563292, 0.0699603, 0.0841644, 0.099182, 0.115439, 0.133849, 0.156627, 0.190929, 0.22281");
          }
          ecsm_waveform (15) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0394224, 0.0514236, 0.0728435, 0.0949762, 0.118036, 0.142392, 0.168773, 0.198602, 0.235504, 0.291079, 0.342653");
          }
          ecsm_waveform (16) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0477034, 0.0648853, 0.0999127, 0.136099, 0.173801, 0.213629, 0.25674, 0.305484, 0.365634, 0.456429, 0.540545");
          }
          ecsm_waveform (17) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0589035, 0.0872075, 0.145013, 0.204742, 0.266962, 0.332665, 0.403802, 0.484183, 0.583565, 0.733106, 0.871789");
          }
          ecsm_waveform (18) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0773686, 0.124259, 0.220035, 0.318994, 0.422078, 0.530921, 0.648759, 0.781908, 0.946508, 1.19407, 1.42365");
          }
          ecsm_waveform (19) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.108048, 0.185929, 0.344998, 0.509322, 0.680506, 0.861311, 1.05696, 1.27808, 1.5507, 1.96223, 2.34322");
          }
          ecsm_waveform (20) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0101588, 0.0159945, 0.0238742, 0.029871, 0.0348479, 0.0393117, 0.0434576, 0.0475376, 0.0519798, 0.0581308, 0.0640141");
          }
          ecsm_waveform (21) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0168133, 0.0244623, 0.0350071, 0.0429114, 0.0495454, 0.0554498, 0.0609988, 0.0665704, 0.0728338, 0.0816034, 0.0887368");
          }
          ecsm_waveform (22) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0217231, 0.0306761, 0.0430465, 0.0523512, 0.060141, 0.0671245, 0.0737562, 0.0805322, 0.0881235, 0.0995588, 0.110228");
          }
          ecsm_waveform (23) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0290484, 0.040026, 0.0551326, 0.0665145, 0.0761153, 0.0847624, 0.0937561, 0.103955, 0.1166, 0.135669, 0.153403");
          }
          ecsm_waveform (24) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.039145, 0.0530871, 0.0722173, 0.0867224, 0.10093, 0.115946, 0.132204, 0.150612, 0.17338, 0.207704, 0.239584");
          }
          ecsm_waveform (25) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0489685, 0.0659954, 0.0896245, 0.111755, 0.134815, 0.159181, 0.185545, 0.2154, 0.252321, 0.307865, 0.359424");
          }
          ecsm_waveform (26) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0607939, 0.0817125, 0.11674, 0.15293, 0.190632, 0.230449, 0.273564, 0.32229, 0.382548, 0.473263, 0.557408");
          }
          ecsm_waveform (27) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0753649, 0.1041, 0.161911, 0.221631, 0.283848, 0.349575, 0.420699, 0.501114, 0.600334, 0.749923, 0.888555");
          }
          ecsm_waveform (28) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0942952, 0.141194, 0.236977, 0.335929, 0.439011, 0.547883, 0.665712, 0.798867, 0.963102, 1.21082, 1.4403");
          }
          ecsm_waveform (29) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.124993, 0.202896, 0.361939, 0.526246, 0.697434, 0.878252, 1.07382, 1.29507, 1.5684, 1.97922, 2.36023");
          }
          ecsm_waveform (30) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.004913, 0.0146962, 0.02668, 0.03547, 0.0428158, 0.0492766, 0.0552497, 0.06101, 0.0670409, 0.07483, 0.0817033");
          }
          ecsm_waveform (31) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0135534, 0.0258591, 0.0417113, 0.0534334, 0.0632623, 0.0718846, 0.0798376, 0.0875913, 0.0959066, 0.107089, 0.116958");
          }
          ecsm_waveform (32) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0202353, 0.0343945, 0.0530854, 0.0668003, 0.0783214, 0.0884362, 0.0978229, 0.107087, 0.117231, 0.131181, 0.143785");
          }
          ecsm_waveform (33) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.030541, 0.0476298, 0.0703746, 0.0871538, 0.101116, 0.113506, 0.125157, 0.136915, 0.150056, 0.169157, 0.186896");
          }
          ecsm_waveform (34) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0454084, 0.0666958, 0.0950927, 0.116116, 0.133711, 0.14954, 0.165801, 0.184195, 0.206962, 0.241275, 0.273156");
          }
          ecsm_waveform (35) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0602299, 0.0857707, 0.11987, 0.145315, 0.168377, 0.192744, 0.219108, 0.248963, 0.285883, 0.341428, 0.392987");
          }
          ecsm_waveform (36) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0780285, 0.108886, 0.150298, 0.186491, 0.224193, 0.264024, 0.307133, 0.355882, 0.416055, 0.506771, 0.590875");
          }
          ecsm_waveform (37) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0996542, 0.137223, 0.195509, 0.255225, 0.317441, 0.383175, 0.454293, 0.534724, 0.634014, 0.783453, 0.922137");
          }
          ecsm_waveform (38) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.125937, 0.174838, 0.270604, 0.369563, 0.472647, 0.581506, 0.699319, 0.832516, 0.997152, 1.24467, 1.47423");
          }
          ecsm_waveform (39) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.158677, 0.236582, 0.39565, 0.559952, 0.731127, 0.911978, 1.10759, 1.3288, 1.60185, 2.01249, 2.39356");
          }
          ecsm_waveform (40) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("-0.0072882, 0.0094898, 0.028118, 0.0413459, 0.0522469, 0.0618307, 0.070671, 0.0790949, 0.0876598, 0.0981154, 0.10668");
          }
          ecsm_waveform (41) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0035252, 0.0239862, 0.04833, 0.066008, 0.08061, 0.0934554, 0.105238, 0.116511, 0.128153, 0.142791, 0.155033");
          }
          ecsm_waveform (42) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0123161, 0.0354955, 0.0640493, 0.0847233, 0.10206, 0.117201, 0.131083, 0.144457, 0.158483, 0.176616, 0.191965");
          }
          ecsm_waveform (43) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0265067, 0.0538233, 0.0886826, 0.114111, 0.13518, 0.153665, 0.170704, 0.187337, 0.205239, 0.229209, 0.250115");
          }
          ecsm_waveform (44) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0478459, 0.081337, 0.124913, 0.15673, 0.18302, 0.20625, 0.22797, 0.249715, 0.274014, 0.308409, 0.340287");
          }
          ecsm_waveform (45) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0699022, 0.109683, 0.161818, 0.199882, 0.231513, 0.259789, 0.286838, 0.316663, 0.353564, 0.409136, 0.46071");
          }
          ecsm_waveform (46) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0970259, 0.144594, 0.207009, 0.252918, 0.291947, 0.331779, 0.374867, 0.423644, 0.483934, 0.574577, 0.658691");
          }
          ecsm_waveform (47) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.130197, 0.187337, 0.262738, 0.322925, 0.385138, 0.450886, 0.521985, 0.602441, 0.70184, 0.851184, 0.9898");
          }
          ecsm_waveform (48) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.170242, 0.239236, 0.338313, 0.437267, 0.54035, 0.649215, 0.76702, 0.900228, 1.06487, 1.31237, 1.54192");
          }
          ecsm_waveform (49) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.218616, 0.304279, 0.463359, 0.627639, 0.798824, 0.979681, 1.17524, 1.39651, 1.66982, 2.08049, 2.46141");
          }
          ecsm_waveform (50) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("-0.0338407, -0.0043844, 0.0253934, 0.0454516, 0.0619548, 0.0765071, 0.0898761, 0.10257, 0.11529, 0.130269, 0.14215");
          }
          ecsm_waveform (51) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("-0.0204982, 0.0142175, 0.0522232, 0.0789578, 0.100925, 0.12018, 0.137829, 0.154564, 0.171422, 0.19153, 0.20735");
          }
          ecsm_waveform (52) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("-0.0094073, 0.0292899, 0.0736396, 0.104956, 0.130885, 0.153635, 0.174451, 0.194242, 0.214357, 0.238877, 0.258527");
          }
          ecsm_waveform (53) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0093431, 0.0540417, 0.107668, 0.146288, 0.178216, 0.206176, 0.231767, 0.256254, 0.281593, 0.313523, 0.339853");
          }
          ecsm_waveform (54) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0387758, 0.0924075, 0.159593, 0.208155, 0.248417, 0.283597, 0.315917, 0.347282, 0.38071, 0.424818, 0.462325");
          }
          ecsm_waveform (55) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0704492, 0.133425, 0.213964, 0.272454, 0.320599, 0.362935, 0.4022, 0.441039, 0.483737, 0.542081, 0.593666");
          }
          ecsm_waveform (56) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.110689, 0.185402, 0.281915, 0.351985, 0.409911, 0.461296, 0.509759, 0.559332, 0.619618, 0.710193, 0.794318");
          }
          ecsm_waveform (57) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.161219, 0.250396, 0.366056, 0.450552, 0.521016, 0.587063, 0.658169, 0.738618, 0.838017, 0.987342, 1.126");
          }
          ecsm_waveform (58) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.222998, 0.329738, 0.469021, 0.573373, 0.676459, 0.785353, 0.903169, 1.03637, 1.20073, 1.4483, 1.67779");
          }
          ecsm_waveform (59) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.29768, 0.425934, 0.599365, 0.763682, 0.93486, 1.1157, 1.31132, 1.53251, 1.80546, 2.21627, 2.59717");
          }
          ecsm_waveform (60) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("-0.0884983, -0.036355, 0.012005, 0.043517, 0.069124, 0.09162, 0.11239, 0.132171, 0.151914, 0.175032, 0.194243");
          }
          ecsm_waveform (61) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("-0.0729204, -0.012883, 0.047583, 0.088538, 0.12188, 0.15116, 0.17798, 0.203365, 0.22861, 0.25777, 0.280293");
          }
          ecsm_waveform (62) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("-0.059364, 0.006558, 0.07625, 0.123962, 0.163084, 0.197479, 0.228884, 0.258603, 0.288246, 0.322759, 0.349305");
          }
          ecsm_waveform (63) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("-0.035686, 0.038952, 0.122365, 0.180929, 0.229066, 0.271316, 0.309871, 0.346405, 0.383217, 0.42715, 0.461557");
          }
          ecsm_waveform (64) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.003046, 0.090744, 0.194305, 0.268348, 0.329384, 0.382869, 0.431732, 0.478328, 0.526193, 0.585616, 0.633859");
          }
          ecsm_waveform (65) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.046625, 0.147798, 0.271901, 0.361446, 0.435343, 0.499965, 0.559106, 0.616058, 0.675909, 0.753074, 0.817678");
          }
          ecsm_waveform (66) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.104015, 0.222451, 0.371829, 0.479868, 0.568776, 0.646691, 0.718532, 0.788881, 0.865041, 0.967388, 1.05519");
          }
          ecsm_waveform (67) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.178383, 0.318689, 0.498488, 0.628473, 0.735601, 0.830149, 0.918602, 1.00735, 1.10812, 1.25745, 1.39613");
          }
          ecsm_waveform (68) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.271771, 0.439166, 0.654819, 0.811434, 0.941341, 1.05767, 1.17551, 1.30868, 1.47328, 1.72084, 1.95041");
          }
          ecsm_waveform (69) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.386823, 0.586804, 0.845704, 1.03579, 1.20733, 1.3881, 1.58376, 1.8048, 2.07793, 2.48899, 2.87007");
          }
          ecsm_waveform (70) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("-0.200053, -0.105118, -0.024418, 0.026066, 0.066899, 0.103167, 0.136768, 0.168944, 0.201346, 0.240272, 0.278876");
          }
          ecsm_waveform (71) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("-0.182129, -0.076024, 0.022368, 0.086053, 0.137723, 0.183216, 0.224999, 0.264629, 0.303994, 0.349321, 0.385915");
          }
          ecsm_waveform (72) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("-0.16608, -0.051623, 0.0597, 0.133709, 0.193636, 0.246355, 0.294622, 0.340253, 0.385473, 0.43713, 0.476991");
          }
          ecsm_waveform (73) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("-0.137546, -0.00998, 0.121477, 0.211169, 0.284166, 0.348282, 0.406834, 0.462124, 0.516994, 0.580102, 0.627911");
          }
          ecsm_waveform (74) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("-0.088768, 0.057804, 0.21929, 0.331637, 0.423986, 0.504935, 0.57877, 0.648631, 0.718658, 0.801369, 0.865259");
          }
          ecsm_waveform (75) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("-0.031795, 0.13452, 0.326609, 0.462667, 0.574745, 0.672958, 0.762589, 0.847739, 0.93436, 1.03998, 1.12401");
          }
          ecsm_waveform (76) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.046309, 0.237554, 0.467807, 0.632982, 0.769381, 0.888554, 0.997474, 1.10176, 1.21007, 1.34733, 1.45987");
          }
          ecsm_waveform (77) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.151251, 0.374481, 0.652536, 0.852825, 1.01817, 1.16261, 1.2952, 1.42401, 1.5616, 1.74365, 1.89713");
          }
          ecsm_waveform (78) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.287494, 0.551432, 0.886828, 1.12875, 1.32822, 1.50328, 1.66601, 1.82758, 2.00616, 2.25581, 2.48537");
          }
          ecsm_waveform (79) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.460074, 0.77441, 1.17742, 1.46915, 1.71015, 1.92455, 2.12799, 2.3491, 2.62231, 3.03334, 3.41441");
          }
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
          ecsm_waveform (0) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0266503, 0.0246358, 0.0223563, 0.0207325, 0.019337, 0.0180517, 0.0168287, 0.0156379, 0.0141523, 0.0123736, 0.0113166");
          }
          ecsm_waveform (1) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0423148, 0.0382449, 0.0336173, 0.0302935, 0.0274274, 0.0247772, 0.022255, 0.0198183, 0.0174411, 0.0149828, 0.0133944");
          }
          ecsm_waveform (2) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0576993, 0.0515688, 0.0445841, 0.03956, 0.0352205, 0.0312056, 0.0273861, 0.0236954, 0.0200997, 0.0165771, 0.0146405");
          }
          ecsm_waveform (3) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0881589, 0.07791, 0.0662091, 0.0577828, 0.0504956, 0.0437543, 0.0373366, 0.0311371, 0.0251032, 0.0191954, 0.0162829");
          }
          ecsm_waveform (4) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.148733, 0.130237, 0.109104, 0.093875, 0.0806947, 0.0684989, 0.0568872, 0.0456733, 0.0347576, 0.0240806, 0.0188183");
          }
          ecsm_waveform (5) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.232909, 0.202937, 0.168672, 0.143968, 0.122574, 0.102778, 0.0839279, 0.0657301, 0.048021, 0.030702, 0.0221652");
          }
          ecsm_waveform (6) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.372046, 0.323067, 0.267083, 0.226699, 0.191736, 0.159373, 0.128555, 0.0988002, 0.0698586, 0.0415535, 0.0275968");
          }
          ecsm_waveform (7) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.604945, 0.52415, 0.431797, 0.365165, 0.307468, 0.254061, 0.203203, 0.154101, 0.106348, 0.0596462, 0.0366227");
          }
          ecsm_waveform (8) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.993061, 0.859226, 0.706276, 0.595898, 0.50031, 0.411831, 0.327572, 0.246223, 0.167118, 0.0897555, 0.0516209");
          }
          ecsm_waveform (9) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.63989, 1.41771, 1.16368, 0.980422, 0.821676, 0.674743, 0.534849, 0.399775, 0.268361, 0.139905, 0.0765841");
          }
          ecsm_waveform (10) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.044057, 0.0412115, 0.0380119, 0.0355181, 0.0331302, 0.030654, 0.0279713, 0.0249443, 0.0213984, 0.0168169, 0.0136792");
          }
          ecsm_waveform (11) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0596756, 0.0556155, 0.0509838, 0.04762, 0.0443612, 0.0410288, 0.0374483, 0.0334331, 0.0287005, 0.0225708, 0.0184067");
          }
          ecsm_waveform (12) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0749743, 0.0688472, 0.0618616, 0.0568349, 0.0524966, 0.0484818, 0.0442302, 0.039453, 0.0338282, 0.0265598, 0.0215825");
          }
          ecsm_waveform (13) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.105469, 0.0952214, 0.0835204, 0.0750949, 0.0678073, 0.0610656, 0.0546488, 0.0484468, 0.0414069, 0.0323174, 0.0260315");
          }
          ecsm_waveform (14) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.166173, 0.14768, 0.126542, 0.111316, 0.0981346, 0.0859387, 0.0743277, 0.063114, 0.0521948, 0.0402389, 0.0319053");
          }
          ecsm_waveform (15) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.250466, 0.220478, 0.186219, 0.161516, 0.140121, 0.120325, 0.101477, 0.0832792, 0.0655664, 0.0482427, 0.0376765");
          }
          ecsm_waveform (16) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.389683, 0.340702, 0.28472, 0.244341, 0.209362, 0.177009, 0.146188, 0.116444, 0.087496, 0.0591733, 0.0448639");
          }
          ecsm_waveform (17) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.622641, 0.541843, 0.449492, 0.382864, 0.325159, 0.271752, 0.220888, 0.171784, 0.124037, 0.0773289, 0.0543061");
          }
          ecsm_waveform (18) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.01079, 0.876974, 0.723979, 0.613632, 0.518032, 0.429553, 0.345316, 0.26398, 0.184836, 0.107472, 0.0693384");
          }
          ecsm_waveform (19) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.65765, 1.43547, 1.18141, 0.998189, 0.839422, 0.692489, 0.552605, 0.417536, 0.286099, 0.157624, 0.0943218");
          }
          ecsm_waveform (20) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.056577, 0.0531505, 0.0490012, 0.0456051, 0.0422605, 0.0387397, 0.0348789, 0.0304692, 0.0252657, 0.0182026, 0.0129396");
          }
          ecsm_waveform (21) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0774362, 0.0725173, 0.0666833, 0.0620699, 0.0576155, 0.0529708, 0.0478976, 0.0421354, 0.0352254, 0.0260497, 0.0194017");
          }
          ecsm_waveform (22) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0927522, 0.0866316, 0.0795811, 0.0739973, 0.0686924, 0.0632079, 0.0572606, 0.0505067, 0.0424372, 0.0316989, 0.0239867");
          }
          ecsm_waveform (23) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.123133, 0.112891, 0.101193, 0.0927677, 0.0854797, 0.0786355, 0.0712937, 0.0630181, 0.0531406, 0.0400315, 0.0306134");
          }
          ecsm_waveform (24) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.183802, 0.165299, 0.144178, 0.128946, 0.115768, 0.103572, 0.0919587, 0.0807396, 0.0681547, 0.0514573, 0.0394024");
          }
          ecsm_waveform (25) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.268113, 0.238134, 0.20387, 0.179167, 0.157771, 0.137976, 0.119129, 0.100931, 0.0832142, 0.0627473, 0.0479004");
          }
          ecsm_waveform (26) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.407369, 0.358382, 0.302405, 0.262023, 0.227054, 0.194691, 0.16387, 0.134113, 0.105174, 0.0765484, 0.058142");
          }
          ecsm_waveform (27) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.640364, 0.559563, 0.467203, 0.400578, 0.34288, 0.289473, 0.238624, 0.189526, 0.141757, 0.0950359, 0.0708985");
          }
          ecsm_waveform (28) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.02854, 0.894712, 0.741761, 0.631389, 0.535788, 0.447307, 0.363037, 0.281698, 0.202592, 0.125218, 0.0870846");
          }
          ecsm_waveform (29) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.67543, 1.45317, 1.19924, 1.01597, 0.857198, 0.71026, 0.570331, 0.435274, 0.303871, 0.175401, 0.112088");
          }
          ecsm_waveform (30) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0753039, 0.0708547, 0.0651619, 0.0602686, 0.0553344, 0.0500893, 0.0443207, 0.03773, 0.0296843, 0.0184306, 0.0090251");
          }
          ecsm_waveform (31) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.104256, 0.0980147, 0.0901935, 0.083672, 0.0771904, 0.0703235, 0.0627469, 0.0540999, 0.0436288, 0.0291861, 0.0177778");
          }
          ecsm_waveform (32) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.125639, 0.117891, 0.108363, 0.100615, 0.0930104, 0.0850007, 0.0761999, 0.0661225, 0.0539061, 0.0371989, 0.0243631");
          }
          ecsm_waveform (33) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.158552, 0.148305, 0.136, 0.126233, 0.116852, 0.107078, 0.096408, 0.084239, 0.0694834, 0.0493862, 0.0342232");
          }
          ecsm_waveform (34) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.21915, 0.200659, 0.179518, 0.164295, 0.151115, 0.138595, 0.125113, 0.109848, 0.091461, 0.0665569, 0.0478504");
          }
          ecsm_waveform (35) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.303387, 0.273396, 0.239134, 0.214434, 0.193042, 0.173247, 0.154398, 0.13559, 0.113324, 0.0833913, 0.0610498");
          }
          ecsm_waveform (36) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.442602, 0.393634, 0.337636, 0.297266, 0.262295, 0.229932, 0.199122, 0.169369, 0.140166, 0.103736, 0.0766082");
          }
          ecsm_waveform (37) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.675616, 0.594821, 0.50245, 0.435841, 0.378128, 0.324722, 0.273877, 0.224782, 0.177015, 0.128778, 0.0956317");
          }
          ecsm_waveform (38) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.0638, 0.930002, 0.776998, 0.66666, 0.571052, 0.482574, 0.398336, 0.317, 0.237851, 0.160464, 0.118697");
          }
          ecsm_waveform (39) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.71067, 1.48853, 1.23448, 1.05125, 0.892463, 0.745529, 0.605654, 0.470589, 0.339135, 0.210661, 0.147368");
          }
          ecsm_waveform (40) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.102533, 0.0964771, 0.0882914, 0.080971, 0.0734903, 0.0655161, 0.0567, 0.0465421, 0.0339878, 0.0154867, -0.0015788");
          }
          ecsm_waveform (41) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.143704, 0.135364, 0.124325, 0.114669, 0.104869, 0.0944074, 0.0828551, 0.0694708, 0.053264, 0.0299489, 0.0099071");
          }
          ecsm_waveform (42) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.174279, 0.164057, 0.150783, 0.139424, 0.127989, 0.115811, 0.102341, 0.0867889, 0.0679161, 0.0411816, 0.018943");
          }
          ecsm_waveform (43) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.221263, 0.207846, 0.190953, 0.17694, 0.163049, 0.148334, 0.132094, 0.113425, 0.0905851, 0.0587992, 0.0332465");
          }
          ecsm_waveform (44) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.290237, 0.271674, 0.24887, 0.230718, 0.213158, 0.194781, 0.17463, 0.151486, 0.123383, 0.0844066, 0.0539613");
          }
          ecsm_waveform (45) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.374735, 0.344739, 0.310479, 0.28578, 0.264005, 0.241695, 0.21745, 0.189841, 0.156316, 0.110175, 0.0745306");
          }
          ecsm_waveform (46) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.513789, 0.464814, 0.408829, 0.368445, 0.333481, 0.301118, 0.270184, 0.236698, 0.196344, 0.141316, 0.099097");
          }
          ecsm_waveform (47) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.746669, 0.665872, 0.57352, 0.506891, 0.449187, 0.39578, 0.344918, 0.295812, 0.245562, 0.179138, 0.128713");
          }
          ecsm_waveform (48) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.1348, 1.00096, 0.848015, 0.737649, 0.642037, 0.553555, 0.469298, 0.387974, 0.308808, 0.225051, 0.16415");
          }
          ecsm_waveform (49) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.78165, 1.55945, 1.30548, 1.1222, 0.963443, 0.816507, 0.676565, 0.541482, 0.410122, 0.281596, 0.206788");
          }
          ecsm_waveform (50) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.142306, 0.133407, 0.121048, 0.109742, 0.0981279, 0.0857234, 0.072034, 0.056165, 0.0363736, 0.005682, -0.0255943");
          }
          ecsm_waveform (51) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.200156, 0.188519, 0.172358, 0.157706, 0.142656, 0.126541, 0.108747, 0.0881221, 0.0626647, 0.02453, -0.0113002");
          }
          ecsm_waveform (52) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.244065, 0.230008, 0.210818, 0.193673, 0.17614, 0.15736, 0.136597, 0.112481, 0.0830952, 0.0396667, 0.0005814");
          }
          ecsm_waveform (53) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.312188, 0.294061, 0.269992, 0.249047, 0.227809, 0.205113, 0.179979, 0.150933, 0.115384, 0.0642737, 0.0202208");
          }
          ecsm_waveform (54) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.411953, 0.387201, 0.355575, 0.329044, 0.302589, 0.274463, 0.243379, 0.207438, 0.163549, 0.101492, 0.0502351");
          }
          ecsm_waveform (55) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.515486, 0.483063, 0.442855, 0.410256, 0.378369, 0.344776, 0.30781, 0.265273, 0.213047, 0.140062, 0.0814746");
          }
          ecsm_waveform (56) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.657073, 0.608092, 0.552101, 0.510978, 0.471883, 0.431264, 0.386878, 0.335943, 0.274167, 0.187905, 0.119852");
          }
          ecsm_waveform (57) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.889807, 0.809012, 0.716651, 0.650037, 0.592324, 0.538905, 0.48478, 0.423393, 0.348948, 0.246417, 0.166459");
          }
          ecsm_waveform (58) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.27756, 1.14377, 0.990792, 0.880407, 0.784828, 0.696349, 0.612101, 0.530679, 0.440153, 0.31715, 0.222119");
          }
          ecsm_waveform (59) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.92418, 1.702, 1.44798, 1.26473, 1.10594, 0.958995, 0.819127, 0.684063, 0.55259, 0.402476, 0.288532");
          }
          ecsm_waveform (60) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.2025, 0.187715, 0.167961, 0.149861, 0.131345, 0.111698, 0.090048, 0.064848, 0.03323, -0.018673, -0.0761919");
          }
          ecsm_waveform (61) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.281701, 0.264259, 0.239667, 0.216914, 0.193474, 0.168379, 0.140629, 0.108549, 0.068236, 0.005216, -0.059117");
          }
          ecsm_waveform (62) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.343238, 0.323077, 0.294464, 0.268135, 0.240994, 0.211911, 0.179736, 0.142492, 0.096028, 0.024973, -0.044363");
          }
          ecsm_waveform (63) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.440858, 0.415515, 0.380277, 0.348383, 0.315621, 0.280498, 0.241624, 0.196704, 0.140964, 0.05793, -0.018932");
          }
          ecsm_waveform (64) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.586284, 0.552363, 0.506812, 0.466785, 0.42605, 0.382432, 0.334116, 0.278183, 0.209586, 0.109799, 0.02222");
          }
          ecsm_waveform (65) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.737221, 0.69359, 0.636842, 0.588423, 0.539756, 0.487815, 0.430259, 0.363757, 0.282225, 0.165668, 0.067181");
          }
          ecsm_waveform (66) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.927354, 0.870266, 0.798306, 0.739004, 0.680438, 0.618428, 0.549912, 0.470917, 0.373752, 0.236872, 0.124641");
          }
          ecsm_waveform (67) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.17561, 1.09482, 1.00088, 0.926713, 0.855127, 0.780267, 0.698106, 0.603878, 0.48816, 0.326295, 0.196651");
          }
          ecsm_waveform (68) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.56422, 1.43042, 1.27742, 1.16708, 1.07147, 0.979462, 0.87979, 0.766103, 0.62783, 0.435744, 0.284062");
          }
          ecsm_waveform (69) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("2.21008, 1.98789, 1.73388, 1.55063, 1.39185, 1.24494, 1.10501, 0.9648, 0.797313, 0.568181, 0.389286");
          }
          ecsm_waveform (70) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.300524, 0.271805, 0.237855, 0.207459, 0.176763, 0.144508, 0.109348, 0.068794, 0.017159, -0.072154, -0.179392");
          }
          ecsm_waveform (71) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.403898, 0.375082, 0.335649, 0.29916, 0.261712, 0.221883, 0.178019, 0.127302, 0.062936, -0.042838, -0.159903");
          }
          ecsm_waveform (72) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.488002, 0.4566, 0.412091, 0.370655, 0.327937, 0.282298, 0.231945, 0.173532, 0.099839, -0.017984, -0.142562");
          }
          ecsm_waveform (73) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.624238, 0.587001, 0.533787, 0.48443, 0.433452, 0.378837, 0.318348, 0.248382, 0.160495, 0.024514, -0.111367");
          }
          ecsm_waveform (74) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.831943, 0.784135, 0.716936, 0.655683, 0.592633, 0.524985, 0.450017, 0.36317, 0.255442, 0.093703, -0.058626");
          }
          ecsm_waveform (75) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.05213, 0.991642, 0.908999, 0.835383, 0.760098, 0.679375, 0.589899, 0.486446, 0.35853, 0.171026, 0.002333");
          }
          ecsm_waveform (76) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.33101, 1.25318, 1.15025, 1.06116, 0.971015, 0.874605, 0.767761, 0.643991, 0.492219, 0.273072, 0.083905");
          }
          ecsm_waveform (77) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.68469, 1.58278, 1.45252, 1.34352, 1.235, 1.1196, 0.991886, 0.844602, 0.662821, 0.405462, 0.190573");
          }
          ecsm_waveform (78) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("2.13202, 1.99596, 1.82777, 1.6922, 1.56012, 1.42124, 1.26823, 1.09184, 0.875796, 0.571438, 0.324524");
          }
          ecsm_waveform (79) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("2.78401, 2.56175, 2.30782, 2.12454, 1.96054, 1.79108, 1.60626, 1.39416, 1.13684, 0.776042, 0.488208");
          }
        }
      }
    }
  }
}
