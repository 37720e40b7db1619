/* written by opal-drift characterize --corner sf_1p20V_25C */
library (sg13g2_buf_8_sf_1p20V_25C) {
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
  operating_conditions (sf_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sf_1p20V_25C;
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
      capacitance : 0.00972946;
      rise_capacitance : 0.00972942;
      fall_capacitance : 0.0097295;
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
            "0.0461145, 0.0656641, 0.0806758, 0.109446, 0.147562, 0.210395, 0.315457, 0.490476, 0.782162", \
            "0.0810285, 0.100542, 0.115484, 0.144274, 0.182456, 0.245343, 0.350467, 0.52553, 0.817219", \
            "0.108036, 0.130162, 0.145284, 0.173906, 0.211978, 0.274822, 0.379912, 0.554984, 0.846625", \
            "0.148195, 0.174998, 0.191082, 0.219808, 0.25774, 0.32036, 0.425219, 0.600178, 0.891761", \
            "0.20724, 0.240618, 0.259384, 0.289082, 0.326699, 0.389007, 0.493704, 0.668261, 0.959601", \
            "0.295428, 0.336563, 0.360303, 0.394126, 0.432332, 0.49412, 0.598246, 0.772507, 1.0635", \
            "0.431459, 0.480895, 0.511799, 0.554685, 0.597758, 0.660638, 0.764729, 0.938887, 1.22949" \
          );
        }
        rise_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.011647, 0.0300371, 0.0496691, 0.0903082, 0.145423, 0.236764, 0.389731, 0.644883, 1.06992", \
            "0.0132088, 0.0304284, 0.0498096, 0.0903462, 0.145419, 0.236783, 0.389799, 0.644873, 1.07001", \
            "0.0177927, 0.0333504, 0.0512726, 0.0907474, 0.145503, 0.236764, 0.38973, 0.644878, 1.06991", \
            "0.0250472, 0.040119, 0.0558688, 0.0930182, 0.146545, 0.237252, 0.389903, 0.644906, 1.06989", \
            "0.0361499, 0.0524973, 0.0659813, 0.0987129, 0.149607, 0.238893, 0.390943, 0.64535, 1.0699", \
            "0.053087, 0.072059, 0.085338, 0.112754, 0.15806, 0.243137, 0.393366, 0.647098, 1.07085", \
            "0.07935, 0.101259, 0.117142, 0.14291, 0.180801, 0.25718, 0.401292, 0.652072, 1.07429" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0492371, 0.0706715, 0.0865813, 0.116154, 0.154904, 0.218578, 0.324927, 0.502063, 0.79715", \
            "0.0802737, 0.10163, 0.117568, 0.147248, 0.186093, 0.249842, 0.356258, 0.533436, 0.82857", \
            "0.101826, 0.125135, 0.141504, 0.171298, 0.210058, 0.273775, 0.380189, 0.557335, 0.852484", \
            "0.129524, 0.156142, 0.173296, 0.203532, 0.242507, 0.306269, 0.412414, 0.589426, 0.88448", \
            "0.160907, 0.192594, 0.211562, 0.242694, 0.281597, 0.345161, 0.451475, 0.628382, 0.923041", \
            "0.190345, 0.228594, 0.251201, 0.285153, 0.324717, 0.387996, 0.493776, 0.670407, 0.965239", \
            "0.204804, 0.250615, 0.279145, 0.319781, 0.362856, 0.427575, 0.533814, 0.710433, 1.00467" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0121395, 0.0306371, 0.0488996, 0.0863003, 0.137206, 0.221861, 0.363819, 0.600459, 0.994878", \
            "0.0135765, 0.0311028, 0.0491148, 0.0863607, 0.137218, 0.221856, 0.363818, 0.60046, 0.994915", \
            "0.0176708, 0.0341442, 0.0511374, 0.0872489, 0.137495, 0.221892, 0.363818, 0.600434, 0.994887", \
            "0.0245921, 0.0400306, 0.0556976, 0.0903559, 0.139592, 0.223018, 0.364252, 0.600464, 0.994923", \
            "0.0353886, 0.0507423, 0.0645147, 0.0960604, 0.143265, 0.225625, 0.366159, 0.60174, 0.995287", \
            "0.051764, 0.068419, 0.08103, 0.108416, 0.15148, 0.2304, 0.369188, 0.604307, 0.997239", \
            "0.076955, 0.095846, 0.109595, 0.134249, 0.171804, 0.244514, 0.378315, 0.610042, 1.00113" \
          );
        }
      }
    }
  }
}
