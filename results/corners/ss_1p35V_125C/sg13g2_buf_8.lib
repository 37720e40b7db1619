/* written by opal-drift characterize --corner ss_1p35V_125C */
library (sg13g2_buf_8_ss_1p35V_125C) {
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
  nom_voltage : 1.35;
  voltage_map (VDD, 1.35);
  voltage_map (VSS, 0);
  operating_conditions (ss_1p35V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.35;
  }
  default_operating_conditions : ss_1p35V_125C;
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
      capacitance : 0.00937274;
      rise_capacitance : 0.00937274;
      fall_capacitance : 0.00937274;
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
            "0.0458035, 0.0678794, 0.0857355, 0.120308, 0.166202, 0.241847, 0.368343, 0.579111, 0.930331", \
            "0.0748635, 0.0971186, 0.114825, 0.149376, 0.195329, 0.271053, 0.397608, 0.608417, 0.959666", \
            "0.0946395, 0.119189, 0.13705, 0.171443, 0.217251, 0.29291, 0.419457, 0.630259, 0.981446", \
            "0.121861, 0.150069, 0.168609, 0.20291, 0.248613, 0.324105, 0.450464, 0.661156, 1.01234", \
            "0.158228, 0.191407, 0.212127, 0.246938, 0.292271, 0.367497, 0.493743, 0.704116, 1.0551", \
            "0.20547, 0.244506, 0.269543, 0.307608, 0.353368, 0.42849, 0.554505, 0.764699, 1.11543", \
            "0.265082, 0.31046, 0.341587, 0.387697, 0.437249, 0.513856, 0.641444, 0.852967, 1.20384" \
          );
        }
        rise_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0123392, 0.0348073, 0.0589289, 0.108476, 0.175437, 0.286296, 0.471919, 0.781225, 1.29727", \
            "0.0146331, 0.0354606, 0.0591292, 0.108507, 0.17543, 0.286294, 0.471936, 0.781251, 1.29721", \
            "0.018767, 0.0384558, 0.0607071, 0.109002, 0.175532, 0.286252, 0.471954, 0.781295, 1.29715", \
            "0.0252501, 0.0444631, 0.0645805, 0.11089, 0.176542, 0.286781, 0.472137, 0.781398, 1.29715", \
            "0.0353414, 0.0553571, 0.0731805, 0.115433, 0.178929, 0.288176, 0.47306, 0.78184, 1.29734", \
            "0.051199, 0.072883, 0.090404, 0.127602, 0.186367, 0.292438, 0.475718, 0.783574, 1.29829", \
            "0.076369, 0.099693, 0.119681, 0.154675, 0.207008, 0.3067, 0.485898, 0.791106, 1.30231" \
          );
          ecsm_waveform (0) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.0357799, 0.0373605, 0.0398429, 0.0419566, 0.0439106, 0.0458035, 0.0477139, 0.0497523, 0.0521821, 0.056032, 0.06057");
          }
          ecsm_waveform (1) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.0431867, 0.0466857, 0.0524466, 0.0576287, 0.0626941, 0.0678794, 0.0734025, 0.0796044, 0.0872539, 0.0988234, 0.109621");
          }
          ecsm_waveform (2) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.0467018, 0.0517266, 0.0603682, 0.0685972, 0.0769616, 0.0857355, 0.0952212, 0.10597, 0.119297, 0.139487, 0.15826");
          }
          ecsm_waveform (3) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.0515571, 0.0594749, 0.0741076, 0.08883, 0.104129, 0.120308, 0.137863, 0.157822, 0.182584, 0.220231, 0.255275");
          }
          ecsm_waveform (4) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.0567524, 0.068579, 0.0916396, 0.115333, 0.140036, 0.166202, 0.194608, 0.22692, 0.267077, 0.328142, 0.385053");
          }
          ecsm_waveform (5) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.0643726, 0.0829101, 0.120284, 0.1589, 0.199187, 0.241847, 0.28821, 0.340942, 0.40658, 0.506386, 0.59958");
          }
          ecsm_waveform (6) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.076373, 0.106543, 0.168078, 0.231684, 0.298058, 0.368343, 0.444772, 0.5317, 0.639997, 0.804901, 0.958757");
          }
          ecsm_waveform (7) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.0959533, 0.1458, 0.247613, 0.35288, 0.462725, 0.579111, 0.705585, 0.849674, 1.02884, 1.30219, 1.55745");
          }
          ecsm_waveform (8) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.128446, 0.211148, 0.380104, 0.554785, 0.737123, 0.930331, 1.14036, 1.37952, 1.67737, 2.13101, 2.55457");
          }
          ecsm_waveform (9) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.0615456, 0.0640288, 0.0674552, 0.0701759, 0.0725935, 0.0748635, 0.0770868, 0.0793937, 0.0820883, 0.0862314, 0.0910145");
          }
          ecsm_waveform (10) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.069979, 0.0744589, 0.081094, 0.0866398, 0.0918611, 0.0971186, 0.102677, 0.108898, 0.116555, 0.128138, 0.138927");
          }
          ecsm_waveform (11) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.0742206, 0.080071, 0.0892659, 0.0976348, 0.106042, 0.114825, 0.124316, 0.135072, 0.148395, 0.168596, 0.187382");
          }
          ecsm_waveform (12) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.0798849, 0.0883239, 0.10315, 0.117897, 0.1332, 0.149376, 0.166938, 0.186877, 0.211657, 0.249265, 0.284329");
          }
          ecsm_waveform (13) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.0855659, 0.0976498, 0.120765, 0.144463, 0.169164, 0.195329, 0.223733, 0.256047, 0.296196, 0.357275, 0.414196");
          }
          ecsm_waveform (14) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.093474, 0.112102, 0.149484, 0.188093, 0.228374, 0.271053, 0.317408, 0.370165, 0.435778, 0.535646, 0.628784");
          }
          ecsm_waveform (15) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.105616, 0.135803, 0.197337, 0.260943, 0.327318, 0.397608, 0.474037, 0.560973, 0.669272, 0.834016, 0.988045");
          }
          ecsm_waveform (16) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.125255, 0.175102, 0.276914, 0.382181, 0.492025, 0.608417, 0.734894, 0.878984, 1.05816, 1.33152, 1.58676");
          }
          ecsm_waveform (17) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.157776, 0.240486, 0.409419, 0.584114, 0.766419, 0.959666, 1.16967, 1.40887, 1.70663, 2.16048, 2.58427");
          }
          ecsm_waveform (18) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.0766271, 0.080265, 0.0849143, 0.0885091, 0.0916813, 0.0946395, 0.0975067, 0.100421, 0.103681, 0.108499, 0.114342");
          }
          ecsm_waveform (19) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.0866267, 0.0926061, 0.100943, 0.107523, 0.113448, 0.119189, 0.125088, 0.131553, 0.139399, 0.151168, 0.162034");
          }
          ecsm_waveform (20) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.0919757, 0.0993962, 0.110144, 0.119251, 0.128042, 0.13705, 0.146678, 0.1575, 0.170851, 0.191049, 0.209828");
          }
          ecsm_waveform (21) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.0990028, 0.108867, 0.124719, 0.139799, 0.155243, 0.171443, 0.189003, 0.208962, 0.233721, 0.271365, 0.306418");
          }
          ecsm_waveform (22) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.105686, 0.118876, 0.142565, 0.166379, 0.191094, 0.217251, 0.24565, 0.277967, 0.318097, 0.379193, 0.436142");
          }
          ecsm_waveform (23) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.114419, 0.133722, 0.171341, 0.209961, 0.250242, 0.29291, 0.339255, 0.392019, 0.457593, 0.557507, 0.650715");
          }
          ecsm_waveform (24) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.12709, 0.157627, 0.219179, 0.282784, 0.349159, 0.419457, 0.495882, 0.582834, 0.691133, 0.855869, 1.00986");
          }
          ecsm_waveform (25) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.147023, 0.196935, 0.298751, 0.404018, 0.513859, 0.630259, 0.756745, 0.900832, 1.08005, 1.35338, 1.60859");
          }
          ecsm_waveform (26) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.179615, 0.262338, 0.4313, 0.605995, 0.788324, 0.981446, 1.1915, 1.43052, 1.72845, 2.18196, 2.60614");
          }
          ecsm_waveform (27) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.0967066, 0.102141, 0.108633, 0.113525, 0.117839, 0.121861, 0.125748, 0.129649, 0.133883, 0.139762, 0.146176");
          }
          ecsm_waveform (28) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.108427, 0.116706, 0.127715, 0.136073, 0.143318, 0.150069, 0.156748, 0.163828, 0.172178, 0.184427, 0.195685");
          }
          ecsm_waveform (29) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.115223, 0.125184, 0.138717, 0.149359, 0.15905, 0.168609, 0.178599, 0.189701, 0.203298, 0.223744, 0.242675");
          }
          ecsm_waveform (30) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.124288, 0.136764, 0.154815, 0.170654, 0.186439, 0.20291, 0.220685, 0.240798, 0.265705, 0.303424, 0.33846");
          }
          ecsm_waveform (31) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.132707, 0.148174, 0.173118, 0.197289, 0.222262, 0.248613, 0.277148, 0.309498, 0.349659, 0.410728, 0.467643");
          }
          ecsm_waveform (32) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.14305, 0.163849, 0.20202, 0.240933, 0.281411, 0.324105, 0.37045, 0.423216, 0.488801, 0.588705, 0.6819");
          }
          ecsm_waveform (33) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.156857, 0.188026, 0.250007, 0.313761, 0.380146, 0.450464, 0.526881, 0.613867, 0.722144, 0.886953, 1.04074");
          }
          ecsm_waveform (34) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.177261, 0.227546, 0.329626, 0.434894, 0.544728, 0.661156, 0.787657, 0.931738, 1.11102, 1.38429, 1.63942");
          }
          ecsm_waveform (35) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.210076, 0.293145, 0.462098, 0.636796, 0.819087, 1.01234, 1.22233, 1.46154, 1.75925, 2.21316, 2.63702");
          }
          ecsm_waveform (36) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.122149, 0.130369, 0.139647, 0.146504, 0.152556, 0.158228, 0.163706, 0.169169, 0.174988, 0.182725, 0.190447");
          }
          ecsm_waveform (37) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.135681, 0.147405, 0.162277, 0.17337, 0.182813, 0.191407, 0.199656, 0.208085, 0.217634, 0.231141, 0.243343");
          }
          ecsm_waveform (38) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.144195, 0.157973, 0.175933, 0.189443, 0.201148, 0.212127, 0.223123, 0.234954, 0.249114, 0.270069, 0.289315");
          }
          ecsm_waveform (39) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.155962, 0.172688, 0.19517, 0.213097, 0.229905, 0.246938, 0.265072, 0.285461, 0.310603, 0.348536, 0.38376");
          }
          ecsm_waveform (40) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.16698, 0.186772, 0.215091, 0.240272, 0.26566, 0.292271, 0.321035, 0.353635, 0.39402, 0.455259, 0.512315");
          }
          ecsm_waveform (41) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.180191, 0.204639, 0.244525, 0.28381, 0.324518, 0.367497, 0.41409, 0.467022, 0.532701, 0.63268, 0.725832");
          }
          ecsm_waveform (42) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.196615, 0.229931, 0.292477, 0.356531, 0.423217, 0.493743, 0.570236, 0.657248, 0.765537, 0.930315, 1.08419");
          }
          ecsm_waveform (43) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.218654, 0.269698, 0.372134, 0.477774, 0.587746, 0.704116, 0.830649, 0.974633, 1.15397, 1.42727, 1.68226");
          }
          ecsm_waveform (44) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.252028, 0.335302, 0.504821, 0.679584, 0.861936, 1.0551, 1.26515, 1.50425, 1.80216, 2.25564, 2.67958");
          }
          ecsm_waveform (45) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.152372, 0.164961, 0.178524, 0.188419, 0.197202, 0.20547, 0.213461, 0.221388, 0.229723, 0.240583, 0.251063");
          }
          ecsm_waveform (46) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.167762, 0.184707, 0.20518, 0.220223, 0.232983, 0.244506, 0.255399, 0.266243, 0.278063, 0.294025, 0.308141");
          }
          ecsm_waveform (47) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.17822, 0.197698, 0.222169, 0.240258, 0.255597, 0.269543, 0.282964, 0.296774, 0.312573, 0.335073, 0.355238");
          }
          ecsm_waveform (48) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.193315, 0.216489, 0.246452, 0.268983, 0.288719, 0.307608, 0.326966, 0.348221, 0.374054, 0.412632, 0.448206");
          }
          ecsm_waveform (49) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.207865, 0.234703, 0.270367, 0.298838, 0.325811, 0.353368, 0.382812, 0.415921, 0.456734, 0.518393, 0.575588");
          }
          ecsm_waveform (50) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.225418, 0.25709, 0.302378, 0.343321, 0.384902, 0.42849, 0.475529, 0.528814, 0.594816, 0.694993, 0.788298");
          }
          ecsm_waveform (51) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.246687, 0.285968, 0.351337, 0.416373, 0.48362, 0.554505, 0.631317, 0.718549, 0.827055, 0.991998, 1.14597");
          }
          ecsm_waveform (52) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.273038, 0.327498, 0.431476, 0.537661, 0.648026, 0.764699, 0.891426, 1.03563, 1.21505, 1.48826, 1.74323");
          }
          ecsm_waveform (53) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.308955, 0.393935, 0.564278, 0.739522, 0.922135, 1.11543, 1.32554, 1.5647, 1.86256, 2.31617, 2.73979");
          }
          ecsm_waveform (54) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.184954, 0.204502, 0.224789, 0.239523, 0.252676, 0.265082, 0.277054, 0.28886, 0.301158, 0.317062, 0.332365");
          }
          ecsm_waveform (55) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.202166, 0.227168, 0.255999, 0.276817, 0.294493, 0.31046, 0.325467, 0.340169, 0.355692, 0.375571, 0.392366");
          }
          ecsm_waveform (56) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.214739, 0.242953, 0.276924, 0.301765, 0.322715, 0.341587, 0.359401, 0.377163, 0.396605, 0.422876, 0.445697");
          }
          ecsm_waveform (57) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.233766, 0.266671, 0.307902, 0.338304, 0.364112, 0.387697, 0.410646, 0.434632, 0.462577, 0.503029, 0.53974");
          }
          ecsm_waveform (58) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.252784, 0.290383, 0.338644, 0.374876, 0.406666, 0.437249, 0.468764, 0.503482, 0.545652, 0.608621, 0.666626");
          }
          ecsm_waveform (59) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.276277, 0.319879, 0.377565, 0.423916, 0.468298, 0.513856, 0.562494, 0.617125, 0.684265, 0.785387, 0.879164");
          }
          ecsm_waveform (60) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.304971, 0.356575, 0.430913, 0.499255, 0.568795, 0.641444, 0.719585, 0.807758, 0.916811, 1.08242, 1.23661");
          }
          ecsm_waveform (61) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.339637, 0.404093, 0.513626, 0.622808, 0.735093, 0.852967, 0.9804, 1.12496, 1.30473, 1.57805, 1.8332");
          }
          ecsm_waveform (62) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.382832, 0.473897, 0.649059, 0.82651, 1.01009, 1.20384, 1.41421, 1.65362, 1.95137, 2.40553, 2.82908");
          }
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0509411, 0.0736979, 0.0903276, 0.120898, 0.160797, 0.226311, 0.335766, 0.518031, 0.821664", \
            "0.0806865, 0.103314, 0.119952, 0.150592, 0.190549, 0.256128, 0.365622, 0.547895, 0.851562", \
            "0.101815, 0.126373, 0.143488, 0.174249, 0.214115, 0.279631, 0.389104, 0.57136, 0.875019", \
            "0.130845, 0.158292, 0.176318, 0.20761, 0.247685, 0.313222, 0.422453, 0.604568, 0.908176", \
            "0.169686, 0.201182, 0.221188, 0.253636, 0.29374, 0.359095, 0.468469, 0.650473, 0.953756", \
            "0.220739, 0.257315, 0.280973, 0.316904, 0.358333, 0.424005, 0.533159, 0.714995, 1.01844", \
            "0.286831, 0.329289, 0.358198, 0.401275, 0.447262, 0.515787, 0.627293, 0.81098, 1.11467" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0132804, 0.0322028, 0.0506722, 0.0887101, 0.140781, 0.227649, 0.373502, 0.616682, 1.02195", \
            "0.0148703, 0.0327999, 0.050972, 0.0888035, 0.140807, 0.227665, 0.373511, 0.61668, 1.02195", \
            "0.019088, 0.0361869, 0.0532326, 0.0898105, 0.141132, 0.2277, 0.37351, 0.616662, 1.02196", \
            "0.0257467, 0.0423296, 0.058089, 0.0930441, 0.14322, 0.228766, 0.373888, 0.616681, 1.02202", \
            "0.0359759, 0.0528443, 0.0671885, 0.0990096, 0.146919, 0.231186, 0.375521, 0.617742, 1.02233", \
            "0.051793, 0.069873, 0.084117, 0.112651, 0.156576, 0.237077, 0.379049, 0.620229, 1.02392", \
            "0.076643, 0.096399, 0.112386, 0.140065, 0.179745, 0.255103, 0.392681, 0.62972, 1.02979" \
          );
          ecsm_waveform (0) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.0630692, 0.0603597, 0.0574356, 0.0551619, 0.0530383, 0.0509411, 0.0488094, 0.0465827, 0.0441552, 0.0412696, 0.0393818");
          }
          ecsm_waveform (1) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.104502, 0.0978588, 0.0900439, 0.0841432, 0.0788191, 0.0736979, 0.0686024, 0.0633874, 0.0578411, 0.0515033, 0.0476295");
          }
          ecsm_waveform (2) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.140931, 0.129813, 0.1168, 0.107104, 0.0984847, 0.0903276, 0.0823608, 0.0743847, 0.0661278, 0.0569641, 0.0514596");
          }
          ecsm_waveform (3) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.212282, 0.191973, 0.168316, 0.150805, 0.135371, 0.120898, 0.106961, 0.0933001, 0.0796058, 0.0651039, 0.0567103");
          }
          ecsm_waveform (4) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.307414, 0.274669, 0.236631, 0.208571, 0.183882, 0.160797, 0.138634, 0.11708, 0.0958504, 0.0742023, 0.0622254");
          }
          ecsm_waveform (5) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.464519, 0.411134, 0.34925, 0.303726, 0.263703, 0.226311, 0.190473, 0.155653, 0.121602, 0.0877844, 0.0700071");
          }
          ecsm_waveform (6) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.727459, 0.639437, 0.537628, 0.462809, 0.397114, 0.335766, 0.276972, 0.219904, 0.164126, 0.109313, 0.0816293");
          }
          ecsm_waveform (7) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("1.16564, 1.01985, 0.851458, 0.727789, 0.61932, 0.518031, 0.420966, 0.326774, 0.234776, 0.144484, 0.0997144");
          }
          ecsm_waveform (8) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("1.89589, 1.65385, 1.37437, 1.16939, 0.989516, 0.821664, 0.660878, 0.504867, 0.352423, 0.202851, 0.128991");
          }
          ecsm_waveform (9) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.0934321, 0.0906647, 0.0876589, 0.0852833, 0.0830111, 0.0806865, 0.0782791, 0.0756995, 0.0727886, 0.0690779, 0.0663495");
          }
          ecsm_waveform (10) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.13424, 0.127584, 0.119762, 0.113841, 0.108485, 0.103314, 0.0981367, 0.0927798, 0.0869623, 0.0799278, 0.0752553");
          }
          ecsm_waveform (11) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.170592, 0.159472, 0.146459, 0.136756, 0.128128, 0.119952, 0.11195, 0.103902, 0.0954866, 0.0858858, 0.0797231");
          }
          ecsm_waveform (12) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.241981, 0.221675, 0.19801, 0.180503, 0.165065, 0.150592, 0.136645, 0.122964, 0.109207, 0.0944756, 0.0856731");
          }
          ecsm_waveform (13) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.337162, 0.30442, 0.266386, 0.238322, 0.213638, 0.190549, 0.168388, 0.146828, 0.125579, 0.103814, 0.0915763");
          }
          ecsm_waveform (14) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.49432, 0.440937, 0.379072, 0.333526, 0.293519, 0.256128, 0.220269, 0.185463, 0.151407, 0.117548, 0.0996237");
          }
          ecsm_waveform (15) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.75731, 0.669291, 0.567487, 0.492656, 0.426973, 0.365622, 0.306807, 0.249762, 0.193977, 0.139156, 0.111408");
          }
          ecsm_waveform (16) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("1.19553, 1.04975, 0.881327, 0.757692, 0.649193, 0.547895, 0.450842, 0.356684, 0.264646, 0.174363, 0.129576");
          }
          ecsm_waveform (17) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("1.92579, 1.68375, 1.40427, 1.19929, 1.01941, 0.851562, 0.690776, 0.534765, 0.382322, 0.23275, 0.158888");
          }
          ecsm_waveform (18) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.117687, 0.114375, 0.110677, 0.107671, 0.104765, 0.101815, 0.0987298, 0.0953984, 0.0915894, 0.086525, 0.0825155");
          }
          ecsm_waveform (19) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.158732, 0.151957, 0.143875, 0.137675, 0.131977, 0.126373, 0.120639, 0.114545, 0.107688, 0.0990665, 0.0929741");
          }
          ecsm_waveform (20) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.194641, 0.183508, 0.170457, 0.160685, 0.151922, 0.143488, 0.135108, 0.126509, 0.117225, 0.106066, 0.098463");
          }
          ecsm_waveform (21) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.265686, 0.24538, 0.221713, 0.204204, 0.188754, 0.174249, 0.160214, 0.146262, 0.131902, 0.115879, 0.105664");
          }
          ecsm_waveform (22) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.360741, 0.328, 0.289958, 0.261895, 0.237212, 0.214115, 0.191947, 0.170339, 0.148827, 0.126062, 0.112549");
          }
          ecsm_waveform (23) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.517841, 0.464455, 0.402573, 0.357046, 0.317025, 0.279631, 0.243791, 0.20897, 0.174873, 0.140482, 0.12151");
          }
          ecsm_waveform (24) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.780789, 0.692775, 0.590967, 0.516136, 0.450453, 0.389104, 0.330303, 0.273229, 0.217457, 0.162527, 0.134067");
          }
          ecsm_waveform (25) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("1.21899, 1.07323, 0.904783, 0.781167, 0.672659, 0.57136, 0.474317, 0.380156, 0.288121, 0.197826, 0.152816");
          }
          ecsm_waveform (26) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("1.94925, 1.70724, 1.42773, 1.22276, 1.0429, 0.875019, 0.714233, 0.558231, 0.405772, 0.256213, 0.182328");
          }
          ecsm_waveform (27) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.15169, 0.147517, 0.142727, 0.138729, 0.134824, 0.130845, 0.126679, 0.122175, 0.11698, 0.109824, 0.103781");
          }
          ecsm_waveform (28) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.193915, 0.186696, 0.177996, 0.17116, 0.164741, 0.158292, 0.151542, 0.144183, 0.135667, 0.124493, 0.116109");
          }
          ecsm_waveform (29) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.229714, 0.218315, 0.204831, 0.194609, 0.185334, 0.176318, 0.167186, 0.157552, 0.146743, 0.133012, 0.123018");
          }
          ecsm_waveform (30) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.300317, 0.279935, 0.256025, 0.238263, 0.222505, 0.20761, 0.193062, 0.178428, 0.162981, 0.144707, 0.132112");
          }
          ecsm_waveform (31) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.394764, 0.362021, 0.323975, 0.295889, 0.271053, 0.247685, 0.225163, 0.203058, 0.180755, 0.156269, 0.140559");
          }
          ecsm_waveform (32) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.55144, 0.498055, 0.43617, 0.390646, 0.350628, 0.313222, 0.277262, 0.242072, 0.207405, 0.171797, 0.151023");
          }
          ecsm_waveform (33) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.814133, 0.726128, 0.624316, 0.549481, 0.483801, 0.422453, 0.363632, 0.306557, 0.250428, 0.194592, 0.164875");
          }
          ecsm_waveform (34) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("1.25219, 1.10641, 0.93799, 0.81436, 0.705854, 0.604568, 0.507526, 0.413346, 0.321309, 0.230438, 0.184513");
          }
          ecsm_waveform (35) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("1.98239, 1.7403, 1.4609, 1.25584, 1.07604, 0.908176, 0.747327, 0.591283, 0.438873, 0.289285, 0.214661");
          }
          ecsm_waveform (36) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.198414, 0.192798, 0.18627, 0.180719, 0.175259, 0.169686, 0.163866, 0.157578, 0.150294, 0.139955, 0.130771");
          }
          ecsm_waveform (37) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.242923, 0.234909, 0.224992, 0.216931, 0.209159, 0.201182, 0.19268, 0.183249, 0.172148, 0.157121, 0.145191");
          }
          ecsm_waveform (38) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.278756, 0.266904, 0.252669, 0.241637, 0.231396, 0.221188, 0.210553, 0.198961, 0.185481, 0.167597, 0.153874");
          }
          ecsm_waveform (39) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.348398, 0.327756, 0.303515, 0.285374, 0.269154, 0.253636, 0.238194, 0.222189, 0.204505, 0.182118, 0.165584");
          }
          ecsm_waveform (40) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.442388, 0.409437, 0.371019, 0.342566, 0.317409, 0.29374, 0.270779, 0.24792, 0.2241, 0.19607, 0.17644");
          }
          ecsm_waveform (41) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.598594, 0.54517, 0.483052, 0.437237, 0.39688, 0.359095, 0.32274, 0.287248, 0.251866, 0.213791, 0.189469");
          }
          ecsm_waveform (42) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.860551, 0.77254, 0.670721, 0.595907, 0.530128, 0.468469, 0.409252, 0.351684, 0.2952, 0.238202, 0.205777");
          }
          ecsm_waveform (43) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("1.2981, 1.1523, 0.983901, 0.860248, 0.751763, 0.650473, 0.553378, 0.45879, 0.366159, 0.27478, 0.227379");
          }
          ecsm_waveform (44) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("2.02799, 1.78589, 1.50648, 1.30142, 1.12163, 0.953756, 0.792887, 0.636865, 0.484149, 0.333689, 0.258644");
          }
          ecsm_waveform (45) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.261924, 0.253895, 0.244622, 0.236664, 0.228788, 0.220739, 0.212347, 0.203306, 0.192829, 0.17762, 0.163487");
          }
          ecsm_waveform (46) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.309958, 0.300461, 0.288268, 0.27798, 0.267845, 0.257315, 0.245999, 0.23339, 0.218395, 0.197536, 0.1801");
          }
          ecsm_waveform (47) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.34776, 0.334806, 0.318805, 0.305935, 0.293603, 0.280973, 0.267492, 0.252497, 0.234688, 0.210444, 0.19094");
          }
          ecsm_waveform (48) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.417156, 0.39598, 0.370795, 0.351611, 0.334093, 0.316904, 0.299238, 0.280181, 0.258144, 0.228802, 0.206092");
          }
          ecsm_waveform (49) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.510184, 0.476942, 0.437989, 0.408915, 0.383002, 0.358333, 0.333955, 0.308903, 0.281413, 0.246503, 0.220354");
          }
          ecsm_waveform (50) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.665431, 0.611753, 0.549326, 0.503149, 0.462369, 0.424005, 0.386854, 0.350087, 0.312249, 0.268311, 0.237369");
          }
          ecsm_waveform (51) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.926908, 0.838702, 0.73652, 0.661297, 0.595118, 0.533159, 0.47354, 0.415295, 0.357471, 0.296441, 0.258046");
          }
          ecsm_waveform (52) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("1.36373, 1.21796, 1.04947, 0.92556, 0.816738, 0.714995, 0.61742, 0.52249, 0.429243, 0.335666, 0.283799");
          }
          ecsm_waveform (53) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("2.09281, 1.85074, 1.57128, 1.36627, 1.1864, 1.01844, 0.857213, 0.700603, 0.547354, 0.395946, 0.318297");
          }
          ecsm_waveform (54) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.347727, 0.335711, 0.322116, 0.31041, 0.298768, 0.286831, 0.274371, 0.260977, 0.245473, 0.222566, 0.200424");
          }
          ecsm_waveform (55) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.399676, 0.387689, 0.371691, 0.357749, 0.343825, 0.329289, 0.313648, 0.296189, 0.275292, 0.245434, 0.219299");
          }
          ecsm_waveform (56) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.442591, 0.427336, 0.407718, 0.391254, 0.375057, 0.358198, 0.34003, 0.319649, 0.295332, 0.261281, 0.23265");
          }
          ecsm_waveform (57) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.515325, 0.492616, 0.464895, 0.442987, 0.422284, 0.401275, 0.378973, 0.354209, 0.32483, 0.284597, 0.25212");
          }
          ecsm_waveform (58) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.609041, 0.574692, 0.533898, 0.502912, 0.474746, 0.447262, 0.419175, 0.389001, 0.354153, 0.307531, 0.270957");
          }
          ecsm_waveform (59) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("0.764842, 0.7104, 0.646539, 0.598817, 0.556257, 0.515787, 0.475985, 0.435461, 0.391436, 0.335799, 0.293764");
          }
          ecsm_waveform (60) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("1.02615, 0.93765, 0.834716, 0.758479, 0.690987, 0.627293, 0.565456, 0.504316, 0.442035, 0.371074, 0.321331");
          }
          ecsm_waveform (61) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("1.4623, 1.3163, 1.14734, 1.02307, 0.91364, 0.81098, 0.711865, 0.614548, 0.517619, 0.416703, 0.354619");
          }
          ecsm_waveform (62) {
            index_1 ("0.0675, 0.135, 0.27, 0.405, 0.54, 0.675, 0.81, 0.945, 1.08, 1.215, 1.2825");
            values ("2.19078, 1.94859, 1.66885, 1.46345, 1.28315, 1.11467, 0.952884, 0.795083, 0.639056, 0.481687, 0.396257");
          }
        }
      }
    }
  }
}
