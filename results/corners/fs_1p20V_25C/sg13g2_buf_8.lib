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
          ecsm_waveform (0) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0344979, 0.035687, 0.0377449, 0.0395957, 0.0413601, 0.0431021, 0.0448834, 0.0467963, 0.0490679, 0.0525848, 0.0564843");
          }
          ecsm_waveform (1) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0413562, 0.0444795, 0.0499707, 0.0551414, 0.0603072, 0.0656404, 0.0713213, 0.0776468, 0.0853346, 0.0967604, 0.107257");
          }
          ecsm_waveform (2) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0445527, 0.049316, 0.0579791, 0.0664759, 0.0751861, 0.0843112, 0.0941144, 0.105105, 0.118498, 0.138421, 0.156713");
          }
          ecsm_waveform (3) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0491525, 0.0570639, 0.0722196, 0.0876323, 0.103628, 0.120473, 0.1386, 0.158971, 0.183844, 0.220923, 0.255034");
          }
          ecsm_waveform (4) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0542905, 0.066437, 0.0905695, 0.115412, 0.141242, 0.168446, 0.197766, 0.230697, 0.271023, 0.331213, 0.386606");
          }
          ecsm_waveform (5) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0620609, 0.081396, 0.120613, 0.161084, 0.203176, 0.247536, 0.295347, 0.349116, 0.414967, 0.513356, 0.604002");
          }
          ecsm_waveform (6) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0745346, 0.106177, 0.170745, 0.23737, 0.306712, 0.379766, 0.458578, 0.547185, 0.655755, 0.818229, 0.967961");
          }
          ecsm_waveform (7) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0950485, 0.147366, 0.254175, 0.364461, 0.479195, 0.600133, 0.730567, 0.877296, 1.05721, 1.32632, 1.5745");
          }
          ecsm_waveform (8) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.129144, 0.215943, 0.393185, 0.576193, 0.766594, 0.96731, 1.18381, 1.42739, 1.72612, 2.17307, 2.58536");
          }
          ecsm_waveform (9) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0634619, 0.0653119, 0.0681976, 0.0706049, 0.0727928, 0.0748735, 0.0769316, 0.0790778, 0.081574, 0.0853389, 0.0894038");
          }
          ecsm_waveform (10) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0713492, 0.0751901, 0.0813415, 0.086784, 0.0920595, 0.097441, 0.103141, 0.109477, 0.11717, 0.128598, 0.139095");
          }
          ecsm_waveform (11) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0751346, 0.0804943, 0.0895623, 0.0981532, 0.106888, 0.116022, 0.125828, 0.136811, 0.150206, 0.170148, 0.188435");
          }
          ecsm_waveform (12) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0804026, 0.0886909, 0.103976, 0.1194, 0.135403, 0.152243, 0.17038, 0.190732, 0.215626, 0.252731, 0.286834");
          }
          ecsm_waveform (13) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0859626, 0.0982862, 0.122451, 0.147293, 0.173119, 0.200332, 0.229641, 0.262595, 0.302905, 0.363073, 0.41845");
          }
          ecsm_waveform (14) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.093993, 0.113384, 0.152606, 0.193074, 0.235163, 0.279527, 0.327333, 0.381112, 0.446948, 0.545332, 0.63597");
          }
          ecsm_waveform (15) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.106603, 0.138253, 0.202812, 0.269463, 0.338795, 0.411873, 0.490667, 0.579296, 0.687918, 0.850321, 1.00004");
          }
          ecsm_waveform (16) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.127182, 0.179507, 0.28631, 0.396583, 0.511325, 0.632239, 0.762695, 0.909352, 1.08928, 1.35831, 1.60643");
          }
          ecsm_waveform (17) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.161313, 0.248137, 0.425336, 0.608358, 0.798766, 0.999462, 1.21598, 1.4595, 1.75826, 2.20524, 2.61754");
          }
          ecsm_waveform (18) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0805559, 0.0833649, 0.0874392, 0.0907438, 0.0936948, 0.0964602, 0.0991461, 0.101876, 0.104917, 0.109348, 0.114365");
          }
          ecsm_waveform (19) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0904722, 0.0955865, 0.103131, 0.109387, 0.115209, 0.120971, 0.126946, 0.133487, 0.141334, 0.152926, 0.163459");
          }
          ecsm_waveform (20) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0952974, 0.101897, 0.112136, 0.121289, 0.130334, 0.139659, 0.149596, 0.160627, 0.174039, 0.193973, 0.212255");
          }
          ecsm_waveform (21) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.101686, 0.11102, 0.127074, 0.142785, 0.158899, 0.17575, 0.193888, 0.21425, 0.239112, 0.276223, 0.310332");
          }
          ecsm_waveform (22) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.108004, 0.121135, 0.145774, 0.170696, 0.196533, 0.223738, 0.253058, 0.285991, 0.326316, 0.386503, 0.441893");
          }
          ecsm_waveform (23) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.116657, 0.136566, 0.175977, 0.216446, 0.258545, 0.302892, 0.350718, 0.404445, 0.470307, 0.568734, 0.659392");
          }
          ecsm_waveform (24) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.129684, 0.161627, 0.226206, 0.29283, 0.362159, 0.435243, 0.514017, 0.602675, 0.711172, 0.873601, 1.02333");
          }
          ecsm_waveform (25) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.150538, 0.202893, 0.309716, 0.419967, 0.534713, 0.655613, 0.786077, 0.932774, 1.11262, 1.38183, 1.63003");
          }
          ecsm_waveform (26) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.184722, 0.271554, 0.448784, 0.631725, 0.822148, 1.02282, 1.23934, 1.4829, 1.78146, 2.22861, 2.64092");
          }
          ecsm_waveform (27) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.102068, 0.106467, 0.112379, 0.117087, 0.121282, 0.125202, 0.128979, 0.132743, 0.136781, 0.142268, 0.148179");
          }
          ecsm_waveform (28) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.114573, 0.121884, 0.132029, 0.139934, 0.146919, 0.153536, 0.160162, 0.167216, 0.1755, 0.187501, 0.198386");
          }
          ecsm_waveform (29) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.121063, 0.129995, 0.142678, 0.153076, 0.162832, 0.172607, 0.182858, 0.194185, 0.207855, 0.22806, 0.246501");
          }
          ecsm_waveform (30) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.12947, 0.141011, 0.158765, 0.175049, 0.191485, 0.208626, 0.226988, 0.247531, 0.272556, 0.309715, 0.343821");
          }
          ecsm_waveform (31) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.137313, 0.15221, 0.177752, 0.203032, 0.229149, 0.256558, 0.286004, 0.318955, 0.359282, 0.419472, 0.474865");
          }
          ecsm_waveform (32) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.147248, 0.168222, 0.20811, 0.248904, 0.291177, 0.33555, 0.383369, 0.437127, 0.502985, 0.601381, 0.692031");
          }
          ecsm_waveform (33) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.161103, 0.193493, 0.258542, 0.325299, 0.394649, 0.467722, 0.54652, 0.635139, 0.743767, 0.906177, 1.0559");
          }
          ecsm_waveform (34) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.182262, 0.235011, 0.34208, 0.452356, 0.567099, 0.688013, 0.81847, 0.965125, 1.14505, 1.41421, 1.6624");
          }
          ecsm_waveform (35) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.216689, 0.303856, 0.481125, 0.664094, 0.854469, 1.05523, 1.27166, 1.51536, 1.81394, 2.26084, 2.67306");
          }
          ecsm_waveform (36) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.125913, 0.132749, 0.141392, 0.148171, 0.154252, 0.159969, 0.165482, 0.170933, 0.176625, 0.183847, 0.190743");
          }
          ecsm_waveform (37) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.141177, 0.151802, 0.166029, 0.176783, 0.186003, 0.194436, 0.202556, 0.210858, 0.220218, 0.233294, 0.244951");
          }
          ecsm_waveform (38) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.149847, 0.162516, 0.179574, 0.192652, 0.204178, 0.215158, 0.226262, 0.238217, 0.252406, 0.273059, 0.29182");
          }
          ecsm_waveform (39) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.161278, 0.176819, 0.198454, 0.216401, 0.233644, 0.251262, 0.269979, 0.290811, 0.316101, 0.353589, 0.387885");
          }
          ecsm_waveform (40) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.171723, 0.190414, 0.218595, 0.244621, 0.271092, 0.298787, 0.328498, 0.361765, 0.402319, 0.462689, 0.518206");
          }
          ecsm_waveform (41) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.18426, 0.208122, 0.249203, 0.290304, 0.332847, 0.377565, 0.425638, 0.479617, 0.545524, 0.644014, 0.734673");
          }
          ecsm_waveform (42) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.200223, 0.234105, 0.299518, 0.366653, 0.436333, 0.509644, 0.588494, 0.677155, 0.785656, 0.948067, 1.0978");
          }
          ecsm_waveform (43) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.222524, 0.275693, 0.383164, 0.49384, 0.608677, 0.729618, 0.860031, 1.0068, 1.18649, 1.45573, 1.70393");
          }
          ecsm_waveform (44) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.257231, 0.344561, 0.522418, 0.705473, 0.895862, 1.0966, 1.31307, 1.5567, 1.85539, 2.30232, 2.71459");
          }
          ecsm_waveform (45) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.14684, 0.157366, 0.170045, 0.179933, 0.188888, 0.197363, 0.205561, 0.213636, 0.221939, 0.23206, 0.241023");
          }
          ecsm_waveform (46) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.164843, 0.180281, 0.200275, 0.215302, 0.228102, 0.239662, 0.250572, 0.261383, 0.273051, 0.288526, 0.301952");
          }
          ecsm_waveform (47) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.176033, 0.194183, 0.217921, 0.235663, 0.250777, 0.264576, 0.277895, 0.291603, 0.307198, 0.329139, 0.348678");
          }
          ecsm_waveform (48) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.191406, 0.213182, 0.242002, 0.26405, 0.283708, 0.302795, 0.322473, 0.344009, 0.369886, 0.407864, 0.442483");
          }
          ecsm_waveform (49) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.205648, 0.230976, 0.265527, 0.294072, 0.321682, 0.35006, 0.38029, 0.413992, 0.45494, 0.51565, 0.571344");
          }
          ecsm_waveform (50) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.222478, 0.252681, 0.297828, 0.339984, 0.383091, 0.428241, 0.476691, 0.53095, 0.597215, 0.695976, 0.786793");
          }
          ecsm_waveform (51) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.242825, 0.28132, 0.348436, 0.416085, 0.486138, 0.559768, 0.638989, 0.727914, 0.836787, 0.999403, 1.14914");
          }
          ecsm_waveform (52) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.268519, 0.323847, 0.431974, 0.542987, 0.658229, 0.779494, 0.91021, 1.05707, 1.23692, 1.50616, 1.75435");
          }
          ecsm_waveform (53) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.304836, 0.39286, 0.571046, 0.754562, 0.945316, 1.14621, 1.36264, 1.60636, 1.90484, 2.35155, 2.7638");
          }
          ecsm_waveform (54) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.152552, 0.168867, 0.187772, 0.2025, 0.215966, 0.228772, 0.241157, 0.25331, 0.265677, 0.280419, 0.293228");
          }
          ecsm_waveform (55) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.173317, 0.195846, 0.224076, 0.245238, 0.263345, 0.279722, 0.295093, 0.310086, 0.32575, 0.345417, 0.361684");
          }
          ecsm_waveform (56) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.187307, 0.213394, 0.246827, 0.271698, 0.292727, 0.31166, 0.329492, 0.347183, 0.366352, 0.391861, 0.4137");
          }
          ecsm_waveform (57) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.207442, 0.238462, 0.278622, 0.308454, 0.333865, 0.357201, 0.379988, 0.40382, 0.431437, 0.47099, 0.506384");
          }
          ecsm_waveform (58) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.226752, 0.262389, 0.308987, 0.344404, 0.375953, 0.406697, 0.438523, 0.47346, 0.515461, 0.577141, 0.633268");
          }
          ecsm_waveform (59) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.249871, 0.291216, 0.3471, 0.393364, 0.438472, 0.484971, 0.534509, 0.589657, 0.656615, 0.755983, 0.847064");
          }
          ecsm_waveform (60) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.277503, 0.326758, 0.400581, 0.470379, 0.541797, 0.61643, 0.696379, 0.785882, 0.895082, 1.05794, 1.20788");
          }
          ecsm_waveform (61) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.310663, 0.373673, 0.485268, 0.597824, 0.713963, 0.835831, 0.966936, 1.11417, 1.29425, 1.56376, 1.81209");
          }
          ecsm_waveform (62) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.352648, 0.444606, 0.625117, 0.809537, 1.00073, 1.20199, 1.41878, 1.6628, 1.96149, 2.40861, 2.82092");
          }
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
          ecsm_waveform (0) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0659228, 0.0632202, 0.0602815, 0.0579833, 0.0558354, 0.0537212, 0.0515869, 0.0493788, 0.0470155, 0.0443134, 0.0426682");
          }
          ecsm_waveform (1) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.101884, 0.0956717, 0.0884605, 0.083105, 0.0783242, 0.0737489, 0.0692043, 0.0645511, 0.0595975, 0.0539354, 0.0504974");
          }
          ecsm_waveform (2) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.132203, 0.12206, 0.110377, 0.101873, 0.0944352, 0.0874504, 0.0806418, 0.0738094, 0.0666893, 0.0587063, 0.0538675");
          }
          ecsm_waveform (3) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.191022, 0.172741, 0.151846, 0.13684, 0.12389, 0.111903, 0.10043, 0.0891911, 0.0778526, 0.0656394, 0.0584203");
          }
          ecsm_waveform (4) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.26925, 0.239902, 0.20652, 0.18268, 0.162195, 0.143325, 0.125392, 0.108037, 0.0909161, 0.0731947, 0.06312");
          }
          ecsm_waveform (5) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.398402, 0.350631, 0.296524, 0.258027, 0.225028, 0.194703, 0.165927, 0.138206, 0.111196, 0.0841958, 0.0696295");
          }
          ecsm_waveform (6) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.614524, 0.53585, 0.446961, 0.383896, 0.329946, 0.28039, 0.233432, 0.18822, 0.144303, 0.101221, 0.0791214");
          }
          ecsm_waveform (7) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.974711, 0.844491, 0.697579, 0.593537, 0.50463, 0.423015, 0.345728, 0.271355, 0.199113, 0.128603, 0.0935227");
          }
          ecsm_waveform (8) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.57498, 1.3588, 1.11521, 0.942853, 0.795631, 0.660605, 0.532737, 0.409739, 0.290343, 0.173793, 0.116384");
          }
          ecsm_waveform (9) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.100355, 0.0976436, 0.0946844, 0.0923629, 0.0901786, 0.08801, 0.0857899, 0.0834354, 0.080786, 0.0775809, 0.0754675");
          }
          ecsm_waveform (10) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.136044, 0.129828, 0.122608, 0.117242, 0.112444, 0.107842, 0.103256, 0.0985312, 0.0934462, 0.0874762, 0.0836428");
          }
          ecsm_waveform (11) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.166355, 0.156211, 0.144523, 0.136019, 0.128574, 0.121577, 0.114747, 0.107875, 0.100673, 0.0924823, 0.0873504");
          }
          ecsm_waveform (12) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.225231, 0.206942, 0.18605, 0.171046, 0.158095, 0.146105, 0.134628, 0.123375, 0.112, 0.0996752, 0.0922662");
          }
          ecsm_waveform (13) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.303511, 0.27416, 0.240781, 0.216941, 0.196454, 0.177588, 0.159651, 0.142294, 0.125159, 0.107376, 0.0971835");
          }
          ecsm_waveform (14) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.432707, 0.384944, 0.330829, 0.292331, 0.259338, 0.229002, 0.200241, 0.172512, 0.145498, 0.118472, 0.103838");
          }
          ecsm_waveform (15) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.648877, 0.57021, 0.481322, 0.41825, 0.364278, 0.314726, 0.267759, 0.222549, 0.17864, 0.135553, 0.113421");
          }
          ecsm_waveform (16) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.00905, 0.878819, 0.731965, 0.627915, 0.538975, 0.457358, 0.380074, 0.305695, 0.233474, 0.162963, 0.127871");
          }
          ecsm_waveform (17) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.60932, 1.39313, 1.1496, 0.977235, 0.830004, 0.694953, 0.567112, 0.444104, 0.324723, 0.208169, 0.150756");
          }
          ecsm_waveform (18) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.131309, 0.128164, 0.124615, 0.1217, 0.118874, 0.116001, 0.113007, 0.109793, 0.106189, 0.101686, 0.0984588");
          }
          ecsm_waveform (19) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.167103, 0.160829, 0.153468, 0.147911, 0.142834, 0.137868, 0.132799, 0.12742, 0.121394, 0.113879, 0.108694");
          }
          ecsm_waveform (20) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.197114, 0.18696, 0.175245, 0.166692, 0.159159, 0.152002, 0.144877, 0.13753, 0.129569, 0.119987, 0.113513");
          }
          ecsm_waveform (21) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.255779, 0.23749, 0.216598, 0.201591, 0.188626, 0.176608, 0.165056, 0.153618, 0.141753, 0.128299, 0.119653");
          }
          ecsm_waveform (22) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.333982, 0.304633, 0.27125, 0.24741, 0.226928, 0.208055, 0.190108, 0.172697, 0.155365, 0.136756, 0.125456");
          }
          ecsm_waveform (23) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.463143, 0.41538, 0.361265, 0.322768, 0.289771, 0.259441, 0.230665, 0.202941, 0.175881, 0.148453, 0.132908");
          }
          ecsm_waveform (24) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.679291, 0.600628, 0.51174, 0.448669, 0.394707, 0.34514, 0.298196, 0.252977, 0.209058, 0.165859, 0.143164");
          }
          ecsm_waveform (25) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.03947, 0.909245, 0.762379, 0.65833, 0.5694, 0.487801, 0.410488, 0.336135, 0.263893, 0.193366, 0.158077");
          }
          ecsm_waveform (26) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.63975, 1.42357, 1.18002, 1.00765, 0.860411, 0.725358, 0.597519, 0.474508, 0.355145, 0.238582, 0.181135");
          }
          ecsm_waveform (27) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.177238, 0.173326, 0.168621, 0.164598, 0.160631, 0.156574, 0.152335, 0.14778, 0.142645, 0.136028, 0.130937");
          }
          ecsm_waveform (28) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.215588, 0.208773, 0.200612, 0.194269, 0.188345, 0.182404, 0.176191, 0.169419, 0.161591, 0.151372, 0.143903");
          }
          ecsm_waveform (29) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.245597, 0.235143, 0.222928, 0.21383, 0.205657, 0.19773, 0.189681, 0.181149, 0.171529, 0.159275, 0.150412");
          }
          ecsm_waveform (30) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.303733, 0.285385, 0.264267, 0.248987, 0.235673, 0.223189, 0.211004, 0.19867, 0.185484, 0.169613, 0.158594");
          }
          ecsm_waveform (31) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.381303, 0.351949, 0.318559, 0.294696, 0.274066, 0.254913, 0.236568, 0.218555, 0.200193, 0.179547, 0.165988");
          }
          ecsm_waveform (32) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.510012, 0.462244, 0.408136, 0.369638, 0.336634, 0.306291, 0.277398, 0.249278, 0.221543, 0.192515, 0.174989");
          }
          ecsm_waveform (33) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.725884, 0.647215, 0.558331, 0.495259, 0.44128, 0.391729, 0.344762, 0.299531, 0.255236, 0.210946, 0.18664");
          }
          ecsm_waveform (34) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.08591, 0.95569, 0.808804, 0.704753, 0.615804, 0.534209, 0.456911, 0.38251, 0.310294, 0.239141, 0.202685");
          }
          ecsm_waveform (35) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.68609, 1.46991, 1.22633, 1.05397, 0.90672, 0.771698, 0.643818, 0.520824, 0.401418, 0.284829, 0.226578");
          }
          ecsm_waveform (36) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.243341, 0.238148, 0.231586, 0.225796, 0.220035, 0.214136, 0.207984, 0.20141, 0.193996, 0.184247, 0.176239");
          }
          ecsm_waveform (37) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.286268, 0.278467, 0.268817, 0.260995, 0.253464, 0.245734, 0.237498, 0.228364, 0.217612, 0.203258, 0.192271");
          }
          ecsm_waveform (38) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.316824, 0.30574, 0.292475, 0.282299, 0.272883, 0.263481, 0.25365, 0.242898, 0.230347, 0.213666, 0.20103");
          }
          ecsm_waveform (39) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.374253, 0.355539, 0.333883, 0.318028, 0.304018, 0.29064, 0.277245, 0.263201, 0.247449, 0.227217, 0.212213");
          }
          ecsm_waveform (40) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.451233, 0.421643, 0.387808, 0.363464, 0.342374, 0.322729, 0.303694, 0.284587, 0.264287, 0.239706, 0.222167");
          }
          ecsm_waveform (41) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.579295, 0.531461, 0.477068, 0.438243, 0.404857, 0.374036, 0.344636, 0.315987, 0.287148, 0.255096, 0.233796");
          }
          ecsm_waveform (42) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.794241, 0.715577, 0.626682, 0.563615, 0.509459, 0.459545, 0.412133, 0.366332, 0.32149, 0.275466, 0.248029");
          }
          ecsm_waveform (43) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.15359, 1.02336, 0.876492, 0.772442, 0.683494, 0.601878, 0.524477, 0.4496, 0.37671, 0.30476, 0.266281");
          }
          ecsm_waveform (44) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.75334, 1.53717, 1.29353, 1.12119, 0.974003, 0.83897, 0.711115, 0.588059, 0.468218, 0.350713, 0.291661");
          }
          ecsm_waveform (45) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.338963, 0.331681, 0.322274, 0.313812, 0.30534, 0.296656, 0.287627, 0.278021, 0.267248, 0.252869, 0.240494");
          }
          ecsm_waveform (46) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.388413, 0.378935, 0.366677, 0.356298, 0.346056, 0.335407, 0.323975, 0.311237, 0.296219, 0.275842, 0.259629");
          }
          ecsm_waveform (47) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.421733, 0.409265, 0.39384, 0.381459, 0.3696, 0.357439, 0.344444, 0.32995, 0.312715, 0.289408, 0.271099");
          }
          ecsm_waveform (48) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.479215, 0.459819, 0.436955, 0.419761, 0.404118, 0.388691, 0.372681, 0.355234, 0.334815, 0.307467, 0.286289");
          }
          ecsm_waveform (49) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.554897, 0.524936, 0.490431, 0.465359, 0.443355, 0.422485, 0.401714, 0.380016, 0.355627, 0.32396, 0.29999");
          }
          ecsm_waveform (50) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.681629, 0.6335, 0.578685, 0.539412, 0.505498, 0.47404, 0.443753, 0.413626, 0.38192, 0.34356, 0.315718");
          }
          ecsm_waveform (51) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.895792, 0.816901, 0.727556, 0.663972, 0.609389, 0.559082, 0.511178, 0.464709, 0.418439, 0.367891, 0.3343");
          }
          ecsm_waveform (52) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.25424, 1.12402, 0.976936, 0.87255, 0.783169, 0.701047, 0.623087, 0.547824, 0.474358, 0.40012, 0.356794");
          }
          ecsm_waveform (53) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.85289, 1.63671, 1.39312, 1.22077, 1.07352, 0.938136, 0.809818, 0.686123, 0.565774, 0.447475, 0.385639");
          }
          ecsm_waveform (54) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.480937, 0.470286, 0.456531, 0.444023, 0.431432, 0.418497, 0.405045, 0.390783, 0.374865, 0.353423, 0.334161");
          }
          ecsm_waveform (55) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.537976, 0.525862, 0.509421, 0.49495, 0.480449, 0.465301, 0.449057, 0.431006, 0.409735, 0.380622, 0.356532");
          }
          ecsm_waveform (56) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.577777, 0.562702, 0.543181, 0.526775, 0.510623, 0.493799, 0.475658, 0.455343, 0.43108, 0.397949, 0.371156");
          }
          ecsm_waveform (57) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.639752, 0.618544, 0.592585, 0.572129, 0.552759, 0.533003, 0.511919, 0.488394, 0.460316, 0.421988, 0.391416");
          }
          ecsm_waveform (58) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.715307, 0.684332, 0.647999, 0.62084, 0.596261, 0.572098, 0.547048, 0.519702, 0.487634, 0.444282, 0.410212");
          }
          ecsm_waveform (59) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.840654, 0.791936, 0.735992, 0.695469, 0.660034, 0.626605, 0.593542, 0.559207, 0.520711, 0.470529, 0.432017");
          }
          ecsm_waveform (60) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.0533, 0.974113, 0.884094, 0.819672, 0.764088, 0.712519, 0.66299, 0.61404, 0.563138, 0.502044, 0.457484");
          }
          ecsm_waveform (61) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.41045, 1.2799, 1.13239, 1.02753, 0.937572, 0.854644, 0.775603, 0.6988, 0.622671, 0.541009, 0.487284");
          }
          ecsm_waveform (62) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("2.00826, 1.79188, 1.54785, 1.375, 1.2272, 1.09137, 0.962422, 0.837813, 0.715824, 0.593211, 0.523322");
          }
        }
      }
    }
  }
}
