/*
 sg13g2_IOPadOut16mA at slow, characterised by padmodels with ngspice (run 2026-12-22 CI sample per-point stop).
 Header facts from the kit library sg13g2_io_slow_1p08V_3p0V_125C; every table and capacitance is simulated.
 Netlist: the kit's sg13g2_io netlist, prepared. Every dantenna instance calls a copy whose
 darea and dperim models carry tt=0, and sub! is tied to iovss where iovss is a port.
 With the kit's diodes ngspice failed every grid extreme at default gmin. Against the kit
 netlist where it converged (gmin=1e-7 or 1e-6, run convergence 2026-12-22) the prepared
 netlist moves delays by a median of 0.4% to 3.7% and slews by 2.8% to 14.6% per corner.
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
      rise_capacitance : 0.0387428;
      fall_capacitance : 0.0360621;
      capacitance : 0.0374025;
    }
    pin (pad) {
      direction : output;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      is_pad : true;
      output_voltage : pad;
      function : "c2p";
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (padmodels_7x6_c2p_pad) {
          values ( \
            "2.28069, 2.71601, 3.41811, 3.75439, 4.255, 4.75389", \
            "2.31095, 2.74626, 3.44835, 3.78463, 4.28524, 4.78412", \
            "2.33901, 2.77431, 3.4764, 3.81269, 4.3133, 4.81218", \
            "2.41289, 2.84821, 3.5503, 3.88658, 4.38719, 4.88607", \
            "2.56996, 3.00524, 3.70733, 4.04362, 4.54423, 5.04314", \
            "2.90202, 3.33732, 4.03942, 4.3757, 4.87631, 5.37526", \
            "3.58473, 4.02005, 4.72215, 5.05843, 5.55904, 6.05798" \
          );
        }
        rise_transition (padmodels_7x6_c2p_pad) {
          values ( \
            "0.70722, 1.35248, 2.65974, 3.3284, 4.34183, 5.36307", \
            "0.70734, 1.35249, 2.6597, 3.32842, 4.34188, 5.36304", \
            "0.707342, 1.35255, 2.65964, 3.3284, 4.34187, 5.36305", \
            "0.707293, 1.35247, 2.65974, 3.32844, 4.3419, 5.36307", \
            "0.707361, 1.35252, 2.65969, 3.32845, 4.34195, 5.36318", \
            "0.707297, 1.35255, 2.65969, 3.32843, 4.3419, 5.36319", \
            "0.70724, 1.35249, 2.65976, 3.32843, 4.34192, 5.36321" \
          );
        }
        cell_fall (padmodels_7x6_c2p_pad) {
          values ( \
            "2.25288, 2.60465, 3.22364, 3.53486, 4.00921, 4.48891", \
            "2.26533, 2.61712, 3.23607, 3.54732, 4.02161, 4.50129", \
            "2.27343, 2.62519, 3.24413, 3.55535, 4.02963, 4.5093", \
            "2.28743, 2.63922, 3.25811, 3.56932, 4.04356, 4.52321", \
            "2.31134, 2.66309, 3.28194, 3.59312, 4.06734, 4.54698", \
            "2.34584, 2.69763, 3.31643, 3.62759, 4.10177, 4.58139", \
            "2.39741, 2.74918, 3.36791, 3.67902, 4.15316, 4.63275" \
          );
        }
        fall_transition (padmodels_7x6_c2p_pad) {
          values ( \
            "0.873599, 1.37344, 2.54603, 3.16204, 4.10153, 5.05233", \
            "0.873784, 1.37366, 2.54614, 3.16212, 4.10163, 5.0524", \
            "0.874163, 1.37382, 2.54628, 3.16225, 4.10169, 5.05245", \
            "0.874417, 1.37407, 2.54641, 3.16237, 4.10182, 5.05255", \
            "0.87498, 1.3743, 2.54663, 3.16256, 4.10189, 5.05262", \
            "0.875262, 1.3746, 2.54678, 3.16272, 4.10206, 5.05274", \
            "0.876043, 1.37505, 2.54712, 3.16299, 4.10225, 5.05288" \
          );
        }
      }
    }
  }
}
