library (cases_clean) {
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
          values ( \
            "1.1, 1.4, 3.1", \
            "1.2, 1.7, 3", \
            "1.7, 2, 3.9" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "1.6, 1.9, 3.6", \
            "1.7, 2.2, 3.5", \
            "2.2, 2.5, 4.4" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.35, 1.65, 3.35", \
            "1.45, 1.95, 3.25", \
            "1.95, 2.25, 4.15" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "1.85, 2.15, 3.85", \
            "1.95, 2.45, 3.75", \
            "2.45, 2.75, 4.65" \
          );
        }
      }
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "slow";
        sdf_cond : "slow == 1'b1";
        cell_rise (delay_5x5) {
          values ( \
            "1, 1.4, 2.9", \
            "1.2, 1.55, 3", \
            "1.6, 2, 3.8" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "1.5, 1.9, 3.4", \
            "1.7, 2.05, 3.5", \
            "2.1, 2.5, 4.3" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.25, 1.65, 3.15", \
            "1.45, 1.8, 3.25", \
            "1.85, 2.25, 4.05" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "1.75, 2.15, 3.65", \
            "1.95, 2.3, 3.75", \
            "2.35, 2.75, 4.55" \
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
          values ( \
            "1.1, 1.3, 3.1", \
            "1.15, 1.7, 2.95", \
            "1.7, 1.9, 3.9" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "1.6, 1.8, 3.6", \
            "1.65, 2.2, 3.45", \
            "2.2, 2.4, 4.4" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.35, 1.55, 3.35", \
            "1.4, 1.95, 3.2", \
            "1.95, 2.15, 4.15" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "1.85, 2.05, 3.85", \
            "1.9, 2.45, 3.7", \
            "2.45, 2.65, 4.65" \
          );
        }
      }
    }
  }
}
