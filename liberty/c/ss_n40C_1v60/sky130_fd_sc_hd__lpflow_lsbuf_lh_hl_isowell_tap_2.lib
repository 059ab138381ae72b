/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -jobs 3
   Cell sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2, corner ss_n40C_1v60 (ss, -40 C), netlist flavour c:
   sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2.spice sha256 d91c7c7820462e34ea1b3f7704af772d35362348b558ae564c28034fb8d31549
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__ss_n40C_1v60.lib. */
library (pils_c_sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2_ss_n40C_1v60) {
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
  nom_temperature : -40;
  nom_voltage : 1.6;
  operating_conditions ("ss_n40C_1v60") {
    process : 1;
    temperature : -40;
    voltage : 1.6;
  }
  default_operating_conditions : "ss_n40C_1v60";
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.6);
  voltage_map (VPWRIN, 1.6);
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
    input_voltage_range (1.05625, 1.9);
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
      value : 0.001275193;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPWRIN;
      value : 2.590533e-08;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPWR;
      value : 4.228116e-07;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPB;
      value : 0.000970293;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPWRIN;
      value : 0.0003949986;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPWR;
      value : 5.177947e-07;
    }
    cell_leakage_power : 0.001320726;
    pin (A) {
      direction : input;
      related_power_pin : VPWRIN;
      related_ground_pin : VGND;
      input_signal_level : VPWRIN;
      capacitance : 0.006399754;
      rise_capacitance : 0.006399107;
      fall_capacitance : 0.006400402;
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
            "0.331968, 0.339621, 0.360477, 0.418551, 0.584031, 1.06078, 2.44289", \
            "0.338059, 0.345714, 0.366568, 0.424654, 0.590165, 1.06687, 2.44898", \
            "0.352225, 0.359878, 0.380734, 0.438778, 0.604383, 1.08105, 2.46315", \
            "0.384732, 0.392386, 0.413235, 0.47132, 0.636837, 1.11355, 2.49566", \
            "0.446128, 0.453783, 0.474636, 0.532719, 0.698239, 1.17488, 2.55704", \
            "0.552487, 0.560155, 0.581011, 0.639115, 0.804673, 1.28134, 2.66343", \
            "0.734419, 0.742061, 0.762906, 0.820968, 0.986436, 1.46328, 2.84538" );
        }
        rise_transition (pils_delay_7x7) {
          values ( \
            "0.0291829, 0.0378754, 0.0635344, 0.13974, 0.362183, 1.00885, 2.88887", \
            "0.0291799, 0.037873, 0.063531, 0.139702, 0.362276, 1.00892, 2.88887", \
            "0.0291825, 0.0378756, 0.0635338, 0.139734, 0.36242, 1.00885, 2.88889", \
            "0.0291776, 0.0378755, 0.0635281, 0.139742, 0.362232, 1.00896, 2.88889", \
            "0.0291809, 0.0378735, 0.0635339, 0.139704, 0.36219, 1.009, 2.88892", \
            "0.0292, 0.0378879, 0.0635479, 0.139662, 0.362436, 1.009, 2.88894", \
            "0.0292537, 0.0379472, 0.0636216, 0.139742, 0.362416, 1.00907, 2.88896" );
        }
        cell_fall (pils_delay_7x7) {
          values ( \
            "0.335655, 0.341688, 0.355307, 0.383088, 0.440948, 0.582003, 0.980074", \
            "0.341324, 0.347377, 0.360992, 0.388739, 0.446622, 0.587697, 0.98577", \
            "0.357469, 0.363506, 0.377131, 0.404925, 0.462783, 0.603828, 1.00189", \
            "0.397799, 0.403861, 0.417485, 0.445236, 0.503107, 0.644182, 1.04224", \
            "0.493754, 0.499786, 0.513415, 0.541207, 0.599063, 0.740111, 1.1382", \
            "0.714258, 0.720283, 0.733914, 0.761664, 0.819551, 0.960588, 1.3587", \
            "1.15925, 1.1653, 1.17892, 1.20672, 1.26458, 1.40565, 1.80371" );
        }
        fall_transition (pils_delay_7x7) {
          values ( \
            "0.0287184, 0.0322143, 0.0408948, 0.0620393, 0.117996, 0.286962, 0.801026", \
            "0.0287241, 0.0322061, 0.0408807, 0.062067, 0.118008, 0.286873, 0.801016", \
            "0.0287188, 0.0322081, 0.0408847, 0.0620504, 0.118016, 0.287062, 0.801018", \
            "0.0287131, 0.0322015, 0.0408632, 0.0620705, 0.118033, 0.286919, 0.800868", \
            "0.0287087, 0.0322044, 0.040871, 0.0620463, 0.118018, 0.286969, 0.801092", \
            "0.028717, 0.0322025, 0.040876, 0.0620641, 0.118008, 0.286987, 0.800933", \
            "0.0287781, 0.0322583, 0.0409411, 0.0620824, 0.117983, 0.286963, 0.80131" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_7x7) {
          values ( \
            "0.0355565, 0.03562961, 0.03577549, 0.03601595, 0.03631948, 0.03661687, 0.03673096", \
            "0.03553598, 0.0356093, 0.03575499, 0.03599509, 0.03629771, 0.03659652, 0.03671028", \
            "0.03597017, 0.03604316, 0.03618903, 0.03642889, 0.03673672, 0.03703062, 0.03714512", \
            "0.03805715, 0.0381303, 0.03827572, 0.03851605, 0.03881929, 0.03911738, 0.03923124", \
            "0.04229413, 0.04236743, 0.04251295, 0.04275197, 0.04306154, 0.04335147, 0.04346579", \
            "0.04956891, 0.04964233, 0.04978687, 0.05002712, 0.05033322, 0.05062399, 0.05073765", \
            "0.0611197, 0.06119174, 0.06133446, 0.06157157, 0.06187437, 0.06216553, 0.06228866" );
        }
        fall_power (pils_power_7x7) {
          values ( \
            "0.05933864, 0.05945329, 0.05969778, 0.06004306, 0.06027517, 0.06034975, 0.06037069", \
            "0.05731909, 0.05743827, 0.05767964, 0.05801954, 0.0582517, 0.05833557, 0.0583585", \
            "0.05591718, 0.05603313, 0.05627295, 0.05661372, 0.056849, 0.05692701, 0.0569512", \
            "0.05491492, 0.05503559, 0.05527409, 0.05561766, 0.05584667, 0.05593299, 0.05595506", \
            "0.05414242, 0.05425795, 0.05450004, 0.05484085, 0.05507531, 0.05515558, 0.05517995", \
            "0.05437659, 0.05449087, 0.05473671, 0.05507526, 0.05530791, 0.05539017, 0.05541428", \
            "0.05656683, 0.05668336, 0.0569187, 0.05725595, 0.05749743, 0.05758245, 0.05760889" );
        }
      }
    }
  }
}
