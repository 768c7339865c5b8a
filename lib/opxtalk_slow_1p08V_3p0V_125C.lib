/* written by `opxtalk all` (opxtalk.liberty.library_text); do not edit */
library (opxtalk_slow_1p08V_3p0V_125C) {
  comment : "sg13g2_io pads characterised by opxtalk on the repaired kit netlist";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (vdd, 1.08);
  voltage_map (vss, 0);
  voltage_map (iovdd, 3);
  voltage_map (iovss, 0);
  operating_conditions (slow_1p08V_3p0V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_3p0V_125C;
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
    index_1 ("0.1, 0.2, 0.5, 0.75, 1, 1.25, 1.5, 2, 4, 8");
    index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.0275, 0.035, 0.05, 0.075, 0.1, 0.175, 0.25");
  }
  power_lut_template (energy_IOPadIn_pad_p2c) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.5, 0.75, 1, 1.25, 1.5, 2, 4, 8");
    index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.0275, 0.035, 0.05, 0.075, 0.1, 0.175, 0.25");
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
      value : 1540.36;
    }
    leakage_power () {
      when : "!c2p";
      related_pg_pin : iovdd;
      value : 11105.6;
    }
    leakage_power () {
      when : "c2p";
      related_pg_pin : vdd;
      value : 3846.21;
    }
    leakage_power () {
      when : "c2p";
      related_pg_pin : iovdd;
      value : 13719.3;
    }
    cell_leakage_power : 15105.8;
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0383283;
      rise_capacitance : 0.0383281;
      fall_capacitance : 0.0383286;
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
            "1.94416, 2.00145, 2.13026, 2.28629, 2.52266, 3.08151, 3.92714, 5.58975",  \
            "1.95278, 2.01007, 2.13887, 2.29492, 2.53129, 3.09014, 3.93577, 5.59838",  \
            "1.96974, 2.02704, 2.15584, 2.31188, 2.54825, 3.10711, 3.95273, 5.61534",  \
            "2.01085, 2.06814, 2.19694, 2.35298, 2.58936, 3.14821, 3.99384, 5.65645",  \
            "2.1055, 2.16279, 2.29159, 2.44764, 2.68401, 3.24287, 4.08849, 5.7511",  \
            "2.31228, 2.36958, 2.49838, 2.65442, 2.8908, 3.44965, 4.29528, 5.95789",  \
            "2.74591, 2.8032, 2.93201, 3.08805, 3.32442, 3.88328, 4.72891, 6.39152",  \
            "3.24269, 3.3, 3.42881, 3.58485, 3.8212, 4.38005, 5.22568, 6.88829" \
          );
        }
        rise_transition (delay_IOPadOut16mA_c2p_pad) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 2.5");
          index_2 ("0.1, 0.2, 0.5, 1, 2, 5, 10, 20");
          values ( \
            "0.331058, 0.388211, 0.52446, 0.706878, 1.03305, 1.99961, 3.66507, 7.07523",  \
            "0.331054, 0.38821, 0.524465, 0.70688, 1.03306, 1.99961, 3.66507, 7.07522",  \
            "0.331041, 0.388212, 0.524473, 0.706876, 1.03306, 1.9996, 3.66507, 7.07523",  \
            "0.331068, 0.388214, 0.524469, 0.706882, 1.03305, 1.99961, 3.66507, 7.07523",  \
            "0.331022, 0.388234, 0.524463, 0.706882, 1.03305, 1.9996, 3.66507, 7.07523",  \
            "0.331042, 0.388237, 0.524466, 0.706878, 1.03306, 1.9996, 3.66507, 7.07523",  \
            "0.331072, 0.388219, 0.524477, 0.706885, 1.03305, 1.99961, 3.66507, 7.07523",  \
            "0.331052, 0.388227, 0.524474, 0.706875, 1.03306, 1.9996, 3.66507, 7.07523" \
          );
        }
        cell_fall (delay_IOPadOut16mA_c2p_pad) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 2.5");
          index_2 ("0.1, 0.2, 0.5, 1, 2, 5, 10, 20");
          values ( \
            "2.04538, 2.07359, 2.1478, 2.25441, 2.43942, 2.91824, 3.69374, 5.29686",  \
            "2.04995, 2.07811, 2.15225, 2.25883, 2.44384, 2.92265, 3.69814, 5.30124",  \
            "2.05738, 2.08547, 2.15951, 2.26606, 2.45107, 2.92987, 3.70533, 5.30841",  \
            "2.06794, 2.09594, 2.16986, 2.27637, 2.46137, 2.94016, 3.71556, 5.31859",  \
            "2.08523, 2.11315, 2.18696, 2.29341, 2.47842, 2.95719, 3.73253, 5.33551",  \
            "2.11365, 2.14153, 2.21529, 2.32173, 2.50672, 2.98548, 3.76076, 5.36366",  \
            "2.15297, 2.18084, 2.25458, 2.36102, 2.54601, 3.02476, 3.79997, 5.40281",  \
            "2.18954, 2.2174, 2.29113, 2.39756, 2.58255, 3.06126, 3.83639, 5.43915" \
          );
        }
        fall_transition (delay_IOPadOut16mA_c2p_pad) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 2.5");
          index_2 ("0.1, 0.2, 0.5, 1, 2, 5, 10, 20");
          values ( \
            "0.712177, 0.721349, 0.766173, 0.873337, 1.11288, 1.94445, 3.47351, 6.65211",  \
            "0.712579, 0.721659, 0.766358, 0.873454, 1.11297, 1.9445, 3.47355, 6.65212",  \
            "0.713167, 0.722134, 0.76663, 0.873653, 1.11312, 1.94461, 3.47362, 6.65215",  \
            "0.714032, 0.72283, 0.767076, 0.873975, 1.1134, 1.94479, 3.47373, 6.6522",  \
            "0.714931, 0.723586, 0.767601, 0.87437, 1.11373, 1.94501, 3.47387, 6.65225",  \
            "0.715646, 0.724214, 0.76811, 0.87479, 1.11407, 1.94525, 3.47403, 6.65232",  \
            "0.71619, 0.72476, 0.76856, 0.8752, 1.11442, 1.94546, 3.47417, 6.65238",  \
            "0.71688, 0.72544, 0.7692, 0.87574, 1.11488, 1.94578, 3.47437, 6.65246" \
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
            "3.72505, 3.73792, 3.76517, 3.78888, 3.82135, 3.87991, 3.91816, 3.94309",  \
            "3.73443, 3.74415, 3.76658, 3.78818, 3.82016, 3.87872, 3.91698, 3.94191",  \
            "3.74802, 3.75334, 3.76903, 3.78766, 3.81898, 3.87753, 3.91581, 3.94076",  \
            "3.7695, 3.76833, 3.77414, 3.78846, 3.81878, 3.87725, 3.91555, 3.94054",  \
            "3.79832, 3.78944, 3.78365, 3.79292, 3.8221, 3.88027, 3.91892, 3.94397",  \
            "3.82969, 3.81482, 3.80006, 3.80549, 3.83379, 3.89199, 3.93072, 3.95589",  \
            "3.86561, 3.84866, 3.83082, 3.83493, 3.86294, 3.92108, 3.9599, 3.98529",  \
            "3.90154, 3.88442, 3.86636, 3.87038, 3.89835, 3.95675, 3.99531, 4.02088" \
          );
        }
        fall_power (energy_IOPadOut16mA_c2p_pad) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 2.5");
          index_2 ("0.1, 0.2, 0.5, 1, 2, 5, 10, 20");
          values ( \
            "13.955, 13.6719, 12.9163, 11.905, 10.4849, 8.32166, 6.81227, 5.58002",  \
            "13.965, 13.6787, 12.9185, 11.9055, 10.4849, 8.32103, 6.81116, 5.57846",  \
            "13.9787, 13.688, 12.9217, 11.9065, 10.485, 8.32003, 6.80926, 5.57579",  \
            "13.9978, 13.7011, 12.9268, 11.9084, 10.4856, 8.31874, 6.80647, 5.57161",  \
            "14.0165, 13.7143, 12.9325, 11.9111, 10.4868, 8.31775, 6.80359, 5.56708",  \
            "14.0274, 13.7228, 12.9375, 11.9144, 10.4887, 8.31716, 6.801, 5.56269",  \
            "14.0296, 13.7246, 12.9386, 11.9147, 10.4877, 8.31384, 6.79575, 5.55571",  \
            "14.0356, 13.7304, 12.9437, 11.9188, 10.4902, 8.31307, 6.79231, 5.54989" \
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
            "-0.0065004, -0.00650035, -0.00650022, -0.00650041, -0.00650042, -0.00650041, -0.0065004, -0.0065004",  \
            "-0.00765447, -0.00765437, -0.00765423, -0.00765411, -0.00765403, -0.007654, -0.00765399, -0.00765399",  \
            "-0.0081504, -0.00815012, -0.00815006, -0.00815005, -0.00815005, -0.00815006, -0.00815006, -0.00815006",  \
            "-0.00793593, -0.00793593, -0.00793557, -0.00793595, -0.00793595, -0.00793595, -0.00793595, -0.00793595",  \
            "-0.00644693, -0.00644697, -0.00644666, -0.00644706, -0.00644691, -0.00644667, -0.00644705, -0.00644703",  \
            "-0.00236363, -0.00236361, -0.00236361, -0.00236361, -0.00236358, -0.00236357, -0.00236358, -0.00236357",  \
            "0.00715863, 0.00715875, 0.00715858, 0.00715858, 0.00715874, 0.0071586, 0.00715891, 0.00715876",  \
            "0.0186547, 0.0186546, 0.0186546, 0.0186546, 0.0186547, 0.0186546, 0.0186547, 0.0186547" \
          );
        }
        fall_power (energy_IOPadOut16mA_c2p_pad) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 2.5");
          index_2 ("0.1, 0.2, 0.5, 1, 2, 5, 10, 20");
          values ( \
            "0.038771, 0.0387996, 0.038836, 0.0388469, 0.0388481, 0.0388482, 0.0388481, 0.0388481",  \
            "0.0380236, 0.0380467, 0.0380785, 0.038088, 0.0380891, 0.0380891, 0.0380888, 0.0380888",  \
            "0.0378792, 0.037898, 0.0379226, 0.0379302, 0.0379311, 0.0379313, 0.0379312, 0.0379313",  \
            "0.0383332, 0.0383446, 0.0383591, 0.038364, 0.0383645, 0.0383639, 0.0383645, 0.0383645",  \
            "0.0399649, 0.0399696, 0.0399744, 0.0399759, 0.0399757, 0.0399763, 0.0399757, 0.0399764",  \
            "0.0441208, 0.0441216, 0.0441234, 0.0441232, 0.0441223, 0.0441233, 0.0441233, 0.0441233",  \
            "0.0536574, 0.0536581, 0.0536574, 0.0536581, 0.0536581, 0.0536581, 0.053658, 0.053658",  \
            "0.0651514, 0.0651514, 0.0651508, 0.0651513, 0.0651513, 0.0651513, 0.0651513, 0.0651514" \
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
      value : 1935.07;
    }
    leakage_power () {
      when : "!pad";
      related_pg_pin : iovdd;
      value : 84.0938;
    }
    leakage_power () {
      when : "pad";
      related_pg_pin : vdd;
      value : 784.114;
    }
    leakage_power () {
      when : "pad";
      related_pg_pin : iovdd;
      value : 19232.3;
    }
    cell_leakage_power : 11017.8;
    pin (pad) {
      direction : input;
      is_pad : true;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      capacitance : 0.115505;
      rise_capacitance : 0.115492;
      fall_capacitance : 0.115517;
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
          index_1 ("0.1, 0.2, 0.5, 0.75, 1, 1.25, 1.5, 2, 4, 8");
          index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.0275, 0.035, 0.05, 0.075, 0.1, 0.175, 0.25");
          values ( \
            "0.082326, 0.085925, 0.089229, 0.093066, 0.096686, 0.103452, 0.109823, 0.118931, 0.127722, 0.144732, 0.172318, 0.199475, 0.280109, 0.360349",  \
            "0.083454, 0.087501, 0.09121, 0.095506, 0.099547, 0.107076, 0.114147, 0.124213, 0.133893, 0.151923, 0.180035, 0.207339, 0.288142, 0.368478",  \
            "0.056792, 0.06132, 0.065403, 0.070069, 0.074393, 0.082336, 0.089649, 0.099889, 0.109574, 0.128018, 0.157429, 0.186122, 0.270655, 0.353605",  \
            "0.020087, 0.024976, 0.029363, 0.034351, 0.038926, 0.047266, 0.05487, 0.065423, 0.075316, 0.093973, 0.123403, 0.151947, 0.235812, 0.318724",  \
            "-0.023578, -0.018355, -0.013691, -0.008417, -0.003589, 0.005138, 0.013043, 0.02392, 0.034045, 0.05298, 0.082582, 0.111115, 0.194657, 0.277214",  \
            "-0.071904, -0.066373, -0.061458, -0.055906, -0.050843, -0.041742, -0.033545, -0.022341, -0.011978, 0.00726, 0.037091, 0.065678, 0.149057, 0.231384",  \
            "-0.123642, -0.117862, -0.112699, -0.10689, -0.101606, -0.092128, -0.083645, -0.072111, -0.061509, -0.04195, -0.011859, 0.016815, 0.100119, 0.182276",  \
            "-0.234587, -0.228336, -0.222748, -0.216466, -0.210758, -0.200575, -0.19153, -0.179358, -0.16827, -0.148051, -0.11738, -0.088467, -0.005158, 0.076756",  \
            "-0.735058, -0.727563, -0.720747, -0.712982, -0.705898, -0.693296, -0.682235, -0.667589, -0.654578, -0.631587, -0.598245, -0.567969, -0.483672, -0.402141",  \
            "-1.85969, -1.85103, -1.8429, -1.83346, -1.82469, -1.80881, -1.7947, -1.776, -1.75946, -1.7309, -1.69136, -1.65733, -1.56869, -1.4867" \
          );
        }
        rise_transition (delay_IOPadIn_pad_p2c) {
          index_1 ("0.1, 0.2, 0.5, 0.75, 1, 1.25, 1.5, 2, 4, 8");
          index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.0275, 0.035, 0.05, 0.075, 0.1, 0.175, 0.25");
          values ( \
            "0.03222, 0.036441, 0.040757, 0.046034, 0.051414, 0.062105, 0.072729, 0.088763, 0.104827, 0.137376, 0.192161, 0.247215, 0.413483, 0.580338",  \
            "0.037522, 0.042248, 0.047004, 0.052702, 0.058553, 0.069849, 0.080633, 0.096451, 0.112271, 0.144094, 0.19778, 0.252069, 0.416308, 0.581594",  \
            "0.046568, 0.051118, 0.055626, 0.061174, 0.066732, 0.077353, 0.087952, 0.103963, 0.120021, 0.152555, 0.207469, 0.26307, 0.426951, 0.591967",  \
            "0.053282, 0.057984, 0.062411, 0.067998, 0.073181, 0.083818, 0.094147, 0.109665, 0.125273, 0.156902, 0.210621, 0.265181, 0.431491, 0.596632",  \
            "0.059716, 0.064384, 0.068776, 0.07425, 0.079571, 0.089908, 0.100073, 0.115332, 0.130619, 0.161553, 0.214316, 0.268111, 0.432562, 0.599582",  \
            "0.065722, 0.070467, 0.074973, 0.080382, 0.085612, 0.095916, 0.105921, 0.120801, 0.135839, 0.166246, 0.218204, 0.271317, 0.434355, 0.600259",  \
            "0.071518, 0.076287, 0.080775, 0.086307, 0.091432, 0.10173, 0.111597, 0.126304, 0.141078, 0.170984, 0.222205, 0.274696, 0.4364, 0.601431",  \
            "0.08249, 0.087369, 0.092014, 0.0975, 0.102824, 0.112958, 0.122641, 0.136989, 0.151312, 0.18045, 0.230292, 0.281626, 0.440982, 0.604421",  \
            "0.121477, 0.126694, 0.131721, 0.13769, 0.143321, 0.153778, 0.163591, 0.177437, 0.190926, 0.217642, 0.263381, 0.310969, 0.461933, 0.619857",  \
            "0.188951, 0.193897, 0.199003, 0.205329, 0.211595, 0.223409, 0.234267, 0.249209, 0.262979, 0.288787, 0.33015, 0.372491, 0.509458, 0.657377" \
          );
        }
        cell_fall (delay_IOPadIn_pad_p2c) {
          index_1 ("0.1, 0.2, 0.5, 0.75, 1, 1.25, 1.5, 2, 4, 8");
          index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.0275, 0.035, 0.05, 0.075, 0.1, 0.175, 0.25");
          values ( \
            "0.581098, 0.588867, 0.596009, 0.604226, 0.611774, 0.625338, 0.637354, 0.653349, 0.667564, 0.692473, 0.727743, 0.758554, 0.838554, 0.91027",  \
            "0.598961, 0.606749, 0.613876, 0.62208, 0.629627, 0.643195, 0.655203, 0.671174, 0.685384, 0.710274, 0.745485, 0.776243, 0.856122, 0.92777",  \
            "0.73029, 0.738061, 0.745197, 0.753392, 0.760929, 0.774475, 0.786486, 0.802441, 0.816628, 0.841498, 0.876689, 0.907433, 0.98725, 1.05887",  \
            "0.856942, 0.864714, 0.871851, 0.880043, 0.887576, 0.901117, 0.913121, 0.929077, 0.943261, 0.968123, 1.0033, 1.03404, 1.11384, 1.18544",  \
            "0.98766, 0.99543, 1.00257, 1.01076, 1.01829, 1.03183, 1.04384, 1.05978, 1.07397, 1.09882, 1.134, 1.16473, 1.24451, 1.31611",  \
            "1.12023, 1.12799, 1.13513, 1.14332, 1.15086, 1.16439, 1.1764, 1.19234, 1.20653, 1.23139, 1.26655, 1.29727, 1.37703, 1.44862",  \
            "1.25381, 1.26157, 1.26871, 1.2769, 1.28444, 1.29797, 1.30998, 1.32592, 1.34011, 1.36496, 1.40012, 1.43083, 1.51058, 1.58217",  \
            "1.52266, 1.53042, 1.53756, 1.54575, 1.55329, 1.56682, 1.57882, 1.59477, 1.60895, 1.63379, 1.66894, 1.69963, 1.77935, 1.85093",  \
            "2.60609, 2.61375, 2.62085, 2.629, 2.63651, 2.65, 2.66196, 2.67786, 2.692, 2.71678, 2.75185, 2.7825, 2.86214, 2.93367",  \
            "4.71516, 4.72342, 4.73131, 4.74054, 4.74915, 4.76481, 4.77879, 4.7974, 4.81385, 4.84234, 4.88166, 4.91515, 4.99914, 5.07214" \
          );
        }
        fall_transition (delay_IOPadIn_pad_p2c) {
          index_1 ("0.1, 0.2, 0.5, 0.75, 1, 1.25, 1.5, 2, 4, 8");
          index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.0275, 0.035, 0.05, 0.075, 0.1, 0.175, 0.25");
          values ( \
            "0.146095, 0.151064, 0.155892, 0.161673, 0.167176, 0.177421, 0.186794, 0.199753, 0.211886, 0.234609, 0.270412, 0.305466, 0.411924, 0.52191",  \
            "0.146087, 0.151007, 0.155897, 0.161672, 0.1672, 0.177428, 0.186833, 0.199821, 0.211883, 0.234549, 0.270396, 0.305503, 0.411943, 0.52195",  \
            "0.145959, 0.150924, 0.155788, 0.161551, 0.16709, 0.177299, 0.186722, 0.199693, 0.211799, 0.234448, 0.270331, 0.305401, 0.41194, 0.52195",  \
            "0.145905, 0.15084, 0.155667, 0.16153, 0.167043, 0.177254, 0.18664, 0.199644, 0.211754, 0.234396, 0.270267, 0.30542, 0.41194, 0.52196",  \
            "0.145856, 0.150817, 0.155644, 0.161495, 0.16701, 0.177221, 0.186647, 0.199555, 0.211727, 0.23441, 0.27024, 0.30543, 0.41197, 0.52196",  \
            "0.145867, 0.15079, 0.15568, 0.16146, 0.16698, 0.17723, 0.18662, 0.19954, 0.21168, 0.23439, 0.27025, 0.30542, 0.412, 0.52198",  \
            "0.14588, 0.15082, 0.15561, 0.16145, 0.16697, 0.1772, 0.18662, 0.19953, 0.21168, 0.23441, 0.27025, 0.30541, 0.41202, 0.52201",  \
            "0.14591, 0.15083, 0.15562, 0.16144, 0.16698, 0.17721, 0.18664, 0.19955, 0.21168, 0.23445, 0.27031, 0.30549, 0.41211, 0.52209",  \
            "0.14676, 0.15187, 0.15674, 0.16264, 0.16818, 0.17854, 0.18798, 0.201, 0.21316, 0.23591, 0.27175, 0.30683, 0.41311, 0.52286",  \
            "0.21969, 0.2239, 0.2282, 0.23346, 0.23854, 0.24811, 0.25692, 0.26896, 0.27996, 0.30007, 0.33126, 0.36166, 0.45576, 0.55693" \
          );
        }
      }
      internal_power () {
        related_pin : "pad";
        related_pg_pin : iovdd;
        rise_power (energy_IOPadIn_pad_p2c) {
          index_1 ("0.1, 0.2, 0.5, 0.75, 1, 1.25, 1.5, 2, 4, 8");
          index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.0275, 0.035, 0.05, 0.075, 0.1, 0.175, 0.25");
          values ( \
            "-0.436287, -0.436194, -0.436209, -0.436263, -0.436311, -0.436395, -0.43644, -0.436503, -0.436533, -0.436413, -0.436407, -0.43638, -0.435948, -0.435822",  \
            "-0.436305, -0.436359, -0.436383, -0.436434, -0.436428, -0.436428, -0.436437, -0.436509, -0.436548, -0.43656, -0.436569, -0.436491, -0.436191, -0.436044",  \
            "-0.436365, -0.436359, -0.436359, -0.436359, -0.436359, -0.43635, -0.436356, -0.436359, -0.436431, -0.436554, -0.436515, -0.4365, -0.436443, -0.436308",  \
            "-0.43638, -0.43638, -0.436374, -0.436383, -0.436377, -0.436383, -0.43638, -0.436386, -0.436386, -0.436422, -0.436509, -0.43653, -0.436239, -0.436266",  \
            "-0.436416, -0.436416, -0.436416, -0.436419, -0.436422, -0.436422, -0.436422, -0.436422, -0.436422, -0.436428, -0.436479, -0.436455, -0.436275, -0.436281",  \
            "-0.436449, -0.436449, -0.436449, -0.436452, -0.436452, -0.436455, -0.436452, -0.436452, -0.436455, -0.436458, -0.436464, -0.43647, -0.436413, -0.436344",  \
            "-0.436479, -0.436479, -0.436482, -0.436482, -0.436482, -0.436482, -0.436482, -0.436482, -0.436482, -0.436482, -0.436476, -0.436476, -0.436461, -0.436395",  \
            "-0.436479, -0.436482, -0.436482, -0.436482, -0.436482, -0.436482, -0.436485, -0.436494, -0.4365, -0.436512, -0.436509, -0.436509, -0.436512, -0.436488",  \
            "-0.436602, -0.436602, -0.436602, -0.436602, -0.436602, -0.436602, -0.436602, -0.436602, -0.436602, -0.436602, -0.436602, -0.436602, -0.436605, -0.436602",  \
            "-0.436683, -0.436683, -0.436683, -0.436683, -0.436683, -0.436683, -0.436683, -0.436683, -0.436683, -0.436683, -0.436683, -0.436683, -0.436683, -0.436683" \
          );
        }
        fall_power (energy_IOPadIn_pad_p2c) {
          index_1 ("0.1, 0.2, 0.5, 0.75, 1, 1.25, 1.5, 2, 4, 8");
          index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.0275, 0.035, 0.05, 0.075, 0.1, 0.175, 0.25");
          values ( \
            "0.436719, 0.436719, 0.436719, 0.436719, 0.436722, 0.436719, 0.436719, 0.436719, 0.436722, 0.436719, 0.436716, 0.436721, 0.436715, 0.436718",  \
            "0.436806, 0.4368, 0.4368, 0.436803, 0.436803, 0.436803, 0.4368, 0.4368, 0.436803, 0.436803, 0.436802, 0.436805, 0.436802, 0.436799",  \
            "0.436848, 0.436857, 0.436848, 0.436851, 0.436848, 0.436848, 0.43686, 0.436854, 0.436856, 0.436847, 0.436847, 0.436853, 0.436853, 0.436859",  \
            "0.437001, 0.436992, 0.436994, 0.436991, 0.436991, 0.436991, 0.436991, 0.436991, 0.436982, 0.436982, 0.436982, 0.436982, 0.436982, 0.436985",  \
            "0.437057, 0.437057, 0.437057, 0.437051, 0.437051, 0.437051, 0.437051, 0.437045, 0.437045, 0.437045, 0.437045, 0.437045, 0.437045, 0.437045",  \
            "0.437087, 0.437084, 0.437084, 0.437081, 0.437081, 0.437081, 0.437078, 0.437075, 0.437075, 0.437075, 0.437075, 0.437075, 0.437069, 0.437075",  \
            "0.437123, 0.43712, 0.43712, 0.437117, 0.437117, 0.437114, 0.437114, 0.437114, 0.437114, 0.437111, 0.437111, 0.437111, 0.437111, 0.437111",  \
            "0.437144, 0.437144, 0.437144, 0.437144, 0.437144, 0.437144, 0.437144, 0.437144, 0.437144, 0.437144, 0.437144, 0.437138, 0.437135, 0.437135",  \
            "0.436988, 0.436988, 0.436988, 0.436988, 0.436988, 0.436988, 0.436988, 0.436988, 0.436988, 0.436988, 0.436988, 0.436988, 0.436988, 0.436987",  \
            "0.436891, 0.436891, 0.436891, 0.436891, 0.436891, 0.436891, 0.436891, 0.436891, 0.436891, 0.436891, 0.436891, 0.436891, 0.436891, 0.436891" \
          );
        }
      }
      internal_power () {
        related_pin : "pad";
        related_pg_pin : vdd;
        rise_power (energy_IOPadIn_pad_p2c) {
          index_1 ("0.1, 0.2, 0.5, 0.75, 1, 1.25, 1.5, 2, 4, 8");
          index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.0275, 0.035, 0.05, 0.075, 0.1, 0.175, 0.25");
          values ( \
            "-0.0034525, -0.00330723, -0.00317348, -0.00302341, -0.00288719, -0.00266577, -0.00248387, -0.00225751, -0.00207932, -0.00180599, -0.00153487, -0.0013873, -0.00123512, -0.00122009",  \
            "-0.00366469, -0.00355555, -0.00345596, -0.00334043, -0.00323353, -0.00304979, -0.00289727, -0.00269694, -0.00253171, -0.00225622, -0.00195864, -0.00176982, -0.00150963, -0.00142981",  \
            "-0.00405702, -0.00399812, -0.0039355, -0.00385784, -0.00378423, -0.00364179, -0.00352804, -0.00338257, -0.00325968, -0.00303992, -0.00276016, -0.00255664, -0.0021917, -0.00202116",  \
            "-0.00422723, -0.00419811, -0.00415935, -0.00410494, -0.00405235, -0.00393928, -0.00384756, -0.00373104, -0.0036238, -0.0034332, -0.00319059, -0.00299885, -0.00261879, -0.00242017",  \
            "-0.00432677, -0.0043234, -0.00430488, -0.00427215, -0.00423188, -0.00414724, -0.00407345, -0.00398058, -0.00388814, -0.00372151, -0.00350288, -0.00332118, -0.00294868, -0.00273386",  \
            "-0.00437422, -0.00439517, -0.00439658, -0.00438389, -0.00435866, -0.00429731, -0.00423918, -0.00416337, -0.00408519, -0.00394113, -0.00373946, -0.00357331, -0.00322025, -0.00299895",  \
            "-0.0043845, -0.00443037, -0.00444939, -0.00445222, -0.00444463, -0.00440332, -0.004363, -0.00430167, -0.00423806, -0.00411, -0.00392528, -0.0037736, -0.0034389, -0.00321868",  \
            "-0.0043172, -0.00441424, -0.00446908, -0.00450866, -0.00452445, -0.00452461, -0.00451205, -0.00448495, -0.00444187, -0.00434966, -0.0042009, -0.0040705, -0.0037682, -0.00355986",  \
            "-0.00350959, -0.00379741, -0.00400144, -0.00417775, -0.00429892, -0.00445185, -0.00454178, -0.00461383, -0.00464829, -0.00466602, -0.00463542, -0.00458095, -0.0043996, -0.00424526",  \
            "-0.00105732, -0.00160283, -0.00204598, -0.00248429, -0.00282336, -0.00329858, -0.00360646, -0.00390142, -0.00408913, -0.0043112, -0.00449001, -0.00457043, -0.0046148, -0.00457386" \
          );
        }
        fall_power (energy_IOPadIn_pad_p2c) {
          index_1 ("0.1, 0.2, 0.5, 0.75, 1, 1.25, 1.5, 2, 4, 8");
          index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.0275, 0.035, 0.05, 0.075, 0.1, 0.175, 0.25");
          values ( \
            "0.0436122, 0.0432202, 0.0429135, 0.0426158, 0.0423952, 0.0420943, 0.0419152, 0.0417675, 0.0416974, 0.0416675, 0.0417432, 0.0418707, 0.0422444, 0.0425081",  \
            "0.0424857, 0.0420922, 0.0417846, 0.0414888, 0.0412655, 0.0409657, 0.0407865, 0.0406374, 0.0405674, 0.0405362, 0.04061, 0.0407313, 0.0410811, 0.041322",  \
            "0.0415055, 0.0411148, 0.0408053, 0.0405104, 0.0402871, 0.0399883, 0.0398106, 0.0396619, 0.0395925, 0.0395601, 0.039632, 0.0397485, 0.0400762, 0.0403012",  \
            "0.041207, 0.0408144, 0.0405076, 0.0402114, 0.0399892, 0.0396906, 0.0395118, 0.0393635, 0.0392937, 0.0392623, 0.0393323, 0.0394449, 0.0397619, 0.0399811",  \
            "0.0410277, 0.0406356, 0.0403277, 0.0400323, 0.0398102, 0.0395117, 0.0393323, 0.0391844, 0.0391149, 0.0390831, 0.0391508, 0.0392594, 0.0395661, 0.0397802",  \
            "0.0409056, 0.0405142, 0.0402064, 0.0399106, 0.0396884, 0.03939, 0.039211, 0.0390633, 0.0389933, 0.0389603, 0.0390243, 0.0391288, 0.0394243, 0.0396344",  \
            "0.0408192, 0.040427, 0.040119, 0.0398231, 0.039601, 0.0393026, 0.0391236, 0.0389762, 0.0389057, 0.0388707, 0.0389309, 0.0390303, 0.0393154, 0.0395203",  \
            "0.0406981, 0.0403062, 0.0399983, 0.0397026, 0.0394805, 0.0391819, 0.0390028, 0.0388539, 0.0387817, 0.0387423, 0.038791, 0.0388788, 0.0391405, 0.0393366",  \
            "0.0406875, 0.0402813, 0.039963, 0.0396539, 0.0394182, 0.0390928, 0.0388876, 0.0387017, 0.0385956, 0.0384968, 0.0384684, 0.0385, 0.0386679, 0.0388298",  \
            "0.0436672, 0.0430792, 0.0425827, 0.0420632, 0.0416362, 0.0409857, 0.0405242, 0.0400492, 0.0397301, 0.0393353, 0.0390026, 0.038842, 0.0386893, 0.0386967" \
          );
        }
      }
    }
  }
}
