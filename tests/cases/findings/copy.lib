library (cases_findings) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  input_voltage (core) {
    vih : 1.2;
    vil : 0;
  }
  output_voltage (pad) {
    voh : 3.3;
    vol : 0;
  }
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 1");
    index_2 ("1, 2, 4");
  }
  cell (cell_a2mA) {
    area : 200;
    cell_footprint : "out";
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pin (pad) {
      direction : "output";
      function : "a";
      drive_current : 2;
      output_voltage : "pad";
      max_capacitance : 4;
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "3.1, 3.4, 3.7", \
            "3.2, 3.5, 3.8", \
            "3.3, 3.6, 3.9" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "10.5, 10.8, 11.1", \
            "10.6, 10.9, 11.2", \
            "10.7, 11, 11.3" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "11, 11.3, 11.6", \
            "11.1, 11.4, 11.7", \
            "11.2, 11.5, 11.8" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "11.5, 11.8, 12.1", \
            "11.6, 11.9, 12.2", \
            "11.7, 12, 12.3" \
          );
        }
      }
    }
    pin (a) {
      direction : "input";
      input_voltage : "core";
      capacitance : 0.01;
    }
  }
  cell (cell_a8mA) {
    area : 200;
    cell_footprint : "out";
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pin (pad) {
      direction : "output";
      function : "a";
      drive_current : 8;
      output_voltage : "pad";
      max_capacitance : 6;
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "12, 12.3, 12.6", \
            "12.1, 12.4, 12.7", \
            "12.2, 12.5, 12.8" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "12.5, 12.8, 13.1", \
            "12.6, 12.9, 13.2", \
            "12.7, 13, 13.3" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "3.1, 3.4, 3.7", \
            "3.2, 3.5, 3.8", \
            "3.3, 3.6, 3.9" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "13, 13.3, 13.6", \
            "13.1, 13.4, 13.7", \
            "13.2, 13.5, 13.8" \
          );
        }
      }
    }
    pin (a) {
      direction : "input";
      input_voltage : "core";
      capacitance : 0.01;
    }
  }
  cell (cell_b4mA) {
    area : 200;
    cell_footprint : "tri";
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pin (pad) {
      direction : "output";
      function : "a";
      three_state : "en'";
      drive_current : 4;
      output_voltage : "pad";
      max_capacitance : 4;
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "2.5, 2.8, 3.1", \
            "2.6, 2.9, 3.2", \
            "2.7, 3, 3.3" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "3, 3.3, 3.6", \
            "3.1, 3.4, 3.7", \
            "3.2, 3.5, 3.8" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "3.5, 3.8, 4.1", \
            "3.6, 3.9, 4.2", \
            "3.7, 4, 4.3" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "4, 4.3, 4.6", \
            "4.1, 4.4, 4.7", \
            "4.2, 4.5, 4.8" \
          );
        }
      }
      timing () {
        related_pin : "en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_3x3) {
          values ( \
            "4.5, 4.8, 5.1", \
            "4.6, 4.9, 5.2", \
            "4.7, 5, 5.3" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "5, 5.3, 5.6", \
            "5.1, 5.4, 5.7", \
            "5.2, 5.5, 5.8" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "5.5, 5.8, 6.1", \
            "5.6, 5.9, 6.2", \
            "5.7, 6, 6.3" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "6, 6.3, 6.6", \
            "6.1, 6.4, 6.7", \
            "6.2, 6.5, 6.8" \
          );
        }
      }
      timing () {
        related_pin : "en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x3) {
          values ( \
            "0.5, 0.8, 1.1", \
            "0.6, 0.9, 1.2", \
            "0.7, 1, 1.3" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "1, 1.3, 1.6", \
            "1.1, 1.4, 1.7", \
            "1.2, 1.5, 1.8" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.5, 1.8, 2.1", \
            "1.6, 1.9, 2.2", \
            "1.7, 2, 2.3" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "2, 2.3, 2.6", \
            "2.1, 2.4, 2.7", \
            "2.2, 2.5, 2.8" \
          );
        }
      }
    }
    pin (a) {
      direction : "input";
      input_voltage : "core";
    }
    pin (en) {
      direction : "input";
      input_voltage : "core";
    }
  }
  cell (cell_supply) {
    area : 200;
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
  }
}
