/* written by `opxtalk all` (opxtalk.liberty.library_text); do not edit */
library (opxtalk_fast_1p32V_3p6V_m40C) {
  comment : "sg13g2_io pads characterised by opxtalk on the repaired kit netlist";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  voltage_map (vdd, 1.32);
  voltage_map (vss, 0);
  voltage_map (iovdd, 3.6);
  voltage_map (iovss, 0);
  operating_conditions (fast_1p32V_3p6V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fast_1p32V_3p6V_m40C;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  lu_table_template (delay_IOPadOut16mA_c2p_pad) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 2.5");
    index_2 ("0.1, 0.2, 0.5, 1, 2, 5, 10, 20");
  }
  power_lut_template (energy_IOPadOut16mA_c2p_pad) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 2.5");
    index_2 ("0.1, 0.2, 0.5, 1, 2, 5, 10, 20");
  }
  lu_table_template (delay_IOPadIn_pad_p2c) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5, 2, 4, 8");
    index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.035, 0.05, 0.075, 0.1, 0.175, 0.25");
  }
  power_lut_template (energy_IOPadIn_pad_p2c) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5, 2, 4, 8");
    index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.035, 0.05, 0.075, 0.1, 0.175, 0.25");
  }
  cell (sg13g2_IOPadOut16mA) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : vdd;
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : vss;
    }
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : iovdd;
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : iovss;
    }
    leakage_power () {
      when : "!c2p";
      related_pg_pin : vdd;
      value : 688.475;
    }
    leakage_power () {
      when : "!c2p";
      related_pg_pin : iovdd;
      value : 1120.43;
    }
    leakage_power () {
      when : "c2p";
      related_pg_pin : vdd;
      value : 1328.73;
    }
    leakage_power () {
      when : "c2p";
      related_pg_pin : iovdd;
      value : 819.538;
    }
    cell_leakage_power : 1978.59;
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0426525;
      rise_capacitance : 0.0426499;
      fall_capacitance : 0.042655;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_capacitance : 20;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_IOPadOut16mA_c2p_pad) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 2.5");
          index_2 ("0.1, 0.2, 0.5, 1, 2, 5, 10, 20");
          values ( \
            "0.761436, 0.789253, 0.852931, 0.930288, 1.04534, 1.30629, 1.6912, 2.44347",  \
            "0.771276, 0.799093, 0.86278, 0.940134, 1.05519, 1.31613, 1.70104, 2.45331",  \
            "0.790907, 0.818733, 0.882405, 0.959756, 1.0748, 1.33575, 1.72066, 2.47294",  \
            "0.832692, 0.86052, 0.924215, 1.00159, 1.11665, 1.37757, 1.76248, 2.51475",  \
            "0.915459, 0.943275, 1.00696, 1.0843, 1.19935, 1.4603, 1.84521, 2.59748",  \
            "1.07153, 1.09934, 1.16302, 1.24039, 1.35545, 1.61638, 2.0013, 2.75357",  \
            "1.36342, 1.39124, 1.45492, 1.53228, 1.64734, 1.90828, 2.2932, 3.04547",  \
            "1.67313, 1.70094, 1.76461, 1.84197, 1.95704, 2.21799, 2.6029, 3.35518" \
          );
        }
        rise_transition (delay_IOPadOut16mA_c2p_pad) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 2.5");
          index_2 ("0.1, 0.2, 0.5, 1, 2, 5, 10, 20");
          values ( \
            "0.146835, 0.178781, 0.252273, 0.343991, 0.49547, 0.926629, 1.67077, 3.20361",  \
            "0.146848, 0.178778, 0.252273, 0.343993, 0.495455, 0.926623, 1.67077, 3.20361",  \
            "0.146853, 0.17882, 0.25227, 0.343993, 0.495452, 0.926621, 1.67077, 3.20361",  \
            "0.146843, 0.178772, 0.252265, 0.343994, 0.495473, 0.926621, 1.67077, 3.20361",  \
            "0.146848, 0.178778, 0.252315, 0.343973, 0.495473, 0.92662, 1.67078, 3.20361",  \
            "0.146898, 0.178783, 0.252274, 0.343994, 0.495447, 0.926627, 1.67077, 3.20361",  \
            "0.146849, 0.17878, 0.252319, 0.344001, 0.495481, 0.926635, 1.67078, 3.20361",  \
            "0.146895, 0.178892, 0.252327, 0.344023, 0.495462, 0.926633, 1.67078, 3.20361" \
          );
        }
        cell_fall (delay_IOPadOut16mA_c2p_pad) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 2.5");
          index_2 ("0.1, 0.2, 0.5, 1, 2, 5, 10, 20");
          values ( \
            "0.592257, 0.605256, 0.639788, 0.690007, 0.777642, 1.00108, 1.35514, 2.09259",  \
            "0.598884, 0.611871, 0.64641, 0.696623, 0.784253, 1.0077, 1.36176, 2.0992",  \
            "0.605762, 0.61875, 0.653286, 0.703502, 0.791137, 1.01458, 1.36862, 2.10605",  \
            "0.614018, 0.627013, 0.661553, 0.711758, 0.799395, 1.02283, 1.37687, 2.11428",  \
            "0.624253, 0.637251, 0.67177, 0.721982, 0.80963, 1.03306, 1.38707, 2.12445",  \
            "0.641365, 0.654358, 0.688881, 0.739079, 0.82672, 1.05016, 1.40413, 2.14148",  \
            "0.67576, 0.68876, 0.72329, 0.7735, 0.86113, 1.08457, 1.43858, 2.17595",  \
            "0.70989, 0.72288, 0.75742, 0.80764, 0.89527, 1.11871, 1.47278, 2.21023" \
          );
        }
        fall_transition (delay_IOPadOut16mA_c2p_pad) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 2.5");
          index_2 ("0.1, 0.2, 0.5, 1, 2, 5, 10, 20");
          values ( \
            "0.36811, 0.370269, 0.384215, 0.428323, 0.53229, 0.89243, 1.56925, 2.98757",  \
            "0.368173, 0.370323, 0.384258, 0.428355, 0.53232, 0.89246, 1.56927, 2.98757",  \
            "0.368256, 0.370395, 0.384338, 0.428433, 0.532386, 0.89249, 1.5693, 2.98759",  \
            "0.368421, 0.370568, 0.384506, 0.428569, 0.532482, 0.89257, 1.56935, 2.98761",  \
            "0.368605, 0.370764, 0.384652, 0.428716, 0.532622, 0.89267, 1.56941, 2.98764",  \
            "0.368942, 0.371095, 0.384975, 0.428977, 0.53286, 0.89283, 1.56953, 2.98769",  \
            "0.36868, 0.37082, 0.38476, 0.42876, 0.53268, 0.89269, 1.56943, 2.98765",  \
            "0.36808, 0.37023, 0.3842, 0.42829, 0.53227, 0.89241, 1.56924, 2.98756" \
          );
        }
      }
      internal_power () {
        related_pin : "c2p";
        related_pg_pin : iovdd;
        rise_power (energy_IOPadOut16mA_c2p_pad) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 2.5");
          index_2 ("0.1, 0.2, 0.5, 1, 2, 5, 10, 20");
          values ( \
            "6.03356, 5.98017, 5.89874, 5.85111, 5.84585, 5.90939, 5.97346, 6.02313",  \
            "6.03316, 5.97978, 5.89834, 5.85072, 5.84546, 5.90903, 5.9731, 6.02277",  \
            "6.0382, 5.98485, 5.90338, 5.85579, 5.85053, 5.91443, 5.97814, 6.02781",  \
            "6.05386, 6.00051, 5.91908, 5.87152, 5.8663, 5.92991, 5.99398, 6.04365",  \
            "6.0885, 6.03511, 5.95364, 5.90605, 5.90083, 5.96447, 6.02854, 6.07821",  \
            "6.15365, 6.10027, 6.01883, 5.97124, 5.96606, 6.02963, 6.0937, 6.14337",  \
            "6.27267, 6.21925, 6.13778, 6.09015, 6.08478, 6.14843, 6.2125, 6.26217",  \
            "6.39485, 6.34136, 6.25981, 6.21215, 6.20671, 6.27011, 6.33418, 6.38385" \
          );
        }
        fall_power (energy_IOPadOut16mA_c2p_pad) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 2.5");
          index_2 ("0.1, 0.2, 0.5, 1, 2, 5, 10, 20");
          values ( \
            "24.0535, 23.5491, 22.2355, 20.4949, 18.0102, 14.0924, 11.3058, 9.00972",  \
            "24.0551, 23.5508, 22.2369, 20.4963, 18.011, 14.0924, 11.3051, 9.00838",  \
            "24.0579, 23.5535, 22.2394, 20.4984, 18.0126, 14.0927, 11.3046, 9.00694",  \
            "24.0633, 23.5586, 22.2443, 20.5027, 18.0157, 14.0937, 11.3035, 9.00414",  \
            "24.0662, 23.5615, 22.2466, 20.5042, 18.016, 14.0915, 11.2991, 8.99773",  \
            "24.0805, 23.5753, 22.2597, 20.5161, 18.0255, 14.0961, 11.2996, 8.99445",  \
            "24.0661, 23.5613, 22.2463, 20.5038, 18.0151, 14.0895, 11.2963, 8.99416",  \
            "24.0369, 23.5327, 22.2191, 20.4792, 17.9947, 14.0775, 11.2914, 8.99567" \
          );
        }
      }
      internal_power () {
        related_pin : "c2p";
        related_pg_pin : vdd;
        rise_power (energy_IOPadOut16mA_c2p_pad) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 2.5");
          index_2 ("0.1, 0.2, 0.5, 1, 2, 5, 10, 20");
          values ( \
            "-0.0150012, -0.0150011, -0.015001, -0.015001, -0.0150009, -0.0150012, -0.0150013, -0.0150013",  \
            "-0.0153638, -0.0153642, -0.0153636, -0.0153639, -0.0153639, -0.0153638, -0.0153639, -0.0153639",  \
            "-0.0134313, -0.0134314, -0.013431, -0.0134309, -0.0134326, -0.0134332, -0.0134332, -0.0134332",  \
            "-0.00739101, -0.00739119, -0.00739129, -0.00739133, -0.00739119, -0.00739142, -0.0073912, -0.00739107",  \
            "0.0072782, 0.00727772, 0.00727888, 0.00727882, 0.00727884, 0.00727831, 0.00727814, 0.00727824",  \
            "0.0394983, 0.0394981, 0.0394979, 0.039498, 0.039498, 0.0394982, 0.039498, 0.039498",  \
            "0.107006, 0.107006, 0.107006, 0.107006, 0.107006, 0.107006, 0.107006, 0.107006",  \
            "0.184479, 0.184477, 0.184479, 0.184479, 0.184478, 0.184478, 0.184478, 0.184479" \
          );
        }
        fall_power (energy_IOPadOut16mA_c2p_pad) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 2.5");
          index_2 ("0.1, 0.2, 0.5, 1, 2, 5, 10, 20");
          values ( \
            "0.0619722, 0.0619761, 0.0619726, 0.0619734, 0.0619768, 0.0619719, 0.0619713, 0.0619716",  \
            "0.0628449, 0.062845, 0.062846, 0.0628457, 0.0628458, 0.062845, 0.0628463, 0.062845",  \
            "0.0657554, 0.0657549, 0.0657568, 0.065758, 0.0657565, 0.0657563, 0.0657553, 0.0657547",  \
            "0.0729014, 0.0729013, 0.0729021, 0.0729024, 0.0729028, 0.0729, 0.0729022, 0.0729018",  \
            "0.0887102, 0.0887093, 0.0887106, 0.0887101, 0.0887145, 0.0887116, 0.0887132, 0.0887097",  \
            "0.122007, 0.122007, 0.122009, 0.122006, 0.122008, 0.122009, 0.122009, 0.122008",  \
            "0.190441, 0.190441, 0.190441, 0.190443, 0.190442, 0.190443, 0.190442, 0.190442",  \
            "0.268349, 0.268347, 0.268347, 0.26835, 0.268349, 0.268349, 0.268347, 0.268348" \
          );
        }
      }
    }
  }
  cell (sg13g2_IOPadIn) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : vdd;
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : vss;
    }
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : iovdd;
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : iovss;
    }
    leakage_power () {
      when : "!pad";
      related_pg_pin : vdd;
      value : 664.371;
    }
    leakage_power () {
      when : "!pad";
      related_pg_pin : iovdd;
      value : 116.64;
    }
    leakage_power () {
      when : "pad";
      related_pg_pin : vdd;
      value : 347.745;
    }
    leakage_power () {
      when : "pad";
      related_pg_pin : iovdd;
      value : 1090.69;
    }
    cell_leakage_power : 1109.72;
    pin (pad) {
      direction : input;
      is_pad : true;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      capacitance : 0.107538;
      rise_capacitance : 0.107512;
      fall_capacitance : 0.107563;
      max_transition : 8;
    }
    pin (p2c) {
      direction : output;
      function : "pad";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_capacitance : 0.25;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_IOPadIn_pad_p2c) {
          index_1 ("0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5, 2, 4, 8");
          index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.035, 0.05, 0.075, 0.1, 0.175, 0.25");
          values ( \
            "0.032942, 0.034621, 0.03615, 0.037918, 0.039568, 0.042638, 0.045504, 0.053427, 0.060879, 0.072749, 0.083975, 0.116389, 0.148325",  \
            "0.015997, 0.017798, 0.019428, 0.021296, 0.023024, 0.026195, 0.029117, 0.037059, 0.044409, 0.056109, 0.06751, 0.101057, 0.134259",  \
            "-0.017625, -0.01566, -0.013881, -0.011856, -0.00999, -0.006608, -0.003534, 0.004666, 0.012082, 0.023738, 0.035034, 0.068209, 0.10099",  \
            "-0.056123, -0.054031, -0.052129, -0.049963, -0.047977, -0.04438, -0.041151, -0.032664, -0.025093, -0.013373, -0.002102, 0.030891, 0.063495",  \
            "-0.126201, -0.123946, -0.121882, -0.119524, -0.117352, -0.113453, -0.109952, -0.100941, -0.093091, -0.081165, -0.069862, -0.037031, -0.004604",  \
            "-0.20077, -0.198399, -0.196211, -0.193701, -0.191378, -0.187201, -0.183473, -0.173925, -0.165773, -0.153571, -0.142177, -0.109405, -0.077115",  \
            "-0.357868, -0.355332, -0.352965, -0.350234, -0.34769, -0.343061, -0.338923, -0.3284, -0.319587, -0.306761, -0.295074, -0.262234, -0.230137",  \
            "-0.521626, -0.518986, -0.516494, -0.513592, -0.510881, -0.50591, -0.50145, -0.490096, -0.480618, -0.467105, -0.455054, -0.421942, -0.389969",  \
            "-1.21083, -1.20796, -1.2052, -1.20192, -1.19881, -1.19303, -1.18773, -1.17392, -1.16233, -1.14602, -1.13209, -1.09678, -1.06472",  \
            "-2.66228, -2.65927, -2.65633, -2.65275, -2.6493, -2.64274, -2.63659, -2.62018, -2.60599, -2.58569, -2.5683, -2.52627, -2.49175" \
          );
        }
        rise_transition (delay_IOPadIn_pad_p2c) {
          index_1 ("0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5, 2, 4, 8");
          index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.035, 0.05, 0.075, 0.1, 0.175, 0.25");
          values ( \
            "0.016613, 0.018519, 0.020379, 0.022687, 0.025004, 0.029541, 0.034157, 0.047903, 0.061266, 0.083612, 0.106138, 0.174336, 0.242986",  \
            "0.019615, 0.021501, 0.02332, 0.025534, 0.02775, 0.032023, 0.036379, 0.049453, 0.062902, 0.08558, 0.108685, 0.177219, 0.245975",  \
            "0.023599, 0.025493, 0.027299, 0.029547, 0.031643, 0.035833, 0.040001, 0.052544, 0.065255, 0.087256, 0.109662, 0.178326, 0.24785",  \
            "0.02711, 0.029029, 0.030883, 0.033163, 0.035328, 0.039459, 0.043535, 0.05569, 0.067981, 0.089416, 0.111287, 0.17898, 0.24793",  \
            "0.032453, 0.034395, 0.036274, 0.038628, 0.040825, 0.045001, 0.049051, 0.06072, 0.072678, 0.093191, 0.114466, 0.180737, 0.248779",  \
            "0.037359, 0.039299, 0.041214, 0.043585, 0.04579, 0.050106, 0.05412, 0.065687, 0.077236, 0.097112, 0.117737, 0.182798, 0.250139",  \
            "0.046243, 0.048152, 0.050072, 0.052482, 0.054853, 0.059214, 0.063442, 0.075088, 0.086211, 0.10497, 0.124741, 0.187568, 0.253439",  \
            "0.054312, 0.056198, 0.058168, 0.060555, 0.062888, 0.067543, 0.071775, 0.083697, 0.09448, 0.112766, 0.131636, 0.192633, 0.257169",  \
            "0.082451, 0.084047, 0.085903, 0.088216, 0.090594, 0.095363, 0.099921, 0.112894, 0.124296, 0.141898, 0.159103, 0.214192, 0.274162",  \
            "0.128148, 0.129429, 0.131063, 0.133162, 0.135251, 0.139958, 0.14475, 0.158522, 0.171472, 0.190873, 0.208333, 0.258134, 0.311553" \
          );
        }
        cell_fall (delay_IOPadIn_pad_p2c) {
          index_1 ("0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5, 2, 4, 8");
          index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.035, 0.05, 0.075, 0.1, 0.175, 0.25");
          values ( \
            "0.25587, 0.25856, 0.261096, 0.264049, 0.266851, 0.271928, 0.276594, 0.288624, 0.298874, 0.313504, 0.326327, 0.359626, 0.38941",  \
            "0.298517, 0.301197, 0.303718, 0.306686, 0.309453, 0.314549, 0.319203, 0.331238, 0.341434, 0.356046, 0.368866, 0.402127, 0.4319",  \
            "0.373057, 0.375734, 0.378247, 0.381208, 0.383989, 0.38908, 0.393709, 0.405738, 0.415922, 0.430514, 0.44331, 0.47655, 0.50631",  \
            "0.451041, 0.453713, 0.456229, 0.459191, 0.46197, 0.467051, 0.471688, 0.483695, 0.493881, 0.508461, 0.521253, 0.55448, 0.58423",  \
            "0.583445, 0.586124, 0.588645, 0.591587, 0.594368, 0.599455, 0.604085, 0.616088, 0.626266, 0.640832, 0.653606, 0.68681, 0.71655",  \
            "0.717012, 0.719685, 0.7222, 0.725164, 0.727928, 0.73301, 0.737655, 0.749643, 0.759809, 0.77437, 0.78714, 0.82032, 0.85006",  \
            "0.98537, 0.98804, 0.99056, 0.99349, 0.99625, 1.00133, 1.00594, 1.0179, 1.02804, 1.04255, 1.05529, 1.08844, 1.11816",  \
            "1.25276, 1.25542, 1.25793, 1.26088, 1.26364, 1.26871, 1.27332, 1.28529, 1.29545, 1.31002, 1.32278, 1.35593, 1.38563",  \
            "2.27007, 2.27289, 2.27561, 2.27888, 2.28201, 2.28785, 2.29326, 2.30746, 2.31957, 2.33681, 2.35163, 2.3884, 2.4198",  \
            "4.19177, 4.19471, 4.19755, 4.201, 4.20436, 4.21086, 4.217, 4.2336, 4.24806, 4.26893, 4.287, 4.33108, 4.36671" \
          );
        }
        fall_transition (delay_IOPadIn_pad_p2c) {
          index_1 ("0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5, 2, 4, 8");
          index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.035, 0.05, 0.075, 0.1, 0.175, 0.25");
          values ( \
            "0.060704, 0.062358, 0.06404, 0.066224, 0.068366, 0.0726, 0.076646, 0.087907, 0.098279, 0.114569, 0.130153, 0.177335, 0.22568",  \
            "0.060474, 0.062111, 0.063831, 0.066025, 0.068159, 0.072345, 0.076419, 0.087774, 0.098103, 0.114402, 0.129996, 0.177185, 0.22553",  \
            "0.060265, 0.061913, 0.063621, 0.065776, 0.067941, 0.072081, 0.076208, 0.087558, 0.097894, 0.114109, 0.129816, 0.177075, 0.22548",  \
            "0.06013, 0.061764, 0.063517, 0.065674, 0.067841, 0.072031, 0.076142, 0.087377, 0.09781, 0.11414, 0.129819, 0.177, 0.22538",  \
            "0.060031, 0.061737, 0.063404, 0.065586, 0.067719, 0.071926, 0.076051, 0.087361, 0.097774, 0.114083, 0.129714, 0.17701, 0.22538",  \
            "0.060039, 0.061635, 0.063392, 0.065608, 0.067749, 0.071969, 0.075994, 0.087356, 0.097749, 0.11412, 0.12986, 0.17704, 0.22541",  \
            "0.06034, 0.06199, 0.06377, 0.06596, 0.06817, 0.07235, 0.07652, 0.08792, 0.09833, 0.11451, 0.13027, 0.17742, 0.22574",  \
            "0.06781, 0.06933, 0.07094, 0.07294, 0.07495, 0.07882, 0.08263, 0.0933, 0.10314, 0.1187, 0.13383, 0.17978, 0.22742",  \
            "0.10676, 0.10799, 0.10937, 0.11107, 0.11292, 0.11661, 0.12029, 0.13069, 0.14055, 0.1555, 0.16949, 0.21134, 0.25495",  \
            "0.17001, 0.17099, 0.17203, 0.17349, 0.17504, 0.17838, 0.18184, 0.1924, 0.20251, 0.21815, 0.23257, 0.27188, 0.31064" \
          );
        }
      }
      internal_power () {
        related_pin : "pad";
        related_pg_pin : iovdd;
        rise_power (energy_IOPadIn_pad_p2c) {
          index_1 ("0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5, 2, 4, 8");
          index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.035, 0.05, 0.075, 0.1, 0.175, 0.25");
          values ( \
            "-0.566892, -0.566899, -0.566896, -0.566903, -0.566914, -0.567061, -0.567202, -0.567371, -0.567572, -0.567716, -0.567792, -0.567918, -0.567835",  \
            "-0.567482, -0.567446, -0.567432, -0.567436, -0.56745, -0.567468, -0.567475, -0.567421, -0.567464, -0.567608, -0.567698, -0.567965, -0.568051",  \
            "-0.567709, -0.567706, -0.567709, -0.567702, -0.567724, -0.567706, -0.567716, -0.567716, -0.567688, -0.56768, -0.567828, -0.567752, -0.567713",  \
            "-0.567752, -0.567767, -0.56776, -0.567752, -0.567752, -0.567752, -0.567752, -0.567767, -0.567749, -0.567749, -0.56776, -0.56799, -0.567666",  \
            "-0.567878, -0.567878, -0.567878, -0.567878, -0.567878, -0.567886, -0.567882, -0.567882, -0.567882, -0.567886, -0.567878, -0.5679, -0.567918",  \
            "-0.567958, -0.567954, -0.567958, -0.567958, -0.567958, -0.567958, -0.567961, -0.567958, -0.567961, -0.567958, -0.567947, -0.567907, -0.567886",  \
            "-0.56803, -0.568033, -0.568033, -0.568033, -0.568033, -0.568033, -0.568037, -0.568037, -0.568051, -0.568044, -0.568037, -0.568015, -0.567997",  \
            "-0.56803, -0.56803, -0.568033, -0.568033, -0.568033, -0.568033, -0.568033, -0.568037, -0.56804, -0.56804, -0.568044, -0.568062, -0.568051",  \
            "-0.568127, -0.568127, -0.568127, -0.568127, -0.568127, -0.568127, -0.568127, -0.568127, -0.568127, -0.568127, -0.568127, -0.568127, -0.56813",  \
            "-0.568224, -0.568224, -0.568224, -0.568224, -0.568224, -0.568224, -0.568224, -0.568224, -0.568224, -0.568224, -0.568224, -0.568224, -0.568224" \
          );
        }
        fall_power (energy_IOPadIn_pad_p2c) {
          index_1 ("0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5, 2, 4, 8");
          index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.035, 0.05, 0.075, 0.1, 0.175, 0.25");
          values ( \
            "0.568274, 0.568267, 0.568263, 0.568263, 0.568259, 0.568252, 0.568249, 0.568249, 0.568231, 0.568227, 0.568223, 0.568219, 0.568223",  \
            "0.568403, 0.568403, 0.568403, 0.568393, 0.568393, 0.568396, 0.568382, 0.568378, 0.568382, 0.568371, 0.568364, 0.568371, 0.568367",  \
            "0.568443, 0.568436, 0.568436, 0.568432, 0.568436, 0.568432, 0.568429, 0.568436, 0.568421, 0.568414, 0.568421, 0.568414, 0.568414",  \
            "0.568555, 0.568555, 0.568562, 0.568562, 0.568555, 0.568547, 0.568544, 0.568547, 0.568544, 0.56854, 0.568536, 0.568536, 0.568536",  \
            "0.568601, 0.568601, 0.568598, 0.568598, 0.568594, 0.568594, 0.568594, 0.56859, 0.568587, 0.568583, 0.568583, 0.568572, 0.568572",  \
            "0.568616, 0.568616, 0.568616, 0.568612, 0.568612, 0.568605, 0.568601, 0.568598, 0.568598, 0.56859, 0.56859, 0.568594, 0.568593",  \
            "0.568648, 0.568648, 0.568648, 0.568644, 0.568644, 0.568637, 0.568637, 0.568633, 0.568633, 0.568633, 0.56863, 0.568629, 0.568626",  \
            "0.568655, 0.568655, 0.568651, 0.568651, 0.568651, 0.568651, 0.568651, 0.568648, 0.568644, 0.56864, 0.56864, 0.56864, 0.56864",  \
            "0.568546, 0.568546, 0.568546, 0.568543, 0.568546, 0.568546, 0.568543, 0.568546, 0.568546, 0.568546, 0.568546, 0.568546, 0.568546",  \
            "0.568441, 0.568441, 0.568441, 0.568441, 0.568441, 0.568441, 0.568441, 0.568444, 0.568444, 0.568444, 0.568444, 0.568444, 0.568444" \
          );
        }
      }
      internal_power () {
        related_pin : "pad";
        related_pg_pin : vdd;
        rise_power (energy_IOPadIn_pad_p2c) {
          index_1 ("0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5, 2, 4, 8");
          index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.035, 0.05, 0.075, 0.1, 0.175, 0.25");
          values ( \
            "-0.00668049, -0.00661165, -0.00652031, -0.00639817, -0.00627159, -0.00602791, -0.00580843, -0.0053031, -0.00490035, -0.00444644, -0.00409417, -0.00358913, -0.00342994",  \
            "-0.00687646, -0.00691472, -0.00690335, -0.00685556, -0.00679239, -0.00664813, -0.00649214, -0.00610298, -0.00579236, -0.005337, -0.00497866, -0.00446042, -0.00419166",  \
            "-0.0068186, -0.00698246, -0.00706811, -0.00711438, -0.00712953, -0.00709548, -0.00702318, -0.00677512, -0.0065796, -0.00626311, -0.00594503, -0.00530007, -0.00499435",  \
            "-0.00654795, -0.00682441, -0.0069948, -0.00712208, -0.00719784, -0.00725533, -0.00725919, -0.00711938, -0.00700279, -0.00678886, -0.00653124, -0.00594568, -0.00557924",  \
            "-0.00585448, -0.00628477, -0.00658657, -0.0068435, -0.00701547, -0.0072207, -0.00732158, -0.00738122, -0.00735334, -0.00726916, -0.00710038, -0.0066257, -0.00628698",  \
            "-0.00499948, -0.00555837, -0.00597207, -0.00634693, -0.0066145, -0.00695454, -0.00715033, -0.00739305, -0.00743645, -0.00747161, -0.00737384, -0.00701004, -0.00672016",  \
            "-0.00309385, -0.00384269, -0.00443933, -0.00501311, -0.00545227, -0.00606305, -0.00644562, -0.00701729, -0.00725921, -0.00742584, -0.00747195, -0.00736951, -0.00718919",  \
            "-0.00111513, -0.00199089, -0.00272516, -0.00346736, -0.00405137, -0.00490334, -0.0054744, -0.0063795, -0.00680438, -0.00718841, -0.00734566, -0.00743463, -0.00737179",  \
            "0.00650705, 0.00534751, 0.00430717, 0.00315886, 0.0021625, 0.000552464, -0.000669363, -0.00292469, -0.00408072, -0.00516157, -0.0057634, -0.00661533, -0.00693793",  \
            "0.0198489, 0.0184801, 0.0171982, 0.0157055, 0.0143321, 0.0119171, 0.00989059, 0.0055304, 0.0028631, 0.000338557, -0.0011218, -0.00337556, -0.00445848" \
          );
        }
        fall_power (energy_IOPadIn_pad_p2c) {
          index_1 ("0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5, 2, 4, 8");
          index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.035, 0.05, 0.075, 0.1, 0.175, 0.25");
          values ( \
            "0.0726026, 0.0716265, 0.0707686, 0.0698566, 0.0690791, 0.0678594, 0.0669837, 0.065592, 0.0650637, 0.0648168, 0.0648117, 0.0650854, 0.0653424",  \
            "0.0714431, 0.0704641, 0.0696165, 0.0687025, 0.0679272, 0.0667149, 0.0658434, 0.0644602, 0.0639463, 0.0637011, 0.0636933, 0.0639438, 0.0641834",  \
            "0.0707792, 0.0698058, 0.0689582, 0.0680472, 0.0672768, 0.0660696, 0.0652053, 0.0638347, 0.063323, 0.0630791, 0.0630673, 0.0632969, 0.0635237",  \
            "0.0704602, 0.0694904, 0.0686419, 0.0677349, 0.0669631, 0.0657596, 0.0648989, 0.0635295, 0.0630251, 0.0627742, 0.0627531, 0.0629641, 0.0631817",  \
            "0.0701664, 0.0691947, 0.0683444, 0.0674356, 0.0666676, 0.0654659, 0.0646067, 0.0632408, 0.0627279, 0.0624613, 0.062421, 0.0625916, 0.0627955",  \
            "0.0700045, 0.0690328, 0.0681855, 0.067278, 0.066509, 0.0653043, 0.0644434, 0.0630651, 0.0625357, 0.0622426, 0.062178, 0.0623092, 0.0625014",  \
            "0.0703394, 0.0693596, 0.0685033, 0.0675791, 0.0667958, 0.0655609, 0.064666, 0.0631857, 0.0625693, 0.0621574, 0.062011, 0.0620043, 0.062142",  \
            "0.072233, 0.071197, 0.0702849, 0.069289, 0.068433, 0.0670576, 0.066031, 0.0642384, 0.0634027, 0.062745, 0.062436, 0.062158, 0.0621673",  \
            "0.0829623, 0.0816894, 0.0805065, 0.0791494, 0.0779154, 0.0757733, 0.0739976, 0.0702891, 0.0681358, 0.0662116, 0.0651818, 0.0637804, 0.0632307",  \
            "0.101161, 0.0997332, 0.0983543, 0.0967147, 0.0951638, 0.0923287, 0.0898065, 0.083792, 0.0795418, 0.0750053, 0.0723447, 0.0685836, 0.0668995" \
          );
        }
      }
    }
  }
}
