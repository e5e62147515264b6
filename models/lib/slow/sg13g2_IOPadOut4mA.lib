/*
 sg13g2_IOPadOut4mA at slow, characterised by padmodels with ngspice (run 2026-12-22 CI sample per-point stop).
 Header facts from the kit library sg13g2_io_slow_1p08V_3p0V_125C; every table and capacitance is simulated.
 Netlist: the kit's sg13g2_io netlist, prepared. Every dantenna instance calls a copy whose
 darea and dperim models carry tt=0, and sub! is tied to iovss where iovss is a port.
 With the kit's diodes ngspice failed every grid extreme at default gmin. Against the kit
 netlist where it converged (gmin=1e-7 or 1e-6, run convergence 2026-12-22) the prepared
 netlist moves delays by a median of 0.4% to 3.7% and slews by 2.8% to 14.6% per corner.
*/
library (sg13g2_IOPadOut4mA_slow) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (vdd, 1.08);
  voltage_map (iovdd, 3);
  voltage_map (iovss, 0);
  voltage_map (vss, 0);
  voltage_map (GND, 0);
  operating_conditions (sg13g2_io_slow_1p08V_3p0V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : sg13g2_io_slow_1p08V_3p0V_125C;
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
    index_2 ("1, 2, 3, 4, 7, 10");
  }
  cell (sg13g2_IOPadOut4mA) {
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
      rise_capacitance : 0.038743;
      fall_capacitance : 0.0378031;
      capacitance : 0.038273;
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
            "2.30053, 2.96996, 3.63501, 4.29887, 6.28856, 8.27732", \
            "2.33063, 3.00009, 3.66513, 4.32898, 6.31868, 8.30744", \
            "2.35862, 3.02808, 3.69311, 4.35697, 6.34666, 8.33543", \
            "2.43246, 3.10192, 3.76695, 4.43081, 6.4205, 8.40927", \
            "2.58951, 3.25898, 3.92401, 4.58789, 6.57756, 8.56633", \
            "2.9217, 3.59116, 4.25619, 4.92005, 6.90974, 8.8985", \
            "3.60455, 4.27399, 4.93903, 5.60289, 7.59257, 9.58134" \
          );
        }
        rise_transition (padmodels_7x6_c2p_pad) {
          values ( \
            "1.60048, 2.96795, 4.34554, 5.7254, 9.86816, 14.0123", \
            "1.60036, 2.96796, 4.34552, 5.72541, 9.86815, 14.0123", \
            "1.60046, 2.96795, 4.34553, 5.7254, 9.86815, 14.0123", \
            "1.60037, 2.96796, 4.34551, 5.72541, 9.86815, 14.0123", \
            "1.6004, 2.96801, 4.34558, 5.72549, 9.86818, 14.0123", \
            "1.60048, 2.96794, 4.34554, 5.7254, 9.86821, 14.0123", \
            "1.60046, 2.96796, 4.34553, 5.7254, 9.86822, 14.0123" \
          );
        }
        cell_fall (padmodels_7x6_c2p_pad) {
          values ( \
            "2.28733, 2.94174, 3.59778, 4.25481, 6.22719, 8.19928", \
            "2.29959, 2.95399, 3.61016, 4.26706, 6.23944, 8.21155", \
            "2.30751, 2.96191, 3.61806, 4.27497, 6.24733, 8.21946", \
            "2.32127, 2.97565, 3.63181, 4.28871, 6.26108, 8.23325", \
            "2.34486, 2.99924, 3.65539, 4.31229, 6.28465, 8.25688", \
            "2.37907, 3.03345, 3.68959, 4.34649, 6.31885, 8.2912", \
            "2.43003, 3.08438, 3.7405, 4.39739, 6.36974, 8.34227" \
          );
        }
        fall_transition (padmodels_7x6_c2p_pad) {
          values ( \
            "1.49514, 2.77841, 4.07614, 5.37629, 9.27927, 13.183", \
            "1.49514, 2.77841, 4.07615, 5.37626, 9.27926, 13.183", \
            "1.49515, 2.77841, 4.07614, 5.37629, 9.2793, 13.1831", \
            "1.49512, 2.7784, 4.07616, 5.37628, 9.27929, 13.1831", \
            "1.49512, 2.77839, 4.07613, 5.3763, 9.2793, 13.1831", \
            "1.49508, 2.77836, 4.07615, 5.37629, 9.2793, 13.1831", \
            "1.49516, 2.77837, 4.07614, 5.3763, 9.2793, 13.1831" \
          );
        }
      }
    }
  }
}
