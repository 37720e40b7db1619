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
            "0.0194002, 0.027717, 0.0357697, 0.0515436, 0.0826689, 0.125763, 0.196872, 0.315855, 0.514129, 0.844512", \
            "0.0318387, 0.0436979, 0.0521905, 0.0679283, 0.0991472, 0.142361, 0.213612, 0.332697, 0.530944, 0.86141", \
            "0.0393158, 0.055448, 0.0671176, 0.0847521, 0.115906, 0.159131, 0.230393, 0.349546, 0.547912, 0.878306", \
            "0.0492814, 0.0718756, 0.0884323, 0.113489, 0.149523, 0.192683, 0.263921, 0.383047, 0.581418, 0.911971", \
            "0.0618444, 0.0934507, 0.117181, 0.15364, 0.206217, 0.259741, 0.331697, 0.450697, 0.649025, 0.979561", \
            "0.0765374, 0.120177, 0.153633, 0.206135, 0.283556, 0.362887, 0.461204, 0.586913, 0.785053, 1.11528", \
            "0.091654, 0.151171, 0.197447, 0.271267, 0.382834, 0.499861, 0.64659, 0.829987, 1.05748, 1.38762", \
            "0.103195, 0.183236, 0.246382, 0.348234, 0.504842, 0.672871, 0.888426, 1.16231, 1.50297, 1.92424" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0109339, 0.0219136, 0.033106, 0.0554988, 0.100285, 0.162666, 0.265813, 0.43853, 0.72645, 1.20621", \
            "0.0203489, 0.0276887, 0.0361534, 0.056028, 0.100251, 0.162655, 0.265773, 0.438477, 0.726435, 1.20629", \
            "0.0280519, 0.037837, 0.0450293, 0.0614159, 0.101162, 0.162646, 0.265793, 0.438566, 0.726453, 1.20614", \
            "0.0402994, 0.0541455, 0.0641759, 0.0797177, 0.111876, 0.165904, 0.265747, 0.438516, 0.726438, 1.20607", \
            "0.0594428, 0.0797341, 0.0944498, 0.116631, 0.149171, 0.191791, 0.276873, 0.438918, 0.726277, 1.20611", \
            "0.0898588, 0.11904, 0.140835, 0.173929, 0.221338, 0.270001, 0.33762, 0.471728, 0.731702, 1.20598", \
            "0.139726, 0.180783, 0.212168, 0.260833, 0.332127, 0.404241, 0.493626, 0.609722, 0.818226, 1.23203", \
            "0.225594, 0.281624, 0.325629, 0.395331, 0.499722, 0.608154, 0.742847, 0.910104, 1.12055, 1.44481" \
          );
        }
        cell_fall (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180515, 0.0247726, 0.031198, 0.043745, 0.068494, 0.102779, 0.159373, 0.254051, 0.411841, 0.674754", \
            "0.0306584, 0.041028, 0.0484773, 0.0610547, 0.0859129, 0.120296, 0.176971, 0.271739, 0.429561, 0.69251", \
            "0.0387425, 0.0529668, 0.0632036, 0.0786259, 0.10355, 0.137935, 0.194644, 0.289439, 0.447261, 0.710262", \
            "0.0501053, 0.0703265, 0.084995, 0.107065, 0.138577, 0.173212, 0.229868, 0.324633, 0.482495, 0.745469", \
            "0.06551, 0.0944077, 0.115792, 0.148315, 0.19476, 0.241657, 0.301059, 0.395665, 0.553375, 0.816333", \
            "0.0857561, 0.126557, 0.157363, 0.20508, 0.274422, 0.344738, 0.431204, 0.538836, 0.696168, 0.958753", \
            "0.111702, 0.168372, 0.21192, 0.280477, 0.38241, 0.487741, 0.618326, 0.780149, 0.979355, 1.24466", \
            "0.14454, 0.221906, 0.282312, 0.378812, 0.524921, 0.67929, 0.874495, 1.11945, 1.42109, 1.79087" \
          );
        }
        fall_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00819238, 0.0161744, 0.0244846, 0.0411168, 0.074373, 0.120695, 0.19734, 0.325642, 0.539478, 0.895826", \
            "0.0165959, 0.0222892, 0.0280262, 0.0420836, 0.0743582, 0.120697, 0.197341, 0.325577, 0.5394, 0.895775", \
            "0.0237369, 0.0314392, 0.0371397, 0.0480388, 0.0760323, 0.12067, 0.197273, 0.325591, 0.53948, 0.895765", \
            "0.0354362, 0.04657, 0.0544546, 0.0665444, 0.0880684, 0.125773, 0.197512, 0.325534, 0.539478, 0.895876", \
            "0.0542402, 0.0710472, 0.0828764, 0.100379, 0.12554, 0.15424, 0.212464, 0.327905, 0.539263, 0.895649", \
            "0.0845374, 0.109714, 0.127799, 0.154651, 0.192159, 0.229935, 0.278093, 0.367732, 0.550541, 0.895507", \
            "0.134589, 0.17142, 0.1985, 0.239425, 0.297381, 0.354812, 0.424613, 0.512867, 0.649731, 0.936289", \
            "0.220722, 0.272825, 0.31237, 0.373428, 0.461583, 0.550701, 0.658432, 0.789836, 0.952449, 1.17176" \
          );
        }
      }
    }
  }
}
