/*
 sg13g2_IOPadOut16mA at fast, characterised by padmodels with ngspice (run 2026-12-23 CI sample).
 Header facts from the kit library sg13g2_io_fast_1p32V_3p6V_m40C; every table and capacitance is simulated.
 Voltage levels follow voltage_map, and max_capacitance and max_transition are the largest load and
 slew of each pin's own tables.
 Netlist: the kit's sg13g2_io netlist, prepared. Every dantenna instance calls a copy whose
 darea and dperim models carry tt=0, and sub! is tied to iovss where iovss is a port. Every deck
 runs at reltol=1e-4. The recipe runs below were made at the default reltol=1e-3.
 At fast the kit's netlist failed every grid extreme at default gmin. Against the kit netlist at
 gmin=1e-7 the prepared netlist moves delays by a median of 0.90% and slews by 2.84% on Out4mA,
 Out16mA and TriOut4mA (12 points, run convergence 2026-12-22), and delays by 0.13% and slews by
 1.57% on InOut30mA (run convergence InOut30mA 2026-12-22).
 Index of c2p to pad combinational: the kit's grid, which padmodels refine (run refine 2026-12-22) probed and left as it was.
*/
library (sg13g2_IOPadOut16mA_fast) {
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
  input_voltage (core) {
    vih : 1.32;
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
      rise_capacitance : 0.0427595;
      fall_capacitance : 0.0427793;
      capacitance : 0.0427694;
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
            "0.930956, 1.14033, 1.46332, 1.61611, 1.84294, 2.0687", \
            "0.96066, 1.17004, 1.49304, 1.64584, 1.87265, 2.09844", \
            "0.989678, 1.19905, 1.52205, 1.67482, 1.90166, 2.12744", \
            "1.05587, 1.26524, 1.58824, 1.74103, 1.96786, 2.19362", \
            "1.17894, 1.38831, 1.71131, 1.86409, 2.09092, 2.31668", \
            "1.4106, 1.61998, 1.94298, 2.09576, 2.32259, 2.54837", \
            "1.8419, 2.05129, 2.37427, 2.52708, 2.7539, 2.97967" \
          );
        }
        rise_transition (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "0.34496, 0.63892, 1.22124, 1.52017, 1.97449, 2.43323", \
            "0.344423, 0.638979, 1.22104, 1.52009, 1.97442, 2.43328", \
            "0.344783, 0.639117, 1.22114, 1.52019, 1.97442, 2.43324", \
            "0.344957, 0.638912, 1.22124, 1.52017, 1.97449, 2.43323", \
            "0.345004, 0.638987, 1.22124, 1.52019, 1.97449, 2.43323", \
            "0.344648, 0.639112, 1.22111, 1.52018, 1.97442, 2.43325", \
            "0.344508, 0.638993, 1.22107, 1.52013, 1.97442, 2.43328" \
          );
        }
        cell_fall (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "0.689574, 0.855913, 1.14107, 1.28295, 1.50011, 1.72063", \
            "0.703113, 0.869746, 1.15456, 1.29656, 1.51352, 1.7341", \
            "0.709418, 0.875758, 1.1609, 1.30276, 1.52001, 1.74037", \
            "0.718852, 0.885096, 1.17026, 1.31212, 1.52926, 1.74966", \
            "0.732549, 0.898791, 1.18394, 1.32578, 1.54291, 1.76335", \
            "0.759563, 0.925825, 1.21098, 1.35282, 1.56994, 1.79039", \
            "0.80786, 0.974057, 1.25925, 1.40113, 1.61829, 1.83877" \
          );
        }
        fall_transition (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "0.428753, 0.644494, 1.15774, 1.43089, 1.84892, 2.27293", \
            "0.428929, 0.644785, 1.15786, 1.43086, 1.84896, 2.273", \
            "0.428966, 0.644684, 1.15786, 1.43097, 1.84898, 2.27299", \
            "0.428939, 0.644949, 1.15795, 1.43103, 1.84903, 2.27302", \
            "0.429211, 0.645148, 1.15808, 1.43114, 1.84912, 2.27314", \
            "0.429135, 0.645093, 1.15809, 1.43114, 1.84911, 2.27314", \
            "0.428719, 0.644684, 1.15776, 1.43084, 1.84892, 2.27293" \
          );
        }
      }
    }
  }
}
