/*
 sg13g2_IOPadOut4mA at typ, characterised by padmodels with ngspice (run 2026-12-23 CI sample).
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
library (sg13g2_IOPadOut4mA_typ) {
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
      rise_capacitance : 0.0402474;
      fall_capacitance : 0.0405958;
      capacitance : 0.0404216;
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
            "1.31528, 1.75157, 2.1841, 2.61559, 3.90822, 5.20001", \
            "1.34575, 1.78204, 2.21458, 2.64607, 3.93869, 5.23049", \
            "1.37691, 1.81323, 2.24576, 2.67725, 3.96987, 5.26167", \
            "1.45328, 1.88957, 2.32211, 2.75359, 4.04622, 5.33802", \
            "1.60826, 2.04456, 2.4771, 2.90858, 4.20121, 5.493", \
            "1.91759, 2.35389, 2.78643, 3.21792, 4.51054, 5.80234", \
            "2.5147, 2.95101, 3.38353, 3.81503, 5.10765, 6.39945" \
          );
        }
        rise_transition (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "1.03309, 1.9179, 2.80895, 3.7014, 6.38068, 9.06076", \
            "1.03304, 1.9179, 2.80894, 3.70141, 6.38069, 9.06079", \
            "1.033, 1.91791, 2.80894, 3.7014, 6.38069, 9.06079", \
            "1.0331, 1.9179, 2.80896, 3.70141, 6.38069, 9.06078", \
            "1.03308, 1.91788, 2.80896, 3.70142, 6.38069, 9.06078", \
            "1.03302, 1.91784, 2.80894, 3.70143, 6.38068, 9.06079", \
            "1.03305, 1.91791, 2.80891, 3.70142, 6.38068, 9.06079" \
          );
        }
        cell_fall (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "1.14241, 1.56694, 1.99199, 2.41717, 3.69327, 4.96926", \
            "1.15851, 1.58286, 2.00782, 2.4328, 3.70894, 4.98493", \
            "1.16741, 1.59203, 2.01665, 2.44212, 3.71823, 4.99435", \
            "1.18271, 1.60731, 2.03223, 2.45727, 3.73353, 5.00951", \
            "1.20085, 1.62545, 2.05036, 2.47553, 3.75166, 5.02781", \
            "1.22775, 1.6523, 2.0772, 2.50236, 3.77847, 5.05469", \
            "1.28937, 1.71393, 2.13884, 2.56399, 3.84012, 5.11644" \
          );
        }
        fall_transition (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "0.941906, 1.75859, 2.58351, 3.40952, 5.88847, 8.36785", \
            "0.942094, 1.75854, 2.58352, 3.40948, 5.88846, 8.36786", \
            "0.942141, 1.75856, 2.58348, 3.40952, 5.88845, 8.36787", \
            "0.942067, 1.75853, 2.58352, 3.40949, 5.88846, 8.36788", \
            "0.94192, 1.75858, 2.58351, 3.40949, 5.88847, 8.36787", \
            "0.94203, 1.75858, 2.58352, 3.40948, 5.88846, 8.36787", \
            "0.942231, 1.75857, 2.58346, 3.40952, 5.88846, 8.36787" \
          );
        }
      }
    }
  }
}
