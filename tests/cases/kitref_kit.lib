/* kit-style library for the kitref tests: time in ps, capacitance in fF, load as the first index */
library (kitcase) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1000, 2000");
    index_2 ("100, 200");
  }
  cell (sg13g2_IOPadOut16mA) {
    pin (c2p) {
      direction : input;
    }
    pin (pad) {
      direction : output;
      function : "c2p";
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (load_by_slew) {
          index_1 ("1500, 4000");
          index_2 ("150, 300");
          values ( \
            "942.5, 1085",  \
            "1480, 1660" \
          );
        }
        cell_fall (load_by_slew) {
          index_1 ("1500, 4000");
          index_2 ("150, 300");
          values ( \
            "848.25, 976.5",  \
            "1332, 1494" \
          );
        }
        rise_transition (load_by_slew) {
          index_1 ("1500, 4000");
          index_2 ("150, 300");
          values ( \
            "565.5, 651",  \
            "888, 996" \
          );
        }
        fall_transition (load_by_slew) {
          index_1 ("1500, 4000");
          index_2 ("150, 300");
          values ( \
            "471.25, 542.5",  \
            "740, 830" \
          );
        }
      }
    }
  }
}
