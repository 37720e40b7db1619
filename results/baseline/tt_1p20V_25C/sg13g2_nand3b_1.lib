/* written by opal-drift characterize --corner tt_1p20V_25C */
library (sg13g2_nand3b_1_tt_1p20V_25C) {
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
  lu_table_template (delay_template_8x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_template_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_nand3b_1) {
    area : 12.7008;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00279854;
      rise_capacitance : 0.00279853;
      fall_capacitance : 0.00279854;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00364998;
      rise_capacitance : 0.00369353;
      fall_capacitance : 0.00360643;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00363516;
      rise_capacitance : 0.00368457;
      fall_capacitance : 0.00358576;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!(!A_N&B&C)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0511124, 0.0680924, 0.0839494, 0.115085, 0.158172, 0.229287, 0.34823, 0.546422, 0.876771", \
            "0.067908, 0.0849171, 0.100872, 0.132127, 0.175282, 0.246437, 0.365413, 0.563674, 0.893998", \
            "0.083051, 0.10004, 0.116011, 0.147318, 0.190534, 0.261719, 0.380745, 0.578993, 0.909336", \
            "0.105919, 0.123362, 0.139443, 0.170786, 0.213958, 0.285151, 0.404169, 0.602393, 0.932787", \
            "0.138668, 0.157383, 0.173499, 0.204818, 0.248117, 0.319319, 0.438196, 0.636394, 0.966685", \
            "0.183056, 0.20514, 0.222029, 0.253263, 0.296274, 0.367362, 0.486404, 0.684435, 1.01457", \
            "0.241799, 0.269815, 0.289619, 0.322314, 0.365229, 0.436042, 0.554742, 0.752748, 1.08285", \
            "0.319516, 0.355736, 0.381287, 0.420124, 0.465228, 0.536708, 0.656089, 0.854386, 1.18425" \
          );
        }
        rise_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0204145, 0.0421187, 0.0643262, 0.108971, 0.171364, 0.274485, 0.447267, 0.735178, 1.2146", \
            "0.0205563, 0.0421591, 0.0643332, 0.109022, 0.171319, 0.274426, 0.447229, 0.734968, 1.21497", \
            "0.0215824, 0.0424179, 0.0644084, 0.108967, 0.17135, 0.274431, 0.446986, 0.734752, 1.215", \
            "0.0246263, 0.0440719, 0.0654071, 0.109426, 0.1715, 0.274385, 0.447124, 0.735143, 1.21484", \
            "0.0308503, 0.0476951, 0.0676926, 0.110827, 0.172364, 0.275075, 0.447413, 0.735219, 1.21509", \
            "0.0415215, 0.0561891, 0.0734795, 0.113714, 0.174108, 0.276448, 0.44845, 0.735571, 1.2152", \
            "0.05784, 0.072894, 0.087453, 0.122385, 0.178956, 0.278947, 0.450339, 0.737137, 1.21551", \
            "0.082365, 0.100592, 0.115268, 0.145026, 0.194723, 0.288826, 0.456932, 0.741365, 1.21897" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0744501, 0.109951, 0.143939, 0.210971, 0.303826, 0.45709, 0.713551, 1.14082, 1.85295", \
            "0.103981, 0.139254, 0.173458, 0.240867, 0.334019, 0.487522, 0.744146, 1.17157, 1.88377", \
            "0.125047, 0.160367, 0.194439, 0.261842, 0.355074, 0.508689, 0.765408, 1.19288, 1.9051", \
            "0.154346, 0.189424, 0.22349, 0.291054, 0.384158, 0.537754, 0.794511, 1.22205, 1.93435", \
            "0.192897, 0.228584, 0.26216, 0.329155, 0.422369, 0.576131, 0.832735, 1.26019, 1.97248", \
            "0.240455, 0.279594, 0.313244, 0.379474, 0.472054, 0.6254, 0.882162, 1.30963, 2.02169", \
            "0.295068, 0.341747, 0.37826, 0.445095, 0.53757, 0.69079, 0.947101, 1.37429, 2.0865" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0382997, 0.0824419, 0.126506, 0.214609, 0.337247, 0.540088, 0.879681, 1.44564, 2.38888", \
            "0.0386284, 0.0824716, 0.126525, 0.214627, 0.337273, 0.540058, 0.879654, 1.44552, 2.38874", \
            "0.0404213, 0.0832172, 0.126853, 0.214638, 0.337256, 0.540069, 0.879613, 1.44557, 2.38876", \
            "0.0438423, 0.0848577, 0.128169, 0.215501, 0.337701, 0.540121, 0.879684, 1.44546, 2.38863", \
            "0.0513776, 0.0885876, 0.130097, 0.216734, 0.338959, 0.541147, 0.880106, 1.4456, 2.38878", \
            "0.065274, 0.098599, 0.136398, 0.219673, 0.340587, 0.542523, 0.881393, 1.44643, 2.38908", \
            "0.087791, 0.120621, 0.153902, 0.230484, 0.347468, 0.547109, 0.88422, 1.44833, 2.39041" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0283719, 0.0449287, 0.060806, 0.0920499, 0.135237, 0.206427, 0.325495, 0.523774, 0.854126", \
            "0.0445944, 0.0614094, 0.0773872, 0.108759, 0.152054, 0.223312, 0.342412, 0.540737, 0.871124", \
            "0.0569551, 0.0780506, 0.0941615, 0.125585, 0.168917, 0.240242, 0.359354, 0.557664, 0.888111", \
            "0.0743037, 0.104047, 0.125695, 0.159135, 0.202519, 0.273885, 0.393048, 0.591423, 0.921845", \
            "0.0970168, 0.139794, 0.171351, 0.219381, 0.270013, 0.341611, 0.460813, 0.6592, 0.989587", \
            "0.124314, 0.18539, 0.231467, 0.302545, 0.377695, 0.472704, 0.596899, 0.795285, 1.12566", \
            "0.153564, 0.239388, 0.30531, 0.408992, 0.520595, 0.662767, 0.842556, 1.06731, 1.39798", \
            "0.177854, 0.296913, 0.389534, 0.537155, 0.699022, 0.909316, 1.17892, 1.51608, 1.93457" \
          );
        }
        rise_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02232, 0.0446696, 0.067029, 0.111725, 0.174094, 0.277274, 0.44992, 0.737678, 1.21765", \
            "0.0270174, 0.0457024, 0.0669736, 0.11172, 0.174111, 0.277271, 0.450068, 0.737683, 1.21748", \
            "0.0364824, 0.0520575, 0.0703846, 0.111975, 0.17406, 0.277263, 0.45012, 0.738128, 1.21747", \
            "0.0522985, 0.0709858, 0.0858055, 0.120472, 0.17627, 0.277267, 0.450029, 0.737698, 1.21744", \
            "0.0777127, 0.104684, 0.124128, 0.154817, 0.199597, 0.286669, 0.450392, 0.737971, 1.21806", \
            "0.116972, 0.157684, 0.186484, 0.229775, 0.2762, 0.344672, 0.480746, 0.742793, 1.21785", \
            "0.177785, 0.238527, 0.282131, 0.347455, 0.415209, 0.501453, 0.616273, 0.82683, 1.24205", \
            "0.274252, 0.363715, 0.428813, 0.527006, 0.629553, 0.758389, 0.920705, 1.12752, 1.45285" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0565426, 0.0912183, 0.124939, 0.191786, 0.284559, 0.437804, 0.694244, 1.12153, 1.83366", \
            "0.081315, 0.11654, 0.150671, 0.218098, 0.311315, 0.46491, 0.721628, 1.1491, 1.86135", \
            "0.099833, 0.14154, 0.176212, 0.243853, 0.33729, 0.491134, 0.748028, 1.17571, 1.88806", \
            "0.126644, 0.181522, 0.224224, 0.296291, 0.39, 0.544106, 0.801282, 1.22918, 1.9417", \
            "0.162328, 0.239123, 0.296871, 0.389089, 0.495198, 0.651095, 0.908579, 1.33673, 2.04947", \
            "0.21448, 0.319426, 0.399216, 0.525529, 0.665189, 0.854605, 1.12413, 1.55259, 2.2655", \
            "0.294603, 0.436237, 0.544641, 0.717713, 0.909771, 1.16496, 1.50897, 1.98396, 2.69924" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0381038, 0.082411, 0.126526, 0.21463, 0.337267, 0.540104, 0.879675, 1.44563, 2.38874", \
            "0.0416224, 0.0828699, 0.126546, 0.214628, 0.337283, 0.540067, 0.879641, 1.4455, 2.38882", \
            "0.0524845, 0.0903597, 0.130227, 0.214764, 0.337272, 0.540088, 0.879672, 1.44558, 2.38865", \
            "0.0736645, 0.114831, 0.15061, 0.226043, 0.340447, 0.540107, 0.879647, 1.4456, 2.38871", \
            "0.112398, 0.161389, 0.201673, 0.27383, 0.372662, 0.553882, 0.880667, 1.44563, 2.38877", \
            "0.174199, 0.238132, 0.289208, 0.374184, 0.477487, 0.63606, 0.925013, 1.45471, 2.38893", \
            "0.268548, 0.356824, 0.425901, 0.538464, 0.666804, 0.847411, 1.11831, 1.57523, 2.42951" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0309321, 0.047863, 0.0639678, 0.0955023, 0.138931, 0.210363, 0.329619, 0.52806, 0.858556", \
            "0.0476263, 0.0644131, 0.0806051, 0.112233, 0.155718, 0.227193, 0.346479, 0.544916, 0.875371", \
            "0.06165, 0.081314, 0.0974419, 0.12911, 0.172632, 0.244133, 0.363426, 0.561886, 0.892412", \
            "0.0817565, 0.10931, 0.129931, 0.162753, 0.206317, 0.277838, 0.397154, 0.595608, 0.92609", \
            "0.108754, 0.148309, 0.17824, 0.224574, 0.274051, 0.34568, 0.465011, 0.663472, 0.993997", \
            "0.142384, 0.198916, 0.242604, 0.310989, 0.384258, 0.477688, 0.601211, 0.799653, 1.13011", \
            "0.181073, 0.260401, 0.322879, 0.422638, 0.531263, 0.670853, 0.848594, 1.07186, 1.40254", \
            "0.22045, 0.330024, 0.417431, 0.559112, 0.716455, 0.922721, 1.1888, 1.52331, 1.93986" \
          );
        }
        rise_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0263077, 0.0486398, 0.0709938, 0.115733, 0.178196, 0.281304, 0.454336, 0.742426, 1.22241", \
            "0.0293392, 0.0491734, 0.0708915, 0.115728, 0.178106, 0.281453, 0.454328, 0.742429, 1.22246", \
            "0.0381572, 0.0545739, 0.0736418, 0.115913, 0.178097, 0.281367, 0.454314, 0.74243, 1.22212", \
            "0.0541678, 0.0724857, 0.087777, 0.123534, 0.180007, 0.281423, 0.454323, 0.742313, 1.22245", \
            "0.0801175, 0.106418, 0.125667, 0.156439, 0.202254, 0.290176, 0.454556, 0.742445, 1.22231", \
            "0.12042, 0.159875, 0.188258, 0.231326, 0.277652, 0.346947, 0.484302, 0.746908, 1.22228", \
            "0.181584, 0.241292, 0.284426, 0.349275, 0.416884, 0.502904, 0.61806, 0.829706, 1.24675", \
            "0.276803, 0.36519, 0.429731, 0.528319, 0.631306, 0.75999, 0.921921, 1.12898, 1.45628" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0614098, 0.0960474, 0.129746, 0.196584, 0.289349, 0.442575, 0.699005, 1.12633, 1.83836", \
            "0.0866936, 0.121581, 0.155654, 0.22303, 0.316215, 0.469798, 0.726504, 1.15398, 1.86618", \
            "0.105428, 0.144103, 0.178351, 0.245853, 0.33923, 0.493024, 0.749905, 1.17754, 1.88989", \
            "0.132493, 0.180061, 0.219996, 0.290951, 0.384516, 0.538536, 0.795665, 1.22356, 1.93608", \
            "0.166961, 0.232823, 0.284063, 0.369887, 0.47366, 0.629835, 0.887228, 1.31536, 2.02814", \
            "0.20932, 0.304473, 0.375824, 0.48932, 0.618459, 0.801172, 1.07126, 1.49954, 2.21242", \
            "0.274924, 0.405762, 0.504933, 0.661651, 0.834799, 1.06831, 1.39483, 1.86574, 2.58311" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0381184, 0.0823856, 0.126514, 0.214616, 0.337259, 0.540073, 0.879687, 1.4456, 2.38871", \
            "0.0395654, 0.0824567, 0.126491, 0.214628, 0.337262, 0.5401, 0.879663, 1.44556, 2.38889", \
            "0.0464998, 0.087111, 0.128716, 0.214674, 0.337255, 0.540089, 0.879576, 1.44551, 2.38873", \
            "0.0615108, 0.104268, 0.143313, 0.223039, 0.339925, 0.540115, 0.879642, 1.44557, 2.38874", \
            "0.0948073, 0.141514, 0.182467, 0.259617, 0.365335, 0.552256, 0.881166, 1.4456, 2.38879", \
            "0.159727, 0.2136, 0.259353, 0.341559, 0.44828, 0.618821, 0.919605, 1.45603, 2.38892", \
            "0.262386, 0.334163, 0.392434, 0.490497, 0.609507, 0.789485, 1.07624, 1.55847, 2.43005" \
          );
        }
      }
    }
  }
}
