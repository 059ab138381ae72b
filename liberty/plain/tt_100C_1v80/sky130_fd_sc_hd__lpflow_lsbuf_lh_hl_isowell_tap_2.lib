/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -jobs 3
   Cell sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2, corner tt_100C_1v80 (tt, 100 C), netlist flavour plain:
   sky130_fd_sc_hd.spice sha256 ec72686efa2d04fc034959295aa015179040c870d650199ad6238959357c9cc7
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_100C_1v80.lib. */
library (pils_plain_sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2_tt_100C_1v80) {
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
    input_voltage_range (0.870313, 2.1);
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
      value : 0.008072194;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPWRIN;
      value : 0.005532236;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPWR;
      value : 0.1069058;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPB;
      value : 0.005278544;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPWRIN;
      value : 0.01290148;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPWR;
      value : 0.1121355;
    }
    cell_leakage_power : 0.1254129;
    pin (A) {
      direction : input;
      related_power_pin : VPWRIN;
      related_ground_pin : VGND;
      input_signal_level : VPWRIN;
      capacitance : 0.005715472;
      rise_capacitance : 0.005714627;
      fall_capacitance : 0.005716317;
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
            "0.13353, 0.138216, 0.149508, 0.178306, 0.258396, 0.48809, 1.15437", \
            "0.13776, 0.142444, 0.153733, 0.182575, 0.262641, 0.492327, 1.15861", \
            "0.148062, 0.152743, 0.164028, 0.192874, 0.27287, 0.502625, 1.16891", \
            "0.167652, 0.172335, 0.183612, 0.212446, 0.292515, 0.522196, 1.18849", \
            "0.192982, 0.197666, 0.208952, 0.237744, 0.317804, 0.547541, 1.21385", \
            "0.221974, 0.226677, 0.237969, 0.266797, 0.346895, 0.576576, 1.24288", \
            "0.24923, 0.253951, 0.265274, 0.294067, 0.374135, 0.603923, 1.27022" );
        }
        rise_transition (pils_delay_7x7) {
          values ( \
            "0.0126034, 0.0169244, 0.0294418, 0.067552, 0.181446, 0.512866, 1.47644", \
            "0.0126032, 0.0169225, 0.0294433, 0.067595, 0.181549, 0.512838, 1.47646", \
            "0.0125972, 0.0169412, 0.0294413, 0.0675903, 0.181508, 0.512892, 1.47646", \
            "0.0125978, 0.0169285, 0.0294521, 0.0675737, 0.18158, 0.512885, 1.47646", \
            "0.0126435, 0.0169768, 0.0294512, 0.0675528, 0.181514, 0.512833, 1.47647", \
            "0.0127561, 0.017077, 0.0295499, 0.0675682, 0.181605, 0.512828, 1.47647", \
            "0.0128389, 0.0171615, 0.0296113, 0.067646, 0.181541, 0.51302, 1.47646" );
        }
        cell_fall (pils_delay_7x7) {
          values ( \
            "0.120971, 0.125598, 0.135633, 0.156056, 0.201644, 0.323637, 0.675678", \
            "0.125614, 0.130249, 0.140281, 0.160703, 0.206288, 0.328302, 0.680337", \
            "0.137658, 0.142294, 0.152321, 0.172746, 0.218328, 0.340321, 0.692402", \
            "0.164203, 0.168832, 0.178855, 0.199264, 0.244849, 0.366848, 0.71898", \
            "0.206017, 0.210646, 0.220659, 0.241045, 0.286639, 0.408662, 0.760887", \
            "0.268187, 0.272818, 0.282838, 0.303244, 0.348842, 0.470885, 0.823213", \
            "0.366447, 0.371076, 0.38108, 0.401474, 0.447104, 0.569166, 0.921575" );
        }
        fall_transition (pils_delay_7x7) {
          values ( \
            "0.0131897, 0.0163281, 0.0235946, 0.0417375, 0.093956, 0.252988, 0.722831", \
            "0.0131879, 0.0163257, 0.0235674, 0.0417469, 0.0939225, 0.253147, 0.722827", \
            "0.0131841, 0.0163223, 0.0235763, 0.0417313, 0.0938964, 0.253033, 0.722802", \
            "0.0131905, 0.0163252, 0.0235788, 0.0417322, 0.0939173, 0.253157, 0.722784", \
            "0.0132098, 0.016348, 0.0235937, 0.0417042, 0.093947, 0.253153, 0.722803", \
            "0.0132452, 0.01638, 0.0236426, 0.0418326, 0.0938826, 0.252974, 0.722862", \
            "0.0132664, 0.0164156, 0.0236849, 0.041862, 0.0939998, 0.253383, 0.722884" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_7x7) {
          values ( \
            "0.03594126, 0.03607723, 0.03639586, 0.03690367, 0.03746075, 0.03776308, 0.03786402", \
            "0.03644043, 0.03657645, 0.0368961, 0.03740557, 0.03794983, 0.03826454, 0.03836382", \
            "0.03915993, 0.03929539, 0.03961439, 0.04012344, 0.04067042, 0.04098277, 0.0410808", \
            "0.04543435, 0.04556941, 0.04588676, 0.04639092, 0.04693597, 0.04725476, 0.04735663", \
            "0.05518781, 0.05532148, 0.05563999, 0.05611546, 0.05666584, 0.05700005, 0.05710581", \
            "0.07033906, 0.07046756, 0.07076945, 0.07125798, 0.0718283, 0.07213128, 0.07224921", \
            "0.09536341, 0.09548879, 0.09578846, 0.09626896, 0.09670547, 0.09715648, 0.09727099" );
        }
        fall_power (pils_power_7x7) {
          values ( \
            "0.05180917, 0.0519333, 0.05231926, 0.05293727, 0.05337517, 0.05356941, 0.05369394", \
            "0.0508084, 0.0509316, 0.05131867, 0.05194109, 0.05237652, 0.05256769, 0.05270181", \
            "0.04995099, 0.05007106, 0.05045755, 0.05108242, 0.0515163, 0.05170732, 0.05186142", \
            "0.05001029, 0.05013197, 0.05051785, 0.05113632, 0.05156903, 0.05176385, 0.0519521", \
            "0.05022673, 0.05034237, 0.05072229, 0.05133331, 0.05176884, 0.05196735, 0.05219047", \
            "0.05233103, 0.05244336, 0.05281542, 0.05341666, 0.05386664, 0.05406081, 0.05428307", \
            "0.06135884, 0.06146869, 0.06181796, 0.06241265, 0.06287527, 0.06307545, 0.06322645" );
        }
      }
    }
  }
}
