/* written by opal-drift characterize --corner ff_1p65V_m40C */
library (sg13g2_buf_8_ff_1p65V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.65;
  voltage_map (VDD, 1.65);
  voltage_map (VSS, 0);
  operating_conditions (ff_1p65V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.65;
  }
  default_operating_conditions : ff_1p65V_m40C;
  lu_table_template (delay_template_8x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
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
      capacitance : 0.0104929;
      rise_capacitance : 0.0104931;
      fall_capacitance : 0.0104927;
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
        cell_rise (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0244352, 0.0347677, 0.042876, 0.0583116, 0.0786937, 0.112244, 0.168316, 0.261691, 0.417273", \
            "0.0357739, 0.0465231, 0.0546281, 0.0699872, 0.0903461, 0.123902, 0.179984, 0.273376, 0.428977", \
            "0.0431752, 0.0546098, 0.0628401, 0.0782272, 0.0985502, 0.132043, 0.188104, 0.281481, 0.437039", \
            "0.0537937, 0.0663073, 0.074943, 0.0903345, 0.110571, 0.144065, 0.200045, 0.293363, 0.44891", \
            "0.0684564, 0.082437, 0.0920732, 0.108031, 0.128297, 0.161671, 0.2176, 0.310874, 0.466313", \
            "0.0877618, 0.103477, 0.114709, 0.132424, 0.153351, 0.187212, 0.243562, 0.336898, 0.49236", \
            "0.112046, 0.129723, 0.142948, 0.163915, 0.18702, 0.222211, 0.28025, 0.375737, 0.532491", \
            "0.141203, 0.161093, 0.176745, 0.202099, 0.22982, 0.26892, 0.32993, 0.429669, 0.592275" \
          );
        }
        rise_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.00606795, 0.0165009, 0.027253, 0.0495013, 0.0797421, 0.129951, 0.21408, 0.354251, 0.587877", \
            "0.00781768, 0.0175307, 0.0277639, 0.049644, 0.079757, 0.129965, 0.214095, 0.354348, 0.588094", \
            "0.0095166, 0.0189801, 0.0287415, 0.0501328, 0.0799909, 0.129993, 0.214104, 0.354332, 0.588029", \
            "0.0123509, 0.0216987, 0.0307474, 0.0511555, 0.0805635, 0.130359, 0.214275, 0.354361, 0.587926", \
            "0.0170432, 0.0264767, 0.0351033, 0.0540035, 0.0822089, 0.131266, 0.21478, 0.354709, 0.5882", \
            "0.0246223, 0.0341447, 0.0430772, 0.0607057, 0.087244, 0.134836, 0.217269, 0.356079, 0.588723", \
            "0.036758, 0.046306, 0.05598, 0.073718, 0.098466, 0.14399, 0.225392, 0.363317, 0.593742", \
            "0.056274, 0.066005, 0.076513, 0.095973, 0.120544, 0.163545, 0.242549, 0.380763, 0.611425" \
          );
          ecsm_waveform (0) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0193137, 0.0202356, 0.0215158, 0.0225552, 0.02351, 0.0244352, 0.0253711, 0.0263751, 0.0275837, 0.0295642, 0.0321089");
          }
          ecsm_waveform (1) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0227244, 0.0245342, 0.0274011, 0.029912, 0.0323245, 0.0347677, 0.0373589, 0.0402759, 0.0439019, 0.0494832, 0.0547545");
          }
          ecsm_waveform (2) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0245211, 0.02703, 0.0311853, 0.0350242, 0.0388662, 0.042876, 0.0472217, 0.0521936, 0.0584383, 0.0680661, 0.0771503");
          }
          ecsm_waveform (3) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0269769, 0.0307785, 0.0375231, 0.0441563, 0.0510218, 0.0583116, 0.0662874, 0.0754569, 0.0870244, 0.104919, 0.121792");
          }
          ecsm_waveform (4) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0295141, 0.0350148, 0.0453747, 0.0559211, 0.0669477, 0.0786937, 0.0915697, 0.106388, 0.125117, 0.154141, 0.181553");
          }
          ecsm_waveform (5) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0331008, 0.0414757, 0.0580455, 0.0751732, 0.0931164, 0.112244, 0.133219, 0.157411, 0.187996, 0.235412, 0.280332");
          }
          ecsm_waveform (6) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0385576, 0.0519402, 0.0791166, 0.10729, 0.136819, 0.168316, 0.202871, 0.242742, 0.293196, 0.371468, 0.445658");
          }
          ecsm_waveform (7) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0472564, 0.0692277, 0.114152, 0.160744, 0.209589, 0.261691, 0.318867, 0.384883, 0.468403, 0.59828, 0.721082");
          }
          ecsm_waveform (8) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0615673, 0.0979868, 0.172498, 0.249788, 0.330827, 0.417273, 0.512163, 0.621746, 0.760375, 0.975993, 1.18033");
          }
          ecsm_waveform (9) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0281065, 0.029818, 0.0318146, 0.0332797, 0.0345657, 0.0357739, 0.0369621, 0.038197, 0.0396323, 0.0419063, 0.0448456");
          }
          ecsm_waveform (10) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0321134, 0.0347269, 0.0383567, 0.0412659, 0.0439213, 0.0465231, 0.0492264, 0.0522155, 0.0558874, 0.0614886, 0.0667753");
          }
          ecsm_waveform (11) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0344162, 0.0376765, 0.0424641, 0.0465732, 0.0505569, 0.0546281, 0.0589996, 0.0639778, 0.070228, 0.0798625, 0.0889395");
          }
          ecsm_waveform (12) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.037508, 0.0419114, 0.0490613, 0.0558038, 0.0626918, 0.0699872, 0.0779633, 0.0871355, 0.0987053, 0.116586, 0.133479");
          }
          ecsm_waveform (13) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0404877, 0.046432, 0.0570054, 0.0675713, 0.0786019, 0.0903461, 0.103222, 0.118038, 0.136762, 0.165798, 0.193198");
          }
          ecsm_waveform (14) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0444209, 0.0530764, 0.0697001, 0.0868285, 0.10477, 0.123902, 0.144881, 0.16907, 0.199665, 0.247091, 0.291981");
          }
          ecsm_waveform (15) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0501181, 0.063601, 0.0907822, 0.118956, 0.148481, 0.179984, 0.214543, 0.254412, 0.304877, 0.383163, 0.457315");
          }
          ecsm_waveform (16) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0589175, 0.0809034, 0.125831, 0.172418, 0.221249, 0.273376, 0.330576, 0.396576, 0.480178, 0.609924, 0.732807");
          }
          ecsm_waveform (17) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0732501, 0.109667, 0.184189, 0.26147, 0.342484, 0.428977, 0.523906, 0.633469, 0.772283, 0.987772, 1.19197");
          }
          ecsm_waveform (18) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.03337, 0.0357031, 0.0382813, 0.0401068, 0.0416925, 0.0431752, 0.0446222, 0.0461082, 0.0477979, 0.0503794, 0.0536166");
          }
          ecsm_waveform (19) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0377574, 0.0410786, 0.0454351, 0.048798, 0.051773, 0.0546098, 0.0574863, 0.0606174, 0.0644152, 0.0701583, 0.0755412");
          }
          ecsm_waveform (20) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0404258, 0.0444234, 0.0499474, 0.0544299, 0.058623, 0.0628401, 0.0673175, 0.0723764, 0.0786889, 0.0883918, 0.0974871");
          }
          ecsm_waveform (21) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0440662, 0.0491854, 0.0568809, 0.0638383, 0.0708508, 0.0782272, 0.0862574, 0.0954435, 0.107014, 0.124893, 0.14179");
          }
          ecsm_waveform (22) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0475175, 0.0540491, 0.0649732, 0.0756843, 0.0867925, 0.0985502, 0.111425, 0.126244, 0.144964, 0.173995, 0.20142");
          }
          ecsm_waveform (23) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0518681, 0.0609115, 0.0777756, 0.0949707, 0.112921, 0.132043, 0.153026, 0.177204, 0.207768, 0.255261, 0.300083");
          }
          ecsm_waveform (24) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0578507, 0.0715882, 0.0988962, 0.127074, 0.156598, 0.188104, 0.222664, 0.262531, 0.313, 0.391292, 0.465427");
          }
          ecsm_waveform (25) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.066835, 0.0890008, 0.133937, 0.180525, 0.229361, 0.281481, 0.338676, 0.404681, 0.488268, 0.617996, 0.740937");
          }
          ecsm_waveform (26) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.081309, 0.117765, 0.192275, 0.269556, 0.35061, 0.437039, 0.531995, 0.641478, 0.780304, 0.995905, 1.20006");
          }
          ecsm_waveform (27) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0404858, 0.0438555, 0.0473724, 0.0497815, 0.0518571, 0.0537937, 0.0556753, 0.057588, 0.0597233, 0.0628769, 0.0665305");
          }
          ecsm_waveform (28) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0453436, 0.0498383, 0.0553512, 0.0594601, 0.0630117, 0.0663073, 0.0695548, 0.0729896, 0.0770499, 0.0830706, 0.0886706");
          }
          ecsm_waveform (29) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0484951, 0.0537123, 0.0605093, 0.0657399, 0.0704117, 0.074943, 0.079632, 0.0848363, 0.0912567, 0.101047, 0.110212");
          }
          ecsm_waveform (30) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0529169, 0.0593194, 0.0681839, 0.0756213, 0.0828505, 0.0903345, 0.0984352, 0.107698, 0.119339, 0.137303, 0.154241");
          }
          ecsm_waveform (31) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0571352, 0.0648786, 0.0766132, 0.087534, 0.0987225, 0.110571, 0.123524, 0.138418, 0.157177, 0.186216, 0.213631");
          }
          ecsm_waveform (32) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0622942, 0.0722628, 0.0894982, 0.106798, 0.124856, 0.144065, 0.165078, 0.189261, 0.219857, 0.26731, 0.312157");
          }
          ecsm_waveform (33) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0689472, 0.0831816, 0.110645, 0.138967, 0.168542, 0.200045, 0.234598, 0.274471, 0.32492, 0.403194, 0.477389");
          }
          ecsm_waveform (34) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0783154, 0.100637, 0.145788, 0.192407, 0.241244, 0.293363, 0.350558, 0.416564, 0.500149, 0.629873, 0.752823");
          }
          ecsm_waveform (35) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0928914, 0.129521, 0.204127, 0.281419, 0.362455, 0.44891, 0.543802, 0.653389, 0.792053, 1.00761, 1.21196");
          }
          ecsm_waveform (36) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0494656, 0.0545206, 0.0595429, 0.0628927, 0.0657714, 0.0684564, 0.0710621, 0.0736915, 0.0765861, 0.0807704, 0.0852932");
          }
          ecsm_waveform (37) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0548377, 0.0612297, 0.0685825, 0.0738532, 0.0783383, 0.082437, 0.0863841, 0.0904348, 0.0950592, 0.101708, 0.107848");
          }
          ecsm_waveform (38) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0585818, 0.0657892, 0.0746082, 0.0811556, 0.0868047, 0.0920732, 0.0973205, 0.102953, 0.109711, 0.119824, 0.129199");
          }
          ecsm_waveform (39) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0640371, 0.0725518, 0.0836244, 0.0922414, 0.100141, 0.108031, 0.116394, 0.125844, 0.137628, 0.155704, 0.172687");
          }
          ecsm_waveform (40) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0693475, 0.0793093, 0.0930004, 0.104682, 0.116235, 0.128297, 0.141393, 0.156368, 0.175209, 0.20433, 0.231771");
          }
          ecsm_waveform (41) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0758559, 0.0878938, 0.106434, 0.124129, 0.142366, 0.161671, 0.182769, 0.207048, 0.2377, 0.285198, 0.330103");
          }
          ecsm_waveform (42) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0839162, 0.0996597, 0.127807, 0.1563, 0.185992, 0.2176, 0.252249, 0.292134, 0.342588, 0.42095, 0.495029");
          }
          ecsm_waveform (43) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0943811, 0.117541, 0.162981, 0.209753, 0.258718, 0.310874, 0.368092, 0.434074, 0.517689, 0.64747, 0.770207");
          }
          ecsm_waveform (44) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.109574, 0.146588, 0.221399, 0.298812, 0.379876, 0.466313, 0.561264, 0.670762, 0.809599, 1.02519, 1.22929");
          }
          ecsm_waveform (45) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0596148, 0.0674159, 0.0748407, 0.0796919, 0.0838647, 0.0877618, 0.0915394, 0.0953304, 0.099463, 0.105396, 0.111537");
          }
          ecsm_waveform (46) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0655228, 0.0749381, 0.0851555, 0.0922057, 0.0981224, 0.103477, 0.108568, 0.113676, 0.1193, 0.127021, 0.134019");
          }
          ecsm_waveform (47) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0699285, 0.0803146, 0.0922544, 0.100816, 0.108079, 0.114709, 0.121108, 0.127718, 0.135332, 0.146305, 0.156262");
          }
          ecsm_waveform (48) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0766473, 0.0885214, 0.103124, 0.113998, 0.123453, 0.132424, 0.141557, 0.151578, 0.163829, 0.182359, 0.199647");
          }
          ecsm_waveform (49) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0833927, 0.096908, 0.114352, 0.12796, 0.14059, 0.153351, 0.166969, 0.182385, 0.201596, 0.231034, 0.258684");
          }
          ecsm_waveform (50) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0917885, 0.107598, 0.129363, 0.148324, 0.167327, 0.187212, 0.208753, 0.233343, 0.264199, 0.311861, 0.35677");
          }
          ecsm_waveform (51) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.10219, 0.1214, 0.151722, 0.181212, 0.211565, 0.243562, 0.278431, 0.318472, 0.368991, 0.44737, 0.521604");
          }
          ecsm_waveform (52) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.11504, 0.140656, 0.187751, 0.235324, 0.284599, 0.336898, 0.394201, 0.460295, 0.54383, 0.673749, 0.796603");
          }
          ecsm_waveform (53) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.131999, 0.170709, 0.24686, 0.324578, 0.405774, 0.49236, 0.587303, 0.696811, 0.835583, 1.05119, 1.25543");
          }
          ecsm_waveform (54) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.069114, 0.081388, 0.092672, 0.099945, 0.106199, 0.112046, 0.117689, 0.123324, 0.12943, 0.138201, 0.147026");
          }
          ecsm_waveform (55) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.075526, 0.089783, 0.104472, 0.114262, 0.1224, 0.129723, 0.136632, 0.143459, 0.150778, 0.160396, 0.168691");
          }
          ecsm_waveform (56) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.080625, 0.096092, 0.112884, 0.124478, 0.134181, 0.142948, 0.151272, 0.15963, 0.168864, 0.181554, 0.192789");
          }
          ecsm_waveform (57) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.088782, 0.106037, 0.126025, 0.140436, 0.15269, 0.163915, 0.174852, 0.186311, 0.199743, 0.21937, 0.237322");
          }
          ecsm_waveform (58) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.097304, 0.116475, 0.139897, 0.157316, 0.172512, 0.18702, 0.20189, 0.218283, 0.238363, 0.268704, 0.296942");
          }
          ecsm_waveform (59) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.108179, 0.130022, 0.158136, 0.180253, 0.201043, 0.222211, 0.244835, 0.270394, 0.302126, 0.350692, 0.396166");
          }
          ecsm_waveform (60) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.121867, 0.147512, 0.183143, 0.21487, 0.246857, 0.28025, 0.316262, 0.35726, 0.408535, 0.48751, 0.5618");
          }
          ecsm_waveform (61) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.138765, 0.170171, 0.221089, 0.271003, 0.322114, 0.375737, 0.433902, 0.500494, 0.584406, 0.714317, 0.837122");
          }
          ecsm_waveform (62) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.15975, 0.20257, 0.282558, 0.362767, 0.445319, 0.532491, 0.627693, 0.737348, 0.8763, 1.09173, 1.29594");
          }
          ecsm_waveform (63) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.073884, 0.093676, 0.111349, 0.122579, 0.132228, 0.141203, 0.149825, 0.158383, 0.167623, 0.180952, 0.194122");
          }
          ecsm_waveform (64) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.08078, 0.102988, 0.12481, 0.138943, 0.15061, 0.161093, 0.170955, 0.180619, 0.190815, 0.20393, 0.215088");
          }
          ecsm_waveform (65) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.086581, 0.110337, 0.134829, 0.151146, 0.164647, 0.176745, 0.188118, 0.199332, 0.211342, 0.227044, 0.240282");
          }
          ecsm_waveform (66) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.09629, 0.122322, 0.150793, 0.170555, 0.18713, 0.202099, 0.216342, 0.230722, 0.246766, 0.26902, 0.288624");
          }
          ecsm_waveform (67) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.106887, 0.135268, 0.167947, 0.191478, 0.211484, 0.22982, 0.247714, 0.266486, 0.288491, 0.320659, 0.350051");
          }
          ecsm_waveform (68) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.120902, 0.152481, 0.190954, 0.219645, 0.24479, 0.26892, 0.29373, 0.321098, 0.354499, 0.404811, 0.451575");
          }
          ecsm_waveform (69) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.138995, 0.175128, 0.221744, 0.25884, 0.294036, 0.32993, 0.368167, 0.41116, 0.464293, 0.545362, 0.621022");
          }
          ecsm_waveform (70) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.161667, 0.204308, 0.264348, 0.318546, 0.37307, 0.429669, 0.490441, 0.559302, 0.645111, 0.776857, 0.900529");
          }
          ecsm_waveform (71) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.189781, 0.242596, 0.329844, 0.415101, 0.501794, 0.592275, 0.690042, 0.801422, 0.941269, 1.15763, 1.36184");
          }
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0267962, 0.0369627, 0.0444079, 0.0578978, 0.0753442, 0.103918, 0.151609, 0.231012, 0.363289", \
            "0.0387263, 0.049174, 0.0566757, 0.0701654, 0.0876063, 0.116178, 0.163878, 0.243283, 0.375555", \
            "0.0465824, 0.0575852, 0.0653491, 0.0790445, 0.0965189, 0.125034, 0.172697, 0.252076, 0.384349", \
            "0.0578585, 0.0697052, 0.077896, 0.0917942, 0.109311, 0.137921, 0.185546, 0.264846, 0.397051", \
            "0.0736941, 0.0867562, 0.0957902, 0.110411, 0.128127, 0.156667, 0.204267, 0.283661, 0.415755", \
            "0.0951806, 0.109841, 0.120181, 0.136515, 0.155188, 0.184365, 0.232399, 0.311813, 0.44397", \
            "0.123503, 0.140108, 0.152238, 0.171415, 0.192443, 0.223474, 0.273389, 0.354962, 0.488506", \
            "0.160231, 0.179124, 0.19361, 0.216753, 0.241984, 0.277321, 0.331007, 0.417291, 0.556974" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.00641503, 0.0150977, 0.0234711, 0.0407294, 0.0644465, 0.104156, 0.170929, 0.282344, 0.468035", \
            "0.00807825, 0.0161601, 0.0241016, 0.0409622, 0.0645239, 0.10416, 0.170931, 0.282326, 0.46801", \
            "0.0098965, 0.0177859, 0.0254498, 0.041839, 0.0649938, 0.104329, 0.17095, 0.282326, 0.468055", \
            "0.012785, 0.0204788, 0.0276935, 0.0433131, 0.0660118, 0.104975, 0.171307, 0.282432, 0.468033", \
            "0.0174198, 0.025094, 0.0320379, 0.0465438, 0.0680873, 0.106197, 0.172108, 0.282952, 0.468346", \
            "0.0248681, 0.0327058, 0.0397686, 0.0535263, 0.0737035, 0.110309, 0.174805, 0.284655, 0.469222", \
            "0.036736, 0.044982, 0.052511, 0.066461, 0.085559, 0.120507, 0.183755, 0.292208, 0.474363", \
            "0.055864, 0.064797, 0.073214, 0.088408, 0.107687, 0.141147, 0.202769, 0.311367, 0.493722" \
          );
          ecsm_waveform (0) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0331465, 0.0314928, 0.0299403, 0.0288195, 0.0277975, 0.0267962, 0.0257788, 0.0247094, 0.0235252, 0.0220335, 0.0209814");
          }
          ecsm_waveform (1) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0524573, 0.0487877, 0.0447236, 0.0418397, 0.0393322, 0.0369627, 0.0346182, 0.0322117, 0.0296259, 0.0266077, 0.0246945");
          }
          ecsm_waveform (2) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0698853, 0.0637252, 0.0569162, 0.0521714, 0.0481356, 0.0444079, 0.0408058, 0.0372029, 0.0334451, 0.029202, 0.026574");
          }
          ecsm_waveform (3) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.104052, 0.092732, 0.0802654, 0.0716725, 0.0644587, 0.0578978, 0.0516799, 0.0456243, 0.039536, 0.0329953, 0.029116");
          }
          ecsm_waveform (4) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.14961, 0.131287, 0.111164, 0.0973506, 0.0858021, 0.0753442, 0.0654984, 0.0560271, 0.0467178, 0.0371255, 0.0316999");
          }
          ecsm_waveform (5) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.224861, 0.194909, 0.162083, 0.139605, 0.120862, 0.103918, 0.0880059, 0.0727476, 0.0579268, 0.0431631, 0.0352539");
          }
          ecsm_waveform (6) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.350801, 0.301348, 0.247215, 0.210236, 0.179426, 0.151609, 0.125502, 0.100513, 0.0762863, 0.05256, 0.0404503");
          }
          ecsm_waveform (7) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.56067, 0.478695, 0.389062, 0.327858, 0.276959, 0.231012, 0.187917, 0.146672, 0.106717, 0.0677386, 0.0483806");
          }
          ecsm_waveform (8) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.910462, 0.774255, 0.625417, 0.523885, 0.439452, 0.363289, 0.291886, 0.223534, 0.157382, 0.0928312, 0.0610404");
          }
          ecsm_waveform (9) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0461638, 0.0442873, 0.0425114, 0.0411938, 0.0399619, 0.0387263, 0.0374399, 0.0360492, 0.0344331, 0.032187, 0.0303577");
          }
          ecsm_waveform (10) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0649698, 0.0612771, 0.0571771, 0.0542441, 0.0516618, 0.049174, 0.0466493, 0.0439891, 0.041017, 0.0372979, 0.0346559");
          }
          ecsm_waveform (11) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.082246, 0.0760827, 0.0692658, 0.064507, 0.0604481, 0.0566757, 0.0529915, 0.0492291, 0.0451642, 0.0403039, 0.0370019");
          }
          ecsm_waveform (12) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.116333, 0.105013, 0.0925458, 0.0839524, 0.0767359, 0.0701654, 0.0639275, 0.0578185, 0.0515836, 0.0445813, 0.0401208");
          }
          ecsm_waveform (13) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.161876, 0.143554, 0.12343, 0.109613, 0.0980658, 0.0876063, 0.077759, 0.0682722, 0.0589058, 0.0490385, 0.0431271");
          }
          ecsm_waveform (14) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.237127, 0.207176, 0.174335, 0.151873, 0.133122, 0.116178, 0.100263, 0.0850083, 0.0701756, 0.0552948, 0.0470437");
          }
          ecsm_waveform (15) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.363076, 0.313623, 0.259485, 0.222509, 0.191694, 0.163878, 0.13777, 0.112777, 0.0885539, 0.0647961, 0.052519");
          }
          ecsm_waveform (16) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.57295, 0.49096, 0.401318, 0.340143, 0.289225, 0.243283, 0.200183, 0.15895, 0.118992, 0.0800087, 0.0605948");
          }
          ecsm_waveform (17) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.922737, 0.786546, 0.637674, 0.536171, 0.451717, 0.375555, 0.304161, 0.235829, 0.169664, 0.105109, 0.0733089");
          }
          ecsm_waveform (18) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0554923, 0.0532811, 0.0511734, 0.0495871, 0.048091, 0.0465824, 0.0450062, 0.0432922, 0.0412769, 0.0383768, 0.0359001");
          }
          ecsm_waveform (19) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.074272, 0.0704612, 0.0661879, 0.0630783, 0.0602974, 0.0575852, 0.0548015, 0.0518113, 0.048402, 0.0439691, 0.040648");
          }
          ecsm_waveform (20) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.091499, 0.0852893, 0.0783653, 0.0734957, 0.069298, 0.0653491, 0.0614386, 0.0573855, 0.0529155, 0.0473458, 0.0433622");
          }
          ecsm_waveform (21) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.125373, 0.114051, 0.101582, 0.0929732, 0.0857157, 0.0790445, 0.0726542, 0.0663236, 0.0597427, 0.0521223, 0.046991");
          }
          ecsm_waveform (22) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.170803, 0.152481, 0.132353, 0.11854, 0.106986, 0.0965189, 0.08663, 0.0769946, 0.0673587, 0.0569464, 0.0504317");
          }
          ecsm_waveform (23) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.245982, 0.216031, 0.183198, 0.160727, 0.141979, 0.125034, 0.109119, 0.093846, 0.0788687, 0.0635438, 0.0547638");
          }
          ecsm_waveform (24) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.371895, 0.32244, 0.268308, 0.231323, 0.200514, 0.172697, 0.14659, 0.121591, 0.0973582, 0.0733387, 0.0606037");
          }
          ecsm_waveform (25) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.581743, 0.499755, 0.410109, 0.348938, 0.298018, 0.252076, 0.208975, 0.167744, 0.127784, 0.0887628, 0.0690064");
          }
          ecsm_waveform (26) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.931517, 0.795302, 0.646472, 0.54492, 0.460513, 0.384349, 0.312935, 0.244599, 0.178418, 0.113889, 0.0819855");
          }
          ecsm_waveform (27) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0691703, 0.0663909, 0.0637395, 0.0617227, 0.0598032, 0.0578585, 0.0558224, 0.0535997, 0.0509545, 0.0470164, 0.0434986");
          }
          ecsm_waveform (28) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0878559, 0.0838513, 0.0792992, 0.0759044, 0.0727973, 0.0697052, 0.066474, 0.0629427, 0.0588204, 0.0532369, 0.0488066");
          }
          ecsm_waveform (29) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.104964, 0.098645, 0.091575, 0.0865342, 0.0821217, 0.077896, 0.0736186, 0.0690649, 0.0638815, 0.0571387, 0.0520321");
          }
          ecsm_waveform (30) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.138696, 0.127306, 0.114724, 0.105995, 0.0986032, 0.0917942, 0.0852062, 0.0785528, 0.071411, 0.0626717, 0.0564042");
          }
          ecsm_waveform (31) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.18398, 0.165656, 0.145476, 0.131576, 0.119913, 0.109311, 0.099264, 0.0894544, 0.0794644, 0.0681427, 0.0605199");
          }
          ecsm_waveform (32) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.258974, 0.229022, 0.196194, 0.173716, 0.154957, 0.137921, 0.121858, 0.106407, 0.0912194, 0.0753069, 0.0655795");
          }
          ecsm_waveform (33) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.384745, 0.335291, 0.281152, 0.244178, 0.213362, 0.185546, 0.159434, 0.134307, 0.109845, 0.0854894, 0.0720792");
          }
          ecsm_waveform (34) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.59451, 0.512535, 0.422894, 0.361696, 0.310794, 0.264846, 0.22175, 0.180499, 0.140462, 0.101086, 0.0809775");
          }
          ecsm_waveform (35) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.944234, 0.808043, 0.65917, 0.557668, 0.473213, 0.397051, 0.325658, 0.257331, 0.191137, 0.12641, 0.0942055");
          }
          ecsm_waveform (36) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.0889582, 0.0852082, 0.0816595, 0.0789451, 0.0763411, 0.0736941, 0.070917, 0.067881, 0.0642397, 0.0586285, 0.0534047");
          }
          ecsm_waveform (37) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.107633, 0.103262, 0.0981606, 0.0942196, 0.090515, 0.0867562, 0.082767, 0.0783424, 0.0730666, 0.0656121, 0.0593733");
          }
          ecsm_waveform (38) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.124933, 0.118384, 0.110945, 0.105505, 0.100609, 0.0957902, 0.0907805, 0.0853063, 0.0789075, 0.0702341, 0.0632638");
          }
          ecsm_waveform (39) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.158363, 0.146895, 0.134153, 0.12523, 0.117581, 0.110411, 0.103312, 0.0959108, 0.0876091, 0.0768668, 0.0686873");
          }
          ecsm_waveform (40) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.203364, 0.18496, 0.164689, 0.150696, 0.138913, 0.128127, 0.11779, 0.107488, 0.0966013, 0.0834003, 0.0738232");
          }
          ecsm_waveform (41) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.278231, 0.248214, 0.215273, 0.192686, 0.173793, 0.156667, 0.14049, 0.124805, 0.109077, 0.0916851, 0.0800634");
          }
          ecsm_waveform (42) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.403781, 0.354318, 0.300191, 0.263152, 0.232229, 0.204267, 0.177989, 0.152753, 0.128083, 0.102815, 0.0878298");
          }
          ecsm_waveform (43) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.613343, 0.531368, 0.441702, 0.380545, 0.32961, 0.283661, 0.240423, 0.198972, 0.15875, 0.119019, 0.0978344");
          }
          ecsm_waveform (44) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.962921, 0.826705, 0.677873, 0.576322, 0.491915, 0.415755, 0.344344, 0.275966, 0.209526, 0.144563, 0.111853");
          }
          ecsm_waveform (45) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.116871, 0.111515, 0.106491, 0.102657, 0.0989562, 0.0951806, 0.0912133, 0.0868737, 0.081623, 0.073347, 0.0653456");
          }
          ecsm_waveform (46) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.135524, 0.130482, 0.124364, 0.119448, 0.114714, 0.109841, 0.104619, 0.0987612, 0.0916582, 0.0812048, 0.0720123");
          }
          ecsm_waveform (47) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.153656, 0.146579, 0.138306, 0.131996, 0.12612, 0.120181, 0.113883, 0.106885, 0.098537, 0.0867083, 0.0767297");
          }
          ecsm_waveform (48) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.18747, 0.175695, 0.162436, 0.152941, 0.144583, 0.136515, 0.128253, 0.119312, 0.10891, 0.0948508, 0.0835509");
          }
          ecsm_waveform (49) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.232499, 0.213913, 0.193288, 0.178894, 0.166613, 0.155188, 0.143986, 0.13243, 0.119584, 0.102939, 0.090124");
          }
          ecsm_waveform (50) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.307202, 0.277132, 0.244024, 0.221191, 0.201957, 0.184365, 0.16756, 0.150968, 0.133714, 0.113121, 0.0981351");
          }
          ecsm_waveform (51) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.4326, 0.383076, 0.328824, 0.29166, 0.260597, 0.232399, 0.2057, 0.179798, 0.154018, 0.126223, 0.107987");
          }
          ecsm_waveform (52) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.642018, 0.560037, 0.470296, 0.408997, 0.357939, 0.311813, 0.268427, 0.226646, 0.185641, 0.144054, 0.120184");
          }
          ecsm_waveform (53) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.991316, 0.855091, 0.706285, 0.604741, 0.520275, 0.44397, 0.372372, 0.303781, 0.237063, 0.170795, 0.136093");
          }
          ecsm_waveform (54) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.155475, 0.147545, 0.140128, 0.134515, 0.129078, 0.123503, 0.117633, 0.111197, 0.103392, 0.090788, 0.078197");
          }
          ecsm_waveform (55) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.174154, 0.16774, 0.159789, 0.153218, 0.146786, 0.140108, 0.132909, 0.124794, 0.114807, 0.099578, 0.085577");
          }
          ecsm_waveform (56) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.193479, 0.185383, 0.17551, 0.167615, 0.160038, 0.152238, 0.143859, 0.134446, 0.122999, 0.106134, 0.091204");
          }
          ecsm_waveform (57) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.229046, 0.216539, 0.202059, 0.19124, 0.181328, 0.171415, 0.160958, 0.149374, 0.135598, 0.116189, 0.099782");
          }
          ecsm_waveform (58) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.275009, 0.255839, 0.234258, 0.218853, 0.205369, 0.192443, 0.179296, 0.165143, 0.148699, 0.1264, 0.10829");
          }
          ecsm_waveform (59) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.350931, 0.320345, 0.286351, 0.262592, 0.242305, 0.223474, 0.205131, 0.186415, 0.165844, 0.139345, 0.118832");
          }
          ecsm_waveform (60) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.477487, 0.427697, 0.372823, 0.334874, 0.30281, 0.273389, 0.245229, 0.21751, 0.189068, 0.155828, 0.131769");
          }
          ecsm_waveform (61) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.687284, 0.60522, 0.515308, 0.453692, 0.402036, 0.354962, 0.310217, 0.266582, 0.2231, 0.177071, 0.14762");
          }
          ecsm_waveform (62) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("1.03662, 0.90037, 0.751365, 0.649751, 0.565087, 0.488506, 0.416213, 0.346205, 0.277002, 0.206651, 0.167332");
          }
          ecsm_waveform (63) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.208601, 0.196559, 0.185303, 0.176871, 0.168676, 0.160231, 0.151294, 0.141457, 0.129439, 0.109719, 0.089429");
          }
          ecsm_waveform (64) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.227488, 0.218367, 0.207238, 0.197927, 0.188723, 0.179124, 0.168763, 0.157033, 0.142441, 0.119443, 0.097466");
          }
          ecsm_waveform (65) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.248362, 0.238237, 0.22544, 0.214833, 0.204436, 0.19361, 0.181893, 0.168622, 0.152226, 0.127165, 0.104052");
          }
          ecsm_waveform (66) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.287162, 0.273111, 0.256076, 0.242643, 0.22986, 0.216753, 0.202695, 0.186896, 0.167668, 0.13954, 0.114637");
          }
          ecsm_waveform (67) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.335735, 0.315363, 0.291747, 0.274134, 0.258042, 0.241984, 0.22508, 0.206365, 0.18406, 0.152546, 0.125655");
          }
          ecsm_waveform (68) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.4144, 0.382645, 0.346803, 0.321161, 0.298738, 0.277321, 0.25566, 0.232484, 0.205656, 0.169327, 0.139636");
          }
          ecsm_waveform (69) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.545084, 0.494034, 0.437146, 0.397169, 0.362895, 0.331007, 0.299979, 0.268531, 0.234377, 0.190826, 0.157076");
          }
          ecsm_waveform (70) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("0.759731, 0.67671, 0.584972, 0.521245, 0.467164, 0.417291, 0.369336, 0.321974, 0.273605, 0.218129, 0.178443");
          }
          ecsm_waveform (71) {
            index_1 ("0.0825, 0.165, 0.33, 0.495, 0.66, 0.825, 0.99, 1.155, 1.32, 1.485, 1.5675");
            values ("1.11223, 0.975741, 0.825964, 0.722957, 0.636301, 0.556974, 0.48118, 0.406824, 0.332242, 0.253729, 0.204642");
          }
        }
      }
    }
  }
}
