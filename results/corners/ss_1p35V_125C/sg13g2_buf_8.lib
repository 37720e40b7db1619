/* written by opal-drift characterize --corner ss_1p35V_125C */
library (sg13g2_buf_8_ss_1p35V_125C) {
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
  nom_voltage : 1.35;
  voltage_map (VDD, 1.35);
  voltage_map (VSS, 0);
  operating_conditions (ss_1p35V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.35;
  }
  default_operating_conditions : ss_1p35V_125C;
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
      capacitance : 0.00937274;
      rise_capacitance : 0.00937274;
      fall_capacitance : 0.00937274;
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
            "0.0458035, 0.0678794, 0.0857355, 0.120308, 0.166202, 0.241847, 0.368343, 0.579111, 0.930331", \
            "0.0748635, 0.0971186, 0.114825, 0.149376, 0.195329, 0.271053, 0.397608, 0.608417, 0.959666", \
            "0.0946395, 0.119189, 0.13705, 0.171443, 0.217251, 0.29291, 0.419457, 0.630259, 0.981446", \
            "0.121861, 0.150069, 0.168609, 0.20291, 0.248613, 0.324105, 0.450464, 0.661156, 1.01234", \
            "0.158228, 0.191407, 0.212127, 0.246938, 0.292271, 0.367497, 0.493743, 0.704116, 1.0551", \
            "0.20547, 0.244506, 0.269543, 0.307608, 0.353368, 0.42849, 0.554505, 0.764699, 1.11543", \
            "0.265082, 0.31046, 0.341587, 0.387697, 0.437249, 0.513856, 0.641444, 0.852967, 1.20384" \
          );
        }
        rise_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0123392, 0.0348073, 0.0589289, 0.108476, 0.175437, 0.286296, 0.471919, 0.781225, 1.29727", \
            "0.0146331, 0.0354606, 0.0591292, 0.108507, 0.17543, 0.286294, 0.471936, 0.781251, 1.29721", \
            "0.018767, 0.0384558, 0.0607071, 0.109002, 0.175532, 0.286252, 0.471954, 0.781295, 1.29715", \
            "0.0252501, 0.0444631, 0.0645805, 0.11089, 0.176542, 0.286781, 0.472137, 0.781398, 1.29715", \
            "0.0353414, 0.0553571, 0.0731805, 0.115433, 0.178929, 0.288176, 0.47306, 0.78184, 1.29734", \
            "0.051199, 0.072883, 0.090404, 0.127602, 0.186367, 0.292438, 0.475718, 0.783574, 1.29829", \
            "0.076369, 0.099693, 0.119681, 0.154675, 0.207008, 0.3067, 0.485898, 0.791106, 1.30231" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0509411, 0.0736979, 0.0903276, 0.120898, 0.160797, 0.226311, 0.335766, 0.518031, 0.821664", \
            "0.0806865, 0.103314, 0.119952, 0.150592, 0.190549, 0.256128, 0.365622, 0.547895, 0.851562", \
            "0.101815, 0.126373, 0.143488, 0.174249, 0.214115, 0.279631, 0.389104, 0.57136, 0.875019", \
            "0.130845, 0.158292, 0.176318, 0.20761, 0.247685, 0.313222, 0.422453, 0.604568, 0.908176", \
            "0.169686, 0.201182, 0.221188, 0.253636, 0.29374, 0.359095, 0.468469, 0.650473, 0.953756", \
            "0.220739, 0.257315, 0.280973, 0.316904, 0.358333, 0.424005, 0.533159, 0.714995, 1.01844", \
            "0.286831, 0.329289, 0.358198, 0.401275, 0.447262, 0.515787, 0.627293, 0.81098, 1.11467" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0132804, 0.0322028, 0.0506722, 0.0887101, 0.140781, 0.227649, 0.373502, 0.616682, 1.02195", \
            "0.0148703, 0.0327999, 0.050972, 0.0888035, 0.140807, 0.227665, 0.373511, 0.61668, 1.02195", \
            "0.019088, 0.0361869, 0.0532326, 0.0898105, 0.141132, 0.2277, 0.37351, 0.616662, 1.02196", \
            "0.0257467, 0.0423296, 0.058089, 0.0930441, 0.14322, 0.228766, 0.373888, 0.616681, 1.02202", \
            "0.0359759, 0.0528443, 0.0671885, 0.0990096, 0.146919, 0.231186, 0.375521, 0.617742, 1.02233", \
            "0.051793, 0.069873, 0.084117, 0.112651, 0.156576, 0.237077, 0.379049, 0.620229, 1.02392", \
            "0.076643, 0.096399, 0.112386, 0.140065, 0.179745, 0.255103, 0.392681, 0.62972, 1.02979" \
          );
        }
      }
    }
  }
}
