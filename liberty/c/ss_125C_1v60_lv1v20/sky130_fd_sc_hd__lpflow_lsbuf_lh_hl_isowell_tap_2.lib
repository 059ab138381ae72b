/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -jobs 3
   Cell sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2, corner ss_125C_1v60_lv1v20 (ss, 125 C), netlist flavour c:
   sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2.spice sha256 d91c7c7820462e34ea1b3f7704af772d35362348b558ae564c28034fb8d31549
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_025C_1v80.lib. */
library (pils_c_sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2_ss_125C_1v60_lv1v20) {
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
  nom_temperature : 125;
  nom_voltage : 1.6;
  operating_conditions ("ss_125C_1v60_lv1v20") {
    process : 1;
    temperature : 125;
    voltage : 1.6;
  }
  default_operating_conditions : "ss_125C_1v60_lv1v20";
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.6);
  voltage_map (VPWRIN, 1.2);
  voltage_map (VPWR, 1.6);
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
    input_voltage_range (0.878125, 1.9);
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
      value : 0.02832454;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPWRIN;
      value : 0.008258351;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPWR;
      value : 0.1180123;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPB;
      value : 0.03558172;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPWRIN;
      value : 0.01779911;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPWR;
      value : 0.126477;
    }
    cell_leakage_power : 0.1672265;
    pin (A) {
      direction : input;
      related_power_pin : VPWRIN;
      related_ground_pin : VGND;
      input_signal_level : VPWRIN;
      capacitance : 0.006523496;
      rise_capacitance : 0.006525531;
      fall_capacitance : 0.006521461;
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
            "0.302333, 0.308798, 0.325115, 0.366977, 0.482723, 0.814554, 1.7767", \
            "0.309226, 0.315684, 0.332003, 0.373865, 0.489595, 0.821508, 1.78359", \
            "0.325273, 0.331719, 0.348047, 0.389894, 0.505643, 0.837553, 1.79962", \
            "0.362869, 0.369322, 0.385647, 0.427505, 0.543237, 0.875057, 1.8372", \
            "0.449593, 0.456042, 0.472369, 0.514226, 0.629967, 0.961808, 1.92394", \
            "0.62667, 0.633136, 0.649489, 0.691359, 0.807103, 1.13903, 2.10111", \
            "0.988029, 0.994507, 1.01088, 1.05276, 1.16849, 1.50045, 2.46254" );
        }
        rise_transition (pils_delay_7x7) {
          values ( \
            "0.0271919, 0.0333513, 0.0510277, 0.104321, 0.264882, 0.734065, 2.09778", \
            "0.0271971, 0.0333545, 0.0510672, 0.104328, 0.264849, 0.734288, 2.09781", \
            "0.0272224, 0.033365, 0.0510357, 0.104315, 0.26488, 0.734297, 2.09784", \
            "0.0272076, 0.0333352, 0.0510511, 0.104321, 0.264848, 0.734139, 2.09771", \
            "0.0272086, 0.0333489, 0.051057, 0.104321, 0.264885, 0.734349, 2.09773", \
            "0.0273446, 0.0334656, 0.0511295, 0.104375, 0.264925, 0.734328, 2.09774", \
            "0.0273345, 0.0334954, 0.0511483, 0.104368, 0.264902, 0.734484, 2.0979" );
        }
        cell_fall (pils_delay_7x7) {
          values ( \
            "0.467731, 0.473906, 0.488286, 0.518899, 0.586246, 0.759627, 1.25628", \
            "0.471727, 0.477897, 0.49228, 0.522885, 0.590224, 0.76367, 1.26027", \
            "0.485059, 0.491219, 0.505565, 0.536201, 0.603521, 0.777006, 1.27356", \
            "0.521285, 0.527456, 0.541798, 0.572412, 0.639767, 0.813205, 1.30977", \
            "0.610139, 0.616285, 0.630639, 0.661296, 0.728599, 0.902055, 1.39866", \
            "0.820331, 0.826535, 0.840853, 0.871466, 0.938808, 1.11221, 1.60885", \
            "1.27703, 1.28322, 1.2976, 1.3282, 1.39553, 1.56889, 2.06556" );
        }
        fall_transition (pils_delay_7x7) {
          values ( \
            "0.0274347, 0.0315127, 0.0418607, 0.0682403, 0.141345, 0.36391, 1.02716", \
            "0.0273994, 0.0315019, 0.0418266, 0.068233, 0.141346, 0.363994, 1.02729", \
            "0.0273691, 0.0314382, 0.0418476, 0.0682361, 0.141285, 0.36407, 1.02725", \
            "0.0273493, 0.0314642, 0.0417856, 0.0682268, 0.141284, 0.364081, 1.02729", \
            "0.0273588, 0.0314509, 0.0418003, 0.0681871, 0.141238, 0.364075, 1.02732", \
            "0.0273494, 0.0314, 0.0417989, 0.0681875, 0.141233, 0.364147, 1.0274", \
            "0.0273717, 0.0314332, 0.0418224, 0.0682095, 0.14125, 0.364198, 1.02754" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_7x7) {
          values ( \
            "0.04175136, 0.04184598, 0.04204587, 0.04237095, 0.04269492, 0.04301971, 0.04314918", \
            "0.0416692, 0.04176225, 0.04196396, 0.04228817, 0.04260998, 0.04293762, 0.04306522", \
            "0.04177961, 0.04187173, 0.04207343, 0.04239947, 0.04271899, 0.0430469, 0.04317558", \
            "0.04283163, 0.04292403, 0.04312515, 0.04344916, 0.04377042, 0.04409701, 0.04422652", \
            "0.0469466, 0.04703832, 0.04724106, 0.04756397, 0.04788392, 0.04820775, 0.0483384", \
            "0.054695, 0.05478625, 0.05498618, 0.05530866, 0.05562146, 0.05595396, 0.05608926", \
            "0.06865582, 0.06874727, 0.06895102, 0.06928572, 0.06957059, 0.06990257, 0.07004603" );
        }
        fall_power (pils_power_7x7) {
          values ( \
            "0.06353933, 0.06364109, 0.0639063, 0.06434879, 0.06474826, 0.06495454, 0.06502383", \
            "0.06185254, 0.06196574, 0.06222357, 0.06265731, 0.06305862, 0.06326176, 0.06334283", \
            "0.06014991, 0.06025346, 0.06052076, 0.06095939, 0.06135423, 0.06156712, 0.06164185", \
            "0.0588261, 0.0589478, 0.05919862, 0.05963341, 0.06003958, 0.06023828, 0.06031191", \
            "0.05781673, 0.05792068, 0.05818101, 0.05862953, 0.05901891, 0.05921812, 0.059304", \
            "0.05712112, 0.05723204, 0.05748865, 0.05793656, 0.05833349, 0.05853252, 0.0586045", \
            "0.06064787, 0.06075851, 0.06102518, 0.06145028, 0.06184919, 0.06205071, 0.06212818" );
        }
      }
    }
  }
}
