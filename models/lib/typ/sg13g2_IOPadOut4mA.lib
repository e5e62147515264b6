/*
 sg13g2_IOPadOut4mA at typ, characterised by padmodels with ngspice (run 2026-12-22 CI sample per-point stop).
 Header facts from the kit library sg13g2_io_typ_1p2V_3p3V_25C; every table and capacitance is simulated.
 Netlist: the kit's sg13g2_io netlist, prepared. Every dantenna instance calls a copy whose
 darea and dperim models carry tt=0, and sub! is tied to iovss where iovss is a port.
 With the kit's diodes ngspice failed every grid extreme at default gmin. Against the kit
 netlist where it converged (gmin=1e-7 or 1e-6, run convergence 2026-12-22) the prepared
 netlist moves delays by a median of 0.4% to 3.7% and slews by 2.8% to 14.6% per corner.
*/
library (sg13g2_IOPadOut4mA_typ) {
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
  lu_table_template (padmodels_7x6_c2p_pad) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("1, 2, 3, 4, 7, 10");
  }
  cell (sg13g2_IOPadOut4mA) {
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
      rise_capacitance : 0.0408258;
      fall_capacitance : 0.0384053;
      capacitance : 0.0396155;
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
            "1.31364, 1.74994, 2.18247, 2.61396, 3.90657, 5.19836", \
            "1.34439, 1.78069, 2.21321, 2.64471, 3.93732, 5.22912", \
            "1.37688, 1.8132, 2.24574, 2.67722, 3.96984, 5.26163", \
            "1.45323, 1.88955, 2.32208, 2.75356, 4.04618, 5.33798", \
            "1.60824, 2.04456, 2.4771, 2.90858, 4.2012, 5.49299", \
            "1.91757, 2.3539, 2.78644, 3.21791, 4.51054, 5.80232", \
            "2.51469, 2.95099, 3.38354, 3.81502, 5.10763, 6.39942" \
          );
        }
        rise_transition (padmodels_7x6_c2p_pad) {
          values ( \
            "1.0331, 1.9179, 2.80891, 3.70134, 6.38056, 9.06061", \
            "1.03311, 1.91789, 2.8089, 3.70134, 6.38059, 9.06067", \
            "1.03303, 1.91789, 2.80893, 3.70137, 6.38056, 9.06063", \
            "1.03301, 1.9179, 2.80892, 3.70136, 6.38058, 9.06067", \
            "1.03301, 1.9179, 2.80892, 3.70136, 6.38058, 9.06066", \
            "1.03303, 1.91789, 2.80893, 3.70137, 6.38057, 9.06065", \
            "1.03302, 1.91787, 2.80892, 3.70137, 6.38055, 9.06065" \
          );
        }
        cell_fall (padmodels_7x6_c2p_pad) {
          values ( \
            "1.14198, 1.56659, 1.99153, 2.41694, 3.69285, 4.96892", \
            "1.15894, 1.58355, 2.00848, 2.43364, 3.70979, 4.98588", \
            "1.16825, 1.59285, 2.01778, 2.44294, 3.71909, 4.99519", \
            "1.1827, 1.6073, 2.03222, 2.45738, 3.73353, 5.00965", \
            "1.20085, 1.62544, 2.05036, 2.47552, 3.75167, 5.02782", \
            "1.22775, 1.6523, 2.0772, 2.50235, 3.77849, 5.0547", \
            "1.28937, 1.71393, 2.13884, 2.56399, 3.84011, 5.11644" \
          );
        }
        fall_transition (padmodels_7x6_c2p_pad) {
          values ( \
            "0.942027, 1.75859, 2.58348, 3.4095, 5.88847, 8.36785", \
            "0.94209, 1.7585, 2.58352, 3.40949, 5.88847, 8.36786", \
            "0.941914, 1.75858, 2.58351, 3.4095, 5.88848, 8.36786", \
            "0.942101, 1.75851, 2.58352, 3.40949, 5.88847, 8.36788", \
            "0.94192, 1.75858, 2.58351, 3.40949, 5.88848, 8.36787", \
            "0.942031, 1.75858, 2.58352, 3.40948, 5.88848, 8.36788", \
            "0.942231, 1.75857, 2.58346, 3.40952, 5.88846, 8.36787" \
          );
        }
      }
    }
  }
}
