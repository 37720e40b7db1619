/* written by opal-drift characterize --corner sf_1p20V_25C */
library (sg13g2_buf_8_sf_1p20V_25C) {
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
  operating_conditions (sf_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sf_1p20V_25C;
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
      capacitance : 0.00972946;
      rise_capacitance : 0.00972942;
      fall_capacitance : 0.0097295;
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
            "0.0461145, 0.0656641, 0.0806758, 0.109446, 0.147562, 0.210395, 0.315457, 0.490476, 0.782162", \
            "0.0810285, 0.100542, 0.115484, 0.144274, 0.182456, 0.245343, 0.350467, 0.52553, 0.817219", \
            "0.108036, 0.130162, 0.145284, 0.173906, 0.211978, 0.274822, 0.379912, 0.554984, 0.846625", \
            "0.148195, 0.174998, 0.191082, 0.219808, 0.25774, 0.32036, 0.425219, 0.600178, 0.891761", \
            "0.20724, 0.240618, 0.259384, 0.289082, 0.326699, 0.389007, 0.493704, 0.668261, 0.959601", \
            "0.295428, 0.336563, 0.360303, 0.394126, 0.432332, 0.49412, 0.598246, 0.772507, 1.0635", \
            "0.431459, 0.480895, 0.511799, 0.554685, 0.597758, 0.660638, 0.764729, 0.938887, 1.22949" \
          );
        }
        rise_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.011647, 0.0300371, 0.0496691, 0.0903082, 0.145423, 0.236764, 0.389731, 0.644883, 1.06992", \
            "0.0132088, 0.0304284, 0.0498096, 0.0903462, 0.145419, 0.236783, 0.389799, 0.644873, 1.07001", \
            "0.0177927, 0.0333504, 0.0512726, 0.0907474, 0.145503, 0.236764, 0.38973, 0.644878, 1.06991", \
            "0.0250472, 0.040119, 0.0558688, 0.0930182, 0.146545, 0.237252, 0.389903, 0.644906, 1.06989", \
            "0.0361499, 0.0524973, 0.0659813, 0.0987129, 0.149607, 0.238893, 0.390943, 0.64535, 1.0699", \
            "0.053087, 0.072059, 0.085338, 0.112754, 0.15806, 0.243137, 0.393366, 0.647098, 1.07085", \
            "0.07935, 0.101259, 0.117142, 0.14291, 0.180801, 0.25718, 0.401292, 0.652072, 1.07429" \
          );
          ecsm_waveform (0) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0368122, 0.0381792, 0.0404568, 0.0424464, 0.0443067, 0.0461145, 0.0479349, 0.049859, 0.0521038, 0.0555471, 0.0596113");
          }
          ecsm_waveform (1) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0437875, 0.046924, 0.052093, 0.0567, 0.0611538, 0.0656641, 0.0704189, 0.0757003, 0.0821301, 0.0917216, 0.100582");
          }
          ecsm_waveform (2) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0469209, 0.0514007, 0.0589953, 0.0661009, 0.0732419, 0.0806758, 0.0886586, 0.0976391, 0.108664, 0.125198, 0.140436");
          }
          ecsm_waveform (3) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.051203, 0.0581352, 0.0706477, 0.0830675, 0.0959089, 0.109446, 0.124073, 0.140605, 0.160956, 0.191561, 0.219832");
          }
          ecsm_waveform (4) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0557297, 0.0658838, 0.0853016, 0.105134, 0.125774, 0.147562, 0.171145, 0.197798, 0.230724, 0.280287, 0.326151");
          }
          ecsm_waveform (5) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0622611, 0.0779058, 0.109144, 0.141362, 0.174925, 0.210395, 0.248782, 0.292243, 0.345908, 0.426889, 0.501909");
          }
          ecsm_waveform (6) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0723783, 0.0975967, 0.148897, 0.201881, 0.25709, 0.315457, 0.378639, 0.450229, 0.538627, 0.672254, 0.796117");
          }
          ecsm_waveform (7) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0887215, 0.130257, 0.215076, 0.302686, 0.393985, 0.490476, 0.595029, 0.713411, 0.859959, 1.08124, 1.2865");
          }
          ecsm_waveform (8) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.115764, 0.184658, 0.325304, 0.470593, 0.622031, 0.782162, 0.955597, 1.15216, 1.39523, 1.76276, 2.10374");
          }
          ecsm_waveform (9) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0692507, 0.0712509, 0.0742642, 0.0767321, 0.0789449, 0.0810285, 0.0830583, 0.0851236, 0.087473, 0.0910189, 0.0951613");
          }
          ecsm_waveform (10) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0771074, 0.0809133, 0.0866253, 0.091435, 0.0959833, 0.100542, 0.105322, 0.110617, 0.117054, 0.126652, 0.135514");
          }
          ecsm_waveform (11) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0807582, 0.0857579, 0.0936684, 0.100866, 0.108038, 0.115484, 0.12347, 0.132456, 0.143478, 0.160003, 0.175241");
          }
          ecsm_waveform (12) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.085587, 0.0928113, 0.105451, 0.117891, 0.130733, 0.144274, 0.158905, 0.175428, 0.195797, 0.226413, 0.254689");
          }
          ecsm_waveform (13) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0904184, 0.100728, 0.120188, 0.140021, 0.160657, 0.182456, 0.206033, 0.232707, 0.265607, 0.315164, 0.361031");
          }
          ecsm_waveform (14) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.097146, 0.112853, 0.144097, 0.176325, 0.209889, 0.245343, 0.283739, 0.327171, 0.38088, 0.461859, 0.536868");
          }
          ecsm_waveform (15) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.10737, 0.132603, 0.18391, 0.236896, 0.292109, 0.350467, 0.413663, 0.48523, 0.573709, 0.7073, 0.831154");
          }
          ecsm_waveform (16) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.123762, 0.165299, 0.250117, 0.337721, 0.429019, 0.52553, 0.630074, 0.748495, 0.89499, 1.11628, 1.32154");
          }
          ecsm_waveform (17) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.150828, 0.219718, 0.360371, 0.505674, 0.657115, 0.817219, 0.990676, 1.1872, 1.43038, 1.79786, 2.13881");
          }
          ecsm_waveform (18) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0914247, 0.0944698, 0.0987414, 0.102164, 0.105204, 0.108036, 0.110767, 0.113515, 0.116534, 0.120857, 0.125965");
          }
          ecsm_waveform (19) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.101389, 0.106636, 0.11405, 0.1199, 0.125136, 0.130162, 0.135268, 0.140793, 0.1474, 0.157122, 0.166017");
          }
          ecsm_waveform (20) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.106211, 0.112724, 0.12217, 0.130085, 0.137633, 0.145284, 0.153378, 0.162396, 0.173443, 0.189981, 0.205219");
          }
          ecsm_waveform (21) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.112402, 0.121023, 0.134664, 0.147426, 0.160357, 0.173906, 0.188536, 0.20507, 0.225412, 0.256026, 0.2843");
          }
          ecsm_waveform (22) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.118234, 0.129622, 0.149639, 0.169538, 0.190184, 0.211978, 0.235559, 0.262221, 0.295142, 0.344718, 0.390585");
          }
          ecsm_waveform (23) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.125769, 0.142144, 0.173569, 0.205788, 0.239351, 0.274822, 0.313209, 0.356671, 0.410332, 0.491315, 0.566335");
          }
          ecsm_waveform (24) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.136519, 0.162049, 0.213357, 0.266353, 0.321565, 0.379912, 0.443088, 0.514676, 0.603087, 0.736642, 0.860505");
          }
          ecsm_waveform (25) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.153177, 0.194753, 0.279573, 0.367179, 0.458477, 0.554984, 0.65953, 0.777943, 0.924451, 1.14574, 1.351");
          }
          ecsm_waveform (26) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.180284, 0.249153, 0.389803, 0.535131, 0.686573, 0.846625, 1.02007, 1.2166, 1.45971, 1.82718, 2.16799");
          }
          ecsm_waveform (27) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.124072, 0.128801, 0.134973, 0.139833, 0.144156, 0.148195, 0.152077, 0.15593, 0.16002, 0.165441, 0.171163");
          }
          ecsm_waveform (28) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.136549, 0.144131, 0.154385, 0.162155, 0.168837, 0.174998, 0.181009, 0.18727, 0.194504, 0.204875, 0.214272");
          }
          ecsm_waveform (29) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.143103, 0.152181, 0.164542, 0.174142, 0.182743, 0.191082, 0.199662, 0.209059, 0.220411, 0.23721, 0.252616");
          }
          ecsm_waveform (30) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.151499, 0.162771, 0.178816, 0.192522, 0.205941, 0.219808, 0.234659, 0.251356, 0.271834, 0.302521, 0.330795");
          }
          ecsm_waveform (31) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.15912, 0.172913, 0.194453, 0.214847, 0.235757, 0.25774, 0.281434, 0.308129, 0.340999, 0.390576, 0.436441");
          }
          ecsm_waveform (32) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.168356, 0.186448, 0.218633, 0.251146, 0.284876, 0.32036, 0.358748, 0.402205, 0.455885, 0.536841, 0.611861");
          }
          ecsm_waveform (33) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.18039, 0.206799, 0.258551, 0.311664, 0.366889, 0.425219, 0.488423, 0.559972, 0.648454, 0.782037, 0.905844");
          }
          ecsm_waveform (34) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.197698, 0.239719, 0.324751, 0.412383, 0.503681, 0.600178, 0.704727, 0.823124, 0.969657, 1.19074, 1.39604");
          }
          ecsm_waveform (35) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.225095, 0.294281, 0.434936, 0.580265, 0.731705, 0.891761, 1.06519, 1.26174, 1.50483, 1.87229, 2.2131");
          }
          ecsm_waveform (36) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.171929, 0.179193, 0.188156, 0.19512, 0.201367, 0.20724, 0.212905, 0.218498, 0.224306, 0.231571, 0.238309");
          }
          ecsm_waveform (37) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.187004, 0.198013, 0.212456, 0.22324, 0.232376, 0.240618, 0.248435, 0.256282, 0.264953, 0.276832, 0.287376");
          }
          ecsm_waveform (38) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.195706, 0.208684, 0.225734, 0.238464, 0.249345, 0.259384, 0.269236, 0.279602, 0.291715, 0.309209, 0.325042");
          }
          ecsm_waveform (39) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.207192, 0.222788, 0.24357, 0.259726, 0.274463, 0.289082, 0.304424, 0.321482, 0.342283, 0.373285, 0.401765");
          }
          ecsm_waveform (40) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.217594, 0.235823, 0.261218, 0.282923, 0.304382, 0.326699, 0.350674, 0.377672, 0.410824, 0.460597, 0.506558");
          }
          ecsm_waveform (41) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.229802, 0.251866, 0.286206, 0.319191, 0.353206, 0.389007, 0.42766, 0.471288, 0.525099, 0.606145, 0.681168");
          }
          ecsm_waveform (42) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.244663, 0.273651, 0.326133, 0.37959, 0.435111, 0.493704, 0.556988, 0.628588, 0.717076, 0.850526, 0.974359");
          }
          ecsm_waveform (43) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.263919, 0.306923, 0.392341, 0.480315, 0.571763, 0.668261, 0.772806, 0.891219, 1.03769, 1.25898, 1.46416");
          }
          ecsm_waveform (44) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.292056, 0.361485, 0.502674, 0.648075, 0.79952, 0.959601, 1.13299, 1.32959, 1.57258, 1.94, 2.28075");
          }
          ecsm_waveform (45) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.243213, 0.254374, 0.267458, 0.277589, 0.28675, 0.295428, 0.303813, 0.312075, 0.320545, 0.330789, 0.339769");
          }
          ecsm_waveform (46) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.260915, 0.276861, 0.297142, 0.312255, 0.325056, 0.336563, 0.347348, 0.357934, 0.369201, 0.383867, 0.396433");
          }
          ecsm_waveform (47) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.272054, 0.290631, 0.314495, 0.332143, 0.346969, 0.360303, 0.372943, 0.385676, 0.399833, 0.419343, 0.436433");
          }
          ecsm_waveform (48) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.287431, 0.309486, 0.337961, 0.359099, 0.377219, 0.394126, 0.411011, 0.42914, 0.450715, 0.482438, 0.511294");
          }
          ecsm_waveform (49) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.301689, 0.326946, 0.360053, 0.385605, 0.408978, 0.432332, 0.456986, 0.484499, 0.518113, 0.568288, 0.614444");
          }
          ecsm_waveform (50) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.318383, 0.34776, 0.388189, 0.423018, 0.457806, 0.49412, 0.53319, 0.577192, 0.631326, 0.712669, 0.787845");
          }
          ecsm_waveform (51) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.338173, 0.3736, 0.429165, 0.483333, 0.539315, 0.598246, 0.661882, 0.733787, 0.822531, 0.956289, 1.08012");
          }
          ecsm_waveform (52) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.362045, 0.408895, 0.495413, 0.583809, 0.6756, 0.772507, 0.877309, 0.99592, 1.14251, 1.36372, 1.569");
          }
          ecsm_waveform (53) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.393107, 0.463926, 0.605602, 0.751461, 0.903262, 1.0635, 1.23693, 1.43356, 1.67645, 2.04392, 2.38493");
          }
          ecsm_waveform (54) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.353087, 0.37023, 0.389655, 0.404692, 0.418423, 0.431459, 0.444072, 0.45644, 0.469005, 0.48393, 0.496843");
          }
          ecsm_waveform (55) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.373338, 0.396612, 0.42517, 0.446417, 0.464538, 0.480895, 0.496199, 0.511052, 0.526429, 0.54544, 0.560884");
          }
          ecsm_waveform (56) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.387163, 0.413873, 0.4475, 0.472297, 0.493146, 0.511799, 0.529239, 0.546359, 0.564642, 0.588471, 0.608578");
          }
          ecsm_waveform (57) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.407195, 0.438636, 0.478671, 0.507961, 0.532542, 0.554685, 0.575793, 0.597289, 0.621581, 0.655617, 0.6857");
          }
          ecsm_waveform (58) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.426461, 0.462254, 0.508039, 0.541848, 0.570764, 0.597758, 0.624805, 0.653979, 0.68884, 0.740196, 0.786982");
          }
          ecsm_waveform (59) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.449463, 0.490434, 0.543732, 0.584793, 0.622593, 0.660638, 0.70094, 0.745945, 0.800912, 0.883001, 0.958544");
          }
          ecsm_waveform (60) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.476744, 0.524405, 0.589893, 0.647076, 0.704639, 0.764729, 0.829279, 0.901897, 0.991185, 1.12537, 1.24947");
          }
          ecsm_waveform (61) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.508889, 0.566418, 0.658045, 0.748261, 0.841252, 0.938887, 1.04423, 1.16328, 1.31012, 1.53172, 1.73714");
          }
          ecsm_waveform (62) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.547682, 0.624707, 0.769235, 0.916371, 1.0688, 1.22949, 1.40337, 1.60014, 1.84353, 2.211, 2.55188");
          }
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0492371, 0.0706715, 0.0865813, 0.116154, 0.154904, 0.218578, 0.324927, 0.502063, 0.79715", \
            "0.0802737, 0.10163, 0.117568, 0.147248, 0.186093, 0.249842, 0.356258, 0.533436, 0.82857", \
            "0.101826, 0.125135, 0.141504, 0.171298, 0.210058, 0.273775, 0.380189, 0.557335, 0.852484", \
            "0.129524, 0.156142, 0.173296, 0.203532, 0.242507, 0.306269, 0.412414, 0.589426, 0.88448", \
            "0.160907, 0.192594, 0.211562, 0.242694, 0.281597, 0.345161, 0.451475, 0.628382, 0.923041", \
            "0.190345, 0.228594, 0.251201, 0.285153, 0.324717, 0.387996, 0.493776, 0.670407, 0.965239", \
            "0.204804, 0.250615, 0.279145, 0.319781, 0.362856, 0.427575, 0.533814, 0.710433, 1.00467" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0121395, 0.0306371, 0.0488996, 0.0863003, 0.137206, 0.221861, 0.363819, 0.600459, 0.994878", \
            "0.0135765, 0.0311028, 0.0491148, 0.0863607, 0.137218, 0.221856, 0.363818, 0.60046, 0.994915", \
            "0.0176708, 0.0341442, 0.0511374, 0.0872489, 0.137495, 0.221892, 0.363818, 0.600434, 0.994887", \
            "0.0245921, 0.0400306, 0.0556976, 0.0903559, 0.139592, 0.223018, 0.364252, 0.600464, 0.994923", \
            "0.0353886, 0.0507423, 0.0645147, 0.0960604, 0.143265, 0.225625, 0.366159, 0.60174, 0.995287", \
            "0.051764, 0.068419, 0.08103, 0.108416, 0.15148, 0.2304, 0.369188, 0.604307, 0.997239", \
            "0.076955, 0.095846, 0.109595, 0.134249, 0.171804, 0.244514, 0.378315, 0.610042, 1.00113" \
          );
          ecsm_waveform (0) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.0604135, 0.0579615, 0.055264, 0.0531498, 0.0511766, 0.0492371, 0.0472825, 0.0452679, 0.0431246, 0.0407059, 0.03927");
          }
          ecsm_waveform (1) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.100284, 0.0939651, 0.0864466, 0.0807388, 0.075594, 0.0706715, 0.0658193, 0.060919, 0.0558095, 0.050155, 0.0468438");
          }
          ecsm_waveform (2) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.135553, 0.124931, 0.112361, 0.102923, 0.0945182, 0.0865813, 0.0788757, 0.0712392, 0.0634614, 0.0550735, 0.0502232");
          }
          ecsm_waveform (3) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.204686, 0.185283, 0.162428, 0.145384, 0.130303, 0.116154, 0.102553, 0.0892857, 0.0761279, 0.0625016, 0.0548817");
          }
          ecsm_waveform (4) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.296859, 0.265567, 0.228854, 0.201562, 0.177462, 0.154904, 0.133259, 0.112241, 0.091648, 0.070968, 0.0598581");
          }
          ecsm_waveform (5) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.449069, 0.398047, 0.338362, 0.294108, 0.255087, 0.218578, 0.18358, 0.149641, 0.116501, 0.0838348, 0.0670229");
          }
          ecsm_waveform (6) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.703796, 0.619689, 0.521521, 0.44884, 0.384804, 0.324927, 0.267582, 0.211978, 0.157703, 0.104513, 0.0779409");
          }
          ecsm_waveform (7) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.12829, 0.989009, 0.826655, 0.706565, 0.600863, 0.502063, 0.407394, 0.315683, 0.226197, 0.138523, 0.0952169");
          }
          ecsm_waveform (8) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.83577, 1.60452, 1.33514, 1.13607, 0.960872, 0.79715, 0.640376, 0.488464, 0.340263, 0.195051, 0.123465");
          }
          ecsm_waveform (9) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.092004, 0.0895081, 0.0867387, 0.0845348, 0.0824244, 0.0802737, 0.0780704, 0.0757354, 0.0731622, 0.0700829, 0.0680798");
          }
          ecsm_waveform (10) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.131326, 0.124997, 0.117476, 0.111755, 0.106589, 0.10163, 0.0967169, 0.0917046, 0.0863733, 0.0801623, 0.0762509");
          }
          ecsm_waveform (11) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.16656, 0.155939, 0.143367, 0.133926, 0.125516, 0.117568, 0.109838, 0.102151, 0.094252, 0.0855157, 0.0801568");
          }
          ecsm_waveform (12) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.235783, 0.216379, 0.193523, 0.176477, 0.161397, 0.147248, 0.133642, 0.120363, 0.107163, 0.0933629, 0.0854249");
          }
          ecsm_waveform (13) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.328047, 0.296754, 0.260042, 0.232748, 0.208655, 0.186093, 0.164444, 0.143426, 0.122824, 0.102064, 0.0907592");
          }
          ecsm_waveform (14) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.480337, 0.429317, 0.369627, 0.32538, 0.286347, 0.249842, 0.214854, 0.18091, 0.147771, 0.11508, 0.0981648");
          }
          ecsm_waveform (15) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.735127, 0.65102, 0.552853, 0.480172, 0.416135, 0.356258, 0.298914, 0.24331, 0.189035, 0.135841, 0.109231");
          }
          ecsm_waveform (16) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.15966, 1.02038, 0.858028, 0.737939, 0.632236, 0.533436, 0.438768, 0.347056, 0.257568, 0.169896, 0.126582");
          }
          ecsm_waveform (17) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.86714, 1.6359, 1.36653, 1.16744, 0.992267, 0.82857, 0.671748, 0.519829, 0.371617, 0.226448, 0.154863");
          }
          ecsm_waveform (18) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.116469, 0.113506, 0.110106, 0.107304, 0.104586, 0.101826, 0.0989527, 0.0958783, 0.0924356, 0.0881668, 0.0851528");
          }
          ecsm_waveform (19) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.156153, 0.149714, 0.141951, 0.135971, 0.130489, 0.125135, 0.119718, 0.114046, 0.107807, 0.100218, 0.0951269");
          }
          ecsm_waveform (20) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.190948, 0.180323, 0.167726, 0.158229, 0.149697, 0.141504, 0.133431, 0.125247, 0.116588, 0.10652, 0.0999805");
          }
          ecsm_waveform (21) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.259858, 0.240455, 0.217597, 0.200555, 0.185467, 0.171298, 0.157619, 0.144085, 0.130348, 0.115441, 0.106331");
          }
          ecsm_waveform (22) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.352017, 0.320725, 0.284012, 0.25672, 0.232625, 0.210058, 0.188405, 0.167356, 0.146517, 0.124882, 0.112503");
          }
          ecsm_waveform (23) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.50426, 0.453232, 0.393565, 0.349299, 0.310283, 0.273775, 0.238778, 0.204834, 0.171672, 0.138507, 0.120702");
          }
          ecsm_waveform (24) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.759051, 0.674946, 0.576766, 0.504081, 0.440051, 0.380189, 0.322821, 0.267211, 0.212948, 0.159678, 0.132434");
          }
          ecsm_waveform (25) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.18357, 1.04429, 0.881922, 0.761874, 0.656135, 0.557335, 0.46271, 0.370971, 0.281488, 0.193808, 0.150311");
          }
          ecsm_waveform (26) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.89108, 1.65983, 1.39044, 1.19137, 1.01618, 0.852484, 0.69568, 0.543724, 0.395551, 0.250366, 0.178768");
          }
          ecsm_waveform (27) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.149098, 0.145399, 0.140939, 0.137125, 0.133366, 0.129524, 0.12551, 0.121201, 0.116347, 0.110127, 0.105378");
          }
          ecsm_waveform (28) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.190296, 0.183437, 0.175073, 0.168478, 0.162303, 0.156142, 0.149756, 0.14288, 0.135043, 0.12502, 0.11784");
          }
          ecsm_waveform (29) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.224983, 0.214091, 0.201033, 0.191073, 0.182037, 0.173296, 0.164522, 0.155389, 0.145335, 0.132921, 0.124226");
          }
          ecsm_waveform (30) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.293479, 0.273956, 0.250853, 0.233528, 0.218109, 0.203532, 0.189347, 0.175198, 0.160497, 0.143597, 0.132412");
          }
          ecsm_waveform (31) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.384982, 0.353692, 0.316974, 0.289656, 0.265371, 0.242507, 0.220479, 0.19893, 0.177382, 0.154263, 0.140008");
          }
          ecsm_waveform (32) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.536776, 0.485757, 0.426065, 0.381819, 0.342795, 0.306269, 0.271129, 0.236783, 0.203048, 0.168849, 0.149518");
          }
          ecsm_waveform (33) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.791284, 0.707179, 0.609008, 0.536326, 0.472291, 0.412414, 0.355062, 0.29943, 0.244757, 0.190623, 0.162363");
          }
          ecsm_waveform (34) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.21568, 1.0764, 0.914005, 0.793952, 0.688217, 0.589426, 0.494788, 0.40304, 0.313541, 0.225251, 0.180957");
          }
          ecsm_waveform (35) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.92306, 1.69181, 1.42244, 1.22336, 1.04818, 0.88448, 0.727662, 0.575737, 0.427517, 0.282301, 0.209944");
          }
          ecsm_waveform (36) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.188448, 0.183537, 0.177338, 0.171886, 0.166462, 0.160907, 0.155116, 0.148921, 0.141949, 0.132797, 0.125359");
          }
          ecsm_waveform (37) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.232922, 0.225263, 0.215676, 0.207843, 0.200302, 0.192594, 0.184428, 0.175434, 0.164933, 0.151088, 0.140642");
          }
          ecsm_waveform (38) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.267423, 0.256043, 0.242224, 0.23145, 0.22146, 0.211562, 0.201338, 0.190331, 0.17771, 0.161266, 0.149068");
          }
          ecsm_waveform (39) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.334887, 0.315091, 0.291568, 0.273813, 0.257894, 0.242694, 0.22766, 0.212248, 0.195508, 0.174844, 0.160032");
          }
          ecsm_waveform (40) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.42593, 0.3944, 0.357239, 0.329468, 0.304818, 0.281597, 0.259114, 0.236865, 0.213974, 0.187722, 0.16995");
          }
          ecsm_waveform (41) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.577235, 0.526126, 0.466154, 0.421568, 0.382138, 0.345161, 0.309578, 0.274896, 0.240529, 0.204234, 0.181814");
          }
          ecsm_waveform (42) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.830871, 0.746765, 0.648573, 0.575903, 0.511706, 0.451475, 0.393665, 0.337459, 0.282414, 0.227344, 0.196819");
          }
          ecsm_waveform (43) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.25461, 1.11533, 0.952981, 0.832888, 0.727188, 0.628382, 0.533654, 0.441446, 0.351241, 0.262492, 0.217056");
          }
          ecsm_waveform (44) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.96165, 1.7304, 1.46099, 1.26194, 1.08673, 0.923041, 0.766249, 0.614273, 0.465705, 0.319512, 0.246894");
          }
          ecsm_waveform (45) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.230245, 0.223324, 0.21444, 0.206478, 0.198513, 0.190345, 0.181852, 0.172812, 0.162676, 0.149192, 0.137638");
          }
          ecsm_waveform (46) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.280078, 0.27095, 0.259057, 0.248944, 0.23896, 0.228594, 0.217483, 0.205159, 0.190638, 0.171163, 0.155834");
          }
          ecsm_waveform (47) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.315913, 0.303499, 0.287987, 0.275445, 0.263442, 0.251201, 0.238209, 0.223838, 0.206957, 0.184286, 0.166805");
          }
          ecsm_waveform (48) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.382316, 0.362021, 0.337626, 0.31892, 0.301841, 0.285153, 0.268132, 0.249959, 0.22921, 0.202048, 0.181499");
          }
          ecsm_waveform (49) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.471973, 0.440124, 0.402425, 0.37408, 0.348767, 0.324717, 0.301072, 0.276998, 0.250945, 0.218578, 0.194874");
          }
          ecsm_waveform (50) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.622056, 0.570698, 0.510344, 0.46535, 0.425483, 0.387996, 0.351805, 0.316194, 0.279944, 0.238753, 0.210527");
          }
          ecsm_waveform (51) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.875116, 0.790777, 0.692171, 0.618981, 0.554338, 0.493776, 0.435543, 0.378865, 0.322983, 0.264944, 0.229433");
          }
          ecsm_waveform (52) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.29805, 1.15877, 0.99627, 0.875849, 0.769723, 0.670407, 0.575119, 0.482559, 0.391963, 0.301965, 0.253151");
          }
          ecsm_waveform (53) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("2.00407, 1.77282, 1.50342, 1.30436, 1.12914, 0.965239, 0.807942, 0.655342, 0.506185, 0.359591, 0.285452");
          }
          ecsm_waveform (54) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.263827, 0.253664, 0.240654, 0.22886, 0.216996, 0.204804, 0.192129, 0.178691, 0.163699, 0.143527, 0.12563");
          }
          ecsm_waveform (55) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.320491, 0.308889, 0.293099, 0.27917, 0.265201, 0.250615, 0.234976, 0.217638, 0.197253, 0.169516, 0.146762");
          }
          ecsm_waveform (56) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.361375, 0.346728, 0.32765, 0.311532, 0.295655, 0.279145, 0.26138, 0.241549, 0.218055, 0.186136, 0.160662");
          }
          ecsm_waveform (57) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.429586, 0.407954, 0.381258, 0.360054, 0.34003, 0.319781, 0.298399, 0.2748, 0.247009, 0.209469, 0.180085");
          }
          ecsm_waveform (58) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.518241, 0.485603, 0.44642, 0.416507, 0.389311, 0.362856, 0.335979, 0.307361, 0.274616, 0.231456, 0.19826");
          }
          ecsm_waveform (59) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.666985, 0.615116, 0.553785, 0.507719, 0.466593, 0.427575, 0.389366, 0.350738, 0.309271, 0.257812, 0.219659");
          }
          ecsm_waveform (60) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.918569, 0.833993, 0.734806, 0.660926, 0.595466, 0.533814, 0.474226, 0.415639, 0.356491, 0.290283, 0.244946");
          }
          ecsm_waveform (61) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.34033, 1.20074, 1.03779, 0.916968, 0.810363, 0.710433, 0.614302, 0.520456, 0.427745, 0.332517, 0.275301");
          }
          ecsm_waveform (62) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("2.04564, 1.81419, 1.5444, 1.34485, 1.16905, 1.00467, 0.846921, 0.693687, 0.543272, 0.393387, 0.313489");
          }
        }
      }
    }
  }
}
