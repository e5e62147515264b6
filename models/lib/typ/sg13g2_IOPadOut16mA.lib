/*
 sg13g2_IOPadOut16mA at typ, characterised by padmodels with ngspice (run 2026-12-23 CI sample).
 Header facts from the kit library sg13g2_io_typ_1p2V_3p3V_25C; every table and capacitance is simulated.
 Voltage levels follow voltage_map, and max_capacitance and max_transition are the largest load and
 slew of each pin's own tables.
 Netlist: the kit's sg13g2_io netlist, prepared. Every dantenna instance calls a copy whose
 darea and dperim models carry tt=0, and sub! is tied to iovss where iovss is a port. Every deck
 runs at reltol=1e-4. The recipe runs below were made at the default reltol=1e-3.
 At typ the kit's netlist failed every grid extreme at default gmin. Against the kit netlist at
 gmin=1e-7, or at gmin=1e-6 where only that converged, the prepared netlist moves delays by a
 median of 1.30% (11 points at gmin=1e-7) and 3.71% (1 point at gmin=1e-6) and slews by 3.15%
 and 14.60% on Out4mA, Out16mA and TriOut4mA (run convergence 2026-12-22), and delays by 0.17%
 and slews by 2.05% on InOut30mA at gmin=1e-7 (run convergence InOut30mA 2026-12-22).
 Index of c2p to pad combinational: the kit's grid, which padmodels refine (run refine 2026-12-22) probed and left as it was.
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
  lu_table_template (padmodels_7x6_c2p_pad_combinational) {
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
      rise_capacitance : 0.0402478;
      fall_capacitance : 0.0405997;
      capacitance : 0.0404238;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : output;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      is_pad : true;
      output_voltage : pad;
      max_capacitance : 15;
      function : "c2p";
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "1.32431, 1.61261, 2.0708, 2.28955, 2.61496, 2.93917", \
            "1.35487, 1.64315, 2.10134, 2.32009, 2.6455, 2.96971", \
            "1.38604, 1.67435, 2.13254, 2.35129, 2.67671, 3.00092", \
            "1.46243, 1.75073, 2.20893, 2.42768, 2.75309, 3.07729", \
            "1.61742, 1.90572, 2.36392, 2.58267, 2.90807, 3.23229", \
            "1.92675, 2.21506, 2.67325, 2.892, 3.21741, 3.54163", \
            "2.52389, 2.8122, 3.27039, 3.48914, 3.81456, 4.13877" \
          );
        }
        rise_transition (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "0.470003, 0.887929, 1.72983, 2.1612, 2.8155, 3.47531", \
            "0.470112, 0.888039, 1.7298, 2.16113, 2.8155, 3.47533", \
            "0.470109, 0.88795, 1.72982, 2.16123, 2.81556, 3.47532", \
            "0.469899, 0.887965, 1.72983, 2.16122, 2.81552, 3.4753", \
            "0.469923, 0.887982, 1.72983, 2.16123, 2.81554, 3.4753", \
            "0.470037, 0.887988, 1.72981, 2.16124, 2.81555, 3.47529", \
            "0.470109, 0.887967, 1.72981, 2.16124, 2.81556, 3.47531" \
          );
        }
        cell_fall (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "1.1229, 1.35356, 1.75306, 1.95263, 2.25748, 2.56636", \
            "1.1387, 1.36952, 1.76885, 1.96841, 2.27326, 2.58213", \
            "1.14821, 1.37872, 1.77827, 1.97783, 2.28266, 2.59152", \
            "1.16358, 1.39439, 1.79369, 1.99324, 2.29805, 2.60691", \
            "1.18188, 1.4127, 1.81198, 2.01151, 2.31631, 2.62515", \
            "1.20926, 1.44007, 1.8393, 2.0388, 2.34357, 2.65238", \
            "1.27114, 1.50191, 1.90115, 2.10063, 2.40538, 2.71419" \
          );
        }
        fall_transition (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "0.581132, 0.891784, 1.62646, 2.01504, 2.60874, 3.21033", \
            "0.581241, 0.891979, 1.62659, 2.01518, 2.60884, 3.21039", \
            "0.58168, 0.892005, 1.62664, 2.01518, 2.6089, 3.21042", \
            "0.581723, 0.892283, 1.62675, 2.01533, 2.60897, 3.21049", \
            "0.581725, 0.892428, 1.6269, 2.01543, 2.60903, 3.21055", \
            "0.582267, 0.89281, 1.62715, 2.01565, 2.6092, 3.21069", \
            "0.582879, 0.892861, 1.62722, 2.01569, 2.60927, 3.21074" \
          );
        }
      }
    }
  }
}
