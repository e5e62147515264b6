library (cases_top_entry) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 2.5");
    index_2 ("1, 3, 10");
  }
  cell (padcell) {
    pad_cell : true;
    pin (a) {
      direction : input;
      capacitance : 0.002;
    }
    pin (slow) {
      direction : input;
      capacitance : 0.002;
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "a";
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 3");
          values ( \
            "1.5345, 1.6", \
            "0.4996, 0.7" \
          );
        }
      }
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "slow";
        sdf_cond : "slow == 1'b1";
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 3");
          values ( \
            "1.5345, 1.6", \
            "0.4996, 0.7" \
          );
        }
      }
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!slow";
        sdf_cond : "slow == 1'b0";
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 3");
          values ( \
            "1.2, 1.3", \
            "0.4, 0.5" \
          );
        }
      }
    }
  }
}
