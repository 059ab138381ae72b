/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_inputisolatch_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -omit "sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/c sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/plain" -jobs 3
   Cell sky130_fd_sc_hd__lpflow_inputisolatch_1, corner ss_125C_1v60_lv1v20 (ss, 125 C), netlist flavour c:
   sky130_fd_sc_hd__lpflow_inputisolatch_1.spice sha256 541496cfe7579019c8be6e4b8fae5c2100fbd182cf36aade9d64e7076816124f
   Every table entry is a measured ngspice value (decks/arc.sp; setup and hold by bisection in
   decks/constraint.sp, the rule in its header). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_025C_1v80.lib. */
library (pils_c_sky130_fd_sc_hd__lpflow_inputisolatch_1_ss_125C_1v60_lv1v20) {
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
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.6);
  voltage_map (VPWR, 1.6);
  lu_table_template (pils_delay_8x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.075371, 1.5");
    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
  }
  lu_table_template (pils_constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.5, 1.5");
    index_2 ("0.01, 0.5, 1.5");
  }
  power_lut_template (pils_power_8x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.075371, 1.5");
    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
  }
  cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
    area : 13.7632;
    is_isolation_cell : true;
    latch ("IQ", "IQ_N") {
      data_in : "D";
      enable : "SLEEP_B";
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      related_bias_pin : VNB;
      voltage_name : VGND;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      related_bias_pin : VPB;
      voltage_name : VPWR;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&!Q";
      related_pg_pin : VPB;
      value : 0.05465285;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&!Q";
      related_pg_pin : VPWR;
      value : 0.04396977;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&Q";
      related_pg_pin : VPB;
      value : 0.03137416;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&Q";
      related_pg_pin : VPWR;
      value : 0.07199885;
    }
    leakage_power () {
      when : "!D&SLEEP_B&!Q";
      related_pg_pin : VPB;
      value : 0.05465278;
    }
    leakage_power () {
      when : "!D&SLEEP_B&!Q";
      related_pg_pin : VPWR;
      value : 0.04508632;
    }
    leakage_power () {
      when : "D&!SLEEP_B&!Q";
      related_pg_pin : VPB;
      value : 0.05465399;
    }
    leakage_power () {
      when : "D&!SLEEP_B&!Q";
      related_pg_pin : VPWR;
      value : 0.04426951;
    }
    leakage_power () {
      when : "D&!SLEEP_B&Q";
      related_pg_pin : VPB;
      value : 0.03188783;
    }
    leakage_power () {
      when : "D&!SLEEP_B&Q";
      related_pg_pin : VPWR;
      value : 0.07144956;
    }
    leakage_power () {
      when : "D&SLEEP_B&Q";
      related_pg_pin : VPB;
      value : 0.03424639;
    }
    leakage_power () {
      when : "D&SLEEP_B&Q";
      related_pg_pin : VPWR;
      value : 0.07407254;
    }
    cell_leakage_power : 0.1020524;
    pin (D) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.001663995;
      rise_capacitance : 0.001671118;
      fall_capacitance : 0.001656873;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
      timing () {
        related_pin : "SLEEP_B";
        timing_type : setup_falling;
        rise_constraint (pils_constraint_3x3) {
          values ( \
            "0, 0.154248, 0.374365", \
            "-0.205665, -0.0520835, 0.154623", \
            "-0.455109, -0.317384, -0.126953" );
        }
        fall_constraint (pils_constraint_3x3) {
          values ( \
            "0.353909, 0.519873, 0.800112", \
            "0.211378, 0.377604, 0.659182", \
            "0.176171, 0.309246, 0.527344" );
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_type : hold_falling;
        rise_constraint (pils_constraint_3x3) {
          values ( \
            "0.0344078, -0.114258, -0.3083", \
            "0.239942, 0.0911462, -0.0976567", \
            "0.499151, 0.358075, 0.185547" );
        }
        fall_constraint (pils_constraint_3x3) {
          values ( \
            "-0.265432, -0.434179, -0.697344", \
            "-0.13711, -0.299479, -0.553387", \
            "-0.0146809, -0.179037, -0.419922" );
        }
      }
    }
    pin (SLEEP_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.00186737;
      rise_capacitance : 0.001868058;
      fall_capacitance : 0.001866682;
      max_transition : 1.5;
      isolation_cell_enable_pin : true;
      clock : true;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      power_down_function : "!VPWR + VGND";
      max_capacitance : 0.162058;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pils_delay_8x7) {
          values ( \
            "0.232485, 0.247943, 0.281684, 0.353096, 0.504886, 0.879514, 1.85648", \
            "0.237615, 0.253075, 0.286816, 0.358232, 0.510024, 0.884723, 1.8616", \
            "0.248467, 0.263932, 0.297668, 0.369081, 0.520884, 0.895586, 1.87246", \
            "0.270716, 0.286171, 0.319913, 0.391313, 0.543085, 0.917817, 1.89473", \
            "0.321001, 0.336445, 0.37014, 0.441458, 0.593212, 0.967967, 1.94498", \
            "0.425494, 0.441937, 0.477185, 0.550032, 0.702241, 1.07709, 2.05429", \
            "0.521001, 0.538835, 0.576547, 0.65262, 0.807056, 1.18242, 2.1597", \
            "0.600133, 0.619368, 0.659474, 0.738619, 0.895104, 1.271, 2.24839" );
        }
        rise_transition (pils_delay_8x7) {
          values ( \
            "0.0568476, 0.0697096, 0.101215, 0.173772, 0.36032, 0.879983, 2.26291", \
            "0.0568533, 0.0697205, 0.101219, 0.173764, 0.360399, 0.880055, 2.26292", \
            "0.0568477, 0.0697335, 0.10128, 0.17375, 0.360265, 0.880122, 2.26296", \
            "0.0568491, 0.0697224, 0.101237, 0.17376, 0.360517, 0.880114, 2.26296", \
            "0.0567883, 0.0697485, 0.101344, 0.173852, 0.360413, 0.880141, 2.26296", \
            "0.0617989, 0.0747622, 0.105917, 0.176825, 0.361281, 0.880287, 2.263", \
            "0.0682595, 0.0816598, 0.113186, 0.183353, 0.364703, 0.880808, 2.26308", \
            "0.0748535, 0.0885485, 0.120304, 0.1896, 0.368022, 0.882115, 2.26322" );
        }
        cell_fall (pils_delay_8x7) {
          values ( \
            "0.442023, 0.461279, 0.501478, 0.575315, 0.693748, 0.916781, 1.42884", \
            "0.447244, 0.466509, 0.506712, 0.580536, 0.698969, 0.922017, 1.43407", \
            "0.459961, 0.479228, 0.51943, 0.593265, 0.711695, 0.934742, 1.4468", \
            "0.485594, 0.504836, 0.545031, 0.618866, 0.737291, 0.960344, 1.47241", \
            "0.538121, 0.557366, 0.597559, 0.671346, 0.789782, 1.01286, 1.52493", \
            "0.654987, 0.67422, 0.714378, 0.78808, 0.906539, 1.12974, 1.64183", \
            "0.778092, 0.798356, 0.840316, 0.916223, 1.03595, 1.25972, 1.77203", \
            "0.883924, 0.905431, 0.949826, 1.02959, 1.15347, 1.38006, 1.8933" );
        }
        fall_transition (pils_delay_8x7) {
          values ( \
            "0.0788066, 0.0919518, 0.119149, 0.162483, 0.246034, 0.4737, 1.11923", \
            "0.0788553, 0.0919177, 0.119152, 0.162483, 0.246101, 0.473915, 1.11907", \
            "0.0788914, 0.0919518, 0.11917, 0.162497, 0.246099, 0.473948, 1.11915", \
            "0.0788957, 0.0919502, 0.119158, 0.162489, 0.246103, 0.473956, 1.11924", \
            "0.0789063, 0.0919219, 0.119122, 0.162517, 0.246117, 0.473683, 1.11929", \
            "0.0790339, 0.0921341, 0.119315, 0.162763, 0.24631, 0.474099, 1.11917", \
            "0.0851816, 0.0984409, 0.125604, 0.167608, 0.248843, 0.474973, 1.11951", \
            "0.0917064, 0.10563, 0.133989, 0.176527, 0.256234, 0.479122, 1.12085" );
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (pils_delay_8x7) {
          values ( \
            "0.416218, 0.431641, 0.465398, 0.53665, 0.688465, 1.06319, 2.04016", \
            "0.421431, 0.43687, 0.470614, 0.541867, 0.693706, 1.06838, 2.04536", \
            "0.433415, 0.448869, 0.482585, 0.553859, 0.705673, 1.08036, 2.05737", \
            "0.461468, 0.47694, 0.510666, 0.581936, 0.733768, 1.10845, 2.08543", \
            "0.520303, 0.535758, 0.569494, 0.640746, 0.792554, 1.16729, 2.14422", \
            "0.614373, 0.629849, 0.663581, 0.734874, 0.886682, 1.26141, 2.23835", \
            "0.691628, 0.707089, 0.740815, 0.812084, 0.963825, 1.33858, 2.31558", \
            "0.752364, 0.767843, 0.801566, 0.872851, 1.02464, 1.39936, 2.37636" );
        }
        rise_transition (pils_delay_8x7) {
          values ( \
            "0.0569063, 0.0697866, 0.101111, 0.173739, 0.360563, 0.879949, 2.26298", \
            "0.0569063, 0.0697877, 0.101118, 0.173735, 0.360515, 0.879843, 2.26296", \
            "0.0569076, 0.0697882, 0.101115, 0.17374, 0.360563, 0.879846, 2.26297", \
            "0.0568946, 0.0697898, 0.101124, 0.173738, 0.360524, 0.880055, 2.26288", \
            "0.0569077, 0.0697887, 0.101143, 0.173737, 0.360505, 0.880117, 2.26293", \
            "0.056874, 0.0697991, 0.101138, 0.173751, 0.360338, 0.880135, 2.26302", \
            "0.0569305, 0.0698019, 0.10113, 0.173693, 0.360541, 0.880244, 2.26302", \
            "0.0569439, 0.0698265, 0.101165, 0.17374, 0.36057, 0.880156, 2.26305" );
        }
        cell_fall (pils_delay_8x7) {
          values ( \
            "0.463371, 0.482657, 0.522939, 0.59653, 0.714966, 0.937907, 1.44993", \
            "0.467363, 0.486687, 0.526959, 0.600557, 0.719019, 0.94193, 1.45396", \
            "0.478146, 0.497488, 0.537756, 0.611351, 0.729782, 0.952736, 1.46477", \
            "0.505275, 0.524608, 0.564882, 0.638458, 0.756893, 0.979857, 1.49189", \
            "0.563535, 0.582861, 0.623139, 0.696701, 0.815177, 1.0381, 1.5501", \
            "0.6598, 0.679115, 0.719364, 0.792911, 0.911396, 1.13431, 1.6464", \
            "0.739809, 0.759181, 0.799488, 0.873107, 0.991568, 1.21472, 1.72673", \
            "0.803866, 0.823217, 0.863484, 0.937063, 1.05554, 1.27854, 1.79077" );
        }
        fall_transition (pils_delay_8x7) {
          values ( \
            "0.0790178, 0.0920587, 0.118938, 0.162068, 0.245994, 0.47378, 1.11906", \
            "0.0790595, 0.0920055, 0.118872, 0.16202, 0.245987, 0.473682, 1.1192", \
            "0.0790938, 0.0920558, 0.118904, 0.162051, 0.24599, 0.473712, 1.11915", \
            "0.0790561, 0.0920732, 0.118933, 0.161973, 0.245987, 0.473658, 1.11921", \
            "0.0790563, 0.0920586, 0.118869, 0.162013, 0.245975, 0.473566, 1.11928", \
            "0.0790846, 0.092037, 0.118889, 0.162035, 0.246005, 0.473908, 1.11925", \
            "0.0793195, 0.092301, 0.119158, 0.162224, 0.246147, 0.474004, 1.11916", \
            "0.0793398, 0.092293, 0.119163, 0.162361, 0.246217, 0.47387, 1.11918" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (pils_power_8x7) {
          values ( \
            "0.01411473, 0.01414084, 0.01421208, 0.0143393, 0.01449588, 0.01469466, 0.01477812", \
            "0.0140579, 0.01408366, 0.01415484, 0.01428424, 0.01443975, 0.01463794, 0.01472151", \
            "0.0140049, 0.01403144, 0.01410258, 0.01423124, 0.01438903, 0.01458593, 0.01466978", \
            "0.01395752, 0.01398253, 0.01405334, 0.01417986, 0.01432763, 0.01453397, 0.01462087", \
            "0.01389636, 0.01392077, 0.01398569, 0.01409847, 0.01424723, 0.01445718, 0.01455358", \
            "0.01384168, 0.01385673, 0.01390397, 0.01399109, 0.01412259, 0.01434079, 0.01446276", \
            "0.01386557, 0.01387179, 0.01390417, 0.01397469, 0.01407435, 0.01429801, 0.01444045", \
            "0.01394114, 0.01393954, 0.01395858, 0.01401127, 0.01412287, 0.01431305, 0.01447378" );
        }
        fall_power (pils_power_8x7) {
          values ( \
            "0.01814933, 0.01813955, 0.01815692, 0.01827175, 0.01846, 0.01860431, 0.01868343", \
            "0.0181133, 0.01810679, 0.01812646, 0.01823648, 0.01842497, 0.01857, 0.01864798", \
            "0.01807256, 0.01806763, 0.01808655, 0.01819689, 0.01838723, 0.01853036, 0.01860976", \
            "0.01802839, 0.01802364, 0.01804192, 0.01815301, 0.01834204, 0.01848604, 0.01856465", \
            "0.01797698, 0.01796996, 0.01798857, 0.01809666, 0.01828114, 0.01842745, 0.01851043", \
            "0.01793992, 0.01793006, 0.01794087, 0.01803154, 0.01820446, 0.01835966, 0.01845556", \
            "0.01801045, 0.01798876, 0.01797747, 0.01804361, 0.01819538, 0.01835195, 0.01845959", \
            "0.01812598, 0.01809645, 0.01806576, 0.01810039, 0.01823141, 0.01839065, 0.01850584" );
        }
      }
      internal_power () {
        related_pin : "SLEEP_B";
        rise_power (pils_power_8x7) {
          values ( \
            "0.02387032, 0.0238943, 0.02396055, 0.02408338, 0.02422676, 0.02443231, 0.02452243", \
            "0.02381341, 0.02383832, 0.02390349, 0.02402645, 0.02417668, 0.02437522, 0.02446555", \
            "0.02369371, 0.02371896, 0.02378323, 0.02390603, 0.02405644, 0.02425427, 0.02434621", \
            "0.02345396, 0.02347911, 0.02354375, 0.0236669, 0.02381608, 0.02401265, 0.02410452", \
            "0.02318722, 0.02321231, 0.02327728, 0.02339951, 0.023548, 0.02374482, 0.02383713", \
            "0.02305433, 0.02307989, 0.02314458, 0.02326732, 0.023418, 0.02361284, 0.02370487", \
            "0.02310217, 0.02312712, 0.02319159, 0.02331296, 0.02345791, 0.02365464, 0.0237476", \
            "0.02321846, 0.02324358, 0.02330844, 0.02343409, 0.02358988, 0.02376929, 0.02386701" );
        }
        fall_power (pils_power_8x7) {
          values ( \
            "0.02307617, 0.02307066, 0.02309558, 0.02321783, 0.02341169, 0.02355094, 0.02362104", \
            "0.02299435, 0.02298755, 0.02301258, 0.02313635, 0.02333133, 0.02346814, 0.02353988", \
            "0.02285473, 0.02284812, 0.02287181, 0.02299736, 0.0231924, 0.0233296, 0.02340026", \
            "0.02259031, 0.02258372, 0.02260823, 0.02273367, 0.02292896, 0.02306577, 0.02313597", \
            "0.02226618, 0.0222591, 0.02228424, 0.0224082, 0.02260435, 0.02274053, 0.02281043", \
            "0.02206388, 0.02205538, 0.02207827, 0.02220026, 0.02239286, 0.02253142, 0.02260564", \
            "0.02207587, 0.02206784, 0.02208893, 0.0222062, 0.02239721, 0.02253786, 0.02261206", \
            "0.02218096, 0.02217284, 0.02219418, 0.02230015, 0.02248983, 0.02263822, 0.0227143" );
        }
      }
    }
  }
}
