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
  lu_table_template (delay_IOPadIn_pad_p2c) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.35, 0.5, 0.75, 1, 2, 3, 4, 8");
    index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.035, 0.05, 0.075, 0.1, 0.25");
  }
  power_lut_template (energy_IOPadIn_pad_p2c) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.35, 0.5, 0.75, 1, 2, 3, 4, 8");
    index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.035, 0.05, 0.075, 0.1, 0.25");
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
      value : 300.784;
    }
    leakage_power () {
      when : "!pad";
      related_pg_pin : iovdd;
      value : 98.01;
    }
    leakage_power () {
      when : "pad";
      related_pg_pin : vdd;
      value : 203.89;
    }
    leakage_power () {
      when : "pad";
      related_pg_pin : iovdd;
      value : 4573.43;
    }
    cell_leakage_power : 2588.05;
    pin (pad) {
      direction : input;
      is_pad : true;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      capacitance : 0.11146;
      rise_capacitance : 0.111443;
      fall_capacitance : 0.111477;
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
          index_1 ("0.1, 0.2, 0.35, 0.5, 0.75, 1, 2, 3, 4, 8");
          index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.035, 0.05, 0.075, 0.1, 0.25");
          values ( \
            "0.05238, 0.054902, 0.057217, 0.059907, 0.062435, 0.067194, 0.071579, 0.083455, 0.094439, 0.111972, 0.129083, 0.230014",  \
            "0.043457, 0.046101, 0.048502, 0.051267, 0.053843, 0.058622, 0.063073, 0.075351, 0.086886, 0.105444, 0.123607, 0.225957",  \
            "0.020928, 0.02379, 0.026363, 0.029302, 0.032015, 0.036988, 0.04157, 0.054022, 0.065536, 0.0839, 0.101771, 0.206638",  \
            "-0.007297, -0.004244, -0.001508, 0.001604, 0.004454, 0.00965, 0.014382, 0.027119, 0.038709, 0.057047, 0.074865, 0.179011",  \
            "-0.061447, -0.058113, -0.05513, -0.05176, -0.048677, -0.043127, -0.038125, -0.024906, -0.013047, 0.005408, 0.023182, 0.126729",  \
            "-0.121104, -0.11755, -0.114353, -0.110734, -0.107445, -0.101546, -0.096283, -0.08255, -0.070422, -0.051765, -0.03395, 0.069273",  \
            "-0.387965, -0.383785, -0.379982, -0.375651, -0.371683, -0.364602, -0.358334, -0.342533, -0.329195, -0.309468, -0.291212, -0.188355",  \
            "-0.678312, -0.673794, -0.669595, -0.664776, -0.660338, -0.652351, -0.645255, -0.627515, -0.612854, -0.591825, -0.572911, -0.469783",  \
            "-0.981644, -0.976875, -0.972424, -0.967253, -0.962439, -0.953736, -0.945985, -0.92649, -0.910529, -0.888079, -0.868351, -0.764541",  \
            "-2.26325, -2.25805, -2.25305, -2.24709, -2.24143, -2.23095, -2.22139, -2.19684, -2.1765, -2.14836, -2.12468, -2.01459" \
          );
        }
        rise_transition (delay_IOPadIn_pad_p2c) {
          index_1 ("0.1, 0.2, 0.35, 0.5, 0.75, 1, 2, 3, 4, 8");
          index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.035, 0.05, 0.075, 0.1, 0.25");
          values ( \
            "0.023129, 0.026265, 0.029225, 0.032811, 0.036328, 0.043118, 0.049927, 0.070368, 0.090987, 0.125712, 0.160711, 0.374016",  \
            "0.025989, 0.02891, 0.031776, 0.035313, 0.038804, 0.045864, 0.052901, 0.074055, 0.095703, 0.13056, 0.165506, 0.378011",  \
            "0.030142, 0.033098, 0.035855, 0.039397, 0.042761, 0.049582, 0.056389, 0.076707, 0.09732, 0.132529, 0.168148, 0.381528",  \
            "0.034011, 0.036931, 0.039692, 0.043121, 0.046566, 0.053242, 0.059778, 0.079646, 0.099799, 0.134205, 0.16926, 0.383516",  \
            "0.039801, 0.042785, 0.045654, 0.04909, 0.05242, 0.058851, 0.065422, 0.084454, 0.104086, 0.137598, 0.1719, 0.384402",  \
            "0.045119, 0.048237, 0.051174, 0.054652, 0.058052, 0.064518, 0.070762, 0.089344, 0.108438, 0.141181, 0.174836, 0.385234",  \
            "0.064096, 0.067221, 0.070361, 0.074166, 0.077723, 0.084295, 0.090639, 0.108286, 0.125764, 0.15616, 0.187736, 0.391011",  \
            "0.080856, 0.083932, 0.087196, 0.09097, 0.094634, 0.101785, 0.108206, 0.125882, 0.14276, 0.171379, 0.201308, 0.398183",  \
            "0.096237, 0.099301, 0.102475, 0.106402, 0.110301, 0.117565, 0.124301, 0.142455, 0.159027, 0.186556, 0.215142, 0.406117",  \
            "0.150638, 0.153508, 0.15644, 0.160369, 0.164209, 0.172021, 0.179553, 0.200045, 0.218003, 0.244855, 0.270601, 0.442289" \
          );
        }
        cell_fall (delay_IOPadIn_pad_p2c) {
          index_1 ("0.1, 0.2, 0.35, 0.5, 0.75, 1, 2, 3, 4, 8");
          index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.035, 0.05, 0.075, 0.1, 0.25");
          values ( \
            "0.38624, 0.390831, 0.39509, 0.400054, 0.404645, 0.412994, 0.420471, 0.439391, 0.455043, 0.477146, 0.496373, 0.5901",  \
            "0.420187, 0.424771, 0.429043, 0.43399, 0.438587, 0.44691, 0.454372, 0.473281, 0.488931, 0.511009, 0.53022, 0.62388",  \
            "0.490265, 0.494855, 0.499122, 0.504061, 0.508649, 0.516974, 0.524431, 0.543321, 0.558951, 0.58102, 0.60023, 0.69384",  \
            "0.566583, 0.571171, 0.575434, 0.580374, 0.584963, 0.593284, 0.600733, 0.619615, 0.63524, 0.6573, 0.6765, 0.77008",  \
            "0.6982, 0.70278, 0.70704, 0.71199, 0.71657, 0.72489, 0.73233, 0.75121, 0.76683, 0.78888, 0.80806, 0.90162",  \
            "0.83201, 0.83659, 0.84085, 0.84579, 0.85038, 0.8587, 0.86614, 0.88501, 0.90063, 0.92266, 0.94184, 1.03538",  \
            "1.37362, 1.37821, 1.38247, 1.3874, 1.39199, 1.4003, 1.40775, 1.4266, 1.4422, 1.4642, 1.48335, 1.57683",  \
            "1.9179, 1.92239, 1.92661, 1.9315, 1.93604, 1.94431, 1.9517, 1.97048, 1.98603, 2.00801, 2.02714, 2.12055",  \
            "2.45391, 2.45859, 2.46299, 2.46813, 2.47292, 2.48167, 2.48951, 2.50935, 2.52555, 2.54807, 2.56747, 2.66117",  \
            "4.49927, 4.50423, 4.50906, 4.51484, 4.52035, 4.53063, 4.54005, 4.56445, 4.5848, 4.61302, 4.63671, 4.74177" \
          );
        }
        fall_transition (delay_IOPadIn_pad_p2c) {
          index_1 ("0.1, 0.2, 0.35, 0.5, 0.75, 1, 2, 3, 4, 8");
          index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.035, 0.05, 0.075, 0.1, 0.25");
          values ( \
            "0.094182, 0.096967, 0.099752, 0.103192, 0.106569, 0.112958, 0.118914, 0.135006, 0.149333, 0.171662, 0.193403, 0.32636",  \
            "0.094056, 0.09681, 0.099654, 0.103073, 0.106435, 0.112802, 0.118777, 0.134866, 0.149223, 0.171558, 0.1933, 0.32634",  \
            "0.093847, 0.096674, 0.099504, 0.102962, 0.106256, 0.112685, 0.11866, 0.134741, 0.149041, 0.17145, 0.19323, 0.32628",  \
            "0.093719, 0.096572, 0.099394, 0.102791, 0.106151, 0.112605, 0.118582, 0.134679, 0.14898, 0.17137, 0.19315, 0.32628",  \
            "0.09373, 0.09648, 0.09924, 0.10278, 0.10614, 0.11255, 0.11851, 0.13449, 0.14887, 0.17135, 0.19308, 0.32624",  \
            "0.0937, 0.09647, 0.09927, 0.10266, 0.10612, 0.11251, 0.11845, 0.13457, 0.14891, 0.1713, 0.19309, 0.32624",  \
            "0.09365, 0.09646, 0.09931, 0.1027, 0.10614, 0.11251, 0.1185, 0.13456, 0.14907, 0.17147, 0.19334, 0.32643",  \
            "0.0974, 0.10009, 0.10276, 0.10618, 0.1094, 0.11557, 0.12141, 0.13716, 0.15132, 0.17345, 0.19501, 0.32734",  \
            "0.11583, 0.11818, 0.12069, 0.1237, 0.12665, 0.13238, 0.13775, 0.15222, 0.16524, 0.1857, 0.20586, 0.33298",  \
            "0.1851, 0.18709, 0.18931, 0.19214, 0.19501, 0.20092, 0.2066, 0.22228, 0.23606, 0.25625, 0.2749, 0.38751" \
          );
        }
      }
      internal_power () {
        related_pin : "pad";
        related_pg_pin : iovdd;
        rise_power (energy_IOPadIn_pad_p2c) {
          index_1 ("0.1, 0.2, 0.35, 0.5, 0.75, 1, 2, 3, 4, 8");
          index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.035, 0.05, 0.075, 0.1, 0.25");
          values ( \
            "-0.502887, -0.502953, -0.503016, -0.503105, -0.503154, -0.50329, -0.503187, -0.503309, -0.503382, -0.503471, -0.503451, -0.503016",  \
            "-0.503065, -0.503065, -0.503101, -0.503052, -0.503055, -0.503039, -0.503128, -0.503379, -0.503425, -0.503547, -0.503603, -0.503474",  \
            "-0.503441, -0.503445, -0.503445, -0.503451, -0.503448, -0.503438, -0.503448, -0.503428, -0.503422, -0.503494, -0.503455, -0.50357",  \
            "-0.503382, -0.503385, -0.503392, -0.503382, -0.503392, -0.503392, -0.503379, -0.503395, -0.503395, -0.503438, -0.503583, -0.503263",  \
            "-0.503471, -0.503478, -0.503471, -0.503474, -0.503474, -0.503481, -0.503478, -0.503481, -0.503478, -0.503478, -0.503494, -0.503191",  \
            "-0.50353, -0.503534, -0.503534, -0.503534, -0.503537, -0.503537, -0.503537, -0.503537, -0.503537, -0.503537, -0.503524, -0.503385",  \
            "-0.503593, -0.503593, -0.503593, -0.503593, -0.503597, -0.503597, -0.503597, -0.5036, -0.503606, -0.50361, -0.503616, -0.503603",  \
            "-0.503636, -0.503636, -0.503636, -0.503636, -0.503636, -0.503636, -0.503636, -0.503636, -0.503636, -0.503636, -0.503639, -0.503659",  \
            "-0.503689, -0.503689, -0.503689, -0.503689, -0.503689, -0.503689, -0.503689, -0.503689, -0.503689, -0.503689, -0.503689, -0.503695",  \
            "-0.503775, -0.503775, -0.503775, -0.503775, -0.503775, -0.503775, -0.503775, -0.503775, -0.503775, -0.503775, -0.503775, -0.503775" \
          );
        }
        fall_power (energy_IOPadIn_pad_p2c) {
          index_1 ("0.1, 0.2, 0.35, 0.5, 0.75, 1, 2, 3, 4, 8");
          index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.035, 0.05, 0.075, 0.1, 0.25");
          values ( \
            "0.503794, 0.503784, 0.503787, 0.503787, 0.503787, 0.503787, 0.503784, 0.503787, 0.503784, 0.503787, 0.503784, 0.503783",  \
            "0.503899, 0.503903, 0.503906, 0.503899, 0.503893, 0.503896, 0.503896, 0.503899, 0.503896, 0.503896, 0.503899, 0.503896",  \
            "0.503909, 0.503906, 0.503909, 0.503906, 0.503906, 0.503909, 0.503906, 0.503909, 0.503906, 0.503906, 0.503906, 0.503906",  \
            "0.503998, 0.504005, 0.504002, 0.504002, 0.504002, 0.504002, 0.504002, 0.504002, 0.504002, 0.504002, 0.503998, 0.504001",  \
            "0.504074, 0.504074, 0.504074, 0.504074, 0.504074, 0.504074, 0.504074, 0.504074, 0.504064, 0.504064, 0.504064, 0.504064",  \
            "0.504107, 0.504107, 0.504104, 0.504101, 0.504101, 0.504101, 0.504101, 0.5041, 0.5041, 0.504094, 0.504094, 0.504093",  \
            "0.504189, 0.504186, 0.504186, 0.504183, 0.504183, 0.504179, 0.504179, 0.504179, 0.504176, 0.504176, 0.504176, 0.504176",  \
            "0.50414, 0.50414, 0.50414, 0.504136, 0.504136, 0.504136, 0.504136, 0.504136, 0.504136, 0.504136, 0.504136, 0.504136",  \
            "0.504077, 0.504077, 0.50408, 0.50408, 0.50408, 0.50408, 0.50408, 0.504077, 0.504077, 0.504077, 0.504077, 0.504076",  \
            "0.503977, 0.503977, 0.503977, 0.503977, 0.50398, 0.50398, 0.50398, 0.50398, 0.50398, 0.50398, 0.50398, 0.50398" \
          );
        }
      }
      internal_power () {
        related_pin : "pad";
        related_pg_pin : vdd;
        rise_power (energy_IOPadIn_pad_p2c) {
          index_1 ("0.1, 0.2, 0.35, 0.5, 0.75, 1, 2, 3, 4, 8");
          index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.035, 0.05, 0.075, 0.1, 0.25");
          values ( \
            "-0.00488509, -0.00474994, -0.00462108, -0.00446886, -0.00432529, -0.00406694, -0.00384592, -0.00336214, -0.00300544, -0.00260246, -0.00235608, -0.00196549",  \
            "-0.00515786, -0.0050665, -0.00497633, -0.00485696, -0.00474463, -0.00453787, -0.00435945, -0.00395631, -0.00363393, -0.00327367, -0.00298733, -0.00237954",  \
            "-0.00542043, -0.00537947, -0.00532532, -0.0052498, -0.0051727, -0.00501866, -0.00487672, -0.0045553, -0.00428753, -0.00390771, -0.00363901, -0.00292082",  \
            "-0.00554788, -0.00554818, -0.00552485, -0.00548064, -0.00543333, -0.00532378, -0.0051996, -0.00493038, -0.00470832, -0.00438802, -0.00412629, -0.0033445",  \
            "-0.00561357, -0.00567947, -0.00570417, -0.00570462, -0.00569142, -0.00562979, -0.00556597, -0.00532795, -0.00516217, -0.00490403, -0.00467601, -0.00384382",  \
            "-0.00555294, -0.0056831, -0.00575158, -0.0057949, -0.0058103, -0.00580691, -0.00576985, -0.0056066, -0.00546626, -0.00525024, -0.00505654, -0.00428915",  \
            "-0.00467897, -0.00503564, -0.00528171, -0.0054959, -0.00563427, -0.00580034, -0.00588964, -0.00597239, -0.00598433, -0.00591195, -0.00581545, -0.00529286",  \
            "-0.00340956, -0.00393552, -0.00433552, -0.00471114, -0.00498534, -0.00534089, -0.00555847, -0.0058619, -0.00598724, -0.00604446, -0.00603196, -0.00571937",  \
            "-0.0020329, -0.00268317, -0.00320775, -0.00372436, -0.00411791, -0.00466808, -0.0050161, -0.0055366, -0.00578111, -0.00595953, -0.00602647, -0.00591068",  \
            "0.00355909, 0.00263739, 0.00182116, 0.00093242, 0.000172858, -0.0010286, -0.00190402, -0.00340372, -0.00413938, -0.00478869, -0.00515251, -0.00581192" \
          );
        }
        fall_power (energy_IOPadIn_pad_p2c) {
          index_1 ("0.1, 0.2, 0.35, 0.5, 0.75, 1, 2, 3, 4, 8");
          index_2 ("0.001, 0.003, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.035, 0.05, 0.075, 0.1, 0.25");
          values ( \
            "0.0556024, 0.0549539, 0.0544176, 0.0538687, 0.0534375, 0.0528214, 0.0524307, 0.0519171, 0.0517898, 0.0518097, 0.0519342, 0.0526415",  \
            "0.0544814, 0.0538316, 0.0532921, 0.0527459, 0.0523101, 0.0516958, 0.0513081, 0.0508012, 0.0506685, 0.0506917, 0.0508094, 0.0514722",  \
            "0.0538468, 0.0531973, 0.0526592, 0.0521126, 0.05168, 0.0510679, 0.0506808, 0.0501761, 0.0500457, 0.0500686, 0.0501813, 0.0508211",  \
            "0.0535393, 0.0528902, 0.0523507, 0.0518061, 0.0513738, 0.050762, 0.0503775, 0.0498739, 0.0497447, 0.0497669, 0.0498777, 0.0505013",  \
            "0.0532488, 0.0525994, 0.0520609, 0.0515166, 0.051086, 0.0504764, 0.0500909, 0.0495891, 0.0494591, 0.0494771, 0.0495808, 0.0501812",  \
            "0.0530779, 0.0524289, 0.0518906, 0.0513456, 0.0509157, 0.0503053, 0.0499208, 0.0494192, 0.0492879, 0.0492985, 0.0493939, 0.0499684",  \
            "0.0527878, 0.0521384, 0.0515991, 0.0510533, 0.0506218, 0.0500066, 0.0496174, 0.0490914, 0.048931, 0.0488924, 0.0489442, 0.0494129",  \
            "0.0533433, 0.0526666, 0.0521035, 0.0515282, 0.0510648, 0.0503907, 0.0499457, 0.0492844, 0.0490243, 0.0488676, 0.0488392, 0.0491215",  \
            "0.0550237, 0.0542642, 0.0536128, 0.0529279, 0.0523619, 0.0515059, 0.0509139, 0.0499516, 0.0495178, 0.0491862, 0.0490464, 0.0490602",  \
            "0.0624793, 0.0614894, 0.060589, 0.0595717, 0.0586673, 0.0571451, 0.0559343, 0.0535776, 0.0523112, 0.0512033, 0.0506117, 0.0495399" \
          );
        }
      }
    }
  }
}
