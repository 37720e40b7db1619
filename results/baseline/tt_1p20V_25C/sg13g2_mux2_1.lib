/* written by opal-drift characterize --corner tt_1p20V_25C */
library (sg13g2_mux2_1_tt_1p20V_25C) {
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
  lu_table_template (delay_template_7x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_template_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_mux2_1) {
    area : 18.144;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00352403;
      rise_capacitance : 0.0035239;
      fall_capacitance : 0.00352417;
      max_transition : 2.5074;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00352405;
      rise_capacitance : 0.00352392;
      fall_capacitance : 0.00352418;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00611857;
      rise_capacitance : 0.00612039;
      fall_capacitance : 0.00611674;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "(A0&!S)|(A1&S)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A1&!S";
        sdf_cond : "(A1 == 1'b0 && S == 1'b0)";
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0749031, 0.0862565, 0.0957355, 0.112847, 0.144896, 0.188447, 0.259873, 0.379049, 0.577425, 0.907924", \
            "0.104627, 0.115847, 0.125234, 0.142251, 0.17428, 0.217884, 0.289387, 0.408645, 0.607066, 0.937519", \
            "0.131658, 0.143397, 0.153011, 0.170095, 0.20208, 0.245662, 0.317186, 0.436485, 0.634964, 0.965483", \
            "0.170319, 0.183545, 0.193727, 0.211356, 0.24379, 0.287762, 0.359252, 0.478505, 0.676965, 1.00751", \
            "0.221806, 0.238057, 0.249838, 0.268757, 0.30153, 0.345237, 0.416991, 0.536854, 0.735301, 1.0657", \
            "0.28749, 0.308035, 0.322844, 0.345297, 0.380264, 0.42419, 0.495583, 0.614919, 0.813764, 1.14479", \
            "0.367989, 0.393921, 0.413082, 0.44199, 0.483844, 0.530599, 0.60282, 0.722597, 0.921464, 1.25221" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0193199, 0.0296128, 0.0399042, 0.0609867, 0.104499, 0.16622, 0.269121, 0.441858, 0.72971, 1.20926", \
            "0.0193193, 0.0296486, 0.0399476, 0.0610129, 0.104524, 0.166271, 0.269096, 0.441677, 0.729496, 1.20956", \
            "0.0217773, 0.0314664, 0.0412761, 0.0617513, 0.1047, 0.166256, 0.269087, 0.441633, 0.72965, 1.20915", \
            "0.0272904, 0.0361091, 0.0451069, 0.0646205, 0.106828, 0.167594, 0.269786, 0.4419, 0.729553, 1.20876", \
            "0.0363841, 0.0453124, 0.0533397, 0.0704525, 0.109776, 0.169465, 0.27145, 0.443383, 0.730555, 1.2096", \
            "0.049744, 0.06056, 0.068661, 0.083788, 0.118199, 0.173908, 0.273368, 0.444862, 0.732415, 1.21134", \
            "0.069894, 0.08333, 0.093482, 0.109384, 0.139514, 0.188583, 0.281873, 0.449735, 0.735359, 1.21379" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0946266, 0.122639, 0.141275, 0.171555, 0.208789, 0.266913, 0.362193, 0.520183, 0.78326", \
            "0.121018, 0.148803, 0.16741, 0.197741, 0.23504, 0.293223, 0.388539, 0.546572, 0.809661", \
            "0.147859, 0.176158, 0.194892, 0.225342, 0.262719, 0.320959, 0.416319, 0.574368, 0.837477", \
            "0.186756, 0.21904, 0.239245, 0.271206, 0.309478, 0.367998, 0.463376, 0.621398, 0.884494", \
            "0.239501, 0.277959, 0.300696, 0.334738, 0.374246, 0.43404, 0.530835, 0.689227, 0.9521", \
            "0.310552, 0.356955, 0.384118, 0.422691, 0.464705, 0.525624, 0.622178, 0.78113, 1.04579", \
            "0.407779, 0.463015, 0.496551, 0.543464, 0.59161, 0.656745, 0.755208, 0.914269, 1.17792" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0281778, 0.0464827, 0.061311, 0.0910947, 0.133812, 0.206932, 0.332758, 0.545429, 0.901386", \
            "0.0282734, 0.0467816, 0.0615478, 0.0912189, 0.133867, 0.20695, 0.332756, 0.545434, 0.901386", \
            "0.0310668, 0.0481711, 0.062435, 0.0916985, 0.134109, 0.207057, 0.332791, 0.545436, 0.901381", \
            "0.0393038, 0.0557289, 0.0687997, 0.0964984, 0.137375, 0.208742, 0.333311, 0.545491, 0.901411", \
            "0.0523447, 0.0684535, 0.0795259, 0.104636, 0.143852, 0.214381, 0.337421, 0.547828, 0.901853", \
            "0.071194, 0.088156, 0.098136, 0.119983, 0.15504, 0.220833, 0.34135, 0.551743, 0.905584", \
            "0.09884, 0.116827, 0.127652, 0.148376, 0.179433, 0.238583, 0.351708, 0.556042, 0.908557" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A1&!S";
        sdf_cond : "(A1 == 1'b1 && S == 1'b0)";
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0699556, 0.0833406, 0.0936443, 0.111438, 0.143746, 0.187198, 0.25844, 0.377492, 0.575744, 0.90608", \
            "0.0992566, 0.112558, 0.122796, 0.140542, 0.172892, 0.216446, 0.28781, 0.406936, 0.605241, 0.935597", \
            "0.124088, 0.138675, 0.149414, 0.167466, 0.199893, 0.243443, 0.314839, 0.43399, 0.632327, 0.962712", \
            "0.159062, 0.176623, 0.188627, 0.207835, 0.24109, 0.285147, 0.356561, 0.47567, 0.674004, 1.00436", \
            "0.205548, 0.227663, 0.242345, 0.264207, 0.29891, 0.34302, 0.414662, 0.534335, 0.73266, 1.06296", \
            "0.265679, 0.293219, 0.311826, 0.338913, 0.378101, 0.423567, 0.4951, 0.614204, 0.812823, 1.14368", \
            "0.341721, 0.374897, 0.398191, 0.432866, 0.481684, 0.532776, 0.606478, 0.726113, 0.924669, 1.25514" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228655, 0.0328979, 0.0424798, 0.062615, 0.105112, 0.166224, 0.268854, 0.441202, 0.729095, 1.20887", \
            "0.0233667, 0.0334264, 0.0429016, 0.0628704, 0.105173, 0.166201, 0.268843, 0.44131, 0.729161, 1.20919", \
            "0.0277824, 0.0369807, 0.0455458, 0.064426, 0.105796, 0.166475, 0.26885, 0.441473, 0.729381, 1.20862", \
            "0.0360368, 0.0449077, 0.0522769, 0.0693098, 0.108975, 0.168368, 0.269738, 0.44133, 0.729039, 1.20926", \
            "0.0486957, 0.0586226, 0.0651926, 0.0792857, 0.114585, 0.171473, 0.27186, 0.443267, 0.730298, 1.20926", \
            "0.067224, 0.078962, 0.086119, 0.098627, 0.128446, 0.17952, 0.27525, 0.44485, 0.731911, 1.21085", \
            "0.094712, 0.107866, 0.116573, 0.130565, 0.15772, 0.201416, 0.288399, 0.451261, 0.734814, 1.21317" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101569, 0.123796, 0.140222, 0.168423, 0.204482, 0.262083, 0.357367, 0.515526, 0.778775", \
            "0.127778, 0.149868, 0.166238, 0.194437, 0.230531, 0.288167, 0.383483, 0.541659, 0.804923", \
            "0.155806, 0.177927, 0.194303, 0.222525, 0.258646, 0.316321, 0.41167, 0.569885, 0.833125", \
            "0.197754, 0.222077, 0.239384, 0.268701, 0.305544, 0.36333, 0.458646, 0.616843, 0.880077", \
            "0.253978, 0.282073, 0.300753, 0.330995, 0.368306, 0.426981, 0.523612, 0.68215, 0.945241", \
            "0.327757, 0.361862, 0.383599, 0.416501, 0.454922, 0.513711, 0.609698, 0.768851, 1.03376", \
            "0.425081, 0.467506, 0.494657, 0.533823, 0.576168, 0.637227, 0.734121, 0.893251, 1.15729" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0226297, 0.0395927, 0.0551788, 0.0862461, 0.13047, 0.205304, 0.332531, 0.545869, 0.901942", \
            "0.0226473, 0.0396752, 0.0552554, 0.0862928, 0.130488, 0.205313, 0.332534, 0.545866, 0.901939", \
            "0.0238028, 0.040205, 0.0555909, 0.0864582, 0.130555, 0.205318, 0.33253, 0.545847, 0.901923", \
            "0.029173, 0.0449918, 0.0599174, 0.0900194, 0.132976, 0.206528, 0.332773, 0.545851, 0.901916", \
            "0.0380269, 0.0532375, 0.0666181, 0.0948696, 0.137057, 0.210739, 0.336293, 0.54802, 0.902346", \
            "0.051144, 0.067492, 0.079881, 0.105012, 0.143827, 0.214106, 0.338663, 0.551549, 0.906115", \
            "0.070819, 0.090546, 0.103674, 0.126917, 0.16142, 0.226325, 0.345862, 0.554758, 0.909052" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0749031, 0.0862565, 0.0957355, 0.112847, 0.144896, 0.188447, 0.259873, 0.379049, 0.577425, 0.907924", \
            "0.104627, 0.115847, 0.125234, 0.142251, 0.17428, 0.217884, 0.289387, 0.408645, 0.607066, 0.937519", \
            "0.131658, 0.143397, 0.153011, 0.170095, 0.20208, 0.245662, 0.317186, 0.436485, 0.634964, 0.965483", \
            "0.170319, 0.183545, 0.193727, 0.211356, 0.24379, 0.287762, 0.359252, 0.478505, 0.676965, 1.00751", \
            "0.221806, 0.238057, 0.249838, 0.268757, 0.30153, 0.345237, 0.416991, 0.536854, 0.735301, 1.0657", \
            "0.28749, 0.308035, 0.322844, 0.345297, 0.380264, 0.42419, 0.495583, 0.614919, 0.813764, 1.14479", \
            "0.367989, 0.393921, 0.413082, 0.44199, 0.483844, 0.532776, 0.606478, 0.726113, 0.924669, 1.25514" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228655, 0.0328979, 0.0424798, 0.062615, 0.105112, 0.166224, 0.269121, 0.441858, 0.72971, 1.20926", \
            "0.0233667, 0.0334264, 0.0429016, 0.0628704, 0.105173, 0.166271, 0.269096, 0.441677, 0.729496, 1.20956", \
            "0.0277824, 0.0369807, 0.0455458, 0.064426, 0.105796, 0.166475, 0.269087, 0.441633, 0.72965, 1.20915", \
            "0.0360368, 0.0449077, 0.0522769, 0.0693098, 0.108975, 0.168368, 0.269786, 0.4419, 0.729553, 1.20926", \
            "0.0486957, 0.0586226, 0.0651926, 0.0792857, 0.114585, 0.171473, 0.27186, 0.443383, 0.730555, 1.2096", \
            "0.067224, 0.078962, 0.086119, 0.098627, 0.128446, 0.17952, 0.27525, 0.444862, 0.732415, 1.21134", \
            "0.094712, 0.107866, 0.116573, 0.130565, 0.15772, 0.201416, 0.288399, 0.451261, 0.735359, 1.21379" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101569, 0.123796, 0.141275, 0.171555, 0.208789, 0.266913, 0.362193, 0.520183, 0.78326", \
            "0.127778, 0.149868, 0.16741, 0.197741, 0.23504, 0.293223, 0.388539, 0.546572, 0.809661", \
            "0.155806, 0.177927, 0.194892, 0.225342, 0.262719, 0.320959, 0.416319, 0.574368, 0.837477", \
            "0.197754, 0.222077, 0.239384, 0.271206, 0.309478, 0.367998, 0.463376, 0.621398, 0.884494", \
            "0.253978, 0.282073, 0.300753, 0.334738, 0.374246, 0.43404, 0.530835, 0.689227, 0.9521", \
            "0.327757, 0.361862, 0.384118, 0.422691, 0.464705, 0.525624, 0.622178, 0.78113, 1.04579", \
            "0.425081, 0.467506, 0.496551, 0.543464, 0.59161, 0.656745, 0.755208, 0.914269, 1.17792" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0281778, 0.0464827, 0.061311, 0.0910947, 0.133812, 0.206932, 0.332758, 0.545869, 0.901942", \
            "0.0282734, 0.0467816, 0.0615478, 0.0912189, 0.133867, 0.20695, 0.332756, 0.545866, 0.901939", \
            "0.0310668, 0.0481711, 0.062435, 0.0916985, 0.134109, 0.207057, 0.332791, 0.545847, 0.901923", \
            "0.0393038, 0.0557289, 0.0687997, 0.0964984, 0.137375, 0.208742, 0.333311, 0.545851, 0.901916", \
            "0.0523447, 0.0684535, 0.0795259, 0.104636, 0.143852, 0.214381, 0.337421, 0.54802, 0.902346", \
            "0.071194, 0.088156, 0.098136, 0.119983, 0.15504, 0.220833, 0.34135, 0.551743, 0.906115", \
            "0.09884, 0.116827, 0.127652, 0.148376, 0.179433, 0.238583, 0.351708, 0.556042, 0.909052" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&S";
        sdf_cond : "(A0 == 1'b0 && S == 1'b1)";
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0747094, 0.0860234, 0.0954774, 0.112566, 0.144602, 0.188133, 0.259565, 0.378763, 0.577151, 0.907591", \
            "0.104488, 0.115679, 0.125048, 0.142044, 0.174063, 0.217655, 0.28916, 0.408425, 0.606859, 0.937312", \
            "0.131546, 0.143271, 0.152877, 0.169948, 0.201924, 0.245493, 0.31701, 0.436328, 0.634751, 0.965303", \
            "0.170226, 0.183447, 0.193624, 0.211243, 0.243667, 0.287642, 0.359132, 0.478381, 0.676862, 1.00737", \
            "0.221729, 0.237972, 0.24975, 0.268665, 0.301434, 0.345139, 0.416892, 0.536753, 0.735206, 1.06564", \
            "0.287418, 0.30796, 0.322765, 0.345215, 0.380179, 0.424102, 0.495497, 0.614834, 0.813674, 1.14468", \
            "0.367918, 0.393848, 0.413003, 0.44191, 0.48376, 0.530517, 0.602736, 0.722514, 0.921386, 1.25213" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192097, 0.029512, 0.0398102, 0.0609155, 0.104491, 0.16629, 0.269078, 0.441767, 0.729657, 1.20892", \
            "0.0192519, 0.0295739, 0.039875, 0.0609631, 0.104488, 0.166278, 0.269074, 0.44174, 0.729443, 1.2091", \
            "0.0217438, 0.0314324, 0.0412405, 0.0617009, 0.1047, 0.166313, 0.269166, 0.441693, 0.729663, 1.20956", \
            "0.027261, 0.0360896, 0.0450752, 0.0645908, 0.106809, 0.167645, 0.269803, 0.441897, 0.729685, 1.20908", \
            "0.0363264, 0.0452824, 0.0533136, 0.0704395, 0.109764, 0.169458, 0.271439, 0.443479, 0.730466, 1.20961", \
            "0.049736, 0.060551, 0.068644, 0.083778, 0.11818, 0.173901, 0.273346, 0.44485, 0.732385, 1.21137", \
            "0.069874, 0.083315, 0.093506, 0.109405, 0.139489, 0.188551, 0.281921, 0.449734, 0.735339, 1.21379" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0945346, 0.122594, 0.14123, 0.171508, 0.20874, 0.266861, 0.362138, 0.520137, 0.783203", \
            "0.120972, 0.148799, 0.167409, 0.197739, 0.235036, 0.293215, 0.388538, 0.546546, 0.809652", \
            "0.147834, 0.176166, 0.194899, 0.225348, 0.262722, 0.320957, 0.416301, 0.574383, 0.837421", \
            "0.18675, 0.219063, 0.239265, 0.271223, 0.309493, 0.368011, 0.46338, 0.621392, 0.884501", \
            "0.239509, 0.277993, 0.300728, 0.334767, 0.374272, 0.43406, 0.530846, 0.689246, 0.952161", \
            "0.310575, 0.357003, 0.38416, 0.422731, 0.464739, 0.525656, 0.622199, 0.781173, 1.04582", \
            "0.407836, 0.463056, 0.496593, 0.543499, 0.591644, 0.656776, 0.755235, 0.914293, 1.17795" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0282209, 0.0465223, 0.0613208, 0.0910912, 0.133804, 0.206924, 0.332749, 0.545433, 0.901375", \
            "0.0283122, 0.0468174, 0.0615625, 0.0912169, 0.133858, 0.206942, 0.33276, 0.54542, 0.901395", \
            "0.0310894, 0.0481958, 0.0624358, 0.0916917, 0.134106, 0.207045, 0.332795, 0.545435, 0.901363", \
            "0.0393351, 0.0557481, 0.0687854, 0.0964905, 0.13737, 0.208743, 0.3333, 0.545505, 0.901412", \
            "0.0523628, 0.0684604, 0.0795369, 0.104615, 0.143831, 0.214372, 0.337415, 0.547826, 0.901866", \
            "0.071222, 0.088156, 0.09813, 0.119969, 0.155019, 0.220805, 0.341321, 0.551738, 0.905534", \
            "0.098879, 0.116831, 0.127641, 0.148384, 0.179473, 0.238579, 0.351694, 0.556029, 0.908559" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A0&S";
        sdf_cond : "(A0 == 1'b1 && S == 1'b1)";
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0701139, 0.0834741, 0.0937717, 0.111558, 0.143864, 0.187318, 0.258565, 0.377611, 0.575865, 0.906201", \
            "0.0993144, 0.112601, 0.122836, 0.140577, 0.172921, 0.216465, 0.287829, 0.406964, 0.605247, 0.935639", \
            "0.124112, 0.138689, 0.149429, 0.167477, 0.199905, 0.243457, 0.314848, 0.434008, 0.632354, 0.962746", \
            "0.159068, 0.176617, 0.188622, 0.207831, 0.241087, 0.285141, 0.356552, 0.47567, 0.674002, 1.00436", \
            "0.205541, 0.227638, 0.242324, 0.264189, 0.298892, 0.343005, 0.414648, 0.53432, 0.732643, 1.06295", \
            "0.26566, 0.293187, 0.311794, 0.338885, 0.378078, 0.423546, 0.495083, 0.614187, 0.812787, 1.14364", \
            "0.341708, 0.374868, 0.39816, 0.43284, 0.481661, 0.532755, 0.606458, 0.726096, 0.924653, 1.25513" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228262, 0.0328684, 0.0424502, 0.0626101, 0.105106, 0.166164, 0.268824, 0.441193, 0.729111, 1.2089", \
            "0.0233583, 0.0334022, 0.0428851, 0.062852, 0.10519, 0.166289, 0.268837, 0.441226, 0.729385, 1.20889", \
            "0.0277737, 0.036974, 0.0455368, 0.0644148, 0.10578, 0.166445, 0.268788, 0.441199, 0.729104, 1.20911", \
            "0.0360202, 0.044888, 0.0522854, 0.0693134, 0.109004, 0.168349, 0.269714, 0.44142, 0.729256, 1.20926", \
            "0.0486718, 0.0586134, 0.0651885, 0.0792766, 0.114628, 0.171447, 0.271844, 0.443253, 0.730316, 1.20929", \
            "0.067199, 0.078949, 0.086111, 0.098638, 0.128448, 0.179541, 0.275278, 0.444811, 0.732019, 1.21106", \
            "0.094702, 0.107861, 0.116575, 0.130574, 0.157728, 0.201491, 0.288392, 0.45124, 0.734773, 1.21307" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101672, 0.123927, 0.140369, 0.168588, 0.20466, 0.262266, 0.357548, 0.515717, 0.778967", \
            "0.127857, 0.149976, 0.166361, 0.194579, 0.23068, 0.288324, 0.383643, 0.541826, 0.805092", \
            "0.155856, 0.177997, 0.194384, 0.222619, 0.25875, 0.316425, 0.411782, 0.569991, 0.833254", \
            "0.197809, 0.222136, 0.239447, 0.268772, 0.305618, 0.363412, 0.458722, 0.616945, 0.880209", \
            "0.254029, 0.282127, 0.30081, 0.331054, 0.368368, 0.427049, 0.523694, 0.682226, 0.94532", \
            "0.327814, 0.361923, 0.383655, 0.416557, 0.45498, 0.513776, 0.609762, 0.768923, 1.03381", \
            "0.425142, 0.467562, 0.494714, 0.533882, 0.576225, 0.637287, 0.734182, 0.893308, 1.15734" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0226937, 0.0396467, 0.0552301, 0.0862955, 0.130505, 0.205321, 0.332529, 0.545877, 0.901947", \
            "0.0226903, 0.0397254, 0.0553096, 0.0863438, 0.130523, 0.205336, 0.332542, 0.545875, 0.901947", \
            "0.0238188, 0.0402336, 0.0556283, 0.0864951, 0.130584, 0.205348, 0.332537, 0.545859, 0.901933", \
            "0.0292159, 0.045009, 0.0599355, 0.0900405, 0.132996, 0.206545, 0.332761, 0.545889, 0.901938", \
            "0.0380416, 0.0531647, 0.0666298, 0.0948683, 0.137068, 0.210749, 0.3363, 0.548037, 0.902355", \
            "0.051078, 0.067529, 0.079893, 0.105018, 0.143832, 0.2141, 0.338663, 0.551552, 0.906113", \
            "0.070817, 0.090559, 0.103643, 0.126835, 0.161428, 0.226324, 0.345869, 0.554763, 0.909051" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0747094, 0.0860234, 0.0954774, 0.112566, 0.144602, 0.188133, 0.259565, 0.378763, 0.577151, 0.907591", \
            "0.104488, 0.115679, 0.125048, 0.142044, 0.174063, 0.217655, 0.28916, 0.408425, 0.606859, 0.937312", \
            "0.131546, 0.143271, 0.152877, 0.169948, 0.201924, 0.245493, 0.31701, 0.436328, 0.634751, 0.965303", \
            "0.170226, 0.183447, 0.193624, 0.211243, 0.243667, 0.287642, 0.359132, 0.478381, 0.676862, 1.00737", \
            "0.221729, 0.237972, 0.24975, 0.268665, 0.301434, 0.345139, 0.416892, 0.536753, 0.735206, 1.06564", \
            "0.287418, 0.30796, 0.322765, 0.345215, 0.380179, 0.424102, 0.495497, 0.614834, 0.813674, 1.14468", \
            "0.367918, 0.393848, 0.413003, 0.44191, 0.48376, 0.532755, 0.606458, 0.726096, 0.924653, 1.25513" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228262, 0.0328684, 0.0424502, 0.0626101, 0.105106, 0.16629, 0.269078, 0.441767, 0.729657, 1.20892", \
            "0.0233583, 0.0334022, 0.0428851, 0.062852, 0.10519, 0.166289, 0.269074, 0.44174, 0.729443, 1.2091", \
            "0.0277737, 0.036974, 0.0455368, 0.0644148, 0.10578, 0.166445, 0.269166, 0.441693, 0.729663, 1.20956", \
            "0.0360202, 0.044888, 0.0522854, 0.0693134, 0.109004, 0.168349, 0.269803, 0.441897, 0.729685, 1.20926", \
            "0.0486718, 0.0586134, 0.0651885, 0.0792766, 0.114628, 0.171447, 0.271844, 0.443479, 0.730466, 1.20961", \
            "0.067199, 0.078949, 0.086111, 0.098638, 0.128448, 0.179541, 0.275278, 0.44485, 0.732385, 1.21137", \
            "0.094702, 0.107861, 0.116575, 0.130574, 0.157728, 0.201491, 0.288392, 0.45124, 0.735339, 1.21379" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101672, 0.123927, 0.14123, 0.171508, 0.20874, 0.266861, 0.362138, 0.520137, 0.783203", \
            "0.127857, 0.149976, 0.167409, 0.197739, 0.235036, 0.293215, 0.388538, 0.546546, 0.809652", \
            "0.155856, 0.177997, 0.194899, 0.225348, 0.262722, 0.320957, 0.416301, 0.574383, 0.837421", \
            "0.197809, 0.222136, 0.239447, 0.271223, 0.309493, 0.368011, 0.46338, 0.621392, 0.884501", \
            "0.254029, 0.282127, 0.30081, 0.334767, 0.374272, 0.43406, 0.530846, 0.689246, 0.952161", \
            "0.327814, 0.361923, 0.38416, 0.422731, 0.464739, 0.525656, 0.622199, 0.781173, 1.04582", \
            "0.425142, 0.467562, 0.496593, 0.543499, 0.591644, 0.656776, 0.755235, 0.914293, 1.17795" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0282209, 0.0465223, 0.0613208, 0.0910912, 0.133804, 0.206924, 0.332749, 0.545877, 0.901947", \
            "0.0283122, 0.0468174, 0.0615625, 0.0912169, 0.133858, 0.206942, 0.33276, 0.545875, 0.901947", \
            "0.0310894, 0.0481958, 0.0624358, 0.0916917, 0.134106, 0.207045, 0.332795, 0.545859, 0.901933", \
            "0.0393351, 0.0557481, 0.0687854, 0.0964905, 0.13737, 0.208743, 0.3333, 0.545889, 0.901938", \
            "0.0523628, 0.0684604, 0.0795369, 0.104615, 0.143831, 0.214372, 0.337415, 0.548037, 0.902355", \
            "0.071222, 0.088156, 0.09813, 0.119969, 0.155019, 0.220805, 0.341321, 0.551738, 0.906113", \
            "0.098879, 0.116831, 0.127641, 0.148384, 0.179473, 0.238579, 0.351694, 0.556029, 0.909051" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        sdf_cond : "(A0 == 1'b0 && A1 == 1'b1)";
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0788245, 0.0901349, 0.0995835, 0.116654, 0.148665, 0.192198, 0.263625, 0.382822, 0.581197, 0.911665", \
            "0.107888, 0.119141, 0.128546, 0.14558, 0.177608, 0.221183, 0.292645, 0.411893, 0.610289, 0.940787", \
            "0.133102, 0.144751, 0.154309, 0.171433, 0.203499, 0.247099, 0.318606, 0.437875, 0.63633, 0.966793", \
            "0.171383, 0.184329, 0.19453, 0.212252, 0.244682, 0.288475, 0.360037, 0.479357, 0.677852, 1.00831", \
            "0.223825, 0.2394, 0.251056, 0.270185, 0.303372, 0.347238, 0.418891, 0.53841, 0.736954, 1.06747", \
            "0.291808, 0.311476, 0.325919, 0.348334, 0.383948, 0.428461, 0.50013, 0.619517, 0.818149, 1.14886", \
            "0.380994, 0.405581, 0.42395, 0.452092, 0.4938, 0.541185, 0.613925, 0.733806, 0.932697, 1.26346" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192118, 0.029507, 0.0398115, 0.0609183, 0.104458, 0.16627, 0.269049, 0.441784, 0.729688, 1.20904", \
            "0.0192877, 0.0295902, 0.0398827, 0.0609587, 0.104508, 0.166241, 0.269168, 0.441763, 0.729709, 1.20927", \
            "0.0208912, 0.0308316, 0.0408168, 0.0615175, 0.104724, 0.166382, 0.269229, 0.441838, 0.729515, 1.20934", \
            "0.0248856, 0.0345663, 0.0440901, 0.063981, 0.106214, 0.167232, 0.269678, 0.442019, 0.729681, 1.20954", \
            "0.0325122, 0.0422732, 0.0511715, 0.0694547, 0.109433, 0.169049, 0.270746, 0.442757, 0.730252, 1.20951", \
            "0.044455, 0.055742, 0.06472, 0.081457, 0.117531, 0.173735, 0.273127, 0.444189, 0.731481, 1.21069", \
            "0.061151, 0.075026, 0.085669, 0.103131, 0.135837, 0.186653, 0.280823, 0.448425, 0.734263, 1.21263" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.107853, 0.130052, 0.146457, 0.174637, 0.210685, 0.268268, 0.363526, 0.521651, 0.78485", \
            "0.13481, 0.15695, 0.173338, 0.201532, 0.237605, 0.29522, 0.390504, 0.54868, 0.811914", \
            "0.158536, 0.180781, 0.197215, 0.225473, 0.261593, 0.319243, 0.414562, 0.572781, 0.83603", \
            "0.19523, 0.2194, 0.236703, 0.265848, 0.302523, 0.36041, 0.455802, 0.614027, 0.877321", \
            "0.245634, 0.273257, 0.292174, 0.32288, 0.360438, 0.418983, 0.514963, 0.673507, 0.936769", \
            "0.312759, 0.346038, 0.367957, 0.401751, 0.44115, 0.500656, 0.596789, 0.755526, 1.01945", \
            "0.403662, 0.444493, 0.471253, 0.510831, 0.554316, 0.616738, 0.71447, 0.873896, 1.13786" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0226252, 0.0395831, 0.0551634, 0.0862307, 0.13043, 0.205247, 0.332438, 0.545751, 0.901783", \
            "0.0226424, 0.039631, 0.0552139, 0.0862621, 0.130466, 0.205284, 0.332479, 0.545823, 0.901871", \
            "0.0233916, 0.0400917, 0.0555445, 0.0864602, 0.130576, 0.205348, 0.332528, 0.54585, 0.901898", \
            "0.0271353, 0.0438038, 0.0588987, 0.0891225, 0.132411, 0.20637, 0.332907, 0.545964, 0.901984", \
            "0.0340373, 0.0508432, 0.0653623, 0.0943503, 0.136475, 0.209432, 0.335078, 0.547323, 0.90252", \
            "0.045275, 0.06335, 0.077433, 0.104599, 0.144273, 0.214388, 0.33799, 0.549556, 0.904507", \
            "0.061405, 0.0826, 0.0976, 0.123753, 0.160625, 0.226686, 0.34608, 0.554195, 0.907625" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        sdf_cond : "(A0 == 1'b1 && A1 == 1'b0)";
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.111138, 0.12248, 0.131942, 0.149032, 0.181074, 0.224618, 0.296059, 0.415258, 0.613662, 0.944072", \
            "0.142171, 0.153508, 0.162967, 0.180052, 0.212094, 0.255646, 0.327095, 0.446307, 0.644707, 0.975158", \
            "0.164353, 0.175705, 0.185164, 0.202247, 0.234296, 0.277862, 0.34931, 0.468539, 0.666945, 0.997397", \
            "0.194973, 0.206355, 0.215825, 0.232921, 0.264982, 0.308561, 0.380029, 0.499268, 0.697695, 1.02817", \
            "0.235714, 0.247186, 0.25669, 0.273811, 0.305893, 0.349497, 0.420988, 0.540221, 0.738676, 1.06917", \
            "0.287726, 0.29951, 0.309153, 0.326388, 0.358545, 0.402184, 0.473716, 0.592992, 0.79143, 1.1219", \
            "0.35021, 0.36281, 0.372843, 0.39042, 0.422764, 0.466472, 0.538038, 0.657371, 0.855862, 1.18637" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0193519, 0.0296397, 0.0399245, 0.0610078, 0.104539, 0.166307, 0.269119, 0.44183, 0.729591, 1.20922", \
            "0.0193555, 0.029644, 0.0399373, 0.0610057, 0.104536, 0.166312, 0.269089, 0.441806, 0.729681, 1.20893", \
            "0.0194608, 0.0297285, 0.0399978, 0.0610557, 0.104561, 0.166264, 0.269204, 0.441701, 0.729635, 1.20958", \
            "0.0196298, 0.0298871, 0.0401306, 0.0611413, 0.104615, 0.166356, 0.269239, 0.441686, 0.729477, 1.20913", \
            "0.0200717, 0.0302457, 0.0404215, 0.0613441, 0.104687, 0.166376, 0.269121, 0.441872, 0.729717, 1.20944", \
            "0.021243, 0.031221, 0.041232, 0.061894, 0.105019, 0.166525, 0.269218, 0.441789, 0.729711, 1.20893", \
            "0.023833, 0.033583, 0.043253, 0.063364, 0.105832, 0.166983, 0.269564, 0.441923, 0.729476, 1.20963" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.133737, 0.155964, 0.172385, 0.200584, 0.236643, 0.294228, 0.389495, 0.547633, 0.81079", \
            "0.165247, 0.187468, 0.20389, 0.232099, 0.268169, 0.325779, 0.421063, 0.579235, 0.842483", \
            "0.187817, 0.210031, 0.22645, 0.254661, 0.290738, 0.348349, 0.443631, 0.601822, 0.865073", \
            "0.220426, 0.242653, 0.259081, 0.287312, 0.323408, 0.381032, 0.47633, 0.634523, 0.897765", \
            "0.266329, 0.288564, 0.305003, 0.333255, 0.369369, 0.427005, 0.522322, 0.680515, 0.943753", \
            "0.330297, 0.352743, 0.369273, 0.397627, 0.433808, 0.491494, 0.586836, 0.745057, 1.00831", \
            "0.418484, 0.441892, 0.458837, 0.487595, 0.524008, 0.581821, 0.677233, 0.835475, 1.09875" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0226775, 0.0396404, 0.0552206, 0.0862751, 0.130465, 0.205278, 0.332464, 0.545735, 0.901769", \
            "0.0226722, 0.0396584, 0.0552396, 0.0862991, 0.130506, 0.205318, 0.332521, 0.545864, 0.901925", \
            "0.0226904, 0.0396721, 0.0552554, 0.0863072, 0.130507, 0.205323, 0.332524, 0.545873, 0.901937", \
            "0.0227509, 0.0397465, 0.0553247, 0.086372, 0.130551, 0.205355, 0.332554, 0.545882, 0.901943", \
            "0.0229049, 0.03987, 0.0554245, 0.0864341, 0.130592, 0.205374, 0.33257, 0.545897, 0.901977", \
            "0.023542, 0.040414, 0.055871, 0.086748, 0.130798, 0.205493, 0.332622, 0.54591, 0.901977", \
            "0.025652, 0.042327, 0.057531, 0.087984, 0.131636, 0.205986, 0.33286, 0.546035, 0.902039" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.111138, 0.12248, 0.131942, 0.149032, 0.181074, 0.224618, 0.296059, 0.415258, 0.613662, 0.944072", \
            "0.142171, 0.153508, 0.162967, 0.180052, 0.212094, 0.255646, 0.327095, 0.446307, 0.644707, 0.975158", \
            "0.164353, 0.175705, 0.185164, 0.202247, 0.234296, 0.277862, 0.34931, 0.468539, 0.666945, 0.997397", \
            "0.194973, 0.206355, 0.215825, 0.232921, 0.264982, 0.308561, 0.380029, 0.499268, 0.697695, 1.02817", \
            "0.235714, 0.247186, 0.25669, 0.273811, 0.305893, 0.349497, 0.420988, 0.540221, 0.738676, 1.06917", \
            "0.291808, 0.311476, 0.325919, 0.348334, 0.383948, 0.428461, 0.50013, 0.619517, 0.818149, 1.14886", \
            "0.380994, 0.405581, 0.42395, 0.452092, 0.4938, 0.541185, 0.613925, 0.733806, 0.932697, 1.26346" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0193519, 0.0296397, 0.0399245, 0.0610078, 0.104539, 0.166307, 0.269119, 0.44183, 0.729688, 1.20922", \
            "0.0193555, 0.029644, 0.0399373, 0.0610057, 0.104536, 0.166312, 0.269168, 0.441806, 0.729709, 1.20927", \
            "0.0208912, 0.0308316, 0.0408168, 0.0615175, 0.104724, 0.166382, 0.269229, 0.441838, 0.729635, 1.20958", \
            "0.0248856, 0.0345663, 0.0440901, 0.063981, 0.106214, 0.167232, 0.269678, 0.442019, 0.729681, 1.20954", \
            "0.0325122, 0.0422732, 0.0511715, 0.0694547, 0.109433, 0.169049, 0.270746, 0.442757, 0.730252, 1.20951", \
            "0.044455, 0.055742, 0.06472, 0.081457, 0.117531, 0.173735, 0.273127, 0.444189, 0.731481, 1.21069", \
            "0.061151, 0.075026, 0.085669, 0.103131, 0.135837, 0.186653, 0.280823, 0.448425, 0.734263, 1.21263" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.133737, 0.155964, 0.172385, 0.200584, 0.236643, 0.294228, 0.389495, 0.547633, 0.81079", \
            "0.165247, 0.187468, 0.20389, 0.232099, 0.268169, 0.325779, 0.421063, 0.579235, 0.842483", \
            "0.187817, 0.210031, 0.22645, 0.254661, 0.290738, 0.348349, 0.443631, 0.601822, 0.865073", \
            "0.220426, 0.242653, 0.259081, 0.287312, 0.323408, 0.381032, 0.47633, 0.634523, 0.897765", \
            "0.266329, 0.288564, 0.305003, 0.333255, 0.369369, 0.427005, 0.522322, 0.680515, 0.943753", \
            "0.330297, 0.352743, 0.369273, 0.401751, 0.44115, 0.500656, 0.596789, 0.755526, 1.01945", \
            "0.418484, 0.444493, 0.471253, 0.510831, 0.554316, 0.616738, 0.71447, 0.873896, 1.13786" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0226775, 0.0396404, 0.0552206, 0.0862751, 0.130465, 0.205278, 0.332464, 0.545751, 0.901783", \
            "0.0226722, 0.0396584, 0.0552396, 0.0862991, 0.130506, 0.205318, 0.332521, 0.545864, 0.901925", \
            "0.0233916, 0.0400917, 0.0555445, 0.0864602, 0.130576, 0.205348, 0.332528, 0.545873, 0.901937", \
            "0.0271353, 0.0438038, 0.0588987, 0.0891225, 0.132411, 0.20637, 0.332907, 0.545964, 0.901984", \
            "0.0340373, 0.0508432, 0.0653623, 0.0943503, 0.136475, 0.209432, 0.335078, 0.547323, 0.90252", \
            "0.045275, 0.06335, 0.077433, 0.104599, 0.144273, 0.214388, 0.33799, 0.549556, 0.904507", \
            "0.061405, 0.0826, 0.0976, 0.123753, 0.160625, 0.226686, 0.34608, 0.554195, 0.907625" \
          );
        }
      }
    }
  }
}
