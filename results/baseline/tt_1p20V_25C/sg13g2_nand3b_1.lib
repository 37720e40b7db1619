/* written by opal-drift characterize --corner tt_1p20V_25C */
library (sg13g2_nand3b_1_tt_1p20V_25C) {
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
  lu_table_template (delay_template_8x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_template_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_nand3b_1) {
    area : 12.7008;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00279847;
      rise_capacitance : 0.00279756;
      fall_capacitance : 0.00279937;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00364999;
      rise_capacitance : 0.00369286;
      fall_capacitance : 0.00360713;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00363487;
      rise_capacitance : 0.00368281;
      fall_capacitance : 0.00358693;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!(!A_N&B&C)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0511123, 0.0681089, 0.0839853, 0.115194, 0.158494, 0.229539, 0.34849, 0.546706, 0.877031", \
            "0.0679144, 0.0849371, 0.100917, 0.132243, 0.175442, 0.24662, 0.36562, 0.563841, 0.894208", \
            "0.0830588, 0.100048, 0.116017, 0.147305, 0.190514, 0.261718, 0.380744, 0.578999, 0.909382", \
            "0.105926, 0.12338, 0.139462, 0.170806, 0.213946, 0.285103, 0.404134, 0.602435, 0.932749", \
            "0.138677, 0.157406, 0.173532, 0.204866, 0.248145, 0.31932, 0.438152, 0.636358, 0.966646", \
            "0.183067, 0.205157, 0.222067, 0.253326, 0.296341, 0.367435, 0.486426, 0.684444, 1.01455", \
            "0.241821, 0.269827, 0.289645, 0.322378, 0.365341, 0.436243, 0.55506, 0.752948, 1.08295", \
            "0.319538, 0.355749, 0.381301, 0.420164, 0.46533, 0.536872, 0.656346, 0.854768, 1.18473" \
          );
        }
        rise_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0204159, 0.0421217, 0.064311, 0.108978, 0.171314, 0.274472, 0.447175, 0.735083, 1.21486", \
            "0.0205384, 0.0421491, 0.0643196, 0.10899, 0.171334, 0.274483, 0.447115, 0.735046, 1.2148", \
            "0.0215726, 0.0424193, 0.0644032, 0.108998, 0.171334, 0.274476, 0.447144, 0.735094, 1.21492", \
            "0.0246206, 0.0440988, 0.0654028, 0.109447, 0.171472, 0.274477, 0.447124, 0.735042, 1.21483", \
            "0.0308198, 0.0477198, 0.0677093, 0.110804, 0.172396, 0.275073, 0.447441, 0.735061, 1.21492", \
            "0.0414957, 0.0562566, 0.0735615, 0.113755, 0.174086, 0.276401, 0.448358, 0.735652, 1.21495", \
            "0.057795, 0.07295, 0.087557, 0.122566, 0.179022, 0.279062, 0.450174, 0.737153, 1.2161", \
            "0.08235, 0.100671, 0.115347, 0.145181, 0.194951, 0.289104, 0.456916, 0.741515, 1.2186" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0744499, 0.109967, 0.143964, 0.211148, 0.304308, 0.45762, 0.714126, 1.14149, 1.85366", \
            "0.103981, 0.139247, 0.173429, 0.240844, 0.334019, 0.487545, 0.744176, 1.17161, 1.88382", \
            "0.125051, 0.160379, 0.194431, 0.261784, 0.354994, 0.508609, 0.765346, 1.19283, 1.90509", \
            "0.154351, 0.189446, 0.223514, 0.291069, 0.384092, 0.537622, 0.794407, 1.22199, 1.93428", \
            "0.192902, 0.228613, 0.262207, 0.32922, 0.422437, 0.57614, 0.832611, 1.26, 1.97233", \
            "0.240471, 0.279613, 0.313291, 0.379563, 0.472203, 0.625583, 0.88226, 1.30948, 2.02112", \
            "0.295093, 0.341751, 0.37829, 0.44519, 0.537754, 0.691205, 0.947892, 1.37544, 2.08732" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0383053, 0.0824472, 0.126555, 0.214692, 0.337482, 0.540423, 0.880157, 1.44639, 2.39025", \
            "0.0386326, 0.0824601, 0.126563, 0.214732, 0.337498, 0.540453, 0.880266, 1.44658, 2.39046", \
            "0.0404367, 0.0832366, 0.126896, 0.214749, 0.337439, 0.540409, 0.880174, 1.44659, 2.39046", \
            "0.0438489, 0.0848845, 0.128193, 0.215593, 0.337897, 0.540432, 0.880191, 1.4462, 2.3903", \
            "0.051389, 0.088665, 0.130173, 0.216796, 0.339073, 0.54135, 0.88047, 1.44657, 2.39024", \
            "0.065263, 0.098701, 0.136534, 0.219844, 0.340758, 0.542734, 0.881803, 1.44754, 2.39024", \
            "0.087818, 0.120744, 0.154099, 0.230817, 0.347787, 0.547422, 0.884453, 1.44891, 2.39118" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028367, 0.0449217, 0.0607996, 0.0920473, 0.13525, 0.206458, 0.325494, 0.523822, 0.854269", \
            "0.0445973, 0.0613979, 0.0773653, 0.108738, 0.152029, 0.223324, 0.34244, 0.540783, 0.871226", \
            "0.056961, 0.0780392, 0.0941451, 0.125547, 0.168872, 0.240205, 0.35933, 0.557733, 0.888197", \
            "0.0743049, 0.104032, 0.125674, 0.159111, 0.202461, 0.273792, 0.392975, 0.591341, 0.921879", \
            "0.0970191, 0.139779, 0.171327, 0.219345, 0.26996, 0.34155, 0.460708, 0.659084, 0.989569", \
            "0.124312, 0.185358, 0.231419, 0.302479, 0.377632, 0.472613, 0.596768, 0.79507, 1.12542", \
            "0.153538, 0.239328, 0.305261, 0.408886, 0.520511, 0.662647, 0.842387, 1.06714, 1.39758", \
            "0.177837, 0.296841, 0.389423, 0.537058, 0.698943, 0.90913, 1.17874, 1.51573, 1.93423" \
          );
        }
        rise_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022329, 0.044693, 0.0670255, 0.111738, 0.174108, 0.277286, 0.45004, 0.737894, 1.21782", \
            "0.0269745, 0.0456928, 0.0669729, 0.111716, 0.174069, 0.277284, 0.450018, 0.737931, 1.21778", \
            "0.0364592, 0.0520347, 0.0704179, 0.111967, 0.174088, 0.277287, 0.450048, 0.738019, 1.21786", \
            "0.0523089, 0.0709899, 0.085828, 0.120488, 0.176262, 0.277284, 0.449992, 0.737968, 1.21786", \
            "0.0776588, 0.104713, 0.124225, 0.154872, 0.199597, 0.286562, 0.450271, 0.738023, 1.21775", \
            "0.116896, 0.157554, 0.186507, 0.229972, 0.276448, 0.344818, 0.48092, 0.742799, 1.21791", \
            "0.177494, 0.238527, 0.282175, 0.347451, 0.415578, 0.501679, 0.616644, 0.827231, 1.24289", \
            "0.273897, 0.363885, 0.42892, 0.527175, 0.630101, 0.759227, 0.921264, 1.12855, 1.45363" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0565386, 0.0912373, 0.124964, 0.191818, 0.284604, 0.437839, 0.694282, 1.12161, 1.8338", \
            "0.0813084, 0.116521, 0.150637, 0.218057, 0.31128, 0.464892, 0.721609, 1.14913, 1.86143", \
            "0.0998297, 0.141523, 0.176186, 0.24378, 0.337196, 0.491049, 0.747961, 1.17565, 1.88803", \
            "0.126636, 0.181507, 0.224199, 0.29624, 0.389877, 0.543903, 0.80115, 1.22906, 1.94163", \
            "0.16233, 0.239104, 0.296832, 0.389034, 0.495117, 0.650935, 0.908388, 1.33644, 2.04917", \
            "0.214486, 0.319391, 0.399151, 0.52543, 0.665075, 0.854457, 1.12392, 1.55214, 2.26487", \
            "0.294616, 0.436172, 0.544558, 0.717588, 0.909621, 1.16476, 1.50867, 1.98358, 2.69848" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0381104, 0.0824181, 0.12655, 0.214739, 0.337416, 0.540438, 0.880266, 1.44659, 2.39029", \
            "0.0416355, 0.0828763, 0.126578, 0.214715, 0.337475, 0.540382, 0.880218, 1.44645, 2.38998", \
            "0.0524435, 0.0903912, 0.130302, 0.214898, 0.337491, 0.540325, 0.880226, 1.44639, 2.39035", \
            "0.0736696, 0.114752, 0.150695, 0.226153, 0.340665, 0.540457, 0.880057, 1.44637, 2.39018", \
            "0.112281, 0.161386, 0.201754, 0.273921, 0.372976, 0.554233, 0.881037, 1.44627, 2.39044", \
            "0.17405, 0.238338, 0.289402, 0.374531, 0.477468, 0.636459, 0.925796, 1.4557, 2.39024", \
            "0.268631, 0.356859, 0.426305, 0.538661, 0.667145, 0.847587, 1.1179, 1.57668, 2.43067" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0309283, 0.0478594, 0.0639657, 0.0955013, 0.138945, 0.210384, 0.329644, 0.528106, 0.858591", \
            "0.0476256, 0.0643993, 0.0805866, 0.11221, 0.155695, 0.227191, 0.346483, 0.54498, 0.875542", \
            "0.0616571, 0.0813059, 0.0974237, 0.129077, 0.172596, 0.244101, 0.3634, 0.561935, 0.892516", \
            "0.0817597, 0.10931, 0.12991, 0.16272, 0.206243, 0.277754, 0.397056, 0.59555, 0.926205", \
            "0.108758, 0.148306, 0.178224, 0.224552, 0.274006, 0.345611, 0.464895, 0.663366, 0.993924", \
            "0.142401, 0.198894, 0.242553, 0.310955, 0.384174, 0.477586, 0.601054, 0.799457, 1.12986", \
            "0.181108, 0.260348, 0.322845, 0.422525, 0.531156, 0.670716, 0.848401, 1.07171, 1.40214", \
            "0.220462, 0.329973, 0.417394, 0.55901, 0.716321, 0.922565, 1.18859, 1.523, 1.9395" \
          );
        }
        rise_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0263041, 0.0486642, 0.0710053, 0.11576, 0.178193, 0.281445, 0.454306, 0.742351, 1.22229", \
            "0.0293383, 0.0491716, 0.070922, 0.11576, 0.178165, 0.281442, 0.45425, 0.742239, 1.22213", \
            "0.0381329, 0.0545528, 0.0736707, 0.115893, 0.178192, 0.281447, 0.454299, 0.742348, 1.22228", \
            "0.0541535, 0.0725015, 0.087837, 0.123562, 0.179986, 0.281459, 0.454254, 0.742312, 1.22228", \
            "0.0801314, 0.106439, 0.125705, 0.156506, 0.202282, 0.290173, 0.454565, 0.742351, 1.22216", \
            "0.120326, 0.15992, 0.188349, 0.231505, 0.277836, 0.347067, 0.484302, 0.746911, 1.22233", \
            "0.181544, 0.241274, 0.284476, 0.34928, 0.417096, 0.503166, 0.618467, 0.830113, 1.24686", \
            "0.276568, 0.365239, 0.430032, 0.528371, 0.631442, 0.760545, 0.922769, 1.12986, 1.45623" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0614238, 0.0960951, 0.129812, 0.196648, 0.289434, 0.442677, 0.699124, 1.12645, 1.83859", \
            "0.0866955, 0.121564, 0.155621, 0.222987, 0.316197, 0.469777, 0.72648, 1.154, 1.8663", \
            "0.105427, 0.144094, 0.178326, 0.245797, 0.339146, 0.492949, 0.74984, 1.17751, 1.88987", \
            "0.132489, 0.180053, 0.219974, 0.29091, 0.384402, 0.538347, 0.795528, 1.22343, 1.93597", \
            "0.16697, 0.232813, 0.284041, 0.369846, 0.473577, 0.629659, 0.887001, 1.31503, 2.0278", \
            "0.209332, 0.304432, 0.37579, 0.489245, 0.618379, 0.801064, 1.07102, 1.49909, 2.21168", \
            "0.274921, 0.405714, 0.504869, 0.661535, 0.834685, 1.06819, 1.39463, 1.86538, 2.58235" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0381031, 0.0824284, 0.126574, 0.214751, 0.337456, 0.540311, 0.880178, 1.44645, 2.39038", \
            "0.0395622, 0.0825116, 0.126566, 0.214742, 0.337441, 0.540448, 0.88026, 1.44652, 2.39009", \
            "0.0465001, 0.0871257, 0.128798, 0.214794, 0.337476, 0.540337, 0.880203, 1.44643, 2.39037", \
            "0.0615302, 0.104291, 0.143405, 0.223203, 0.340074, 0.540435, 0.880174, 1.44624, 2.39027", \
            "0.0948221, 0.141466, 0.182591, 0.259746, 0.365534, 0.552529, 0.881573, 1.44626, 2.39021", \
            "0.15972, 0.2137, 0.259518, 0.341687, 0.448594, 0.619305, 0.920019, 1.45702, 2.39041", \
            "0.262239, 0.334385, 0.392725, 0.490907, 0.609829, 0.79007, 1.07698, 1.55955, 2.4315" \
          );
        }
      }
    }
  }
}
