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
            "0.0221378, 0.030515, 0.0385753, 0.0543378, 0.0852833, 0.128482, 0.199542, 0.318404, 0.51638, 0.846218", \
            "0.0360196, 0.0467235, 0.0548662, 0.0707137, 0.101884, 0.145213, 0.216407, 0.335408, 0.533569, 0.863666", \
            "0.0448292, 0.0593764, 0.0703675, 0.0874175, 0.118629, 0.161987, 0.23326, 0.352331, 0.550566, 0.880768", \
            "0.0566828, 0.0771609, 0.0927568, 0.116894, 0.15214, 0.195481, 0.266806, 0.385948, 0.584258, 0.91456", \
            "0.0715596, 0.10052, 0.123005, 0.15819, 0.209605, 0.26255, 0.334452, 0.453623, 0.651976, 0.982343", \
            "0.0885165, 0.129031, 0.161015, 0.21201, 0.287862, 0.366505, 0.464185, 0.58962, 0.787995, 1.11834", \
            "0.104617, 0.160673, 0.205426, 0.277751, 0.38781, 0.504127, 0.650139, 0.83302, 1.06005, 1.39061", \
            "0.11305, 0.189584, 0.251398, 0.352288, 0.508073, 0.676047, 0.891391, 1.16521, 1.50572, 1.92673" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0140798, 0.0252647, 0.0364525, 0.0588302, 0.103603, 0.165931, 0.269035, 0.441675, 0.729408, 1.20897", \
            "0.0227236, 0.0298021, 0.0387239, 0.0590978, 0.103644, 0.165929, 0.269035, 0.441674, 0.72941, 1.20897", \
            "0.0313226, 0.0399633, 0.0469071, 0.0638725, 0.104357, 0.165932, 0.269037, 0.441677, 0.729409, 1.20896", \
            "0.0452725, 0.0573195, 0.0665868, 0.0814266, 0.11454, 0.168795, 0.269038, 0.441676, 0.729412, 1.20897", \
            "0.0672407, 0.0849524, 0.0984212, 0.119355, 0.151405, 0.19393, 0.2795, 0.442047, 0.729414, 1.20897", \
            "0.101943, 0.127746, 0.147746, 0.178918, 0.225345, 0.272073, 0.339649, 0.474184, 0.734513, 1.20897", \
            "0.158159, 0.194965, 0.224049, 0.270119, 0.339434, 0.408582, 0.496393, 0.6115, 0.820471, 1.2344", \
            "0.251712, 0.30371, 0.345322, 0.412059, 0.513748, 0.618029, 0.749555, 0.914069, 1.12256, 1.44687" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0291281, 0.0532518, 0.0764532, 0.12205, 0.185771, 0.290581, 0.465898, 0.7579, 1.24443", \
            "0.0432151, 0.0676362, 0.0909936, 0.137111, 0.200839, 0.30586, 0.481397, 0.773704, 1.26061", \
            "0.0536172, 0.0829864, 0.106171, 0.15215, 0.216078, 0.321199, 0.496839, 0.789259, 1.27635", \
            "0.0685816, 0.108618, 0.136745, 0.182891, 0.246704, 0.351846, 0.527564, 0.820086, 1.30732", \
            "0.0894429, 0.145065, 0.184366, 0.243764, 0.309281, 0.414065, 0.589635, 0.882143, 1.36944", \
            "0.118218, 0.194931, 0.250334, 0.334635, 0.424645, 0.540663, 0.715314, 1.00726, 1.49429", \
            "0.157833, 0.26262, 0.339409, 0.458359, 0.586996, 0.752152, 0.965946, 1.25983, 1.74537", \
            "0.213254, 0.355176, 0.460305, 0.625015, 0.805955, 1.04198, 1.34861, 1.74128, 2.25277" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0194642, 0.0498166, 0.0801257, 0.140764, 0.225131, 0.364712, 0.598427, 0.987948, 1.63716", \
            "0.0246219, 0.0502309, 0.0801252, 0.140727, 0.22513, 0.364712, 0.598429, 0.98795, 1.63716", \
            "0.0332269, 0.0554684, 0.0817529, 0.140826, 0.225132, 0.364712, 0.598428, 0.987949, 1.63715", \
            "0.0467424, 0.07281, 0.0939036, 0.145131, 0.225175, 0.364715, 0.598431, 0.987949, 1.63716", \
            "0.0682437, 0.104018, 0.129232, 0.17198, 0.238954, 0.366729, 0.598433, 0.987954, 1.63716", \
            "0.102162, 0.152953, 0.188328, 0.242915, 0.301388, 0.405217, 0.609396, 0.987962, 1.63717", \
            "0.157521, 0.228476, 0.279062, 0.356719, 0.436726, 0.543061, 0.706321, 1.02866, 1.63903", \
            "0.24979, 0.348848, 0.419993, 0.530814, 0.646095, 0.795566, 0.990135, 1.25858, 1.76342" \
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
            "0.0261043, 0.0344375, 0.0424857, 0.0582712, 0.0892035, 0.132553, 0.203684, 0.322605, 0.520623, 0.850476", \
            "0.0418333, 0.0509162, 0.0589982, 0.0748657, 0.105992, 0.149363, 0.220574, 0.339599, 0.537784, 0.867899", \
            "0.0532385, 0.0655887, 0.0754288, 0.0916969, 0.122869, 0.166244, 0.237501, 0.356567, 0.554805, 0.885016", \
            "0.0691676, 0.0865521, 0.100462, 0.122745, 0.156552, 0.199906, 0.271182, 0.390279, 0.588559, 0.918843", \
            "0.0899737, 0.114759, 0.134866, 0.167318, 0.21606, 0.267441, 0.339028, 0.458117, 0.656397, 0.986706", \
            "0.11527, 0.150181, 0.178952, 0.226145, 0.298142, 0.374256, 0.469913, 0.594344, 0.792606, 1.12284", \
            "0.143383, 0.19185, 0.232184, 0.299255, 0.403739, 0.516436, 0.659285, 0.839683, 1.06492, 1.39533", \
            "0.170202, 0.23645, 0.292098, 0.38547, 0.533336, 0.695699, 0.906183, 1.17601, 1.51348, 1.93229" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0182224, 0.0294819, 0.0407181, 0.0631667, 0.108042, 0.170443, 0.273636, 0.446369, 0.7342, 1.21386", \
            "0.0240014, 0.0325531, 0.0422186, 0.0632835, 0.108097, 0.170442, 0.273637, 0.446371, 0.734204, 1.21386", \
            "0.0330188, 0.0413337, 0.0491637, 0.0672384, 0.108629, 0.170445, 0.273638, 0.446373, 0.734202, 1.21386", \
            "0.0475794, 0.0591, 0.0681965, 0.0833187, 0.117879, 0.172921, 0.273639, 0.446374, 0.734202, 1.21386", \
            "0.0705859, 0.0874973, 0.10055, 0.121132, 0.153411, 0.196928, 0.283467, 0.446675, 0.734208, 1.21386", \
            "0.10582, 0.131125, 0.150728, 0.181349, 0.227456, 0.273823, 0.342253, 0.477941, 0.739077, 1.21387", \
            "0.160344, 0.197478, 0.226731, 0.272858, 0.342107, 0.41068, 0.49829, 0.613675, 0.823972, 1.23885", \
            "0.246998, 0.301117, 0.343845, 0.411933, 0.515489, 0.619815, 0.75145, 0.915941, 1.12438, 1.45001" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0350614, 0.0587617, 0.0818122, 0.127239, 0.190957, 0.295732, 0.471029, 0.762978, 1.2497", \
            "0.0496209, 0.0734088, 0.0966535, 0.142565, 0.206257, 0.311212, 0.486725, 0.779059, 1.26604", \
            "0.0609407, 0.0874728, 0.110747, 0.156783, 0.220565, 0.325623, 0.501222, 0.793642, 1.2808", \
            "0.0776022, 0.111785, 0.13832, 0.184835, 0.24874, 0.353946, 0.529681, 0.822216, 1.3095", \
            "0.0997854, 0.14814, 0.18313, 0.239212, 0.305336, 0.410768, 0.586708, 0.879422, 1.36685", \
            "0.127858, 0.19843, 0.248318, 0.324422, 0.408655, 0.524505, 0.701047, 0.994058, 1.48172", \
            "0.167433, 0.26674, 0.338132, 0.446646, 0.563525, 0.716159, 0.924174, 1.22312, 1.71129", \
            "0.225928, 0.362624, 0.462412, 0.615966, 0.782643, 0.997295, 1.27815, 1.65182, 2.16991" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0194694, 0.0498166, 0.0801256, 0.14076, 0.22513, 0.364713, 0.598428, 0.987951, 1.63716", \
            "0.0211035, 0.049842, 0.0801256, 0.140795, 0.225132, 0.364712, 0.598428, 0.987951, 1.63716", \
            "0.0264514, 0.0524639, 0.0808107, 0.140854, 0.225133, 0.364713, 0.598427, 0.987947, 1.63715", \
            "0.0368246, 0.063582, 0.0883256, 0.143638, 0.22516, 0.364715, 0.598431, 0.987948, 1.63716", \
            "0.0568714, 0.0877916, 0.113472, 0.162099, 0.234751, 0.366441, 0.598432, 0.987955, 1.63716", \
            "0.0925497, 0.131691, 0.162101, 0.215497, 0.280086, 0.394219, 0.607336, 0.987961, 1.63717", \
            "0.149657, 0.203588, 0.244228, 0.311084, 0.38489, 0.496588, 0.678638, 1.01999, 1.64", \
            "0.236152, 0.314671, 0.373204, 0.466063, 0.563276, 0.698133, 0.89278, 1.19141, 1.73469" \
          );
        }
      }
    }
  }
}
