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
            "0.0318407, 0.0437017, 0.0521961, 0.0679262, 0.099145, 0.142355, 0.213572, 0.332612, 0.530861, 0.861172", \
            "0.039317, 0.0554508, 0.0671213, 0.0847566, 0.115901, 0.159119, 0.230382, 0.349472, 0.547764, 0.878105", \
            "0.0492815, 0.071876, 0.0884289, 0.113494, 0.149532, 0.192679, 0.263915, 0.383029, 0.581359, 0.911739", \
            "0.0618468, 0.0934528, 0.117192, 0.153648, 0.206231, 0.259762, 0.331693, 0.45068, 0.648978, 0.979359", \
            "0.0765395, 0.120179, 0.153623, 0.206146, 0.283547, 0.362892, 0.46124, 0.586958, 0.785007, 1.11521", \
            "0.091655, 0.151162, 0.197448, 0.271282, 0.382806, 0.499872, 0.646609, 0.830019, 1.05757, 1.38758", \
            "0.1032, 0.18324, 0.246355, 0.348248, 0.504839, 0.672871, 0.888415, 1.1624, 1.50306, 1.92435" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0109366, 0.0219142, 0.0331015, 0.0554776, 0.100233, 0.162574, 0.265677, 0.438316, 0.726047, 1.2056", \
            "0.020363, 0.0276991, 0.036175, 0.0560606, 0.100251, 0.162582, 0.265684, 0.438319, 0.726049, 1.2056", \
            "0.028063, 0.0378684, 0.0450582, 0.0614507, 0.101173, 0.162595, 0.265697, 0.438322, 0.726052, 1.2056", \
            "0.0403037, 0.0541735, 0.0642232, 0.0797406, 0.111902, 0.166018, 0.265746, 0.438352, 0.726064, 1.20561", \
            "0.0594674, 0.0797675, 0.0944531, 0.116673, 0.149275, 0.1919, 0.277037, 0.438966, 0.726132, 1.20565", \
            "0.0898839, 0.119102, 0.140859, 0.174053, 0.221428, 0.27013, 0.337859, 0.47213, 0.732021, 1.20574", \
            "0.139755, 0.180859, 0.212133, 0.260975, 0.332192, 0.404427, 0.493704, 0.61003, 0.81883, 1.23264", \
            "0.225663, 0.281628, 0.325577, 0.395452, 0.499834, 0.608424, 0.743119, 0.910248, 1.12117, 1.44559" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180521, 0.0247705, 0.031196, 0.0437419, 0.0684838, 0.102762, 0.159347, 0.254025, 0.411776, 0.674667", \
            "0.0306599, 0.0410292, 0.0484788, 0.0610524, 0.0859038, 0.120288, 0.176959, 0.271697, 0.429488, 0.692405", \
            "0.0387406, 0.0529678, 0.0632044, 0.0786292, 0.10354, 0.137923, 0.194625, 0.2894, 0.447218, 0.710153", \
            "0.0501048, 0.0703234, 0.0849938, 0.10707, 0.138575, 0.173203, 0.229835, 0.324613, 0.482447, 0.745402", \
            "0.065513, 0.0944143, 0.115804, 0.148311, 0.194758, 0.241672, 0.301068, 0.395597, 0.553354, 0.816272", \
            "0.0857513, 0.12655, 0.157353, 0.205091, 0.274433, 0.344731, 0.431209, 0.538846, 0.696097, 0.958631", \
            "0.111718, 0.168383, 0.211921, 0.280497, 0.382389, 0.487782, 0.618375, 0.78019, 0.979324, 1.24464", \
            "0.144548, 0.221891, 0.282297, 0.378782, 0.524922, 0.679302, 0.874509, 1.11949, 1.42106, 1.79088" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00819303, 0.0161781, 0.0244876, 0.0411046, 0.074344, 0.120644, 0.197219, 0.325438, 0.539138, 0.895303", \
            "0.016602, 0.0222946, 0.0280281, 0.0421135, 0.0743698, 0.120661, 0.197228, 0.325444, 0.539141, 0.895306", \
            "0.0237471, 0.0314474, 0.0371565, 0.0480708, 0.0760781, 0.120694, 0.197242, 0.325457, 0.539149, 0.895307", \
            "0.0354524, 0.0465925, 0.0544884, 0.0665707, 0.0881179, 0.125856, 0.197563, 0.325489, 0.539172, 0.895317", \
            "0.0542576, 0.0710695, 0.0829089, 0.100423, 0.125628, 0.15428, 0.212579, 0.327954, 0.539224, 0.895377", \
            "0.0845517, 0.109739, 0.1278, 0.154701, 0.192224, 0.229935, 0.278258, 0.36787, 0.55088, 0.895556", \
            "0.1346, 0.171447, 0.198542, 0.239538, 0.297501, 0.354961, 0.424894, 0.513086, 0.649882, 0.93694", \
            "0.220762, 0.272796, 0.312394, 0.373365, 0.461703, 0.55071, 0.658702, 0.790276, 0.952888, 1.17193" \
          );
        }
      }
    }
  }
}
