/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10" -flavours "c plain"
   Cell sky130_fd_sc_hd__lpflow_inputiso1p_1, corner tt_025C_1v80 (tt, 25 C), netlist flavour c:
   sky130_fd_sc_hd__lpflow_inputiso1p_1.spice sha256 daf38a0e1c469a5a4c49162aedf8dc8cdaf8bd4262b50db7ccaa14a71e014008
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_025C_1v80.lib. */
library (pils_c_sky130_fd_sc_hd__lpflow_inputiso1p_1_tt_025C_1v80) {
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
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
  lu_table_template (pils_delay_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
    index_2 ("0.0005, 0.00131413, 0.00345385, 0.00907758, 0.0238581, 0.0627052, 0.164805");
  }
  power_lut_template (pils_power_9x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
    index_2 ("0.0005, 0.00131413, 0.00345385, 0.00907758, 0.0238581, 0.0627052, 0.164805");
  }
  cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
    area : 6.256;
    is_isolation_cell : true;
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
      when : "!A&!SLEEP";
      related_pg_pin : VPB;
      value : 0.00270315;
    }
    leakage_power () {
      when : "!A&!SLEEP";
      related_pg_pin : VPWR;
      value : 0.0001240866;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPB;
      value : 0.0001527154;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPWR;
      value : 0.0002113506;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPB;
      value : 0.004051746;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPWR;
      value : 0.0002123604;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPB;
      value : 0.004051998;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPWR;
      value : 0.0002089098;
    }
    cell_leakage_power : 0.002929079;
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.001613823;
      rise_capacitance : 0.001614168;
      fall_capacitance : 0.001613478;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin (SLEEP) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.001620442;
      rise_capacitance : 0.001620372;
      fall_capacitance : 0.001620513;
      max_transition : 1.5;
      isolation_cell_enable_pin : true;
    }
    pin (X) {
      direction : output;
      function : "A | SLEEP";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      power_down_function : "!VPWR + VGND";
      max_capacitance : 0.164805;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pils_delay_9x7) {
          values ( \
            "0.0588627, 0.0657625, 0.0828048, 0.125495, 0.234962, 0.521145, 1.27257", \
            "0.0637608, 0.0706399, 0.0876456, 0.13037, 0.239866, 0.526082, 1.2775", \
            "0.0750019, 0.0817959, 0.0986727, 0.141387, 0.251098, 0.537425, 1.2889", \
            "0.0965238, 0.103395, 0.120264, 0.162914, 0.272798, 0.559376, 1.31098", \
            "0.125151, 0.132386, 0.149543, 0.192217, 0.302242, 0.589014, 1.34082", \
            "0.143785, 0.15161, 0.169362, 0.21197, 0.321989, 0.608917, 1.36079", \
            "0.15485, 0.1634, 0.181927, 0.224722, 0.334448, 0.621585, 1.37349", \
            "0.164895, 0.175035, 0.195953, 0.239795, 0.349142, 0.635961, 1.38816", \
            "0.162508, 0.17405, 0.197457, 0.243211, 0.352278, 0.638804, 1.39112" );
        }
        rise_transition (pils_delay_9x7) {
          values ( \
            "0.0243653, 0.0325179, 0.0544308, 0.113233, 0.268188, 0.675475, 1.74629", \
            "0.0243656, 0.032525, 0.0544253, 0.113184, 0.268139, 0.675523, 1.7463", \
            "0.024427, 0.0325642, 0.0544476, 0.113193, 0.26823, 0.67549, 1.7463", \
            "0.0256451, 0.0335144, 0.054931, 0.113262, 0.26821, 0.675478, 1.7463", \
            "0.0291127, 0.0363808, 0.0568166, 0.114294, 0.268688, 0.675543, 1.74629", \
            "0.0334623, 0.040221, 0.0592618, 0.115024, 0.269134, 0.675848, 1.7463", \
            "0.0377106, 0.0441175, 0.0621687, 0.116116, 0.269445, 0.67623, 1.74632", \
            "0.046649, 0.0531199, 0.0695529, 0.119447, 0.269962, 0.676793, 1.74676", \
            "0.0543099, 0.0612973, 0.0773664, 0.123954, 0.271023, 0.677101, 1.74716" );
        }
        cell_fall (pils_delay_9x7) {
          values ( \
            "0.196163, 0.204709, 0.222492, 0.256437, 0.321079, 0.456783, 0.785803", \
            "0.198114, 0.206653, 0.224403, 0.258299, 0.323002, 0.458704, 0.78775", \
            "0.207335, 0.215855, 0.233574, 0.267422, 0.332115, 0.467833, 0.796931", \
            "0.234799, 0.243289, 0.26096, 0.294851, 0.359493, 0.495178, 0.824464", \
            "0.303491, 0.311999, 0.329597, 0.363385, 0.428102, 0.563908, 0.893629", \
            "0.381262, 0.390146, 0.408158, 0.442348, 0.507346, 0.64329, 0.973087", \
            "0.448368, 0.457913, 0.477404, 0.513363, 0.58013, 0.716888, 1.04686", \
            "0.576853, 0.587899, 0.610321, 0.650405, 0.720969, 0.861526, 1.19292", \
            "0.685116, 0.697264, 0.721949, 0.765872, 0.840646, 0.983505, 1.31713" );
        }
        fall_transition (pils_delay_9x7) {
          values ( \
            "0.0397783, 0.0450205, 0.0565842, 0.0820207, 0.14088, 0.292993, 0.713797", \
            "0.0398143, 0.0450048, 0.0565777, 0.0820247, 0.140878, 0.292987, 0.713784", \
            "0.0398206, 0.0450011, 0.0565754, 0.0820323, 0.140892, 0.292982, 0.713795", \
            "0.0397831, 0.0450689, 0.0566821, 0.0820529, 0.140876, 0.293069, 0.713763", \
            "0.0398226, 0.0451072, 0.0567184, 0.0821847, 0.140997, 0.293079, 0.7138", \
            "0.0433128, 0.0482821, 0.0592589, 0.0837366, 0.141824, 0.293403, 0.713849", \
            "0.0491018, 0.0542551, 0.0651842, 0.0892279, 0.145588, 0.294992, 0.714046", \
            "0.0605087, 0.0661995, 0.0777781, 0.100986, 0.155178, 0.302041, 0.716276", \
            "0.069761, 0.0759659, 0.0883674, 0.112222, 0.164368, 0.307247, 0.719688" );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pils_delay_9x7) {
          values ( \
            "0.0626837, 0.06959, 0.0866319, 0.129411, 0.23903, 0.525293, 1.27682", \
            "0.0674755, 0.0743741, 0.0913982, 0.134174, 0.243825, 0.530105, 1.28163", \
            "0.0787693, 0.0855917, 0.1025, 0.145193, 0.255013, 0.541439, 1.293", \
            "0.101795, 0.108666, 0.125506, 0.168184, 0.278114, 0.564765, 1.31645", \
            "0.133671, 0.140868, 0.15798, 0.200688, 0.310794, 0.597613, 1.3495", \
            "0.155287, 0.16299, 0.18061, 0.223213, 0.333298, 0.620326, 1.3723", \
            "0.168977, 0.17728, 0.195568, 0.238284, 0.348135, 0.635366, 1.38734", \
            "0.184129, 0.193897, 0.214184, 0.25776, 0.367182, 0.654228, 1.40649", \
            "0.186241, 0.197302, 0.219813, 0.264921, 0.374149, 0.660778, 1.41328" );
        }
        rise_transition (pils_delay_9x7) {
          values ( \
            "0.0246611, 0.0328044, 0.0546495, 0.113366, 0.268426, 0.67565, 1.74641", \
            "0.0246586, 0.0327752, 0.0546468, 0.11338, 0.268424, 0.675648, 1.74641", \
            "0.0246422, 0.0327992, 0.0546702, 0.11338, 0.268355, 0.675648, 1.74641", \
            "0.0255917, 0.0334827, 0.0549904, 0.1134, 0.268385, 0.675593, 1.74641", \
            "0.0286378, 0.0360841, 0.0566571, 0.114267, 0.268665, 0.675675, 1.74641", \
            "0.0325079, 0.0393434, 0.0588053, 0.114961, 0.269271, 0.675949, 1.74643", \
            "0.0362873, 0.0429051, 0.0612856, 0.115879, 0.269541, 0.676296, 1.74645", \
            "0.0444374, 0.0508653, 0.0676975, 0.118758, 0.270102, 0.67695, 1.74691", \
            "0.0514299, 0.0582936, 0.074563, 0.122431, 0.270846, 0.67725, 1.7473" );
        }
        cell_fall (pils_delay_9x7) {
          values ( \
            "0.211914, 0.220479, 0.238268, 0.272225, 0.336878, 0.472551, 0.80155", \
            "0.214814, 0.223355, 0.241096, 0.275076, 0.339743, 0.475432, 0.804465", \
            "0.22464, 0.233149, 0.250869, 0.2848, 0.34942, 0.485103, 0.814207", \
            "0.249401, 0.25791, 0.275599, 0.309444, 0.374099, 0.509782, 0.839027", \
            "0.307739, 0.316217, 0.333925, 0.367729, 0.432439, 0.568233, 0.89791", \
            "0.371028, 0.379934, 0.398246, 0.432733, 0.497861, 0.633906, 0.96371", \
            "0.426647, 0.435971, 0.45509, 0.491153, 0.55839, 0.69548, 1.02551", \
            "0.539523, 0.549756, 0.57065, 0.609473, 0.680402, 0.821404, 1.15316", \
            "0.63874, 0.64974, 0.672329, 0.713911, 0.788031, 0.932037, 1.26571" );
        }
        fall_transition (pils_delay_9x7) {
          values ( \
            "0.0397837, 0.0450269, 0.0565571, 0.0820271, 0.140875, 0.293007, 0.713783", \
            "0.0398182, 0.0450653, 0.0566614, 0.0819788, 0.140886, 0.293023, 0.71377", \
            "0.0398149, 0.0449998, 0.0565657, 0.0820357, 0.140891, 0.292951, 0.713752", \
            "0.0397815, 0.0449967, 0.0565893, 0.0820224, 0.140911, 0.29305, 0.713791", \
            "0.0398422, 0.0451498, 0.0567238, 0.0821321, 0.140935, 0.293074, 0.7138", \
            "0.0430892, 0.0482616, 0.0595237, 0.0840262, 0.141996, 0.29351, 0.71386", \
            "0.0461693, 0.0515424, 0.0632802, 0.0884018, 0.145604, 0.295018, 0.714066", \
            "0.0531526, 0.0587496, 0.0708966, 0.0965431, 0.153937, 0.301796, 0.716394", \
            "0.0599038, 0.0658269, 0.0783335, 0.104102, 0.161111, 0.307218, 0.719267" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_9x7) {
          values ( \
            "0.007004858, 0.007132267, 0.007352163, 0.007607583, 0.007763229, 0.007839041, 0.001855698", \
            "0.006983319, 0.007103861, 0.007316123, 0.007565479, 0.007743509, 0.00782476, 0.001872479", \
            "0.006866808, 0.006966714, 0.007148674, 0.007401398, 0.007625879, 0.007742982, 0.001874981", \
            "0.006655177, 0.006732051, 0.006881325, 0.007123695, 0.007387526, 0.007569174, 0.001933553", \
            "0.006477674, 0.006534534, 0.006648877, 0.006833725, 0.007110912, 0.007359176, 0.002374633", \
            "0.006448595, 0.006491848, 0.006582112, 0.006748128, 0.006992995, 0.007272789, 0.003037652", \
            "0.006496139, 0.006529184, 0.006606107, 0.006743067, 0.006994332, 0.007262986, 0.003710865", \
            "0.006726729, 0.006743307, 0.006794481, 0.006886499, 0.007094264, 0.007373474, 0.005090835", \
            "0.007034556, 0.007039888, 0.007068611, 0.007141266, 0.007300499, 0.007590196, 0.006180845" );
        }
        fall_power (pils_power_9x7) {
          values ( \
            "0.01225182, 0.01230225, 0.01244147, 0.0127051, 0.01296824, 0.013121, 0.01327684", \
            "0.01209323, 0.01214345, 0.01228244, 0.01254487, 0.01280779, 0.01296091, 0.01312611", \
            "0.01192644, 0.01197586, 0.01211149, 0.01236958, 0.01263173, 0.01278514, 0.0129753", \
            "0.0118105, 0.01185772, 0.01198865, 0.01223348, 0.01249354, 0.01265334, 0.01289468", \
            "0.01176475, 0.01180444, 0.01191077, 0.01212309, 0.01238229, 0.01257326, 0.01290211", \
            "0.01181787, 0.01183699, 0.01191473, 0.01209463, 0.01234861, 0.01256447, 0.01293604", \
            "0.01192532, 0.01192813, 0.01197995, 0.01213221, 0.01237325, 0.01260154, 0.01297825", \
            "0.01224917, 0.01221706, 0.01221442, 0.01231301, 0.01252446, 0.01275895, 0.01309812", \
            "0.01260322, 0.0125423, 0.01249736, 0.01254932, 0.01273315, 0.0129645, 0.01325687" );
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power (pils_power_9x7) {
          values ( \
            "0.007591155, 0.007703007, 0.007907608, 0.008146106, 0.008324386, 0.008411032, 0.002396151", \
            "0.007536643, 0.007646716, 0.007842541, 0.00808229, 0.008269055, 0.008359531, 0.002375863", \
            "0.00742899, 0.00752311, 0.007691563, 0.007923897, 0.008145369, 0.008267352, 0.002369453", \
            "0.007235631, 0.007309965, 0.007449124, 0.007668619, 0.00792901, 0.008110376, 0.002433756", \
            "0.007076586, 0.007134452, 0.00724229, 0.007419061, 0.007683036, 0.007925568, 0.002879182", \
            "0.007048798, 0.007092405, 0.007181416, 0.007339889, 0.007569091, 0.007846432, 0.003538134", \
            "0.007090396, 0.007124576, 0.007201886, 0.007336014, 0.007573674, 0.007835738, 0.004207124", \
            "0.007306019, 0.007325137, 0.007378914, 0.007474997, 0.00767078, 0.007945198, 0.005589832", \
            "0.007603985, 0.007611959, 0.00764481, 0.007722007, 0.007876169, 0.008158533, 0.006694979" );
        }
        fall_power (pils_power_9x7) {
          values ( \
            "0.0132669, 0.01331751, 0.01345894, 0.01372716, 0.01398902, 0.01412213, 0.014277", \
            "0.0131054, 0.01315654, 0.01329544, 0.01356213, 0.01382238, 0.01395883, 0.0141254", \
            "0.01293812, 0.01298832, 0.01312556, 0.01338826, 0.01364621, 0.01378477, 0.01397374", \
            "0.01281337, 0.01286334, 0.01299697, 0.01324755, 0.01350382, 0.01364869, 0.01388557", \
            "0.01271939, 0.01276135, 0.01287671, 0.01310406, 0.01336576, 0.01353593, 0.01384859", \
            "0.01269459, 0.01272098, 0.01281117, 0.01301351, 0.01327683, 0.01347172, 0.01382096", \
            "0.01270717, 0.01272401, 0.0127962, 0.01297586, 0.01323212, 0.01344349, 0.01379583", \
            "0.01284137, 0.01283354, 0.01286648, 0.01300326, 0.01323812, 0.01346653, 0.01378568", \
            "0.01306841, 0.01303926, 0.01303876, 0.01313827, 0.0133505, 0.01358443, 0.01385888" );
        }
      }
    }
  }
}
