/*
 sg13g2_IOPadOut16mA at slow, characterised by padmodels with ngspice (run 2026-12-23 CI sample).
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
*/
library (sg13g2_IOPadOut16mA_slow) {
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
    index_2 ("1, 3, 7, 9, 12, 15");
  }
  cell (sg13g2_IOPadOut16mA) {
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
      rise_capacitance : 0.0385781;
      fall_capacitance : 0.0383849;
      capacitance : 0.0384815;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : output;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      is_pad : true;
      output_voltage : pad;
      max_capacitance : 15;
      function : "c2p";
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "2.28424, 2.71956, 3.42166, 3.75793, 4.25854, 4.75749", \
            "2.31111, 2.74643, 3.44853, 3.7848, 4.28542, 4.78436", \
            "2.33901, 2.77434, 3.47643, 3.81271, 4.31332, 4.81227", \
            "2.41288, 2.8482, 3.55029, 3.88658, 4.38719, 4.88613", \
            "2.56994, 3.00524, 3.70734, 4.04362, 4.54423, 5.04317", \
            "2.90201, 3.33732, 4.03942, 4.3757, 4.87631, 5.37525", \
            "3.58472, 4.02005, 4.72214, 5.05842, 5.55904, 6.05798" \
          );
        }
        rise_transition (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "0.707207, 1.35247, 2.65975, 3.32844, 4.3419, 5.36321", \
            "0.707159, 1.35252, 2.65973, 3.32844, 4.3419, 5.36322", \
            "0.707232, 1.35249, 2.65976, 3.32843, 4.34191, 5.36321", \
            "0.707292, 1.35247, 2.65974, 3.32846, 4.34194, 5.3632", \
            "0.707361, 1.35252, 2.65969, 3.32845, 4.34195, 5.36321", \
            "0.707297, 1.35255, 2.65969, 3.32843, 4.34193, 5.36323", \
            "0.70724, 1.35249, 2.65976, 3.32843, 4.34192, 5.36321" \
          );
        }
        cell_fall (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "2.25362, 2.60539, 3.22439, 3.53542, 4.00981, 4.48963", \
            "2.26538, 2.61716, 3.23612, 3.54721, 4.02114, 4.50133", \
            "2.27311, 2.62487, 3.2438, 3.55503, 4.02957, 4.50897", \
            "2.28744, 2.63922, 3.25812, 3.56932, 4.04357, 4.52322", \
            "2.31134, 2.66309, 3.28195, 3.59313, 4.06735, 4.54698", \
            "2.34584, 2.69763, 3.31643, 3.62759, 4.10178, 4.58139", \
            "2.39742, 2.74918, 3.36792, 3.67903, 4.15317, 4.63276" \
          );
        }
        fall_transition (padmodels_7x6_c2p_pad_combinational) {
          values ( \
            "0.873555, 1.37335, 2.54603, 3.16202, 4.10153, 5.05232", \
            "0.873849, 1.37366, 2.54615, 3.16218, 4.10163, 5.05239", \
            "0.874224, 1.37376, 2.54628, 3.16227, 4.10166, 5.05244", \
            "0.874376, 1.37409, 2.54642, 3.16236, 4.10181, 5.05254", \
            "0.874975, 1.37429, 2.54663, 3.16256, 4.10189, 5.05262", \
            "0.875258, 1.3746, 2.54678, 3.16272, 4.10206, 5.05274", \
            "0.876039, 1.37505, 2.54712, 3.16299, 4.10225, 5.05288" \
          );
        }
      }
    }
  }
}
