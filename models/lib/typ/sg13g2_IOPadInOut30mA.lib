/*
 sg13g2_IOPadInOut30mA at typ, characterised by padmodels with ngspice (run 2026-12-23 CI sample).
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
 Index of pad to p2c combinational: refined by padmodels refine (run refine 2026-12-22), which added index_1 0.36, 0.75, 0.9 and index_2 0.036, 0.042, 0.06, 0.072, 0.084, 0.12, 0.168, 0.216.
*/
library (sg13g2_IOPadInOut30mA_typ) {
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
  lu_table_template (padmodels_10x14_pad_p2c_combinational) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.75, 0.9, 1.2, 2.4, 3.5");
    index_2 ("0.024, 0.036, 0.042, 0.048, 0.06, 0.072, 0.084, 0.096, 0.12, 0.144, 0.168, 0.192, 0.216, 0.24");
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
      max_capacitance : 0.24;
      function : "pad";
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (padmodels_10x14_pad_p2c_combinational) {
          values ( \
            "0.073858, 0.0836135, 0.0882212, 0.0926923, 0.101362, 0.109883, 0.118182, 0.126404, 0.142652, 0.158913, 0.175117, 0.191254, 0.20734, 0.223386", \
            "0.0613733, 0.0710819, 0.0757866, 0.0804433, 0.0893581, 0.0981146, 0.106957, 0.115475, 0.132566, 0.149604, 0.166457, 0.18288, 0.199095, 0.215253", \
            "0.0433236, 0.0531603, 0.0578839, 0.0623257, 0.0713962, 0.0801, 0.0887825, 0.0972109, 0.114139, 0.131052, 0.147864, 0.164593, 0.181272, 0.197901", \
            "0.0218484, 0.0317413, 0.0364841, 0.0409993, 0.0500974, 0.0587155, 0.0674092, 0.0758644, 0.0927627, 0.109501, 0.126135, 0.142696, 0.15929, 0.175886", \
            "-0.00212405, 0.00807021, 0.0127847, 0.0174176, 0.026582, 0.035128, 0.0438908, 0.0522198, 0.0690897, 0.0858149, 0.102441, 0.118992, 0.135485, 0.15193", \
            "-0.034334, -0.0240113, -0.0191141, -0.0143946, -0.00543685, 0.00351573, 0.0120743, 0.020527, 0.037256, 0.0538832, 0.0704856, 0.0870193, 0.103497, 0.119927", \
            "-0.0686079, -0.0579253, -0.0530767, -0.0483807, -0.039103, -0.0303248, -0.0216454, -0.0131465, 0.00364064, 0.0202201, 0.03668, 0.0531153, 0.0696016, 0.0860293", \
            "-0.141572, -0.130398, -0.12537, -0.120394, -0.111084, -0.102133, -0.0934575, -0.0849321, -0.0682024, -0.0516556, -0.0351308, -0.0186872, -0.00230452, 0.0140289", \
            "-0.46622, -0.453471, -0.447627, -0.442255, -0.432034, -0.422467, -0.413374, -0.404481, -0.387386, -0.370766, -0.354347, -0.337979, -0.3217, -0.305483", \
            "-0.789015, -0.77455, -0.768285, -0.762293, -0.751182, -0.740982, -0.731324, -0.72215, -0.704552, -0.687627, -0.671095, -0.654801, -0.638611, -0.62241" \
          );
        }
        rise_transition (padmodels_10x14_pad_p2c_combinational) {
          values ( \
            "0.0570441, 0.0745619, 0.0817988, 0.0911056, 0.106063, 0.12361, 0.140122, 0.1569, 0.190706, 0.224547, 0.258517, 0.292528, 0.32657, 0.360696", \
            "0.0610883, 0.0782587, 0.0857146, 0.09444, 0.110587, 0.128193, 0.144728, 0.161523, 0.195073, 0.22916, 0.263135, 0.297247, 0.331192, 0.365365", \
            "0.0636593, 0.0792128, 0.0882398, 0.0963007, 0.112157, 0.128876, 0.145851, 0.162834, 0.197386, 0.231502, 0.265483, 0.299647, 0.333799, 0.367895", \
            "0.0668762, 0.0816713, 0.0907021, 0.09859, 0.114731, 0.131138, 0.147914, 0.164693, 0.198358, 0.232665, 0.266936, 0.301183, 0.33536, 0.36958", \
            "0.0689575, 0.0849688, 0.0931508, 0.100118, 0.11693, 0.132933, 0.149132, 0.165423, 0.199238, 0.233207, 0.267137, 0.301583, 0.336052, 0.370195", \
            "0.073037, 0.0881485, 0.094956, 0.103813, 0.11909, 0.134747, 0.15101, 0.167441, 0.200363, 0.233735, 0.267958, 0.302142, 0.336285, 0.370567", \
            "0.075188, 0.0905448, 0.0989466, 0.105455, 0.121558, 0.137626, 0.153422, 0.169531, 0.202809, 0.236086, 0.269365, 0.302648, 0.336694, 0.371078", \
            "0.0814579, 0.0956623, 0.104566, 0.110725, 0.125967, 0.141038, 0.157205, 0.173314, 0.205344, 0.2379, 0.271592, 0.305238, 0.338836, 0.372524", \
            "0.106553, 0.119799, 0.125487, 0.132461, 0.146817, 0.161034, 0.175191, 0.189575, 0.220456, 0.251407, 0.282448, 0.314956, 0.34792, 0.380859", \
            "0.123805, 0.138433, 0.144541, 0.151179, 0.163822, 0.177462, 0.19097, 0.204443, 0.233624, 0.263936, 0.294281, 0.325666, 0.357542, 0.389468" \
          );
        }
        cell_fall (padmodels_10x14_pad_p2c_combinational) {
          values ( \
            "0.429438, 0.44435, 0.450742, 0.456699, 0.467734, 0.478252, 0.487689, 0.497063, 0.514104, 0.530068, 0.54528, 0.559926, 0.574131, 0.588035", \
            "0.476303, 0.490849, 0.497315, 0.503393, 0.514699, 0.525007, 0.534677, 0.543984, 0.561014, 0.576952, 0.592076, 0.606687, 0.620845, 0.63474", \
            "0.534197, 0.548819, 0.555204, 0.561326, 0.572571, 0.582932, 0.592545, 0.601668, 0.618721, 0.634686, 0.649886, 0.664504, 0.678703, 0.692597", \
            "0.595343, 0.609932, 0.61635, 0.622518, 0.633697, 0.644118, 0.653667, 0.662829, 0.679857, 0.695806, 0.711001, 0.725628, 0.739818, 0.75371", \
            "0.658025, 0.672491, 0.679047, 0.685132, 0.696321, 0.70667, 0.716282, 0.725429, 0.742505, 0.758417, 0.773585, 0.788214, 0.802415, 0.816294", \
            "0.737612, 0.751981, 0.758568, 0.764536, 0.775853, 0.786091, 0.79579, 0.804848, 0.821925, 0.837888, 0.853029, 0.867646, 0.881854, 0.895728", \
            "0.817666, 0.832291, 0.838638, 0.844682, 0.855999, 0.866255, 0.875939, 0.884993, 0.902052, 0.918015, 0.9332, 0.947791, 0.961995, 0.97588", \
            "0.979277, 0.993655, 1.00027, 1.00623, 1.0175, 1.02776, 1.03743, 1.04651, 1.06357, 1.07952, 1.09465, 1.10927, 1.12347, 1.13734", \
            "1.63081, 1.64517, 1.65172, 1.65768, 1.66899, 1.67918, 1.68887, 1.6979, 1.71494, 1.73088, 1.746, 1.7606, 1.7748, 1.78867", \
            "2.22753, 2.24222, 2.24864, 2.25483, 2.26603, 2.27647, 2.28601, 2.29517, 2.31218, 2.32811, 2.34328, 2.35789, 2.37205, 2.38593" \
          );
        }
        fall_transition (padmodels_10x14_pad_p2c_combinational) {
          values ( \
            "0.12533, 0.137823, 0.143557, 0.14884, 0.159916, 0.170583, 0.181188, 0.191749, 0.21207, 0.23326, 0.253786, 0.274774, 0.296915, 0.318309", \
            "0.125125, 0.137689, 0.143315, 0.149234, 0.159489, 0.170148, 0.181412, 0.191694, 0.212024, 0.233133, 0.253854, 0.275287, 0.29642, 0.318528", \
            "0.124719, 0.137548, 0.14308, 0.148994, 0.159252, 0.170005, 0.181287, 0.191669, 0.212014, 0.232813, 0.254031, 0.274792, 0.296614, 0.318443", \
            "0.124949, 0.137517, 0.143251, 0.148684, 0.159481, 0.170197, 0.181075, 0.191576, 0.211933, 0.23299, 0.253788, 0.274694, 0.296729, 0.318298", \
            "0.125077, 0.137063, 0.14265, 0.148348, 0.160024, 0.170563, 0.180047, 0.191334, 0.211915, 0.232878, 0.253565, 0.275211, 0.29663, 0.317663", \
            "0.124765, 0.136595, 0.142727, 0.148456, 0.159718, 0.170332, 0.180373, 0.191208, 0.212234, 0.232656, 0.253572, 0.275298, 0.296168, 0.317973", \
            "0.124951, 0.137196, 0.143199, 0.14898, 0.159249, 0.169924, 0.18115, 0.191206, 0.211873, 0.232512, 0.25406, 0.27487, 0.296078, 0.318406", \
            "0.124766, 0.136612, 0.142602, 0.148188, 0.159801, 0.170416, 0.180078, 0.191278, 0.21222, 0.232647, 0.253423, 0.27534, 0.296356, 0.317854", \
            "0.125107, 0.136875, 0.143069, 0.148926, 0.160059, 0.170741, 0.180921, 0.191608, 0.212731, 0.233072, 0.254054, 0.275702, 0.296508, 0.318344", \
            "0.13513, 0.145858, 0.150925, 0.156674, 0.167453, 0.177007, 0.186783, 0.197178, 0.216779, 0.237269, 0.258041, 0.278085, 0.299962, 0.321406" \
          );
        }
      }
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      input_voltage : core;
      rise_capacitance : 0.0333661;
      fall_capacitance : 0.0331662;
      capacitance : 0.0332661;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      input_voltage : core;
      rise_capacitance : 0.0265848;
      fall_capacitance : 0.0274844;
      capacitance : 0.0270346;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : inout;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      is_pad : true;
      input_voltage : pad;
      output_voltage : pad;
      rise_capacitance : 0.236058;
      fall_capacitance : 0.23601;
      capacitance : 0.236034;
      max_capacitance : 10;
      max_transition : 3.5;
      function : "c2p";
      three_state : "!c2p_en";
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "1.57735, 1.7231, 1.83796, 1.93643, 2.18235, 2.39262", \
            "1.59679, 1.74232, 1.85709, 1.95551, 2.20137, 2.41161", \
            "1.61085, 1.75633, 1.87108, 1.96948, 2.21532, 2.42556", \
            "1.63375, 1.77917, 1.89389, 1.99228, 2.23812, 2.44835", \
            "1.66166, 1.807, 1.92168, 2.02006, 2.26586, 2.47608", \
            "1.69439, 1.83977, 1.95448, 2.05287, 2.29869, 2.50893", \
            "1.72816, 1.87412, 1.98909, 2.08761, 2.33361, 2.54391" \
          );
        }
        rise_transition (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "0.460472, 0.623649, 0.757511, 0.87933, 1.21802, 1.54794", \
            "0.459642, 0.623149, 0.757252, 0.879089, 1.21795, 1.54792", \
            "0.459419, 0.623088, 0.757372, 0.878978, 1.21803, 1.5479", \
            "0.45937, 0.623085, 0.757058, 0.878886, 1.21796, 1.54777", \
            "0.459113, 0.622866, 0.757097, 0.878872, 1.218, 1.54781", \
            "0.459248, 0.623048, 0.757015, 0.878861, 1.21796, 1.54775", \
            "0.460865, 0.624211, 0.757793, 0.879455, 1.21823, 1.54789" \
          );
        }
        cell_fall (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "1.46455, 1.54846, 1.62415, 1.69486, 1.8879, 2.06356", \
            "1.48629, 1.57002, 1.64573, 1.71641, 1.90953, 2.08509", \
            "1.50486, 1.58866, 1.66427, 1.7349, 1.9279, 2.10361", \
            "1.54242, 1.62607, 1.70169, 1.77234, 1.96537, 2.14102", \
            "1.60044, 1.68409, 1.7597, 1.83035, 2.02334, 2.19897", \
            "1.68704, 1.77072, 1.84635, 1.91699, 2.10993, 2.28554", \
            "1.82225, 1.90608, 1.98176, 2.05242, 2.24533, 2.42092" \
          );
        }
        fall_transition (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "0.878487, 0.926097, 0.995877, 1.07257, 1.31308, 1.56805", \
            "0.882884, 0.929906, 0.999523, 1.07598, 1.31593, 1.57056", \
            "0.88733, 0.934151, 1.0031, 1.07938, 1.31883, 1.57328", \
            "0.893463, 0.939397, 1.008, 1.08399, 1.32312, 1.57687", \
            "0.895731, 0.941412, 1.01009, 1.08574, 1.32477, 1.57839", \
            "0.892653, 0.93864, 1.00754, 1.08328, 1.32258, 1.57645", \
            "0.881083, 0.92827, 0.997902, 1.07429, 1.3145, 1.56933" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (padmodels_7x6_c2p_en_pad_three_state_enable) {
          values ( \
            "1.55039, 1.70435, 1.82222, 1.92213, 2.16957, 2.3802", \
            "1.56931, 1.72326, 1.84112, 1.94102, 2.18847, 2.3991", \
            "1.58337, 1.73733, 1.8552, 1.9551, 2.20254, 2.41317", \
            "1.60573, 1.75971, 1.87757, 1.97747, 2.22492, 2.43555", \
            "1.63374, 1.78773, 1.90559, 2.00549, 2.25294, 2.46357", \
            "1.66777, 1.82175, 1.93962, 2.03951, 2.28696, 2.49759", \
            "1.703, 1.85698, 1.97484, 2.07474, 2.32219, 2.53282" \
          );
        }
        rise_transition (padmodels_7x6_c2p_en_pad_three_state_enable) {
          values ( \
            "0.497329, 0.648529, 0.776905, 0.895515, 1.22959, 1.55704", \
            "0.497299, 0.64845, 0.776902, 0.895536, 1.22958, 1.55698", \
            "0.497161, 0.648343, 0.7769, 0.895564, 1.22961, 1.55698", \
            "0.497402, 0.648517, 0.776962, 0.895463, 1.22958, 1.55697", \
            "0.497577, 0.648404, 0.776726, 0.895479, 1.22956, 1.55701", \
            "0.497372, 0.648613, 0.776968, 0.895449, 1.2296, 1.55698", \
            "0.497222, 0.648437, 0.776804, 0.895449, 1.22961, 1.55699" \
          );
        }
        cell_fall (padmodels_7x6_c2p_en_pad_three_state_enable) {
          values ( \
            "1.1075, 1.21581, 1.30371, 1.38159, 1.58695, 1.77336", \
            "1.12622, 1.23453, 1.32246, 1.40032, 1.60567, 1.79209", \
            "1.13717, 1.24553, 1.33343, 1.41131, 1.61666, 1.80307", \
            "1.15534, 1.26364, 1.35156, 1.42943, 1.63479, 1.8212", \
            "1.17746, 1.28578, 1.37368, 1.45156, 1.65692, 1.84333", \
            "1.20315, 1.31148, 1.3994, 1.47727, 1.68262, 1.86903", \
            "1.22934, 1.33769, 1.42557, 1.50345, 1.70881, 1.89522" \
          );
        }
        fall_transition (padmodels_7x6_c2p_en_pad_three_state_enable) {
          values ( \
            "0.341227, 0.462062, 0.572273, 0.677966, 0.987685, 1.29798", \
            "0.340712, 0.462484, 0.572219, 0.677873, 0.98756, 1.29794", \
            "0.340608, 0.462483, 0.57213, 0.677619, 0.987617, 1.2978", \
            "0.340878, 0.462433, 0.572231, 0.67792, 0.987584, 1.29797", \
            "0.341255, 0.461959, 0.572316, 0.677946, 0.987691, 1.29797", \
            "0.340328, 0.462514, 0.572148, 0.677744, 0.987603, 1.29788", \
            "0.341252, 0.461903, 0.57234, 0.677936, 0.987667, 1.29796" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (padmodels_7x6_c2p_en_pad_three_state_disable) {
          values ( \
            "1.16789, 1.16789, 1.16789, 1.16789, 1.16789, 1.16789", \
            "1.19141, 1.19141, 1.19141, 1.19141, 1.19141, 1.19141", \
            "1.20906, 1.20906, 1.20906, 1.20906, 1.20906, 1.20906", \
            "1.23735, 1.23735, 1.23735, 1.23735, 1.23735, 1.23735", \
            "1.27647, 1.27647, 1.27647, 1.27647, 1.27647, 1.27647", \
            "1.33289, 1.33289, 1.33289, 1.33289, 1.33289, 1.33289", \
            "1.41713, 1.41713, 1.41713, 1.41713, 1.41713, 1.41713" \
          );
        }
        rise_transition (padmodels_7x6_c2p_en_pad_three_state_disable) {
          values ( \
            "0.484128, 0.484128, 0.484128, 0.484128, 0.484128, 0.484128", \
            "0.484035, 0.484035, 0.484035, 0.484035, 0.484035, 0.484035", \
            "0.484108, 0.484108, 0.484108, 0.484108, 0.484108, 0.484108", \
            "0.483964, 0.483964, 0.483964, 0.483964, 0.483964, 0.483964", \
            "0.484152, 0.484152, 0.484152, 0.484152, 0.484152, 0.484152", \
            "0.484231, 0.484231, 0.484231, 0.484231, 0.484231, 0.484231", \
            "0.484321, 0.484321, 0.484321, 0.484321, 0.484321, 0.484321" \
          );
        }
        cell_fall (padmodels_7x6_c2p_en_pad_three_state_disable) {
          values ( \
            "1.82937, 1.82937, 1.82937, 1.82937, 1.82937, 1.82937", \
            "1.85365, 1.85365, 1.85365, 1.85365, 1.85365, 1.85365", \
            "1.87438, 1.87438, 1.87438, 1.87438, 1.87438, 1.87438", \
            "1.91275, 1.91275, 1.91275, 1.91275, 1.91275, 1.91275", \
            "1.96733, 1.96733, 1.96733, 1.96733, 1.96733, 1.96733", \
            "2.04574, 2.04574, 2.04574, 2.04574, 2.04574, 2.04574", \
            "2.16764, 2.16764, 2.16764, 2.16764, 2.16764, 2.16764" \
          );
        }
        fall_transition (padmodels_7x6_c2p_en_pad_three_state_disable) {
          values ( \
            "1.14222, 1.14222, 1.14222, 1.14222, 1.14222, 1.14222", \
            "1.14221, 1.14221, 1.14221, 1.14221, 1.14221, 1.14221", \
            "1.14214, 1.14214, 1.14214, 1.14214, 1.14214, 1.14214", \
            "1.14211, 1.14211, 1.14211, 1.14211, 1.14211, 1.14211", \
            "1.14207, 1.14207, 1.14207, 1.14207, 1.14207, 1.14207", \
            "1.14219, 1.14219, 1.14219, 1.14219, 1.14219, 1.14219", \
            "1.14215, 1.14215, 1.14215, 1.14215, 1.14215, 1.14215" \
          );
        }
      }
    }
  }
}
