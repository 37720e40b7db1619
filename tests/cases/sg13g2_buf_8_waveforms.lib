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
      capacitance : 0.00968996;
      rise_capacitance : 0.00968992;
      fall_capacitance : 0.00969;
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
            "0.0443656, 0.0653256, 0.0821865, 0.114734, 0.157886, 0.22903, 0.348022, 0.546252, 0.876572", \
            "0.0779131, 0.0988898, 0.115669, 0.148249, 0.191493, 0.262735, 0.381779, 0.580042, 0.910409", \
            "0.102311, 0.12559, 0.142498, 0.174927, 0.218059, 0.289245, 0.408311, 0.606547, 0.936939", \
            "0.136911, 0.164489, 0.182037, 0.214448, 0.25749, 0.328465, 0.447331, 0.64547, 0.975796", \
            "0.184069, 0.218075, 0.237808, 0.270677, 0.31333, 0.384063, 0.502762, 0.70057, 1.03064", \
            "0.24734, 0.289177, 0.31359, 0.349582, 0.392298, 0.462453, 0.580579, 0.778142, 1.10783", \
            "0.332016, 0.382337, 0.413908, 0.458289, 0.504513, 0.57511, 0.693221, 0.890545, 1.21976" \
          );
        }
        rise_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.011372, 0.032678, 0.0552272, 0.101362, 0.163601, 0.266685, 0.439409, 0.727223, 1.20694", \
            "0.0132608, 0.0331038, 0.0553549, 0.101372, 0.163586, 0.26671, 0.43927, 0.727232, 1.20682", \
            "0.0176136, 0.0357584, 0.0566945, 0.101781, 0.163682, 0.266701, 0.439396, 0.727198, 1.20693", \
            "0.0247385, 0.0417795, 0.0605723, 0.10371, 0.164703, 0.267182, 0.439475, 0.7271, 1.20695", \
            "0.0357685, 0.0534412, 0.0694437, 0.10837, 0.167249, 0.268697, 0.440533, 0.727729, 1.20687", \
            "0.052654, 0.072664, 0.087516, 0.120473, 0.174129, 0.272264, 0.442695, 0.729222, 1.20803", \
            "0.078928, 0.101854, 0.118855, 0.148294, 0.194025, 0.284139, 0.449612, 0.733772, 1.21073" \
          );
          ecsm_waveform (0) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0355189, 0.0367798, 0.0389218, 0.0408198, 0.0426111, 0.0443656, 0.0461469, 0.0480479, 0.0502938, 0.0537773, 0.0577688");
          }
          ecsm_waveform (1) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0423841, 0.0454824, 0.0507676, 0.0556261, 0.0604155, 0.0653256, 0.0705427, 0.0763583, 0.0834457, 0.0940222, 0.103785");
          }
          ecsm_waveform (2) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0455191, 0.0501042, 0.0581912, 0.0659744, 0.0738969, 0.0821865, 0.0911027, 0.101132, 0.113418, 0.131795, 0.148723");
          }
          ecsm_waveform (3) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0499256, 0.0573118, 0.0711258, 0.0850539, 0.0995029, 0.114734, 0.131176, 0.149705, 0.172488, 0.20664, 0.238151");
          }
          ecsm_waveform (4) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0547331, 0.0658582, 0.0876488, 0.11003, 0.13332, 0.157886, 0.184442, 0.214394, 0.25125, 0.306616, 0.357771");
          }
          ecsm_waveform (5) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0618645, 0.0793548, 0.114645, 0.151074, 0.189004, 0.22903, 0.27231, 0.321171, 0.38133, 0.471809, 0.555496");
          }
          ecsm_waveform (6) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0731567, 0.101631, 0.15969, 0.219654, 0.282099, 0.348022, 0.41932, 0.49982, 0.599098, 0.748425, 0.886645");
          }
          ecsm_waveform (7) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0916115, 0.138641, 0.234673, 0.333853, 0.437156, 0.546252, 0.664232, 0.797537, 0.961895, 1.20929, 1.4384");
          }
          ecsm_waveform (8) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.122245, 0.200276, 0.35959, 0.524143, 0.695547, 0.876572, 1.07237, 1.29363, 1.56653, 1.97739, 2.358");
          }
          ecsm_waveform (9) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0663689, 0.0682887, 0.0712245, 0.0736553, 0.075844, 0.0779131, 0.0799473, 0.0820699, 0.0844853, 0.0881271, 0.0922376");
          }
          ecsm_waveform (10) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0742283, 0.0780341, 0.0839478, 0.0890402, 0.0939312, 0.0988898, 0.104129, 0.109956, 0.117052, 0.127628, 0.13739");
          }
          ecsm_waveform (11) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0779283, 0.0830981, 0.0915419, 0.0994177, 0.107369, 0.115669, 0.124588, 0.13461, 0.146897, 0.165281, 0.18221");
          }
          ecsm_waveform (12) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0829661, 0.0906838, 0.104625, 0.118569, 0.133021, 0.148249, 0.164692, 0.183213, 0.205997, 0.240151, 0.271659");
          }
          ecsm_waveform (13) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0881324, 0.0994236, 0.121249, 0.143632, 0.166922, 0.191493, 0.21804, 0.248005, 0.284835, 0.340245, 0.391405");
          }
          ecsm_waveform (14) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0954913, 0.11304, 0.148337, 0.184763, 0.222689, 0.262735, 0.306006, 0.354883, 0.415047, 0.505512, 0.589209");
          }
          ecsm_waveform (15) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.106903, 0.135388, 0.193448, 0.253397, 0.315843, 0.381779, 0.453037, 0.533606, 0.632718, 0.78206, 0.920274");
          }
          ecsm_waveform (16) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.125414, 0.172443, 0.268472, 0.367662, 0.470968, 0.580042, 0.698036, 0.831294, 0.995704, 1.24315, 1.47225");
          }
          ecsm_waveform (17) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.156077, 0.234114, 0.393421, 0.557953, 0.729347, 0.910409, 1.10617, 1.3275, 1.60024, 2.01115, 2.39175");
          }
          ecsm_waveform (18) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0860676, 0.0889981, 0.0931649, 0.0965268, 0.0995179, 0.102311, 0.105014, 0.107747, 0.110779, 0.115177, 0.120323");
          }
          ecsm_waveform (19) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0960212, 0.10119, 0.108663, 0.114698, 0.120209, 0.12559, 0.131124, 0.137165, 0.144421, 0.155135, 0.164947");
          }
          ecsm_waveform (20) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.10084, 0.107388, 0.117203, 0.125717, 0.134004, 0.142498, 0.151533, 0.161595, 0.173898, 0.192282, 0.209209");
          }
          ecsm_waveform (21) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.107122, 0.116077, 0.130898, 0.145136, 0.159683, 0.174927, 0.191372, 0.209895, 0.232679, 0.266826, 0.298333");
          }
          ecsm_waveform (22) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.113181, 0.125414, 0.147746, 0.170195, 0.193492, 0.218059, 0.244615, 0.27456, 0.311428, 0.366793, 0.417951");
          }
          ecsm_waveform (23) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.121255, 0.139387, 0.174861, 0.211292, 0.249223, 0.289245, 0.332532, 0.38138, 0.441562, 0.53204, 0.61573");
          }
          ecsm_waveform (24) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.133133, 0.161901, 0.219977, 0.279933, 0.342375, 0.408311, 0.479597, 0.560132, 0.659372, 0.808686, 0.94691");
          }
          ecsm_waveform (25) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.151905, 0.198964, 0.294988, 0.394185, 0.497493, 0.606547, 0.724549, 0.857769, 1.02219, 1.26955, 1.49861");
          }
          ecsm_waveform (26) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.18261, 0.260646, 0.419952, 0.584503, 0.755907, 0.936939, 1.13274, 1.35401, 1.62688, 2.03773, 2.41834");
          }
          ecsm_waveform (27) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.113247, 0.117822, 0.123879, 0.128668, 0.13293, 0.136911, 0.140741, 0.14455, 0.148618, 0.154094, 0.159996");
          }
          ecsm_waveform (28) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.125766, 0.133235, 0.143445, 0.151287, 0.158112, 0.164489, 0.170796, 0.177451, 0.185224, 0.196455, 0.206672");
          }
          ecsm_waveform (29) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.132303, 0.141331, 0.153852, 0.163833, 0.172991, 0.182037, 0.191458, 0.201849, 0.214424, 0.233078, 0.250156");
          }
          ecsm_waveform (30) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.140723, 0.152134, 0.169004, 0.183979, 0.198914, 0.214448, 0.231112, 0.249809, 0.272714, 0.306933, 0.338444");
          }
          ecsm_waveform (31) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.148461, 0.162789, 0.1863, 0.209157, 0.232721, 0.25749, 0.284155, 0.314138, 0.351004, 0.406374, 0.457531");
          }
          ecsm_waveform (32) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.158037, 0.177539, 0.213598, 0.250333, 0.288426, 0.328465, 0.371749, 0.420599, 0.48078, 0.571258, 0.654947");
          }
          ecsm_waveform (33) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.170957, 0.200356, 0.258862, 0.318942, 0.381381, 0.447331, 0.518603, 0.59916, 0.698337, 0.847718, 0.985929");
          }
          ecsm_waveform (34) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.190182, 0.237642, 0.333904, 0.433091, 0.536399, 0.64547, 0.763437, 0.896756, 1.061, 1.30834, 1.53737");
          }
          ecsm_waveform (35) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.221137, 0.299476, 0.45881, 0.623366, 0.794773, 0.975796, 1.1716, 1.39285, 1.66576, 2.07664, 2.45724");
          }
          ecsm_waveform (36) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.149286, 0.156363, 0.165194, 0.172087, 0.178262, 0.184069, 0.189668, 0.195199, 0.200962, 0.208237, 0.215102");
          }
          ecsm_waveform (37) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.164495, 0.175352, 0.189725, 0.200527, 0.209723, 0.218075, 0.226051, 0.234133, 0.243166, 0.255705, 0.266861");
          }
          ecsm_waveform (38) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.17321, 0.186076, 0.203183, 0.21611, 0.227311, 0.237808, 0.248273, 0.259436, 0.272627, 0.291837, 0.309253");
          }
          ecsm_waveform (39) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.184709, 0.200335, 0.221564, 0.238589, 0.254555, 0.270677, 0.287741, 0.306756, 0.329934, 0.364486, 0.396191");
          }
          ecsm_waveform (40) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.195167, 0.213671, 0.240427, 0.264271, 0.28826, 0.31333, 0.340272, 0.370553, 0.407676, 0.463252, 0.514515");
          }
          ecsm_waveform (41) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.207573, 0.230531, 0.268207, 0.3053, 0.343672, 0.384063, 0.427599, 0.476653, 0.536904, 0.627465, 0.711163");
          }
          ecsm_waveform (42) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.222989, 0.254381, 0.313399, 0.373826, 0.436606, 0.502762, 0.574116, 0.654679, 0.753932, 0.903259, 1.04148");
          }
          ecsm_waveform (43) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.243732, 0.291843, 0.388492, 0.488059, 0.591478, 0.70057, 0.818568, 0.951797, 1.11622, 1.36361, 1.59268");
          }
          ecsm_waveform (44) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.275156, 0.353681, 0.513554, 0.67818, 0.849567, 1.03064, 1.22639, 1.44773, 1.72043, 2.13135, 2.51196");
          }
          ecsm_waveform (45) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.195773, 0.206673, 0.219605, 0.229654, 0.238737, 0.24734, 0.255653, 0.263845, 0.272259, 0.282487, 0.291536");
          }
          ecsm_waveform (46) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.213666, 0.229413, 0.249645, 0.264769, 0.277605, 0.289177, 0.30006, 0.310794, 0.322309, 0.337475, 0.350581");
          }
          ecsm_waveform (47) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.224875, 0.243307, 0.267229, 0.284975, 0.299992, 0.31359, 0.326592, 0.339831, 0.354745, 0.375572, 0.393977");
          }
          ecsm_waveform (48) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.240303, 0.262311, 0.291088, 0.312722, 0.331609, 0.349582, 0.367856, 0.387727, 0.411561, 0.44669, 0.478735");
          }
          ecsm_waveform (49) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.254612, 0.280011, 0.313935, 0.340949, 0.366413, 0.392298, 0.419822, 0.450561, 0.488064, 0.544051, 0.595492");
          }
          ecsm_waveform (50) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.271465, 0.301346, 0.344106, 0.382584, 0.421604, 0.462453, 0.506379, 0.555754, 0.61637, 0.70721, 0.791074");
          }
          ecsm_waveform (51) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.291605, 0.328576, 0.389894, 0.450917, 0.514108, 0.580579, 0.652272, 0.733171, 0.832589, 0.98205, 1.12035");
          }
          ecsm_waveform (52) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.316415, 0.367449, 0.464937, 0.56487, 0.668656, 0.778142, 0.896364, 1.02988, 1.19416, 1.44147, 1.67058");
          }
          ecsm_waveform (53) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.350052, 0.429561, 0.589835, 0.754958, 0.926717, 1.10783, 1.30371, 1.52497, 1.79787, 2.20873, 2.58933");
          }
          ecsm_waveform (54) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.254349, 0.271179, 0.290449, 0.305399, 0.319051, 0.332016, 0.344558, 0.356862, 0.369377, 0.384299, 0.39728");
          }
          ecsm_waveform (55) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.274924, 0.297927, 0.326447, 0.347734, 0.365911, 0.382337, 0.397731, 0.412712, 0.428301, 0.447745, 0.463731");
          }
          ecsm_waveform (56) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.288875, 0.315407, 0.349057, 0.374011, 0.395037, 0.413908, 0.431616, 0.449094, 0.467912, 0.492748, 0.513848");
          }
          ecsm_waveform (57) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.309032, 0.34041, 0.380673, 0.410398, 0.435496, 0.458289, 0.480266, 0.502951, 0.528967, 0.565938, 0.598941");
          }
          ecsm_waveform (58) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.328404, 0.36431, 0.410719, 0.445434, 0.475677, 0.504513, 0.533949, 0.566096, 0.604744, 0.661729, 0.713676");
          }
          ecsm_waveform (59) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.351586, 0.392945, 0.447723, 0.491333, 0.532763, 0.57511, 0.620192, 0.670499, 0.731862, 0.82337, 0.907542");
          }
          ecsm_waveform (60) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.379172, 0.427848, 0.497462, 0.560983, 0.625643, 0.693221, 0.765757, 0.847219, 0.947074, 1.09703, 1.23547");
          }
          ecsm_waveform (61) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.411989, 0.472298, 0.573941, 0.675567, 0.780407, 0.890545, 1.00924, 1.14303, 1.30771, 1.55539, 1.78456");
          }
          ecsm_waveform (62) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.452432, 0.53688, 0.69976, 0.865923, 1.03822, 1.21976, 1.41597, 1.63747, 1.91049, 2.32142, 2.70201");
          }
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0517208, 0.0723548, 0.0870132, 0.113694, 0.148338, 0.205125, 0.299949, 0.457787, 0.720722", \
            "0.0843965, 0.104846, 0.11954, 0.146315, 0.181032, 0.237888, 0.332742, 0.490617, 0.753561", \
            "0.109076, 0.131609, 0.146751, 0.173623, 0.208284, 0.265098, 0.35993, 0.517812, 0.780815", \
            "0.143074, 0.169238, 0.185362, 0.212909, 0.247817, 0.304676, 0.399253, 0.556952, 0.819801", \
            "0.187274, 0.218868, 0.237115, 0.265964, 0.301012, 0.357708, 0.452411, 0.610022, 0.872468", \
            "0.242717, 0.281188, 0.303427, 0.335769, 0.372003, 0.428671, 0.522857, 0.680136, 0.942733", \
            "0.309768, 0.356077, 0.384555, 0.424306, 0.465007, 0.523847, 0.618742, 0.776182, 1.0383" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.012744, 0.0296238, 0.0459498, 0.0793754, 0.125078, 0.201369, 0.329517, 0.543178, 0.899333", \
            "0.0137638, 0.0299946, 0.0461402, 0.0794343, 0.1251, 0.20138, 0.329503, 0.543184, 0.899353", \
            "0.0181267, 0.0330627, 0.0481249, 0.0803158, 0.125376, 0.201411, 0.329507, 0.543191, 0.899329", \
            "0.0253666, 0.0394818, 0.0532964, 0.083873, 0.127717, 0.202621, 0.329961, 0.543191, 0.899366", \
            "0.0365839, 0.0509452, 0.063092, 0.090552, 0.13212, 0.205583, 0.332005, 0.544487, 0.899815", \
            "0.053522, 0.069503, 0.080958, 0.104647, 0.141898, 0.211391, 0.335472, 0.547223, 0.901838", \
            "0.079541, 0.097957, 0.110921, 0.13292, 0.165031, 0.227822, 0.346084, 0.553835, 0.906232" \
          );
          ecsm_waveform (0) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0634441, 0.0608631, 0.0580337, 0.0558217, 0.0537537, 0.0517208, 0.0496696, 0.047551, 0.0452897, 0.0427178, 0.0411691");
          }
          ecsm_waveform (1) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.101106, 0.0948638, 0.0875266, 0.0820198, 0.0770811, 0.0723548, 0.0676773, 0.0629188, 0.0579028, 0.0522551, 0.0488779");
          }
          ecsm_waveform (2) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.133574, 0.123241, 0.111182, 0.102275, 0.0944143, 0.0870132, 0.0798139, 0.0726336, 0.0652323, 0.0570862, 0.0522481");
          }
          ecsm_waveform (3) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.196877, 0.17814, 0.156413, 0.140519, 0.126634, 0.113694, 0.101287, 0.0891627, 0.0770378, 0.0642253, 0.0568391");
          }
          ecsm_waveform (4) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.281164, 0.251024, 0.216236, 0.190905, 0.168835, 0.148338, 0.128758, 0.109793, 0.0911576, 0.0721639, 0.061654");
          }
          ecsm_waveform (5) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.420336, 0.371261, 0.314793, 0.273813, 0.238186, 0.205125, 0.173616, 0.143135, 0.113424, 0.0839617, 0.0684382");
          }
          ecsm_waveform (6) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.653249, 0.572381, 0.479605, 0.41239, 0.354018, 0.299949, 0.248396, 0.198592, 0.150088, 0.102563, 0.078536");
          }
          ecsm_waveform (7) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.04136, 0.90752, 0.754123, 0.643161, 0.54694, 0.457787, 0.372844, 0.290797, 0.210945, 0.132844, 0.0941691");
          }
          ecsm_waveform (8) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.68819, 1.46601, 1.21157, 1.02776, 0.868326, 0.720722, 0.580156, 0.444393, 0.312238, 0.183034, 0.119373");
          }
          ecsm_waveform (9) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0963894, 0.093787, 0.0909253, 0.0886663, 0.0865326, 0.0843965, 0.0821789, 0.0797869, 0.0771615, 0.0740041, 0.0719322");
          }
          ecsm_waveform (10) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.133674, 0.127426, 0.12008, 0.114561, 0.109603, 0.104846, 0.100118, 0.0952712, 0.0900858, 0.0840286, 0.0801306");
          }
          ecsm_waveform (11) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.166124, 0.155792, 0.14373, 0.13482, 0.126954, 0.11954, 0.112318, 0.105092, 0.0975899, 0.0891724, 0.0839655");
          }
          ecsm_waveform (12) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.229499, 0.210761, 0.189033, 0.173144, 0.159253, 0.146315, 0.133901, 0.121764, 0.109599, 0.096641, 0.0890212");
          }
          ecsm_waveform (13) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.313859, 0.283726, 0.248935, 0.223597, 0.201528, 0.181032, 0.161456, 0.142484, 0.123835, 0.104769, 0.0941051");
          }
          ecsm_waveform (14) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.453082, 0.404015, 0.347557, 0.306566, 0.270939, 0.237888, 0.206361, 0.175891, 0.146177, 0.116687, 0.101078");
          }
          ecsm_waveform (15) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.686045, 0.60519, 0.51239, 0.445178, 0.386827, 0.332742, 0.281196, 0.231387, 0.182887, 0.135357, 0.111292");
          }
          ecsm_waveform (16) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.07418, 0.940355, 0.786957, 0.675995, 0.57977, 0.490617, 0.40567, 0.323615, 0.243773, 0.165673, 0.126987");
          }
          ecsm_waveform (17) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.72104, 1.49885, 1.24443, 1.06061, 0.901165, 0.753561, 0.613001, 0.47724, 0.345075, 0.215882, 0.15222");
          }
          ecsm_waveform (18) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.12412, 0.121053, 0.117561, 0.114689, 0.111904, 0.109076, 0.10613, 0.102973, 0.0994341, 0.0950258, 0.0918892");
          }
          ecsm_waveform (19) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.161653, 0.155321, 0.14779, 0.142022, 0.136757, 0.131609, 0.126376, 0.120857, 0.114727, 0.107171, 0.102027");
          }
          ecsm_waveform (20) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.193734, 0.183389, 0.171304, 0.162339, 0.154368, 0.146751, 0.139185, 0.13146, 0.123179, 0.113365, 0.106862");
          }
          ecsm_waveform (21) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.256847, 0.238109, 0.216382, 0.200484, 0.18659, 0.173623, 0.161134, 0.148777, 0.136066, 0.12196, 0.113106");
          }
          ecsm_waveform (22) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.341114, 0.31098, 0.276188, 0.250852, 0.22878, 0.208284, 0.188697, 0.169682, 0.150812, 0.130854, 0.11907");
          }
          ecsm_waveform (23) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.480304, 0.431219, 0.37476, 0.333783, 0.298148, 0.265098, 0.233586, 0.203101, 0.17335, 0.1434, 0.126854");
          }
          ecsm_waveform (24) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.713246, 0.632392, 0.539593, 0.472387, 0.414015, 0.35993, 0.308394, 0.25859, 0.210085, 0.162455, 0.137762");
          }
          ecsm_waveform (25) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.10138, 0.967547, 0.814158, 0.7032, 0.606966, 0.517812, 0.432856, 0.350799, 0.270966, 0.192862, 0.153978");
          }
          ecsm_waveform (26) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.74826, 1.52602, 1.27165, 1.08781, 0.928375, 0.780815, 0.640211, 0.504442, 0.372319, 0.243079, 0.179391");
          }
          ecsm_waveform (27) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.163272, 0.159447, 0.154844, 0.15091, 0.147035, 0.143074, 0.138933, 0.134492, 0.129477, 0.123036, 0.118078");
          }
          ecsm_waveform (28) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.202843, 0.196019, 0.187772, 0.181316, 0.175279, 0.169238, 0.162947, 0.156127, 0.14829, 0.138179, 0.130826");
          }
          ecsm_waveform (29) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.234887, 0.22425, 0.21168, 0.202204, 0.193649, 0.185362, 0.176993, 0.168194, 0.158384, 0.146068, 0.137284");
          }
          ecsm_waveform (30) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.297545, 0.278714, 0.256738, 0.24056, 0.226315, 0.212909, 0.199842, 0.186712, 0.172865, 0.156551, 0.145475");
          }
          ecsm_waveform (31) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.381161, 0.351025, 0.316234, 0.290862, 0.268617, 0.247817, 0.227844, 0.208272, 0.188517, 0.166805, 0.152944");
          }
          ecsm_waveform (32) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.519896, 0.47081, 0.414363, 0.373377, 0.337737, 0.304676, 0.273004, 0.242121, 0.211742, 0.180466, 0.162162");
          }
          ecsm_waveform (33) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.752548, 0.671702, 0.578913, 0.511691, 0.453337, 0.399253, 0.347692, 0.297861, 0.248952, 0.200339, 0.174324");
          }
          ecsm_waveform (34) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.14054, 1.00666, 0.85328, 0.742339, 0.646105, 0.556952, 0.472018, 0.389949, 0.310089, 0.231342, 0.191466");
          }
          ecsm_waveform (35) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.78728, 1.56509, 1.31067, 1.12685, 0.967405, 0.819801, 0.679241, 0.543481, 0.411304, 0.28205, 0.21757");
          }
          ecsm_waveform (36) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.215731, 0.210662, 0.204259, 0.198621, 0.193015, 0.187274, 0.181291, 0.17489, 0.167675, 0.158188, 0.150419");
          }
          ecsm_waveform (37) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.259252, 0.251536, 0.241924, 0.234107, 0.226578, 0.218868, 0.210667, 0.20161, 0.190979, 0.176857, 0.166103");
          }
          ecsm_waveform (38) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.291473, 0.280284, 0.2668, 0.256377, 0.246722, 0.237115, 0.227124, 0.216271, 0.203708, 0.187155, 0.174723");
          }
          ecsm_waveform (39) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.353246, 0.334089, 0.311645, 0.294968, 0.28013, 0.265964, 0.251867, 0.237246, 0.221093, 0.200693, 0.185806");
          }
          ecsm_waveform (40) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.436352, 0.405965, 0.370723, 0.344883, 0.322233, 0.301012, 0.280471, 0.260005, 0.238603, 0.213338, 0.195728");
          }
          ecsm_waveform (41) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.574549, 0.525376, 0.468621, 0.427294, 0.391258, 0.357708, 0.325582, 0.294277, 0.263038, 0.229181, 0.207455");
          }
          ecsm_waveform (42) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.806289, 0.725445, 0.632655, 0.565423, 0.506865, 0.452411, 0.40041, 0.349993, 0.30065, 0.250707, 0.221988");
          }
          ecsm_waveform (43) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.19361, 1.05977, 0.906349, 0.79543, 0.699193, 0.610022, 0.524962, 0.442411, 0.361862, 0.28252, 0.24106");
          }
          ecsm_waveform (44) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.83994, 1.61775, 1.36333, 1.17951, 1.02007, 0.872468, 0.731904, 0.596084, 0.463515, 0.333317, 0.268337");
          }
          ecsm_waveform (45) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.283943, 0.276815, 0.267634, 0.2594, 0.251159, 0.242717, 0.233933, 0.22459, 0.214112, 0.200122, 0.18805");
          }
          ecsm_waveform (46) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.333449, 0.32415, 0.312067, 0.301817, 0.2917, 0.281188, 0.269905, 0.257364, 0.242564, 0.222621, 0.206772");
          }
          ecsm_waveform (47) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.36775, 0.355345, 0.339925, 0.327502, 0.315603, 0.303427, 0.290454, 0.276037, 0.258967, 0.23595, 0.218031");
          }
          ecsm_waveform (48) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.428996, 0.409262, 0.385769, 0.367948, 0.351712, 0.335769, 0.319354, 0.301631, 0.281122, 0.253865, 0.232979");
          }
          ecsm_waveform (49) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.510749, 0.480026, 0.444169, 0.417681, 0.394243, 0.372003, 0.350011, 0.327327, 0.302271, 0.270356, 0.24652");
          }
          ecsm_waveform (50) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.647667, 0.598232, 0.541062, 0.499309, 0.462781, 0.428671, 0.395795, 0.363294, 0.329671, 0.290178, 0.262233");
          }
          ecsm_waveform (51) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.878761, 0.797656, 0.704427, 0.636679, 0.577697, 0.522857, 0.470401, 0.41942, 0.368955, 0.315242, 0.280911");
          }
          ecsm_waveform (52) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.26525, 1.13136, 0.977801, 0.866504, 0.769845, 0.680136, 0.594537, 0.511614, 0.430578, 0.349483, 0.30388");
          }
          ecsm_waveform (53) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.91052, 1.6883, 1.43391, 1.25008, 1.09064, 0.942733, 0.801613, 0.665122, 0.532069, 0.401275, 0.334146");
          }
          ecsm_waveform (54) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.37071, 0.36025, 0.346814, 0.334626, 0.322365, 0.309768, 0.29667, 0.282781, 0.267273, 0.246349, 0.227629");
          }
          ecsm_waveform (55) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.427483, 0.415602, 0.399453, 0.385229, 0.37097, 0.356077, 0.340107, 0.322376, 0.301496, 0.272962, 0.249414");
          }
          ecsm_waveform (56) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.46765, 0.452796, 0.433501, 0.417242, 0.401227, 0.384555, 0.366592, 0.346498, 0.32258, 0.289975, 0.263716");
          }
          ecsm_waveform (57) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.532092, 0.510762, 0.484566, 0.463843, 0.444236, 0.424306, 0.403127, 0.379605, 0.351646, 0.3137, 0.283612");
          }
          ecsm_waveform (58) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.613252, 0.581604, 0.544088, 0.515773, 0.490106, 0.465007, 0.439228, 0.411383, 0.379057, 0.335853, 0.302154");
          }
          ecsm_waveform (59) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.748843, 0.698842, 0.640598, 0.597642, 0.559716, 0.523847, 0.488581, 0.45245, 0.412776, 0.362123, 0.323755");
          }
          ecsm_waveform (60) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.978493, 0.89713, 0.803229, 0.734699, 0.67477, 0.618742, 0.564743, 0.511563, 0.457145, 0.393995, 0.34914");
          }
          ecsm_waveform (61) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.36374, 1.2296, 1.07554, 0.963804, 0.86659, 0.776182, 0.689562, 0.605172, 0.521709, 0.434256, 0.379151");
          }
          ecsm_waveform (62) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("2.00825, 1.78586, 1.53099, 1.34669, 1.18666, 1.0383, 0.896661, 0.759384, 0.624762, 0.490121, 0.416053");
          }
        }
      }
    }
  }
}
