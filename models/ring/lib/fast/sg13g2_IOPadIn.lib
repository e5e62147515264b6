/*
 sg13g2_IOPadIn at fast, characterised by padmodels with ngspice (run 2026-12-23 ring).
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
 Index of pad to p2c combinational: refined by padmodels refine (run refine 2026-12-23 IOPadIn), which added index_1 0.36, 0.9, 1.8 and index_2 0.036, 0.072, 0.12, 0.216.
*/
library (sg13g2_IOPadIn_fast) {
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
  output_voltage (core) {
    voh : 1.32;
    vol : 0;
    vomax : 1.32;
    vomin : 0;
  }
  lu_table_template (padmodels_10x10_pad_p2c_combinational) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
    index_2 ("0.024, 0.036, 0.048, 0.072, 0.096, 0.12, 0.144, 0.192, 0.216, 0.24");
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
        cell_rise (padmodels_10x10_pad_p2c_combinational) {
          values ( \
            "0.0455985, 0.0518638, 0.0578152, 0.0692313, 0.080343, 0.0911782, 0.101709, 0.122343, 0.132536, 0.142874", \
            "0.0239267, 0.0301705, 0.0360413, 0.0473031, 0.0583604, 0.0691251, 0.0798033, 0.10097, 0.111563, 0.122053", \
            "-0.00298604, 0.00353541, 0.00945129, 0.0206414, 0.0316011, 0.0424287, 0.0529539, 0.0740767, 0.0843817, 0.0949881", \
            "-0.0328424, -0.0262187, -0.0201345, -0.00883202, 0.00218058, 0.0129285, 0.0233081, 0.0443365, 0.0547175, 0.0651903", \
            "-0.0647396, -0.0578656, -0.0517424, -0.0401948, -0.0291837, -0.0185934, -0.00811213, 0.0126643, 0.0231894, 0.0334119", \
            "-0.150178, -0.142873, -0.136312, -0.124536, -0.113439, -0.102771, -0.0922527, -0.0714889, -0.0612253, -0.0507981", \
            "-0.240804, -0.233108, -0.226209, -0.213954, -0.202655, -0.192029, -0.181536, -0.16092, -0.150547, -0.140395", \
            "-0.431742, -0.423204, -0.415709, -0.40256, -0.390988, -0.38002, -0.369416, -0.348739, -0.338573, -0.328289", \
            "-0.630774, -0.621319, -0.613402, -0.599461, -0.587185, -0.576001, -0.565183, -0.544423, -0.534289, -0.524033", \
            "-1.00782, -0.997427, -0.98846, -0.973151, -0.959869, -0.947936, -0.936746, -0.915606, -0.905438, -0.895186" \
          );
        }
        rise_transition (padmodels_10x10_pad_p2c_combinational) {
          values ( \
            "0.0392021, 0.0496023, 0.0604486, 0.0823305, 0.103542, 0.125988, 0.147266, 0.191333, 0.213344, 0.23513", \
            "0.0416365, 0.0516559, 0.063464, 0.0847906, 0.105988, 0.12735, 0.150318, 0.194316, 0.21605, 0.237768", \
            "0.044855, 0.0546799, 0.0653721, 0.0858862, 0.106577, 0.129317, 0.150751, 0.194947, 0.216941, 0.239077", \
            "0.0473865, 0.0572466, 0.0675763, 0.0875115, 0.108023, 0.129871, 0.151665, 0.195214, 0.217333, 0.23914", \
            "0.0507371, 0.0602523, 0.0699431, 0.0903539, 0.11056, 0.130934, 0.152919, 0.195656, 0.217637, 0.239785", \
            "0.0568722, 0.0660866, 0.0757692, 0.0948458, 0.114281, 0.134451, 0.155654, 0.198665, 0.220206, 0.241304", \
            "0.0634451, 0.0715292, 0.0810723, 0.100504, 0.119465, 0.137823, 0.159472, 0.200761, 0.22145, 0.243527", \
            "0.0741163, 0.0836838, 0.092015, 0.109102, 0.127935, 0.1467, 0.165967, 0.206283, 0.227402, 0.248327", \
            "0.0829342, 0.0941581, 0.10145, 0.119557, 0.136084, 0.153565, 0.173295, 0.212161, 0.232524, 0.252889", \
            "0.0999134, 0.109782, 0.119333, 0.134268, 0.150823, 0.168413, 0.186017, 0.224087, 0.243267, 0.262451" \
          );
        }
        cell_fall (padmodels_10x10_pad_p2c_combinational) {
          values ( \
            "0.289167, 0.298325, 0.306782, 0.320579, 0.333527, 0.34503, 0.355744, 0.375877, 0.385461, 0.39399", \
            "0.342396, 0.351732, 0.360057, 0.374221, 0.386855, 0.398211, 0.409001, 0.42909, 0.438813, 0.44806", \
            "0.403064, 0.412348, 0.420513, 0.434822, 0.447446, 0.458798, 0.469579, 0.489661, 0.499235, 0.508627", \
            "0.465635, 0.474695, 0.483021, 0.497197, 0.509797, 0.521192, 0.53194, 0.55203, 0.561594, 0.571006", \
            "0.528657, 0.537961, 0.546225, 0.560512, 0.572928, 0.584438, 0.5951, 0.615192, 0.624796, 0.634175", \
            "0.68837, 0.697735, 0.70583, 0.720146, 0.732737, 0.744061, 0.754827, 0.77488, 0.784458, 0.793828", \
            "0.84906, 0.858503, 0.8666, 0.880954, 0.893307, 0.904788, 0.915455, 0.935525, 0.945136, 0.954498", \
            "1.17089, 1.18021, 1.18828, 1.20255, 1.21512, 1.22641, 1.23716, 1.25719, 1.26675, 1.27611", \
            "1.48754, 1.49737, 1.50596, 1.52054, 1.53338, 1.54489, 1.55574, 1.57589, 1.58546, 1.59487", \
            "2.04861, 2.05933, 2.06868, 2.08507, 2.09905, 2.11157, 2.12328, 2.14452, 2.15449, 2.16424" \
          );
        }
        fall_transition (padmodels_10x10_pad_p2c_combinational) {
          values ( \
            "0.081346, 0.0900942, 0.0992282, 0.114974, 0.128747, 0.144917, 0.160455, 0.189815, 0.205214, 0.219772", \
            "0.0818902, 0.0901912, 0.099038, 0.114283, 0.129758, 0.144312, 0.159376, 0.189578, 0.204558, 0.21966", \
            "0.0816855, 0.0898438, 0.0980393, 0.114128, 0.129529, 0.144209, 0.159409, 0.189549, 0.204467, 0.219503", \
            "0.0814721, 0.0891349, 0.0985675, 0.114493, 0.128646, 0.144647, 0.15995, 0.189692, 0.204432, 0.220148", \
            "0.0809378, 0.0902202, 0.0986983, 0.113656, 0.12929, 0.144872, 0.159815, 0.189646, 0.205255, 0.220813", \
            "0.0815832, 0.0900157, 0.0973781, 0.11408, 0.12966, 0.14422, 0.158908, 0.189244, 0.204525, 0.219793", \
            "0.0812582, 0.0906646, 0.0984999, 0.113477, 0.129736, 0.144353, 0.1595, 0.189797, 0.205351, 0.220849", \
            "0.0834252, 0.0918961, 0.10005, 0.115456, 0.131315, 0.146123, 0.160271, 0.190519, 0.205794, 0.221014", \
            "0.095034, 0.103718, 0.111513, 0.125134, 0.139681, 0.154573, 0.167995, 0.197169, 0.211753, 0.226292", \
            "0.115614, 0.124263, 0.132063, 0.145631, 0.160355, 0.173488, 0.186769, 0.215153, 0.22888, 0.242556" \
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
      rise_capacitance : 0.107551;
      fall_capacitance : 0.107561;
      capacitance : 0.107556;
      max_transition : 3.5;
    }
  }
}
