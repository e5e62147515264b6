library (cases_voltage) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  voltage_map (vdd, 1.32);
  voltage_map (iovdd, 3.6);
  voltage_map (vss, 0);
  voltage_map (iovss, 0);
  input_voltage (core) {
    vih : high;
    vil : 0;
    vimax : 1.32;
    vimin : 0;
  }
  output_voltage (pad) {
    voh : 3.6;
    vol : 0;
    vomax : 3.6;
    vomin : 0;
  }
  cell (cell_out) {
    area : 100;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pin (pad) {
      direction : output;
      function : "c2p";
      output_voltage : pad;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
    }
    pin (c2p) {
      direction : input;
      input_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
    }
  }
}
