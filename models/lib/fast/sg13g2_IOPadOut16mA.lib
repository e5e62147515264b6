/*
 sg13g2_IOPadOut16mA at fast, characterised by padmodels with ngspice (run 2026-12-22 CI sample per-point stop).
 Header facts from the kit library sg13g2_io_fast_1p32V_3p6V_m40C; every table and capacitance is simulated.
 Netlist: the kit's sg13g2_io netlist, prepared. Every dantenna instance calls a copy whose
 darea and dperim models carry tt=0, and sub! is tied to iovss where iovss is a port.
 With the kit's diodes ngspice failed every grid extreme at default gmin. Against the kit
 netlist where it converged (gmin=1e-7 or 1e-6, run convergence 2026-12-22) the prepared
 netlist moves delays by a median of 0.4% to 3.7% and slews by 2.8% to 14.6% per corner.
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
      rise_capacitance : 0.0430474;
      fall_capacitance : 0.040823;
      capacitance : 0.0419352;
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
            "0.930354, 1.13974, 1.46274, 1.61553, 1.84236, 2.06813", \
            "0.961083, 1.17046, 1.49346, 1.64626, 1.87307, 2.09886", \
            "0.987927, 1.19732, 1.52032, 1.67311, 1.89994, 2.12572", \
            "1.05585, 1.26519, 1.58819, 1.74097, 1.9678, 2.19357", \
            "1.1789, 1.38828, 1.71128, 1.86408, 2.09089, 2.31668", \
            "1.41059, 1.61998, 1.94298, 2.09575, 2.32259, 2.54837", \
            "1.8419, 2.05127, 2.37427, 2.52707, 2.75388, 2.97967" \
          );
        }
        rise_transition (padmodels_7x6_c2p_pad) {
          values ( \
            "0.344489, 0.639088, 1.22107, 1.52016, 1.97442, 2.43325", \
            "0.344607, 0.638947, 1.22107, 1.52007, 1.97442, 2.43326", \
            "0.344474, 0.639078, 1.22105, 1.52015, 1.97443, 2.43325", \
            "0.344973, 0.638997, 1.22124, 1.52019, 1.97449, 2.43322", \
            "0.344568, 0.638965, 1.22105, 1.52008, 1.97442, 2.43326", \
            "0.344522, 0.639111, 1.22111, 1.52018, 1.97442, 2.43325", \
            "0.3445, 0.639003, 1.22104, 1.5201, 1.97443, 2.43326" \
          );
        }
        cell_fall (padmodels_7x6_c2p_pad) {
          values ( \
            "0.689236, 0.85556, 1.14073, 1.28261, 1.49977, 1.72023", \
            "0.703997, 0.870332, 1.15549, 1.29736, 1.51451, 1.73498", \
            "0.710696, 0.877023, 1.16216, 1.30403, 1.52118, 1.74164", \
            "0.719518, 0.885771, 1.17094, 1.31279, 1.52994, 1.75039", \
            "0.732548, 0.89879, 1.18394, 1.32578, 1.5429, 1.76335", \
            "0.759562, 0.925824, 1.21098, 1.35282, 1.56994, 1.79039", \
            "0.807859, 0.974057, 1.25925, 1.40113, 1.61829, 1.83877" \
          );
        }
        fall_transition (padmodels_7x6_c2p_pad) {
          values ( \
            "0.428679, 0.644404, 1.15765, 1.43089, 1.84889, 2.27294", \
            "0.428876, 0.644576, 1.15778, 1.43094, 1.84895, 2.27295", \
            "0.428987, 0.644721, 1.15788, 1.43096, 1.84899, 2.273", \
            "0.428883, 0.644933, 1.15793, 1.43104, 1.84902, 2.27306", \
            "0.429211, 0.645148, 1.15808, 1.43114, 1.84912, 2.27314", \
            "0.429135, 0.645093, 1.15809, 1.43114, 1.84911, 2.27314", \
            "0.428719, 0.644684, 1.15776, 1.43084, 1.84892, 2.27293" \
          );
        }
      }
    }
  }
}
