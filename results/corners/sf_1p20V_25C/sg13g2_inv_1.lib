/* written by opal-drift characterize --corner sf_1p20V_25C */
library (sg13g2_inv_1_sf_1p20V_25C) {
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
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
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
      capacitance : 0.00376208;
      rise_capacitance : 0.0037621;
      fall_capacitance : 0.00376207;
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
        cell_rise (delay_template_10x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180063, 0.0216999, 0.0253183, 0.0324046, 0.046304, 0.0737513, 0.111784, 0.174559, 0.279605, 0.45462, 0.746223", \
            "0.028574, 0.0349655, 0.0401281, 0.0484359, 0.0623291, 0.0898769, 0.128015, 0.190887, 0.29599, 0.471056, 0.762741", \
            "0.0342079, 0.0429257, 0.0499863, 0.0613622, 0.0785357, 0.106193, 0.144353, 0.207266, 0.312412, 0.487485, 0.779231", \
            "0.0405444, 0.0527394, 0.0627253, 0.0789319, 0.103391, 0.138417, 0.176949, 0.239885, 0.345065, 0.520204, 0.811952", \
            "0.0459596, 0.0628943, 0.0770217, 0.100314, 0.136044, 0.1874, 0.239464, 0.305595, 0.410804, 0.585936, 0.8777", \
            "0.0463884, 0.0696894, 0.0893494, 0.122246, 0.173834, 0.249722, 0.327297, 0.423098, 0.542674, 0.718008, 1.00973", \
            "0.04117, 0.0691174, 0.0928107, 0.132694, 0.195883, 0.290325, 0.388172, 0.509617, 0.66072, 0.849906, 1.14176", \
            "0.033187, 0.064904, 0.091871, 0.137427, 0.210061, 0.319671, 0.434495, 0.578126, 0.757103, 0.978107, 1.27383", \
            "0.01263, 0.050293, 0.082543, 0.137311, 0.22521, 0.359354, 0.501906, 0.682768, 0.910056, 1.19063, 1.53683", \
            "-0.011654, 0.030886, 0.067327, 0.129583, 0.229908, 0.383995, 0.549137, 0.760724, 1.02921, 1.36207, 1.77195" \
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0101103, 0.0144948, 0.0194715, 0.0293633, 0.0492098, 0.0889313, 0.144223, 0.235651, 0.388807, 0.644019, 1.06866", \
            "0.0198534, 0.0237449, 0.0267109, 0.0336966, 0.050535, 0.0889005, 0.144205, 0.235642, 0.388795, 0.643798, 1.06895", \
            "0.027465, 0.032631, 0.0368511, 0.0438066, 0.057297, 0.0909768, 0.144224, 0.235656, 0.388654, 0.643509, 1.06916", \
            "0.0396408, 0.0470239, 0.0530318, 0.0626426, 0.0775059, 0.104365, 0.150113, 0.235931, 0.388664, 0.643909, 1.06932", \
            "0.058637, 0.0695355, 0.0782935, 0.0927354, 0.113876, 0.144934, 0.181193, 0.252625, 0.391378, 0.643583, 1.06884", \
            "0.0886341, 0.104314, 0.117397, 0.138494, 0.170726, 0.216286, 0.262757, 0.323433, 0.435181, 0.656746, 1.0691", \
            "0.114297, 0.133569, 0.149318, 0.175897, 0.216559, 0.274803, 0.333441, 0.406457, 0.506798, 0.701143, 1.08004", \
            "0.137908, 0.159876, 0.178121, 0.209049, 0.256489, 0.32624, 0.395604, 0.481327, 0.590658, 0.764316, 1.11445", \
            "0.181515, 0.2077, 0.230243, 0.26795, 0.326843, 0.414258, 0.503557, 0.612869, 0.74854, 0.922259, 1.22434", \
            "0.222574, 0.252222, 0.277474, 0.320676, 0.389238, 0.491305, 0.597243, 0.727796, 0.888637, 1.08915, 1.36867" \
          );
        }
        cell_fall (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192197, 0.0268133, 0.0340683, 0.0481957, 0.0760017, 0.114501, 0.178026, 0.28429, 0.461348, 0.756429", \
            "0.0333121, 0.0439302, 0.0515861, 0.0657418, 0.0937133, 0.13235, 0.195988, 0.30236, 0.479469, 0.774576", \
            "0.0430134, 0.0574662, 0.0679338, 0.083767, 0.111672, 0.150331, 0.214028, 0.320425, 0.497597, 0.792756", \
            "0.0577001, 0.0780664, 0.0929364, 0.115444, 0.147779, 0.186327, 0.249994, 0.356425, 0.533602, 0.82875", \
            "0.0799352, 0.108854, 0.130339, 0.163208, 0.210464, 0.25853, 0.322735, 0.428997, 0.606137, 0.901259", \
            "0.114022, 0.154667, 0.185454, 0.233307, 0.303254, 0.37463, 0.462997, 0.575429, 0.752085, 1.04696", \
            "0.16796, 0.22422, 0.267549, 0.335935, 0.437982, 0.544008, 0.676241, 0.841168, 1.04551, 1.33937", \
            "0.256835, 0.333614, 0.393614, 0.48952, 0.635135, 0.789463, 0.985474, 1.23293, 1.53945, 1.91794" \
          );
        }
        fall_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00875514, 0.0178639, 0.0270655, 0.0454752, 0.0822817, 0.13357, 0.218365, 0.360365, 0.597028, 0.991494", \
            "0.0167885, 0.0227823, 0.0296163, 0.0458992, 0.0822906, 0.133563, 0.218374, 0.360396, 0.597026, 0.991529", \
            "0.023894, 0.0318296, 0.0376388, 0.0506261, 0.0830833, 0.133564, 0.218377, 0.360353, 0.597051, 0.991511", \
            "0.0354465, 0.0468018, 0.0549654, 0.0674618, 0.0926447, 0.136513, 0.218384, 0.360391, 0.597024, 0.99147", \
            "0.0539951, 0.0709918, 0.0831016, 0.101124, 0.12718, 0.160178, 0.228521, 0.361042, 0.597084, 0.991434", \
            "0.083841, 0.109064, 0.127428, 0.154782, 0.193337, 0.232321, 0.284806, 0.391039, 0.602443, 0.991508", \
            "0.133137, 0.169872, 0.197058, 0.238403, 0.297348, 0.356291, 0.428453, 0.519873, 0.682006, 1.01615", \
            "0.217912, 0.269691, 0.309025, 0.370315, 0.459271, 0.549401, 0.659716, 0.795459, 0.963509, 1.21285" \
          );
        }
      }
    }
  }
}
