/* written by opal-drift characterize --corner tt_1p50V_25C */
library (sg13g2_buf_8_tt_1p50V_25C) {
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
  nom_voltage : 1.5;
  voltage_map (VDD, 1.5);
  voltage_map (VSS, 0);
  operating_conditions (tt_1p50V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.5;
  }
  default_operating_conditions : tt_1p50V_25C;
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
      capacitance : 0.00992003;
      rise_capacitance : 0.00992;
      fall_capacitance : 0.00992007;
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
            "0.0320435, 0.0469194, 0.0589246, 0.0821123, 0.112855, 0.163504, 0.248187, 0.38922, 0.624318", \
            "0.0459829, 0.0608652, 0.072782, 0.0959469, 0.126721, 0.177401, 0.26213, 0.403214, 0.638276", \
            "0.0558963, 0.0718111, 0.0837911, 0.106846, 0.137553, 0.18823, 0.272941, 0.414027, 0.64909", \
            "0.0699559, 0.0875316, 0.0997306, 0.122746, 0.153418, 0.203973, 0.288623, 0.429683, 0.664739", \
            "0.0893557, 0.109346, 0.122434, 0.14548, 0.175921, 0.226397, 0.310957, 0.451896, 0.686813", \
            "0.115046, 0.138036, 0.153208, 0.177438, 0.2079, 0.25822, 0.342586, 0.483461, 0.718244", \
            "0.147611, 0.173906, 0.192241, 0.220129, 0.251853, 0.302816, 0.387935, 0.52906, 0.763813", \
            "0.186972, 0.216781, 0.238994, 0.273313, 0.309751, 0.363158, 0.450634, 0.595113, 0.832587" \
          );
        }
        rise_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.00829284, 0.0236785, 0.0400091, 0.073613, 0.119065, 0.194337, 0.320282, 0.530483, 0.88074", \
            "0.00951393, 0.0240205, 0.0401277, 0.0736182, 0.119067, 0.194301, 0.320327, 0.530362, 0.880477", \
            "0.0115272, 0.0254629, 0.0408413, 0.07384, 0.119069, 0.19434, 0.320301, 0.530554, 0.880559", \
            "0.0147434, 0.0282708, 0.0425922, 0.0746701, 0.119515, 0.194521, 0.320398, 0.530514, 0.880803", \
            "0.0199171, 0.0335897, 0.0464985, 0.0765489, 0.120508, 0.195055, 0.320787, 0.530675, 0.880729", \
            "0.0282586, 0.0425706, 0.0548241, 0.081932, 0.123566, 0.196777, 0.321848, 0.531314, 0.880932", \
            "0.041548, 0.056489, 0.069715, 0.094618, 0.132798, 0.20312, 0.326406, 0.534207, 0.882557", \
            "0.062813, 0.078187, 0.093247, 0.11931, 0.154154, 0.219738, 0.340032, 0.546626, 0.891777" \
          );
          ecsm_waveform (0) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0252931, 0.0263988, 0.0280668, 0.0294758, 0.030779, 0.0320435, 0.0333239, 0.0346996, 0.0363597, 0.039078, 0.042438");
          }
          ecsm_waveform (1) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.030203, 0.0325904, 0.0364944, 0.0399956, 0.043415, 0.0469194, 0.0506652, 0.0549003, 0.0601729, 0.0682482, 0.0758581");
          }
          ecsm_waveform (2) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0326209, 0.0360273, 0.041858, 0.0473912, 0.0530142, 0.0589246, 0.0653456, 0.0726852, 0.0818671, 0.0959724, 0.109198");
          }
          ecsm_waveform (3) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0359537, 0.0412915, 0.0511045, 0.0609596, 0.0712192, 0.0821123, 0.0940018, 0.107627, 0.124718, 0.151016, 0.175723");
          }
          ecsm_waveform (4) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0394859, 0.0474236, 0.0628338, 0.0786749, 0.0952372, 0.112855, 0.132101, 0.154169, 0.181899, 0.224578, 0.264694");
          }
          ecsm_waveform (5) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0446237, 0.0570131, 0.0819499, 0.107757, 0.134773, 0.163504, 0.19492, 0.230955, 0.276287, 0.346091, 0.411832");
          }
          ecsm_waveform (6) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0526599, 0.0727744, 0.113819, 0.156337, 0.200837, 0.248187, 0.299952, 0.359402, 0.434101, 0.549526, 0.658027");
          }
          ecsm_waveform (7) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0657189, 0.0989285, 0.16684, 0.237206, 0.310869, 0.38922, 0.47498, 0.573373, 0.697323, 0.888475, 1.06857");
          }
          ecsm_waveform (8) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0873611, 0.142478, 0.255164, 0.371928, 0.49416, 0.624318, 0.766665, 0.93014, 1.1359, 1.45317, 1.75263");
          }
          ecsm_waveform (9) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0373791, 0.0390348, 0.0412331, 0.0429677, 0.0445189, 0.0459829, 0.0474291, 0.0489579, 0.050747, 0.0535945, 0.0570674");
          }
          ecsm_waveform (10) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0427845, 0.0457366, 0.0501322, 0.0538196, 0.0573215, 0.0608652, 0.0646315, 0.0688754, 0.0741527, 0.0822351, 0.0898428");
          }
          ecsm_waveform (11) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0456023, 0.0494815, 0.0556045, 0.0612156, 0.0668632, 0.072782, 0.0792074, 0.086548, 0.0957322, 0.109831, 0.12306");
          }
          ecsm_waveform (12) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0493848, 0.0550016, 0.0649244, 0.0747938, 0.0850567, 0.0959469, 0.107839, 0.121458, 0.138543, 0.164856, 0.189549");
          }
          ecsm_waveform (13) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0531746, 0.0612547, 0.0766986, 0.09254, 0.109106, 0.126721, 0.145968, 0.168033, 0.195765, 0.238422, 0.278616");
          }
          ecsm_waveform (14) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0584702, 0.0709133, 0.0958528, 0.121669, 0.14868, 0.177401, 0.208813, 0.244833, 0.290154, 0.360026, 0.425752");
          }
          ecsm_waveform (15) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0665869, 0.086713, 0.127757, 0.170274, 0.214771, 0.26213, 0.313902, 0.373354, 0.448084, 0.563443, 0.67201");
          }
          ecsm_waveform (16) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0796804, 0.112888, 0.180806, 0.25117, 0.324821, 0.403214, 0.488933, 0.587396, 0.711169, 0.902439, 1.08234");
          }
          ecsm_waveform (17) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.101339, 0.156446, 0.269148, 0.385924, 0.508167, 0.638276, 0.780566, 0.94405, 1.14962, 1.46738, 1.7663");
          }
          ecsm_waveform (18) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0449016, 0.047191, 0.0500193, 0.052182, 0.0540988, 0.0558963, 0.0576552, 0.0594677, 0.0615465, 0.0647787, 0.0689749");
          }
          ecsm_waveform (19) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0510071, 0.0547426, 0.059993, 0.0641993, 0.0680397, 0.0718111, 0.0757347, 0.0800898, 0.0854559, 0.0935873, 0.10121");
          }
          ecsm_waveform (20) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0543754, 0.0590562, 0.0659616, 0.0719302, 0.0777626, 0.0837911, 0.090258, 0.0976128, 0.106803, 0.120898, 0.134133");
          }
          ecsm_waveform (21) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0588448, 0.0651856, 0.0756148, 0.0856522, 0.0959464, 0.106846, 0.118738, 0.132363, 0.149455, 0.175751, 0.200455");
          }
          ecsm_waveform (22) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0631481, 0.0717789, 0.0875113, 0.103378, 0.119948, 0.137553, 0.156801, 0.178854, 0.20658, 0.249291, 0.289434");
          }
          ecsm_waveform (23) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0688593, 0.0816537, 0.106673, 0.132483, 0.159498, 0.18823, 0.219645, 0.25568, 0.301012, 0.370817, 0.436556");
          }
          ecsm_waveform (24) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0772513, 0.0975271, 0.138576, 0.181095, 0.225595, 0.272941, 0.324703, 0.384152, 0.458878, 0.574287, 0.682813");
          }
          ecsm_waveform (25) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0904885, 0.12371, 0.191615, 0.261981, 0.335651, 0.414027, 0.499787, 0.598214, 0.72217, 0.913241, 1.09337");
          }
          ecsm_waveform (26) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.112165, 0.16727, 0.279975, 0.396751, 0.519001, 0.64909, 0.791384, 0.954842, 1.16053, 1.47821, 1.77724");
          }
          ecsm_waveform (27) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0552391, 0.058524, 0.062328, 0.06515, 0.0676318, 0.0699559, 0.0722156, 0.0745122, 0.0770714, 0.0808307, 0.0854105");
          }
          ecsm_waveform (28) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0621465, 0.0671146, 0.0737324, 0.0788229, 0.0832948, 0.0875316, 0.0918029, 0.0964261, 0.102003, 0.110374, 0.11818");
          }
          ecsm_waveform (29) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0662439, 0.0722602, 0.0805594, 0.0872437, 0.0934723, 0.0997306, 0.106372, 0.113858, 0.123152, 0.137369, 0.1507");
          }
          ecsm_waveform (30) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0717706, 0.0794304, 0.0908781, 0.10124, 0.111717, 0.122746, 0.134736, 0.148426, 0.165548, 0.19184, 0.216532");
          }
          ecsm_waveform (31) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0769551, 0.0866736, 0.102956, 0.119024, 0.135723, 0.153418, 0.172676, 0.194747, 0.222471, 0.265128, 0.305317");
          }
          ecsm_waveform (32) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0834477, 0.0969003, 0.122226, 0.148201, 0.175232, 0.203973, 0.235384, 0.271427, 0.316747, 0.386522, 0.45234");
          }
          ecsm_waveform (33) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0923513, 0.112944, 0.154232, 0.19676, 0.241252, 0.288623, 0.340406, 0.399854, 0.47463, 0.589847, 0.698584");
          }
          ecsm_waveform (34) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.105813, 0.13928, 0.207264, 0.277624, 0.351266, 0.429683, 0.515427, 0.613885, 0.737778, 0.92876, 1.10902");
          }
          ecsm_waveform (35) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.127651, 0.182887, 0.295582, 0.412339, 0.53461, 0.664739, 0.8071, 0.970557, 1.17638, 1.49369, 1.79306");
          }
          ecsm_waveform (36) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0687584, 0.0736343, 0.0789662, 0.0828091, 0.0861888, 0.0893557, 0.0924254, 0.0955163, 0.0988833, 0.10361, 0.108764");
          }
          ecsm_waveform (37) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0765571, 0.0834359, 0.0921177, 0.0986221, 0.104205, 0.109346, 0.114358, 0.119596, 0.125707, 0.134634, 0.142854");
          }
          ecsm_waveform (38) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0815474, 0.0896466, 0.100284, 0.108395, 0.115558, 0.122434, 0.129488, 0.137263, 0.146783, 0.161181, 0.174596");
          }
          ecsm_waveform (39) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0885184, 0.098454, 0.112089, 0.12336, 0.134244, 0.14548, 0.157609, 0.171399, 0.188638, 0.215055, 0.239856");
          }
          ecsm_waveform (40) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0950986, 0.107024, 0.124814, 0.141267, 0.158115, 0.175921, 0.195314, 0.2175, 0.245323, 0.288069, 0.328227");
          }
          ecsm_waveform (41) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.103074, 0.118233, 0.144226, 0.170323, 0.197516, 0.226397, 0.257916, 0.293992, 0.339281, 0.409177, 0.474881");
          }
          ecsm_waveform (42) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.113223, 0.134699, 0.176177, 0.218913, 0.263568, 0.310957, 0.362748, 0.422157, 0.496964, 0.612309, 0.720922");
          }
          ecsm_waveform (43) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.127369, 0.161082, 0.229318, 0.299823, 0.373481, 0.451896, 0.537638, 0.636097, 0.759993, 0.950975, 1.13123");
          }
          ecsm_waveform (44) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.149388, 0.204773, 0.317704, 0.434499, 0.55676, 0.686813, 0.82919, 0.992571, 1.19843, 1.51564, 1.81515");
          }
          ecsm_waveform (45) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0851178, 0.0925453, 0.100251, 0.105715, 0.110525, 0.115046, 0.119427, 0.12381, 0.12851, 0.134927, 0.141542");
          }
          ecsm_waveform (46) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0938795, 0.103733, 0.11547, 0.124062, 0.131383, 0.138036, 0.144388, 0.150824, 0.158041, 0.168186, 0.177422");
          }
          ecsm_waveform (47) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0998991, 0.111205, 0.125362, 0.135892, 0.144901, 0.153208, 0.161367, 0.169992, 0.180186, 0.195209, 0.20901");
          }
          ecsm_waveform (48) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.108668, 0.12217, 0.139776, 0.153273, 0.165439, 0.177438, 0.19005, 0.2042, 0.221707, 0.248397, 0.273314");
          }
          ecsm_waveform (49) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.117179, 0.13295, 0.15435, 0.172207, 0.189701, 0.2079, 0.227573, 0.249953, 0.277915, 0.320815, 0.361091");
          }
          ecsm_waveform (50) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.127533, 0.146405, 0.174769, 0.201558, 0.22912, 0.25822, 0.289883, 0.326081, 0.371546, 0.441522, 0.507327");
          }
          ecsm_waveform (51) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.140209, 0.164431, 0.207087, 0.250201, 0.295029, 0.342586, 0.394526, 0.454045, 0.528935, 0.644269, 0.752949");
          }
          ecsm_waveform (52) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.156371, 0.191521, 0.260347, 0.331051, 0.404899, 0.483461, 0.569232, 0.667704, 0.791661, 0.982733, 1.16286");
          }
          ecsm_waveform (53) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.179449, 0.235531, 0.348753, 0.465786, 0.58813, 0.718244, 0.860537, 1.024, 1.22968, 1.54737, 1.84641");
          }
          ecsm_waveform (54) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.102863, 0.11435, 0.125808, 0.133828, 0.140925, 0.147611, 0.154084, 0.160522, 0.167356, 0.176595, 0.185858");
          }
          ecsm_waveform (55) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.112576, 0.127057, 0.143386, 0.155052, 0.164943, 0.173906, 0.18238, 0.190789, 0.199875, 0.212001, 0.222739");
          }
          ecsm_waveform (56) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.119731, 0.135989, 0.155321, 0.169435, 0.181398, 0.192241, 0.202602, 0.213142, 0.225036, 0.241773, 0.256735");
          }
          ecsm_waveform (57) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.130619, 0.149538, 0.173266, 0.190874, 0.206006, 0.220129, 0.234252, 0.249499, 0.267884, 0.295355, 0.320774");
          }
          ecsm_waveform (58) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.141566, 0.163286, 0.191349, 0.212871, 0.232406, 0.251853, 0.272423, 0.295548, 0.324147, 0.367679, 0.408294");
          }
          ecsm_waveform (59) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.155172, 0.180528, 0.21487, 0.243935, 0.27276, 0.302816, 0.335257, 0.372089, 0.41799, 0.488289, 0.554243");
          }
          ecsm_waveform (60) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.17192, 0.20238, 0.248917, 0.293637, 0.339592, 0.387935, 0.440389, 0.500254, 0.575323, 0.690709, 0.799499");
          }
          ecsm_waveform (61) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.192374, 0.231985, 0.303462, 0.375595, 0.450191, 0.52906, 0.615071, 0.713705, 0.837669, 1.02888, 1.20885");
          }
          ecsm_waveform (62) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.218717, 0.277558, 0.393114, 0.510866, 0.633461, 0.763813, 0.906312, 1.06972, 1.27567, 1.59295, 1.89237");
          }
          ecsm_waveform (63) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.118265, 0.136365, 0.153851, 0.16602, 0.176811, 0.186972, 0.196766, 0.206448, 0.216664, 0.230486, 0.24411");
          }
          ecsm_waveform (64) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.128895, 0.150715, 0.174135, 0.190476, 0.204277, 0.216781, 0.22857, 0.240135, 0.252322, 0.267831, 0.280792");
          }
          ecsm_waveform (65) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.137232, 0.16131, 0.188487, 0.207865, 0.224227, 0.238994, 0.252925, 0.266748, 0.281734, 0.301756, 0.319074");
          }
          ecsm_waveform (66) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.150531, 0.177917, 0.210682, 0.234632, 0.254905, 0.273313, 0.291006, 0.309187, 0.329992, 0.359689, 0.38634");
          }
          ecsm_waveform (67) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.164434, 0.195274, 0.233729, 0.262264, 0.286795, 0.309751, 0.332789, 0.357748, 0.387883, 0.432896, 0.474497");
          }
          ecsm_waveform (68) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.182229, 0.217689, 0.263432, 0.298647, 0.330865, 0.363158, 0.397386, 0.435785, 0.48317, 0.55496, 0.621809");
          }
          ecsm_waveform (69) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.204631, 0.246222, 0.302828, 0.351498, 0.400085, 0.450634, 0.504992, 0.566446, 0.64286, 0.7595, 0.868642");
          }
          ecsm_waveform (70) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.232126, 0.282389, 0.360637, 0.43644, 0.513965, 0.595113, 0.682754, 0.78254, 0.907263, 1.09883, 1.27899");
          }
          ecsm_waveform (71) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.265875, 0.332263, 0.453816, 0.575632, 0.700842, 0.832587, 0.975721, 1.13957, 1.34559, 1.66319, 1.96243");
          }
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0364662, 0.0512647, 0.0619159, 0.0812017, 0.106157, 0.147042, 0.2153, 0.32893, 0.518246", \
            "0.0507838, 0.0653989, 0.0760491, 0.0953678, 0.120355, 0.161265, 0.229543, 0.343187, 0.532513", \
            "0.0616032, 0.077122, 0.0879887, 0.107327, 0.132286, 0.173175, 0.241447, 0.355089, 0.544393", \
            "0.0769286, 0.0937564, 0.105101, 0.124819, 0.14995, 0.190756, 0.258921, 0.372499, 0.561802", \
            "0.0982423, 0.116949, 0.129228, 0.149471, 0.174599, 0.215486, 0.283794, 0.397192, 0.586349", \
            "0.127277, 0.14845, 0.162499, 0.184349, 0.210041, 0.250967, 0.319035, 0.432544, 0.621701", \
            "0.166094, 0.19026, 0.206907, 0.232219, 0.259978, 0.302225, 0.371333, 0.48533, 0.674422", \
            "0.217352, 0.24503, 0.265063, 0.295926, 0.3285, 0.374563, 0.446891, 0.564833, 0.757604" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.00904442, 0.0211408, 0.0327521, 0.0566203, 0.0893898, 0.144223, 0.236443, 0.390254, 0.646623", \
            "0.0097419, 0.0214343, 0.0329132, 0.0566785, 0.0894068, 0.144227, 0.236443, 0.390254, 0.646624", \
            "0.0119696, 0.0231104, 0.0339663, 0.0571153, 0.089541, 0.144261, 0.23644, 0.390241, 0.646577", \
            "0.0154105, 0.026249, 0.0365391, 0.0589044, 0.0906068, 0.144744, 0.2365, 0.390233, 0.64662", \
            "0.020763, 0.0315244, 0.0410378, 0.0618256, 0.0925597, 0.146087, 0.237391, 0.390684, 0.646647", \
            "0.0290904, 0.0401881, 0.0494652, 0.068406, 0.0970502, 0.14866, 0.23901, 0.3918, 0.647471", \
            "0.042195, 0.053892, 0.063847, 0.0819, 0.108175, 0.157132, 0.245004, 0.395673, 0.64976", \
            "0.063092, 0.075693, 0.086915, 0.106251, 0.131071, 0.176743, 0.262043, 0.411099, 0.661708" \
          );
          ecsm_waveform (0) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0448397, 0.0428964, 0.0408804, 0.0393327, 0.0378906, 0.0364662, 0.0350168, 0.0334986, 0.0318359, 0.0298137, 0.0284381");
          }
          ecsm_waveform (1) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0717627, 0.0672119, 0.0619736, 0.0580855, 0.0546059, 0.0512647, 0.047933, 0.0445047, 0.0408328, 0.0365835, 0.03394");
          }
          ecsm_waveform (2) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0952913, 0.0877154, 0.0790351, 0.0727082, 0.0671518, 0.0619159, 0.0567995, 0.0516536, 0.046283, 0.0402467, 0.0365607");
          }
          ecsm_waveform (3) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.141204, 0.127377, 0.111619, 0.10025, 0.0903794, 0.0812017, 0.0723866, 0.0637324, 0.0549992, 0.045624, 0.0401025");
          }
          ecsm_waveform (4) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.202352, 0.180051, 0.154711, 0.136504, 0.120748, 0.106157, 0.092222, 0.0786899, 0.065321, 0.0515273, 0.0437535");
          }
          ecsm_waveform (5) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.303311, 0.266936, 0.225699, 0.19616, 0.170645, 0.147042, 0.124546, 0.102767, 0.0814762, 0.0602037, 0.0488281");
          }
          ecsm_waveform (6) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.472282, 0.412286, 0.344421, 0.295875, 0.253999, 0.2153, 0.178435, 0.142763, 0.107978, 0.0737587, 0.0562899");
          }
          ecsm_waveform (7) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.753871, 0.65448, 0.542173, 0.461939, 0.392812, 0.32893, 0.268113, 0.209294, 0.151919, 0.0956996, 0.0677271");
          }
          ecsm_waveform (8) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("1.2231, 1.05803, 0.871702, 0.738667, 0.624068, 0.518246, 0.417477, 0.320068, 0.225078, 0.131998, 0.0860316");
          }
          ecsm_waveform (9) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0593429, 0.0573821, 0.0553418, 0.0537633, 0.0522764, 0.0507838, 0.0492217, 0.047515, 0.0455999, 0.0431202, 0.0412482");
          }
          ecsm_waveform (10) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0859636, 0.0814082, 0.0761607, 0.0722617, 0.0687659, 0.0653989, 0.0620265, 0.0585301, 0.0547264, 0.0501519, 0.047061");
          }
          ecsm_waveform (11) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.109448, 0.10187, 0.0931904, 0.0868588, 0.0812963, 0.0760491, 0.0709127, 0.0657286, 0.0602772, 0.054026, 0.0500197");
          }
          ecsm_waveform (12) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.155373, 0.141546, 0.125789, 0.114419, 0.104548, 0.0953678, 0.0865476, 0.0778802, 0.0691103, 0.059615, 0.0538937");
          }
          ecsm_waveform (13) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.216547, 0.19425, 0.168906, 0.150697, 0.134946, 0.120355, 0.106418, 0.0928818, 0.0794989, 0.0656409, 0.0577363");
          }
          ecsm_waveform (14) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.317534, 0.28116, 0.239922, 0.210382, 0.184868, 0.161265, 0.138772, 0.116988, 0.0956954, 0.0743956, 0.0629405");
          }
          ecsm_waveform (15) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.486526, 0.42653, 0.358663, 0.310118, 0.268242, 0.229543, 0.192677, 0.157006, 0.12222, 0.0879945, 0.0704878");
          }
          ecsm_waveform (16) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.768128, 0.668737, 0.556431, 0.476196, 0.407069, 0.343187, 0.28237, 0.223551, 0.166176, 0.109956, 0.0819716");
          }
          ecsm_waveform (17) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("1.23737, 1.0723, 0.885968, 0.752934, 0.638334, 0.532513, 0.431743, 0.334334, 0.239344, 0.146264, 0.100296");
          }
          ecsm_waveform (18) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0718445, 0.0695822, 0.067181, 0.0652766, 0.0634514, 0.0616032, 0.0596758, 0.0575953, 0.0552114, 0.0519962, 0.0494334");
          }
          ecsm_waveform (19) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.098284, 0.093688, 0.0883647, 0.08436, 0.0807019, 0.077122, 0.073471, 0.0695959, 0.0652543, 0.0598121, 0.0559811");
          }
          ecsm_waveform (20) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.121568, 0.113986, 0.105289, 0.0989323, 0.0933216, 0.0879887, 0.0826905, 0.0772211, 0.0713232, 0.0642468, 0.0594492");
          }
          ecsm_waveform (21) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.167356, 0.153532, 0.137772, 0.126398, 0.116523, 0.107327, 0.0984696, 0.0897036, 0.0806569, 0.0704792, 0.064008");
          }
          ecsm_waveform (22) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.228479, 0.206181, 0.180837, 0.162633, 0.146877, 0.132286, 0.118344, 0.104783, 0.0912965, 0.0769535, 0.0683732");
          }
          ecsm_waveform (23) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.32945, 0.293067, 0.251844, 0.222296, 0.196782, 0.173175, 0.150682, 0.128899, 0.107582, 0.0860708, 0.074064");
          }
          ecsm_waveform (24) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.498437, 0.438442, 0.370562, 0.322009, 0.280148, 0.241447, 0.204579, 0.168913, 0.134122, 0.0998424, 0.0820286");
          }
          ecsm_waveform (25) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.780022, 0.680633, 0.56832, 0.488087, 0.418963, 0.355089, 0.294263, 0.235446, 0.178079, 0.121851, 0.0937676");
          }
          ecsm_waveform (26) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("1.2493, 1.08424, 0.897843, 0.764834, 0.650214, 0.544393, 0.443615, 0.346207, 0.251266, 0.158164, 0.11218");
          }
          ecsm_waveform (27) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.0898046, 0.08704, 0.084056, 0.0816416, 0.0793043, 0.0769286, 0.0744445, 0.0717574, 0.0686455, 0.0642965, 0.0606253");
          }
          ecsm_waveform (28) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.116632, 0.111802, 0.106131, 0.101785, 0.0977622, 0.0937564, 0.0895905, 0.0850744, 0.0798822, 0.0731295, 0.0680988");
          }
          ecsm_waveform (29) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.13988, 0.132168, 0.123256, 0.116666, 0.110776, 0.105101, 0.0993881, 0.0933933, 0.0867169, 0.0783207, 0.0722924");
          }
          ecsm_waveform (30) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.185377, 0.171545, 0.155746, 0.144265, 0.134225, 0.124819, 0.115672, 0.106495, 0.0968417, 0.085517, 0.0778184");
          }
          ecsm_waveform (31) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.246234, 0.223932, 0.198592, 0.180384, 0.164615, 0.14995, 0.13581, 0.121957, 0.107986, 0.092689, 0.0829934");
          }
          ecsm_waveform (32) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.347031, 0.310646, 0.269426, 0.239878, 0.214363, 0.190756, 0.168247, 0.146355, 0.124682, 0.102398, 0.0894517");
          }
          ecsm_waveform (33) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.515911, 0.455916, 0.388031, 0.339498, 0.297625, 0.258921, 0.222055, 0.186387, 0.151531, 0.11667, 0.0980754");
          }
          ecsm_waveform (34) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.797449, 0.698061, 0.585732, 0.505525, 0.436376, 0.372499, 0.311674, 0.252851, 0.1955, 0.139059, 0.110367");
          }
          ecsm_waveform (35) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("1.26669, 1.10163, 0.915251, 0.782206, 0.667631, 0.561802, 0.461039, 0.363627, 0.268631, 0.175549, 0.129212");
          }
          ecsm_waveform (36) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.11534, 0.111721, 0.107804, 0.104584, 0.101444, 0.0982423, 0.0948963, 0.0912713, 0.0870406, 0.0809485, 0.0755377");
          }
          ecsm_waveform (37) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.142817, 0.137599, 0.131344, 0.126402, 0.121714, 0.116949, 0.111904, 0.106339, 0.0998197, 0.0910419, 0.0841107");
          }
          ecsm_waveform (38) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.166003, 0.158074, 0.148811, 0.141836, 0.135482, 0.129228, 0.122775, 0.115806, 0.107773, 0.0972289, 0.0892375");
          }
          ecsm_waveform (39) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.211124, 0.197144, 0.181113, 0.169436, 0.159177, 0.149471, 0.139891, 0.130044, 0.119287, 0.105874, 0.0961295");
          }
          ecsm_waveform (40) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.271798, 0.2494, 0.223877, 0.205474, 0.189485, 0.174599, 0.160248, 0.146033, 0.131317, 0.114266, 0.102556");
          }
          ecsm_waveform (41) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.372259, 0.335885, 0.294646, 0.264991, 0.239301, 0.215486, 0.192716, 0.170568, 0.148559, 0.125066, 0.110342");
          }
          ecsm_waveform (42) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.540817, 0.480822, 0.412942, 0.364388, 0.322526, 0.283794, 0.246712, 0.21075, 0.175551, 0.140132, 0.120197");
          }
          ecsm_waveform (43) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.822121, 0.72273, 0.610429, 0.530208, 0.461058, 0.397192, 0.336354, 0.277482, 0.219745, 0.162867, 0.13346");
          }
          ecsm_waveform (44) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("1.29123, 1.12616, 0.939803, 0.806764, 0.692174, 0.586349, 0.485583, 0.388162, 0.293156, 0.199526, 0.152851");
          }
          ecsm_waveform (45) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.151103, 0.146048, 0.140644, 0.136165, 0.131768, 0.127277, 0.122582, 0.117507, 0.111553, 0.102737, 0.0945753");
          }
          ecsm_waveform (46) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.179703, 0.173769, 0.166404, 0.160366, 0.154501, 0.14845, 0.141977, 0.134773, 0.126216, 0.114274, 0.104357");
          }
          ecsm_waveform (47) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.203651, 0.195224, 0.185138, 0.177298, 0.16994, 0.162499, 0.154626, 0.145927, 0.135673, 0.121763, 0.110649");
          }
          ecsm_waveform (48) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.248474, 0.234267, 0.217835, 0.205691, 0.194839, 0.184349, 0.173707, 0.162375, 0.149429, 0.13242, 0.119396");
          }
          ecsm_waveform (49) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.308557, 0.286047, 0.260328, 0.241679, 0.225373, 0.210041, 0.195035, 0.179778, 0.163278, 0.14276, 0.127621");
          }
          ecsm_waveform (50) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.408639, 0.372131, 0.330656, 0.300841, 0.274992, 0.250967, 0.227875, 0.205163, 0.181996, 0.155627, 0.137513");
          }
          ecsm_waveform (51) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.576986, 0.516923, 0.448871, 0.400118, 0.358021, 0.319035, 0.281798, 0.245614, 0.209861, 0.172533, 0.149635");
          }
          ecsm_waveform (52) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.857848, 0.758459, 0.646128, 0.565913, 0.496634, 0.432544, 0.371422, 0.312231, 0.254328, 0.196527, 0.164961");
          }
          ecsm_waveform (53) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("1.3266, 1.16153, 0.97515, 0.842135, 0.72751, 0.621701, 0.520862, 0.423112, 0.327679, 0.233768, 0.185922");
          }
          ecsm_waveform (54) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.200611, 0.193188, 0.185425, 0.178979, 0.172614, 0.166094, 0.159271, 0.151898, 0.14323, 0.13011, 0.117499");
          }
          ecsm_waveform (55) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.230479, 0.223294, 0.214021, 0.206145, 0.19836, 0.19026, 0.181556, 0.171817, 0.160129, 0.143251, 0.128534");
          }
          ecsm_waveform (56) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.256649, 0.247134, 0.235329, 0.225742, 0.216471, 0.206907, 0.19664, 0.185183, 0.171482, 0.152328, 0.136275");
          }
          ecsm_waveform (57) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.302722, 0.287843, 0.270261, 0.25687, 0.244529, 0.232219, 0.219309, 0.205098, 0.188361, 0.165624, 0.147414");
          }
          ecsm_waveform (58) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.36302, 0.340045, 0.313511, 0.293984, 0.276629, 0.259978, 0.243218, 0.225496, 0.205336, 0.178733, 0.158105");
          }
          ecsm_waveform (59) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.463132, 0.426363, 0.384353, 0.353878, 0.327234, 0.302225, 0.27787, 0.25336, 0.227221, 0.19499, 0.171053");
          }
          ecsm_waveform (60) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.63107, 0.57091, 0.502654, 0.4536, 0.411016, 0.371333, 0.333114, 0.295559, 0.25765, 0.215494, 0.186815");
          }
          ecsm_waveform (61) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.91169, 0.812186, 0.699642, 0.619173, 0.549686, 0.48533, 0.423712, 0.363565, 0.303969, 0.242606, 0.206021");
          }
          ecsm_waveform (62) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("1.38005, 1.21499, 1.02857, 0.895334, 0.780538, 0.674422, 0.573267, 0.475218, 0.378807, 0.282134, 0.230492");
          }
          ecsm_waveform (63) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.268894, 0.25764, 0.2461, 0.236559, 0.227093, 0.217352, 0.207126, 0.196057, 0.183008, 0.162934, 0.143003");
          }
          ecsm_waveform (64) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.300116, 0.290658, 0.27816, 0.267277, 0.256397, 0.24503, 0.232791, 0.21908, 0.202467, 0.177783, 0.155287");
          }
          ecsm_waveform (65) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.329537, 0.318042, 0.303141, 0.290527, 0.278063, 0.265063, 0.251024, 0.235266, 0.216226, 0.188735, 0.164572");
          }
          ecsm_waveform (66) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.380076, 0.363609, 0.343398, 0.327251, 0.311798, 0.295926, 0.278925, 0.259887, 0.237147, 0.205384, 0.178731");
          }
          ecsm_waveform (67) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.442335, 0.418178, 0.389674, 0.368047, 0.348206, 0.3285, 0.307909, 0.285274, 0.258603, 0.222199, 0.192721");
          }
          ecsm_waveform (68) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.544486, 0.506625, 0.462824, 0.430567, 0.401933, 0.374563, 0.347202, 0.318518, 0.286081, 0.243362, 0.210029");
          }
          ecsm_waveform (69) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.715124, 0.65408, 0.584223, 0.533401, 0.488828, 0.446891, 0.406052, 0.365185, 0.32218, 0.269912, 0.231135");
          }
          ecsm_waveform (70) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("0.997323, 0.897522, 0.784179, 0.702492, 0.631357, 0.564833, 0.500491, 0.43702, 0.37308, 0.303357, 0.256714");
          }
          ecsm_waveform (71) {
            index_1 ("0.075, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.425");
            values ("1.46574, 1.30054, 1.11383, 0.980358, 0.864907, 0.757604, 0.654399, 0.553134, 0.452124, 0.348302, 0.287999");
          }
        }
      }
    }
  }
}
