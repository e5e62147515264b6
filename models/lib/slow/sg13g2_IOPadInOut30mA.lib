/*
 sg13g2_IOPadInOut30mA at slow, characterised by padmodels with ngspice (run 2026-12-22 CI sample three-state).
 Header facts from the kit library sg13g2_io_slow_1p08V_3p0V_125C; every table and capacitance is simulated.
 Netlist: the kit's sg13g2_io netlist, prepared. Every dantenna instance calls a copy whose
 darea and dperim models carry tt=0, and sub! is tied to iovss where iovss is a port. Every deck
 runs at reltol=1e-4. The recipe runs below were made at the default reltol=1e-3. With the
 kit's diodes ngspice failed every grid extreme at default gmin. Against the kit netlist where
 it converged (gmin=1e-7 or 1e-6) the prepared netlist moves delays by a median of 0.4% to 3.7%
 and slews by 2.8% to 14.6% per corner on Out4mA, Out16mA and TriOut4mA (run convergence
 2026-12-22), and delays by 0.13% to 0.17% and slews by 1.6% to 2.1% on InOut30mA at typ and
 fast (run convergence InOut30mA 2026-12-22).
*/
library (sg13g2_IOPadInOut30mA_slow) {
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
  lu_table_template (padmodels_7x6_c2p_en_pad) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("1, 2, 3, 4, 7, 10");
  }
  lu_table_template (padmodels_7x6_pad_p2c) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
    index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
  }
  cell (sg13g2_IOPadInOut30mA) {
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
    pin (p2c) {
      direction : output;
      related_power_pin : vdd;
      related_ground_pin : vss;
      output_voltage : core;
      function : "pad";
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (padmodels_7x6_pad_p2c) {
          values ( \
            "0.116683, 0.14453, 0.197185, 0.248945, 0.300316, 0.351711", \
            "0.117299, 0.147656, 0.202585, 0.254449, 0.30598, 0.357378", \
            "0.0969786, 0.127255, 0.183193, 0.237489, 0.291295, 0.344041", \
            "0.0817797, 0.112421, 0.168204, 0.222303, 0.275806, 0.329035", \
            "-0.0185241, 0.013568, 0.0698683, 0.123496, 0.176424, 0.229141", \
            "-0.277396, -0.241925, -0.183493, -0.12967, -0.0769253, -0.0246349", \
            "-0.546637, -0.508187, -0.447412, -0.392937, -0.340228, -0.288049" \
          );
        }
        rise_transition (padmodels_7x6_pad_p2c) {
          values ( \
            "0.084296, 0.13392, 0.239026, 0.344978, 0.451602, 0.558419", \
            "0.092476, 0.142735, 0.245999, 0.350783, 0.456236, 0.561877", \
            "0.0976738, 0.149593, 0.254429, 0.35891, 0.464001, 0.569661", \
            "0.101837, 0.150914, 0.255872, 0.36182, 0.466873, 0.57238", \
            "0.114509, 0.162028, 0.262543, 0.366548, 0.47183, 0.577995", \
            "0.139653, 0.185329, 0.279666, 0.379393, 0.482075, 0.586", \
            "0.163297, 0.206537, 0.29698, 0.393108, 0.492804, 0.59467" \
          );
        }
        cell_fall (padmodels_7x6_pad_p2c) {
          values ( \
            "0.643122, 0.686241, 0.750632, 0.803795, 0.852048, 0.89781", \
            "0.675063, 0.718165, 0.78273, 0.835699, 0.883836, 0.929485", \
            "0.783545, 0.82667, 0.89097, 0.944044, 0.992216, 1.03785", \
            "0.843394, 0.886466, 0.950783, 1.00386, 1.05202, 1.09768", \
            "1.15718, 1.20033, 1.26457, 1.31759, 1.36574, 1.41136", \
            "1.80238, 1.84549, 1.90976, 1.96269, 2.01082, 2.05642", \
            "2.3985, 2.44147, 2.50561, 2.55857, 2.60666, 2.65225" \
          );
        }
        fall_transition (padmodels_7x6_pad_p2c) {
          values ( \
            "0.195445, 0.232773, 0.301081, 0.36832, 0.437236, 0.507503", \
            "0.194948, 0.232471, 0.300643, 0.368305, 0.436976, 0.507583", \
            "0.195669, 0.2331, 0.301035, 0.368232, 0.437422, 0.50772", \
            "0.195724, 0.232969, 0.301126, 0.36817, 0.437431, 0.507628", \
            "0.19543, 0.232976, 0.300902, 0.36835, 0.437405, 0.507763", \
            "0.194701, 0.232397, 0.300336, 0.368673, 0.437196, 0.507788", \
            "0.196112, 0.23361, 0.301837, 0.368836, 0.438103, 0.508231" \
          );
        }
      }
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      input_voltage : core;
      rise_capacitance : 0.0317206;
      fall_capacitance : 0.0315506;
      capacitance : 0.0316356;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      input_voltage : core;
      rise_capacitance : 0.0252634;
      fall_capacitance : 0.0262541;
      capacitance : 0.0257587;
    }
    pin (pad) {
      direction : inout;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      is_pad : true;
      output_voltage : pad;
      rise_capacitance : 0.247703;
      fall_capacitance : 0.247728;
      capacitance : 0.247716;
      function : "c2p";
      three_state : "!c2p_en";
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (padmodels_7x6_c2p_pad) {
          values ( \
            "2.64711, 2.8629, 3.03302, 3.17943, 3.54823, 3.86685", \
            "2.66887, 2.8846, 3.05472, 3.20112, 3.56988, 3.8885", \
            "2.68552, 2.90106, 3.07112, 3.21747, 3.58621, 3.90481", \
            "2.7172, 2.93278, 3.10282, 3.24918, 3.61791, 3.93651", \
            "2.75888, 2.97452, 3.1446, 3.29098, 3.65972, 3.97833", \
            "2.811, 3.0267, 3.19683, 3.3432, 3.71197, 4.03058", \
            "2.8692, 3.08522, 3.25548, 3.40193, 3.77079, 4.08944" \
          );
        }
        rise_transition (padmodels_7x6_c2p_pad) {
          values ( \
            "0.68762, 0.924627, 1.1244, 1.30891, 1.83214, 2.34538", \
            "0.687324, 0.924395, 1.12427, 1.30893, 1.83209, 2.34543", \
            "0.686791, 0.924207, 1.12408, 1.3088, 1.83202, 2.34534", \
            "0.686943, 0.924231, 1.12414, 1.30874, 1.83206, 2.34534", \
            "0.687073, 0.924274, 1.1242, 1.30886, 1.83207, 2.34541", \
            "0.686988, 0.924451, 1.12421, 1.30891, 1.83208, 2.34542", \
            "0.688149, 0.92507, 1.12464, 1.3092, 1.83219, 2.34544" \
          );
        }
        cell_fall (padmodels_7x6_c2p_pad) {
          values ( \
            "2.7711, 2.89994, 3.01593, 3.12383, 3.41845, 3.68704", \
            "2.79446, 2.92322, 3.03932, 3.14711, 3.44184, 3.71035", \
            "2.81515, 2.94381, 3.05965, 3.16764, 3.46228, 3.7309", \
            "2.85855, 2.98711, 3.10293, 3.21084, 3.50549, 3.77417", \
            "2.93254, 3.06101, 3.1768, 3.28469, 3.57933, 3.84799", \
            "3.04781, 3.1763, 3.29205, 3.39994, 3.69454, 3.96317", \
            "3.22182, 3.3504, 3.4662, 3.57409, 3.86864, 4.13726" \
          );
        }
        fall_transition (padmodels_7x6_c2p_pad) {
          values ( \
            "1.29248, 1.37669, 1.49068, 1.61299, 1.99772, 2.40966", \
            "1.29497, 1.37895, 1.49258, 1.61477, 1.99937, 2.41089", \
            "1.29884, 1.38233, 1.49568, 1.61772, 2.00186, 2.41302", \
            "1.30726, 1.38993, 1.50275, 1.62437, 2.00753, 2.41808", \
            "1.31391, 1.39595, 1.50826, 1.62955, 2.01209, 2.42203", \
            "1.31588, 1.39756, 1.5097, 1.631, 2.01334, 2.42312", \
            "1.30809, 1.39066, 1.50339, 1.62494, 2.00819, 2.41864" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (padmodels_7x6_c2p_en_pad) {
          values ( \
            "2.61404, 2.83856, 3.01177, 3.15957, 3.52978, 3.84868", \
            "2.63255, 2.85709, 3.03031, 3.17811, 3.54832, 3.86722", \
            "2.64872, 2.87326, 3.04646, 3.19427, 3.56448, 3.88338", \
            "2.67844, 2.90297, 3.0762, 3.22399, 3.5942, 3.9131", \
            "2.71685, 2.9414, 3.11461, 3.26242, 3.63263, 3.95153", \
            "2.766, 2.99056, 3.16377, 3.31159, 3.68179, 4.00069", \
            "2.82089, 3.04545, 3.21866, 3.36647, 3.73668, 4.05558" \
          );
        }
        rise_transition (padmodels_7x6_c2p_en_pad) {
          values ( \
            "0.732725, 0.955302, 1.14887, 1.32999, 1.8475, 2.35759", \
            "0.732632, 0.955339, 1.14892, 1.32997, 1.84748, 2.3576", \
            "0.732717, 0.955207, 1.1488, 1.32998, 1.84753, 2.35763", \
            "0.732682, 0.955307, 1.1489, 1.32998, 1.84747, 2.35758", \
            "0.732469, 0.955383, 1.14887, 1.32994, 1.8475, 2.35766", \
            "0.732441, 0.955348, 1.14886, 1.32997, 1.84749, 2.35768", \
            "0.732435, 0.955352, 1.14885, 1.32996, 1.84749, 2.35768" \
          );
        }
        cell_fall (padmodels_7x6_c2p_en_pad) {
          values ( \
            "2.25553, 2.42139, 2.55617, 2.67579, 2.9922, 3.28025", \
            "2.27766, 2.44354, 2.57831, 2.69793, 3.01435, 3.3024", \
            "2.29302, 2.45888, 2.59366, 2.71327, 3.02969, 3.31774", \
            "2.31847, 2.48433, 2.61911, 2.73873, 3.05514, 3.34319", \
            "2.35142, 2.51727, 2.65205, 2.77166, 3.08808, 3.37612", \
            "2.39144, 2.55732, 2.69209, 2.81171, 3.12813, 3.41618", \
            "2.4364, 2.60227, 2.73705, 2.85667, 3.17308, 3.46113" \
          );
        }
        fall_transition (padmodels_7x6_c2p_en_pad) {
          values ( \
            "0.543357, 0.731481, 0.903878, 1.07007, 1.55971, 2.05044", \
            "0.54316, 0.731516, 0.903884, 1.07003, 1.55959, 2.05047", \
            "0.543352, 0.731497, 0.903858, 1.07006, 1.55972, 2.05045", \
            "0.543354, 0.731491, 0.903866, 1.07007, 1.55971, 2.05045", \
            "0.543337, 0.73151, 0.903829, 1.07005, 1.55972, 2.05046", \
            "0.543244, 0.731458, 0.903903, 1.07006, 1.55963, 2.05046", \
            "0.54335, 0.731459, 0.90389, 1.07008, 1.5597, 2.05043" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (padmodels_7x6_c2p_en_pad) {
          values ( \
            "2.01151, 2.01151, 2.01151, 2.01151, 2.01151, 2.01151", \
            "2.03631, 2.03631, 2.03631, 2.03631, 2.03631, 2.03631", \
            "2.05745, 2.05745, 2.05745, 2.05745, 2.05745, 2.05745", \
            "2.09808, 2.09808, 2.09808, 2.09808, 2.09808, 2.09808", \
            "2.15128, 2.15128, 2.15128, 2.15128, 2.15128, 2.15128", \
            "2.22775, 2.22775, 2.22775, 2.22775, 2.22775, 2.22775", \
            "2.33858, 2.33858, 2.33858, 2.33858, 2.33858, 2.33858" \
          );
        }
        rise_transition (padmodels_7x6_c2p_en_pad) {
          values ( \
            "0.697128, 0.697128, 0.697128, 0.697128, 0.697128, 0.697128", \
            "0.697109, 0.697109, 0.697109, 0.697109, 0.697109, 0.697109", \
            "0.697113, 0.697113, 0.697113, 0.697113, 0.697113, 0.697113", \
            "0.697375, 0.697375, 0.697375, 0.697375, 0.697375, 0.697375", \
            "0.697171, 0.697171, 0.697171, 0.697171, 0.697171, 0.697171", \
            "0.697405, 0.697405, 0.697405, 0.697405, 0.697405, 0.697405", \
            "0.697388, 0.697388, 0.697388, 0.697388, 0.697388, 0.697388" \
          );
        }
        cell_fall (padmodels_7x6_c2p_en_pad) {
          values ( \
            "3.25985, 3.25985, 3.25985, 3.25985, 3.25985, 3.25985", \
            "3.28485, 3.28485, 3.28485, 3.28485, 3.28485, 3.28485", \
            "3.30671, 3.30671, 3.30671, 3.30671, 3.30671, 3.30671", \
            "3.35407, 3.35407, 3.35407, 3.35407, 3.35407, 3.35407", \
            "3.42691, 3.42691, 3.42691, 3.42691, 3.42691, 3.42691", \
            "3.53392, 3.53392, 3.53392, 3.53392, 3.53392, 3.53392", \
            "3.69189, 3.69189, 3.69189, 3.69189, 3.69189, 3.69189" \
          );
        }
        fall_transition (padmodels_7x6_c2p_en_pad) {
          values ( \
            "1.72336, 1.72336, 1.72336, 1.72336, 1.72336, 1.72336", \
            "1.72338, 1.72338, 1.72338, 1.72338, 1.72338, 1.72338", \
            "1.72323, 1.72323, 1.72323, 1.72323, 1.72323, 1.72323", \
            "1.72323, 1.72323, 1.72323, 1.72323, 1.72323, 1.72323", \
            "1.72317, 1.72317, 1.72317, 1.72317, 1.72317, 1.72317", \
            "1.72306, 1.72306, 1.72306, 1.72306, 1.72306, 1.72306", \
            "1.72286, 1.72286, 1.72286, 1.72286, 1.72286, 1.72286" \
          );
        }
      }
    }
  }
}
