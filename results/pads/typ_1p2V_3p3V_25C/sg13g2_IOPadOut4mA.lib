/* written by opal-drift characterize --corner typ_1p2V_3p3V_25C */
/* the antenna diodes (dantenna) of this pad were simulated with the transit time of their models set to zero, because the kit's models stall every pad transient in ngspice; method document, section Pads */
library (sg13g2_IOPadOut4mA_typ_1p2V_3p3V_25C) {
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
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (vdd, 1.2);
  voltage_map (iovdd, 3.3);
  voltage_map (vss, 0);
  voltage_map (iovss, 0);
  operating_conditions (typ_1p2V_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p2V_3p3V_25C;
  lu_table_template (delay_template_7x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("1, 2, 3, 4, 7, 10");
  }
  cell (sg13g2_IOPadOut4mA) {
    area : 14400;
    pad_cell : true;
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : vdd;
    }
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : iovdd;
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : vss;
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : iovss;
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0393423;
      rise_capacitance : 0.0401943;
      fall_capacitance : 0.0384903;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_capacitance : 10;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.31582, 1.75217, 2.1848, 2.61625, 3.90888, 5.201", \
            "1.34534, 1.7817, 2.21432, 2.64581, 3.93856, 5.23053", \
            "1.37656, 1.81295, 2.24554, 2.67703, 3.96983, 5.26147", \
            "1.45345, 1.88982, 2.32241, 2.75389, 4.04672, 5.33862", \
            "1.6082, 2.04457, 2.47719, 2.90869, 4.20142, 5.49322", \
            "1.91761, 2.35396, 2.78656, 3.21808, 4.51071, 5.80252", \
            "2.51454, 2.95091, 3.38353, 3.81502, 5.10776, 6.39974" \
          );
        }
        rise_transition (delay_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.03295, 1.91784, 2.80919, 3.70165, 6.38112, 9.06177", \
            "1.03296, 1.91783, 2.80919, 3.70143, 6.38118, 9.06176", \
            "1.03298, 1.91797, 2.8092, 3.70146, 6.38112, 9.06121", \
            "1.03295, 1.91781, 2.80916, 3.70166, 6.38107, 9.06164", \
            "1.03284, 1.91807, 2.80919, 3.70178, 6.38083, 9.06112", \
            "1.03285, 1.9179, 2.80916, 3.70178, 6.38105, 9.06122", \
            "1.03284, 1.91786, 2.80919, 3.70178, 6.38078, 9.06176" \
          );
          ecsm_waveform (0) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("0.858957, 0.918561, 1.01811, 1.11434, 1.21283, 1.31582, 1.42661, 1.55208, 1.70886, 1.95151, 2.18141");
          }
          ecsm_waveform (1) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("0.916515, 1.01145, 1.19073, 1.37211, 1.55825, 1.75217, 1.95986, 2.19372, 2.48425, 2.92929, 3.34769");
          }
          ecsm_waveform (2) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("0.964185, 1.09731, 1.35982, 1.62655, 1.90007, 2.1848, 2.4893, 2.83204, 3.25682, 3.90651, 4.51586");
          }
          ecsm_waveform (3) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.00848, 1.18158, 1.52792, 1.87992, 2.24072, 2.61625, 3.01793, 3.46946, 4.02842, 4.88323, 5.68449");
          }
          ecsm_waveform (4) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.13556, 1.43216, 2.03019, 2.63787, 3.26078, 3.90888, 4.60187, 5.38013, 6.34289, 7.81328, 9.19093");
          }
          ecsm_waveform (5) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.26057, 1.68177, 2.53143, 3.39496, 4.2801, 5.201, 6.18462, 7.28982, 8.65634, 10.7435, 12.6979");
          }
          ecsm_waveform (6) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("0.888482, 0.948086, 1.04764, 1.14387, 1.24235, 1.34534, 1.45613, 1.58161, 1.7384, 1.98104, 2.21094");
          }
          ecsm_waveform (7) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("0.946041, 1.04098, 1.22026, 1.40163, 1.58777, 1.7817, 1.98938, 2.22325, 2.51377, 2.9588, 3.37719");
          }
          ecsm_waveform (8) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("0.993711, 1.12684, 1.38935, 1.65608, 1.9296, 2.21432, 2.51884, 2.86157, 3.28634, 3.93603, 4.54539");
          }
          ecsm_waveform (9) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.03801, 1.2111, 1.55745, 1.90945, 2.27027, 2.64581, 3.04742, 3.49895, 4.05804, 4.91254, 5.71406");
          }
          ecsm_waveform (10) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.16509, 1.46169, 2.05972, 2.66744, 3.29037, 3.93856, 4.63129, 5.40959, 6.37204, 7.84287, 9.22057");
          }
          ecsm_waveform (11) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.2901, 1.7113, 2.56096, 3.42448, 4.30963, 5.23053, 6.21415, 7.31935, 8.68587, 10.7731, 12.7274");
          }
          ecsm_waveform (12) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("0.919701, 0.979307, 1.07886, 1.17509, 1.27357, 1.37656, 1.48736, 1.61281, 1.76964, 2.01228, 2.24218");
          }
          ecsm_waveform (13) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("0.977265, 1.0722, 1.25148, 1.43285, 1.619, 1.81295, 2.02054, 2.25454, 2.54498, 2.99017, 3.40849");
          }
          ecsm_waveform (14) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.02493, 1.15806, 1.42056, 1.6873, 1.96082, 2.24554, 2.55004, 2.89278, 3.31756, 3.96726, 4.57659");
          }
          ecsm_waveform (15) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.06923, 1.24232, 1.58867, 1.94067, 2.30148, 2.67703, 3.07865, 3.53018, 4.08925, 4.94379, 5.74528");
          }
          ecsm_waveform (16) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.19631, 1.49291, 2.09092, 2.69866, 3.32163, 3.96983, 4.66246, 5.44061, 6.40366, 7.87403, 9.25201");
          }
          ecsm_waveform (17) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.32132, 1.74252, 2.5922, 3.45563, 4.34069, 5.26147, 6.24575, 7.35077, 8.71741, 10.8037, 12.759");
          }
          ecsm_waveform (18) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("0.996606, 1.05621, 1.15576, 1.25198, 1.35047, 1.45345, 1.56423, 1.68967, 1.84655, 2.08916, 2.31904");
          }
          ecsm_waveform (19) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.05416, 1.14909, 1.32837, 1.50975, 1.69589, 1.88982, 2.09749, 2.33138, 2.62189, 3.06691, 3.48538");
          }
          ecsm_waveform (20) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.10183, 1.23495, 1.49746, 1.7642, 2.03769, 2.32241, 2.627, 2.96965, 3.3944, 4.04411, 4.65334");
          }
          ecsm_waveform (21) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.14613, 1.31922, 1.66556, 2.01756, 2.37836, 2.75389, 3.15558, 3.60711, 4.16606, 5.02088, 5.82214");
          }
          ecsm_waveform (22) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.2732, 1.56981, 2.16782, 2.77556, 3.39852, 4.04672, 4.73939, 5.51755, 6.48058, 7.95088, 9.3289");
          }
          ecsm_waveform (23) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.39821, 1.81941, 2.66909, 3.53259, 4.41774, 5.33862, 6.32251, 7.42736, 8.7943, 10.8811, 12.8358");
          }
          ecsm_waveform (24) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.15136, 1.21096, 1.3105, 1.40673, 1.50522, 1.6082, 1.71897, 1.84446, 2.00127, 2.2438, 2.47382");
          }
          ecsm_waveform (25) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.20891, 1.30384, 1.48312, 1.6645, 1.85064, 2.04457, 2.25225, 2.48611, 2.77664, 3.22191, 3.64012");
          }
          ecsm_waveform (26) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.25658, 1.3897, 1.65221, 1.91894, 2.19246, 2.47719, 2.7817, 3.12443, 3.54921, 4.1989, 4.80825");
          }
          ecsm_waveform (27) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.30088, 1.47397, 1.82031, 2.17229, 2.53315, 2.90869, 3.31034, 3.76188, 4.32103, 5.17575, 5.97691");
          }
          ecsm_waveform (28) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.42795, 1.72456, 2.32258, 2.93028, 3.55325, 4.20142, 4.89423, 5.67243, 6.63539, 8.10539, 9.48361");
          }
          ecsm_waveform (29) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.55296, 1.97416, 2.82385, 3.68731, 4.57241, 5.49322, 6.4774, 7.58236, 8.94913, 11.0353, 12.9908");
          }
          ecsm_waveform (30) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.46076, 1.52036, 1.61991, 1.71614, 1.81463, 1.91761, 2.02838, 2.15386, 2.31068, 2.55321, 2.78322");
          }
          ecsm_waveform (31) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.51831, 1.61325, 1.79253, 1.9739, 2.16005, 2.35396, 2.56168, 2.79558, 3.08597, 3.53115, 3.94953");
          }
          ecsm_waveform (32) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.56598, 1.69911, 1.96162, 2.22836, 2.50185, 2.78656, 3.09115, 3.4338, 3.85856, 4.50827, 5.11751");
          }
          ecsm_waveform (33) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.61028, 1.78337, 2.12972, 2.4817, 2.84255, 3.21808, 3.61975, 4.07129, 4.63042, 5.48516, 6.28632");
          }
          ecsm_waveform (34) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.73736, 2.03396, 2.63199, 3.23966, 3.86259, 4.51071, 5.20367, 5.98192, 6.94471, 8.41502, 9.79279");
          }
          ecsm_waveform (35) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.86237, 2.28357, 3.13326, 3.99667, 4.88174, 5.80252, 6.7868, 7.89182, 9.25846, 11.3448, 13.3");
          }
          ecsm_waveform (36) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("2.0577, 2.1173, 2.21685, 2.31308, 2.41157, 2.51454, 2.62532, 2.7508, 2.90762, 3.15014, 3.38016");
          }
          ecsm_waveform (37) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("2.11525, 2.21019, 2.38947, 2.57084, 2.757, 2.95091, 3.15862, 3.39253, 3.68289, 4.12804, 4.54647");
          }
          ecsm_waveform (38) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("2.16292, 2.29605, 2.55856, 2.82529, 3.09881, 3.38353, 3.68805, 4.03078, 4.45556, 5.10524, 5.7146");
          }
          ecsm_waveform (39) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("2.20722, 2.38031, 2.72666, 3.07864, 3.43949, 3.81502, 4.21669, 4.66823, 5.22736, 6.0821, 6.88327");
          }
          ecsm_waveform (40) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("2.3343, 2.6309, 3.22892, 3.83663, 4.45959, 5.10776, 5.80059, 6.57879, 7.54173, 9.01168, 10.3899");
          }
          ecsm_waveform (41) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("2.45931, 2.88051, 3.73017, 4.59369, 5.47884, 6.39974, 7.38336, 8.48856, 9.85508, 11.9423, 13.8967");
          }
        }
        cell_fall (delay_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.14288, 1.56755, 1.99259, 2.41779, 3.694, 4.97075", \
            "1.15885, 1.58352, 2.00856, 2.43374, 3.71004, 4.98671", \
            "1.16761, 1.59228, 2.01732, 2.44251, 3.71879, 4.99544", \
            "1.18223, 1.60689, 2.03192, 2.45711, 3.73332, 5.01006", \
            "1.20044, 1.62509, 2.05012, 2.4753, 3.7515, 5.02824", \
            "1.22743, 1.65209, 2.07704, 2.50224, 3.77854, 5.05512", \
            "1.28917, 1.71377, 2.13878, 2.56399, 3.84027, 5.11688" \
          );
        }
        fall_transition (delay_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.941858, 1.75858, 2.58357, 3.40976, 5.88871, 8.36867", \
            "0.94184, 1.75858, 2.58358, 3.40966, 5.88875, 8.36868", \
            "0.941862, 1.75858, 2.58368, 3.40974, 5.88877, 8.36867", \
            "0.941858, 1.75858, 2.58357, 3.40976, 5.88871, 8.36866", \
            "0.941862, 1.75858, 2.58358, 3.40968, 5.88871, 8.36867", \
            "0.941944, 1.75858, 2.58365, 3.40975, 5.88887, 8.36868", \
            "0.941962, 1.75855, 2.58357, 3.40966, 5.88893, 8.36859" \
          );
          ecsm_waveform (0) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.8749, 1.69201, 1.495, 1.36041, 1.24695, 1.14288, 1.04372, 0.947458, 0.852791, 0.750148, 0.686858");
          }
          ecsm_waveform (1) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("2.93417, 2.59827, 2.23127, 1.97834, 1.76429, 1.56755, 1.37983, 1.19716, 1.01773, 0.839689, 0.740709");
          }
          ecsm_waveform (2) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("3.99684, 3.50601, 2.96813, 2.5967, 2.28197, 1.99259, 1.71628, 1.44754, 1.18342, 0.922436, 0.78807");
          }
          ecsm_waveform (3) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("5.06085, 4.4146, 3.70539, 3.21531, 2.79988, 2.41779, 2.05297, 1.69812, 1.3494, 1.00484, 0.832256");
          }
          ecsm_waveform (4) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("8.25507, 7.14129, 5.91818, 5.072, 4.3543, 3.694, 3.06356, 2.4503, 1.84784, 1.25258, 0.956942");
          }
          ecsm_waveform (5) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("11.451, 9.86934, 8.13159, 6.92894, 5.90905, 4.97075, 4.07451, 3.20287, 2.34659, 1.50068, 1.08065");
          }
          ecsm_waveform (6) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.89089, 1.70796, 1.51099, 1.37639, 1.26292, 1.15885, 1.0597, 0.963432, 0.868763, 0.76612, 0.702843");
          }
          ecsm_waveform (7) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("2.95014, 2.61424, 2.24723, 1.99431, 1.78026, 1.58352, 1.3958, 1.21313, 1.0337, 0.855655, 0.756674");
          }
          ecsm_waveform (8) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("4.0128, 3.52198, 2.98411, 2.61267, 2.29793, 2.00856, 1.73224, 1.46351, 1.19939, 0.9384, 0.804031");
          }
          ecsm_waveform (9) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("5.07678, 4.43046, 3.72133, 3.23128, 2.81584, 2.43374, 2.06893, 1.71408, 1.36536, 1.0208, 0.848217");
          }
          ecsm_waveform (10) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("8.2711, 7.15729, 5.934, 5.08798, 4.37029, 3.71004, 3.07956, 2.46627, 1.86381, 1.26854, 0.972901");
          }
          ecsm_waveform (11) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("11.467, 9.88532, 8.14757, 6.94478, 5.92491, 4.98671, 4.09053, 3.2188, 2.36255, 1.51663, 1.0966");
          }
          ecsm_waveform (12) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.89963, 1.71674, 1.51975, 1.38515, 1.27168, 1.16761, 1.06845, 0.972191, 0.877522, 0.774874, 0.711603");
          }
          ecsm_waveform (13) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("2.9589, 2.62299, 2.256, 2.00306, 1.78902, 1.59228, 1.40455, 1.22188, 1.04245, 0.864409, 0.765428");
          }
          ecsm_waveform (14) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("4.02161, 3.53083, 2.99287, 2.62137, 2.30665, 2.01732, 1.74103, 1.47226, 1.20814, 0.947152, 0.812779");
          }
          ecsm_waveform (15) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("5.08553, 4.43929, 3.73016, 3.24, 2.82457, 2.44251, 2.07766, 1.72283, 1.37411, 1.02955, 0.856965");
          }
          ecsm_waveform (16) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("8.27986, 7.16606, 5.94273, 5.09673, 4.37904, 3.71879, 3.08831, 2.47502, 1.87256, 1.27729, 0.981649");
          }
          ecsm_waveform (17) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("11.4757, 9.89405, 8.15631, 6.95355, 5.93364, 4.99544, 4.09927, 3.22755, 2.37129, 1.52538, 1.10535");
          }
          ecsm_waveform (18) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.91427, 1.73135, 1.53437, 1.39977, 1.28631, 1.18223, 1.08308, 0.986815, 0.892146, 0.789489, 0.726223");
          }
          ecsm_waveform (19) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("2.97351, 2.63761, 2.27061, 2.01768, 1.80363, 1.60689, 1.41917, 1.2365, 1.05707, 0.879025, 0.780037");
          }
          ecsm_waveform (20) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("4.03617, 3.54534, 3.00746, 2.63603, 2.3213, 2.03192, 1.75561, 1.48687, 1.22275, 0.961765, 0.827388");
          }
          ecsm_waveform (21) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("5.10017, 4.45392, 3.74472, 3.25463, 2.8392, 2.45711, 2.09229, 1.73744, 1.38872, 1.04416, 0.871574");
          }
          ecsm_waveform (22) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("8.29439, 7.1806, 5.9575, 5.11131, 4.39362, 3.73332, 3.10287, 2.48961, 1.88716, 1.2919, 0.996255");
          }
          ecsm_waveform (23) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("11.4903, 9.90865, 8.1709, 6.96825, 5.94836, 5.01006, 4.11382, 3.24218, 2.3859, 1.53999, 1.11996");
          }
          ecsm_waveform (24) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.93247, 1.74955, 1.55257, 1.41797, 1.30451, 1.20044, 1.10128, 1.00502, 0.910348, 0.80769, 0.744442");
          }
          ecsm_waveform (25) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("2.99171, 2.6558, 2.2888, 2.03588, 1.82183, 1.62509, 1.43736, 1.2547, 1.07527, 0.89722, 0.798233");
          }
          ecsm_waveform (26) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("4.05436, 3.56354, 3.02566, 2.65422, 2.33949, 2.05012, 1.7738, 1.50506, 1.24094, 0.979958, 0.845577");
          }
          ecsm_waveform (27) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("5.11834, 4.47203, 3.76291, 3.27283, 2.85739, 2.4753, 2.11048, 1.75563, 1.40691, 1.06235, 0.889763");
          }
          ecsm_waveform (28) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("8.31257, 7.1988, 5.97568, 5.1295, 4.4118, 3.7515, 3.12106, 2.5078, 1.90534, 1.31008, 1.01444");
          }
          ecsm_waveform (29) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("11.5085, 9.92684, 8.18909, 6.98644, 5.96654, 5.02824, 4.13201, 3.26037, 2.40409, 1.55817, 1.13814");
          }
          ecsm_waveform (30) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("1.95946, 1.77655, 1.57956, 1.44497, 1.33151, 1.22743, 1.12828, 1.03201, 0.937337, 0.834609, 0.771324");
          }
          ecsm_waveform (31) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("3.01862, 2.68275, 2.31578, 2.06281, 1.84875, 1.65209, 1.46431, 1.28166, 1.10223, 0.924166, 0.825121");
          }
          ecsm_waveform (32) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("4.08138, 3.59055, 3.05269, 2.6811, 2.36635, 2.07704, 1.80079, 1.53201, 1.26789, 1.0069, 0.872475");
          }
          ecsm_waveform (33) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("5.14528, 4.49903, 3.78987, 3.29974, 2.88431, 2.50224, 2.1374, 1.78256, 1.43384, 1.08928, 0.916675");
          }
          ecsm_waveform (34) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("8.33964, 7.22587, 6.00255, 5.15642, 4.43875, 3.77854, 3.14805, 2.53474, 1.93227, 1.337, 1.04136");
          }
          ecsm_waveform (35) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("11.5354, 9.95376, 8.21595, 7.01342, 5.99351, 5.05512, 4.1589, 3.28726, 2.431, 1.58508, 1.16505");
          }
          ecsm_waveform (36) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("2.0212, 1.8383, 1.64128, 1.50671, 1.39324, 1.28917, 1.19001, 1.09375, 0.999071, 0.896335, 0.833083");
          }
          ecsm_waveform (37) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("3.08035, 2.74444, 2.37751, 2.12455, 1.91049, 1.71377, 1.52605, 1.34338, 1.16395, 0.98589, 0.886845");
          }
          ecsm_waveform (38) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("4.14306, 3.65219, 3.11429, 2.74286, 2.42814, 2.13878, 1.86248, 1.59371, 1.32961, 1.06862, 0.934188");
          }
          ecsm_waveform (39) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("5.20698, 4.56066, 3.85152, 3.3615, 2.94604, 2.56399, 2.19914, 1.84426, 1.49556, 1.151, 0.978388");
          }
          ecsm_waveform (40) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("8.40138, 7.28764, 6.06435, 5.2181, 4.50044, 3.84027, 3.20977, 2.59646, 1.99398, 1.39871, 1.10307");
          }
          ecsm_waveform (41) {
            index_1 ("0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135");
            values ("11.5971, 10.0154, 8.27772, 7.07498, 6.05511, 5.11688, 4.22068, 3.349, 2.49271, 1.64679, 1.22676");
          }
        }
      }
    }
  }
}
