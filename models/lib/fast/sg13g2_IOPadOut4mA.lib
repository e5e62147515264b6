/*
 sg13g2_IOPadOut4mA at fast, characterised by padmodels with ngspice (run 2026-12-23 CI sample).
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
      rise_capacitance : 0.0427561;
      fall_capacitance : 0.0427714;
      capacitance : 0.0427638;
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
            "0.900614, 1.20502, 1.50644, 1.80691, 2.70662, 3.60557", \
            "0.930327, 1.23472, 1.53613, 1.8366, 2.73631, 3.63526", \
            "0.959307, 1.26371, 1.56512, 1.86559, 2.76531, 3.66426", \
            "1.02548, 1.3299, 1.63131, 1.93178, 2.83148, 3.73044", \
            "1.14852, 1.45292, 1.75435, 2.05481, 2.95452, 3.85347", \
            "1.38022, 1.68463, 1.98604, 2.2865, 3.18622, 4.08517", \
            "1.81155, 2.11598, 2.4174, 2.71787, 3.61758, 4.51653" \
          );
        }
        rise_transition (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "0.720339, 1.33753, 1.95919, 2.58198, 4.45171, 6.32203", \
            "0.72056, 1.33753, 1.95917, 2.58197, 4.4517, 6.32204", \
            "0.720339, 1.33752, 1.95918, 2.58197, 4.45172, 6.32205", \
            "0.720349, 1.33744, 1.95919, 2.58197, 4.45171, 6.32203", \
            "0.720325, 1.33753, 1.9592, 2.58198, 4.45172, 6.32203", \
            "0.720303, 1.33754, 1.95918, 2.58197, 4.45172, 6.32205", \
            "0.720418, 1.33755, 1.95921, 2.58199, 4.45172, 6.32203" \
          );
        }
        cell_fall (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "0.699421, 1.00427, 1.30923, 1.61428, 2.52981, 3.44532", \
            "0.712817, 1.01796, 1.32298, 1.62771, 2.54341, 3.45875", \
            "0.719116, 1.02401, 1.32896, 1.634, 2.54952, 3.46504", \
            "0.728352, 1.03325, 1.33821, 1.64325, 2.55874, 3.47429", \
            "0.741783, 1.04664, 1.3516, 1.65664, 2.57211, 3.48769", \
            "0.768909, 1.07378, 1.37873, 1.68379, 2.59927, 3.5149", \
            "0.817453, 1.12232, 1.42729, 1.73234, 2.64784, 3.56352" \
          );
        }
        fall_transition (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "0.662203, 1.24025, 1.82399, 2.40849, 4.16243, 5.91658", \
            "0.662329, 1.24021, 1.82393, 2.40847, 4.16241, 5.91659", \
            "0.662329, 1.24026, 1.82399, 2.40847, 4.16242, 5.91658", \
            "0.662071, 1.24015, 1.824, 2.40852, 4.16242, 5.91658", \
            "0.662213, 1.24014, 1.82399, 2.40852, 4.16241, 5.91659", \
            "0.662316, 1.24019, 1.82392, 2.40849, 4.16242, 5.91659", \
            "0.662362, 1.24026, 1.824, 2.40852, 4.16243, 5.91658" \
          );
        }
      }
    }
  }
}
