/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_inputisolatch_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -omit "sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/c sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/plain" -jobs 3
   Cell sky130_fd_sc_hd__lpflow_inputisolatch_1, corner tt_025C_1v80_lv1v10 (tt, 25 C), netlist flavour c:
   sky130_fd_sc_hd__lpflow_inputisolatch_1.spice sha256 541496cfe7579019c8be6e4b8fae5c2100fbd182cf36aade9d64e7076816124f
   Every table entry is a measured ngspice value (decks/arc.sp; setup and hold by bisection in
   decks/constraint.sp, the rule in its header). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_025C_1v80.lib. */
library (pils_c_sky130_fd_sc_hd__lpflow_inputisolatch_1_tt_025C_1v80_lv1v10) {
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
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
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
      value : 0.007943573;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&!Q";
      related_pg_pin : VPWR;
      value : 0.0001432171;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&Q";
      related_pg_pin : VPB;
      value : 0.006737198;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&Q";
      related_pg_pin : VPWR;
      value : 0.0004824851;
    }
    leakage_power () {
      when : "!D&SLEEP_B&!Q";
      related_pg_pin : VPB;
      value : 0.007943573;
    }
    leakage_power () {
      when : "!D&SLEEP_B&!Q";
      related_pg_pin : VPWR;
      value : 0.0001305568;
    }
    leakage_power () {
      when : "D&!SLEEP_B&!Q";
      related_pg_pin : VPB;
      value : 0.007943573;
    }
    leakage_power () {
      when : "D&!SLEEP_B&!Q";
      related_pg_pin : VPWR;
      value : 0.0002117096;
    }
    leakage_power () {
      when : "D&!SLEEP_B&Q";
      related_pg_pin : VPB;
      value : 0.006737924;
    }
    leakage_power () {
      when : "D&!SLEEP_B&Q";
      related_pg_pin : VPWR;
      value : 0.0004793345;
    }
    leakage_power () {
      when : "D&SLEEP_B&Q";
      related_pg_pin : VPB;
      value : 0.00669343;
    }
    leakage_power () {
      when : "D&SLEEP_B&Q";
      related_pg_pin : VPWR;
      value : 0.0004834933;
    }
    cell_leakage_power : 0.007655011;
    pin (D) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.001696437;
      rise_capacitance : 0.001706283;
      fall_capacitance : 0.001686591;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
      timing () {
        related_pin : "SLEEP_B";
        timing_type : setup_falling;
        rise_constraint (pils_constraint_3x3) {
          values ( \
            "-0.0222657, 0.0883305, 0.176369", \
            "-0.206104, -0.109864, -0.0284832", \
            "-0.426223, -0.347496, -0.27832" );
        }
        fall_constraint (pils_constraint_3x3) {
          values ( \
            "0.222658, 0.389308, 0.65648", \
            "0.098145, 0.260418, 0.518395", \
            "0.0293947, 0.148113, 0.366211" );
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_type : hold_falling;
        rise_constraint (pils_constraint_3x3) {
          values ( \
            "0.0395835, -0.0621585, -0.127377", \
            "0.229004, 0.138347, 0.0740565", \
            "0.455617, 0.375979, 0.322266" );
        }
        fall_constraint (pils_constraint_3x3) {
          values ( \
            "-0.160808, -0.327149, -0.568297", \
            "-0.0425295, -0.199383, -0.432945", \
            "0.0979825, -0.0569665, -0.285644" );
        }
      }
    }
    pin (SLEEP_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.001899025;
      rise_capacitance : 0.001899559;
      fall_capacitance : 0.00189849;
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
            "0.120293, 0.129733, 0.150942, 0.198722, 0.309316, 0.591644, 1.32971", \
            "0.12449, 0.133925, 0.155138, 0.202922, 0.313489, 0.595846, 1.33392", \
            "0.133134, 0.142572, 0.163783, 0.211551, 0.322148, 0.604486, 1.34255", \
            "0.15252, 0.161943, 0.183121, 0.230828, 0.341348, 0.623792, 1.36192", \
            "0.192673, 0.202468, 0.224152, 0.272165, 0.38268, 0.665207, 1.40345", \
            "0.253883, 0.264976, 0.288661, 0.338824, 0.45029, 0.733012, 1.47137", \
            "0.295534, 0.308318, 0.334571, 0.38736, 0.499854, 0.782658, 1.52117", \
            "0.321054, 0.335439, 0.364477, 0.420216, 0.533988, 0.816665, 1.55533" );
        }
        rise_transition (pils_delay_8x7) {
          values ( \
            "0.0325861, 0.0414157, 0.0638219, 0.119255, 0.266363, 0.664844, 1.71587", \
            "0.0325854, 0.0414201, 0.0638349, 0.119255, 0.266166, 0.664834, 1.71587", \
            "0.0325805, 0.0414098, 0.063793, 0.11922, 0.266321, 0.664888, 1.71589", \
            "0.0325921, 0.0413896, 0.063836, 0.119222, 0.26629, 0.664912, 1.71589", \
            "0.0345831, 0.0433369, 0.0654359, 0.120097, 0.266361, 0.66491, 1.7159", \
            "0.0410118, 0.0497955, 0.0714245, 0.124513, 0.268244, 0.665282, 1.71594", \
            "0.0487425, 0.0577128, 0.0789183, 0.129809, 0.270243, 0.665773, 1.71618", \
            "0.0557596, 0.0653699, 0.0866903, 0.135625, 0.272272, 0.666311, 1.7165" );
        }
        cell_fall (pils_delay_8x7) {
          values ( \
            "0.274275, 0.287232, 0.313911, 0.362309, 0.439033, 0.582813, 0.910706", \
            "0.279559, 0.29253, 0.319211, 0.367616, 0.44435, 0.588125, 0.916024", \
            "0.291125, 0.304098, 0.330782, 0.379177, 0.455914, 0.599692, 0.927598", \
            "0.315038, 0.327995, 0.354681, 0.403057, 0.479803, 0.623585, 0.951501", \
            "0.36817, 0.381155, 0.407808, 0.456159, 0.532899, 0.676711, 1.00468", \
            "0.484352, 0.497867, 0.525449, 0.574837, 0.652118, 0.796266, 1.12433", \
            "0.597832, 0.612445, 0.642289, 0.695237, 0.776151, 0.923068, 1.25204", \
            "0.698078, 0.713761, 0.745688, 0.801956, 0.886372, 1.03644, 1.36718" );
        }
        fall_transition (pils_delay_8x7) {
          values ( \
            "0.051948, 0.0605896, 0.0784036, 0.105642, 0.157679, 0.30003, 0.702985", \
            "0.0519135, 0.060632, 0.078401, 0.105641, 0.157677, 0.300008, 0.702982", \
            "0.0519145, 0.0606407, 0.0783901, 0.10564, 0.157693, 0.29988, 0.702931", \
            "0.0519121, 0.0606507, 0.0783959, 0.105665, 0.157742, 0.299822, 0.702977", \
            "0.0519117, 0.0606456, 0.0784088, 0.105706, 0.157823, 0.299901, 0.703", \
            "0.0554186, 0.0641598, 0.0818008, 0.108211, 0.158972, 0.300297, 0.703112", \
            "0.0616126, 0.0710292, 0.0896985, 0.116434, 0.165877, 0.304546, 0.704347", \
            "0.0674563, 0.0775155, 0.0972182, 0.12426, 0.172676, 0.309725, 0.70675" );
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (pils_delay_8x7) {
          values ( \
            "0.23187, 0.241313, 0.262494, 0.310213, 0.420788, 0.70317, 1.44128", \
            "0.236244, 0.245698, 0.266873, 0.314598, 0.425175, 0.70756, 1.44567", \
            "0.246627, 0.256077, 0.277251, 0.324972, 0.435527, 0.717919, 1.45604", \
            "0.269181, 0.278645, 0.299825, 0.347541, 0.458098, 0.740481, 1.47861", \
            "0.30323, 0.312678, 0.333865, 0.38157, 0.492133, 0.77451, 1.51265", \
            "0.345259, 0.354711, 0.375902, 0.423616, 0.534131, 0.816554, 1.55469", \
            "0.369918, 0.37937, 0.400554, 0.448261, 0.558852, 0.841249, 1.57935", \
            "0.382093, 0.39155, 0.412741, 0.460455, 0.571019, 0.853467, 1.59157" );
        }
        rise_transition (pils_delay_8x7) {
          values ( \
            "0.0327559, 0.0415067, 0.0638526, 0.119291, 0.266258, 0.664871, 1.71589", \
            "0.032758, 0.0415094, 0.0638509, 0.119291, 0.266284, 0.664893, 1.71588", \
            "0.0327741, 0.0414946, 0.0638305, 0.119293, 0.266279, 0.664896, 1.71589", \
            "0.032763, 0.0415063, 0.0638688, 0.119294, 0.266211, 0.664914, 1.71589", \
            "0.0327882, 0.0415257, 0.0638608, 0.119298, 0.266375, 0.664893, 1.71589", \
            "0.0327815, 0.0415416, 0.0638391, 0.119291, 0.2663, 0.664958, 1.7159", \
            "0.0328085, 0.0415462, 0.0638912, 0.1193, 0.266398, 0.664848, 1.71592", \
            "0.0328548, 0.0415776, 0.0639156, 0.119315, 0.266365, 0.664995, 1.71589" );
        }
        cell_fall (pils_delay_8x7) {
          values ( \
            "0.277038, 0.290045, 0.316774, 0.365001, 0.441735, 0.585417, 0.913377", \
            "0.280439, 0.293433, 0.320162, 0.368393, 0.445134, 0.588799, 0.916767", \
            "0.290036, 0.303036, 0.329757, 0.377987, 0.454729, 0.598385, 0.92635", \
            "0.311744, 0.324736, 0.35145, 0.399672, 0.476329, 0.620068, 0.948042", \
            "0.345694, 0.358693, 0.385393, 0.433598, 0.510265, 0.654007, 0.981961", \
            "0.388944, 0.40195, 0.428694, 0.476933, 0.553649, 0.697395, 1.02538", \
            "0.415911, 0.428905, 0.455615, 0.503803, 0.580522, 0.724383, 1.05236", \
            "0.431408, 0.444392, 0.471092, 0.519264, 0.596001, 0.73988, 1.06786" );
        }
        fall_transition (pils_delay_8x7) {
          values ( \
            "0.0519437, 0.0605937, 0.0780951, 0.105249, 0.157595, 0.299796, 0.702919", \
            "0.0519742, 0.0606161, 0.0780981, 0.105233, 0.157594, 0.299824, 0.702944", \
            "0.0519397, 0.0605688, 0.0780977, 0.105232, 0.157598, 0.299963, 0.702985", \
            "0.0519298, 0.0606042, 0.0780727, 0.105222, 0.157534, 0.299984, 0.702936", \
            "0.0519108, 0.0605895, 0.0780678, 0.105228, 0.157571, 0.299903, 0.702989", \
            "0.0520754, 0.0607323, 0.0782321, 0.105399, 0.157589, 0.299883, 0.70306", \
            "0.0520618, 0.0607265, 0.0782139, 0.105391, 0.157731, 0.300024, 0.703124", \
            "0.052116, 0.0607591, 0.0782477, 0.105425, 0.157768, 0.29994, 0.703155" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (pils_power_8x7) {
          values ( \
            "0.01745994, 0.01750759, 0.01761933, 0.01780726, 0.01806438, 0.01827526, 0.01837216", \
            "0.01739063, 0.01743769, 0.01755037, 0.01773863, 0.01799836, 0.01820851, 0.01830387", \
            "0.01733286, 0.01738066, 0.01749237, 0.01767936, 0.01793506, 0.018149, 0.01824785", \
            "0.01726263, 0.01730719, 0.01741188, 0.01758344, 0.01783116, 0.01806003, 0.01816781", \
            "0.01715754, 0.0171918, 0.01727181, 0.01741273, 0.01763656, 0.01789311, 0.01803764", \
            "0.01714875, 0.01716145, 0.01721069, 0.01731049, 0.01747697, 0.01775865, 0.01794897", \
            "0.01732319, 0.01732143, 0.0173433, 0.01740661, 0.01754995, 0.01781602, 0.01803104", \
            "0.01759557, 0.01758241, 0.01758545, 0.01762325, 0.0177129, 0.01799682, 0.01821603" );
        }
        fall_power (pils_power_8x7) {
          values ( \
            "0.02276855, 0.02275897, 0.02278478, 0.02293956, 0.023179, 0.02335815, 0.02346693", \
            "0.02271626, 0.0227034, 0.022731, 0.02288535, 0.0231277, 0.02330592, 0.02341418", \
            "0.02264442, 0.02263181, 0.0226621, 0.02281435, 0.02305493, 0.02323313, 0.02334613", \
            "0.02256945, 0.02255892, 0.02258718, 0.02273769, 0.02297716, 0.02315693, 0.02327326", \
            "0.02249867, 0.02248857, 0.022514, 0.02265189, 0.02288489, 0.02307293, 0.02320358", \
            "0.02254862, 0.02252316, 0.02252134, 0.02261923, 0.02282565, 0.02302535, 0.02317896", \
            "0.02278832, 0.0227367, 0.02269368, 0.02274084, 0.02291518, 0.02311984, 0.02328346", \
            "0.02311885, 0.02304792, 0.02296698, 0.02297669, 0.02311776, 0.02331139, 0.02347925" );
        }
      }
      internal_power () {
        related_pin : "SLEEP_B";
        rise_power (pils_power_8x7) {
          values ( \
            "0.02963205, 0.02967329, 0.02977704, 0.02995095, 0.03019936, 0.03041493, 0.03052498", \
            "0.02950854, 0.02955149, 0.02965495, 0.02982804, 0.03007338, 0.03029108, 0.03040287", \
            "0.02925761, 0.02930013, 0.02940322, 0.02957584, 0.02981792, 0.03003689, 0.03015184", \
            "0.02890184, 0.02894544, 0.02904869, 0.02922079, 0.02946118, 0.02968153, 0.0297936", \
            "0.02865505, 0.02869671, 0.02880029, 0.02897248, 0.02920751, 0.02943266, 0.02954587", \
            "0.02869863, 0.02873998, 0.02884422, 0.02902078, 0.02922448, 0.02947377, 0.02958588", \
            "0.02899784, 0.02903895, 0.02914107, 0.02930958, 0.02954371, 0.02976666, 0.0298887", \
            "0.02939526, 0.02943635, 0.02953796, 0.02970519, 0.02990404, 0.03017014, 0.03028426" );
        }
        fall_power (pils_power_8x7) {
          values ( \
            "0.02861282, 0.02860513, 0.02864757, 0.02882161, 0.02906667, 0.02923184, 0.02931458", \
            "0.02846496, 0.02845604, 0.02849843, 0.02867311, 0.02892022, 0.0290833, 0.02916525", \
            "0.0282038, 0.02819573, 0.02823866, 0.02841348, 0.02865985, 0.0288227, 0.02890363", \
            "0.02778906, 0.0277799, 0.0278234, 0.02799799, 0.02824319, 0.02840421, 0.02848801", \
            "0.02744927, 0.02744208, 0.02748527, 0.02765566, 0.02790104, 0.02806579, 0.02814725", \
            "0.02741638, 0.02740643, 0.02744325, 0.02761041, 0.0278526, 0.02802144, 0.02810669", \
            "0.02768389, 0.02767589, 0.02771028, 0.02787404, 0.028111, 0.02828419, 0.0283741", \
            "0.02807272, 0.02806215, 0.02809287, 0.02824583, 0.02848199, 0.0286587, 0.02875224" );
        }
      }
    }
  }
}
