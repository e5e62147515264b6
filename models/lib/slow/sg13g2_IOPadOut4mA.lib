/*
 sg13g2_IOPadOut4mA at slow, characterised by padmodels with ngspice (run 2026-12-23 CI sample).
 Header facts from the kit library sg13g2_io_slow_1p08V_3p0V_125C; every table and capacitance is simulated.
 Voltage levels follow voltage_map, and max_capacitance and max_transition are the largest load and
 slew of each pin's own tables.
 Netlist: the kit's sg13g2_io netlist, prepared. Every dantenna instance calls a copy whose
 darea and dperim models carry tt=0, and sub! is tied to iovss where iovss is a port. Every deck
 runs at reltol=1e-4. The recipe runs below were made at the default reltol=1e-3.
 At slow the kit's netlist failed every grid extreme of Out4mA, Out16mA, TriOut4mA and InOut30mA
 at default gmin, and converged at only 1 of 16 points at gmin=1e-7 and 4 of 16 at gmin=1e-6.
 Against those points the prepared netlist moves delays by a median of 0.40% and slews by 5.39%
 on the one point of Out16mA at gmin=1e-7, and delays by 0.44% and slews by 4.98% on InOut30mA at
 gmin=1e-6 (run convergence 2026-12-22). The InOut30mA figures were taken before sub! was tied,
 and no run has measured it at slow since.
 Index of c2p to pad combinational: the kit's grid, which padmodels refine (run refine 2026-12-22) probed and left as it was.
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
  input_voltage (core) {
    vih : 1.08;
    vil : 0;
    vimax : 1.08;
    vimin : 0;
  }
  output_voltage (pad) {
    voh : 3;
    vol : 0;
    vomax : 3;
    vomin : 0;
  }
  lu_table_template (padmodels_7x6_c2p_pad_combinational) {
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
      rise_capacitance : 0.0385756;
      fall_capacitance : 0.038385;
      capacitance : 0.0384803;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : output;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      is_pad : true;
      output_voltage : pad;
      max_capacitance : 10;
      function : "c2p";
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "2.30409, 2.97354, 3.63858, 4.30246, 6.29214, 8.2809", \
            "2.33082, 3.00026, 3.6653, 4.32919, 6.31887, 8.30763", \
            "2.35865, 3.0281, 3.69313, 4.35702, 6.34669, 8.33546", \
            "2.43245, 3.10191, 3.76695, 4.43084, 6.42051, 8.40927", \
            "2.58952, 3.25898, 3.92401, 4.5879, 6.57758, 8.56634", \
            "2.92171, 3.59116, 4.25619, 4.92008, 6.90976, 8.89851", \
            "3.60454, 4.274, 4.93903, 5.60292, 7.59259, 9.58136" \
          );
        }
        rise_transition (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "1.60043, 2.968, 4.34561, 5.72554, 9.86834, 14.0124", \
            "1.6005, 2.96799, 4.34563, 5.72554, 9.86835, 14.0124", \
            "1.6004, 2.968, 4.34561, 5.72555, 9.86835, 14.0124", \
            "1.6004, 2.96801, 4.3456, 5.72555, 9.86834, 14.0124", \
            "1.60043, 2.96801, 4.34561, 5.72555, 9.86834, 14.0124", \
            "1.60049, 2.96799, 4.34563, 5.72554, 9.86835, 14.0124", \
            "1.60037, 2.96801, 4.34561, 5.72555, 9.86835, 14.0124" \
          );
        }
        cell_fall (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "2.28805, 2.94224, 3.5984, 4.25547, 6.22786, 8.19977", \
            "2.29963, 2.95403, 3.61019, 4.2672, 6.23946, 8.21157", \
            "2.30717, 2.96152, 3.61773, 4.27466, 6.24699, 8.21912", \
            "2.32127, 2.97566, 3.63181, 4.28871, 6.26107, 8.23324", \
            "2.34486, 2.99925, 3.65539, 4.31228, 6.28464, 8.25687", \
            "2.37907, 3.03345, 3.68959, 4.34648, 6.31884, 8.29118", \
            "2.43004, 3.08438, 3.74051, 4.39739, 6.36974, 8.34226" \
          );
        }
        fall_transition (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "1.49514, 2.77841, 4.07615, 5.37629, 9.27926, 13.183", \
            "1.49515, 2.77842, 4.07615, 5.37626, 9.27929, 13.1831", \
            "1.49508, 2.77839, 4.07613, 5.37629, 9.27929, 13.1831", \
            "1.49515, 2.77841, 4.07615, 5.37627, 9.27929, 13.1831", \
            "1.49512, 2.77839, 4.07613, 5.37629, 9.27929, 13.1831", \
            "1.49507, 2.77836, 4.07615, 5.37628, 9.27928, 13.1831", \
            "1.49516, 2.77837, 4.07614, 5.37629, 9.27929, 13.1831" \
          );
        }
      }
    }
  }
}
