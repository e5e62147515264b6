/*
 sg13g2_IOPadInOut30mA at fast, characterised by padmodels with ngspice (run 2026-12-23 CI sample).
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
 Index of pad to p2c combinational: refined by padmodels refine (run refine 2026-12-22), which added index_1 0.36, 0.9, 1.8 and index_2 0.036, 0.072, 0.12, 0.216.
*/
library (sg13g2_IOPadInOut30mA_fast) {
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
    vih : 3.6;
    vil : 0;
    vimax : 3.6;
    vimin : 0;
  }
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
  output_voltage (core) {
    voh : 1.32;
    vol : 0;
    vomax : 1.32;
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
  lu_table_template (padmodels_10x10_pad_p2c_combinational) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
    index_2 ("0.024, 0.036, 0.048, 0.072, 0.096, 0.12, 0.144, 0.192, 0.216, 0.24");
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
        cell_rise (padmodels_10x10_pad_p2c_combinational) {
          values ( \
            "0.0456302, 0.0518842, 0.0578878, 0.0693733, 0.0803263, 0.0911093, 0.101606, 0.122315, 0.132542, 0.14288", \
            "0.0239267, 0.0301705, 0.0360413, 0.0473031, 0.0583604, 0.0691251, 0.0798033, 0.10097, 0.111563, 0.122053", \
            "-0.00298604, 0.00353541, 0.00945129, 0.0206414, 0.0316011, 0.0424287, 0.0529539, 0.0740767, 0.0843817, 0.0949881", \
            "-0.0328424, -0.0262187, -0.0201345, -0.00883202, 0.00218074, 0.0129285, 0.0233081, 0.0443365, 0.0547175, 0.0651903", \
            "-0.0647396, -0.0578656, -0.0517422, -0.0401952, -0.0291842, -0.0185934, -0.00811212, 0.0126643, 0.0231894, 0.0334119", \
            "-0.150178, -0.142873, -0.136312, -0.124536, -0.113438, -0.102772, -0.0922524, -0.0714889, -0.0612253, -0.0507981", \
            "-0.240804, -0.233107, -0.226209, -0.213954, -0.202655, -0.192029, -0.181536, -0.16092, -0.150547, -0.140395", \
            "-0.431742, -0.423204, -0.415709, -0.402561, -0.390988, -0.38002, -0.369416, -0.348739, -0.338573, -0.328289", \
            "-0.630774, -0.621319, -0.613402, -0.599461, -0.587185, -0.576002, -0.565184, -0.544424, -0.534289, -0.524033", \
            "-1.00782, -0.997427, -0.98846, -0.973151, -0.959869, -0.947936, -0.936746, -0.915606, -0.905438, -0.895186" \
          );
        }
        rise_transition (padmodels_10x10_pad_p2c_combinational) {
          values ( \
            "0.039084, 0.0496329, 0.0610185, 0.0822061, 0.103965, 0.125722, 0.147482, 0.191207, 0.213342, 0.235213", \
            "0.0416365, 0.0516561, 0.063464, 0.0847906, 0.105988, 0.12735, 0.150276, 0.194267, 0.216013, 0.237701", \
            "0.044855, 0.0546799, 0.0653721, 0.0858862, 0.106577, 0.129317, 0.150751, 0.194947, 0.216941, 0.239062", \
            "0.0473865, 0.0572466, 0.0675763, 0.0875115, 0.108024, 0.129871, 0.151665, 0.195214, 0.217333, 0.239141", \
            "0.0507371, 0.0602523, 0.0699414, 0.090353, 0.11056, 0.130934, 0.152919, 0.195656, 0.217637, 0.239785", \
            "0.0568722, 0.0660866, 0.0757691, 0.0948439, 0.114281, 0.134449, 0.155654, 0.198665, 0.220206, 0.241304", \
            "0.0634451, 0.0715279, 0.0810723, 0.100504, 0.119465, 0.137823, 0.159472, 0.200761, 0.22145, 0.243527", \
            "0.0741163, 0.0836838, 0.092015, 0.1091, 0.127935, 0.1467, 0.165967, 0.206283, 0.227402, 0.248327", \
            "0.0829342, 0.0941581, 0.10145, 0.119557, 0.136082, 0.153564, 0.173294, 0.21216, 0.232524, 0.252889", \
            "0.0999134, 0.109782, 0.119333, 0.134268, 0.150823, 0.168412, 0.186016, 0.224087, 0.243267, 0.262451" \
          );
        }
        cell_fall (padmodels_10x10_pad_p2c_combinational) {
          values ( \
            "0.289132, 0.298207, 0.306664, 0.320816, 0.333585, 0.344915, 0.355666, 0.375855, 0.385128, 0.394798", \
            "0.342319, 0.351811, 0.359952, 0.374377, 0.386819, 0.398308, 0.4092, 0.429081, 0.438847, 0.448044", \
            "0.403064, 0.412348, 0.420513, 0.434822, 0.447446, 0.458798, 0.469579, 0.489661, 0.499235, 0.508627", \
            "0.465635, 0.474695, 0.483022, 0.497198, 0.509797, 0.521193, 0.53194, 0.552027, 0.561595, 0.571006", \
            "0.528575, 0.537961, 0.546225, 0.560512, 0.572928, 0.584439, 0.595101, 0.615193, 0.624797, 0.634175", \
            "0.688369, 0.697735, 0.70583, 0.720146, 0.732737, 0.744061, 0.754827, 0.77488, 0.784458, 0.793828", \
            "0.84906, 0.858503, 0.8666, 0.880955, 0.893307, 0.904788, 0.915455, 0.935525, 0.945136, 0.954498", \
            "1.17114, 1.18021, 1.18828, 1.20255, 1.21512, 1.22641, 1.23716, 1.25719, 1.26675, 1.27611", \
            "1.48754, 1.49737, 1.50596, 1.52054, 1.53338, 1.54489, 1.55574, 1.57589, 1.58546, 1.59487", \
            "2.04859, 2.05933, 2.06868, 2.08507, 2.09905, 2.11157, 2.12328, 2.14452, 2.15449, 2.16424" \
          );
        }
        fall_transition (padmodels_10x10_pad_p2c_combinational) {
          values ( \
            "0.0816231, 0.0898749, 0.0991104, 0.115015, 0.128582, 0.1451, 0.160399, 0.189824, 0.204956, 0.220624", \
            "0.08198, 0.0907697, 0.0980515, 0.114255, 0.130061, 0.144264, 0.159521, 0.189582, 0.204564, 0.220315", \
            "0.0816855, 0.0898438, 0.0980393, 0.114128, 0.129529, 0.144209, 0.159409, 0.189549, 0.204467, 0.219503", \
            "0.081472, 0.0891351, 0.0985676, 0.114493, 0.128646, 0.144647, 0.159951, 0.189692, 0.204432, 0.220148", \
            "0.0815773, 0.0902202, 0.0986983, 0.113655, 0.12929, 0.144872, 0.159815, 0.189646, 0.205255, 0.220813", \
            "0.0815833, 0.0900157, 0.0973781, 0.11408, 0.12966, 0.14422, 0.158908, 0.189244, 0.204525, 0.219793", \
            "0.0812582, 0.0906646, 0.0985004, 0.113475, 0.129736, 0.144353, 0.1595, 0.189797, 0.205351, 0.220849", \
            "0.0833166, 0.0918961, 0.10005, 0.115456, 0.131315, 0.146124, 0.160271, 0.190519, 0.205794, 0.221014", \
            "0.0950343, 0.103718, 0.111513, 0.125134, 0.139681, 0.154573, 0.167995, 0.197169, 0.211753, 0.226292", \
            "0.115416, 0.124263, 0.132063, 0.145634, 0.160355, 0.173488, 0.186769, 0.215153, 0.22888, 0.242556" \
          );
        }
      }
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      input_voltage : core;
      rise_capacitance : 0.0353444;
      fall_capacitance : 0.0350864;
      capacitance : 0.0352154;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      input_voltage : core;
      rise_capacitance : 0.0279456;
      fall_capacitance : 0.0288946;
      capacitance : 0.0284201;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : inout;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      is_pad : true;
      input_voltage : pad;
      output_voltage : pad;
      rise_capacitance : 0.226253;
      fall_capacitance : 0.226183;
      capacitance : 0.226218;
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
            "1.12613, 1.23334, 1.3184, 1.39125, 1.57166, 1.72353", \
            "1.14137, 1.24829, 1.3332, 1.40599, 1.5863, 1.73812", \
            "1.15019, 1.25701, 1.34188, 1.41464, 1.59491, 1.74673", \
            "1.16408, 1.27077, 1.3556, 1.42833, 1.60856, 1.76036", \
            "1.17995, 1.28659, 1.37139, 1.44411, 1.62432, 1.77611", \
            "1.19739, 1.30437, 1.38932, 1.46211, 1.64243, 1.79427", \
            "1.20967, 1.31754, 1.40291, 1.47593, 1.65658, 1.80853" \
          );
        }
        rise_transition (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "0.336961, 0.461609, 0.562424, 0.651352, 0.891169, 1.11998", \
            "0.336543, 0.461554, 0.561693, 0.650853, 0.890796, 1.11969", \
            "0.336187, 0.461068, 0.561862, 0.65072, 0.890745, 1.11977", \
            "0.335345, 0.461075, 0.561361, 0.650601, 0.890641, 1.11962", \
            "0.335726, 0.460956, 0.561531, 0.650527, 0.890645, 1.11967", \
            "0.336078, 0.461406, 0.562008, 0.651054, 0.891019, 1.11989", \
            "0.338839, 0.463457, 0.563292, 0.651935, 0.891481, 1.12011" \
          );
        }
        cell_fall (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "0.929464, 0.989415, 1.04388, 1.09478, 1.23382, 1.36022", \
            "0.948934, 1.0089, 1.06315, 1.11406, 1.25309, 1.3795", \
            "0.964401, 1.02421, 1.07856, 1.12932, 1.26835, 1.39478", \
            "0.993475, 1.05329, 1.10751, 1.15832, 1.2973, 1.42368", \
            "1.03646, 1.09623, 1.1505, 1.20118, 1.34014, 1.46655", \
            "1.10416, 1.164, 1.21829, 1.26897, 1.4079, 1.5343", \
            "1.21849, 1.27852, 1.33285, 1.38364, 1.52251, 1.64884" \
          );
        }
        fall_transition (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "0.662032, 0.691926, 0.739726, 0.792952, 0.960515, 1.13731", \
            "0.668116, 0.697262, 0.744732, 0.797342, 0.964623, 1.14101", \
            "0.671459, 0.70051, 0.747144, 0.800138, 0.967051, 1.14317", \
            "0.674027, 0.702555, 0.749339, 0.801938, 0.968494, 1.14442", \
            "0.673002, 0.701849, 0.74842, 0.801154, 0.96784, 1.14389", \
            "0.66699, 0.696306, 0.743178, 0.796345, 0.96356, 1.14004", \
            "0.649625, 0.680405, 0.72893, 0.782581, 0.951216, 1.12904" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (padmodels_7x6_c2p_en_pad_three_state_enable) {
          values ( \
            "1.09665, 1.21412, 1.30326, 1.37819, 1.56109, 1.71372", \
            "1.11278, 1.23026, 1.3194, 1.39433, 1.57721, 1.72986", \
            "1.12228, 1.23975, 1.3289, 1.40382, 1.58671, 1.73935", \
            "1.13805, 1.25552, 1.34467, 1.41958, 1.60248, 1.75512", \
            "1.15767, 1.27514, 1.36428, 1.43921, 1.6221, 1.77474", \
            "1.181, 1.29848, 1.38762, 1.46255, 1.64544, 1.79807", \
            "1.20458, 1.32204, 1.41119, 1.48611, 1.669, 1.82163" \
          );
        }
        rise_transition (padmodels_7x6_c2p_en_pad_three_state_enable) {
          values ( \
            "0.377227, 0.489788, 0.583251, 0.668014, 0.902276, 1.12839", \
            "0.377212, 0.489719, 0.583287, 0.668021, 0.902146, 1.12842", \
            "0.377175, 0.489463, 0.583112, 0.668082, 0.902291, 1.12833", \
            "0.377124, 0.489895, 0.583275, 0.668232, 0.9022, 1.12845", \
            "0.377294, 0.489787, 0.583229, 0.668045, 0.902303, 1.12834", \
            "0.377197, 0.489768, 0.583258, 0.668004, 0.902271, 1.1284", \
            "0.377449, 0.48965, 0.583346, 0.668142, 0.902195, 1.1284" \
          );
        }
        cell_fall (padmodels_7x6_c2p_en_pad_three_state_enable) {
          values ( \
            "0.651143, 0.728798, 0.791801, 0.847598, 0.994565, 1.12791", \
            "0.665795, 0.743365, 0.806383, 0.862139, 1.0091, 1.14244", \
            "0.673315, 0.750973, 0.813963, 0.869764, 1.01672, 1.15006", \
            "0.685232, 0.762889, 0.825889, 0.881687, 1.02865, 1.162", \
            "0.69914, 0.776795, 0.839795, 0.895593, 1.04256, 1.1759", \
            "0.714114, 0.791824, 0.854783, 0.910556, 1.05753, 1.19087", \
            "0.724327, 0.801976, 0.864943, 0.920738, 1.06769, 1.20102" \
          );
        }
        fall_transition (padmodels_7x6_c2p_en_pad_three_state_enable) {
          values ( \
            "0.236257, 0.32269, 0.400103, 0.474815, 0.693507, 0.912401", \
            "0.236921, 0.322875, 0.400725, 0.475177, 0.693477, 0.912477", \
            "0.236743, 0.322944, 0.400166, 0.474863, 0.693595, 0.912381", \
            "0.236405, 0.322771, 0.39999, 0.474836, 0.693537, 0.912401", \
            "0.23636, 0.322745, 0.400007, 0.474827, 0.693527, 0.912399", \
            "0.235815, 0.322725, 0.400473, 0.475014, 0.693312, 0.912347", \
            "0.23704, 0.323039, 0.40057, 0.475076, 0.693593, 0.912361" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (padmodels_7x6_c2p_en_pad_three_state_disable) {
          values ( \
            "0.840933, 0.840933, 0.840933, 0.840933, 0.840933, 0.840933", \
            "0.861313, 0.861313, 0.861313, 0.861313, 0.861313, 0.861313", \
            "0.873027, 0.873027, 0.873027, 0.873027, 0.873027, 0.873027", \
            "0.89271, 0.89271, 0.89271, 0.89271, 0.89271, 0.89271", \
            "0.921653, 0.921653, 0.921653, 0.921653, 0.921653, 0.921653", \
            "0.964477, 0.964477, 0.964477, 0.964477, 0.964477, 0.964477", \
            "1.03012, 1.03012, 1.03012, 1.03012, 1.03012, 1.03012" \
          );
        }
        rise_transition (padmodels_7x6_c2p_en_pad_three_state_disable) {
          values ( \
            "0.383772, 0.383772, 0.383772, 0.383772, 0.383772, 0.383772", \
            "0.383887, 0.383887, 0.383887, 0.383887, 0.383887, 0.383887", \
            "0.384153, 0.384153, 0.384153, 0.384153, 0.384153, 0.384153", \
            "0.383843, 0.383843, 0.383843, 0.383843, 0.383843, 0.383843", \
            "0.384173, 0.384173, 0.384173, 0.384173, 0.384173, 0.384173", \
            "0.384089, 0.384089, 0.384089, 0.384089, 0.384089, 0.384089", \
            "0.384176, 0.384176, 0.384176, 0.384176, 0.384176, 0.384176" \
          );
        }
        cell_fall (padmodels_7x6_c2p_en_pad_three_state_disable) {
          values ( \
            "1.22092, 1.22092, 1.22092, 1.22092, 1.22092, 1.22092", \
            "1.24315, 1.24315, 1.24315, 1.24315, 1.24315, 1.24315", \
            "1.25918, 1.25918, 1.25918, 1.25918, 1.25918, 1.25918", \
            "1.28648, 1.28648, 1.28648, 1.28648, 1.28648, 1.28648", \
            "1.32481, 1.32481, 1.32481, 1.32481, 1.32481, 1.32481", \
            "1.3839, 1.3839, 1.3839, 1.3839, 1.3839, 1.3839", \
            "1.47967, 1.47967, 1.47967, 1.47967, 1.47967, 1.47967" \
          );
        }
        fall_transition (padmodels_7x6_c2p_en_pad_three_state_disable) {
          values ( \
            "0.836588, 0.836588, 0.836588, 0.836588, 0.836588, 0.836588", \
            "0.83648, 0.83648, 0.83648, 0.83648, 0.83648, 0.83648", \
            "0.83661, 0.83661, 0.83661, 0.83661, 0.83661, 0.83661", \
            "0.836516, 0.836516, 0.836516, 0.836516, 0.836516, 0.836516", \
            "0.8366, 0.8366, 0.8366, 0.8366, 0.8366, 0.8366", \
            "0.836671, 0.836671, 0.836671, 0.836671, 0.836671, 0.836671", \
            "0.836744, 0.836744, 0.836744, 0.836744, 0.836744, 0.836744" \
          );
        }
      }
    }
  }
}
