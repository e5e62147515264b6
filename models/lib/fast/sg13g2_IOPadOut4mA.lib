/*
 sg13g2_IOPadOut4mA at fast, characterised by padmodels with ngspice (run 2026-12-22 CI sample per-point stop).
 Header facts from the kit library sg13g2_io_fast_1p32V_3p6V_m40C; every table and capacitance is simulated.
 Netlist: the kit's sg13g2_io netlist, prepared. Every dantenna instance calls a copy whose
 darea and dperim models carry tt=0, and sub! is tied to iovss where iovss is a port.
 With the kit's diodes ngspice failed every grid extreme at default gmin. Against the kit
 netlist where it converged (gmin=1e-7 or 1e-6, run convergence 2026-12-22) the prepared
 netlist moves delays by a median of 0.4% to 3.7% and slews by 2.8% to 14.6% per corner.
*/
library (sg13g2_IOPadOut4mA_fast) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  voltage_map (vdd, 1.32);
  voltage_map (iovdd, 3.6);
  voltage_map (iovss, 0);
  voltage_map (vss, 0);
  voltage_map (GND, 0);
  operating_conditions (sg13g2_io_fast_1p32V_3p6V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : sg13g2_io_fast_1p32V_3p6V_m40C;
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
      rise_capacitance : 0.0430538;
      fall_capacitance : 0.0428702;
      capacitance : 0.042962;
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
            "0.90004, 1.20448, 1.50589, 1.80636, 2.70607, 3.60502", \
            "0.930743, 1.23517, 1.53659, 1.83706, 2.73677, 3.63572", \
            "0.957568, 1.26201, 1.56342, 1.86389, 2.7636, 3.66255", \
            "1.02546, 1.32986, 1.63127, 1.93174, 2.83145, 3.73041", \
            "1.14851, 1.45294, 1.75436, 2.05483, 2.95454, 3.85349", \
            "1.38022, 1.68466, 1.98607, 2.28653, 3.18624, 4.0852", \
            "1.81156, 2.116, 2.41742, 2.71788, 3.6176, 4.51654" \
          );
        }
        rise_transition (padmodels_7x6_c2p_pad) {
          values ( \
            "0.720611, 1.33755, 1.95921, 2.58197, 4.45166, 6.32194", \
            "0.720461, 1.33753, 1.9592, 2.58196, 4.45167, 6.32196", \
            "0.720597, 1.33755, 1.95921, 2.58196, 4.45165, 6.32194", \
            "0.720618, 1.33746, 1.95915, 2.58191, 4.45165, 6.32197", \
            "0.720476, 1.33753, 1.9592, 2.58196, 4.45166, 6.32196", \
            "0.720637, 1.33755, 1.9592, 2.58195, 4.45164, 6.32195", \
            "0.720592, 1.33755, 1.95921, 2.58197, 4.45169, 6.322" \
          );
        }
        cell_fall (padmodels_7x6_c2p_pad) {
          values ( \
            "0.698684, 1.00394, 1.3089, 1.61394, 2.52943, 3.445", \
            "0.713711, 1.01862, 1.32358, 1.62862, 2.54411, 3.45965", \
            "0.720355, 1.02525, 1.33021, 1.63524, 2.55073, 3.46629", \
            "0.729044, 1.03392, 1.33888, 1.64393, 2.55941, 3.47497", \
            "0.741795, 1.04664, 1.35158, 1.65663, 2.5721, 3.48769", \
            "0.768894, 1.07377, 1.37872, 1.68377, 2.59926, 3.51489", \
            "0.817447, 1.12232, 1.42727, 1.73233, 2.64783, 3.56351" \
          );
        }
        fall_transition (padmodels_7x6_c2p_pad) {
          values ( \
            "0.662011, 1.2402, 1.82401, 2.40852, 4.16242, 5.91659", \
            "0.662156, 1.24024, 1.82401, 2.40851, 4.16243, 5.91658", \
            "0.662286, 1.24027, 1.824, 2.40849, 4.16243, 5.91658", \
            "0.662239, 1.24014, 1.82395, 2.4085, 4.16241, 5.9166", \
            "0.662331, 1.24019, 1.82393, 2.4085, 4.16242, 5.91659", \
            "0.662308, 1.24022, 1.82392, 2.40849, 4.16242, 5.9166", \
            "0.662361, 1.24026, 1.824, 2.40848, 4.16243, 5.91658" \
          );
        }
      }
    }
  }
}
