/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -jobs 3
   Cell sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2, corner tt_025C_1v80_lv1v10 (tt, 25 C), netlist flavour c:
   sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2.spice sha256 d91c7c7820462e34ea1b3f7704af772d35362348b558ae564c28034fb8d31549
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_025C_1v80.lib. */
library (pils_c_sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2_tt_025C_1v80_lv1v10) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80_lv1v10") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80_lv1v10";
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWRIN, 1.1);
  voltage_map (VPWR, 1.8);
  lu_table_template (pils_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00145308, 0.00422286, 0.0122723, 0.0356652, 0.103648, 0.301218");
  }
  power_lut_template (pils_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00145308, 0.00422286, 0.0122723, 0.0356652, 0.103648, 0.301218");
  }
  cell ("sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2") {
    area : 35.0336;
    is_level_shifter : true;
    level_shifter_type : HL_LH;
    input_voltage_range (0.925, 2.1);
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VPWRIN) {
      pg_type : primary_power;
      voltage_name : VPWRIN;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      related_bias_pin : VPB;
      voltage_name : VPWR;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPB;
      value : 0.008019513;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPWRIN;
      value : 1.65574e-05;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPWR;
      value : 0.001047742;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPB;
      value : 0.005244587;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPWRIN;
      value : 4.556772e-06;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPWR;
      value : 0.001244781;
    }
    cell_leakage_power : 0.007788869;
    pin (A) {
      direction : input;
      related_power_pin : VPWRIN;
      related_ground_pin : VGND;
      input_signal_level : VPWRIN;
      capacitance : 0.006602123;
      rise_capacitance : 0.006606206;
      fall_capacitance : 0.00659804;
      max_transition : 1.5;
      level_shifter_data_pin : true;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      power_down_function : "!VPWRIN + !VPWR + VGND";
      max_capacitance : 0.301218;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pils_delay_7x7) {
          values ( \
            "0.207854, 0.212431, 0.224177, 0.25531, 0.342674, 0.593617, 1.32089", \
            "0.215378, 0.219954, 0.231697, 0.262813, 0.350191, 0.601165, 1.32842", \
            "0.23333, 0.237909, 0.249657, 0.280787, 0.3682, 0.619121, 1.34637", \
            "0.276518, 0.281096, 0.292845, 0.323945, 0.411331, 0.662311, 1.38956", \
            "0.379488, 0.384063, 0.395802, 0.426905, 0.514282, 0.765244, 1.49251", \
            "0.609909, 0.614475, 0.626221, 0.657333, 0.744757, 0.995678, 1.72292", \
            "1.13399, 1.13855, 1.15029, 1.18139, 1.26874, 1.51973, 2.24697" );
        }
        rise_transition (pils_delay_7x7) {
          values ( \
            "0.0184407, 0.0229914, 0.0363584, 0.0773047, 0.199664, 0.555957, 1.59187", \
            "0.0184587, 0.022976, 0.0363642, 0.0772869, 0.199658, 0.555942, 1.59185", \
            "0.0184408, 0.0229916, 0.0363796, 0.0773044, 0.199639, 0.555914, 1.59188", \
            "0.0184495, 0.0229851, 0.0363649, 0.0772639, 0.19964, 0.555942, 1.59185", \
            "0.0184141, 0.0229634, 0.0363412, 0.0772547, 0.199656, 0.555944, 1.59187", \
            "0.0183822, 0.0229153, 0.0363408, 0.0772673, 0.199671, 0.555999, 1.59188", \
            "0.0183208, 0.0228581, 0.0362825, 0.0772621, 0.1995, 0.55614, 1.59192" );
        }
        cell_fall (pils_delay_7x7) {
          values ( \
            "0.755993, 0.760377, 0.770188, 0.79081, 0.835108, 0.946606, 1.264", \
            "0.75915, 0.76349, 0.773373, 0.793956, 0.838262, 0.949719, 1.26712", \
            "0.772842, 0.777109, 0.787027, 0.807617, 0.851917, 0.963344, 1.28078", \
            "0.812587, 0.816917, 0.826791, 0.847376, 0.891665, 1.00315, 1.32054", \
            "0.912554, 0.916886, 0.926699, 0.947273, 0.991568, 1.10306, 1.42048", \
            "1.15179, 1.15611, 1.16597, 1.18655, 1.23082, 1.34232, 1.65971", \
            "1.71217, 1.71648, 1.72633, 1.74695, 1.7912, 1.90268, 2.22009" );
        }
        fall_transition (pils_delay_7x7) {
          values ( \
            "0.0193879, 0.0220906, 0.0287335, 0.045297, 0.0906594, 0.228939, 0.644471", \
            "0.0193463, 0.022071, 0.0287234, 0.0452797, 0.0906325, 0.228944, 0.644465", \
            "0.0193335, 0.0220426, 0.0286998, 0.045265, 0.0906357, 0.228832, 0.64446", \
            "0.0193195, 0.0220182, 0.0286885, 0.0452672, 0.0906281, 0.228904, 0.644483", \
            "0.0193019, 0.0220156, 0.0286771, 0.0452727, 0.0906259, 0.228943, 0.644417", \
            "0.0192944, 0.0220061, 0.0286464, 0.0452569, 0.0906321, 0.228956, 0.644436", \
            "0.0192896, 0.0219938, 0.0286634, 0.0452515, 0.0905703, 0.228926, 0.644611" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_7x7) {
          values ( \
            "0.04876045, 0.04886913, 0.04911223, 0.0495272, 0.0500305, 0.05049452, 0.05067977", \
            "0.04868669, 0.0487964, 0.04903898, 0.04945435, 0.04995813, 0.05042323, 0.05060669", \
            "0.04896933, 0.04907869, 0.04932021, 0.04973632, 0.05022184, 0.05070541, 0.05088996", \
            "0.05065887, 0.0507695, 0.05101169, 0.05142771, 0.05192753, 0.05239517, 0.0525807", \
            "0.05662323, 0.0567333, 0.05697666, 0.05739381, 0.05786471, 0.05835573, 0.05854144", \
            "0.07071845, 0.07082916, 0.0710723, 0.07148793, 0.07193628, 0.07244535, 0.0726335", \
            "0.1056882, 0.1057996, 0.1060463, 0.1064769, 0.1069055, 0.1074029, 0.1075969" );
        }
        fall_power (pils_power_7x7) {
          values ( \
            "0.1033288, 0.1034546, 0.1036816, 0.104171, 0.1046843, 0.1050213, 0.1052148", \
            "0.1009816, 0.1011038, 0.1013513, 0.1018224, 0.102333, 0.1026634, 0.1028553", \
            "0.09858293, 0.09868742, 0.09895204, 0.09943718, 0.09995019, 0.1002686, 0.1004676", \
            "0.09667286, 0.09678122, 0.09703321, 0.09751412, 0.09802621, 0.09835184, 0.09854763", \
            "0.09516495, 0.09528097, 0.09552814, 0.09599911, 0.09651068, 0.09684171, 0.09705323", \
            "0.0939836, 0.09409965, 0.09435326, 0.09483873, 0.09533891, 0.09567753, 0.09586214", \
            "0.09298183, 0.09308425, 0.09334364, 0.09383914, 0.09433171, 0.09466848, 0.09484521" );
        }
      }
    }
  }
}
