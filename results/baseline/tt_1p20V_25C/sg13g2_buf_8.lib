/* written by opal-drift characterize --corner tt_1p20V_25C */
library (sg13g2_buf_8_tt_1p20V_25C) {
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
      capacitance : 0.00968988;
      rise_capacitance : 0.00968617;
      fall_capacitance : 0.00969358;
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
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0443651, 0.0821838, 0.114877, 0.157858, 0.228966, 0.34786, 0.545901, 0.87607", \
            "0.0779176, 0.115668, 0.148313, 0.19149, 0.262713, 0.381738, 0.579927, 0.910128", \
            "0.102315, 0.142501, 0.174663, 0.218069, 0.289258, 0.408299, 0.606565, 0.936945", \
            "0.136916, 0.182043, 0.214351, 0.257497, 0.328484, 0.447326, 0.645489, 0.975818", \
            "0.184076, 0.237819, 0.270653, 0.313351, 0.384073, 0.502768, 0.700591, 1.03063", \
            "0.247343, 0.313596, 0.349211, 0.392344, 0.46248, 0.580615, 0.778148, 1.10791", \
            "0.332018, 0.413905, 0.457059, 0.504587, 0.575193, 0.69328, 0.890601, 1.21985" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0113728, 0.0552115, 0.103669, 0.163567, 0.266634, 0.439254, 0.726973, 1.20652", \
            "0.0132763, 0.0553448, 0.103953, 0.16357, 0.266634, 0.439253, 0.726976, 1.20652", \
            "0.0176219, 0.0566806, 0.103694, 0.163644, 0.266637, 0.439256, 0.726974, 1.20653", \
            "0.0247536, 0.0605681, 0.105154, 0.164656, 0.267123, 0.439383, 0.726978, 1.20653", \
            "0.0357998, 0.0694607, 0.111428, 0.167218, 0.268688, 0.440379, 0.7275, 1.2066", \
            "0.052991, 0.087602, 0.125092, 0.174218, 0.272208, 0.442612, 0.729059, 1.2076", \
            "0.079015, 0.119002, 0.153198, 0.19425, 0.284321, 0.44963, 0.733662, 1.21047" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0517204, 0.0870103, 0.113219, 0.148309, 0.205078, 0.299826, 0.457523, 0.720147", \
            "0.084401, 0.119542, 0.145988, 0.181028, 0.237877, 0.332718, 0.490558, 0.753464", \
            "0.109083, 0.146755, 0.173353, 0.208287, 0.265102, 0.35994, 0.517804, 0.780783", \
            "0.143078, 0.185366, 0.212866, 0.24783, 0.30469, 0.399257, 0.556956, 0.819844", \
            "0.18728, 0.237121, 0.265799, 0.301033, 0.357728, 0.452431, 0.610049, 0.872519", \
            "0.242723, 0.303432, 0.335364, 0.372037, 0.428703, 0.522891, 0.680167, 0.942755", \
            "0.309776, 0.384547, 0.422151, 0.465041, 0.523912, 0.618801, 0.77623, 1.03834" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0127439, 0.0459469, 0.0802636, 0.12507, 0.201358, 0.329482, 0.543143, 0.89929", \
            "0.01377, 0.046139, 0.0802165, 0.125087, 0.20136, 0.329484, 0.543145, 0.899292", \
            "0.018132, 0.0481244, 0.081313, 0.125367, 0.201404, 0.329487, 0.543146, 0.899291", \
            "0.0253787, 0.0532912, 0.0858858, 0.127718, 0.20261, 0.329931, 0.543157, 0.899293", \
            "0.0365893, 0.0631108, 0.094227, 0.132138, 0.20558, 0.331985, 0.544478, 0.899759", \
            "0.053682, 0.081001, 0.110165, 0.141975, 0.211433, 0.33546, 0.547197, 0.901771", \
            "0.079605, 0.111032, 0.139375, 0.165242, 0.227957, 0.346143, 0.553835, 0.906203" \
          );
        }
      }
    }
  }
}
