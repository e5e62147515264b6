/*
 sg13g2_IOPadOut16mA at typ, characterised by padmodels with ngspice (run 2026-12-22 CI sample per-point stop).
 Header facts from the kit library sg13g2_io_typ_1p2V_3p3V_25C; every table and capacitance is simulated.
 Netlist: the kit's sg13g2_io netlist, prepared. Every dantenna instance calls a copy whose
 darea and dperim models carry tt=0, and sub! is tied to iovss where iovss is a port.
 With the kit's diodes ngspice failed every grid extreme at default gmin. Against the kit
 netlist where it converged (gmin=1e-7 or 1e-6, run convergence 2026-12-22) the prepared
 netlist moves delays by a median of 0.4% to 3.7% and slews by 2.8% to 14.6% per corner.
*/
library (sg13g2_IOPadOut16mA_typ) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (vdd, 1.2);
  voltage_map (iovdd, 3.3);
  voltage_map (iovss, 0);
  voltage_map (vss, 0);
  voltage_map (GND, 0);
  operating_conditions (sg13g2_io_typ_1p2V_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_io_typ_1p2V_3p3V_25C;
  input_voltage (pad) {
    vih : 3.3;
    vil : 0;
    vimax : 3.3;
    vimin : 0;
  }
  input_voltage (core) {
    vih : 1.2;
    vil : 0;
    vimax : 1.2;
    vimin : 0;
  }
  output_voltage (pad) {
    voh : 3.3;
    vol : 0;
    vomax : 3.3;
    vomin : 0;
  }
  output_voltage (core) {
    voh : 1.2;
    vol : 0;
    vomax : 1.2;
    vomin : 0;
  }
  lu_table_template (padmodels_7x6_c2p_pad) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("1, 3, 7, 9, 12, 15");
  }
  cell (sg13g2_IOPadOut16mA) {
    pad_cell : true;
    area : 14400;
    dont_touch : true;
    dont_use : true;
    pg_pin (iovdd) {
      voltage_name : iovdd;
      pg_type : primary_power;
    }
    pg_pin (iovss) {
      voltage_name : iovss;
      pg_type : primary_ground;
    }
    pg_pin (vdd) {
      voltage_name : vdd;
      pg_type : primary_power;
    }
    pg_pin (vss) {
      voltage_name : vss;
      pg_type : primary_ground;
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      input_voltage : core;
      rise_capacitance : 0.0408244;
      fall_capacitance : 0.0383895;
      capacitance : 0.039607;
    }
    pin (pad) {
      direction : output;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      is_pad : true;
      output_voltage : pad;
      function : "c2p";
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (padmodels_7x6_c2p_pad) {
          values ( \
            "1.32269, 1.61098, 2.06917, 2.28792, 2.61333, 2.93754", \
            "1.35352, 1.64181, 2.1, 2.31875, 2.64416, 2.96837", \
            "1.38601, 1.67431, 2.13251, 2.35126, 2.67667, 3.00088", \
            "1.46238, 1.75069, 2.20888, 2.42763, 2.75304, 3.07725", \
            "1.6174, 1.9057, 2.3639, 2.58265, 2.90806, 3.23227", \
            "1.92674, 2.21505, 2.67324, 2.89199, 3.2174, 3.54161", \
            "2.52388, 2.81218, 3.27038, 3.48913, 3.81454, 4.13876" \
          );
        }
        rise_transition (padmodels_7x6_c2p_pad) {
          values ( \
            "0.470079, 0.887995, 1.72982, 2.16117, 2.81548, 3.47528", \
            "0.470111, 0.888036, 1.7298, 2.16113, 2.8155, 3.47533", \
            "0.470056, 0.887985, 1.7298, 2.16124, 2.81553, 3.47525", \
            "0.469902, 0.887964, 1.72983, 2.16122, 2.81552, 3.4753", \
            "0.469922, 0.887982, 1.72983, 2.16123, 2.81554, 3.4753", \
            "0.470036, 0.887989, 1.72981, 2.16124, 2.81555, 3.47529", \
            "0.470108, 0.887967, 1.72981, 2.16124, 2.81556, 3.47527" \
          );
        }
        cell_fall (padmodels_7x6_c2p_pad) {
          values ( \
            "1.12247, 1.35324, 1.75261, 1.95219, 2.25705, 2.56593", \
            "1.13955, 1.37036, 1.76969, 1.96926, 2.27409, 2.58297", \
            "1.14896, 1.37976, 1.77909, 1.97864, 2.28348, 2.59234", \
            "1.16356, 1.39437, 1.79367, 1.99322, 2.29803, 2.60689", \
            "1.18188, 1.41269, 1.81197, 2.0115, 2.3163, 2.62515", \
            "1.20924, 1.44005, 1.83929, 2.03878, 2.34355, 2.65237", \
            "1.27112, 1.5019, 1.90114, 2.10062, 2.40537, 2.71417" \
          );
        }
        fall_transition (padmodels_7x6_c2p_pad) {
          values ( \
            "0.58111, 0.891756, 1.6265, 2.01505, 2.60875, 3.21033", \
            "0.581437, 0.89203, 1.62657, 2.01518, 2.60886, 3.21039", \
            "0.581274, 0.892087, 1.62668, 2.01524, 2.60887, 3.21043", \
            "0.581786, 0.892298, 1.62675, 2.01533, 2.60898, 3.21049", \
            "0.581724, 0.892428, 1.6269, 2.01543, 2.60903, 3.21055", \
            "0.58227, 0.892812, 1.62715, 2.01565, 2.6092, 3.21069", \
            "0.582881, 0.892862, 1.62722, 2.01569, 2.60927, 3.21074" \
          );
        }
      }
    }
  }
}
