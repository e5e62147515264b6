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
  