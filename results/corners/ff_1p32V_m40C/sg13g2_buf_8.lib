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
        }
      }
    }
  }
}
