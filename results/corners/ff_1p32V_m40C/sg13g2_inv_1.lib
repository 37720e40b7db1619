/* written by opal-drift characterize --corner ff_1p32V_m40C */
library (sg13g2_inv_1_ff_1p32V_m40C) {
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
  lu_table_template (delay_template_8x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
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
      capacitance : 0.00395452;
      rise_capacitance : 0.00395464;
      fall_capacitance : 0.0039544;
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
        cell_rise (delay_template_8x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0146558, 0.0174127, 0.0199942, 0.0250968, 0.035136, 0.0549306, 0.0823082, 0.127455, 0.202956, 0.328721, 0.538275", \
            "0.0222802, 0.0277169, 0.0321998, 0.0395305, 0.0507234, 0.0704989, 0.0979284, 0.143134, 0.218688, 0.344503, 0.554137", \
            "0.0266798, 0.0337306, 0.0396197, 0.0493471, 0.0643524, 0.0863439, 0.113739, 0.158949, 0.234524, 0.360355, 0.569962", \
            "0.0323971, 0.0417114, 0.0495643, 0.0627165, 0.0833515, 0.1138, 0.145343, 0.190524, 0.266063, 0.391863, 0.601492", \
            "0.0392455, 0.0516694, 0.0622175, 0.0800424, 0.108462, 0.151355, 0.196321, 0.25303, 0.329707, 0.45544, 0.664964", \
            "0.0462909, 0.0629006, 0.0770795, 0.101199, 0.140018, 0.199667, 0.263612, 0.345479, 0.449774, 0.583265, 0.792615", \
            "0.05118, 0.073311, 0.092292, 0.124786, 0.177454, 0.259233, 0.348225, 0.464483, 0.615508, 0.807085, 1.04814", \
            "0.049325, 0.078235, 0.103349, 0.146748, 0.217781, 0.328902, 0.450934, 0.612306, 0.825713, 1.10248, 1.45495" \
          );
        }
        rise_transition (delay_template_8x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00864238, 0.0113069, 0.0143701, 0.0211752, 0.0355432, 0.0642013, 0.104222, 0.170354, 0.281047, 0.465422, 0.772808", \
            "0.0171725, 0.0207953, 0.0237657, 0.0285654, 0.0392644, 0.0648112, 0.104236, 0.170354, 0.281056, 0.46565, 0.773335", \
            "0.023146, 0.0279128, 0.0318563, 0.0383732, 0.0484592, 0.0701406, 0.105603, 0.170301, 0.281119, 0.465807, 0.773341", \
            "0.0326736, 0.0390974, 0.0445303, 0.0534547, 0.0673435, 0.0879701, 0.117477, 0.174602, 0.281105, 0.465696, 0.773476", \
            "0.0482518, 0.0570354, 0.0644984, 0.0769193, 0.0963174, 0.125222, 0.155685, 0.202197, 0.293719, 0.466419, 0.773566", \
            "0.0741254, 0.086145, 0.0963358, 0.113524, 0.140763, 0.181873, 0.225222, 0.280417, 0.356979, 0.501633, 0.779718", \
            "0.118592, 0.134778, 0.148768, 0.172354, 0.210272, 0.267973, 0.329668, 0.409138, 0.511271, 0.642646, 0.871132", \
            "0.199152, 0.219937, 0.238451, 0.27044, 0.32254, 0.402969, 0.489724, 0.602487, 0.749082, 0.936385, 1.17495" \
          );
        }
      }
    }
  }
}
