/* written by opal-drift characterize --corner ss_1p35V_125C */
library (sg13g2_inv_1_ss_1p35V_125C) {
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
      capacitance : 0.00364321;
      rise_capacitance : 0.00364324;
      fall_capacitance : 0.00364318;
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
            "0.0194338, 0.0282259, 0.0367764, 0.0535429, 0.086627, 0.132447, 0.208052, 0.334545, 0.545301, 0.896464", \
            "0.0303794, 0.0428277, 0.0519176, 0.0686095, 0.101774, 0.14772, 0.223442, 0.350006, 0.560842, 0.912072", \
            "0.0368117, 0.053151, 0.0653695, 0.0841845, 0.117256, 0.163171, 0.23893, 0.365539, 0.576411, 0.927665", \
            "0.0456446, 0.0674588, 0.0841035, 0.110077, 0.148385, 0.19422, 0.269893, 0.396494, 0.607384, 0.958685", \
            "0.057382, 0.0866494, 0.109335, 0.145432, 0.199513, 0.256099, 0.332648, 0.459072, 0.669852, 1.02107", \
            "0.0722246, 0.11152, 0.142283, 0.191821, 0.267683, 0.348491, 0.451489, 0.585305, 0.795769, 1.14667", \
            "0.08987, 0.142472, 0.184011, 0.251342, 0.35577, 0.469198, 0.616534, 0.806718, 1.04822, 1.39894", \
            "0.109537, 0.179211, 0.234933, 0.325886, 0.468035, 0.624041, 0.829908, 1.10116, 1.45044, 1.89404" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0120144, 0.0237083, 0.0357436, 0.0598168, 0.107969, 0.174956, 0.285861, 0.471875, 0.781424, 1.29658", \
            "0.0217406, 0.0300422, 0.0392229, 0.0605078, 0.108003, 0.174993, 0.285801, 0.471646, 0.781151, 1.29674", \
            "0.0289327, 0.0401683, 0.0484358, 0.0663441, 0.109071, 0.175062, 0.286114, 0.471633, 0.781063, 1.29661", \
            "0.0403346, 0.0554919, 0.0669398, 0.0849738, 0.120519, 0.178818, 0.286028, 0.471705, 0.781473, 1.29697", \
            "0.0586674, 0.0792902, 0.0951541, 0.120237, 0.157965, 0.205761, 0.29823, 0.472517, 0.781397, 1.29651", \
            "0.0888192, 0.116926, 0.138603, 0.173577, 0.226514, 0.282793, 0.360493, 0.507613, 0.787747, 1.29742", \
            "0.139884, 0.17792, 0.207726, 0.255913, 0.329555, 0.409144, 0.51184, 0.646543, 0.878885, 1.32652", \
            "0.230177, 0.280526, 0.321222, 0.387207, 0.488959, 0.599662, 0.744496, 0.933743, 1.17819, 1.54659" \
          );
        }
        cell_fall (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0185258, 0.0262269, 0.0336299, 0.0481064, 0.0766771, 0.116268, 0.181609, 0.290968, 0.473164, 0.776812", \
            "0.0288515, 0.0403031, 0.0487646, 0.0632295, 0.0919031, 0.13159, 0.197022, 0.306436, 0.488656, 0.792293", \
            "0.0350447, 0.0500612, 0.0613246, 0.0787473, 0.107406, 0.147076, 0.212529, 0.321949, 0.504205, 0.807836", \
            "0.0435241, 0.0636934, 0.079025, 0.102982, 0.138384, 0.178173, 0.243515, 0.352897, 0.53512, 0.838775", \
            "0.0546147, 0.0819813, 0.103049, 0.136389, 0.186289, 0.238564, 0.306442, 0.415503, 0.597527, 0.901045", \
            "0.0681668, 0.105376, 0.134307, 0.180496, 0.250695, 0.325292, 0.420456, 0.542281, 0.723521, 1.02648", \
            "0.083166, 0.133593, 0.173082, 0.236704, 0.334379, 0.439547, 0.57566, 0.75131, 0.974562, 1.27918", \
            "0.097578, 0.164938, 0.218416, 0.305341, 0.440015, 0.586447, 0.777983, 1.02884, 1.35142, 1.76146" \
          );
        }
        fall_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00938314, 0.0184502, 0.0279078, 0.0468229, 0.0846476, 0.137338, 0.224484, 0.370394, 0.613594, 1.01891", \
            "0.0182666, 0.0250995, 0.0318094, 0.0479402, 0.0846492, 0.13734, 0.224484, 0.370402, 0.613585, 1.01891", \
            "0.0252243, 0.0344071, 0.0413563, 0.0542808, 0.0864953, 0.137344, 0.22449, 0.3704, 0.613611, 1.01886", \
            "0.036568, 0.0491513, 0.0585676, 0.0732869, 0.0991232, 0.142845, 0.224683, 0.370409, 0.613602, 1.01891", \
            "0.0550788, 0.0727545, 0.0860359, 0.106647, 0.137475, 0.172321, 0.240497, 0.372957, 0.613622, 1.01891", \
            "0.0857184, 0.110772, 0.129581, 0.158887, 0.202729, 0.248788, 0.307946, 0.414373, 0.625776, 1.01898", \
            "0.13789, 0.173107, 0.199874, 0.24166, 0.304026, 0.36975, 0.454295, 0.562965, 0.728124, 1.06148", \
            "0.229883, 0.278445, 0.316231, 0.37577, 0.464708, 0.558892, 0.679695, 0.835371, 1.03525, 1.30331" \
          );
        }
      }
    }
  }
}
