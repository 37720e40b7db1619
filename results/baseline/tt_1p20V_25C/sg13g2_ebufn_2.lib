/* written by opal-drift characterize --corner tt_1p20V_25C */
library (sg13g2_ebufn_2_tt_1p20V_25C) {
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
  lu_table_template (delay_template_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
    index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0226743, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
  }
  lu_table_template (delay_template_7x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
  }
  cell (sg13g2_ebufn_2) {
    area : 18.144;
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
      capacitance : 0.0033;
      rise_capacitance : 0.00329999;
      fall_capacitance : 0.0033;
      max_transition : 2.5074;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00619133;
      rise_capacitance : 0.00608543;
      fall_capacitance : 0.00629723;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.00478188;
      rise_capacitance : 0.00441288;
      fall_capacitance : 0.00515088;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.607404;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0226743, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0555027, 0.0754069, 0.0932616, 0.110436, 0.127304, 0.193724, 0.283491, 0.431564, 0.679312, 1.09205, 1.77993", \
            "0.0725712, 0.0919712, 0.109699, 0.1269, 0.143833, 0.210482, 0.300404, 0.448597, 0.696387, 1.10916, 1.79704", \
            "0.0887592, 0.107735, 0.125312, 0.142483, 0.159426, 0.226211, 0.31626, 0.464552, 0.712432, 1.12524, 1.81317", \
            "0.113919, 0.133258, 0.150662, 0.16765, 0.184495, 0.251215, 0.341335, 0.489734, 0.737719, 1.15063, 1.83861", \
            "0.149876, 0.170979, 0.188255, 0.205048, 0.221758, 0.28827, 0.378208, 0.526578, 0.774597, 1.18756, 1.87556", \
            "0.198881, 0.223771, 0.242064, 0.258759, 0.275158, 0.340839, 0.430553, 0.578776, 0.826565, 1.23945, 1.92739", \
            "0.235084, 0.262768, 0.282697, 0.299921, 0.316305, 0.381311, 0.470554, 0.618521, 0.866259, 1.27893, 1.96677", \
            "0.264928, 0.294686, 0.316242, 0.334347, 0.351029, 0.415685, 0.504515, 0.652143, 0.899719, 1.31227, 1.99997", \
            "0.290818, 0.322181, 0.345215, 0.36432, 0.381526, 0.446206, 0.534702, 0.682051, 0.9294, 1.34191, 2.02945", \
            "0.313934, 0.346614, 0.370962, 0.39107, 0.408925, 0.473999, 0.562246, 0.7094, 0.956495, 1.36894, 2.05642", \
            "0.354476, 0.389209, 0.415746, 0.437732, 0.457005, 0.523768, 0.611742, 0.758711, 1.00561, 1.4177, 2.10501" \
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0226743, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0195, 0.0418008, 0.0646374, 0.08757, 0.110486, 0.202194, 0.327235, 0.533751, 0.879889, 1.45621, 2.4175", \
            "0.019565, 0.0418298, 0.0646596, 0.0875752, 0.110497, 0.202212, 0.327227, 0.533902, 0.879644, 1.45664, 2.4179", \
            "0.0203972, 0.0419958, 0.0646994, 0.0875905, 0.110487, 0.202269, 0.327207, 0.533907, 0.87964, 1.45657, 2.41791", \
            "0.0240165, 0.0437154, 0.0654867, 0.0880052, 0.11074, 0.202268, 0.32713, 0.53388, 0.879968, 1.4562, 2.41739", \
            "0.0306337, 0.0481254, 0.0681832, 0.0897718, 0.112077, 0.202815, 0.327401, 0.533747, 0.879827, 1.45629, 2.41793", \
            "0.041033, 0.0580746, 0.0752982, 0.0946706, 0.115515, 0.204407, 0.328553, 0.534492, 0.880238, 1.45674, 2.41794", \
            "0.049506, 0.06719, 0.083286, 0.100872, 0.120214, 0.206195, 0.32958, 0.535335, 0.880549, 1.45678, 2.41798", \
            "0.057026, 0.075315, 0.09122, 0.1077, 0.125761, 0.208598, 0.330691, 0.536216, 0.8813, 1.45731, 2.41805", \
            "0.063923, 0.082676, 0.098843, 0.114708, 0.131814, 0.211585, 0.332197, 0.537011, 0.881865, 1.45771, 2.41754", \
            "0.070402, 0.089494, 0.106033, 0.12168, 0.138082, 0.215109, 0.333947, 0.538122, 0.882554, 1.45772, 2.41827", \
            "0.082367, 0.101888, 0.119326, 0.135109, 0.150854, 0.223227, 0.338498, 0.540857, 0.884228, 1.45902, 2.41858" \
          );
        }
        cell_fall (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0657398, 0.117403, 0.164569, 0.228229, 0.333187, 0.508713, 0.801112, 1.28838", \
            "0.0976798, 0.149263, 0.196661, 0.260476, 0.365553, 0.541162, 0.833604, 1.32092", \
            "0.122774, 0.174881, 0.222246, 0.286096, 0.391221, 0.566872, 0.859335, 1.34666", \
            "0.157617, 0.211267, 0.258773, 0.322594, 0.427553, 0.603137, 0.895595, 1.38285", \
            "0.202719, 0.260252, 0.307375, 0.370989, 0.476071, 0.651518, 0.943711, 1.43086", \
            "0.258113, 0.324041, 0.371613, 0.43459, 0.538976, 0.714194, 1.00648, 1.49324", \
            "0.322784, 0.402603, 0.45442, 0.518024, 0.622179, 0.797015, 1.08864, 1.57524" \
          );
        }
        fall_transition (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0223207, 0.0825976, 0.144323, 0.228687, 0.368268, 0.601965, 0.991507, 1.64073", \
            "0.0228581, 0.0826465, 0.144322, 0.228697, 0.368269, 0.601989, 0.99157, 1.64074", \
            "0.0262681, 0.0833505, 0.144448, 0.228689, 0.368287, 0.601963, 0.991609, 1.6408", \
            "0.0327384, 0.0860994, 0.146035, 0.229513, 0.368559, 0.60202, 0.991562, 1.64082", \
            "0.0437327, 0.0916555, 0.148989, 0.231557, 0.370092, 0.603003, 0.991764, 1.64085", \
            "0.060585, 0.104532, 0.156309, 0.235461, 0.37245, 0.60505, 0.993418, 1.64159", \
            "0.086356, 0.131181, 0.175932, 0.248221, 0.380138, 0.609728, 0.996599, 1.64383" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_fall (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0544651, 0.10405, 0.150878, 0.214372, 0.319213, 0.494678, 0.787017, 1.27426", \
            "0.083459, 0.133367, 0.180231, 0.243738, 0.348597, 0.524063, 0.816425, 1.30367", \
            "0.101547, 0.152606, 0.19958, 0.26313, 0.368013, 0.543474, 0.835874, 1.32313", \
            "0.125965, 0.178864, 0.226183, 0.290027, 0.394963, 0.570473, 0.862859, 1.35009", \
            "0.156777, 0.213817, 0.261513, 0.325419, 0.430678, 0.606472, 0.898901, 1.38616", \
            "0.192807, 0.25832, 0.307528, 0.371897, 0.477319, 0.653241, 0.946074, 1.4335", \
            "0.229928, 0.311012, 0.364621, 0.431006, 0.53783, 0.714697, 1.00784, 1.49562" \
          );
        }
        fall_transition (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.021495, 0.0826574, 0.144331, 0.228697, 0.368293, 0.601978, 0.991605, 1.64082", \
            "0.0219838, 0.082706, 0.144352, 0.228685, 0.368264, 0.601948, 0.99152, 1.64079", \
            "0.0230964, 0.0832649, 0.144574, 0.228711, 0.368265, 0.602035, 0.991535, 1.64067", \
            "0.0254696, 0.0841823, 0.145218, 0.229212, 0.368554, 0.602048, 0.99162, 1.64091", \
            "0.0301276, 0.0863209, 0.146012, 0.229646, 0.369039, 0.60255, 0.991804, 1.64081", \
            "0.038305, 0.092092, 0.149169, 0.231025, 0.369521, 0.603077, 0.992407, 1.64139", \
            "0.052089, 0.105097, 0.158592, 0.237293, 0.373284, 0.605182, 0.993554, 1.64209" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template_11x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0226743, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.162207, 0.232598, 0.296505, 0.358439, 0.419635, 0.662441, 0.992668, 1.5394, 2.45616, 3.9858, 6.53718", \
            "0.17075, 0.240479, 0.305629, 0.36897, 0.431429, 0.677638, 1.01032, 1.55915, 2.47755, 4.00844, 6.56068", \
            "0.177291, 0.246127, 0.311142, 0.374634, 0.437301, 0.68448, 1.01807, 1.56783, 2.48708, 4.01874, 6.57155", \
            "0.188836, 0.256082, 0.320673, 0.384059, 0.446614, 0.694168, 1.02833, 1.57885, 2.49885, 4.03127, 6.58483", \
            "0.206912, 0.272157, 0.33609, 0.39872, 0.461136, 0.708131, 1.04229, 1.59307, 2.51349, 4.04651, 6.60061", \
            "0.2351, 0.297701, 0.359494, 0.421052, 0.482609, 0.72806, 1.06113, 1.6117, 2.53164, 4.06508, 6.61934", \
            "0.256776, 0.317657, 0.378274, 0.439016, 0.499788, 0.743305, 1.07563, 1.625, 2.54499, 4.07723, 6.6315", \
            "0.274625, 0.334447, 0.394241, 0.454261, 0.514445, 0.756391, 1.08735, 1.63588, 2.55477, 4.08664, 6.64003", \
            "0.289371, 0.349169, 0.408225, 0.467667, 0.527447, 0.767944, 1.0978, 1.64526, 2.5634, 4.0951, 6.64849", \
            "0.301178, 0.362404, 0.420841, 0.479788, 0.539164, 0.778477, 1.10722, 1.6533, 2.57081, 4.10151, 6.65477", \
            "0.319941, 0.385445, 0.443216, 0.501302, 0.559915, 0.797175, 1.12391, 1.6681, 2.58339, 4.11298, 6.66301" \
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0226743, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0195, 0.0418008, 0.0646374, 0.08757, 0.110486, 0.202194, 0.32713, 0.533747, 0.87964, 1.4562, 2.41739", \
            "0.0195, 0.0418008, 0.0646374, 0.08757, 0.110486, 0.202194, 0.32713, 0.533747, 0.87964, 1.4562, 2.41739", \
            "0.0195, 0.0418008, 0.0646374, 0.08757, 0.110486, 0.202194, 0.32713, 0.533747, 0.87964, 1.4562, 2.41739", \
            "0.0195, 0.0418008, 0.0646374, 0.08757, 0.110486, 0.202194, 0.32713, 0.533747, 0.87964, 1.4562, 2.41739", \
            "0.0195, 0.0418008, 0.0646374, 0.08757, 0.110486, 0.202194, 0.32713, 0.533747, 0.87964, 1.4562, 2.41739", \
            "0.0195, 0.0418008, 0.0646374, 0.08757, 0.110486, 0.202194, 0.32713, 0.533747, 0.87964, 1.4562, 2.41739", \
            "0.0195, 0.0418008, 0.0646374, 0.08757, 0.110486, 0.202194, 0.32713, 0.533747, 0.87964, 1.4562, 2.41739", \
            "0.0195, 0.0418008, 0.0646374, 0.08757, 0.110486, 0.202194, 0.32713, 0.533747, 0.87964, 1.4562, 2.41739", \
            "0.0195, 0.0418008, 0.0646374, 0.08757, 0.110486, 0.202194, 0.32713, 0.533747, 0.87964, 1.4562, 2.41739", \
            "0.0195, 0.0418008, 0.0646374, 0.08757, 0.110486, 0.202194, 0.32713, 0.533747, 0.87964, 1.4562, 2.41739", \
            "0.0195, 0.0418008, 0.0646374, 0.08757, 0.110486, 0.202194, 0.32713, 0.533747, 0.87964, 1.4562, 2.41739" \
          );
        }
        cell_fall (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.206688, 0.463776, 0.710499, 1.04504, 1.59771, 2.52314, 4.06614, 6.63884", \
            "0.181046, 0.439962, 0.689974, 1.02696, 1.58174, 2.50877, 4.05296, 6.62642", \
            "0.178913, 0.428018, 0.676754, 1.01362, 1.5687, 2.49626, 4.04091, 6.61471", \
            "0.167602, 0.4205, 0.662413, 0.994993, 1.54738, 2.47338, 4.01744, 6.59101", \
            "0.183664, 0.42009, 0.658925, 0.980536, 1.52189, 2.43912, 3.97688, 6.54673", \
            "0.239084, 0.456128, 0.67565, 0.991133, 1.51186, 2.40431, 3.92205, 6.47514", \
            "0.346987, 0.577626, 0.783071, 1.06539, 1.55655, 2.41457, 3.88123, 6.38784" \
          );
        }
        fall_transition (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0223207, 0.0825976, 0.144322, 0.228687, 0.368268, 0.601963, 0.991507, 1.64073", \
            "0.0223207, 0.0825976, 0.144322, 0.228687, 0.368268, 0.601963, 0.991507, 1.64073", \
            "0.0223207, 0.0825976, 0.144322, 0.228687, 0.368268, 0.601963, 0.991507, 1.64073", \
            "0.0223207, 0.0825976, 0.144322, 0.228687, 0.368268, 0.601963, 0.991507, 1.64073", \
            "0.0223207, 0.0825976, 0.144322, 0.228687, 0.368268, 0.601963, 0.991507, 1.64073", \
            "0.0223207, 0.0825976, 0.144322, 0.228687, 0.368268, 0.601963, 0.991507, 1.64073", \
            "0.0223207, 0.0825976, 0.144322, 0.228687, 0.368268, 0.601963, 0.991507, 1.64073" \
          );
        }
      }
    }
  }
}
