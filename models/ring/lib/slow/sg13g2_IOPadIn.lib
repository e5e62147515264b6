/*
 sg13g2_IOPadIn at slow, characterised by padmodels with ngspice (run 2026-12-23 ring).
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
 Index of pad to p2c combinational: refined by padmodels refine (run refine 2026-12-23 IOPadIn), which added index_1 0.9, 1.5, 1.8, 2.1 and index_2 0.03, 0.036, 0.042, 0.06, 0.072, 0.084, 0.108, 0.12, 0.132, 0.156, 0.168, 0.18, 0.204, 0.216, 0.228.
*/
library (sg13g2_IOPadIn_slow) {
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
  output_voltage (core) {
    voh : 1.08;
    vol : 0;
    vomax : 1.08;
    vomin : 0;
  }
  lu_table_template (padmodels_11x21_pad_p2c_combinational) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 3.5");
    index_2 ("0.024, 0.03, 0.036, 0.042, 0.048, 0.06, 0.072, 0.084, 0.096, 0.108, 0.12, 0.132, 0.144, 0.156, 0.168, 0.18, 0.192, 0.204, 0.216, 0.228, 0.24");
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
        cell_rise (padmodels_11x21_pad_p2c_combinational) {
          values ( \
            "0.116568, 0.123689, 0.130821, 0.137665, 0.144293, 0.157769, 0.170972, 0.183919, 0.19703, 0.210013, 0.222952, 0.235828, 0.248677, 0.261612, 0.274465, 0.287285, 0.300181, 0.312997, 0.325833, 0.338689, 0.351469", \
            "0.117299, 0.125321, 0.132829, 0.140353, 0.147656, 0.162075, 0.175917, 0.189337, 0.202568, 0.215639, 0.228545, 0.241568, 0.254466, 0.267327, 0.280263, 0.293105, 0.305966, 0.318852, 0.331663, 0.344529, 0.357383", \
            "0.0969786, 0.104812, 0.112587, 0.11997, 0.127255, 0.141546, 0.155507, 0.169442, 0.183193, 0.196786, 0.21043, 0.224013, 0.237489, 0.250984, 0.264474, 0.277881, 0.291295, 0.304672, 0.317969, 0.331062, 0.344041", \
            "0.0817797, 0.0899496, 0.0975769, 0.10517, 0.112421, 0.126755, 0.14074, 0.154456, 0.168204, 0.181832, 0.19532, 0.208817, 0.222303, 0.235691, 0.249075, 0.262479, 0.275806, 0.289125, 0.302473, 0.315758, 0.329035", \
            "0.0356635, 0.0439315, 0.0519233, 0.0594922, 0.0669959, 0.0813602, 0.0953975, 0.10925, 0.122872, 0.13635, 0.149875, 0.163273, 0.176572, 0.189961, 0.203259, 0.216481, 0.229792, 0.24303, 0.256209, 0.269467, 0.282664", \
            "-0.0185241, -0.00995111, -0.00183479, 0.00603884, 0.013568, 0.0282163, 0.0423342, 0.0561555, 0.0698683, 0.0833778, 0.0967651, 0.11019, 0.123496, 0.136735, 0.150035, 0.16325, 0.176424, 0.189655, 0.202825, 0.215951, 0.229141", \
            "-0.0781485, -0.06926, -0.0608553, -0.0529022, -0.0451663, -0.0303725, -0.0160463, -0.00211568, 0.0115272, 0.0251343, 0.0385665, 0.0518614, 0.0652204, 0.0784703, 0.0916428, 0.104889, 0.118055, 0.131175, 0.144357, 0.157473, 0.170568", \
            "-0.141695, -0.13245, -0.123913, -0.115733, -0.107849, -0.0928262, -0.0784107, -0.0643409, -0.0505923, -0.0370466, -0.0235473, -0.010205, 0.0030537, 0.0163397, 0.0295245, 0.0426766, 0.0558632, 0.0689736, 0.0820796, 0.0952094, 0.108277", \
            "-0.208289, -0.198782, -0.19003, -0.181634, -0.173639, -0.158362, -0.143816, -0.12964, -0.115795, -0.102233, -0.0887031, -0.0753238, -0.0620917, -0.048805, -0.0356086, -0.0225079, -0.00932061, 0.00379065, 0.0168443, 0.0299701, 0.0430338", \
            "-0.277396, -0.267605, -0.258645, -0.250064, -0.241925, -0.226416, -0.211699, -0.197417, -0.183493, -0.169872, -0.156311, -0.142913, -0.12967, -0.116383, -0.103193, -0.0900985, -0.0769253, -0.063829, -0.0507887, -0.0376807, -0.0246349", \
            "-0.546637, -0.535864, -0.526129, -0.516844, -0.508187, -0.491782, -0.476393, -0.461685, -0.447412, -0.433496, -0.419835, -0.406299, -0.392937, -0.379683, -0.366447, -0.353318, -0.340228, -0.327128, -0.314105, -0.30108, -0.288049" \
          );
        }
        rise_transition (padmodels_11x21_pad_p2c_combinational) {
          values ( \
            "0.0830671, 0.096689, 0.109685, 0.122052, 0.134015, 0.160951, 0.186324, 0.213057, 0.239002, 0.265802, 0.292173, 0.318485, 0.345235, 0.371533, 0.398418, 0.424925, 0.451666, 0.478299, 0.504924, 0.531696, 0.558199", \
            "0.0923641, 0.104926, 0.118053, 0.130654, 0.142437, 0.168847, 0.193983, 0.220328, 0.245864, 0.272275, 0.298282, 0.324535, 0.350727, 0.377005, 0.403468, 0.429657, 0.456228, 0.482344, 0.509, 0.535226, 0.5619", \
            "0.0976745, 0.109698, 0.123419, 0.136724, 0.149593, 0.174965, 0.201572, 0.227696, 0.25443, 0.280828, 0.306817, 0.333049, 0.35891, 0.385239, 0.411246, 0.437911, 0.463999, 0.490613, 0.516825, 0.543328, 0.569661", \
            "0.101837, 0.113784, 0.126132, 0.13869, 0.150914, 0.177396, 0.20268, 0.229372, 0.255872, 0.282324, 0.308539, 0.335285, 0.36182, 0.387877, 0.414361, 0.440318, 0.466873, 0.492877, 0.51952, 0.545813, 0.57238", \
            "0.108391, 0.119558, 0.131815, 0.144832, 0.15741, 0.181966, 0.207788, 0.233475, 0.259066, 0.284931, 0.311281, 0.337746, 0.364119, 0.390562, 0.416964, 0.443544, 0.47032, 0.497057, 0.523734, 0.55066, 0.576955", \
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
            "0.643095, 0.655232, 0.666253, 0.676654, 0.68625, 0.70419, 0.7207, 0.736138, 0.750702, 0.764465, 0.778156, 0.790566, 0.803859, 0.816269, 0.828407, 0.840358, 0.851497, 0.863726, 0.875197, 0.886555, 0.897805", \
            "0.675051, 0.687105, 0.698278, 0.708489, 0.718253, 0.736128, 0.752565, 0.768147, 0.782582, 0.796535, 0.809952, 0.822988, 0.835659, 0.848037, 0.860188, 0.872108, 0.883864, 0.895458, 0.906923, 0.918266, 0.929514", \
            "0.783545, 0.795545, 0.806702, 0.816924, 0.82667, 0.844583, 0.860993, 0.876371, 0.89097, 0.904948, 0.918342, 0.931363, 0.944044, 0.956405, 0.968549, 0.980468, 0.992216, 1.00381, 1.01527, 1.02661, 1.03785", \
            "0.843394, 0.855393, 0.866497, 0.876777, 0.886466, 0.90439, 0.920857, 0.936205, 0.950783, 0.964768, 0.978171, 0.991174, 1.00386, 1.01622, 1.02836, 1.04028, 1.05202, 1.06362, 1.07507, 1.08642, 1.09766", \
            "0.998489, 1.01061, 1.02161, 1.032, 1.04158, 1.05949, 1.07597, 1.09138, 1.10591, 1.11986, 1.13331, 1.14629, 1.15896, 1.17134, 1.18346, 1.19539, 1.20712, 1.21871, 1.23017, 1.24151, 1.25274", \
            "1.15718, 1.1692, 1.18037, 1.19057, 1.20033, 1.21819, 1.2346, 1.24998, 1.26457, 1.27852, 1.29191, 1.30493, 1.31759, 1.32995, 1.34209, 1.354, 1.36574, 1.37733, 1.38879, 1.40012, 1.41136", \
            "1.3174, 1.32955, 1.34055, 1.35089, 1.36051, 1.3784, 1.39486, 1.41027, 1.42483, 1.43873, 1.45217, 1.46518, 1.47782, 1.4902, 1.50232, 1.51423, 1.52597, 1.53756, 1.54901, 1.56035, 1.57159", \
            "1.47862, 1.49067, 1.50172, 1.51204, 1.52168, 1.53959, 1.55606, 1.5714, 1.58595, 1.59989, 1.61332, 1.62629, 1.63896, 1.65132, 1.66344, 1.67537, 1.68709, 1.69868, 1.71013, 1.72147, 1.7327", \
            "1.64036, 1.65236, 1.66352, 1.67372, 1.68346, 1.70133, 1.71772, 1.73308, 1.74766, 1.76161, 1.77499, 1.78799, 1.80065, 1.813, 1.82513, 1.83704, 1.84878, 1.86036, 1.87181, 1.88314, 1.89438", \
            "1.80238, 1.81449, 1.82554, 1.83582, 1.84549, 1.86335, 1.87978, 1.89517, 1.90976, 1.92363, 1.93705, 1.95007, 1.96269, 1.97506, 1.98717, 1.99908, 2.01082, 2.0224, 2.03385, 2.04519, 2.05642", \
            "2.3985, 2.41046, 2.42155, 2.43179, 2.44147, 2.45934, 2.47575, 2.49106, 2.50561, 2.51954, 2.53292, 2.5459, 2.55857, 2.5709, 2.58302, 2.59493, 2.60666, 2.61824, 2.62968, 2.64102, 2.65225" \
          );
        }
        fall_transition (padmodels_11x21_pad_p2c_combinational) {
          values ( \
            "0.195348, 0.205678, 0.215168, 0.223423, 0.232788, 0.249984, 0.267147, 0.284408, 0.300985, 0.317296, 0.334253, 0.351188, 0.368302, 0.385508, 0.402809, 0.420011, 0.437189, 0.454525, 0.472113, 0.489737, 0.507524", \
            "0.195451, 0.204831, 0.214504, 0.224352, 0.233066, 0.250244, 0.267309, 0.284342, 0.300885, 0.317944, 0.334572, 0.351359, 0.368395, 0.385294, 0.402207, 0.419734, 0.437343, 0.454872, 0.472341, 0.489866, 0.507726", \
            "0.195669, 0.204818, 0.214386, 0.224266, 0.2331, 0.250247, 0.267018, 0.283649, 0.301035, 0.317879, 0.334322, 0.351311, 0.368232, 0.385132, 0.402308, 0.419914, 0.437422, 0.454856, 0.472235, 0.489926, 0.50772", \
            "0.195724, 0.204959, 0.214206, 0.224026, 0.232969, 0.250158, 0.266913, 0.284019, 0.301126, 0.317676, 0.334239, 0.351161, 0.36817, 0.385213, 0.402613, 0.420066, 0.437431, 0.45473, 0.472203, 0.489928, 0.507716", \
            "0.195161, 0.205504, 0.214979, 0.223267, 0.232632, 0.249795, 0.267005, 0.284291, 0.300911, 0.317158, 0.334154, 0.351366, 0.368291, 0.38548, 0.402815, 0.420049, 0.437208, 0.454558, 0.472169, 0.489752, 0.507551", \
            "0.19543, 0.204559, 0.214349, 0.22421, 0.232976, 0.250158, 0.26712, 0.283573, 0.300902, 0.317897, 0.334472, 0.351343, 0.36835, 0.385222, 0.402238, 0.419826, 0.437405, 0.454906, 0.472348, 0.489923, 0.507763", \
            "0.19478, 0.205484, 0.215022, 0.22343, 0.232521, 0.250219, 0.267307, 0.284212, 0.300441, 0.317367, 0.334614, 0.351498, 0.368402, 0.385663, 0.402802, 0.419852, 0.437007, 0.454534, 0.472297, 0.489998, 0.507651", \
            "0.195504, 0.205258, 0.214636, 0.223705, 0.23269, 0.249999, 0.267068, 0.284249, 0.301155, 0.31754, 0.334282, 0.351264, 0.368395, 0.385387, 0.402859, 0.420219, 0.437497, 0.454714, 0.472331, 0.489995, 0.507652", \
            "0.195522, 0.204667, 0.214354, 0.224238, 0.233054, 0.250243, 0.267149, 0.283721, 0.301083, 0.318035, 0.334574, 0.351486, 0.36847, 0.385319, 0.402411, 0.420024, 0.437578, 0.455055, 0.472473, 0.490071, 0.507894", \
            "0.194701, 0.205319, 0.214853, 0.223949, 0.232397, 0.250351, 0.267512, 0.284156, 0.300336, 0.317865, 0.334897, 0.351594, 0.368673, 0.385811, 0.402834, 0.419774, 0.437196, 0.454925, 0.472581, 0.49018, 0.507788", \
            "0.196112, 0.205341, 0.21465, 0.224607, 0.23361, 0.250782, 0.267537, 0.284584, 0.301837, 0.318516, 0.334933, 0.351934, 0.368836, 0.385956, 0.403193, 0.420694, 0.438103, 0.455441, 0.472756, 0.490507, 0.508231" \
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
      rise_capacitance : 0.115557;
      fall_capacitance : 0.115523;
      capacitance : 0.11554;
      max_transition : 3.5;
    }
  }
}
