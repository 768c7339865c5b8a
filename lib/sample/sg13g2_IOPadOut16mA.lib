/* written by `opxtalk characterise` (opxtalk.liberty.library_text); do not edit */
library (opxtalk_typ_1p2V_3p3V_25C) {
  comment : "sg13g2_io pads characterised by opxtalk on the repaired kit netlist";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (vdd, 1.2);
  voltage_map (vss, 0);
  voltage_map (iovdd, 3.3);
  voltage_map (iovss, 0);
  operating_conditions (typ_1p2V_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p2V_3p3V_25C;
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
      value : 407.206;
    }
    leakage_power () {
      when : "!c2p";
      related_pg_pin : iovdd;
      value : 1660.4;
    }
    leakage_power () {
      when : "c2p";
      related_pg_pin : vdd;
      value : 601.309;
    }
    leakage_power () {
      when : "c2p";
      related_pg_pin : iovdd;
      value : 3091.24;
    }
    cell_leakage_power : 2880.08;
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0403511;
      rise_capacitance : 0.0403502;
      fall_capacitance : 0.0403521;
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
            "1.09421, 1.13298, 1.21995, 1.32486, 1.48215, 1.84843, 2.39876, 3.47908",  \
            "1.10398, 1.14275, 1.22973, 1.33464, 1.49192, 1.8582, 2.40854, 3.48885",  \
            "1.12385, 1.16261, 1.2496, 1.35452, 1.5118, 1.87809, 2.42842, 3.50874",  \
            "1.16914, 1.2079, 1.29489, 1.3998, 1.55708, 1.92336, 2.4737, 3.55402",  \
            "1.26669, 1.30545, 1.39244, 1.49735, 1.65464, 2.02092, 2.57125, 3.65157",  \
            "1.46714, 1.5059, 1.5929, 1.69781, 1.8551, 2.22138, 2.77171, 3.85203",  \
            "1.86289, 1.90164, 1.98864, 2.09355, 2.25084, 2.61712, 3.16746, 4.24777",  \
            "2.29328, 2.33203, 2.41903, 2.52394, 2.68123, 3.04751, 3.59785, 4.67816" \
          );
        }
        rise_transition (delay_IOPadOut16mA_c2p_pad) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 2.5");
          index_2 ("0.1, 0.2, 0.5, 1, 2, 5, 10, 20");
          values ( \
            "0.210582, 0.251622, 0.346802, 0.469484, 0.681967, 1.30434, 2.37841, 4.58182",  \
            "0.210599, 0.251619, 0.346786, 0.469452, 0.68197, 1.30433, 2.37841, 4.58182",  \
            "0.210623, 0.251647, 0.346794, 0.469479, 0.681973, 1.30433, 2.37841, 4.58182",  \
            "0.210585, 0.251651, 0.346786, 0.469474, 0.681972, 1.30434, 2.37841, 4.58182",  \
            "0.210598, 0.251649, 0.346776, 0.469484, 0.681976, 1.30433, 2.37841, 4.58182",  \
            "0.210618, 0.25163, 0.346802, 0.469452, 0.681973, 1.30433, 2.37841, 4.58182",  \
            "0.210617, 0.251646, 0.346798, 0.469472, 0.681976, 1.30433, 2.37841, 4.58182",  \
            "0.210544, 0.251624, 0.346809, 0.469492, 0.681978, 1.30434, 2.37841, 4.58182" \
          );
        }
        cell_fall (delay_IOPadOut16mA_c2p_pad) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 2.5");
          index_2 ("0.1, 0.2, 0.5, 1, 2, 5, 10, 20");
          values ( \
            "0.987065, 1.00528, 1.05353, 1.12341, 1.24499, 1.55639, 2.0541, 3.08679",  \
            "0.994301, 1.01251, 1.06076, 1.13064, 1.25222, 1.56362, 2.06131, 3.09399",  \
            "1.00322, 1.02144, 1.06968, 1.13955, 1.26114, 1.57253, 2.07021, 3.10286",  \
            "1.01533, 1.03354, 1.08178, 1.15166, 1.27324, 1.58463, 2.08227, 3.1149",  \
            "1.03182, 1.05001, 1.09825, 1.16813, 1.28972, 1.6011, 2.0987, 3.13129",  \
            "1.05274, 1.07094, 1.11917, 1.18904, 1.31063, 1.62201, 2.11958, 3.15212",  \
            "1.08922, 1.10741, 1.15563, 1.22549, 1.34708, 1.65845, 2.15593, 3.18838",  \
            "1.1348, 1.15299, 1.20121, 1.27107, 1.39267, 1.70403, 2.20151, 3.23395" \
          );
        }
        fall_transition (delay_IOPadOut16mA_c2p_pad) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 2.5");
          index_2 ("0.1, 0.2, 0.5, 1, 2, 5, 10, 20");
          values ( \
            "0.488572, 0.492607, 0.515923, 0.580888, 0.73016, 1.24804, 2.21175, 4.2233",  \
            "0.488684, 0.492712, 0.51602, 0.580952, 0.73023, 1.24809, 2.21178, 4.22331",  \
            "0.48887, 0.492898, 0.516199, 0.581109, 0.73036, 1.24818, 2.21184, 4.22334",  \
            "0.489115, 0.493152, 0.516416, 0.5813, 0.73051, 1.24829, 2.21192, 4.22337",  \
            "0.48944, 0.493453, 0.516705, 0.58155, 0.73074, 1.24843, 2.21201, 4.22341",  \
            "0.48977, 0.49379, 0.51702, 0.58181, 0.73094, 1.24859, 2.21212, 4.22346",  \
            "0.49052, 0.49452, 0.51769, 0.5824, 0.73146, 1.24893, 2.21234, 4.22356",  \
            "0.49058, 0.49457, 0.51774, 0.58245, 0.73149, 1.24896, 2.21236, 4.22358" \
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
            "4.75013, 4.72155, 4.68466, 4.67657, 4.70224, 4.77506, 4.82948, 4.86738",  \
            "4.74845, 4.7199, 4.68301, 4.67492, 4.70059, 4.77341, 4.82783, 4.86573",  \
            "4.74868, 4.7201, 4.68324, 4.67515, 4.70082, 4.77374, 4.82783, 4.86606",  \
            "4.75356, 4.72502, 4.68816, 4.68007, 4.70574, 4.77869, 4.83278, 4.87101",  \
            "4.76914, 4.74056, 4.70373, 4.69564, 4.72134, 4.79419, 4.84862, 4.88652",  \
            "4.80543, 4.77686, 4.73999, 4.73194, 4.75764, 4.83049, 4.88492, 4.92282",  \
            "4.878, 4.84945, 4.81259, 4.80453, 4.8302, 4.90308, 4.95751, 4.99541",  \
            "4.95419, 4.92564, 4.88878, 4.88072, 4.90636, 4.97931, 5.03373, 5.07163" \
          );
        }
        fall_power (energy_IOPadOut16mA_c2p_pad) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 2.5");
          index_2 ("0.1, 0.2, 0.5, 1, 2, 5, 10, 20");
          values ( \
            "18.49, 18.0921, 17.0621, 15.7104, 13.8041, 10.8537, 8.78011, 7.08098",  \
            "18.4918, 18.0939, 17.0638, 15.7117, 13.805, 10.8537, 8.77935, 7.07953",  \
            "18.4954, 18.0974, 17.0669, 15.7144, 13.8069, 10.854, 8.77836, 7.07738",  \
            "18.5007, 18.1026, 17.0717, 15.7186, 13.81, 10.855, 8.77747, 7.07487",  \
            "18.5073, 18.109, 17.0777, 15.7238, 13.8138, 10.8562, 8.77644, 7.07187",  \
            "18.5113, 18.1128, 17.081, 15.7261, 13.8147, 10.8543, 8.77219, 7.06546",  \
            "18.5313, 18.1326, 17.0995, 15.7428, 13.8281, 10.8613, 8.77386, 7.06243",  \
            "18.5345, 18.1357, 17.1026, 15.7458, 13.8309, 10.8637, 8.77627, 7.0645" \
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
            "-0.0102875, -0.0102872, -0.0102873, -0.0102872, -0.0102874, -0.0102874, -0.0102875, -0.0102875",  \
            "-0.011458, -0.0114578, -0.0114582, -0.0114582, -0.0114577, -0.0114577, -0.0114577, -0.0114577",  \
            "-0.0114717, -0.0114718, -0.0114717, -0.011472, -0.0114721, -0.0114721, -0.0114721, -0.0114721",  \
            "-0.0100233, -0.0100234, -0.0100236, -0.010023, -0.010023, -0.010023, -0.010023, -0.010023",  \
            "-0.00563417, -0.00563367, -0.00563374, -0.00563372, -0.00563416, -0.00563421, -0.00563421, -0.00563421",  \
            "0.00501658, 0.00501657, 0.00501604, 0.00501571, 0.00501573, 0.0050159, 0.00501595, 0.00501599",  \
            "0.0285262, 0.0285263, 0.0285261, 0.0285261, 0.0285261, 0.028526, 0.028526, 0.0285261",  \
            "0.0561454, 0.0561456, 0.0561456, 0.0561456, 0.0561456, 0.0561455, 0.0561456, 0.0561455" \
          );
        }
        fall_power (energy_IOPadOut16mA_c2p_pad) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 2.5");
          index_2 ("0.1, 0.2, 0.5, 1, 2, 5, 10, 20");
          values ( \
            "0.0491114, 0.0491126, 0.0491125, 0.0491123, 0.0491122, 0.049112, 0.0491118, 0.0491118",  \
            "0.0486763, 0.0486759, 0.0486721, 0.048675, 0.0486719, 0.0486768, 0.0486769, 0.0486745",  \
            "0.0492059, 0.0492049, 0.0492058, 0.0492066, 0.049205, 0.0492067, 0.0492067, 0.0492055",  \
            "0.0511362, 0.0511338, 0.0511344, 0.0511371, 0.0511337, 0.0511373, 0.0511348, 0.0511342",  \
            "0.0560616, 0.0560602, 0.0560631, 0.0560628, 0.0560621, 0.0560615, 0.0560614, 0.0560628",  \
            "0.0672802, 0.0672811, 0.0672813, 0.0672801, 0.0672811, 0.0672806, 0.0672815, 0.0672809",  \
            "0.0913179, 0.0913172, 0.0913174, 0.091318, 0.0913181, 0.0913177, 0.0913191, 0.0913184",  \
            "0.119236, 0.119236, 0.119237, 0.119236, 0.119235, 0.119236, 0.119236, 0.119236" \
          );
        }
      }
    }
  }
}
