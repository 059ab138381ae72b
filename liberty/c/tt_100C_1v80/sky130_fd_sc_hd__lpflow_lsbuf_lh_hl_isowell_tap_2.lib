/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -jobs 3
   Cell sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2, corner tt_100C_1v80 (tt, 100 C), netlist flavour c:
   sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2.spice sha256 d91c7c7820462e34ea1b3f7704af772d35362348b558ae564c28034fb8d31549
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_100C_1v80.lib. */
library (pils_c_sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2_tt_100C_1v80) {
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
  nom_temperature : 100;
  nom_voltage : 1.8;
  operating_conditions ("tt_100C_1v80") {
    process : 1;
    temperature : 100;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_100C_1v80";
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
    input_voltage_range (0.875781, 2.1);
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
      value : 0.01218639;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPWRIN;
      value : 0.00724138;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPWR;
      value : 0.1124437;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPB;
      value : 0.01057627;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPWRIN;
      value : 0.01598107;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPWR;
      value : 0.1175051;
    }
    cell_leakage_power : 0.1379669;
    pin (A) {
      direction : input;
      related_power_pin : VPWRIN;
      related_ground_pin : VGND;
      input_signal_level : VPWRIN;
      capacitance : 0.006875409;
      rise_capacitance : 0.006876135;
      fall_capacitance : 0.006874683;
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
            "0.191222, 0.195734, 0.207069, 0.236033, 0.316239, 0.546185, 1.21261", \
            "0.195483, 0.199996, 0.211332, 0.240304, 0.320533, 0.550441, 1.21687", \
            "0.205765, 0.210279, 0.22161, 0.250579, 0.330789, 0.560721, 1.22715", \
            "0.22804, 0.232551, 0.243889, 0.272844, 0.353072, 0.582999, 1.24942", \
            "0.259832, 0.264346, 0.275686, 0.304659, 0.384859, 0.614797, 1.28122", \
            "0.298084, 0.30261, 0.313965, 0.342937, 0.423091, 0.653087, 1.31952", \
            "0.337746, 0.342297, 0.353681, 0.382677, 0.46288, 0.692874, 1.3593" );
        }
        rise_transition (pils_delay_7x7) {
          values ( \
            "0.019267, 0.0235075, 0.0357041, 0.0730881, 0.186372, 0.517618, 1.48122", \
            "0.019267, 0.023492, 0.0357223, 0.0730136, 0.186276, 0.517636, 1.48122", \
            "0.019258, 0.0234948, 0.0357409, 0.073088, 0.186383, 0.517637, 1.48122", \
            "0.0192696, 0.0234923, 0.035715, 0.0730757, 0.186376, 0.517663, 1.48123", \
            "0.0193035, 0.0235232, 0.0357737, 0.0730902, 0.186374, 0.517612, 1.48123", \
            "0.0194058, 0.0236284, 0.035837, 0.0731135, 0.186445, 0.517728, 1.48124", \
            "0.0195413, 0.0237585, 0.0359569, 0.0731611, 0.186383, 0.51781, 1.48125" );
        }
        cell_fall (pils_delay_7x7) {
          values ( \
            "0.169004, 0.173441, 0.183784, 0.205822, 0.253823, 0.376874, 0.728927", \
            "0.173292, 0.177725, 0.188102, 0.210109, 0.258117, 0.381184, 0.73324", \
            "0.184941, 0.189362, 0.199745, 0.221761, 0.269762, 0.392837, 0.744913", \
            "0.213217, 0.217649, 0.228012, 0.250029, 0.298039, 0.421113, 0.773251", \
            "0.265436, 0.269861, 0.280209, 0.302237, 0.350256, 0.473309, 0.82559", \
            "0.342799, 0.347217, 0.357592, 0.379597, 0.427662, 0.550753, 0.903177", \
            "0.459596, 0.46403, 0.474387, 0.496402, 0.544488, 0.667597, 1.02008" );
        }
        fall_transition (pils_delay_7x7) {
          values ( \
            "0.0192494, 0.0222859, 0.029801, 0.0484054, 0.0997983, 0.256621, 0.725462", \
            "0.0192209, 0.0222676, 0.0297845, 0.0484243, 0.0998368, 0.256592, 0.725457", \
            "0.01922, 0.022274, 0.0297859, 0.0484189, 0.0998139, 0.256641, 0.725424", \
            "0.0191964, 0.0222673, 0.0297937, 0.0484234, 0.0998056, 0.256645, 0.725462", \
            "0.0192341, 0.0222872, 0.0297959, 0.0483988, 0.0998035, 0.256705, 0.725483", \
            "0.019275, 0.0223315, 0.029839, 0.0484755, 0.0998241, 0.256799, 0.725516", \
            "0.0193184, 0.0223798, 0.0299008, 0.0485626, 0.099897, 0.256693, 0.725609" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_7x7) {
          values ( \
            "0.05462212, 0.05470891, 0.05492604, 0.05533867, 0.0559018, 0.05633189, 0.05650299", \
            "0.05474862, 0.05483564, 0.05505135, 0.05546424, 0.05602825, 0.0564596, 0.05663099", \
            "0.05668543, 0.05677221, 0.05698822, 0.05740181, 0.05796301, 0.05839533, 0.0585649", \
            "0.06302169, 0.06310853, 0.06332439, 0.0637375, 0.06429423, 0.06472697, 0.06490171", \
            "0.07367703, 0.07376257, 0.07397601, 0.07438483, 0.07492004, 0.07537504, 0.07555303", \
            "0.09052278, 0.09060654, 0.09081547, 0.09122495, 0.09175032, 0.0922004, 0.09238923", \
            "0.1180602, 0.1181425, 0.118348, 0.1187465, 0.1191755, 0.1197375, 0.1199172" );
        }
        fall_power (pils_power_7x7) {
          values ( \
            "0.07600794, 0.07610537, 0.07638444, 0.07693136, 0.07742475, 0.0776654, 0.0778507", \
            "0.07401124, 0.07409589, 0.07438678, 0.07492363, 0.07542113, 0.07566252, 0.07585362", \
            "0.0725953, 0.07268775, 0.07297165, 0.07352142, 0.07401053, 0.0742567, 0.0744566", \
            "0.07194509, 0.07204033, 0.07231885, 0.07286476, 0.07335499, 0.07359851, 0.07384201", \
            "0.07302447, 0.07311663, 0.07339498, 0.073931, 0.07442178, 0.07466943, 0.07495212", \
            "0.07495306, 0.07503897, 0.07531854, 0.07584137, 0.0763395, 0.07658727, 0.07686341", \
            "0.08147666, 0.08155784, 0.08182207, 0.08233267, 0.082834, 0.08309846, 0.08328187" );
        }
      }
    }
  }
}
