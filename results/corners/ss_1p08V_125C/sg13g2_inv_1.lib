/* written by opal-drift characterize --corner ss_1p08V_125C */
library (sg13g2_inv_1_ss_1p08V_125C) {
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
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss_1p08V_125C;
  lu_table_template (delay_template_9x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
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
      capacitance : 0.00355706;
      rise_capacitance : 0.00355706;
      fall_capacitance : 0.00355706;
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
        cell_rise (delay_template_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0265501, 0.0396384, 0.0521639, 0.0767284, 0.125329, 0.192763, 0.304129, 0.490522, 0.801109, 1.31868", \
            "0.0350449, 0.0479351, 0.0605066, 0.0852064, 0.133961, 0.201495, 0.312924, 0.499355, 0.810004, 1.32763", \
            "0.0429437, 0.056564, 0.0690865, 0.0938101, 0.142658, 0.210264, 0.321772, 0.508249, 0.818891, 1.33643", \
            "0.0545269, 0.0732832, 0.0866224, 0.111267, 0.160161, 0.227847, 0.339423, 0.525974, 0.836625, 1.35436", \
            "0.0707114, 0.0979478, 0.117373, 0.146431, 0.195238, 0.262954, 0.374603, 0.561227, 0.872026, 1.38975", \
            "0.0917912, 0.132052, 0.16109, 0.204491, 0.265913, 0.333931, 0.445564, 0.632239, 0.943047, 1.46085", \
            "0.117258, 0.175868, 0.219217, 0.28486, 0.377944, 0.471165, 0.588422, 0.774982, 1.08572, 1.60346", \
            "0.145862, 0.228683, 0.291575, 0.389128, 0.530365, 0.672777, 0.846623, 1.06096, 1.37166, 1.88909", \
            "0.173941, 0.288179, 0.376757, 0.51696, 0.726032, 0.94186, 1.20822, 1.53612, 1.93599, 2.46173" \
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0168348, 0.0341421, 0.0514207, 0.0860362, 0.155208, 0.251638, 0.411085, 0.677788, 1.12284, 1.86388", \
            "0.0183032, 0.0341523, 0.0514344, 0.0860018, 0.155253, 0.251612, 0.411066, 0.678029, 1.12277, 1.86421", \
            "0.0227397, 0.0358367, 0.0516036, 0.0860304, 0.155176, 0.251564, 0.410952, 0.677739, 1.12248, 1.86444", \
            "0.0326089, 0.0435713, 0.056425, 0.0869678, 0.155222, 0.251603, 0.411049, 0.67804, 1.12293, 1.86435", \
            "0.0483107, 0.0633062, 0.0743523, 0.0980996, 0.157666, 0.251631, 0.411039, 0.678024, 1.12289, 1.86395", \
            "0.0736764, 0.0960518, 0.111981, 0.136442, 0.18199, 0.261278, 0.411374, 0.67791, 1.12297, 1.8637", \
            "0.11295, 0.14763, 0.172055, 0.208303, 0.260213, 0.320525, 0.442429, 0.682829, 1.1227, 1.86421", \
            "0.174853, 0.227169, 0.265103, 0.321611, 0.399955, 0.478465, 0.579352, 0.767302, 1.14767, 1.86437", \
            "0.27705, 0.35181, 0.408316, 0.495077, 0.618542, 0.739541, 0.886006, 1.07021, 1.35829, 1.95464" \
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0248352, 0.0360199, 0.0466717, 0.0675266, 0.108804, 0.16608, 0.260707, 0.419076, 0.682974, 1.12272", \
            "0.0334509, 0.0445566, 0.0552903, 0.0762912, 0.117715, 0.175079, 0.269755, 0.428147, 0.692088, 1.1319", \
            "0.0411435, 0.0533967, 0.0641073, 0.0851569, 0.126662, 0.184083, 0.278824, 0.437248, 0.701187, 1.14101", \
            "0.0529309, 0.0699747, 0.0821194, 0.103107, 0.144672, 0.202174, 0.296967, 0.455443, 0.719386, 1.15929", \
            "0.0700359, 0.0948054, 0.112495, 0.138949, 0.180742, 0.23825, 0.33309, 0.491623, 0.755615, 1.19549", \
            "0.0936261, 0.130455, 0.15696, 0.196513, 0.25241, 0.311257, 0.405952, 0.56447, 0.828454, 1.26833", \
            "0.124657, 0.178935, 0.21876, 0.278838, 0.363802, 0.448719, 0.553084, 0.711091, 0.974874, 1.41459", \
            "0.164457, 0.242313, 0.300922, 0.391051, 0.52068, 0.650812, 0.809358, 1.00437, 1.2688, 1.70775", \
            "0.214399, 0.323483, 0.407259, 0.538854, 0.732806, 0.931388, 1.17518, 1.47446, 1.83873, 2.29694" \
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0132314, 0.0270057, 0.0407964, 0.0683539, 0.123499, 0.200291, 0.327301, 0.539982, 0.894492, 1.48523", \
            "0.0148394, 0.0270133, 0.0407899, 0.0683663, 0.123499, 0.200308, 0.327324, 0.539981, 0.89455, 1.48525", \
            "0.0192241, 0.0289794, 0.0412217, 0.0683599, 0.123497, 0.200295, 0.327334, 0.540023, 0.894441, 1.48535", \
            "0.0280395, 0.0369708, 0.046439, 0.069804, 0.123507, 0.200291, 0.327332, 0.539997, 0.894452, 1.48527", \
            "0.0428217, 0.055461, 0.0646643, 0.081867, 0.127128, 0.200317, 0.327323, 0.540016, 0.894436, 1.48521", \
            "0.0673162, 0.0864467, 0.0997503, 0.119905, 0.153408, 0.212899, 0.328652, 0.540011, 0.894441, 1.48526", \
            "0.106101, 0.136608, 0.15747, 0.187781, 0.230539, 0.275853, 0.365214, 0.549029, 0.8945, 1.48526", \
            "0.16815, 0.215374, 0.248664, 0.29715, 0.363031, 0.427965, 0.509039, 0.643081, 0.93009, 1.48605", \
            "0.270504, 0.340513, 0.392265, 0.46907, 0.574954, 0.676862, 0.798662, 0.949229, 1.15826, 1.60006" \
          );
        }
      }
    }
  }
}
