/*
 sg13g2_IOPadTriOut4mA at slow, characterised by padmodels with ngspice (run 2026-12-23 CI sample).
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
 Index of c2p_en to pad three_state_enable: the kit's grid, which padmodels refine (run refine 2026-12-22) probed and left as it was.
 Index of c2p_en to pad three_state_disable: the kit's grid, which padmodels refine (run refine 2026-12-22) probed and left as it was.
*/
library (sg13g2_IOPadTriOut4mA_slow) {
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
      rise_capacitance : 0.0317208;
      fall_capacitance : 0.0315506;
      capacitance : 0.0316357;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      input_voltage : core;
      rise_capacitance : 0.0252638;
      fall_capacitance : 0.026254;
      capacitance : 0.0257589;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : output;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      is_pad : true;
      output_voltage : pad;
      rise_capacitance : 0.115552;
      fall_capacitance : 0.115511;
      capacitance : 0.115532;
      max_capacitance : 10;
      function : "c2p";
      three_state : "!c2p_en";
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "2.3986, 3.06806, 3.73309, 4.39698, 6.38665, 8.37541", \
            "2.42019, 3.08966, 3.75469, 4.41857, 6.40825, 8.39701", \
            "2.43646, 3.10591, 3.77095, 4.43484, 6.42451, 8.41327", \
            "2.46814, 3.13759, 3.80263, 4.46652, 6.45619, 8.44495", \
            "2.50996, 3.17944, 3.84447, 4.50836, 6.49803, 8.48679", \
            "2.56232, 3.23178, 3.89681, 4.5607, 6.55037, 8.53913", \
            "2.62138, 3.29082, 3.95586, 4.61975, 6.60941, 8.59817" \
          );
        }
        rise_transition (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "1.60044, 2.968, 4.34561, 5.72555, 9.86834, 14.0124", \
            "1.60044, 2.96801, 4.34562, 5.72555, 9.86834, 14.0124", \
            "1.60049, 2.968, 4.34562, 5.72554, 9.86835, 14.0124", \
            "1.60044, 2.968, 4.34561, 5.72555, 9.86835, 14.0124", \
            "1.60042, 2.96801, 4.34561, 5.72555, 9.86834, 14.0124", \
            "1.6005, 2.96799, 4.34563, 5.72554, 9.86835, 14.0124", \
            "1.60051, 2.96799, 4.34563, 5.72554, 9.86835, 14.0124" \
          );
        }
        cell_fall (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "2.42768, 3.08733, 3.74624, 4.40437, 6.37906, 8.35146", \
            "2.45017, 3.10983, 3.76852, 4.42672, 6.40152, 8.37376", \
            "2.46956, 3.12906, 3.78758, 4.44587, 6.42026, 8.39278", \
            "2.5101, 3.16904, 3.82733, 4.48548, 6.45978, 8.43223", \
            "2.58185, 3.2403, 3.89837, 4.5564, 6.53052, 8.50305", \
            "2.69642, 3.35466, 4.0126, 4.67056, 6.64454, 8.6173", \
            "2.87284, 3.53147, 4.18953, 4.84754, 6.82153, 8.79473" \
          );
        }
        fall_transition (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "1.48648, 2.77756, 4.07608, 5.37627, 9.27926, 13.183", \
            "1.48661, 2.77756, 4.07605, 5.37625, 9.27929, 13.183", \
            "1.48693, 2.77756, 4.07609, 5.37625, 9.27929, 13.1831", \
            "1.48776, 2.77757, 4.07609, 5.37627, 9.27928, 13.1831", \
            "1.4884, 2.77763, 4.07609, 5.37628, 9.27928, 13.1831", \
            "1.48862, 2.77764, 4.0761, 5.37626, 9.27929, 13.1831", \
            "1.48778, 2.7776, 4.07609, 5.37625, 9.27929, 13.1831" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (padmodels_7x6_c2p_en_pad_three_state_enable) {
          values ( \
            "2.38112, 3.04928, 3.71378, 4.37739, 6.36667, 8.35527", \
            "2.3996, 3.06775, 3.73226, 4.39587, 6.38515, 8.37374", \
            "2.41573, 3.08389, 3.74839, 4.412, 6.40128, 8.38988", \
            "2.44546, 3.11362, 3.77813, 4.44173, 6.43101, 8.41961", \
            "2.48394, 3.1521, 3.81661, 4.48022, 6.46949, 8.45809", \
            "2.53318, 3.20134, 3.86585, 4.52945, 6.51873, 8.50733", \
            "2.58815, 3.25631, 3.92082, 4.58442, 6.5737, 8.5623" \
          );
        }
        rise_transition (padmodels_7x6_c2p_en_pad_three_state_enable) {
          values ( \
            "1.60232, 2.96834, 4.34571, 5.72555, 9.86834, 14.0124", \
            "1.60232, 2.96836, 4.34571, 5.72556, 9.86835, 14.0124", \
            "1.60231, 2.96836, 4.34571, 5.72557, 9.86834, 14.0124", \
            "1.60232, 2.96835, 4.34571, 5.72555, 9.86835, 14.0124", \
            "1.60227, 2.96837, 4.3457, 5.72557, 9.86835, 14.0124", \
            "1.60223, 2.96837, 4.3457, 5.72557, 9.86835, 14.0124", \
            "1.60223, 2.96837, 4.3457, 5.72557, 9.86835, 14.0124" \
          );
        }
        cell_fall (padmodels_7x6_c2p_en_pad_three_state_enable) {
          values ( \
            "2.39866, 3.06123, 3.72087, 4.37973, 6.35491, 8.32946", \
            "2.42081, 3.08338, 3.74302, 4.40188, 6.37706, 8.35161", \
            "2.43615, 3.09872, 3.75836, 4.41722, 6.3924, 8.36695", \
            "2.4616, 3.12417, 3.78381, 4.44267, 6.41785, 8.3924", \
            "2.49453, 3.15711, 3.81675, 4.47561, 6.45079, 8.42534", \
            "2.53458, 3.19716, 3.8568, 4.51565, 6.49084, 8.46538", \
            "2.57953, 3.24211, 3.90175, 4.5606, 6.53579, 8.51033" \
          );
        }
        fall_transition (padmodels_7x6_c2p_en_pad_three_state_enable) {
          values ( \
            "1.48545, 2.77799, 4.07623, 5.37631, 9.27927, 13.1831", \
            "1.48551, 2.77795, 4.07625, 5.37629, 9.27929, 13.1831", \
            "1.48544, 2.778, 4.07623, 5.37631, 9.27928, 13.1831", \
            "1.48545, 2.77799, 4.07623, 5.37631, 9.27928, 13.1831", \
            "1.48544, 2.778, 4.07622, 5.37631, 9.27928, 13.1831", \
            "1.4855, 2.77795, 4.07625, 5.3763, 9.27929, 13.1831", \
            "1.48544, 2.77798, 4.07624, 5.37631, 9.27928, 13.1831" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (padmodels_7x6_c2p_en_pad_three_state_disable) {
          values ( \
            "1.45375, 1.45375, 1.45375, 1.45375, 1.45375, 1.45375", \
            "1.47862, 1.47862, 1.47862, 1.47862, 1.47862, 1.47862", \
            "1.49995, 1.49995, 1.49995, 1.49995, 1.49995, 1.49995", \
            "1.5406, 1.5406, 1.5406, 1.5406, 1.5406, 1.5406", \
            "1.59381, 1.59381, 1.59381, 1.59381, 1.59381, 1.59381", \
            "1.6703, 1.6703, 1.6703, 1.6703, 1.6703, 1.6703", \
            "1.78128, 1.78128, 1.78128, 1.78128, 1.78128, 1.78128" \
          );
        }
        rise_transition (padmodels_7x6_c2p_en_pad_three_state_disable) {
          values ( \
            "0.32982, 0.32982, 0.32982, 0.32982, 0.32982, 0.32982", \
            "0.329835, 0.329835, 0.329835, 0.329835, 0.329835, 0.329835", \
            "0.33, 0.33, 0.33, 0.33, 0.33, 0.33", \
            "0.330221, 0.330221, 0.330221, 0.330221, 0.330221, 0.330221", \
            "0.33014, 0.33014, 0.33014, 0.33014, 0.33014, 0.33014", \
            "0.330237, 0.330237, 0.330237, 0.330237, 0.330237, 0.330237", \
            "0.330394, 0.330394, 0.330394, 0.330394, 0.330394, 0.330394" \
          );
        }
        cell_fall (padmodels_7x6_c2p_en_pad_three_state_disable) {
          values ( \
            "1.71205, 1.71205, 1.71205, 1.71205, 1.71205, 1.71205", \
            "1.73701, 1.73701, 1.73701, 1.73701, 1.73701, 1.73701", \
            "1.7589, 1.7589, 1.7589, 1.7589, 1.7589, 1.7589", \
            "1.8058, 1.8058, 1.8058, 1.8058, 1.8058, 1.8058", \
            "1.87886, 1.87886, 1.87886, 1.87886, 1.87886, 1.87886", \
            "1.98564, 1.98564, 1.98564, 1.98564, 1.98564, 1.98564", \
            "2.14362, 2.14362, 2.14362, 2.14362, 2.14362, 2.14362" \
          );
        }
        fall_transition (padmodels_7x6_c2p_en_pad_three_state_disable) {
          values ( \
            "0.514503, 0.514503, 0.514503, 0.514503, 0.514503, 0.514503", \
            "0.514504, 0.514504, 0.514504, 0.514504, 0.514504, 0.514504", \
            "0.514226, 0.514226, 0.514226, 0.514226, 0.514226, 0.514226", \
            "0.513764, 0.513764, 0.513764, 0.513764, 0.513764, 0.513764", \
            "0.513761, 0.513761, 0.513761, 0.513761, 0.513761, 0.513761", \
            "0.513077, 0.513077, 0.513077, 0.513077, 0.513077, 0.513077", \
            "0.511534, 0.511534, 0.511534, 0.511534, 0.511534, 0.511534" \
          );
        }
      }
    }
  }
}
