/* written by opal-drift characterize --corner ss_1p08V_125C */
library (sg13g2_buf_8_ss_1p08V_125C) {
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
      capacitance : 0.00911425;
      rise_capacitance : 0.00911424;
      fall_capacitance : 0.00911427;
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
            "0.0664529, 0.0989777, 0.125276, 0.176166, 0.243745, 0.355196, 0.541609, 0.852261, 1.36987", \
            "0.102003, 0.13414, 0.1604, 0.211404, 0.279085, 0.390647, 0.577117, 0.887798, 1.40544", \
            "0.134922, 0.167855, 0.194, 0.244952, 0.312662, 0.42427, 0.610795, 0.921464, 1.43908", \
            "0.183674, 0.221536, 0.248042, 0.298779, 0.366186, 0.477634, 0.664108, 0.974763, 1.49243", \
            "0.251296, 0.298275, 0.326483, 0.377233, 0.444429, 0.555574, 0.741527, 1.05187, 1.56935", \
            "0.341736, 0.402005, 0.435428, 0.488095, 0.554722, 0.665131, 0.850709, 1.16049, 1.67723", \
            "0.461336, 0.537489, 0.580803, 0.641944, 0.710071, 0.819603, 1.00419, 1.31313, 1.8293" \
          );
        }
        rise_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0177674, 0.0506305, 0.0855541, 0.156874, 0.253137, 0.412478, 0.679302, 1.12416, 1.86544", \
            "0.0179043, 0.050744, 0.0855692, 0.156904, 0.253134, 0.412534, 0.679357, 1.12429, 1.86567", \
            "0.0216984, 0.0516092, 0.0858281, 0.156933, 0.253142, 0.412536, 0.679375, 1.12394, 1.86553", \
            "0.0305842, 0.0573569, 0.0890089, 0.158011, 0.253443, 0.41247, 0.67942, 1.12425, 1.8655", \
            "0.045084, 0.0703072, 0.0976815, 0.162488, 0.25595, 0.413761, 0.679912, 1.12417, 1.86567", \
            "0.067412, 0.094827, 0.117762, 0.174056, 0.262244, 0.417526, 0.682147, 1.12564, 1.86583", \
            "0.101555, 0.134109, 0.15675, 0.203262, 0.280495, 0.427243, 0.688076, 1.12967, 1.86826" \
          );
          ecsm_waveform (0) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.052624, 0.0545608, 0.057898, 0.060879, 0.0636939, 0.0664529, 0.0692474, 0.0722102, 0.0756654, 0.0808508, 0.0864835");
          }
          ecsm_waveform (1) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.063163, 0.0679836, 0.0762297, 0.0838233, 0.0913118, 0.0989777, 0.107087, 0.116055, 0.12686, 0.142737, 0.157176");
          }
          ecsm_waveform (2) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.0679243, 0.0750795, 0.0877253, 0.0999186, 0.112327, 0.125276, 0.139129, 0.154573, 0.173279, 0.200796, 0.225821");
          }
          ecsm_waveform (3) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.0746877, 0.0862364, 0.107899, 0.12976, 0.152395, 0.176166, 0.201685, 0.230193, 0.264774, 0.315893, 0.362422");
          }
          ecsm_waveform (4) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.0821424, 0.0995728, 0.1338, 0.168929, 0.205412, 0.243745, 0.284935, 0.330966, 0.386936, 0.469625, 0.545193");
          }
          ecsm_waveform (5) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.0932706, 0.120734, 0.176205, 0.233364, 0.292765, 0.355196, 0.422307, 0.497347, 0.588682, 0.723915, 0.847387");
          }
          ecsm_waveform (6) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.11097, 0.155735, 0.246992, 0.34106, 0.438828, 0.541609, 0.652131, 0.775786, 0.926294, 1.14942, 1.35331");
          }
          ecsm_waveform (7) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.139967, 0.213912, 0.364819, 0.520471, 0.682152, 0.852261, 1.03502, 1.23983, 1.48898, 1.8583, 2.1964");
          }
          ecsm_waveform (8) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.188135, 0.31081, 0.561158, 0.819376, 1.08761, 1.36987, 1.67314, 2.01307, 2.4266, 3.04, 3.60158");
          }
          ecsm_waveform (9) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.0878353, 0.0898925, 0.0933424, 0.0963739, 0.0992228, 0.102003, 0.10481, 0.107784, 0.111247, 0.116437, 0.122072");
          }
          ecsm_waveform (10) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.0978832, 0.102902, 0.111299, 0.118949, 0.126463, 0.13414, 0.142254, 0.15123, 0.162043, 0.177897, 0.19236");
          }
          ecsm_waveform (11) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.102777, 0.110083, 0.12282, 0.135036, 0.14745, 0.1604, 0.174254, 0.1897, 0.208389, 0.235937, 0.260965");
          }
          ecsm_waveform (12) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.109813, 0.121436, 0.143126, 0.16499, 0.187624, 0.211404, 0.23691, 0.265433, 0.30003, 0.351093, 0.397662");
          }
          ecsm_waveform (13) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.117446, 0.134907, 0.16914, 0.204269, 0.240752, 0.279085, 0.320275, 0.366308, 0.422275, 0.50497, 0.580531");
          }
          ecsm_waveform (14) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.128694, 0.156165, 0.211628, 0.268811, 0.328204, 0.390647, 0.457743, 0.532815, 0.624162, 0.759249, 0.882722");
          }
          ecsm_waveform (15) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.146462, 0.191228, 0.282484, 0.376555, 0.47433, 0.577117, 0.687634, 0.811249, 0.961841, 1.18491, 1.38876");
          }
          ecsm_waveform (16) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.175498, 0.249452, 0.400325, 0.556004, 0.717707, 0.887798, 1.0706, 1.27535, 1.52461, 1.89377, 2.2319");
          }
          ecsm_waveform (17) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.223687, 0.346384, 0.596673, 0.854933, 1.1232, 1.40544, 1.70877, 2.04862, 2.46234, 3.07582, 3.63701");
          }
          ecsm_waveform (18) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.115778, 0.118935, 0.123832, 0.127877, 0.131507, 0.134922, 0.138255, 0.141672, 0.145531, 0.151175, 0.157139");
          }
          ecsm_waveform (19) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.128487, 0.134694, 0.144218, 0.152362, 0.160083, 0.167855, 0.176013, 0.185007, 0.195827, 0.211702, 0.226155");
          }
          ecsm_waveform (20) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.134395, 0.142718, 0.156174, 0.16857, 0.181036, 0.194, 0.207857, 0.223308, 0.242002, 0.269542, 0.294551");
          }
          ecsm_waveform (21) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.142396, 0.154702, 0.176643, 0.198535, 0.221171, 0.244952, 0.270458, 0.298982, 0.333576, 0.384645, 0.431212");
          }
          ecsm_waveform (22) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.150605, 0.168411, 0.202714, 0.237846, 0.274328, 0.312662, 0.353851, 0.399878, 0.455856, 0.538635, 0.614116");
          }
          ecsm_waveform (23) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.16219, 0.18978, 0.245249, 0.302434, 0.361827, 0.42427, 0.491367, 0.566437, 0.657785, 0.79293, 0.916319");
          }
          ecsm_waveform (24) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.180113, 0.2249, 0.316154, 0.410231, 0.508005, 0.610795, 0.721309, 0.844936, 0.995529, 1.21858, 1.42241");
          }
          ecsm_waveform (25) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.209205, 0.283154, 0.434075, 0.589688, 0.751365, 0.921464, 1.10427, 1.30902, 1.55802, 1.9277, 2.2657");
          }
          ecsm_waveform (26) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.257421, 0.380112, 0.630461, 0.888583, 1.15693, 1.43908, 1.74254, 2.08209, 2.49599, 3.10962, 3.67082");
          }
          ecsm_waveform (27) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.155096, 0.160203, 0.167587, 0.17352, 0.178784, 0.183674, 0.188376, 0.193079, 0.198171, 0.205197, 0.212727");
          }
          ecsm_waveform (28) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.172196, 0.18108, 0.193728, 0.203783, 0.212826, 0.221536, 0.230373, 0.239873, 0.251085, 0.267314, 0.281999");
          }
          ecsm_waveform (29) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.180298, 0.19139, 0.207632, 0.221405, 0.234625, 0.248042, 0.262193, 0.277838, 0.29664, 0.324174, 0.349217");
          }
          ecsm_waveform (30) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.190782, 0.205587, 0.229412, 0.251942, 0.274891, 0.298779, 0.324311, 0.352807, 0.387422, 0.438508, 0.484998");
          }
          ecsm_waveform (31) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.200751, 0.22054, 0.255901, 0.291344, 0.327846, 0.366186, 0.407368, 0.453419, 0.509344, 0.592158, 0.667643");
          }
          ecsm_waveform (32) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.213801, 0.242618, 0.298606, 0.355801, 0.415178, 0.477634, 0.544698, 0.619815, 0.711075, 0.846327, 0.969835");
          }
          ecsm_waveform (33) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.232678, 0.278122, 0.36944, 0.463541, 0.561308, 0.664108, 0.774612, 0.898272, 1.04886, 1.27176, 1.47551");
          }
          ecsm_waveform (34) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.262261, 0.336425, 0.487345, 0.64297, 0.804694, 0.974763, 1.15761, 1.36227, 1.6116, 1.9808, 2.31855");
          }
          ecsm_waveform (35) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.310687, 0.433366, 0.6837, 0.941928, 1.21017, 1.49243, 1.79571, 2.13563, 2.5492, 3.1625, 3.72411");
          }
          ecsm_waveform (36) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.207931, 0.216148, 0.227308, 0.236153, 0.244001, 0.251296, 0.258281, 0.265173, 0.272392, 0.281648, 0.290617");
          }
          ecsm_waveform (37) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.230459, 0.243771, 0.261846, 0.275583, 0.287401, 0.298275, 0.308838, 0.319744, 0.332153, 0.349566, 0.365037");
          }
          ecsm_waveform (38) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.241912, 0.257847, 0.27962, 0.296567, 0.311765, 0.326483, 0.341546, 0.357889, 0.377302, 0.405499, 0.4309");
          }
          ecsm_waveform (39) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.256562, 0.276365, 0.304669, 0.328952, 0.352742, 0.377233, 0.403285, 0.432217, 0.467157, 0.518512, 0.565185");
          }
          ecsm_waveform (40) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.269896, 0.294161, 0.33231, 0.368551, 0.405646, 0.444429, 0.485937, 0.532198, 0.58826, 0.671013, 0.746508");
          }
          ecsm_waveform (41) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.286095, 0.318056, 0.375276, 0.433084, 0.492902, 0.555574, 0.622663, 0.697779, 0.789037, 0.924292, 1.0478");
          }
          ecsm_waveform (42) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.307309, 0.354194, 0.446335, 0.540903, 0.638705, 0.741527, 0.851999, 0.975722, 1.12625, 1.34918, 1.55318");
          }
          ecsm_waveform (43) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.337999, 0.412822, 0.564398, 0.720079, 0.881756, 1.05187, 1.23463, 1.43944, 1.68857, 2.0579, 2.39601");
          }
          ecsm_waveform (44) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.386771, 0.51012, 0.760578, 1.01884, 1.28711, 1.56935, 1.87268, 2.21254, 2.62625, 3.23958, 3.80109");
          }
          ecsm_waveform (45) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.276287, 0.289204, 0.305866, 0.318988, 0.330735, 0.341736, 0.352297, 0.362655, 0.373278, 0.386145, 0.397383");
          }
          ecsm_waveform (46) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.304591, 0.324429, 0.350681, 0.37034, 0.386997, 0.402005, 0.416165, 0.430235, 0.445508, 0.465856, 0.483442");
          }
          ecsm_waveform (47) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.320355, 0.343732, 0.374577, 0.397643, 0.417341, 0.435428, 0.453045, 0.471345, 0.492339, 0.521938, 0.54825");
          }
          ecsm_waveform (48) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.340983, 0.369053, 0.406534, 0.435616, 0.462041, 0.488095, 0.515193, 0.544938, 0.58059, 0.632583, 0.679653");
          }
          ecsm_waveform (49) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.359622, 0.392407, 0.438049, 0.476919, 0.515175, 0.554722, 0.59686, 0.64368, 0.700293, 0.783646, 0.859395");
          }
          ecsm_waveform (50) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.381511, 0.421118, 0.482593, 0.541427, 0.601859, 0.665131, 0.732861, 0.808412, 0.900119, 1.03559, 1.15915");
          }
          ecsm_waveform (51) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.408132, 0.460025, 0.553703, 0.648843, 0.747352, 0.850709, 0.961569, 1.0854, 1.23585, 1.45903, 1.66297");
          }
          ecsm_waveform (52) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.442564, 0.519359, 0.671605, 0.828047, 0.990256, 1.16049, 1.34327, 1.54808, 1.79724, 2.16651, 2.50462");
          }
          ecsm_waveform (53) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.492786, 0.616604, 0.868014, 1.12667, 1.39496, 1.67723, 1.9805, 2.32042, 2.73384, 3.34748, 3.90901");
          }
          ecsm_waveform (54) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.362683, 0.382721, 0.407465, 0.426978, 0.444644, 0.461336, 0.477386, 0.493103, 0.50902, 0.52766, 0.543125");
          }
          ecsm_waveform (55) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.396713, 0.425918, 0.463705, 0.491968, 0.515939, 0.537489, 0.557637, 0.577264, 0.597814, 0.623762, 0.645218");
          }
          ecsm_waveform (56) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.417526, 0.451607, 0.495827, 0.528534, 0.556066, 0.580803, 0.604108, 0.627303, 0.652577, 0.686328, 0.715234");
          }
          ecsm_waveform (57) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.445844, 0.486261, 0.538762, 0.577757, 0.611087, 0.641944, 0.67239, 0.704539, 0.742024, 0.795652, 0.843611");
          }
          ecsm_waveform (58) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.471913, 0.518222, 0.579072, 0.625815, 0.668185, 0.710071, 0.75378, 0.801866, 0.859567, 0.943829, 1.02011");
          }
          ecsm_waveform (59) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.502422, 0.55622, 0.630043, 0.692889, 0.755119, 0.819603, 0.888342, 0.964828, 1.05729, 1.19329, 1.31727");
          }
          ecsm_waveform (60) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.538545, 0.603239, 0.703485, 0.80033, 0.899936, 1.00419, 1.11578, 1.24033, 1.39156, 1.61506, 1.81902");
          }
          ecsm_waveform (61) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.582079, 0.666826, 0.821642, 0.979157, 1.14216, 1.31313, 1.49663, 1.70169, 1.95132, 2.32086, 2.65892");
          }
          ecsm_waveform (62) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.638271, 0.765193, 1.01799, 1.27747, 1.54654, 1.8293, 2.13288, 2.47281, 2.88625, 3.49985, 4.06139");
          }
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0756451, 0.108329, 0.132154, 0.176269, 0.234008, 0.328912, 0.487412, 0.751394, 1.19123", \
            "0.110246, 0.142616, 0.166478, 0.210698, 0.268525, 0.363469, 0.522058, 0.786054, 1.22592", \
            "0.143301, 0.176003, 0.199895, 0.244169, 0.302039, 0.397047, 0.555652, 0.819696, 1.25963", \
            "0.192547, 0.229479, 0.254246, 0.298855, 0.356531, 0.451378, 0.609924, 0.873935, 1.31375", \
            "0.258974, 0.303323, 0.330075, 0.375624, 0.4336, 0.528573, 0.686611, 0.950196, 1.3898", \
            "0.3435, 0.39895, 0.430143, 0.478476, 0.536733, 0.631123, 0.789076, 1.05267, 1.49141", \
            "0.447246, 0.516674, 0.555946, 0.611841, 0.672888, 0.767415, 0.924545, 1.18718, 1.62584" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0196798, 0.0472817, 0.0744792, 0.130298, 0.20642, 0.333163, 0.545768, 0.900177, 1.49087", \
            "0.0197353, 0.0474054, 0.0745439, 0.130312, 0.206425, 0.33316, 0.545774, 0.900159, 1.49094", \
            "0.0223701, 0.0481566, 0.0748899, 0.130413, 0.20645, 0.333174, 0.545774, 0.900182, 1.49094", \
            "0.0309853, 0.0545286, 0.079274, 0.132446, 0.207241, 0.333273, 0.545752, 0.900231, 1.4909", \
            "0.0454575, 0.0674312, 0.0893765, 0.13918, 0.211786, 0.335816, 0.54692, 0.900334, 1.49103", \
            "0.067801, 0.090664, 0.10959, 0.153092, 0.220611, 0.341523, 0.551033, 0.90306, 1.49225", \
            "0.101563, 0.128071, 0.146198, 0.183034, 0.241874, 0.354553, 0.55859, 0.908695, 1.49641" \
          );
          ecsm_waveform (0) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.0937025, 0.0898063, 0.0854394, 0.0820022, 0.0787933, 0.0756451, 0.0724795, 0.0692219, 0.0657596, 0.0618604, 0.0595605");
          }
          ecsm_waveform (1) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.153905, 0.144202, 0.132634, 0.123839, 0.115912, 0.108329, 0.100848, 0.0932777, 0.0853525, 0.0765101, 0.0712738");
          }
          ecsm_waveform (2) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.206728, 0.190571, 0.171405, 0.157023, 0.144227, 0.132154, 0.120436, 0.10881, 0.0969261, 0.0839854, 0.0764016");
          }
          ecsm_waveform (3) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.310264, 0.280888, 0.246241, 0.220424, 0.197621, 0.176269, 0.155767, 0.135786, 0.115943, 0.0952549, 0.0835166");
          }
          ecsm_waveform (4) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.448332, 0.401044, 0.345532, 0.304314, 0.267977, 0.234008, 0.201494, 0.169973, 0.139112, 0.108017, 0.0911157");
          }
          ecsm_waveform (5) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.676382, 0.599389, 0.509254, 0.442509, 0.383765, 0.328912, 0.276421, 0.225614, 0.176091, 0.127275, 0.101976");
          }
          ecsm_waveform (6) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("1.05807, 0.931244, 0.783103, 0.673597, 0.577297, 0.487412, 0.401505, 0.31834, 0.237335, 0.158062, 0.118377");
          }
          ecsm_waveform (7) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("1.69413, 1.48419, 1.23933, 1.05853, 0.899643, 0.751394, 0.609731, 0.472643, 0.339156, 0.208589, 0.144142");
          }
          ecsm_waveform (8) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("2.75419, 2.40568, 1.99961, 1.69997, 1.43676, 1.19123, 0.956635, 0.729661, 0.508732, 0.292534, 0.186115");
          }
          ecsm_waveform (9) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.128323, 0.124422, 0.120052, 0.116612, 0.113399, 0.110246, 0.107072, 0.103801, 0.100317, 0.0963622, 0.0940092");
          }
          ecsm_waveform (10) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.188216, 0.178522, 0.166941, 0.158142, 0.150211, 0.142616, 0.135119, 0.127518, 0.119535, 0.110556, 0.105161");
          }
          ecsm_waveform (11) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.241058, 0.224896, 0.205736, 0.191348, 0.178555, 0.166478, 0.154752, 0.143111, 0.131192, 0.118167, 0.110447");
          }
          ecsm_waveform (12) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.344696, 0.315313, 0.28067, 0.254855, 0.232047, 0.210698, 0.190195, 0.170211, 0.150358, 0.129631, 0.117825");
          }
          ecsm_waveform (13) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.482841, 0.435554, 0.380041, 0.338812, 0.302482, 0.268525, 0.236002, 0.204478, 0.173616, 0.142505, 0.125569");
          }
          ecsm_waveform (14) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.710946, 0.633961, 0.543818, 0.477081, 0.418321, 0.363469, 0.310991, 0.260178, 0.210658, 0.161836, 0.136522");
          }
          ecsm_waveform (15) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("1.09269, 0.965854, 0.817708, 0.708194, 0.611915, 0.522058, 0.436122, 0.352924, 0.271934, 0.192667, 0.152977");
          }
          ecsm_waveform (16) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("1.72878, 1.51883, 1.27392, 1.09316, 0.934245, 0.786054, 0.644347, 0.507218, 0.373764, 0.243217, 0.178772");
          }
          ecsm_waveform (17) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("2.78889, 2.44037, 2.03417, 1.73461, 1.47136, 1.22592, 0.991253, 0.764219, 0.543236, 0.327174, 0.22076");
          }
          ecsm_waveform (18) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.162402, 0.15842, 0.15392, 0.150305, 0.146828, 0.143301, 0.139672, 0.135818, 0.13155, 0.126419, 0.123076");
          }
          ecsm_waveform (19) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.221738, 0.212028, 0.200443, 0.191623, 0.183655, 0.176003, 0.168405, 0.160626, 0.152286, 0.142419, 0.136102");
          }
          ecsm_waveform (20) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.274509, 0.258347, 0.239185, 0.224793, 0.211991, 0.199895, 0.18813, 0.176407, 0.164295, 0.15071, 0.142201");
          }
          ecsm_waveform (21) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.378167, 0.34879, 0.314144, 0.288327, 0.265522, 0.244169, 0.223659, 0.203654, 0.18373, 0.162717, 0.150385");
          }
          ecsm_waveform (22) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.516367, 0.469087, 0.413566, 0.372345, 0.336007, 0.302039, 0.269527, 0.238001, 0.207116, 0.175869, 0.158597");
          }
          ecsm_waveform (23) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.744511, 0.667528, 0.577407, 0.510661, 0.451906, 0.397047, 0.344566, 0.293748, 0.244233, 0.195366, 0.169868");
          }
          ecsm_waveform (24) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("1.12627, 0.99945, 0.851334, 0.741818, 0.645529, 0.555652, 0.469729, 0.386577, 0.30556, 0.22628, 0.186516");
          }
          ecsm_waveform (25) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("1.7624, 1.55242, 1.30762, 1.1268, 0.967931, 0.819696, 0.678004, 0.540936, 0.407434, 0.276869, 0.212405");
          }
          ecsm_waveform (26) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("2.82253, 2.47399, 2.06794, 1.76827, 1.50506, 1.25963, 1.02498, 0.797996, 0.576997, 0.360845, 0.254429");
          }
          ecsm_waveform (27) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.217728, 0.212803, 0.206986, 0.202123, 0.197378, 0.192547, 0.187505, 0.182092, 0.176001, 0.16838, 0.163026");
          }
          ecsm_waveform (28) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.278091, 0.268061, 0.255979, 0.246606, 0.237966, 0.229479, 0.220825, 0.211667, 0.201451, 0.188752, 0.179996");
          }
          ecsm_waveform (29) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.330058, 0.313874, 0.294613, 0.280024, 0.266849, 0.254246, 0.241775, 0.229027, 0.215339, 0.199003, 0.188041");
          }
          ecsm_waveform (30) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.43296, 0.403579, 0.368933, 0.343112, 0.32029, 0.298855, 0.27809, 0.257481, 0.236487, 0.213187, 0.198445");
          }
          ecsm_waveform (31) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.570855, 0.523572, 0.468052, 0.426828, 0.390496, 0.356531, 0.323985, 0.29234, 0.260811, 0.227827, 0.208338");
          }
          ecsm_waveform (32) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.798843, 0.721855, 0.631739, 0.564988, 0.506244, 0.451378, 0.398904, 0.34808, 0.298466, 0.248502, 0.2212");
          }
          ecsm_waveform (33) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("1.18054, 1.05371, 0.905565, 0.796079, 0.699776, 0.609924, 0.523972, 0.440821, 0.359813, 0.280255, 0.239179");
          }
          ecsm_waveform (34) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("1.81665, 1.6067, 1.36183, 1.181, 1.02215, 0.873935, 0.732205, 0.595158, 0.461601, 0.331078, 0.266045");
          }
          ecsm_waveform (35) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("2.87678, 2.52827, 2.12212, 1.82252, 1.5593, 1.31375, 1.07909, 0.852239, 0.63122, 0.415049, 0.308583");
          }
          ecsm_waveform (36) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.294432, 0.288028, 0.280003, 0.273004, 0.266074, 0.258974, 0.251551, 0.243564, 0.234546, 0.222951, 0.214169");
          }
          ecsm_waveform (37) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.358999, 0.348086, 0.334603, 0.323825, 0.313617, 0.303323, 0.292535, 0.280776, 0.267172, 0.249438, 0.23644");
          }
          ecsm_waveform (38) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.410764, 0.393971, 0.373719, 0.35816, 0.343946, 0.330075, 0.315989, 0.301092, 0.284342, 0.263031, 0.247614");
          }
          ecsm_waveform (39) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.512692, 0.483008, 0.447837, 0.421428, 0.397902, 0.375624, 0.353844, 0.331902, 0.308657, 0.28094, 0.261751");
          }
          ecsm_waveform (40) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.649382, 0.602095, 0.546504, 0.504934, 0.468139, 0.4336, 0.400318, 0.367681, 0.334718, 0.298267, 0.274632");
          }
          ecsm_waveform (41) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.876246, 0.799265, 0.709143, 0.642392, 0.583634, 0.528573, 0.475558, 0.424014, 0.373327, 0.321134, 0.290335");
          }
          ecsm_waveform (42) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("1.25724, 1.13041, 0.982262, 0.872754, 0.776467, 0.686611, 0.60064, 0.517202, 0.435342, 0.354233, 0.310797");
          }
          ecsm_waveform (43) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("1.8929, 1.68294, 1.43807, 1.25727, 1.0984, 0.950196, 0.808445, 0.671353, 0.537741, 0.405891, 0.339402");
          }
          ecsm_waveform (44) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("2.95275, 2.60423, 2.19813, 1.89846, 1.6353, 1.3898, 1.15513, 0.928214, 0.707103, 0.490558, 0.382889");
          }
          ecsm_waveform (45) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.395321, 0.386575, 0.374971, 0.364555, 0.354155, 0.3435, 0.332396, 0.32052, 0.30717, 0.289699, 0.275699");
          }
          ecsm_waveform (46) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.46867, 0.45591, 0.439576, 0.425958, 0.412666, 0.39895, 0.384306, 0.368043, 0.348912, 0.323342, 0.303782");
          }
          ecsm_waveform (47) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.520999, 0.503026, 0.480863, 0.463299, 0.446771, 0.430143, 0.412699, 0.393594, 0.371273, 0.341603, 0.319114");
          }
          ecsm_waveform (48) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.621047, 0.590774, 0.554578, 0.527115, 0.502341, 0.478476, 0.454544, 0.429501, 0.401486, 0.365534, 0.338874");
          }
          ecsm_waveform (49) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.75633, 0.708525, 0.652001, 0.609724, 0.572162, 0.536733, 0.502272, 0.467772, 0.43139, 0.387643, 0.356494");
          }
          ecsm_waveform (50) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.982078, 0.904758, 0.814014, 0.746558, 0.686969, 0.631123, 0.577413, 0.524976, 0.472491, 0.414982, 0.377148");
          }
          ecsm_waveform (51) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("1.36136, 1.23454, 1.08638, 0.976499, 0.879633, 0.789076, 0.702265, 0.617948, 0.535342, 0.451463, 0.402427");
          }
          ecsm_waveform (52) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("1.9955, 1.78555, 1.54064, 1.35989, 1.20098, 1.05267, 0.910346, 0.772355, 0.637581, 0.504786, 0.435009");
          }
          ecsm_waveform (53) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("3.05435, 2.70582, 2.29973, 2.00005, 1.73689, 1.49141, 1.25667, 1.02956, 0.807476, 0.589688, 0.480914");
          }
          ecsm_waveform (54) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.524229, 0.511671, 0.494614, 0.478991, 0.463314, 0.447246, 0.430561, 0.412843, 0.393051, 0.366912, 0.344891");
          }
          ecsm_waveform (55) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.610843, 0.594794, 0.573322, 0.55467, 0.536075, 0.516674, 0.495842, 0.472631, 0.445251, 0.408237, 0.378894");
          }
          ecsm_waveform (56) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.668069, 0.647466, 0.621081, 0.599219, 0.577935, 0.555946, 0.532386, 0.506072, 0.474883, 0.432489, 0.399349");
          }
          ecsm_waveform (57) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.767638, 0.736028, 0.697474, 0.667449, 0.639581, 0.611841, 0.582932, 0.551365, 0.51444, 0.464856, 0.426524");
          }
          ecsm_waveform (58) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("0.900255, 0.851645, 0.793705, 0.749924, 0.710602, 0.672888, 0.635231, 0.595916, 0.551831, 0.494554, 0.451057");
          }
          ecsm_waveform (59) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("1.12332, 1.04552, 0.95379, 0.885306, 0.824591, 0.767415, 0.712008, 0.656901, 0.599237, 0.529837, 0.479515");
          }
          ecsm_waveform (60) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("1.50083, 1.37348, 1.22436, 1.11369, 1.01605, 0.924545, 0.836637, 0.750942, 0.665775, 0.573731, 0.51306");
          }
          ecsm_waveform (61) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("2.13352, 1.92321, 1.6778, 1.49624, 1.3365, 1.18718, 1.04403, 0.905148, 0.7691, 0.632286, 0.553651");
          }
          ecsm_waveform (62) {
            index_1 ("0.054, 0.108, 0.216, 0.324, 0.432, 0.54, 0.648, 0.756, 0.864, 0.972, 1.026");
            values ("3.19003, 2.8415, 2.43538, 2.1357, 1.872, 1.62584, 1.39023, 1.16189, 0.938973, 0.719479, 0.605911");
          }
        }
      }
    }
  }
}
