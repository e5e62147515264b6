/*
 sg13g2_IOPadTriOut4mA at typ, characterised by padmodels with ngspice (run 2026-12-23 CI sample).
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
 Index of c2p_en to pad three_state_enable: the kit's grid, which padmodels refine (run refine 2026-12-22) probed and left as it was.
 Index of c2p_en to pad three_state_disable: the kit's grid, which padmodels refine (run refine 2026-12-22) probed and left as it was.
*/
library (sg13g2_IOPadTriOut4mA_typ) {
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
  lu_table_template (padmodels_7x6_c2p_en_pad_three_state_enable) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("1, 2, 3, 4, 7, 10");
  }
  lu_table_template (padmodels_7x6_c2p_en_pad_three_state_disable) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("1, 2, 3, 4, 7, 10");
  }
  cell (sg13g2_IOPadTriOut4mA) {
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
      rise_capacitance : 0.0333676;
      fall_capacitance : 0.0332326;
      capacitance : 0.0333001;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      input_voltage : core;
      rise_capacitance : 0.0265848;
      fall_capacitance : 0.027484;
      capacitance : 0.0270344;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : output;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      is_pad : true;
      output_voltage : pad;
      rise_capacitance : 0.109952;
      fall_capacitance : 0.109939;
      capacitance : 0.109946;
      max_capacitance : 10;
      function : "c2p";
      three_state : "!c2p_en";
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "1.37368, 1.80999, 2.24252, 2.67401, 3.96662, 5.25842", \
            "1.3926, 1.82889, 2.26143, 2.69292, 3.98554, 5.27734", \
            "1.40653, 1.84283, 2.27538, 2.70685, 3.99948, 5.29128", \
            "1.42931, 1.86563, 2.29815, 2.72964, 4.02226, 5.31406", \
            "1.45705, 1.89334, 2.3259, 2.75737, 4.05, 5.3418", \
            "1.48993, 1.92626, 2.35878, 2.79028, 4.08289, 5.37469", \
            "1.52507, 1.9614, 2.39393, 2.82542, 4.11804, 5.40983" \
          );
        }
        rise_transition (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "1.03307, 1.91791, 2.80894, 3.7014, 6.38069, 9.06079", \
            "1.03311, 1.91787, 2.80895, 3.7014, 6.38069, 9.06078", \
            "1.03303, 1.91787, 2.80896, 3.70142, 6.38069, 9.06079", \
            "1.03301, 1.91791, 2.80893, 3.70141, 6.38068, 9.06079", \
            "1.03312, 1.91785, 2.80896, 3.70142, 6.38069, 9.06079", \
            "1.03302, 1.91791, 2.80892, 3.70141, 6.38068, 9.06079", \
            "1.0331, 1.9179, 2.80894, 3.70139, 6.3807, 9.06078" \
          );
        }
        cell_fall (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "1.23268, 1.66095, 2.08755, 2.51369, 3.79119, 5.06738", \
            "1.25286, 1.68089, 2.10738, 2.53343, 3.81095, 5.08714", \
            "1.26989, 1.6976, 2.12402, 2.55001, 3.8273, 5.10359", \
            "1.3055, 1.7328, 2.15897, 2.58484, 3.86206, 5.13829", \
            "1.36275, 1.78983, 2.21588, 2.64169, 3.9188, 5.1951", \
            "1.45048, 1.87772, 2.30384, 2.72967, 4.00678, 5.28327", \
            "1.58933, 2.01738, 2.44382, 2.86984, 4.14723, 5.4242" \
          );
        }
        fall_transition (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "0.936193, 1.75795, 2.58341, 3.40951, 5.88845, 8.36786", \
            "0.936469, 1.75796, 2.58341, 3.40951, 5.88845, 8.36787", \
            "0.936862, 1.75795, 2.58346, 3.40949, 5.88847, 8.36786", \
            "0.937399, 1.75801, 2.58347, 3.4095, 5.88846, 8.36786", \
            "0.937742, 1.75804, 2.58343, 3.40951, 5.88846, 8.36787", \
            "0.937399, 1.75801, 2.58342, 3.40951, 5.88845, 8.36787", \
            "0.936424, 1.75793, 2.58345, 3.4095, 5.88845, 8.36788" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (padmodels_7x6_c2p_en_pad_three_state_enable) {
          values ( \
            "1.36193, 1.79722, 2.22933, 2.66059, 3.9529, 5.24456", \
            "1.3808, 1.81609, 2.24821, 2.67946, 3.97177, 5.26344", \
            "1.39487, 1.83017, 2.26229, 2.69353, 3.98585, 5.27751", \
            "1.41729, 1.85256, 2.28468, 2.71594, 4.00824, 5.29991", \
            "1.44532, 1.88059, 2.31273, 2.74398, 4.03629, 5.32795", \
            "1.47939, 1.91466, 2.34678, 2.77804, 4.07034, 5.36201", \
            "1.51462, 1.94991, 2.38204, 2.81329, 4.1056, 5.39726" \
          );
        }
        rise_transition (padmodels_7x6_c2p_en_pad_three_state_enable) {
          values ( \
            "1.03434, 1.91813, 2.80899, 3.70141, 6.38069, 9.06078", \
            "1.03427, 1.91814, 2.809, 3.70142, 6.38069, 9.06079", \
            "1.03421, 1.91813, 2.809, 3.70143, 6.38069, 9.06079", \
            "1.03434, 1.91808, 2.80897, 3.70142, 6.38069, 9.06079", \
            "1.03422, 1.91808, 2.809, 3.70144, 6.38067, 9.06079", \
            "1.03435, 1.91809, 2.80896, 3.70142, 6.38069, 9.06079", \
            "1.03422, 1.91811, 2.809, 3.70143, 6.38068, 9.06079" \
          );
        }
        cell_fall (padmodels_7x6_c2p_en_pad_three_state_enable) {
          values ( \
            "1.21362, 1.64343, 2.07056, 2.49697, 3.7749, 5.05223", \
            "1.23235, 1.66215, 2.08929, 2.5157, 3.79362, 5.07095", \
            "1.24333, 1.67313, 2.10027, 2.52667, 3.8046, 5.08194", \
            "1.26146, 1.69126, 2.1184, 2.54481, 3.82273, 5.10007", \
            "1.28359, 1.7134, 2.14053, 2.56694, 3.84487, 5.1222", \
            "1.30926, 1.73906, 2.16621, 2.59261, 3.87053, 5.14787", \
            "1.33547, 1.76529, 2.19242, 2.61883, 3.89675, 5.17409" \
          );
        }
        fall_transition (padmodels_7x6_c2p_en_pad_three_state_enable) {
          values ( \
            "0.935268, 1.75796, 2.58344, 3.40949, 5.88847, 8.36785", \
            "0.935165, 1.758, 2.58339, 3.40951, 5.88845, 8.36788", \
            "0.935252, 1.75797, 2.58343, 3.4095, 5.88845, 8.36788", \
            "0.935183, 1.75799, 2.58341, 3.40951, 5.88845, 8.36787", \
            "0.935288, 1.75795, 2.58345, 3.40948, 5.88847, 8.36786", \
            "0.935173, 1.75799, 2.58342, 3.40951, 5.88844, 8.36788", \
            "0.935305, 1.75795, 2.58345, 3.40948, 5.88847, 8.36786" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (padmodels_7x6_c2p_en_pad_three_state_disable) {
          values ( \
            "0.769063, 0.769063, 0.769063, 0.769063, 0.769063, 0.769063", \
            "0.792477, 0.792477, 0.792477, 0.792477, 0.792477, 0.792477", \
            "0.810208, 0.810208, 0.810208, 0.810208, 0.810208, 0.810208", \
            "0.838312, 0.838312, 0.838312, 0.838312, 0.838312, 0.838312", \
            "0.877641, 0.877641, 0.877641, 0.877641, 0.877641, 0.877641", \
            "0.933572, 0.933572, 0.933572, 0.933572, 0.933572, 0.933572", \
            "1.01819, 1.01819, 1.01819, 1.01819, 1.01819, 1.01819" \
          );
        }
        rise_transition (padmodels_7x6_c2p_en_pad_three_state_disable) {
          values ( \
            "0.217889, 0.217889, 0.217889, 0.217889, 0.217889, 0.217889", \
            "0.217738, 0.217738, 0.217738, 0.217738, 0.217738, 0.217738", \
            "0.217934, 0.217934, 0.217934, 0.217934, 0.217934, 0.217934", \
            "0.217647, 0.217647, 0.217647, 0.217647, 0.217647, 0.217647", \
            "0.217997, 0.217997, 0.217997, 0.217997, 0.217997, 0.217997", \
            "0.217426, 0.217426, 0.217426, 0.217426, 0.217426, 0.217426", \
            "0.217812, 0.217812, 0.217812, 0.217812, 0.217812, 0.217812" \
          );
        }
        cell_fall (padmodels_7x6_c2p_en_pad_three_state_disable) {
          values ( \
            "0.775472, 0.775472, 0.775472, 0.775472, 0.775472, 0.775472", \
            "0.79979, 0.79979, 0.79979, 0.79979, 0.79979, 0.79979", \
            "0.820229, 0.820229, 0.820229, 0.820229, 0.820229, 0.820229", \
            "0.858661, 0.858661, 0.858661, 0.858661, 0.858661, 0.858661", \
            "0.913378, 0.913378, 0.913378, 0.913378, 0.913378, 0.913378", \
            "0.992079, 0.992079, 0.992079, 0.992079, 0.992079, 0.992079", \
            "1.11407, 1.11407, 1.11407, 1.11407, 1.11407, 1.11407" \
          );
        }
        fall_transition (padmodels_7x6_c2p_en_pad_three_state_disable) {
          values ( \
            "0.275428, 0.275428, 0.275428, 0.275428, 0.275428, 0.275428", \
            "0.275385, 0.275385, 0.275385, 0.275385, 0.275385, 0.275385", \
            "0.275419, 0.275419, 0.275419, 0.275419, 0.275419, 0.275419", \
            "0.275411, 0.275411, 0.275411, 0.275411, 0.275411, 0.275411", \
            "0.275311, 0.275311, 0.275311, 0.275311, 0.275311, 0.275311", \
            "0.275923, 0.275923, 0.275923, 0.275923, 0.275923, 0.275923", \
            "0.275641, 0.275641, 0.275641, 0.275641, 0.275641, 0.275641" \
          );
        }
      }
    }
  }
}
