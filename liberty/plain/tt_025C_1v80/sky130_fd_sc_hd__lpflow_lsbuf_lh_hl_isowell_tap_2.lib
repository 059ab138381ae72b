/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -jobs 3
   Cell sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2, corner tt_025C_1v80 (tt, 25 C), netlist flavour plain:
   sky130_fd_sc_hd.spice sha256 ec72686efa2d04fc034959295aa015179040c870d650199ad6238959357c9cc7
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_025C_1v80.lib. */
library (pils_plain_sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2_tt_025C_1v80) {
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
      value : 0.008071873;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPWRIN;
      value : 7.244001e-05;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPWR;
      value : 0.001135008;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPB;
      value : 0.005278481;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPWRIN;
      value : 0.002724598;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPWR;
      value : 0.001350098;
    }
    cell_leakage_power : 0.009316249;
    pin (A) {
      direction : input;
      related_power_pin : VPWRIN;
      related_ground_pin : VGND;
      input_signal_level : VPWRIN;
      capacitance : 0.005620865;
      rise_capacitance : 0.005620103;
      fall_capacitance : 0.005621627;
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
            "0.132358, 0.137119, 0.148922, 0.180069, 0.267363, 0.518007, 1.2451", \
            "0.136943, 0.141702, 0.153513, 0.184695, 0.271951, 0.5226, 1.24969", \
            "0.147885, 0.152641, 0.164447, 0.195631, 0.282888, 0.533535, 1.26063", \
            "0.167742, 0.172501, 0.184307, 0.215444, 0.302727, 0.553386, 1.28047", \
            "0.193902, 0.198658, 0.210468, 0.241566, 0.328891, 0.579547, 1.30665", \
            "0.222137, 0.226907, 0.238707, 0.269848, 0.357148, 0.607825, 1.33492", \
            "0.240692, 0.245473, 0.257297, 0.288423, 0.375687, 0.62646, 1.35354" );
        }
        rise_transition (pils_delay_7x7) {
          values ( \
            "0.0118893, 0.0165146, 0.0302291, 0.0718204, 0.194555, 0.550748, 1.58681", \
            "0.0118673, 0.0165162, 0.0302295, 0.0718396, 0.194571, 0.550762, 1.58679", \
            "0.0118633, 0.0165218, 0.0302286, 0.0718165, 0.194595, 0.550778, 1.58679", \
            "0.0118829, 0.0165235, 0.0302262, 0.0718195, 0.194422, 0.550831, 1.58681", \
            "0.0118821, 0.0165414, 0.0302515, 0.071759, 0.194562, 0.550771, 1.5868", \
            "0.0119961, 0.0166223, 0.0302996, 0.0718404, 0.194463, 0.550797, 1.58682", \
            "0.0120349, 0.0166627, 0.0303277, 0.0718156, 0.194523, 0.550863, 1.58686" );
        }
        cell_fall (pils_delay_7x7) {
          values ( \
            "0.125876, 0.130361, 0.139754, 0.158582, 0.20018, 0.310223, 0.62711", \
            "0.131145, 0.135612, 0.145012, 0.163839, 0.205444, 0.31548, 0.632381", \
            "0.144584, 0.149063, 0.158467, 0.177284, 0.218888, 0.328926, 0.645863", \
            "0.176002, 0.18048, 0.189865, 0.20869, 0.250284, 0.360339, 0.677332", \
            "0.232675, 0.237149, 0.246507, 0.265343, 0.30694, 0.416974, 0.734103", \
            "0.324338, 0.328821, 0.338202, 0.357008, 0.398623, 0.508707, 0.825942", \
            "0.474086, 0.478568, 0.487941, 0.506743, 0.548376, 0.658465, 0.975784" );
        }
        fall_transition (pils_delay_7x7) {
          values ( \
            "0.0130675, 0.0157492, 0.0220657, 0.0383346, 0.0844958, 0.22522, 0.641993", \
            "0.0130585, 0.0157531, 0.0220798, 0.038334, 0.0845304, 0.225238, 0.641997", \
            "0.0130629, 0.0157485, 0.0220741, 0.0383055, 0.0845148, 0.225239, 0.641961", \
            "0.0130649, 0.0157439, 0.0220669, 0.038341, 0.0845159, 0.22528, 0.642003", \
            "0.0130742, 0.0157516, 0.0220736, 0.0383686, 0.0845336, 0.225464, 0.642014", \
            "0.0131275, 0.0158087, 0.0221249, 0.0384057, 0.0845449, 0.225414, 0.642064", \
            "0.0131408, 0.0158314, 0.0221541, 0.0384481, 0.0845895, 0.225495, 0.642101" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_7x7) {
          values ( \
            "0.03321699, 0.03338966, 0.03373431, 0.0342356, 0.0347706, 0.03505941, 0.03514793", \
            "0.03374942, 0.03392259, 0.03426749, 0.03476783, 0.03530357, 0.03559233, 0.03567976", \
            "0.03632613, 0.03649912, 0.03684309, 0.03734375, 0.03787934, 0.03816772, 0.03825859", \
            "0.04174243, 0.04191482, 0.04225888, 0.04275697, 0.04328987, 0.04358053, 0.04367152", \
            "0.04978226, 0.04995529, 0.05029692, 0.05077331, 0.05130978, 0.05161796, 0.05171312", \
            "0.06052498, 0.06069202, 0.06102255, 0.06150924, 0.06206716, 0.06234962, 0.0624552", \
            "0.07397016, 0.07413536, 0.07446618, 0.07494164, 0.07538872, 0.07580045, 0.07590073" );
        }
        fall_power (pils_power_7x7) {
          values ( \
            "0.05049175, 0.05068121, 0.05113339, 0.05176396, 0.05216506, 0.05232632, 0.05246061", \
            "0.04947438, 0.0496617, 0.0501156, 0.05074747, 0.05114607, 0.05130712, 0.05145296", \
            "0.04860214, 0.04879005, 0.04924619, 0.04987733, 0.05027256, 0.05043294, 0.05060572", \
            "0.04841858, 0.0486081, 0.04906403, 0.04969026, 0.05008615, 0.0502486, 0.05046143", \
            "0.04894071, 0.04912667, 0.04957401, 0.05019503, 0.05059427, 0.05075854, 0.05102738", \
            "0.05048979, 0.05068003, 0.05111615, 0.05173, 0.05213843, 0.05230258, 0.05256711", \
            "0.05443062, 0.05461241, 0.05502854, 0.05563606, 0.05607385, 0.056234, 0.05638869" );
        }
      }
    }
  }
}
