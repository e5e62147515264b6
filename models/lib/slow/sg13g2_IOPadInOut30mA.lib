/*
 sg13g2_IOPadInOut30mA at slow, characterised by padmodels with ngspice (run 2026-12-23 CI sample).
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
 Index of pad to p2c combinational: refined by padmodels refine (run refine 2026-12-22), which added index_1 0.9, 1.5, 1.8, 2.1 and index_2 0.03, 0.036, 0.042, 0.06, 0.072, 0.084, 0.108, 0.12, 0.132, 0.156, 0.168, 0.18, 0.204, 0.216, 0.228.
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
    vih : 3;
    vil : 0;
    vimax : 3;
    vimin : 0;
  }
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
  output_voltage (core) {
    voh : 1.08;
    vol : 0;
    vomax : 1.08;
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
  lu_table_template (padmodels_11x21_pad_p2c_combinational) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 3.5");
    index_2 ("0.024, 0.03, 0.036, 0.042, 0.048, 0.06, 0.072, 0.084, 0.096, 0.108, 0.12, 0.132, 0.144, 0.156, 0.168, 0.18, 0.192, 0.204, 0.216, 0.228, 0.24");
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
        cell_rise (padmodels_11x21_pad_p2c_combinational) {
          values ( \
            "0.116683, 0.123977, 0.131, 0.137907, 0.14453, 0.157927, 0.171187, 0.184211, 0.197185, 0.210222, 0.223111, 0.236009, 0.248945, 0.261762, 0.27466, 0.28753, 0.300316, 0.31321, 0.326046, 0.338833, 0.351711", \
            "0.117299, 0.125321, 0.132829, 0.140353, 0.147656, 0.162075, 0.175929, 0.189344, 0.202585, 0.215626, 0.228575, 0.241575, 0.254449, 0.267349, 0.280264, 0.293087, 0.30598, 0.31885, 0.331644, 0.344538, 0.357378", \
            "0.0969786, 0.104812, 0.112587, 0.11997, 0.127255, 0.141545, 0.155507, 0.169442, 0.183193, 0.196786, 0.21043, 0.224013, 0.237489, 0.250984, 0.264474, 0.277881, 0.291295, 0.304672, 0.317969, 0.331062, 0.344041", \
            "0.0817797, 0.0899496, 0.0975769, 0.10517, 0.112421, 0.126755, 0.14074, 0.154456, 0.168204, 0.181832, 0.19532, 0.208817, 0.222303, 0.235691, 0.249075, 0.262479, 0.275806, 0.289125, 0.302473, 0.315758, 0.329035", \
            "0.0356635, 0.0439315, 0.0519233, 0.0594922, 0.0669959, 0.0813602, 0.0953975, 0.10925, 0.122872, 0.13635, 0.149875, 0.163273, 0.176572, 0.189961, 0.203259, 0.216481, 0.229792, 0.24303, 0.256209, 0.269467, 0.282664", \
            "-0.0185241, -0.00995111, -0.00183479, 0.00603884, 0.013568, 0.0282163, 0.0423342, 0.0561555, 0.0698683, 0.0833778, 0.0967651, 0.11019, 0.123496, 0.136735, 0.150035, 0.16325, 0.176424, 0.189655, 0.202825, 0.215951, 0.229141", \
            "-0.0781485, -0.06926, -0.0608553, -0.0529022, -0.0451663, -0.0303725, -0.0160463, -0.00211568, 0.0115272, 0.0251343, 0.0385665, 0.0518614, 0.0652204, 0.0784703, 0.0916428, 0.104889, 0.118055, 0.131175, 0.144357, 0.157473, 0.170568", \
            "-0.141695, -0.13245, -0.123913, -0.115733, -0.107849, -0.0928262, -0.0784108, -0.0643409, -0.0505923, -0.0370466, -0.0235473, -0.010205, 0.0030537, 0.0163397, 0.0295245, 0.0426766, 0.0558632, 0.0689736, 0.0820796, 0.0952094, 0.108277", \
            "-0.208289, -0.198782, -0.19003, -0.181634, -0.173639, -0.158362, -0.143816, -0.129641, -0.115795, -0.102233, -0.0887031, -0.0753238, -0.0620917, -0.048805, -0.0356086, -0.022508, -0.00932061, 0.00379065, 0.0168443, 0.0299701, 0.0430338", \
            "-0.277396, -0.267605, -0.258645, -0.250064, -0.241925, -0.226416, -0.211699, -0.197417, -0.183493, -0.169872, -0.156311, -0.142913, -0.12967, -0.116383, -0.103193, -0.0900985, -0.0769253, -0.063829, -0.0507887, -0.0376807, -0.0246349", \
            "-0.546637, -0.535864, -0.526129, -0.516844, -0.508187, -0.491782, -0.476393, -0.461685, -0.447412, -0.433496, -0.419835, -0.406299, -0.392937, -0.379683, -0.366447, -0.353318, -0.340228, -0.327128, -0.314105, -0.30108, -0.288049" \
          );
        }
        rise_transition (padmodels_11x21_pad_p2c_combinational) {
          values ( \
            "0.084296, 0.0968173, 0.108797, 0.121968, 0.13392, 0.160813, 0.186414, 0.213069, 0.239026, 0.265798, 0.29174, 0.31871, 0.344978, 0.371834, 0.398261, 0.424989, 0.451602, 0.478292, 0.50501, 0.531616, 0.558419", \
            "0.092476, 0.104855, 0.118146, 0.130406, 0.142735, 0.168816, 0.194184, 0.220272, 0.245999, 0.272203, 0.298371, 0.324449, 0.350783, 0.376909, 0.403497, 0.429553, 0.456236, 0.482378, 0.508991, 0.535301, 0.561877", \
            "0.0976738, 0.109698, 0.12342, 0.136724, 0.149593, 0.174961, 0.201573, 0.227696, 0.254429, 0.280828, 0.306817, 0.333049, 0.35891, 0.38524, 0.411245, 0.437911, 0.464001, 0.490613, 0.516826, 0.543328, 0.569661", \
            "0.101837, 0.113784, 0.126132, 0.13869, 0.150914, 0.177396, 0.20268, 0.229372, 0.255872, 0.282325, 0.308539, 0.335285, 0.36182, 0.387877, 0.414361, 0.440319, 0.466873, 0.492878, 0.519521, 0.545813, 0.57238", \
            "0.108391, 0.119558, 0.131815, 0.144832, 0.15741, 0.181966, 0.207788, 0.233475, 0.259066, 0.284931, 0.311281, 0.337746, 0.364119, 0.390562, 0.416964, 0.443544, 0.47032, 0.497057, 0.523735, 0.55066, 0.576956", \
            "0.114509, 0.127377, 0.13957, 0.151074, 0.162028, 0.187745, 0.212428, 0.237827, 0.262543, 0.288819, 0.314526, 0.340827, 0.366548, 0.392868, 0.418851, 0.445645, 0.47183, 0.498638, 0.524845, 0.551614, 0.577995", \
            "0.12273, 0.133954, 0.14436, 0.156186, 0.168866, 0.192669, 0.217601, 0.241416, 0.267368, 0.292405, 0.318442, 0.3436, 0.369577, 0.395452, 0.42192, 0.447925, 0.474318, 0.500417, 0.526746, 0.553202, 0.579781", \
            "0.128583, 0.140373, 0.151393, 0.162073, 0.174056, 0.198578, 0.222009, 0.246589, 0.271472, 0.296856, 0.32191, 0.347204, 0.372855, 0.398769, 0.424751, 0.450618, 0.476686, 0.502513, 0.529015, 0.55518, 0.581747", \
            "0.134135, 0.146306, 0.157761, 0.168516, 0.179342, 0.203857, 0.226917, 0.251137, 0.275459, 0.300972, 0.32554, 0.350905, 0.37604, 0.402012, 0.427623, 0.453517, 0.479245, 0.505091, 0.531315, 0.557497, 0.583801", \
            "0.139653, 0.152032, 0.163809, 0.174895, 0.185329, 0.208888, 0.232114, 0.256223, 0.279666, 0.304997, 0.329427, 0.354761, 0.379393, 0.40516, 0.430641, 0.456463, 0.482075, 0.507829, 0.533689, 0.559793, 0.586", \
            "0.163297, 0.173986, 0.184428, 0.195193, 0.206537, 0.227936, 0.250474, 0.2732, 0.29698, 0.320066, 0.344221, 0.368574, 0.393108, 0.417657, 0.442328, 0.467706, 0.492804, 0.518308, 0.543372, 0.569068, 0.59467" \
          );
        }
        cell_fall (padmodels_11x21_pad_p2c_combinational) {
          values ( \
            "0.643122, 0.655145, 0.66621, 0.676032, 0.686241, 0.704131, 0.720132, 0.736058, 0.750632, 0.764699, 0.777581, 0.791098, 0.803795, 0.816198, 0.828147, 0.839719, 0.852048, 0.86366, 0.87513, 0.886503, 0.89781", \
            "0.675063, 0.687305, 0.698262, 0.708479, 0.718165, 0.736241, 0.752528, 0.767953, 0.78273, 0.796484, 0.809928, 0.822974, 0.835699, 0.848091, 0.860152, 0.872079, 0.883836, 0.895427, 0.906985, 0.918237, 0.929485", \
            "0.783545, 0.795545, 0.806702, 0.816924, 0.82667, 0.844583, 0.860993, 0.876371, 0.89097, 0.904948, 0.918342, 0.931363, 0.944044, 0.956405, 0.968547, 0.980468, 0.992216, 1.00381, 1.01527, 1.02661, 1.03785", \
            "0.843394, 0.855393, 0.866497, 0.876777, 0.886466, 0.90439, 0.920857, 0.936205, 0.950783, 0.964764, 0.978171, 0.991174, 1.00386, 1.01622, 1.02836, 1.04028, 1.05202, 1.06362, 1.07507, 1.08642, 1.09768", \
            "0.998489, 1.01061, 1.02161, 1.032, 1.04158, 1.05949, 1.07597, 1.09138, 1.10591, 1.11985, 1.13331, 1.14629, 1.15896, 1.17134, 1.18346, 1.19539, 1.20712, 1.21871, 1.23017, 1.24151, 1.25274", \
            "1.15718, 1.1692, 1.18037, 1.19057, 1.20033, 1.21819, 1.2346, 1.24998, 1.26457, 1.27852, 1.29191, 1.30493, 1.31759, 1.32995, 1.34209, 1.354, 1.36574, 1.37733, 1.38879, 1.40012, 1.41136", \
            "1.3174, 1.32955, 1.34055, 1.35089, 1.36051, 1.3784, 1.39486, 1.41027, 1.42483, 1.43874, 1.45217, 1.46518, 1.47782, 1.4902, 1.50232, 1.51423, 1.52597, 1.53756, 1.54901, 1.56035, 1.57159", \
            "1.47862, 1.49067, 1.50172, 1.51204, 1.52168, 1.53959, 1.55606, 1.5714, 1.58595, 1.59989, 1.61332, 1.62629, 1.63896, 1.65132, 1.66344, 1.67537, 1.68709, 1.69868, 1.71013, 1.72147, 1.73271", \
            "1.64036, 1.65236, 1.66352, 1.67372, 1.68346, 1.70133, 1.71772, 1.73308, 1.74766, 1.76161, 1.77499, 1.78799, 1.80065, 1.813, 1.82513, 1.83704, 1.84878, 1.86036, 1.87181, 1.88314, 1.89438", \
            "1.80238, 1.81449, 1.82554, 1.83582, 1.84549, 1.86335, 1.87978, 1.89517, 1.90976, 1.92363, 1.93705, 1.95006, 1.96269, 1.97506, 1.98717, 1.99908, 2.01082, 2.0224, 2.03385, 2.04519, 2.05642", \
            "2.3985, 2.41046, 2.42155, 2.43179, 2.44147, 2.45934, 2.47575, 2.49106, 2.50561, 2.51954, 2.53292, 2.5459, 2.55857, 2.5709, 2.58302, 2.59493, 2.60666, 2.61824, 2.62968, 2.64102, 2.65225" \
          );
        }
        fall_transition (padmodels_11x21_pad_p2c_combinational) {
          values ( \
            "0.195445, 0.205595, 0.215052, 0.223786, 0.232773, 0.249972, 0.267114, 0.284382, 0.301081, 0.317229, 0.334207, 0.351348, 0.36832, 0.385435, 0.402764, 0.420081, 0.437236, 0.454528, 0.472154, 0.489909, 0.507503", \
            "0.194948, 0.205694, 0.215234, 0.224068, 0.232471, 0.250291, 0.267469, 0.284054, 0.300643, 0.31771, 0.334702, 0.351364, 0.368305, 0.38561, 0.402578, 0.419502, 0.436976, 0.454696, 0.472157, 0.489939, 0.507583", \
            "0.195669, 0.204818, 0.214386, 0.224266, 0.2331, 0.250247, 0.267018, 0.283649, 0.301035, 0.317879, 0.334322, 0.351311, 0.368232, 0.385132, 0.402308, 0.419914, 0.437422, 0.454856, 0.472235, 0.489926, 0.50772", \
            "0.195724, 0.204959, 0.214206, 0.224026, 0.232969, 0.250158, 0.266913, 0.284019, 0.301126, 0.317676, 0.334239, 0.351161, 0.36817, 0.385213, 0.402613, 0.420066, 0.437431, 0.45473, 0.472203, 0.489928, 0.507628", \
            "0.195161, 0.205504, 0.214979, 0.223267, 0.232632, 0.249795, 0.267005, 0.284291, 0.300911, 0.317158, 0.334154, 0.351366, 0.368291, 0.38548, 0.402815, 0.420049, 0.437208, 0.454558, 0.472169, 0.489752, 0.507551", \
            "0.19543, 0.204559, 0.214349, 0.22421, 0.232976, 0.250158, 0.26712, 0.283573, 0.300902, 0.317897, 0.334472, 0.351343, 0.36835, 0.385222, 0.402238, 0.419826, 0.437405, 0.454906, 0.472348, 0.489923, 0.507763", \
            "0.19478, 0.205484, 0.215022, 0.22343, 0.232521, 0.250219, 0.267307, 0.284212, 0.300441, 0.317368, 0.334614, 0.351498, 0.368402, 0.385663, 0.402802, 0.419852, 0.437007, 0.454534, 0.472297, 0.489998, 0.507651", \
            "0.195504, 0.205258, 0.214636, 0.223705, 0.23269, 0.249999, 0.267068, 0.284249, 0.301155, 0.31754, 0.334282, 0.351264, 0.368395, 0.385387, 0.402859, 0.420219, 0.437497, 0.454714, 0.472331, 0.489995, 0.507636", \
            "0.195522, 0.204667, 0.214354, 0.224238, 0.233054, 0.250243, 0.267149, 0.283721, 0.301083, 0.318035, 0.334574, 0.351486, 0.36847, 0.385319, 0.402411, 0.420024, 0.437578, 0.455055, 0.472473, 0.490071, 0.507894", \
            "0.194701, 0.205319, 0.214853, 0.223949, 0.232397, 0.250351, 0.267512, 0.284156, 0.300336, 0.317865, 0.334897, 0.351594, 0.368673, 0.385811, 0.402834, 0.419774, 0.437196, 0.454925, 0.472581, 0.49018, 0.507788", \
            "0.196112, 0.205341, 0.21465, 0.224607, 0.23361, 0.250782, 0.267537, 0.284584, 0.301837, 0.318514, 0.334933, 0.351934, 0.368836, 0.385956, 0.403193, 0.420694, 0.438103, 0.455441, 0.472756, 0.490507, 0.508231" \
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
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      input_voltage : core;
      rise_capacitance : 0.0252634;
      fall_capacitance : 0.0262541;
      capacitance : 0.0257587;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : inout;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      is_pad : true;
      input_voltage : pad;
      output_voltage : pad;
      rise_capacitance : 0.247703;
      fall_capacitance : 0.247728;
      capacitance : 0.247716;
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
            "2.64711, 2.8629, 3.03302, 3.17943, 3.54823, 3.86685", \
            "2.66887, 2.8846, 3.05472, 3.20112, 3.56988, 3.8885", \
            "2.68552, 2.90106, 3.07112, 3.21747, 3.58621, 3.90481", \
            "2.7172, 2.93278, 3.10282, 3.24918, 3.61791, 3.93651", \
            "2.75888, 2.97452, 3.1446, 3.29098, 3.65972, 3.97833", \
            "2.811, 3.0267, 3.19683, 3.3432, 3.71197, 4.03058", \
            "2.8692, 3.08522, 3.25548, 3.40193, 3.77079, 4.08944" \
          );
        }
        rise_transition (padmodels_7x6_c2p_pad_combinational) {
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
        cell_fall (padmodels_7x6_c2p_pad_combinational) {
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
        fall_transition (padmodels_7x6_c2p_pad_combinational) {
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
        cell_rise (padmodels_7x6_c2p_en_pad_three_state_enable) {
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
        rise_transition (padmodels_7x6_c2p_en_pad_three_state_enable) {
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
        cell_fall (padmodels_7x6_c2p_en_pad_three_state_enable) {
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
        fall_transition (padmodels_7x6_c2p_en_pad_three_state_enable) {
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
        cell_rise (padmodels_7x6_c2p_en_pad_three_state_disable) {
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
        rise_transition (padmodels_7x6_c2p_en_pad_three_state_disable) {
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
        cell_fall (padmodels_7x6_c2p_en_pad_three_state_disable) {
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
        fall_transition (padmodels_7x6_c2p_en_pad_three_state_disable) {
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
