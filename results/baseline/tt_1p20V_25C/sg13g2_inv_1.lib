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
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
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
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0194014, 0.0277142, 0.035768, 0.0515381, 0.0826484, 0.125732, 0.196835, 0.315788, 0.513976, 0.844248", \
            "0.0318404, 0.0437014, 0.0521962, 0.0679264, 0.099145, 0.142355, 0.213572, 0.332612, 0.530861, 0.861172", \
            "0.0393169, 0.0554496, 0.0671209, 0.0847568, 0.115901, 0.159119, 0.230382, 0.349472, 0.547764, 0.878105", \
            "0.0492812, 0.0718758, 0.0884279, 0.113494, 0.149532, 0.192679, 0.263915, 0.383029, 0.581359, 0.911739", \
            "0.0618468, 0.093454, 0.11719, 0.153645, 0.206236, 0.259763, 0.331693, 0.45068, 0.648978, 0.979359", \
            "0.0765378, 0.120181, 0.153623, 0.20615, 0.283545, 0.362882, 0.461234, 0.586959, 0.785007, 1.11521", \
            "0.091656, 0.151162, 0.197447, 0.271284, 0.382807, 0.499877, 0.64662, 0.830016, 1.05757, 1.38758", \
            "0.103213, 0.183241, 0.246353, 0.348246, 0.504842, 0.672881, 0.888426, 1.1624, 1.50304, 1.92436" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0109365, 0.0219142, 0.0331015, 0.0554776, 0.100233, 0.162574, 0.265677, 0.438316, 0.726047, 1.2056", \
            "0.0203615, 0.0276991, 0.0361725, 0.0560619, 0.100251, 0.162582, 0.265684, 0.438319, 0.726049, 1.2056", \
            "0.0280627, 0.0378671, 0.045056, 0.0614509, 0.101173, 0.162595, 0.265697, 0.438322, 0.726052, 1.2056", \
            "0.0403052, 0.0541721, 0.0642232, 0.0797338, 0.111908, 0.166018, 0.265746, 0.438352, 0.726064, 1.20561", \
            "0.0594674, 0.0797643, 0.0944507, 0.116688, 0.149279, 0.191896, 0.277033, 0.438966, 0.726132, 1.20565", \
            "0.0898875, 0.119104, 0.14086, 0.174046, 0.221438, 0.270155, 0.337839, 0.472119, 0.732021, 1.20574", \
            "0.139747, 0.180864, 0.212131, 0.260973, 0.332207, 0.404413, 0.493792, 0.609977, 0.8188, 1.23259", \
            "0.225621, 0.281624, 0.325603, 0.395449, 0.499836, 0.608412, 0.743092, 0.910292, 1.12116, 1.44565" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180522, 0.0247704, 0.031196, 0.0437419, 0.0684838, 0.102762, 0.159347, 0.254025, 0.411776, 0.674667", \
            "0.0306591, 0.0410299, 0.0484789, 0.0610525, 0.0859038, 0.120288, 0.176959, 0.271697, 0.429488, 0.692405", \
            "0.0387406, 0.052967, 0.0632065, 0.0786289, 0.103541, 0.137923, 0.194625, 0.2894, 0.447218, 0.710153", \
            "0.0501049, 0.0703259, 0.0849957, 0.107072, 0.138579, 0.173203, 0.229835, 0.324613, 0.482447, 0.745402", \
            "0.0655136, 0.094411, 0.1158, 0.148311, 0.194762, 0.241674, 0.301068, 0.395597, 0.553354, 0.816272", \
            "0.0857543, 0.12655, 0.157354, 0.205095, 0.274436, 0.344729, 0.431226, 0.538845, 0.696097, 0.958631", \
            "0.111716, 0.168379, 0.211918, 0.280493, 0.382396, 0.487766, 0.618352, 0.780162, 0.979321, 1.24464", \
            "0.144552, 0.221896, 0.282318, 0.378783, 0.524917, 0.679309, 0.874527, 1.11946, 1.42108, 1.79095" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00819268, 0.0161782, 0.0244876, 0.0411046, 0.074344, 0.120644, 0.197219, 0.325438, 0.539138, 0.895303", \
            "0.016605, 0.0222954, 0.0280304, 0.0421136, 0.0743698, 0.120661, 0.197228, 0.325444, 0.539141, 0.895306", \
            "0.0237471, 0.0314522, 0.0371487, 0.0480655, 0.0760773, 0.120694, 0.197242, 0.325457, 0.539149, 0.895307", \
            "0.0354526, 0.0465916, 0.0544865, 0.0665509, 0.088121, 0.125851, 0.197563, 0.325489, 0.539172, 0.895317", \
            "0.0542584, 0.0710639, 0.0829046, 0.100427, 0.125623, 0.154297, 0.212594, 0.327986, 0.539224, 0.895377", \
            "0.0845649, 0.109738, 0.127809, 0.154705, 0.192225, 0.229988, 0.278236, 0.367856, 0.55091, 0.895556", \
            "0.1346, 0.17144, 0.198543, 0.239538, 0.297513, 0.35495, 0.424854, 0.513085, 0.649867, 0.936982", \
            "0.220775, 0.272866, 0.312428, 0.373371, 0.461669, 0.550726, 0.658713, 0.79018, 0.952779, 1.1719" \
          );
        }
      }
    }
  }
}
