/* written by opal-drift characterize --corner typ_1p2V_3p3V_25C */
/* the antenna diodes (dantenna) of this pad were simulated with the transit time of their models set to zero, because the kit's models stall every pad transient in ngspice; method document, section Pads */
library (sg13g2_IOPadIn_typ_1p2V_3p3V_25C) {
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
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (iovdd, 3.3);
  voltage_map (vdd, 1.2);
  voltage_map (iovss, 0);
  voltage_map (vss, 0);
  operating_conditions (typ_1p2V_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p2V_3p3V_25C;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
    index_2 ("0.002, 0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
  }
  cell (sg13g2_IOPadIn) {
    area : 14400;
    pad_cell : true;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : iovdd;
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : vdd;
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : iovss;
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : vss;
    }
    pin (pad) {
      direction : input;
      is_pad : true;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      capacitance : 0.109723;
      rise_capacitance : 0.110402;
      fall_capacitance : 0.109044;
      max_transition : 3.5;
    }
    pin (p2c) {
      direction : output;
      function : "pad";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_capacitance : 0.24;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (delay_template_7x7) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.002, 0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.393306, 0.430688, 0.45783, 0.498159, 0.531174, 0.560985, 0.589091", \
            "0.440203, 0.47754, 0.504654, 0.544954, 0.577946, 0.607735, 0.635824", \
            "0.558679, 0.595978, 0.623065, 0.663332, 0.696301, 0.726074, 0.754153", \
            "0.621221, 0.658513, 0.685593, 0.725849, 0.758811, 0.788581, 0.816656", \
            "0.942127, 0.979404, 1.00647, 1.04668, 1.07962, 1.10937, 1.13744", \
            "1.59356, 1.63079, 1.6578, 1.69794, 1.73083, 1.76056, 1.78862", \
            "2.19032, 2.22775, 2.2549, 2.29517, 2.32809, 2.35781, 2.38585" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.002, 0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0953464, 0.123132, 0.147161, 0.189738, 0.231505, 0.273941, 0.317201", \
            "0.0951925, 0.123016, 0.147015, 0.189589, 0.231383, 0.273862, 0.317145", \
            "0.0950152, 0.122841, 0.146847, 0.189496, 0.231333, 0.273801, 0.317092", \
            "0.0949363, 0.12277, 0.146823, 0.189467, 0.231262, 0.273784, 0.317106", \
            "0.094875, 0.122711, 0.146757, 0.189434, 0.231332, 0.273797, 0.317132", \
            "0.095007, 0.123021, 0.147187, 0.189932, 0.231755, 0.274163, 0.317462", \
            "0.106727, 0.132396, 0.154893, 0.195403, 0.235824, 0.277391, 0.320063" \
          );
          ecsm_waveform (0) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.446589, 0.437246, 0.425054, 0.414331, 0.40384, 0.393306, 0.382528, 0.371178, 0.358536, 0.3419, 0.328344");
          }
          ecsm_waveform (1) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.496926, 0.485269, 0.469879, 0.456727, 0.443852, 0.430688, 0.416851, 0.401825, 0.384591, 0.362137, 0.345038");
          }
          ecsm_waveform (2) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.539072, 0.523857, 0.504535, 0.488655, 0.473373, 0.45783, 0.441485, 0.423687, 0.403218, 0.376696, 0.357063");
          }
          ecsm_waveform (3) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.609473, 0.587001, 0.559597, 0.538149, 0.51813, 0.498159, 0.477451, 0.455145, 0.429746, 0.397263, 0.373731");
          }
          ecsm_waveform (4) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.674106, 0.643981, 0.608036, 0.580668, 0.555675, 0.531174, 0.506164, 0.479628, 0.449907, 0.412476, 0.385775");
          }
          ecsm_waveform (5) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.73696, 0.698855, 0.654007, 0.620425, 0.590205, 0.560985, 0.531566, 0.500801, 0.46686, 0.424914, 0.395409");
          }
          ecsm_waveform (6) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.799147, 0.752887, 0.69888, 0.658856, 0.623206, 0.589091, 0.555124, 0.520063, 0.481959, 0.435685, 0.403587");
          }
          ecsm_waveform (7) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.493434, 0.484081, 0.471907, 0.461198, 0.450721, 0.440203, 0.429443, 0.418112, 0.405488, 0.388889, 0.375372");
          }
          ecsm_waveform (8) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.543731, 0.532079, 0.516696, 0.503554, 0.490691, 0.47754, 0.463719, 0.448714, 0.431497, 0.409063, 0.392045");
          }
          ecsm_waveform (9) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.585855, 0.570643, 0.55133, 0.53546, 0.520187, 0.504654, 0.488322, 0.470543, 0.450102, 0.423628, 0.404027");
          }
          ecsm_waveform (10) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.656238, 0.633767, 0.60637, 0.58493, 0.564918, 0.544954, 0.524254, 0.501968, 0.476606, 0.444178, 0.420616");
          }
          ecsm_waveform (11) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.720853, 0.690723, 0.65479, 0.627429, 0.60244, 0.577946, 0.552945, 0.526419, 0.496703, 0.459341, 0.432655");
          }
          ecsm_waveform (12) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.783686, 0.745592, 0.70075, 0.667165, 0.636949, 0.607735, 0.578319, 0.547565, 0.513634, 0.47173, 0.442244");
          }
          ecsm_waveform (13) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.845875, 0.799615, 0.745609, 0.705586, 0.669936, 0.635824, 0.601863, 0.566811, 0.52872, 0.48247, 0.45036");
          }
          ecsm_waveform (14) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.611844, 0.602492, 0.590323, 0.579635, 0.569176, 0.558679, 0.547936, 0.536636, 0.524027, 0.507476, 0.494018");
          }
          ecsm_waveform (15) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.662103, 0.650458, 0.635089, 0.621961, 0.609112, 0.595978, 0.582176, 0.567194, 0.550005, 0.527618, 0.510645");
          }
          ecsm_waveform (16) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.704207, 0.689001, 0.669701, 0.653842, 0.638583, 0.623065, 0.606751, 0.588993, 0.568576, 0.542154, 0.522617");
          }
          ecsm_waveform (17) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.774575, 0.75211, 0.724718, 0.703285, 0.683282, 0.663332, 0.64265, 0.620377, 0.595024, 0.562614, 0.539159");
          }
          ecsm_waveform (18) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.839178, 0.809063, 0.773125, 0.745768, 0.720785, 0.696301, 0.671306, 0.644811, 0.615095, 0.57773, 0.551056");
          }
          ecsm_waveform (19) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.902012, 0.863906, 0.819071, 0.785495, 0.755281, 0.726074, 0.696666, 0.665934, 0.632033, 0.590105, 0.560648");
          }
          ecsm_waveform (20) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.964188, 0.91793, 0.863924, 0.823905, 0.78826, 0.754153, 0.7202, 0.685157, 0.647084, 0.600838, 0.568776");
          }
          ecsm_waveform (21) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.674369, 0.66502, 0.652855, 0.642167, 0.631714, 0.621221, 0.610483, 0.599188, 0.586589, 0.570084, 0.556607");
          }
          ecsm_waveform (22) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.724615, 0.712975, 0.697612, 0.684488, 0.671643, 0.658513, 0.644715, 0.629736, 0.612563, 0.590205, 0.573203");
          }
          ecsm_waveform (23) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.766723, 0.75152, 0.732219, 0.716364, 0.701107, 0.685593, 0.669284, 0.651534, 0.631126, 0.604697, 0.585151");
          }
          ecsm_waveform (24) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.83708, 0.814619, 0.787227, 0.765798, 0.745798, 0.725849, 0.705168, 0.682908, 0.657561, 0.625152, 0.601696");
          }
          ecsm_waveform (25) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.901682, 0.871567, 0.83563, 0.808274, 0.783293, 0.758811, 0.733818, 0.707326, 0.677617, 0.640305, 0.613631");
          }
          ecsm_waveform (26) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.964509, 0.926416, 0.881571, 0.847998, 0.817786, 0.788581, 0.759176, 0.728441, 0.694536, 0.652632, 0.623168");
          }
          ecsm_waveform (27) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.02668, 0.980432, 0.926427, 0.886407, 0.850759, 0.816656, 0.782702, 0.74767, 0.709579, 0.663326, 0.631259");
          }
          ecsm_waveform (28) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("0.995229, 0.98589, 0.973735, 0.963056, 0.952612, 0.942127, 0.9314, 0.920111, 0.907536, 0.891015, 0.877558");
          }
          ecsm_waveform (29) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.04548, 1.03384, 1.01848, 1.00536, 0.992526, 0.979404, 0.965617, 0.950651, 0.933484, 0.911129, 0.894191");
          }
          ecsm_waveform (30) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.08757, 1.07237, 1.05307, 1.03722, 1.02197, 1.00647, 0.990171, 0.972427, 0.952033, 0.925614, 0.906079");
          }
          ecsm_waveform (31) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.1579, 1.13543, 1.10806, 1.08663, 1.06663, 1.04668, 1.026, 1.00374, 0.978411, 0.945996, 0.922478");
          }
          ecsm_waveform (32) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.22249, 1.19238, 1.15643, 1.12908, 1.1041, 1.07962, 1.05463, 1.02813, 0.998426, 0.961045, 0.934315");
          }
          ecsm_waveform (33) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.2853, 1.24719, 1.20236, 1.16879, 1.13857, 1.10937, 1.07997, 1.04924, 1.01533, 0.973393, 0.943884");
          }
          ecsm_waveform (34) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.34746, 1.30121, 1.24721, 1.20719, 1.17154, 1.13744, 1.10348, 1.06845, 1.03036, 0.984077, 0.951959");
          }
          ecsm_waveform (35) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.64669, 1.63735, 1.62519, 1.6145, 1.60406, 1.59356, 1.58283, 1.57152, 1.55893, 1.54234, 1.52879");
          }
          ecsm_waveform (36) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.69691, 1.68527, 1.6699, 1.65677, 1.64393, 1.63079, 1.61698, 1.60198, 1.58476, 1.56225, 1.54497");
          }
          ecsm_waveform (37) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.73896, 1.72376, 1.70445, 1.68859, 1.67332, 1.6578, 1.64147, 1.62368, 1.60321, 1.57657, 1.55665");
          }
          ecsm_waveform (38) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.80922, 1.78675, 1.75936, 1.73792, 1.71791, 1.69794, 1.67723, 1.65492, 1.62948, 1.59682, 1.57291");
          }
          ecsm_waveform (39) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.87375, 1.84361, 1.80768, 1.78032, 1.75533, 1.73083, 1.70582, 1.67927, 1.64947, 1.61185, 1.58475");
          }
          ecsm_waveform (40) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.93651, 1.89842, 1.85358, 1.82, 1.78978, 1.76056, 1.73114, 1.70036, 1.66636, 1.62426, 1.59438");
          }
          ecsm_waveform (41) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("1.99866, 1.95241, 1.89841, 1.85838, 1.82273, 1.78862, 1.75465, 1.71958, 1.68142, 1.63495, 1.60252");
          }
          ecsm_waveform (42) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("2.24576, 2.23631, 2.22393, 2.21289, 2.20184, 2.19032, 2.17816, 2.1651, 2.15013, 2.12959, 2.11146");
          }
          ecsm_waveform (43) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("2.29527, 2.28352, 2.26796, 2.25458, 2.24139, 2.22775, 2.21319, 2.19695, 2.17759, 2.15113, 2.12937");
          }
          ecsm_waveform (44) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("2.33709, 2.32181, 2.30235, 2.28631, 2.27079, 2.2549, 2.23804, 2.21939, 2.19727, 2.16692, 2.14268");
          }
          ecsm_waveform (45) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("2.40707, 2.38456, 2.35708, 2.33553, 2.31536, 2.29517, 2.27411, 2.25123, 2.22472, 2.18916, 2.16125");
          }
          ecsm_waveform (46) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("2.4714, 2.44126, 2.40527, 2.37784, 2.35274, 2.32809, 2.30283, 2.27585, 2.24525, 2.20544, 2.17471");
          }
          ecsm_waveform (47) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("2.53404, 2.49592, 2.45105, 2.41743, 2.38714, 2.35781, 2.3282, 2.2971, 2.26248, 2.21853, 2.1855");
          }
          ecsm_waveform (48) {
            index_1 ("0.06, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.14");
            values ("2.59607, 2.54981, 2.49579, 2.45574, 2.42004, 2.38585, 2.35174, 2.31642, 2.27772, 2.22975, 2.19465");
          }
        }
      }
    }
  }
}
