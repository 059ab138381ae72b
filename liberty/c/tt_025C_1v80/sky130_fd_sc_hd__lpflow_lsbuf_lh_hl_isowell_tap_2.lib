/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -jobs 3
   Cell sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2, corner tt_025C_1v80 (tt, 25 C), netlist flavour c:
   sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2.spice sha256 d91c7c7820462e34ea1b3f7704af772d35362348b558ae564c28034fb8d31549
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_025C_1v80.lib. */
library (pils_c_sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2_tt_025C_1v80) {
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
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWRIN, 1.8);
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
    input_voltage_range (0.935937, 2.1);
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
      value : 0.008019508;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPWRIN;
      value : 5.528915e-05;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPWR;
      value : 0.00104774;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPB;
      value : 0.005244577;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPWRIN;
      value : 0.002707814;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPWR;
      value : 0.001244782;
    }
    cell_leakage_power : 0.009159855;
    pin (A) {
      direction : input;
      related_power_pin : VPWRIN;
      related_ground_pin : VGND;
      input_signal_level : VPWRIN;
      capacitance : 0.006781083;
      rise_capacitance : 0.006781468;
      fall_capacitance : 0.006780698;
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
            "0.191468, 0.196028, 0.207755, 0.23887, 0.326252, 0.577169, 1.30443", \
            "0.196087, 0.200648, 0.212378, 0.243483, 0.330876, 0.581791, 1.30905", \
            "0.207063, 0.211619, 0.223349, 0.254449, 0.341858, 0.592758, 1.32002", \
            "0.229838, 0.234392, 0.24612, 0.277235, 0.364652, 0.615517, 1.34279", \
            "0.262354, 0.266908, 0.27864, 0.309738, 0.397172, 0.648058, 1.37531", \
            "0.300842, 0.305408, 0.317144, 0.348258, 0.435648, 0.686576, 1.41384", \
            "0.334134, 0.338717, 0.350477, 0.381607, 0.469011, 0.719924, 1.44721" );
        }
        rise_transition (pils_delay_7x7) {
          values ( \
            "0.0182765, 0.0228482, 0.0362729, 0.0772532, 0.199591, 0.555848, 1.59183", \
            "0.0183003, 0.0228448, 0.0362681, 0.0772452, 0.199593, 0.555833, 1.59184", \
            "0.018294, 0.0228173, 0.0362659, 0.0772322, 0.199588, 0.555824, 1.59185", \
            "0.0182864, 0.022841, 0.0362716, 0.0772517, 0.199515, 0.555836, 1.59185", \
            "0.0183045, 0.0228496, 0.0362886, 0.0772405, 0.199584, 0.555871, 1.59184", \
            "0.0183904, 0.022927, 0.0363243, 0.0772812, 0.199535, 0.555921, 1.59186", \
            "0.0185066, 0.0230332, 0.0364044, 0.0773343, 0.199544, 0.555981, 1.59191" );
        }
        cell_fall (pils_delay_7x7) {
          values ( \
            "0.176215, 0.180524, 0.190358, 0.210886, 0.254991, 0.366307, 0.683189", \
            "0.181147, 0.185461, 0.195289, 0.215818, 0.259919, 0.371238, 0.688139", \
            "0.194192, 0.198507, 0.208357, 0.228867, 0.272985, 0.3843, 0.701231", \
            "0.226071, 0.230378, 0.24022, 0.260735, 0.304854, 0.416159, 0.733188", \
            "0.292355, 0.296659, 0.306483, 0.327007, 0.371119, 0.482428, 0.79959", \
            "0.402069, 0.40637, 0.416229, 0.436768, 0.480906, 0.592245, 0.909558", \
            "0.578922, 0.583226, 0.593085, 0.613621, 0.657781, 0.769139, 1.08657" );
        }
        fall_transition (pils_delay_7x7) {
          values ( \
            "0.0188139, 0.0214999, 0.0281524, 0.0448207, 0.0903719, 0.228827, 0.644366", \
            "0.018808, 0.021491, 0.0281452, 0.0448008, 0.0903918, 0.228817, 0.644368", \
            "0.0187979, 0.0214932, 0.0281369, 0.0448071, 0.0903857, 0.228848, 0.644361", \
            "0.0187946, 0.0214896, 0.0281387, 0.0448131, 0.0903466, 0.228839, 0.644376", \
            "0.0188094, 0.0214993, 0.0281633, 0.0448227, 0.090345, 0.228878, 0.644341", \
            "0.0188552, 0.0215633, 0.0282139, 0.0448716, 0.0904311, 0.228953, 0.644443", \
            "0.018912, 0.021616, 0.0282763, 0.0449257, 0.0904241, 0.228921, 0.644556" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_7x7) {
          values ( \
            "0.05099069, 0.05110372, 0.05135118, 0.0517788, 0.05232622, 0.05273992, 0.05291362", \
            "0.05118072, 0.05129248, 0.05154021, 0.05196484, 0.05251307, 0.05292834, 0.05309608", \
            "0.05307338, 0.05318614, 0.05343288, 0.05386007, 0.05440474, 0.05482177, 0.05499121", \
            "0.05865532, 0.0587691, 0.05901485, 0.05944088, 0.05998329, 0.06040111, 0.06057061", \
            "0.06754176, 0.06765458, 0.06789945, 0.06832208, 0.06885903, 0.06928618, 0.06945769", \
            "0.08017501, 0.08028471, 0.08052705, 0.08095448, 0.08145906, 0.08190415, 0.08208422", \
            "0.09659752, 0.09670707, 0.09694751, 0.09736098, 0.09780652, 0.0983301, 0.09850525" );
        }
        fall_power (pils_power_7x7) {
          values ( \
            "0.07400286, 0.07414476, 0.07449855, 0.07507746, 0.07554464, 0.07575655, 0.07595357", \
            "0.07208305, 0.07222302, 0.07257996, 0.07315699, 0.07362265, 0.0738329, 0.07404019", \
            "0.0707337, 0.07087465, 0.07122871, 0.0718106, 0.07227764, 0.07248718, 0.07271479", \
            "0.06983223, 0.06997386, 0.07032852, 0.07090522, 0.07136969, 0.07158035, 0.0718589", \
            "0.07069078, 0.07082924, 0.07118115, 0.07175262, 0.07222207, 0.07243455, 0.07277065", \
            "0.07272731, 0.07286479, 0.07321279, 0.07377776, 0.07424842, 0.07447328, 0.07479724", \
            "0.07681874, 0.07695666, 0.07728494, 0.07784197, 0.07831633, 0.07855532, 0.0787419" );
        }
      }
    }
  }
}
