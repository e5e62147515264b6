/*
 sg13g2_IOPadIn at typ, characterised by padmodels with ngspice (run 2026-12-23 ring).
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
 Index of pad to p2c combinational: refined by padmodels refine (run refine 2026-12-22), which added index_1 0.36, 0.75, 0.9 and index_2 0.036, 0.042, 0.06, 0.072, 0.084, 0.12, 0.168, 0.216.
*/
library (sg13g2_IOPadIn_typ) {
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
  output_voltage (core) {
    voh : 1.2;
    vol : 0;
    vomax : 1.2;
    vomin : 0;
  }
  lu_table_template (padmodels_10x14_pad_p2c_combinational) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.75, 0.9, 1.2, 2.4, 3.5");
    index_2 ("0.024, 0.036, 0.042, 0.048, 0.06, 0.072, 0.084, 0.096, 0.12, 0.144, 0.168, 0.192, 0.216, 0.24");
  }
  cell (sg13g2_IOPadIn) {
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
            "0.0738873, 0.0836014, 0.0882469, 0.0927022, 0.101352, 0.109836, 0.118201, 0.126406, 0.142704, 0.158917, 0.175131, 0.191272, 0.207356, 0.223395", \
            "0.0613733, 0.0710819, 0.0757866, 0.0804433, 0.0893581, 0.0981151, 0.106957, 0.115475, 0.132566, 0.149604, 0.166454, 0.182882, 0.199083, 0.215171", \
            "0.0433236, 0.0531603, 0.0578845, 0.0623257, 0.0713962, 0.0801, 0.0887825, 0.0972109, 0.114139, 0.131052, 0.147864, 0.164593, 0.181272, 0.197901", \
            "0.0218489, 0.0317413, 0.0364841, 0.0409993, 0.0500974, 0.0587155, 0.0674092, 0.0758644, 0.0927627, 0.109501, 0.126135, 0.142696, 0.15929, 0.175886", \
            "-0.00212405, 0.00807021, 0.0127847, 0.0174176, 0.026582, 0.0351279, 0.0438907, 0.0522197, 0.0690897, 0.085816, 0.102442, 0.118993, 0.135486, 0.151931", \
            "-0.034334, -0.0240113, -0.019114, -0.0143946, -0.00543685, 0.00351574, 0.0120743, 0.020527, 0.037256, 0.0538832, 0.0704856, 0.0870193, 0.103497, 0.119927", \
            "-0.0686079, -0.0579246, -0.053076, -0.0483798, -0.039103, -0.0303248, -0.0216454, -0.0131465, 0.00364064, 0.0202201, 0.03668, 0.0531153, 0.0696016, 0.0860293", \
            "-0.141572, -0.130398, -0.12537, -0.120394, -0.111084, -0.102133, -0.0934565, -0.0849321, -0.0682024, -0.0516556, -0.0351308, -0.0186872, -0.00230452, 0.0140305", \
            "-0.46622, -0.453471, -0.447627, -0.442256, -0.432035, -0.422467, -0.413374, -0.404481, -0.387386, -0.370765, -0.354346, -0.337978, -0.321698, -0.305481", \
            "-0.789015, -0.77455, -0.768285, -0.762294, -0.751182, -0.740982, -0.731324, -0.72215, -0.704552, -0.687627, -0.671095, -0.654801, -0.638611, -0.62241" \
          );
        }
        rise_transition (padmodels_10x14_pad_p2c_combinational) {
          values ( \
            "0.0577259, 0.0738633, 0.0828766, 0.0900969, 0.106586, 0.12293, 0.139749, 0.156665, 0.190517, 0.224525, 0.258505, 0.292523, 0.326572, 0.360665", \
            "0.0610883, 0.0782587, 0.0857146, 0.09444, 0.110587, 0.128106, 0.144791, 0.161691, 0.194937, 0.229069, 0.26308, 0.297221, 0.331181, 0.365184", \
            "0.0636593, 0.0792128, 0.0882411, 0.0963007, 0.112157, 0.128876, 0.145851, 0.162834, 0.197386, 0.231502, 0.265483, 0.299647, 0.333799, 0.367894", \
            "0.0668775, 0.0816713, 0.0907021, 0.09859, 0.114731, 0.131138, 0.147914, 0.164693, 0.198358, 0.232665, 0.266936, 0.301183, 0.33536, 0.369579", \
            "0.0689575, 0.0849689, 0.0931508, 0.100118, 0.11693, 0.132933, 0.149132, 0.165423, 0.199238, 0.233208, 0.267137, 0.301584, 0.336053, 0.370195", \
            "0.073037, 0.0881484, 0.0949559, 0.103813, 0.11909, 0.134748, 0.15101, 0.167441, 0.200363, 0.233735, 0.267958, 0.302142, 0.336285, 0.370567", \
            "0.075188, 0.0905455, 0.0989487, 0.105455, 0.121558, 0.137626, 0.153422, 0.169531, 0.202809, 0.236086, 0.269365, 0.302648, 0.336694, 0.371078", \
            "0.0814579, 0.0956623, 0.104566, 0.110725, 0.125967, 0.141039, 0.157206, 0.173314, 0.205344, 0.2379, 0.271592, 0.305238, 0.338836, 0.372525", \
            "0.106553, 0.119799, 0.125487, 0.132462, 0.146817, 0.161034, 0.175191, 0.189575, 0.220456, 0.251408, 0.282449, 0.314957, 0.347921, 0.380861", \
            "0.123805, 0.138433, 0.144541, 0.151179, 0.163822, 0.177462, 0.19097, 0.204443, 0.233624, 0.263936, 0.294281, 0.325666, 0.357542, 0.389468" \
          );
        }
        cell_fall (padmodels_10x14_pad_p2c_combinational) {
          values ( \
            "0.429536, 0.444114, 0.450595, 0.456831, 0.468149, 0.478386, 0.487951, 0.497167, 0.514207, 0.53016, 0.545367, 0.560016, 0.574223, 0.588124", \
            "0.476381, 0.490828, 0.497434, 0.503456, 0.514706, 0.525028, 0.534671, 0.543809, 0.560905, 0.576853, 0.59202, 0.606654, 0.620867, 0.634749", \
            "0.534197, 0.548819, 0.555204, 0.561326, 0.572571, 0.582932, 0.592545, 0.601668, 0.618721, 0.634686, 0.649886, 0.664504, 0.678703, 0.692597", \
            "0.595343, 0.609932, 0.61635, 0.622517, 0.633697, 0.644118, 0.653667, 0.662829, 0.679857, 0.695806, 0.711001, 0.725628, 0.739818, 0.75371", \
            "0.658025, 0.672491, 0.679047, 0.685138, 0.696321, 0.70667, 0.716282, 0.725429, 0.742505, 0.758417, 0.773585, 0.788214, 0.802415, 0.816294", \
            "0.737612, 0.751981, 0.758568, 0.764538, 0.775853, 0.786091, 0.79579, 0.804848, 0.821925, 0.837888, 0.853029, 0.867646, 0.881854, 0.895728", \
            "0.817666, 0.832291, 0.838638, 0.844679, 0.855998, 0.866255, 0.875939, 0.884993, 0.902052, 0.918015, 0.9332, 0.947791, 0.961995, 0.97588", \
            "0.979277, 0.993655, 1.00027, 1.00623, 1.0175, 1.02776, 1.03743, 1.04651, 1.06357, 1.07952, 1.09465, 1.10927, 1.12347, 1.13734", \
            "1.63081, 1.64517, 1.65172, 1.65768, 1.66899, 1.67918, 1.68887, 1.6979, 1.71494, 1.73088, 1.746, 1.7606, 1.7748, 1.78867", \
            "2.22753, 2.24222, 2.24864, 2.25483, 2.26603, 2.27647, 2.28601, 2.29517, 2.31218, 2.32811, 2.34328, 2.35789, 2.37205, 2.38593" \
          );
        }
        fall_transition (padmodels_10x14_pad_p2c_combinational) {
          values ( \
            "0.125405, 0.138108, 0.143547, 0.148594, 0.159708, 0.170788, 0.180998, 0.191577, 0.211964, 0.233285, 0.253769, 0.274999, 0.296927, 0.318155", \
            "0.125196, 0.136929, 0.142707, 0.148492, 0.160164, 0.170721, 0.180239, 0.191487, 0.212267, 0.232823, 0.25359, 0.2754, 0.296583, 0.317725", \
            "0.124719, 0.137548, 0.14308, 0.148994, 0.159252, 0.170005, 0.181287, 0.191669, 0.212014, 0.232813, 0.254031, 0.274792, 0.296614, 0.318443", \
            "0.124949, 0.137517, 0.143251, 0.148684, 0.159481, 0.170197, 0.181075, 0.191576, 0.211933, 0.23299, 0.253788, 0.274694, 0.296729, 0.318298", \
            "0.125077, 0.137063, 0.14265, 0.148348, 0.160024, 0.170563, 0.180047, 0.191334, 0.211915, 0.232878, 0.253565, 0.275211, 0.29663, 0.317663", \
            "0.124765, 0.136595, 0.142727, 0.148457, 0.159718, 0.170332, 0.180373, 0.191208, 0.212234, 0.232656, 0.253572, 0.275298, 0.296168, 0.317973", \
            "0.124951, 0.137196, 0.143199, 0.14898, 0.159249, 0.169924, 0.18115, 0.191206, 0.211873, 0.232512, 0.25406, 0.27487, 0.296078, 0.318406", \
            "0.124766, 0.136612, 0.142602, 0.148188, 0.159801, 0.170416, 0.180078, 0.191278, 0.21222, 0.232647, 0.253423, 0.27534, 0.296356, 0.317854", \
            "0.125107, 0.136875, 0.143069, 0.148926, 0.160059, 0.170741, 0.180921, 0.191608, 0.212731, 0.233072, 0.254054, 0.275702, 0.296508, 0.318344", \
            "0.13513, 0.145858, 0.150925, 0.156853, 0.167453, 0.177007, 0.186783, 0.197178, 0.216779, 0.237269, 0.258041, 0.278085, 0.299962, 0.321406" \
          );
        }
      }
    }
    pin (pad) {
      direction : input;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      is_pad : true;
      input_voltage : pad;
      rise_capacitance : 0.111476;
      fall_capacitance : 0.111488;
      capacitance : 0.111482;
      max_transition : 3.5;
    }
  }
}
