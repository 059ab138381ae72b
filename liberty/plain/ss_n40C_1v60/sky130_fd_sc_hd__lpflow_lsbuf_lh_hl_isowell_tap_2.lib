/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -jobs 3
   Cell sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2, corner ss_n40C_1v60 (ss, -40 C), netlist flavour plain:
   sky130_fd_sc_hd.spice sha256 ec72686efa2d04fc034959295aa015179040c870d650199ad6238959357c9cc7
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__ss_n40C_1v60.lib. */
library (pils_plain_sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2_ss_n40C_1v60) {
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
    input_voltage_range (1.0375, 1.9);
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
      value : 0.001323089;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPWRIN;
      value : 1.602293e-05;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPWR;
      value : 8.045243e-05;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPB;
      value : 0.001002312;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPWRIN;
      value : 0.0004109698;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPWR;
      value : 9.652505e-05;
    }
    cell_leakage_power : 0.001464686;
    pin (A) {
      direction : input;
      related_power_pin : VPWRIN;
      related_ground_pin : VGND;
      input_signal_level : VPWRIN;
      capacitance : 0.005241002;
      rise_capacitance : 0.00523882;
      fall_capacitance : 0.005243185;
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
            "0.219551, 0.227684, 0.24889, 0.307182, 0.47263, 0.948823, 2.3306", \
            "0.225605, 0.233748, 0.25495, 0.313227, 0.478649, 0.954879, 2.33666", \
            "0.23973, 0.247868, 0.269073, 0.327312, 0.492761, 0.968995, 2.35078", \
            "0.270878, 0.279015, 0.300221, 0.358463, 0.523969, 1.00014, 2.38194", \
            "0.326434, 0.33457, 0.355779, 0.414061, 0.579459, 1.05565, 2.43749", \
            "0.421842, 0.429997, 0.451197, 0.509463, 0.674938, 1.15111, 2.53291", \
            "0.582859, 0.591023, 0.612229, 0.670455, 0.835976, 1.31221, 2.69405" );
        }
        rise_transition (pils_delay_7x7) {
          values ( \
            "0.0186679, 0.0274385, 0.0533646, 0.129785, 0.352575, 0.999198, 2.8792", \
            "0.0186804, 0.0274386, 0.0533624, 0.129686, 0.352695, 0.999182, 2.87923", \
            "0.0186669, 0.0274386, 0.0533645, 0.129781, 0.352695, 0.999266, 2.87923", \
            "0.0186851, 0.0274389, 0.0533481, 0.129783, 0.352574, 0.999373, 2.87924", \
            "0.0186838, 0.0274319, 0.0533558, 0.12984, 0.352736, 0.999284, 2.87923", \
            "0.018695, 0.0274538, 0.0533671, 0.12959, 0.352725, 0.999416, 2.87919", \
            "0.0188473, 0.027596, 0.0534511, 0.129814, 0.35273, 0.999286, 2.87928" );
        }
        cell_fall (pils_delay_7x7) {
          values ( \
            "0.232991, 0.239206, 0.251945, 0.276844, 0.330593, 0.469241, 0.867122", \
            "0.239793, 0.245999, 0.258734, 0.283665, 0.337393, 0.476012, 0.873922", \
            "0.256657, 0.262864, 0.275596, 0.300518, 0.354252, 0.492887, 0.890791", \
            "0.297616, 0.303827, 0.316556, 0.341465, 0.395217, 0.533817, 0.931731", \
            "0.393957, 0.400158, 0.412889, 0.437799, 0.49155, 0.630205, 1.02805", \
            "0.60332, 0.609518, 0.622224, 0.647131, 0.700864, 0.839483, 1.23737", \
            "1.01183, 1.01802, 1.03076, 1.05566, 1.10943, 1.24798, 1.64596" );
        }
        fall_transition (pils_delay_7x7) {
          values ( \
            "0.0201338, 0.0233457, 0.0313942, 0.0518682, 0.10857, 0.281347, 0.79765", \
            "0.0201402, 0.0233529, 0.0314194, 0.051893, 0.10855, 0.281466, 0.797661", \
            "0.0201389, 0.023344, 0.0314107, 0.0518584, 0.10855, 0.281453, 0.797635", \
            "0.0201331, 0.0233394, 0.0314072, 0.0518649, 0.108548, 0.28152, 0.797525", \
            "0.0201298, 0.0233468, 0.0314015, 0.0518506, 0.108553, 0.281399, 0.797485", \
            "0.0201489, 0.0233526, 0.0314203, 0.0518738, 0.108539, 0.281417, 0.797791", \
            "0.0202158, 0.0234297, 0.0314581, 0.0519134, 0.108581, 0.281353, 0.797748" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_7x7) {
          values ( \
            "0.02232122, 0.02245152, 0.02265342, 0.02293776, 0.02321181, 0.02345379, 0.02350333", \
            "0.0223789, 0.02250948, 0.02271104, 0.02299343, 0.02326122, 0.02351038, 0.02356035", \
            "0.02314044, 0.02327115, 0.0234728, 0.02375532, 0.02402124, 0.02427072, 0.02432248", \
            "0.02550489, 0.0256354, 0.02583704, 0.02611988, 0.02639961, 0.02663585, 0.02668552", \
            "0.02955176, 0.02968257, 0.02988356, 0.03017012, 0.03042261, 0.0306784, 0.03073179", \
            "0.03631053, 0.03644313, 0.03664661, 0.0369103, 0.03718775, 0.03743871, 0.03749366", \
            "0.04639487, 0.04652253, 0.04671832, 0.04699315, 0.04733175, 0.04751821, 0.04758195" );
        }
        fall_power (pils_power_7x7) {
          values ( \
            "0.03948042, 0.03965439, 0.03996226, 0.04031764, 0.04050744, 0.04055725, 0.04057514", \
            "0.03896908, 0.03913997, 0.03945222, 0.03981202, 0.03999394, 0.04004769, 0.04006571", \
            "0.03824818, 0.03841786, 0.03873163, 0.03908748, 0.03926943, 0.03932445, 0.03934233", \
            "0.03755887, 0.03773037, 0.03804369, 0.03840046, 0.03858258, 0.03863819, 0.03865353", \
            "0.03702718, 0.03720139, 0.03751252, 0.03787219, 0.03805118, 0.03810835, 0.03812601", \
            "0.03802432, 0.03819484, 0.03850257, 0.03885949, 0.0390398, 0.03909183, 0.03911468", \
            "0.04028781, 0.04045675, 0.04076321, 0.041117, 0.04130484, 0.04136187, 0.04137477" );
        }
      }
    }
  }
}
