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
  lu_table_template (delay_template_8x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_template_8x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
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
        cell_rise (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0221372, 0.0305131, 0.038573, 0.054341, 0.0854463, 0.128528, 0.199622, 0.318617, 0.516877, 0.84724", \
            "0.0360159, 0.0467171, 0.0548583, 0.0706959, 0.101976, 0.145214, 0.216439, 0.335517, 0.533819, 0.864227", \
            "0.0448232, 0.0593664, 0.0703573, 0.0874142, 0.118687, 0.161972, 0.233241, 0.352366, 0.550732, 0.881181", \
            "0.0566754, 0.0771488, 0.0927374, 0.11687, 0.152172, 0.195433, 0.266753, 0.385941, 0.584311, 0.914829", \
            "0.0715469, 0.100504, 0.122984, 0.158155, 0.209652, 0.2625, 0.334389, 0.45356, 0.651934, 0.982464", \
            "0.0884987, 0.129006, 0.160975, 0.211961, 0.287968, 0.366451, 0.464094, 0.589542, 0.787816, 1.11822", \
            "0.104634, 0.160647, 0.205386, 0.277688, 0.387879, 0.504049, 0.650007, 0.832861, 1.05987, 1.39033", \
            "0.113031, 0.189559, 0.251383, 0.352204, 0.508207, 0.675911, 0.891223, 1.16492, 1.50537, 1.92642" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0140836, 0.0252717, 0.036469, 0.0588622, 0.103638, 0.166023, 0.269176, 0.441854, 0.729716, 1.20963", \
            "0.0227407, 0.0298249, 0.0387517, 0.0591389, 0.103646, 0.166009, 0.269186, 0.441886, 0.729734, 1.20951", \
            "0.0313438, 0.0399926, 0.0469454, 0.0639131, 0.104246, 0.166005, 0.269176, 0.441887, 0.729812, 1.20958", \
            "0.045301, 0.0573839, 0.0666387, 0.0815265, 0.114325, 0.168852, 0.269147, 0.441829, 0.729735, 1.20958", \
            "0.067272, 0.0850468, 0.098511, 0.119475, 0.151013, 0.19405, 0.279668, 0.442275, 0.72982, 1.20948", \
            "0.102013, 0.127882, 0.14788, 0.179067, 0.224655, 0.272289, 0.339839, 0.474469, 0.734976, 1.20964", \
            "0.158031, 0.195108, 0.224228, 0.270286, 0.338807, 0.409008, 0.496764, 0.611902, 0.821095, 1.23536", \
            "0.25186, 0.303953, 0.345632, 0.412459, 0.513169, 0.61858, 0.750211, 0.915128, 1.12379, 1.44788" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0291241, 0.0532501, 0.0764532, 0.122289, 0.185825, 0.290703, 0.466183, 0.758592, 1.24586", \
            "0.0432092, 0.0676247, 0.0909724, 0.137093, 0.20084, 0.305897, 0.4815, 0.773975, 1.26132", \
            "0.0536088, 0.0829761, 0.106151, 0.152235, 0.216053, 0.321198, 0.496892, 0.789435, 1.2768", \
            "0.0685747, 0.108601, 0.136718, 0.182955, 0.246638, 0.351774, 0.52755, 0.820154, 1.30758", \
            "0.0894324, 0.145041, 0.18433, 0.243835, 0.30922, 0.413952, 0.589506, 0.882058, 1.36947", \
            "0.1182, 0.194904, 0.250272, 0.334777, 0.424551, 0.540562, 0.715124, 1.00702, 1.49415", \
            "0.157873, 0.262575, 0.339367, 0.458595, 0.586872, 0.751995, 0.965775, 1.25957, 1.74484", \
            "0.213234, 0.355145, 0.460248, 0.62521, 0.805762, 1.04174, 1.34835, 1.74091, 2.25233" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0194761, 0.0498452, 0.0801797, 0.140836, 0.225275, 0.364955, 0.598879, 0.988583, 1.63814", \
            "0.0246397, 0.0502661, 0.0801796, 0.140804, 0.225277, 0.364949, 0.598872, 0.98868, 1.63821", \
            "0.0332404, 0.0555098, 0.0818188, 0.140814, 0.22528, 0.364972, 0.598801, 0.988588, 1.63827", \
            "0.0467666, 0.0728735, 0.0939647, 0.144966, 0.225352, 0.364987, 0.598778, 0.988571, 1.63828", \
            "0.0682965, 0.104111, 0.129355, 0.17157, 0.239105, 0.367075, 0.598875, 0.988702, 1.63839", \
            "0.102227, 0.153063, 0.188477, 0.242144, 0.301711, 0.405514, 0.609934, 0.988455, 1.63811", \
            "0.157262, 0.228626, 0.279348, 0.355952, 0.437005, 0.543555, 0.706755, 1.02964, 1.64034", \
            "0.249952, 0.349123, 0.42032, 0.529664, 0.646551, 0.796201, 0.99082, 1.25951, 1.76513" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026101, 0.0344324, 0.0424839, 0.0582733, 0.0894447, 0.132603, 0.203785, 0.322803, 0.521098, 0.851538", \
            "0.0418288, 0.0509108, 0.0589883, 0.0748528, 0.106125, 0.149359, 0.220612, 0.339708, 0.538035, 0.868468", \
            "0.0532298, 0.0655778, 0.0754182, 0.0916844, 0.122968, 0.166219, 0.237497, 0.35659, 0.554978, 0.885432", \
            "0.0691519, 0.0865386, 0.100446, 0.122727, 0.156603, 0.199867, 0.271111, 0.390263, 0.588601, 0.919115", \
            "0.0899571, 0.11474, 0.134845, 0.167293, 0.216171, 0.267382, 0.338963, 0.458035, 0.656364, 0.986824", \
            "0.115237, 0.15016, 0.178901, 0.226095, 0.298266, 0.37418, 0.46983, 0.59426, 0.792442, 1.12273", \
            "0.143432, 0.191798, 0.232138, 0.299208, 0.403937, 0.516314, 0.65916, 0.839522, 1.06474, 1.39506", \
            "0.170163, 0.236406, 0.291997, 0.385358, 0.533487, 0.695595, 0.905968, 1.1758, 1.51312, 1.93197" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018235, 0.0295014, 0.0407439, 0.0632033, 0.108072, 0.170543, 0.273795, 0.446604, 0.734531, 1.21432", \
            "0.0240135, 0.0325776, 0.0422537, 0.0633386, 0.108074, 0.170521, 0.273796, 0.446589, 0.734535, 1.21441", \
            "0.033045, 0.0413781, 0.0492103, 0.0673005, 0.108513, 0.170503, 0.273791, 0.446596, 0.734614, 1.21448", \
            "0.0476056, 0.0591451, 0.0682698, 0.0833908, 0.117609, 0.173034, 0.27378, 0.446525, 0.734544, 1.21448", \
            "0.070657, 0.0875837, 0.100661, 0.121253, 0.152735, 0.197032, 0.283603, 0.446983, 0.734621, 1.21438", \
            "0.105877, 0.131235, 0.15087, 0.181534, 0.226647, 0.27403, 0.34253, 0.478166, 0.739583, 1.21453", \
            "0.160226, 0.197658, 0.226946, 0.273132, 0.341138, 0.411064, 0.498654, 0.61424, 0.824646, 1.23985", \
            "0.247144, 0.30135, 0.344034, 0.412276, 0.514337, 0.620183, 0.752264, 0.916956, 1.12561, 1.451" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0350609, 0.0587734, 0.0818344, 0.127561, 0.191026, 0.295874, 0.471342, 0.763714, 1.25093", \
            "0.0496197, 0.0733986, 0.096634, 0.142608, 0.20625, 0.311217, 0.486766, 0.779194, 1.26652", \
            "0.0609383, 0.0874682, 0.110729, 0.156787, 0.220535, 0.325603, 0.501258, 0.793749, 1.28109", \
            "0.0775973, 0.111773, 0.138303, 0.18483, 0.248671, 0.353882, 0.529657, 0.822257, 1.30966", \
            "0.0997781, 0.148119, 0.183101, 0.239233, 0.305287, 0.410677, 0.586587, 0.879343, 1.36685", \
            "0.127842, 0.198388, 0.248258, 0.324597, 0.408602, 0.524409, 0.700894, 0.993792, 1.48155", \
            "0.167518, 0.266672, 0.33806, 0.446992, 0.563412, 0.716066, 0.924028, 1.22289, 1.71086", \
            "0.225908, 0.362537, 0.462277, 0.616521, 0.782483, 0.997066, 1.27795, 1.65166, 2.16954" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0194791, 0.0498458, 0.0801872, 0.140807, 0.225296, 0.364974, 0.598769, 0.988596, 1.63841", \
            "0.0211203, 0.0498713, 0.0801837, 0.140801, 0.2253, 0.364989, 0.598876, 0.988704, 1.63835", \
            "0.0264554, 0.0525064, 0.0808763, 0.140805, 0.225292, 0.364987, 0.59875, 0.988653, 1.63833", \
            "0.0368383, 0.0636334, 0.0884028, 0.143395, 0.225332, 0.364969, 0.598821, 0.98853, 1.63831", \
            "0.05689, 0.0878602, 0.113576, 0.161576, 0.234929, 0.366724, 0.598883, 0.988705, 1.6384", \
            "0.0925927, 0.131829, 0.162263, 0.214414, 0.280295, 0.394581, 0.60781, 0.988681, 1.63832", \
            "0.149316, 0.203794, 0.244465, 0.309589, 0.385223, 0.497032, 0.679183, 1.02076, 1.64099", \
            "0.236249, 0.314924, 0.373476, 0.464401, 0.56374, 0.698669, 0.893535, 1.19243, 1.73649" \
          );
        }
      }
    }
  }
}
