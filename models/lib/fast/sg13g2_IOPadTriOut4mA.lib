/*
 sg13g2_IOPadTriOut4mA at fast, characterised by padmodels with ngspice (run 2026-12-23 CI sample).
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
 Index of c2p_en to pad three_state_enable: the kit's grid, which padmodels refine (run refine 2026-12-22) probed and left as it was.
 Index of c2p_en to pad three_state_disable: the kit's grid, which padmodels refine (run refine 2026-12-22) probed and left as it was.
*/
library (sg13g2_IOPadTriOut4mA_fast) {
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
      rise_capacitance : 0.03536;
      fall_capacitance : 0.0350864;
      capacitance : 0.0352232;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      input_voltage : core;
      rise_capacitance : 0.0279467;
      fall_capacitance : 0.0288937;
      capacitance : 0.0284202;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : output;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      is_pad : true;
      output_voltage : pad;
      rise_capacitance : 0.104562;
      fall_capacitance : 0.104566;
      capacitance : 0.104564;
      max_capacitance : 10;
      function : "c2p";
      three_state : "!c2p_en";
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "0.93892, 1.24333, 1.54475, 1.84523, 2.74494, 3.64389", \
            "0.953363, 1.25782, 1.55922, 1.85969, 2.75941, 3.65836", \
            "0.962022, 1.26643, 1.56785, 1.86832, 2.76804, 3.66699", \
            "0.975628, 1.28004, 1.58147, 1.88194, 2.78164, 3.6806", \
            "0.991419, 1.29582, 1.59724, 1.89771, 2.79743, 3.69638", \
            "1.00968, 1.31409, 1.6155, 1.91597, 2.81569, 3.71464", \
            "1.02421, 1.32863, 1.63005, 1.93052, 2.83024, 3.72919" \
          );
        }
        rise_transition (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "0.720656, 1.33751, 1.95919, 2.58197, 4.4517, 6.32203", \
            "0.720473, 1.33754, 1.95919, 2.58196, 4.45171, 6.32204", \
            "0.720658, 1.33745, 1.95916, 2.58196, 4.45172, 6.32204", \
            "0.720648, 1.33751, 1.95921, 2.58199, 4.45172, 6.32204", \
            "0.720648, 1.33748, 1.95914, 2.58194, 4.4517, 6.32203", \
            "0.720565, 1.33742, 1.95916, 2.58196, 4.45172, 6.32204", \
            "0.72068, 1.33745, 1.95916, 2.58196, 4.45172, 6.32205" \
          );
        }
        cell_fall (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "0.754085, 1.06146, 1.36754, 1.67322, 2.58961, 3.50529", \
            "0.771531, 1.07857, 1.38446, 1.68999, 2.60632, 3.52183", \
            "0.78586, 1.09255, 1.39833, 1.70385, 2.62002, 3.53564", \
            "0.814086, 1.12068, 1.42635, 1.7318, 2.64777, 3.56352", \
            "0.857459, 1.16403, 1.46972, 1.77515, 2.69129, 3.607", \
            "0.927027, 1.23406, 1.53995, 1.84554, 2.7618, 3.67768", \
            "1.04768, 1.3559, 1.6623, 1.96816, 2.88482, 3.801" \
          );
        }
        fall_transition (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "0.658006, 1.23955, 1.82392, 2.40851, 4.16241, 5.91659", \
            "0.658538, 1.23964, 1.82393, 2.40847, 4.16242, 5.91659", \
            "0.65903, 1.23963, 1.8239, 2.4085, 4.1624, 5.91659", \
            "0.65923, 1.23973, 1.82397, 2.40849, 4.1624, 5.91657", \
            "0.659195, 1.23966, 1.82389, 2.4085, 4.1624, 5.91659", \
            "0.658436, 1.23956, 1.82391, 2.40851, 4.16241, 5.91659", \
            "0.656804, 1.23947, 1.82396, 2.4085, 4.16243, 5.91659" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (padmodels_7x6_c2p_en_pad_three_state_enable) {
          values ( \
            "0.930521, 1.23413, 1.5352, 1.83547, 2.73491, 3.63375", \
            "0.946658, 1.25028, 1.55135, 1.85162, 2.75106, 3.6499", \
            "0.956193, 1.25979, 1.56085, 1.86113, 2.76057, 3.65941", \
            "0.972003, 1.27557, 1.57663, 1.87691, 2.77635, 3.67519", \
            "0.991629, 1.29523, 1.5963, 1.89657, 2.79601, 3.69485", \
            "1.01497, 1.31856, 1.61963, 1.9199, 2.81935, 3.71818", \
            "1.03855, 1.34216, 1.64322, 1.94349, 2.84294, 3.74177" \
          );
        }
        rise_transition (padmodels_7x6_c2p_en_pad_three_state_enable) {
          values ( \
            "0.721508, 1.33775, 1.95925, 2.58199, 4.45172, 6.32203", \
            "0.72158, 1.33775, 1.95925, 2.58199, 4.45171, 6.32203", \
            "0.721403, 1.33773, 1.95925, 2.58199, 4.45172, 6.32203", \
            "0.721627, 1.33763, 1.95919, 2.58196, 4.45172, 6.32204", \
            "0.721464, 1.33774, 1.95925, 2.58199, 4.45172, 6.32203", \
            "0.721525, 1.33771, 1.95924, 2.58199, 4.45172, 6.32204", \
            "0.721657, 1.33775, 1.95924, 2.58198, 4.45169, 6.32203" \
          );
        }
        cell_fall (padmodels_7x6_c2p_en_pad_three_state_enable) {
          values ( \
            "0.738094, 1.04708, 1.35377, 1.65979, 2.5767, 3.49306", \
            "0.752641, 1.0616, 1.3683, 1.67433, 2.59123, 3.50758", \
            "0.76027, 1.06925, 1.37594, 1.68196, 2.59886, 3.51523", \
            "0.772188, 1.08117, 1.38787, 1.69389, 2.61079, 3.52715", \
            "0.786191, 1.09517, 1.40187, 1.70789, 2.62479, 3.54115", \
            "0.801059, 1.11006, 1.41674, 1.72277, 2.63967, 3.55603", \
            "0.811252, 1.12022, 1.42692, 1.73293, 2.64984, 3.5662" \
          );
        }
        fall_transition (padmodels_7x6_c2p_en_pad_three_state_enable) {
          values ( \
            "0.655834, 1.23947, 1.82393, 2.40848, 4.16243, 5.91658", \
            "0.656033, 1.2394, 1.82389, 2.40851, 4.1624, 5.91659", \
            "0.655795, 1.23945, 1.82394, 2.4085, 4.16243, 5.91658", \
            "0.6558, 1.23947, 1.82394, 2.40849, 4.16243, 5.91658", \
            "0.655777, 1.23945, 1.82394, 2.4085, 4.16243, 5.91658", \
            "0.655993, 1.23946, 1.82388, 2.40848, 4.16242, 5.91659", \
            "0.655846, 1.23947, 1.82393, 2.40848, 4.16243, 5.91659" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (padmodels_7x6_c2p_en_pad_three_state_disable) {
          values ( \
            "0.519145, 0.519145, 0.519145, 0.519145, 0.519145, 0.519145", \
            "0.539686, 0.539686, 0.539686, 0.539686, 0.539686, 0.539686", \
            "0.551856, 0.551856, 0.551856, 0.551856, 0.551856, 0.551856", \
            "0.570884, 0.570884, 0.570884, 0.570884, 0.570884, 0.570884", \
            "0.60059, 0.60059, 0.60059, 0.60059, 0.60059, 0.60059", \
            "0.643478, 0.643478, 0.643478, 0.643478, 0.643478, 0.643478", \
            "0.709111, 0.709111, 0.709111, 0.709111, 0.709111, 0.709111" \
          );
        }
        rise_transition (padmodels_7x6_c2p_en_pad_three_state_disable) {
          values ( \
            "0.165565, 0.165565, 0.165565, 0.165565, 0.165565, 0.165565", \
            "0.165622, 0.165622, 0.165622, 0.165622, 0.165622, 0.165622", \
            "0.166387, 0.166387, 0.166387, 0.166387, 0.166387, 0.166387", \
            "0.165558, 0.165558, 0.165558, 0.165558, 0.165558, 0.165558", \
            "0.166416, 0.166416, 0.166416, 0.166416, 0.166416, 0.166416", \
            "0.166281, 0.166281, 0.166281, 0.166281, 0.166281, 0.166281", \
            "0.166431, 0.166431, 0.166431, 0.166431, 0.166431, 0.166431" \
          );
        }
        cell_fall (padmodels_7x6_c2p_en_pad_three_state_disable) {
          values ( \
            "0.439179, 0.439179, 0.439179, 0.439179, 0.439179, 0.439179", \
            "0.460791, 0.460791, 0.460791, 0.460791, 0.460791, 0.460791", \
            "0.477446, 0.477446, 0.477446, 0.477446, 0.477446, 0.477446", \
            "0.504012, 0.504012, 0.504012, 0.504012, 0.504012, 0.504012", \
            "0.543148, 0.543148, 0.543148, 0.543148, 0.543148, 0.543148", \
            "0.601427, 0.601427, 0.601427, 0.601427, 0.601427, 0.601427", \
            "0.698937, 0.698937, 0.698937, 0.698937, 0.698937, 0.698937" \
          );
        }
        fall_transition (padmodels_7x6_c2p_en_pad_three_state_disable) {
          values ( \
            "0.170396, 0.170396, 0.170396, 0.170396, 0.170396, 0.170396", \
            "0.170061, 0.170061, 0.170061, 0.170061, 0.170061, 0.170061", \
            "0.170311, 0.170311, 0.170311, 0.170311, 0.170311, 0.170311", \
            "0.169895, 0.169895, 0.169895, 0.169895, 0.169895, 0.169895", \
            "0.170963, 0.170963, 0.170963, 0.170963, 0.170963, 0.170963", \
            "0.170156, 0.170156, 0.170156, 0.170156, 0.170156, 0.170156", \
            "0.172164, 0.172164, 0.172164, 0.172164, 0.172164, 0.172164" \
          );
        }
      }
    }
  }
}
