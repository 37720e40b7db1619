/* written by opal-drift characterize --corner ff_1p32V_m40C */
library (sg13g2_buf_8_ff_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  operating_conditions (ff_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : ff_1p32V_m40C;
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
      capacitance : 0.0103068;
      rise_capacitance : 0.0103068;
      fall_capacitance : 0.0103068;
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
            "0.0322921, 0.0463321, 0.0572293, 0.077992, 0.105431, 0.150606, 0.226108, 0.351873, 0.561446", \
            "0.0481126, 0.0620962, 0.0729499, 0.0937299, 0.121204, 0.166426, 0.241972, 0.367763, 0.577333", \
            "0.0600083, 0.0751186, 0.0860679, 0.106766, 0.134199, 0.179401, 0.254955, 0.380762, 0.59033", \
            "0.0772062, 0.0942791, 0.105567, 0.126333, 0.153742, 0.198825, 0.2743, 0.400057, 0.609609", \
            "0.101455, 0.121437, 0.13373, 0.154698, 0.181927, 0.226956, 0.302351, 0.427956, 0.637419", \
            "0.134998, 0.158633, 0.173177, 0.195532, 0.222808, 0.267579, 0.342726, 0.468272, 0.677534", \
            "0.180921, 0.208561, 0.226672, 0.252997, 0.281785, 0.327013, 0.40248, 0.527976, 0.737109", \
            "0.243962, 0.275739, 0.29836, 0.331716, 0.365668, 0.41365, 0.491001, 0.619001, 0.829951" \
          );
        }
        rise_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.00799254, 0.0217235, 0.0359877, 0.0653746, 0.105222, 0.171286, 0.28187, 0.466321, 0.77386", \
            "0.0089785, 0.0219896, 0.0361011, 0.0653995, 0.105211, 0.171282, 0.281942, 0.466428, 0.773712", \
            "0.0111865, 0.0234103, 0.03682, 0.0656177, 0.105249, 0.171233, 0.281961, 0.466419, 0.773707", \
            "0.0147314, 0.0264751, 0.0388728, 0.0666512, 0.105768, 0.1715, 0.281976, 0.466432, 0.773735", \
            "0.0203042, 0.0322432, 0.0432149, 0.0689659, 0.107061, 0.172267, 0.282422, 0.466632, 0.773747", \
            "0.0290524, 0.0419758, 0.0521621, 0.0748263, 0.110427, 0.174012, 0.283528, 0.467237, 0.774169", \
            "0.042799, 0.056949, 0.068092, 0.088447, 0.120192, 0.180246, 0.287435, 0.469887, 0.775806", \
            "0.064527, 0.079725, 0.093146, 0.114684, 0.142902, 0.197435, 0.300493, 0.480636, 0.783515" \
          );
          ecsm_waveform (0) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0258935, 0.0268737, 0.0284383, 0.0297944, 0.0310597, 0.0322921, 0.0335376, 0.0348632, 0.0364308, 0.0388958, 0.0418593");
          }
          ecsm_waveform (1) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0307068, 0.0329125, 0.0365774, 0.0398742, 0.0430777, 0.0463321, 0.0497728, 0.053608, 0.058301, 0.065358, 0.0719214");
          }
          ecsm_waveform (2) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0329551, 0.0361324, 0.0415801, 0.0467043, 0.0518588, 0.0572293, 0.0630059, 0.0695263, 0.0775678, 0.089723, 0.100994");
          }
          ecsm_waveform (3) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0360453, 0.0410149, 0.0500346, 0.0589816, 0.0682316, 0.077992, 0.0885684, 0.100553, 0.115409, 0.137904, 0.158818");
          }
          ecsm_waveform (4) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.039318, 0.0466312, 0.0606104, 0.0748716, 0.0897184, 0.105431, 0.12247, 0.141822, 0.165832, 0.202273, 0.236177");
          }
          ecsm_waveform (5) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0440427, 0.0553093, 0.0777562, 0.100905, 0.125048, 0.150606, 0.178343, 0.209872, 0.249042, 0.308561, 0.364");
          }
          ecsm_waveform (6) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0513463, 0.0694685, 0.106306, 0.144375, 0.18408, 0.226108, 0.271752, 0.323682, 0.388177, 0.486412, 0.578044");
          }
          ecsm_waveform (7) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.063102, 0.0929158, 0.153802, 0.216731, 0.282377, 0.351873, 0.427386, 0.513302, 0.620123, 0.782768, 0.934663");
          }
          ecsm_waveform (8) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0825156, 0.13195, 0.232908, 0.337271, 0.446159, 0.561446, 0.686765, 0.829267, 1.00677, 1.27673, 1.52905");
          }
          ecsm_waveform (9) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0401198, 0.0415502, 0.0435792, 0.0452277, 0.0467107, 0.0481126, 0.0495, 0.0509211, 0.0525577, 0.0550923, 0.0581114");
          }
          ecsm_waveform (10) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0454244, 0.0480746, 0.0521081, 0.0555408, 0.0588084, 0.0620962, 0.0655545, 0.0693992, 0.0740977, 0.0811578, 0.0877225");
          }
          ecsm_waveform (11) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0480132, 0.0515416, 0.0572046, 0.0623935, 0.0675724, 0.0729499, 0.0787316, 0.0852537, 0.0933057, 0.105458, 0.116724");
          }
          ecsm_waveform (12) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0514692, 0.0566391, 0.0657514, 0.0747147, 0.0839688, 0.0937299, 0.104303, 0.1163, 0.131151, 0.153637, 0.174551");
          }
          ecsm_waveform (13) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0549461, 0.0623719, 0.0763847, 0.0906474, 0.105501, 0.121204, 0.138246, 0.157581, 0.181596, 0.218013, 0.251943");
          }
          ecsm_waveform (14) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0598063, 0.0711217, 0.093575, 0.116726, 0.140865, 0.166426, 0.194161, 0.225693, 0.264857, 0.324385, 0.379832");
          }
          ecsm_waveform (15) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0671851, 0.0853208, 0.122153, 0.160221, 0.199921, 0.241972, 0.287622, 0.339556, 0.404095, 0.502317, 0.593896");
          }
          ecsm_waveform (16) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0789761, 0.108792, 0.169677, 0.232602, 0.298253, 0.367763, 0.443294, 0.529184, 0.636104, 0.798674, 0.95049");
          }
          ecsm_waveform (17) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0984058, 0.14784, 0.248796, 0.353162, 0.462044, 0.577333, 0.702609, 0.845203, 1.02251, 1.29279, 1.54477");
          }
          ecsm_waveform (18) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0495226, 0.0515654, 0.0542535, 0.0563653, 0.0582453, 0.0600083, 0.0617236, 0.063473, 0.06544, 0.0683796, 0.0719838");
          }
          ecsm_waveform (19) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0557482, 0.0591679, 0.0640564, 0.0680014, 0.0716029, 0.0751186, 0.0787362, 0.0827001, 0.0874667, 0.0945697, 0.101148");
          }
          ecsm_waveform (20) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0589355, 0.0632349, 0.069661, 0.07521, 0.0805838, 0.0860679, 0.0918876, 0.098426, 0.106481, 0.118637, 0.129907");
          }
          ecsm_waveform (21) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.06308, 0.0689465, 0.0785765, 0.0877089, 0.0969966, 0.106766, 0.117343, 0.129336, 0.144194, 0.166696, 0.187597");
          }
          ecsm_waveform (22) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0670621, 0.0750356, 0.0893474, 0.103639, 0.118494, 0.134199, 0.151241, 0.17058, 0.194596, 0.231022, 0.264918");
          }
          ecsm_waveform (23) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0723374, 0.0840246, 0.106554, 0.129713, 0.153854, 0.179401, 0.207132, 0.238663, 0.277788, 0.337344, 0.392836");
          }
          ecsm_waveform (24) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0800114, 0.0982989, 0.135142, 0.173207, 0.212915, 0.254955, 0.300614, 0.352529, 0.417103, 0.515261, 0.606785");
          }
          ecsm_waveform (25) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0919472, 0.121782, 0.182651, 0.245581, 0.311218, 0.380762, 0.456276, 0.542214, 0.64907, 0.811778, 0.96356");
          }
          ecsm_waveform (26) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.1114, 0.160832, 0.261788, 0.366155, 0.475037, 0.59033, 0.715602, 0.858201, 1.0355, 1.30578, 1.55775");
          }
          ecsm_waveform (27) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0627789, 0.0658154, 0.0695245, 0.0723544, 0.0748593, 0.0772062, 0.0794776, 0.0817625, 0.0842559, 0.0877627, 0.0918124");
          }
          ecsm_waveform (28) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0701048, 0.0747884, 0.0811234, 0.0859948, 0.0902622, 0.0942791, 0.0982857, 0.102555, 0.107598, 0.114999, 0.121796");
          }
          ecsm_waveform (29) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0741563, 0.0798078, 0.0876547, 0.09396, 0.0997854, 0.105567, 0.111616, 0.11833, 0.126527, 0.138811, 0.15018");
          }
          ecsm_waveform (30) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0794366, 0.0866138, 0.0973218, 0.106874, 0.116403, 0.126333, 0.137021, 0.149095, 0.163973, 0.186478, 0.207372");
          }
          ecsm_waveform (31) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0843158, 0.093395, 0.108387, 0.122938, 0.137945, 0.153742, 0.170798, 0.190138, 0.214155, 0.250582, 0.284475");
          }
          ecsm_waveform (32) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.090385, 0.102821, 0.125763, 0.149101, 0.173265, 0.198825, 0.226564, 0.25809, 0.297263, 0.356776, 0.412212");
          }
          ecsm_waveform (33) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0986284, 0.117351, 0.15447, 0.192548, 0.232257, 0.2743, 0.319956, 0.371877, 0.436446, 0.534617, 0.626128");
          }
          ecsm_waveform (34) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.110882, 0.141012, 0.201967, 0.264896, 0.330547, 0.400057, 0.475588, 0.561478, 0.668399, 0.830967, 0.982786");
          }
          ecsm_waveform (35) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.130536, 0.180107, 0.281076, 0.385442, 0.494325, 0.609609, 0.734897, 0.877473, 1.05481, 1.32509, 1.57708");
          }
          ecsm_waveform (36) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.080941, 0.0855302, 0.0908024, 0.0947256, 0.0981956, 0.101455, 0.104606, 0.107752, 0.111107, 0.11559, 0.120242");
          }
          ecsm_waveform (37) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0894494, 0.0960672, 0.1046, 0.110991, 0.116449, 0.121437, 0.12625, 0.1312, 0.136843, 0.144873, 0.152144");
          }
          ecsm_waveform (38) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0945789, 0.102366, 0.112631, 0.120424, 0.127251, 0.13373, 0.140276, 0.147354, 0.155846, 0.168402, 0.179919");
          }
          ecsm_waveform (39) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.101483, 0.110948, 0.123886, 0.13445, 0.144485, 0.154698, 0.165582, 0.177807, 0.192852, 0.215534, 0.236538");
          }
          ecsm_waveform (40) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.107822, 0.119098, 0.135719, 0.150764, 0.165978, 0.181927, 0.199152, 0.218657, 0.242781, 0.279306, 0.313275");
          }
          ecsm_waveform (41) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.115388, 0.129586, 0.153347, 0.176857, 0.20123, 0.226956, 0.254822, 0.286412, 0.325614, 0.385096, 0.440557");
          }
          ecsm_waveform (42) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.124909, 0.14465, 0.182033, 0.220363, 0.260253, 0.302351, 0.348006, 0.399911, 0.464455, 0.562618, 0.654253");
          }
          ecsm_waveform (43) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.137944, 0.168402, 0.229644, 0.292768, 0.358416, 0.427956, 0.503473, 0.589407, 0.696276, 0.858968, 1.01073");
          }
          ecsm_waveform (44) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.157845, 0.207595, 0.308836, 0.413222, 0.522096, 0.637419, 0.762686, 0.905314, 1.08258, 1.35285, 1.6051");
          }
          ecsm_waveform (45) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.105055, 0.112077, 0.119734, 0.125332, 0.130306, 0.134998, 0.13954, 0.144049, 0.148786, 0.154917, 0.160905");
          }
          ecsm_waveform (46) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.114783, 0.124307, 0.136026, 0.144672, 0.152011, 0.158633, 0.164898, 0.171151, 0.178001, 0.187316, 0.195601");
          }
          ecsm_waveform (47) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.121146, 0.132135, 0.146089, 0.156414, 0.165177, 0.173177, 0.180929, 0.188972, 0.198251, 0.211546, 0.223523");
          }
          ecsm_waveform (48) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.130103, 0.143176, 0.160141, 0.173014, 0.184448, 0.195532, 0.206985, 0.219612, 0.234968, 0.257922, 0.279081");
          }
          ecsm_waveform (49) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.138546, 0.153637, 0.17393, 0.190514, 0.206447, 0.222808, 0.240317, 0.260041, 0.284357, 0.32105, 0.355081");
          }
          ecsm_waveform (50) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.148549, 0.166424, 0.192709, 0.216929, 0.241632, 0.267579, 0.295618, 0.327361, 0.366721, 0.426377, 0.481917");
          }
          ecsm_waveform (51) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.160599, 0.183164, 0.221738, 0.260373, 0.300438, 0.342726, 0.38858, 0.440644, 0.505266, 0.60361, 0.695172");
          }
          ecsm_waveform (52) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.175699, 0.207658, 0.269354, 0.332661, 0.398551, 0.468272, 0.543876, 0.629825, 0.736591, 0.899316, 1.0512");
          }
          ecsm_waveform (53) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.196734, 0.247034, 0.348512, 0.453192, 0.562205, 0.677534, 0.802795, 0.94541, 1.12268, 1.39298, 1.64493");
          }
          ecsm_waveform (54) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.136219, 0.147054, 0.158406, 0.166624, 0.173969, 0.180921, 0.187651, 0.194298, 0.201205, 0.210016, 0.218401");
          }
          ecsm_waveform (55) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.147155, 0.161109, 0.177479, 0.18936, 0.199447, 0.208561, 0.217128, 0.225529, 0.234428, 0.245915, 0.255747");
          }
          ecsm_waveform (56) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.154875, 0.170664, 0.189948, 0.204074, 0.215976, 0.226672, 0.236779, 0.246894, 0.25804, 0.27324, 0.286526");
          }
          ecsm_waveform (57) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.166269, 0.184702, 0.207964, 0.225073, 0.239613, 0.252997, 0.26615, 0.28005, 0.296411, 0.320262, 0.341909");
          }
          ecsm_waveform (58) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.177397, 0.198448, 0.225452, 0.245856, 0.264034, 0.281785, 0.300252, 0.320709, 0.345644, 0.382911, 0.417261");
          }
          ecsm_waveform (59) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.190891, 0.215162, 0.24754, 0.27423, 0.300198, 0.327013, 0.355725, 0.388019, 0.427786, 0.487797, 0.543473");
          }
          ecsm_waveform (60) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.207068, 0.235812, 0.278479, 0.318561, 0.359547, 0.40248, 0.448757, 0.501113, 0.565914, 0.66439, 0.756114");
          }
          ecsm_waveform (61) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.226441, 0.263018, 0.327113, 0.391504, 0.457973, 0.527976, 0.603811, 0.689912, 0.797, 0.959726, 1.11169");
          }
          ecsm_waveform (62) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.25086, 0.303836, 0.407033, 0.51223, 0.621508, 0.737109, 0.862589, 1.00532, 1.18284, 1.45273, 1.70498");
          }
          ecsm_waveform (63) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.175696, 0.192673, 0.209892, 0.222289, 0.233428, 0.243962, 0.254128, 0.264116, 0.274419, 0.287494, 0.299877");
          }
          ecsm_waveform (64) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.187791, 0.208655, 0.232037, 0.248714, 0.26289, 0.275739, 0.28782, 0.299582, 0.311762, 0.326769, 0.338895");
          }
          ecsm_waveform (65) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.196951, 0.220143, 0.247295, 0.266919, 0.283482, 0.29836, 0.312291, 0.325943, 0.340441, 0.359189, 0.374933");
          }
          ecsm_waveform (66) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.211146, 0.237713, 0.270229, 0.293924, 0.31383, 0.331716, 0.348683, 0.365805, 0.384913, 0.411344, 0.434535");
          }
          ecsm_waveform (67) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.22558, 0.255573, 0.293141, 0.320699, 0.344103, 0.365668, 0.386911, 0.409441, 0.436043, 0.474881, 0.510177");
          }
          ecsm_waveform (68) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.243612, 0.277884, 0.321681, 0.354787, 0.384461, 0.41365, 0.444151, 0.47796, 0.519116, 0.580498, 0.636992");
          }
          ecsm_waveform (69) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.265741, 0.305384, 0.358336, 0.402576, 0.446065, 0.491001, 0.539006, 0.592775, 0.658829, 0.758277, 0.850425");
          }
          ecsm_waveform (70) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.292198, 0.339313, 0.410381, 0.478056, 0.547062, 0.619001, 0.696215, 0.783351, 0.891017, 1.05418, 1.20608");
          }
          ecsm_waveform (71) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.323962, 0.384693, 0.49326, 0.601863, 0.713228, 0.829951, 0.956049, 1.09907, 1.27677, 1.5471, 1.79928");
          }
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0360835, 0.0499105, 0.0597539, 0.0776138, 0.100749, 0.138657, 0.201909, 0.307215, 0.482667", \
            "0.0514204, 0.0651004, 0.0749516, 0.0928554, 0.11603, 0.153965, 0.217257, 0.322576, 0.498038", \
            "0.0632531, 0.0779524, 0.087995, 0.105913, 0.129068, 0.166993, 0.230277, 0.335614, 0.511068", \
            "0.0797701, 0.0961584, 0.106712, 0.125013, 0.148332, 0.186173, 0.249355, 0.354621, 0.530033", \
            "0.101848, 0.120716, 0.132284, 0.151151, 0.17449, 0.212405, 0.275717, 0.380791, 0.556041", \
            "0.130159, 0.152201, 0.165762, 0.186246, 0.210072, 0.247926, 0.310951, 0.416102, 0.591362", \
            "0.164785, 0.190478, 0.207136, 0.231258, 0.257074, 0.295958, 0.359529, 0.464796, 0.639849", \
            "0.204271, 0.234033, 0.2547, 0.285054, 0.315771, 0.358273, 0.424393, 0.532487, 0.710105" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0085523, 0.0200866, 0.0312301, 0.0540828, 0.085367, 0.137627, 0.225429, 0.371868, 0.61593", \
            "0.0091241, 0.0203122, 0.0313518, 0.0541238, 0.0853731, 0.137628, 0.225428, 0.371868, 0.615935", \
            "0.0113852, 0.0218582, 0.0322872, 0.0544897, 0.0854866, 0.137639, 0.22543, 0.371837, 0.615935", \
            "0.0150432, 0.0251419, 0.0349326, 0.0563078, 0.0865453, 0.13813, 0.225485, 0.37184, 0.615918", \
            "0.0207455, 0.0308631, 0.0397034, 0.0594449, 0.0886902, 0.139611, 0.22648, 0.372364, 0.615996", \
            "0.029494, 0.0402278, 0.0485935, 0.0661595, 0.0931963, 0.142199, 0.228168, 0.373644, 0.616966", \
            "0.042988, 0.054658, 0.063725, 0.079932, 0.104173, 0.150049, 0.233318, 0.376893, 0.619066", \
            "0.064243, 0.076983, 0.087767, 0.105087, 0.127226, 0.168996, 0.248705, 0.389828, 0.628839" \
          );
          ecsm_waveform (0) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0442622, 0.042307, 0.0403153, 0.0388174, 0.037437, 0.0360835, 0.0347148, 0.0332943, 0.031763, 0.0299828, 0.0288477");
          }
          ecsm_waveform (1) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0702813, 0.065606, 0.0603, 0.056461, 0.0530947, 0.0499105, 0.0467746, 0.0435861, 0.0402134, 0.0363812, 0.0340568");
          }
          ecsm_waveform (2) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0930011, 0.0852107, 0.0764044, 0.0701424, 0.0647545, 0.0597539, 0.054927, 0.0501262, 0.0451743, 0.0396981, 0.0364166");
          }
          ecsm_waveform (3) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.137399, 0.123176, 0.107192, 0.0959454, 0.0863787, 0.0776138, 0.0692875, 0.0611938, 0.0531091, 0.0445457, 0.039584");
          }
          ecsm_waveform (4) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.19655, 0.173595, 0.147904, 0.12991, 0.114662, 0.100749, 0.0876016, 0.0749407, 0.0625375, 0.0498842, 0.0428505");
          }
          ecsm_waveform (5) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.294219, 0.256766, 0.214971, 0.185788, 0.161125, 0.138657, 0.117461, 0.0971045, 0.0773437, 0.0577654, 0.0474156");
          }
          ecsm_waveform (6) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.457689, 0.395901, 0.327104, 0.279175, 0.238723, 0.201909, 0.167218, 0.133933, 0.101675, 0.0701339, 0.0541656");
          }
          ecsm_waveform (7) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.730095, 0.627725, 0.513898, 0.434706, 0.36794, 0.307215, 0.250023, 0.195168, 0.142029, 0.0902149, 0.0645678");
          }
          ecsm_waveform (8) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("1.18407, 1.01409, 0.825151, 0.693839, 0.583244, 0.482667, 0.38797, 0.297175, 0.209221, 0.123469, 0.0812841");
          }
          ecsm_waveform (9) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0597426, 0.0577739, 0.0557621, 0.0542411, 0.0528268, 0.0514204, 0.0499668, 0.0483962, 0.046638, 0.0444837, 0.0429717");
          }
          ecsm_waveform (10) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0855182, 0.0808401, 0.0755295, 0.0716823, 0.0683036, 0.0651004, 0.0619335, 0.0586915, 0.0552173, 0.0511355, 0.0484735");
          }
          ecsm_waveform (11) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.108212, 0.100421, 0.0916171, 0.0853518, 0.0799594, 0.0749516, 0.0701095, 0.0652794, 0.0602653, 0.0546186, 0.0511029");
          }
          ecsm_waveform (12) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.152643, 0.138419, 0.122436, 0.111189, 0.101621, 0.0928554, 0.0845258, 0.0764228, 0.068312, 0.0596561, 0.054542");
          }
          ecsm_waveform (13) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.211831, 0.188877, 0.16318, 0.145191, 0.129946, 0.11603, 0.102883, 0.0902196, 0.077807, 0.0651064, 0.0579741");
          }
          ecsm_waveform (14) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.309533, 0.272081, 0.230285, 0.201105, 0.176438, 0.153965, 0.132772, 0.112421, 0.0926572, 0.0730603, 0.0626529");
          }
          ecsm_waveform (15) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.473034, 0.411237, 0.342444, 0.294507, 0.254071, 0.217257, 0.182566, 0.14928, 0.117016, 0.0854708, 0.0694766");
          }
          ecsm_waveform (16) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.745454, 0.64308, 0.529257, 0.450064, 0.3833, 0.322576, 0.265383, 0.210524, 0.157388, 0.105573, 0.0799184");
          }
          ecsm_waveform (17) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("1.19944, 1.02946, 0.840528, 0.709203, 0.598616, 0.498038, 0.403341, 0.312542, 0.224593, 0.138839, 0.0966529");
          }
          ecsm_waveform (18) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0731967, 0.0709543, 0.0686072, 0.0667703, 0.0650204, 0.0632531, 0.0614154, 0.0594434, 0.057222, 0.0543731, 0.052224");
          }
          ecsm_waveform (19) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.0988792, 0.0941733, 0.0888013, 0.0848685, 0.081352, 0.0779524, 0.0745273, 0.0709315, 0.0669431, 0.0620164, 0.0586266");
          }
          ecsm_waveform (20) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.121398, 0.113603, 0.104786, 0.0985033, 0.0930733, 0.087995, 0.0830146, 0.077926, 0.0724993, 0.0660863, 0.0618232");
          }
          ecsm_waveform (21) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.165714, 0.151491, 0.135508, 0.124259, 0.114689, 0.105913, 0.0975551, 0.0893702, 0.0810178, 0.071742, 0.065937");
          }
          ecsm_waveform (22) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.224871, 0.201916, 0.176225, 0.158231, 0.142982, 0.129068, 0.115917, 0.103236, 0.0907387, 0.077608, 0.0698588");
          }
          ecsm_waveform (23) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.322567, 0.285113, 0.243308, 0.214135, 0.189468, 0.166993, 0.145807, 0.125447, 0.105668, 0.085894, 0.0749913");
          }
          ecsm_waveform (24) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.486058, 0.424273, 0.355472, 0.307545, 0.267091, 0.230277, 0.195585, 0.162305, 0.130043, 0.0984564, 0.0821979");
          }
          ecsm_waveform (25) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.758483, 0.656112, 0.542261, 0.463094, 0.396333, 0.335614, 0.278423, 0.223578, 0.170424, 0.1186, 0.0928659");
          }
          ecsm_waveform (26) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("1.21248, 1.04247, 0.853568, 0.722242, 0.611646, 0.511068, 0.416371, 0.325564, 0.237633, 0.151871, 0.109675");
          }
          ecsm_waveform (27) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.092403, 0.0897051, 0.086772, 0.0843999, 0.0821048, 0.0797701, 0.0773327, 0.0747102, 0.0717288, 0.067766, 0.0645675");
          }
          ecsm_waveform (28) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.118891, 0.113933, 0.108196, 0.103902, 0.0999987, 0.0961584, 0.0921989, 0.0879361, 0.0830545, 0.0767508, 0.0721462");
          }
          ecsm_waveform (29) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.141347, 0.133424, 0.124385, 0.117862, 0.112145, 0.106712, 0.1013, 0.0956703, 0.0894528, 0.0816953, 0.0761733");
          }
          ecsm_waveform (30) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.185335, 0.171106, 0.155093, 0.14374, 0.134006, 0.125013, 0.116362, 0.107759, 0.0987857, 0.0883626, 0.0813472");
          }
          ecsm_waveform (31) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.244221, 0.221265, 0.195569, 0.177576, 0.162319, 0.148332, 0.134981, 0.122007, 0.109024, 0.0949391, 0.0860963");
          }
          ecsm_waveform (32) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.341738, 0.304285, 0.26249, 0.233309, 0.208643, 0.186173, 0.164963, 0.14449, 0.12436, 0.103819, 0.0919872");
          }
          ecsm_waveform (33) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.505133, 0.443347, 0.374522, 0.326615, 0.286166, 0.249355, 0.214665, 0.181371, 0.149038, 0.116879, 0.0998513");
          }
          ecsm_waveform (34) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.777495, 0.675142, 0.561268, 0.482111, 0.415338, 0.354621, 0.29743, 0.242588, 0.189428, 0.13739, 0.111065");
          }
          ecsm_waveform (35) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("1.23145, 1.06147, 0.872498, 0.741249, 0.630599, 0.530033, 0.435336, 0.344557, 0.25658, 0.170844, 0.128293");
          }
          ecsm_waveform (36) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.11886, 0.115371, 0.111472, 0.108239, 0.105076, 0.101848, 0.098479, 0.0948578, 0.0907269, 0.0850652, 0.0802195");
          }
          ecsm_waveform (37) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.146699, 0.141313, 0.134931, 0.129994, 0.125375, 0.120716, 0.115803, 0.110394, 0.104068, 0.0956396, 0.0891412");
          }
          ecsm_waveform (38) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.169119, 0.160941, 0.151505, 0.144558, 0.138336, 0.132284, 0.12609, 0.119442, 0.111802, 0.10179, 0.0942601");
          }
          ecsm_waveform (39) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.212747, 0.198347, 0.182059, 0.170471, 0.160479, 0.151151, 0.14203, 0.132721, 0.122614, 0.110067, 0.100964");
          }
          ecsm_waveform (40) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.2714, 0.24834, 0.22245, 0.20424, 0.188734, 0.17449, 0.160891, 0.147518, 0.13376, 0.1179, 0.10705");
          }
          ecsm_waveform (41) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.368534, 0.331083, 0.289266, 0.259968, 0.235111, 0.212405, 0.190916, 0.17016, 0.149655, 0.127883, 0.11429");
          }
          ecsm_waveform (42) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.531555, 0.469757, 0.400966, 0.353029, 0.312588, 0.275717, 0.240796, 0.20719, 0.174486, 0.141743, 0.123378");
          }
          ecsm_waveform (43) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.803664, 0.701291, 0.587466, 0.508263, 0.441515, 0.380791, 0.323583, 0.268658, 0.215102, 0.162609, 0.135564");
          }
          ecsm_waveform (44) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("1.25747, 1.08744, 0.898553, 0.767245, 0.65662, 0.556041, 0.461342, 0.370535, 0.282557, 0.196222, 0.153334");
          }
          ecsm_waveform (45) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.154077, 0.149259, 0.143831, 0.139264, 0.134761, 0.130159, 0.125357, 0.120214, 0.114337, 0.1061, 0.0987105");
          }
          ecsm_waveform (46) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.184023, 0.177849, 0.170273, 0.164155, 0.15826, 0.152201, 0.145726, 0.138539, 0.130045, 0.118458, 0.109064");
          }
          ecsm_waveform (47) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.207216, 0.198496, 0.188191, 0.18033, 0.173056, 0.165762, 0.158081, 0.149602, 0.139598, 0.126116, 0.11551");
          }
          ecsm_waveform (48) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.250412, 0.235773, 0.219056, 0.20698, 0.196377, 0.186246, 0.176042, 0.165225, 0.152896, 0.136668, 0.124248");
          }
          ecsm_waveform (49) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.308398, 0.285213, 0.259087, 0.240606, 0.224763, 0.210072, 0.195824, 0.181421, 0.165891, 0.146574, 0.132281");
          }
          ecsm_waveform (50) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.405111, 0.367505, 0.325416, 0.295917, 0.270874, 0.247926, 0.226117, 0.204827, 0.183217, 0.158639, 0.141725");
          }
          ecsm_waveform (51) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.567849, 0.505975, 0.436982, 0.388827, 0.348096, 0.310951, 0.275842, 0.242011, 0.208813, 0.174285, 0.153059");
          }
          ecsm_waveform (52) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.839427, 0.737061, 0.623228, 0.544015, 0.477082, 0.416102, 0.358586, 0.303306, 0.249584, 0.196312, 0.16724");
          }
          ecsm_waveform (53) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("1.2928, 1.12279, 0.93389, 0.802564, 0.691965, 0.591362, 0.496542, 0.405398, 0.316924, 0.230371, 0.186491");
          }
          ecsm_waveform (54) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.199527, 0.192497, 0.184687, 0.178074, 0.171512, 0.164785, 0.157765, 0.150262, 0.141699, 0.129484, 0.118098");
          }
          ecsm_waveform (55) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.231842, 0.224361, 0.21476, 0.206681, 0.198731, 0.190478, 0.181632, 0.171783, 0.160102, 0.143757, 0.129878");
          }
          ecsm_waveform (56) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.257663, 0.247786, 0.235655, 0.225961, 0.216677, 0.207136, 0.196916, 0.185495, 0.17193, 0.153214, 0.137865");
          }
          ecsm_waveform (57) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.301919, 0.2866, 0.268717, 0.25537, 0.243249, 0.231258, 0.218744, 0.204995, 0.188785, 0.16672, 0.149175");
          }
          ecsm_waveform (58) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.359685, 0.336084, 0.309207, 0.289902, 0.273056, 0.257074, 0.241086, 0.224224, 0.205034, 0.179633, 0.159881");
          }
          ecsm_waveform (59) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.45594, 0.418123, 0.375564, 0.3455, 0.319765, 0.295958, 0.273, 0.250012, 0.225515, 0.195199, 0.17254");
          }
          ecsm_waveform (60) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.61804, 0.556067, 0.486842, 0.438393, 0.397251, 0.359529, 0.323619, 0.288646, 0.253524, 0.214388, 0.187597");
          }
          ecsm_waveform (61) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.889275, 0.786788, 0.672684, 0.593174, 0.526042, 0.464796, 0.406837, 0.350829, 0.295791, 0.239384, 0.205558");
          }
          ecsm_waveform (62) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("1.3422, 1.17219, 0.983155, 0.85168, 0.740769, 0.639849, 0.54471, 0.453275, 0.364089, 0.275438, 0.228153");
          }
          ecsm_waveform (63) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.256072, 0.245445, 0.233895, 0.224101, 0.214331, 0.204271, 0.193753, 0.182504, 0.169652, 0.151086, 0.133173");
          }
          ecsm_waveform (64) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.290624, 0.280958, 0.268074, 0.256871, 0.245691, 0.234033, 0.221529, 0.207631, 0.191091, 0.167421, 0.146414");
          }
          ecsm_waveform (65) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.320785, 0.30882, 0.293423, 0.280538, 0.267875, 0.2547, 0.240515, 0.224629, 0.205656, 0.178963, 0.156123");
          }
          ecsm_waveform (66) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.369816, 0.352847, 0.332219, 0.31603, 0.300707, 0.285054, 0.2683, 0.249567, 0.227132, 0.196159, 0.170613");
          }
          ecsm_waveform (67) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.429133, 0.404393, 0.375576, 0.354181, 0.334836, 0.315771, 0.295919, 0.274112, 0.24835, 0.213122, 0.184818");
          }
          ecsm_waveform (68) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.526514, 0.487729, 0.443584, 0.411905, 0.384322, 0.358273, 0.332387, 0.305274, 0.274588, 0.233912, 0.201994");
          }
          ecsm_waveform (69) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.690052, 0.627389, 0.556841, 0.506916, 0.464079, 0.424393, 0.386168, 0.348147, 0.308136, 0.259213, 0.222579");
          }
          ecsm_waveform (70) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("0.961944, 0.85924, 0.74448, 0.66401, 0.595515, 0.532487, 0.472299, 0.413488, 0.354652, 0.290367, 0.246936");
          }
          ecsm_waveform (71) {
            index_1 ("0.066, 0.132, 0.264, 0.396, 0.528, 0.66, 0.792, 0.924, 1.056, 1.188, 1.254");
            values ("1.41464, 1.24453, 1.05521, 0.92343, 0.812001, 0.710105, 0.613322, 0.519301, 0.426372, 0.331525, 0.276077");
          }
        }
      }
    }
  }
}
