/* written by opal-drift characterize --corner tt_1p20V_25C */
library (sg13g2_inv_1_tt_1p20V_25C) {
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
  lu_table_template (delay_template_8x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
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
      capacitance : 0.00374871;
      rise_capacitance : 0.00374751;
      fall_capacitance : 0.00374992;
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
        cell_rise (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0194015, 0.0277187, 0.0357737, 0.0515468, 0.08267, 0.125761, 0.196874, 0.315873, 0.514137, 0.844475", \
            "0.0318387, 0.0436979, 0.0521943, 0.0679349, 0.0991566, 0.142387, 0.213616, 0.332711, 0.531023, 0.861438", \
            "0.0393159, 0.055448, 0.0671177, 0.0847522, 0.115913, 0.159151, 0.230422, 0.349549, 0.547915, 0.878376", \
            "0.0492815, 0.0718755, 0.088432, 0.113489, 0.149523, 0.1927, 0.263953, 0.383116, 0.58149, 0.912009", \
            "0.0618444, 0.0934508, 0.117181, 0.15364, 0.206218, 0.259742, 0.33171, 0.450748, 0.64911, 0.979642", \
            "0.0765376, 0.120177, 0.153633, 0.206135, 0.283556, 0.362887, 0.461204, 0.586949, 0.785091, 1.11543", \
            "0.091653, 0.151171, 0.197447, 0.271267, 0.382834, 0.499861, 0.64659, 0.829987, 1.05748, 1.38775", \
            "0.103195, 0.183236, 0.246383, 0.348234, 0.504842, 0.67287, 0.888426, 1.16231, 1.50297, 1.92424" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010937, 0.021916, 0.0331147, 0.0555027, 0.100288, 0.162666, 0.265813, 0.438487, 0.726397, 1.20629", \
            "0.0203487, 0.0276918, 0.036166, 0.0560408, 0.100277, 0.162664, 0.265827, 0.438543, 0.726388, 1.20616", \
            "0.0280517, 0.0378368, 0.0450403, 0.0614236, 0.10119, 0.162665, 0.265804, 0.438516, 0.726459, 1.20623", \
            "0.0402994, 0.0541453, 0.064176, 0.0797177, 0.111894, 0.165949, 0.265773, 0.438498, 0.72636, 1.20623", \
            "0.0594427, 0.0797339, 0.0944496, 0.116631, 0.14917, 0.191793, 0.276912, 0.438969, 0.726462, 1.20614", \
            "0.0898585, 0.119041, 0.140835, 0.173928, 0.221337, 0.269999, 0.33769, 0.471882, 0.731819, 1.20629", \
            "0.139729, 0.180784, 0.212168, 0.260833, 0.332127, 0.404242, 0.493625, 0.609719, 0.818488, 1.23236", \
            "0.225596, 0.28162, 0.325629, 0.395331, 0.499721, 0.608153, 0.742845, 0.910104, 1.12055, 1.44514" \
          );
        }
        cell_fall (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018052, 0.0247731, 0.0311988, 0.0437486, 0.068494, 0.102777, 0.159374, 0.254071, 0.411843, 0.674746", \
            "0.0306584, 0.041028, 0.0484774, 0.0610558, 0.0859173, 0.120306, 0.176988, 0.271727, 0.429556, 0.692513", \
            "0.0387426, 0.0529667, 0.0632037, 0.078626, 0.10355, 0.137943, 0.194656, 0.289434, 0.447289, 0.710247", \
            "0.0501052, 0.0703266, 0.0849952, 0.107065, 0.138577, 0.173211, 0.229879, 0.324661, 0.482502, 0.745519", \
            "0.06551, 0.0944079, 0.115792, 0.148315, 0.19476, 0.241658, 0.30107, 0.395676, 0.553417, 0.81642", \
            "0.085756, 0.126558, 0.157363, 0.20508, 0.274421, 0.344737, 0.431204, 0.538836, 0.69619, 0.958815", \
            "0.111701, 0.168372, 0.21192, 0.280478, 0.38241, 0.487741, 0.618327, 0.78015, 0.979356, 1.24471", \
            "0.14454, 0.221906, 0.282311, 0.378811, 0.52492, 0.67929, 0.874495, 1.11945, 1.42109, 1.79087" \
          );
        }
        fall_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00819273, 0.0161781, 0.024494, 0.0411165, 0.0743889, 0.12072, 0.197342, 0.325604, 0.539412, 0.895846", \
            "0.0165956, 0.022289, 0.0280261, 0.0420997, 0.0743801, 0.120694, 0.197301, 0.325642, 0.539425, 0.895779", \
            "0.0237369, 0.0314389, 0.0371399, 0.0480547, 0.0760586, 0.120719, 0.197343, 0.325638, 0.539481, 0.895835", \
            "0.0354361, 0.04657, 0.0544541, 0.0665443, 0.088095, 0.125812, 0.197557, 0.325605, 0.539472, 0.895874", \
            "0.05424, 0.0710466, 0.082876, 0.100379, 0.125541, 0.154268, 0.212541, 0.327977, 0.539394, 0.895816", \
            "0.0845375, 0.109713, 0.127799, 0.154651, 0.192154, 0.229934, 0.278094, 0.367792, 0.550681, 0.895701", \
            "0.134589, 0.17142, 0.1985, 0.239425, 0.297381, 0.354812, 0.424613, 0.512867, 0.649736, 0.936658", \
            "0.220715, 0.272825, 0.31237, 0.373427, 0.461582, 0.550701, 0.658431, 0.789833, 0.952444, 1.17175" \
          );
        }
      }
    }
  }
}
