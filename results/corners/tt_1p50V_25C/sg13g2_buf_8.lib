/* written by opal-drift characterize --corner tt_1p50V_25C */
library (sg13g2_buf_8_tt_1p50V_25C) {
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
  nom_voltage : 1.5;
  voltage_map (VDD, 1.5);
  voltage_map (VSS, 0);
  operating_conditions (tt_1p50V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.5;
  }
  default_operating_conditions : tt_1p50V_25C;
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
      capacitance : 0.00992003;
      rise_capacitance : 0.00992;
      fall_capacitance : 0.00992007;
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
            "0.0320435, 0.0469194, 0.0589246, 0.0821123, 0.112855, 0.163504, 0.248187, 0.38922, 0.624318", \
            "0.0459829, 0.0608652, 0.072782, 0.0959469, 0.126721, 0.177401, 0.26213, 0.403214, 0.638276", \
            "0.0558963, 0.0718111, 0.0837911, 0.106846, 0.137553, 0.18823, 0.272941, 0.414027, 0.64909", \
            "0.0699559, 0.0875316, 0.0997306, 0.122746, 0.153418, 0.203973, 0.288623, 0.429683, 0.664739", \
            "0.0893557, 0.109346, 0.122434, 0.14548, 0.175921, 0.226397, 0.310957, 0.451896, 0.686813", \
            "0.115046, 0.138036, 0.153208, 0.177438, 0.2079, 0.25822, 0.342586, 0.483461, 0.718244", \
            "0.147611, 0.173906, 0.192241, 0.220129, 0.251853, 0.302816, 0.387935, 0.52906, 0.763813", \
            "0.186972, 0.216781, 0.238994, 0.273313, 0.309751, 0.363158, 0.450634, 0.595113, 0.832587" \
          );
        }
        rise_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.00829284, 0.0236785, 0.0400091, 0.073613, 0.119065, 0.194337, 0.320282, 0.530483, 0.88074", \
            "0.00951393, 0.0240205, 0.0401277, 0.0736182, 0.119067, 0.194301, 0.320327, 0.530362, 0.880477", \
            "0.0115272, 0.0254629, 0.0408413, 0.07384, 0.119069, 0.19434, 0.320301, 0.530554, 0.880559", \
            "0.0147434, 0.0282708, 0.0425922, 0.0746701, 0.119515, 0.194521, 0.320398, 0.530514, 0.880803", \
            "0.0199171, 0.0335897, 0.0464985, 0.0765489, 0.120508, 0.195055, 0.320787, 0.530675, 0.880729", \
            "0.0282586, 0.0425706, 0.0548241, 0.081932, 0.123566, 0.196777, 0.321848, 0.531314, 0.880932", \
            "0.041548, 0.056489, 0.069715, 0.094618, 0.132798, 0.20312, 0.326406, 0.534207, 0.882557", \
            "0.062813, 0.078187, 0.093247, 0.11931, 0.154154, 0.219738, 0.340032, 0.546626, 0.891777" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0364662, 0.0512647, 0.0619159, 0.0812017, 0.106157, 0.147042, 0.2153, 0.32893, 0.518246", \
            "0.0507838, 0.0653989, 0.0760491, 0.0953678, 0.120355, 0.161265, 0.229543, 0.343187, 0.532513", \
            "0.0616032, 0.077122, 0.0879887, 0.107327, 0.132286, 0.173175, 0.241447, 0.355089, 0.544393", \
            "0.0769286, 0.0937564, 0.105101, 0.124819, 0.14995, 0.190756, 0.258921, 0.372499, 0.561802", \
            "0.0982423, 0.116949, 0.129228, 0.149471, 0.174599, 0.215486, 0.283794, 0.397192, 0.586349", \
            "0.127277, 0.14845, 0.162499, 0.184349, 0.210041, 0.250967, 0.319035, 0.432544, 0.621701", \
            "0.166094, 0.19026, 0.206907, 0.232219, 0.259978, 0.302225, 0.371333, 0.48533, 0.674422", \
            "0.217352, 0.24503, 0.265063, 0.295926, 0.3285, 0.374563, 0.446891, 0.564833, 0.757604" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.00904442, 0.0211408, 0.0327521, 0.0566203, 0.0893898, 0.144223, 0.236443, 0.390254, 0.646623", \
            "0.0097419, 0.0214343, 0.0329132, 0.0566785, 0.0894068, 0.144227, 0.236443, 0.390254, 0.646624", \
            "0.0119696, 0.0231104, 0.0339663, 0.0571153, 0.089541, 0.144261, 0.23644, 0.390241, 0.646577", \
            "0.0154105, 0.026249, 0.0365391, 0.0589044, 0.0906068, 0.144744, 0.2365, 0.390233, 0.64662", \
            "0.020763, 0.0315244, 0.0410378, 0.0618256, 0.0925597, 0.146087, 0.237391, 0.390684, 0.646647", \
            "0.0290904, 0.0401881, 0.0494652, 0.068406, 0.0970502, 0.14866, 0.23901, 0.3918, 0.647471", \
            "0.042195, 0.053892, 0.063847, 0.0819, 0.108175, 0.157132, 0.245004, 0.395673, 0.64976", \
            "0.063092, 0.075693, 0.086915, 0.106251, 0.131071, 0.176743, 0.262043, 0.411099, 0.661708" \
          );
        }
      }
    }
  }
}
