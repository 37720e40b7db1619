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
  lu_table_template (delay_template_12x15) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
    index_2 ("0.0054993, 0.00693055, 0.0083618, 0.00979305, 0.0112243, 0.0140868, 0.0169493, 0.0226743, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
  }
  lu_table_template (delay_template_9x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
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
        when : "!TE_B";
        sdf_cond : "(TE_B == 1'b0)";
        cell_rise (delay_template_12x15) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0054993, 0.00693055, 0.0083618, 0.00979305, 0.0112243, 0.0140868, 0.0169493, 0.0226743, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0555027, 0.0608839, 0.0659143, 0.0707333, 0.0754069, 0.0844602, 0.0932616, 0.110436, 0.127304, 0.193724, 0.283491, 0.431564, 0.679312, 1.09205, 1.77993", \
            "0.0725712, 0.0777874, 0.0826748, 0.0873807, 0.0919712, 0.100932, 0.109699, 0.1269, 0.143833, 0.210482, 0.300404, 0.448597, 0.696387, 1.10916, 1.79704", \
            "0.0887592, 0.0938376, 0.0986052, 0.103218, 0.107735, 0.116598, 0.125312, 0.142483, 0.159426, 0.226211, 0.31626, 0.464552, 0.712432, 1.12524, 1.81317", \
            "0.113919, 0.119305, 0.124168, 0.128779, 0.133258, 0.142017, 0.150662, 0.16765, 0.184495, 0.251215, 0.341335, 0.489734, 0.737719, 1.15063, 1.83861", \
            "0.149876, 0.15611, 0.161487, 0.166375, 0.170979, 0.179745, 0.188255, 0.205048, 0.221758, 0.28827, 0.378208, 0.526578, 0.774597, 1.18756, 1.87556", \
            "0.198881, 0.206359, 0.212804, 0.218536, 0.223771, 0.233284, 0.242064, 0.258759, 0.275158, 0.340839, 0.430553, 0.578776, 0.826565, 1.23945, 1.92739", \
            "0.235084, 0.243293, 0.250478, 0.256911, 0.262768, 0.273268, 0.282697, 0.299921, 0.316305, 0.381311, 0.470554, 0.618521, 0.866259, 1.27893, 1.96677", \
            "0.264928, 0.273624, 0.28135, 0.288312, 0.294686, 0.30609, 0.316242, 0.334347, 0.351029, 0.415685, 0.504515, 0.652143, 0.899719, 1.31227, 1.99997", \
            "0.290818, 0.299873, 0.308005, 0.315387, 0.322181, 0.334376, 0.345215, 0.36432, 0.381526, 0.446206, 0.534702, 0.682051, 0.9294, 1.34191, 2.02945", \
            "0.313934, 0.323296, 0.331747, 0.339479, 0.346614, 0.359496, 0.370962, 0.39107, 0.408925, 0.473999, 0.562246, 0.7094, 0.956495, 1.36894, 2.05642", \
            "0.335005, 0.344599, 0.353335, 0.361353, 0.368784, 0.382265, 0.394291, 0.415368, 0.433926, 0.499712, 0.587778, 0.7348, 0.981766, 1.39402, 2.08141", \
            "0.354476, 0.36427, 0.373244, 0.381509, 0.389209, 0.40321, 0.415746, 0.437732, 0.457005, 0.523768, 0.611742, 0.758711, 1.00561, 1.4177, 2.10501" \
          );
        }
        rise_transition (delay_template_12x15) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0054993, 0.00693055, 0.0083618, 0.00979305, 0.0112243, 0.0140868, 0.0169493, 0.0226743, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0195, 0.024943, 0.0305074, 0.0361198, 0.0418008, 0.0532006, 0.0646374, 0.08757, 0.110486, 0.202194, 0.327235, 0.533751, 0.879889, 1.45621, 2.4175", \
            "0.019565, 0.025011, 0.0305691, 0.0361719, 0.0418298, 0.0532183, 0.0646596, 0.0875752, 0.110497, 0.202212, 0.327227, 0.533902, 0.879644, 1.45664, 2.4179", \
            "0.0203972, 0.0255347, 0.0308904, 0.0364078, 0.0419958, 0.0533075, 0.0646994, 0.0875905, 0.110487, 0.202269, 0.327207, 0.533907, 0.87964, 1.45657, 2.41791", \
            "0.0240165, 0.0285831, 0.033405, 0.0385121, 0.0437154, 0.0544523, 0.0654867, 0.0880052, 0.11074, 0.202268, 0.32713, 0.53388, 0.879968, 1.4562, 2.41739", \
            "0.0306337, 0.0349406, 0.0391786, 0.0435586, 0.0481254, 0.0578771, 0.0681832, 0.0897718, 0.112077, 0.202815, 0.327401, 0.533747, 0.879827, 1.45629, 2.41793", \
            "0.041033, 0.0456576, 0.0499404, 0.0540458, 0.0580746, 0.0664112, 0.0752982, 0.0946706, 0.115515, 0.204407, 0.328553, 0.534492, 0.880238, 1.45674, 2.41794", \
            "0.049506, 0.054327, 0.058857, 0.063122, 0.06719, 0.075151, 0.083286, 0.100872, 0.120214, 0.206195, 0.32958, 0.535335, 0.880549, 1.45678, 2.41798", \
            "0.057026, 0.061892, 0.066642, 0.071094, 0.075315, 0.083354, 0.09122, 0.1077, 0.125761, 0.208598, 0.330691, 0.536216, 0.8813, 1.45731, 2.41805", \
            "0.063923, 0.068814, 0.073654, 0.078291, 0.082676, 0.090949, 0.098843, 0.114708, 0.131814, 0.211585, 0.332197, 0.537011, 0.881865, 1.45771, 2.41754", \
            "0.070402, 0.075241, 0.080171, 0.084944, 0.089494, 0.098008, 0.106033, 0.12168, 0.138082, 0.215109, 0.333947, 0.538122, 0.882554, 1.45772, 2.41827", \
            "0.076522, 0.081358, 0.086299, 0.091155, 0.09586, 0.104648, 0.112831, 0.128507, 0.144469, 0.218999, 0.336082, 0.539425, 0.883415, 1.45837, 2.41831", \
            "0.082367, 0.087175, 0.092156, 0.097084, 0.101888, 0.110921, 0.119326, 0.135109, 0.150854, 0.223227, 0.338498, 0.540857, 0.884228, 1.45902, 2.41858" \
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0657398, 0.117403, 0.164569, 0.228229, 0.333187, 0.508713, 0.801112, 1.28838", \
            "0.0737756, 0.125423, 0.17264, 0.236323, 0.341297, 0.516838, 0.809236, 1.2965", \
            "0.0819347, 0.133578, 0.180859, 0.244593, 0.3496, 0.525149, 0.817591, 1.30487", \
            "0.0976798, 0.149263, 0.196661, 0.260476, 0.365553, 0.541162, 0.833604, 1.32092", \
            "0.122774, 0.174881, 0.222246, 0.286096, 0.391221, 0.566872, 0.859335, 1.34666", \
            "0.157617, 0.211267, 0.258773, 0.322594, 0.427553, 0.603137, 0.895595, 1.38285", \
            "0.202719, 0.260252, 0.307375, 0.370989, 0.476071, 0.651518, 0.943711, 1.43086", \
            "0.258113, 0.324041, 0.371613, 0.43459, 0.538976, 0.714194, 1.00648, 1.49324", \
            "0.322784, 0.402603, 0.45442, 0.518024, 0.622179, 0.797015, 1.08864, 1.57524" \
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0223207, 0.0825976, 0.144323, 0.228687, 0.368268, 0.601965, 0.991507, 1.64073", \
            "0.0223501, 0.0825995, 0.144328, 0.228687, 0.368277, 0.60198, 0.991568, 1.64077", \
            "0.0224074, 0.0826, 0.144325, 0.228684, 0.368258, 0.602036, 0.991513, 1.64075", \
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
        when : "!A";
        sdf_cond : "(A == 1'b0)";
        cell_fall (delay_template_9x8) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0544651, 0.10405, 0.150878, 0.214372, 0.319213, 0.494678, 0.787017, 1.27426", \
            "0.0627707, 0.112362, 0.159186, 0.22268, 0.327534, 0.50298, 0.795349, 1.28261", \
            "0.0706317, 0.120243, 0.167075, 0.23057, 0.335424, 0.510868, 0.803252, 1.29049", \
            "0.083459, 0.133367, 0.180231, 0.243738, 0.348597, 0.524063, 0.816425, 1.30367", \
            "0.101547, 0.152606, 0.19958, 0.26313, 0.368013, 0.543474, 0.835874, 1.32313", \
            "0.125965, 0.178864, 0.226183, 0.290027, 0.394963, 0.570473, 0.862859, 1.35009", \
            "0.156777, 0.213817, 0.261513, 0.325419, 0.430678, 0.606472, 0.898901, 1.38616", \
            "0.192807, 0.25832, 0.307528, 0.371897, 0.477319, 0.653241, 0.946074, 1.4335", \
            "0.229928, 0.311012, 0.364621, 0.431006, 0.53783, 0.714697, 1.00784, 1.49562" \
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.021495, 0.0826574, 0.144331, 0.228697, 0.368293, 0.601978, 0.991605, 1.64082", \
            "0.0214978, 0.0826561, 0.144337, 0.2287, 0.368264, 0.60202, 0.991574, 1.64076", \
            "0.0214907, 0.0826584, 0.144332, 0.228699, 0.36827, 0.602038, 0.991501, 1.64074", \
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
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        when : "A";
        sdf_cond : "(A == 1'b1)";
        cell_rise (delay_template_12x15) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0054993, 0.00693055, 0.0083618, 0.00979305, 0.0112243, 0.0140868, 0.0169493, 0.0226743, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0311339, 0.035684, 0.0400206, 0.0442842, 0.0485062, 0.0568779, 0.065193, 0.081733, 0.0982239, 0.163994, 0.253474, 0.401395, 0.649017, 1.06169, 1.74958", \
            "0.0440691, 0.049102, 0.0535817, 0.0579029, 0.0621621, 0.0705757, 0.0789183, 0.0954948, 0.112002, 0.177796, 0.267298, 0.415213, 0.662875, 1.07559, 1.76333", \
            "0.0523377, 0.0583677, 0.0637504, 0.0688035, 0.0736205, 0.0826909, 0.0912083, 0.107905, 0.124469, 0.190357, 0.279893, 0.427856, 0.675517, 1.08823, 1.77597", \
            "0.0626086, 0.0706641, 0.0777146, 0.0842089, 0.0902979, 0.101554, 0.111926, 0.130962, 0.148495, 0.214796, 0.304481, 0.452504, 0.700212, 1.11297, 1.80078", \
            "0.0704534, 0.0825464, 0.0929243, 0.102268, 0.110881, 0.126428, 0.140363, 0.165125, 0.187225, 0.262581, 0.353213, 0.501569, 0.74949, 1.16236, 1.85028", \
            "0.0621157, 0.0813977, 0.0980506, 0.11268, 0.125953, 0.149617, 0.170391, 0.206268, 0.237219, 0.336673, 0.444924, 0.598821, 0.84751, 1.26078, 1.94889", \
            "0.0376046, 0.0633098, 0.0854319, 0.105052, 0.122615, 0.153636, 0.180746, 0.22707, 0.26646, 0.38928, 0.517185, 0.691015, 0.944669, 1.3587, 2.0473", \
            "0.003585, 0.035304, 0.062502, 0.086552, 0.108264, 0.146171, 0.179193, 0.235339, 0.282756, 0.428149, 0.575332, 0.769606, 1.04083, 1.45619, 2.14539", \
            "-0.037028, 0.000393, 0.032429, 0.060675, 0.086121, 0.130778, 0.169307, 0.234783, 0.289845, 0.45702, 0.623094, 0.837518, 1.13016, 1.55319, 2.24325", \
            "-0.082628, -0.03973, -0.003067, 0.029221, 0.05825, 0.109241, 0.153134, 0.227513, 0.289899, 0.478088, 0.662686, 0.896988, 1.21074, 1.64966, 2.34085", \
            "-0.132203, -0.084026, -0.042885, -0.006695, 0.025811, 0.082785, 0.132012, 0.214882, 0.284351, 0.492884, 0.695567, 0.949518, 1.28416, 1.7445, 2.43817", \
            "-0.185071, -0.131739, -0.08627, -0.046295, -0.01042, 0.052379, 0.106636, 0.197834, 0.274144, 0.50244, 0.722827, 0.99614, 1.35149, 1.83355, 2.53514" \
          );
        }
        rise_transition (delay_template_12x15) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0054993, 0.00693055, 0.0083618, 0.00979305, 0.0112243, 0.0140868, 0.0169493, 0.0226743, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0192878, 0.024729, 0.0302555, 0.0358749, 0.0415383, 0.0530096, 0.0644909, 0.0874829, 0.110485, 0.202233, 0.327255, 0.533818, 0.879945, 1.45649, 2.41777", \
            "0.0210962, 0.0261612, 0.0313915, 0.0367447, 0.042159, 0.053254, 0.0646082, 0.0875272, 0.110492, 0.202213, 0.32721, 0.533891, 0.87989, 1.45657, 2.41753", \
            "0.0254201, 0.0307786, 0.0359179, 0.0408461, 0.0459061, 0.0563241, 0.0669956, 0.0888075, 0.111019, 0.202247, 0.327141, 0.533863, 0.879948, 1.45639, 2.41763", \
            "0.0342941, 0.0403404, 0.04614, 0.0516821, 0.0570169, 0.0673219, 0.0771488, 0.0968361, 0.117313, 0.20369, 0.327179, 0.533859, 0.879906, 1.4567, 2.4175", \
            "0.052726, 0.0600526, 0.0669238, 0.0733162, 0.0793615, 0.0907228, 0.101508, 0.121878, 0.141197, 0.218396, 0.333193, 0.534126, 0.879982, 1.45637, 2.41739", \
            "0.0880311, 0.0976641, 0.106597, 0.114722, 0.122195, 0.135893, 0.148386, 0.171411, 0.192663, 0.270292, 0.371296, 0.554004, 0.883003, 1.45668, 2.4177", \
            "0.120875, 0.132795, 0.143475, 0.153287, 0.162152, 0.178208, 0.192609, 0.218339, 0.241755, 0.324145, 0.42641, 0.594156, 0.904157, 1.45887, 2.41718", \
            "0.151894, 0.16634, 0.178496, 0.189684, 0.1999, 0.218274, 0.234523, 0.263184, 0.288662, 0.37636, 0.48203, 0.64635, 0.938684, 1.47321, 2.41722", \
            "0.18195, 0.198146, 0.212253, 0.224659, 0.236074, 0.256594, 0.274664, 0.306178, 0.333833, 0.427005, 0.536379, 0.704112, 0.98275, 1.49789, 2.42166", \
            "0.211351, 0.229006, 0.244837, 0.25851, 0.271077, 0.29352, 0.313326, 0.347684, 0.377522, 0.47624, 0.589544, 0.760578, 1.03407, 1.53013, 2.4332", \
            "0.240134, 0.25921, 0.276383, 0.291583, 0.304998, 0.329434, 0.350796, 0.387916, 0.419899, 0.524236, 0.641603, 0.816234, 1.09077, 1.5697, 2.45287", \
            "0.268371, 0.288887, 0.307202, 0.323678, 0.338327, 0.36433, 0.387313, 0.427051, 0.461161, 0.571063, 0.692762, 0.87094, 1.14901, 1.61452, 2.47793" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        when : "!A";
        sdf_cond : "(A == 1'b0)";
        cell_rise (delay_template_12x15) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0054993, 0.00693055, 0.0083618, 0.00979305, 0.0112243, 0.0140868, 0.0169493, 0.0226743, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0391801, 0.0391801, 0.0391801, 0.0391801, 0.0391801, 0.0391801, 0.0391801, 0.0391801, 0.0391801, 0.0391801, 0.0391801, 0.0391801, 0.0391801, 0.0391801, 0.0391801", \
            "0.055607, 0.055607, 0.055607, 0.055607, 0.055607, 0.055607, 0.055607, 0.055607, 0.055607, 0.055607, 0.055607, 0.055607, 0.055607, 0.055607, 0.055607", \
            "0.067404, 0.067404, 0.067404, 0.067404, 0.067404, 0.067404, 0.067404, 0.067404, 0.067404, 0.067404, 0.067404, 0.067404, 0.067404, 0.067404, 0.067404", \
            "0.082036, 0.082036, 0.082036, 0.082036, 0.082036, 0.082036, 0.082036, 0.082036, 0.082036, 0.082036, 0.082036, 0.082036, 0.082036, 0.082036, 0.082036", \
            "0.102584, 0.102584, 0.102584, 0.102584, 0.102584, 0.102584, 0.102584, 0.102584, 0.102584, 0.102584, 0.102584, 0.102584, 0.102584, 0.102584, 0.102584", \
            "0.132854, 0.132854, 0.132854, 0.132854, 0.132854, 0.132854, 0.132854, 0.132854, 0.132854, 0.132854, 0.132854, 0.132854, 0.132854, 0.132854, 0.132854", \
            "0.155187, 0.155187, 0.155187, 0.155187, 0.155187, 0.155187, 0.155187, 0.155187, 0.155187, 0.155187, 0.155187, 0.155187, 0.155187, 0.155187, 0.155187", \
            "0.17343, 0.17343, 0.17343, 0.17343, 0.17343, 0.17343, 0.17343, 0.17343, 0.17343, 0.17343, 0.17343, 0.17343, 0.17343, 0.17343, 0.17343", \
            "0.18896, 0.18896, 0.18896, 0.18896, 0.18896, 0.18896, 0.18896, 0.18896, 0.18896, 0.18896, 0.18896, 0.18896, 0.18896, 0.18896, 0.18896", \
            "0.20272, 0.20272, 0.20272, 0.20272, 0.20272, 0.20272, 0.20272, 0.20272, 0.20272, 0.20272, 0.20272, 0.20272, 0.20272, 0.20272, 0.20272", \
            "0.21522, 0.21522, 0.21522, 0.21522, 0.21522, 0.21522, 0.21522, 0.21522, 0.21522, 0.21522, 0.21522, 0.21522, 0.21522, 0.21522, 0.21522", \
            "0.2266, 0.2266, 0.2266, 0.2266, 0.2266, 0.2266, 0.2266, 0.2266, 0.2266, 0.2266, 0.2266, 0.2266, 0.2266, 0.2266, 0.2266" \
          );
        }
        rise_transition (delay_template_12x15) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0054993, 0.00693055, 0.0083618, 0.00979305, 0.0112243, 0.0140868, 0.0169493, 0.0226743, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0195, 0.024943, 0.0305074, 0.0361198, 0.0418008, 0.0532006, 0.0646374, 0.08757, 0.110486, 0.202194, 0.32713, 0.533747, 0.87964, 1.4562, 2.41739", \
            "0.0195, 0.024943, 0.0305074, 0.0361198, 0.0418008, 0.0532006, 0.0646374, 0.08757, 0.110486, 0.202194, 0.32713, 0.533747, 0.87964, 1.4562, 2.41739", \
            "0.0195, 0.024943, 0.0305074, 0.0361198, 0.0418008, 0.0532006, 0.0646374, 0.08757, 0.110486, 0.202194, 0.32713, 0.533747, 0.87964, 1.4562, 2.41739", \
            "0.0195, 0.024943, 0.0305074, 0.0361198, 0.0418008, 0.0532006, 0.0646374, 0.08757, 0.110486, 0.202194, 0.32713, 0.533747, 0.87964, 1.4562, 2.41739", \
            "0.0195, 0.024943, 0.0305074, 0.0361198, 0.0418008, 0.0532006, 0.0646374, 0.08757, 0.110486, 0.202194, 0.32713, 0.533747, 0.87964, 1.4562, 2.41739", \
            "0.0195, 0.024943, 0.0305074, 0.0361198, 0.0418008, 0.0532006, 0.0646374, 0.08757, 0.110486, 0.202194, 0.32713, 0.533747, 0.87964, 1.4562, 2.41739", \
            "0.0195, 0.024943, 0.0305074, 0.0361198, 0.0418008, 0.0532006, 0.0646374, 0.08757, 0.110486, 0.202194, 0.32713, 0.533747, 0.87964, 1.4562, 2.41739", \
            "0.0195, 0.024943, 0.0305074, 0.0361198, 0.0418008, 0.0532006, 0.0646374, 0.08757, 0.110486, 0.202194, 0.32713, 0.533747, 0.87964, 1.4562, 2.41739", \
            "0.0195, 0.024943, 0.0305074, 0.0361198, 0.0418008, 0.0532006, 0.0646374, 0.08757, 0.110486, 0.202194, 0.32713, 0.533747, 0.87964, 1.4562, 2.41739", \
            "0.0195, 0.024943, 0.0305074, 0.0361198, 0.0418008, 0.0532006, 0.0646374, 0.08757, 0.110486, 0.202194, 0.32713, 0.533747, 0.87964, 1.4562, 2.41739", \
            "0.0195, 0.024943, 0.0305074, 0.0361198, 0.0418008, 0.0532006, 0.0646374, 0.08757, 0.110486, 0.202194, 0.32713, 0.533747, 0.87964, 1.4562, 2.41739", \
            "0.0195, 0.024943, 0.0305074, 0.0361198, 0.0418008, 0.0532006, 0.0646374, 0.08757, 0.110486, 0.202194, 0.32713, 0.533747, 0.87964, 1.4562, 2.41739" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        when : "A";
        sdf_cond : "(A == 1'b1)";
        cell_fall (delay_template_9x8) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0255153, 0.0255153, 0.0255153, 0.0255153, 0.0255153, 0.0255153, 0.0255153, 0.0255153", \
            "0.0317511, 0.0317511, 0.0317511, 0.0317511, 0.0317511, 0.0317511, 0.0317511, 0.0317511", \
            "0.0283196, 0.0283196, 0.0283196, 0.0283196, 0.0283196, 0.0283196, 0.0283196, 0.0283196", \
            "0.026297, 0.026297, 0.026297, 0.026297, 0.026297, 0.026297, 0.026297, 0.026297", \
            "0.028478, 0.028478, 0.028478, 0.028478, 0.028478, 0.028478, 0.028478, 0.028478", \
            "0.035148, 0.035148, 0.035148, 0.035148, 0.035148, 0.035148, 0.035148, 0.035148", \
            "0.049322, 0.049322, 0.049322, 0.049322, 0.049322, 0.049322, 0.049322, 0.049322", \
            "0.07783, 0.07783, 0.07783, 0.07783, 0.07783, 0.07783, 0.07783, 0.07783", \
            "0.13468, 0.13468, 0.13468, 0.13468, 0.13468, 0.13468, 0.13468, 0.13468" \
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00840361, 0.0313036, 0.0542036, 0.0854036, 0.137004, 0.223404, 0.367404, 0.607404");
          values ( \
            "0.0223207, 0.0825976, 0.144322, 0.228684, 0.368258, 0.601963, 0.991507, 1.64073", \
            "0.0223207, 0.0825976, 0.144322, 0.228684, 0.368258, 0.601963, 0.991507, 1.64073", \
            "0.0223207, 0.0825976, 0.144322, 0.228684, 0.368258, 0.601963, 0.991507, 1.64073", \
            "0.0223207, 0.0825976, 0.144322, 0.228684, 0.368258, 0.601963, 0.991507, 1.64073", \
            "0.0223207, 0.0825976, 0.144322, 0.228684, 0.368258, 0.601963, 0.991507, 1.64073", \
            "0.0223207, 0.0825976, 0.144322, 0.228684, 0.368258, 0.601963, 0.991507, 1.64073", \
            "0.0223207, 0.0825976, 0.144322, 0.228684, 0.368258, 0.601963, 0.991507, 1.64073", \
            "0.0223207, 0.0825976, 0.144322, 0.228684, 0.368258, 0.601963, 0.991507, 1.64073", \
            "0.0223207, 0.0825976, 0.144322, 0.228684, 0.368258, 0.601963, 0.991507, 1.64073" \
          );
        }
      }
    }
  }
}
