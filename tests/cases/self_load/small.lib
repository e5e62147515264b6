/*
 sg13g2_IOPadSmall at typ, a cut-down pad library for the self-load tests.
*/
library (sg13g2_IOPadSmall_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (small_c2p_pad) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.5, 1.5, 4");
  }
  lu_table_template (small_c2p_en_pad) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.25, 2, 6");
  }
  lu_table_template (small_pad_p2c) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("0.01, 0.02, 0.05");
  }
  cell (sg13g2_IOPadSmall) {
    pad_cell : true;
    pin (p2c) {
      direction : output;
      max_capacitance : 0.05;
      function : "pad";
      timing () {
        related_pin : "pad";
        timing_type : combinational;
        cell_rise (small_pad_p2c) {
          values ("0.3, 0.4, 0.6", "0.5, 0.6, 0.8");
        }
      }
    }
    pin (c2p) {
      direction : input;
      capacitance : 0.03;
    }
    pin (c2p_en) {
      direction : input;
      capacitance : 0.027;
    }
    pin (pad) {
      direction : inout;
      is_pad : true;
      capacitance : 0.125;
      max_capacitance : 6;
      function : "c2p";
      three_state : "!c2p_en";
      timing () {
        related_pin : "c2p";
        timing_type : combinational;
        cell_rise (small_c2p_pad) {
          values ("1.1, 1.6, 2.9", "1.3, 1.8, 3.1");
        }
        cell_fall (small_c2p_pad) {
          values ("1.0, 1.4, 2.5", "1.2, 1.6, 2.7");
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_type : three_state_enable;
        cell_rise (small_c2p_en_pad) {
          values ("0.9, 1.7, 3.6", "1.1, 1.9, 3.8");
        }
      }
    }
  }
}
