/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -omit sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/c -jobs 3
   Cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2, corner ss_125C_1v60_lv1v20 (ss, 125 C), netlist flavour c:
   sky130_fd_sc_hd__lpflow_clkinvkapwr_2.spice sha256 8d6221290ade65be4dffec549e263fb58e9aad6830976abbb0818d615953127d
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_025C_1v80.lib. */
library (pils_c_sky130_fd_sc_hd__lpflow_clkinvkapwr_2_ss_125C_1v60_lv1v20) {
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
  voltage_map (KAPWR, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.6);
  voltage_map (VPWR, 1.6);
  lu_table_template (pils_delay_11x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
    index_2 ("0.0005, 0.00152056, 0.003072375, 0.00462419, 0.009343445, 0.0140627, 0.02841445, 0.0427662, 0.0864116, 0.130057, 0.2627875, 0.395518");
  }
  power_lut_template (pils_power_11x12) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
    index_2 ("0.0005, 0.00152056, 0.003072375, 0.00462419, 0.009343445, 0.0140627, 0.02841445, 0.0427662, 0.0864116, 0.130057, 0.2627875, 0.395518");
  }
  cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
    area : 5.0048;
    always_on : true;
    pg_pin (KAPWR) {
      pg_type : backup_power;
      voltage_name : KAPWR;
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
    /* VPWR reaches no device of the netlist: no channel, gate or body is on it, so it draws
       no current. It is kept as a primary_power pg_pin so that the cell connects where VPWR is routed. */
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : KAPWR;
      value : 0.009173575;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPB;
      value : -6.162976e-25;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPWR;
      value : 0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : KAPWR;
      value : 0.0135284;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPB;
      value : 0.02834877;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPWR;
      value : 0;
    }
    cell_leakage_power : 0.02552537;
    pin (A) {
      direction : input;
      related_power_pin : KAPWR;
      related_ground_pin : VGND;
      input_signal_level : KAPWR;
      capacitance : 0.005467262;
      rise_capacitance : 0.005469277;
      fall_capacitance : 0.005465247;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : KAPWR;
      related_ground_pin : VGND;
      power_down_function : "!KAPWR + VGND";
      max_capacitance : 0.395518;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (pils_delay_11x12) {
          values ( \
            "0.02222, 0.0259306, 0.0313559, 0.0365832, 0.0522489, 0.067728, 0.114581, 0.161158, 0.302842, 0.444505, 0.875173, 1.30593", \
            "0.0279491, 0.03169, 0.0371133, 0.0424371, 0.0582222, 0.0737912, 0.120665, 0.167415, 0.309191, 0.450674, 0.881471, 1.31219", \
            "0.0417681, 0.0457918, 0.0511566, 0.0564735, 0.0723461, 0.0879706, 0.134876, 0.181874, 0.323655, 0.465286, 0.896026, 1.32674", \
            "0.0539275, 0.0596367, 0.0668623, 0.0729846, 0.0888386, 0.1044, 0.151632, 0.198344, 0.340292, 0.482027, 0.912795, 1.34353", \
            "0.0638984, 0.070964, 0.0798373, 0.0873467, 0.105413, 0.120985, 0.168268, 0.215004, 0.357085, 0.49864, 0.92955, 1.3603", \
            "0.0822687, 0.0919698, 0.104297, 0.11457, 0.139357, 0.158732, 0.206755, 0.253563, 0.3956, 0.537338, 0.968179, 1.39899", \
            "0.0967408, 0.108853, 0.124095, 0.136948, 0.167535, 0.191349, 0.24526, 0.292152, 0.434181, 0.575969, 1.00686, 1.43766", \
            "0.12243, 0.139357, 0.160318, 0.178105, 0.22055, 0.253322, 0.326442, 0.381146, 0.523315, 0.665099, 1.096, 1.52683", \
            "0.142087, 0.1629, 0.188864, 0.21092, 0.263354, 0.303946, 0.394381, 0.461333, 0.612672, 0.754424, 1.1853, 1.6161", \
            "0.175875, 0.203756, 0.239445, 0.269281, 0.341739, 0.397806, 0.522782, 0.614318, 0.812664, 0.96066, 1.39142, 1.82221", \
            "0.201281, 0.234616, 0.277605, 0.314613, 0.403639, 0.472816, 0.627221, 0.740547, 0.984677, 1.16195, 1.59776, 2.02844" );
        }
        rise_transition (pils_delay_11x12) {
          values ( \
            "0.0155923, 0.0203245, 0.0275017, 0.0346588, 0.0564534, 0.0782474, 0.144485, 0.210749, 0.411903, 0.612752, 1.22334, 1.834", \
            "0.0156098, 0.0203265, 0.027497, 0.0346693, 0.0564618, 0.078233, 0.144462, 0.210734, 0.411943, 0.612697, 1.22312, 1.83409", \
            "0.019542, 0.0228832, 0.0287839, 0.0352047, 0.0564416, 0.0782524, 0.144457, 0.210735, 0.411872, 0.612694, 1.2233, 1.83409", \
            "0.0273149, 0.030638, 0.0350065, 0.0400646, 0.0583559, 0.0786236, 0.144447, 0.210789, 0.411899, 0.61285, 1.2233, 1.83404", \
            "0.0336246, 0.0377716, 0.0432351, 0.0475003, 0.0630222, 0.0813607, 0.144478, 0.210799, 0.411972, 0.612634, 1.22327, 1.83404", \
            "0.0471398, 0.0522212, 0.0591709, 0.0650535, 0.0797728, 0.0943944, 0.149381, 0.211619, 0.41188, 0.612823, 1.22327, 1.83409", \
            "0.0591915, 0.0656137, 0.0737432, 0.0804146, 0.0981774, 0.112457, 0.159871, 0.216765, 0.411811, 0.612805, 1.22334, 1.83412", \
            "0.0843101, 0.0928247, 0.103633, 0.112443, 0.135218, 0.153272, 0.197149, 0.243936, 0.417771, 0.612542, 1.22335, 1.83412", \
            "0.105621, 0.116655, 0.130153, 0.141388, 0.168088, 0.189781, 0.240199, 0.281989, 0.436413, 0.618279, 1.22341, 1.83409", \
            "0.148447, 0.163652, 0.182983, 0.198644, 0.235992, 0.264071, 0.329444, 0.379187, 0.51009, 0.664932, 1.22498, 1.83409", \
            "0.184834, 0.203737, 0.227849, 0.248432, 0.294213, 0.329444, 0.408332, 0.467762, 0.60595, 0.739473, 1.25015, 1.83477" );
        }
        cell_fall (pils_delay_11x12) {
          values ( \
            "0.030605, 0.0357393, 0.043238, 0.0504146, 0.0718179, 0.0927324, 0.156037, 0.218968, 0.410379, 0.601617, 1.18316, 1.76474", \
            "0.0345556, 0.0397796, 0.0474111, 0.0547858, 0.0765521, 0.0977548, 0.161195, 0.224368, 0.415806, 0.607099, 1.18875, 1.77032", \
            "0.0460603, 0.0510981, 0.0586469, 0.0660914, 0.0880355, 0.109496, 0.17339, 0.236722, 0.428438, 0.619854, 1.20157, 1.78317", \
            "0.0579427, 0.0643882, 0.0728661, 0.0801599, 0.102013, 0.123557, 0.187747, 0.251251, 0.443101, 0.634579, 1.21638, 1.79803", \
            "0.0674369, 0.0752059, 0.0853388, 0.0940501, 0.116396, 0.137943, 0.202228, 0.265578, 0.457704, 0.649258, 1.23115, 1.81282", \
            "0.084906, 0.0952365, 0.108475, 0.120066, 0.148621, 0.17177, 0.235919, 0.29955, 0.491645, 0.683319, 1.26532, 1.84707", \
            "0.0988182, 0.111186, 0.12727, 0.141074, 0.175438, 0.203224, 0.270091, 0.333539, 0.525819, 0.717396, 1.29954, 1.88131", \
            "0.123549, 0.139965, 0.161379, 0.179664, 0.22532, 0.261865, 0.347098, 0.413182, 0.604966, 0.796577, 1.37857, 1.96033", \
            "0.142397, 0.162245, 0.188028, 0.210508, 0.265268, 0.309249, 0.411773, 0.490375, 0.684743, 0.876112, 1.45819, 2.03999", \
            "0.175021, 0.201306, 0.23561, 0.265355, 0.338429, 0.396549, 0.532044, 0.635691, 0.869654, 1.06096, 1.64227, 2.22391", \
            "0.199131, 0.230685, 0.271915, 0.307316, 0.395399, 0.466296, 0.629377, 0.754174, 1.03507, 1.24696, 1.82693, 2.40822" );
        }
        fall_transition (pils_delay_11x12) {
          values ( \
            "0.0187516, 0.0247766, 0.0338994, 0.043044, 0.0708407, 0.0986691, 0.183213, 0.267631, 0.523762, 0.779762, 1.55846, 2.33732", \
            "0.0187533, 0.0247711, 0.0339108, 0.0430417, 0.0708159, 0.0986513, 0.183232, 0.267574, 0.524144, 0.779816, 1.55836, 2.3373", \
            "0.0205423, 0.0256757, 0.0340653, 0.0430453, 0.0708392, 0.0985974, 0.183205, 0.267643, 0.524138, 0.779701, 1.55845, 2.33728", \
            "0.0273918, 0.0315629, 0.0382779, 0.0458746, 0.0711736, 0.0986653, 0.183149, 0.26775, 0.524076, 0.779943, 1.55846, 2.33725", \
            "0.0336075, 0.0388091, 0.0454038, 0.0518149, 0.0744009, 0.0998072, 0.183195, 0.267624, 0.524178, 0.779618, 1.55846, 2.33725", \
            "0.0463185, 0.0530006, 0.0615244, 0.0691333, 0.0882985, 0.109486, 0.184903, 0.267516, 0.524159, 0.779897, 1.5585, 2.33732", \
            "0.0575954, 0.065532, 0.0757073, 0.0845406, 0.106481, 0.125474, 0.19278, 0.269879, 0.52426, 0.779833, 1.55843, 2.33724", \
            "0.0803169, 0.0908132, 0.104131, 0.115468, 0.143798, 0.166531, 0.224943, 0.29062, 0.525639, 0.779719, 1.55838, 2.33735", \
            "0.100044, 0.112918, 0.128802, 0.142644, 0.175885, 0.202869, 0.267355, 0.324496, 0.538774, 0.781298, 1.55854, 2.33731", \
            "0.139992, 0.157241, 0.17879, 0.196892, 0.240969, 0.275715, 0.357533, 0.421175, 0.601024, 0.814271, 1.55858, 2.33735", \
            "0.174976, 0.19578, 0.221664, 0.2441, 0.297427, 0.339294, 0.435879, 0.510715, 0.688995, 0.878215, 1.56954, 2.33739" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_11x12) {
          values ( \
            "0.0124437, 0.01259717, 0.0127186, 0.01278261, 0.0128663, 0.01289576, 0.01291527, 0.01291826, 0.01287881, 0.01294883, 0.01298801, 0.01299962", \
            "0.01213995, 0.01230198, 0.01246224, 0.01256359, 0.0127155, 0.0127834, 0.01283904, 0.01286729, 0.01284628, 0.01292652, 0.01296994, 0.01298476", \
            "0.01187337, 0.01199924, 0.01214743, 0.01226091, 0.01247041, 0.01258094, 0.01271775, 0.01276675, 0.01279117, 0.01288879, 0.01294991, 0.01296948", \
            "0.0117717, 0.01186648, 0.01198424, 0.01207712, 0.01228668, 0.01241536, 0.01260043, 0.01268078, 0.012739, 0.01284809, 0.01292494, 0.01295091", \
            "0.01173371, 0.01180915, 0.01190458, 0.0119843, 0.01215872, 0.01228245, 0.0124986, 0.01259993, 0.01268499, 0.01280395, 0.01289799, 0.01293038", \
            "0.01173408, 0.01177664, 0.01183718, 0.01189642, 0.01203012, 0.01212361, 0.01231964, 0.01243431, 0.01254583, 0.01271622, 0.01284032, 0.01288193", \
            "0.01178234, 0.01180326, 0.01183632, 0.01187323, 0.01198305, 0.01206178, 0.01220153, 0.01230977, 0.0124568, 0.01263691, 0.01278421, 0.01283561", \
            "0.01197362, 0.01195747, 0.01194737, 0.01195095, 0.01198229, 0.01203582, 0.01214058, 0.01216966, 0.01226761, 0.01248353, 0.01266921, 0.01273663", \
            "0.01221326, 0.01217277, 0.01213072, 0.01210445, 0.01207855, 0.0120843, 0.01217003, 0.01217662, 0.01218038, 0.01237989, 0.01257625, 0.01265199", \
            "0.01286641, 0.01277469, 0.01267477, 0.01260117, 0.01245827, 0.01240018, 0.01232267, 0.01234046, 0.01214067, 0.0122777, 0.01246921, 0.01256031", \
            "0.01359448, 0.01345826, 0.01330747, 0.01319, 0.01296183, 0.01281125, 0.01259322, 0.01251067, 0.01227381, 0.01225693, 0.0124498, 0.01253167" );
        }
        fall_power (pils_power_11x12) {
          values ( \
            "-0.002022462, -0.001835448, -0.001657397, -0.001544083, -0.001377907, -0.00130751, -0.001227784, -0.001197658, -0.001168197, -0.001156976, -0.001143881, -0.001142333", \
            "-0.002599749, -0.002377244, -0.002131271, -0.001959394, -0.001663564, -0.001522699, -0.001348016, -0.001283588, -0.001212919, -0.001187704, -0.001161558, -0.001153477", \
            "-0.003157773, -0.002965736, -0.002729029, -0.00253707, -0.0021432, -0.00191593, -0.001589251, -0.001455352, -0.001305447, -0.001252327, -0.00119385, -0.001173496", \
            "-0.003399052, -0.003257136, -0.003062674, -0.002894716, -0.002504735, -0.002243642, -0.001828898, -0.001635777, -0.001407392, -0.00132134, -0.001231198, -0.001201528", \
            "-0.0035079, -0.003394051, -0.003237859, -0.003098207, -0.002742683, -0.002482482, -0.002023862, -0.001793156, -0.001500477, -0.001390211, -0.001266508, -0.001223918", \
            "-0.003588362, -0.003514738, -0.003412071, -0.003312715, -0.003047987, -0.002825029, -0.002359105, -0.002083002, -0.001693569, -0.001528785, -0.001343736, -0.001276389", \
            "-0.003573216, -0.003526382, -0.003454237, -0.003387196, -0.00318805, -0.00300832, -0.002583746, -0.002299814, -0.001854911, -0.001654654, -0.001415447, -0.001328241", \
            "-0.00341626, -0.003408265, -0.00338752, -0.003362386, -0.003265596, -0.003162196, -0.00286619, -0.002621468, -0.002145168, -0.001894063, -0.001565628, -0.001434363", \
            "-0.003183184, -0.003205173, -0.003220841, -0.00322428, -0.003198616, -0.003148894, -0.002956389, -0.00276855, -0.002335371, -0.00206974, -0.001688495, -0.001525774", \
            "-0.00252971, -0.002597702, -0.002676266, -0.00273229, -0.00283263, -0.002875957, -0.002879036, -0.002808876, -0.002538238, -0.002309553, -0.001898096, -0.001694164", \
            "-0.001783736, -0.00189327, -0.002021826, -0.002120437, -0.002322743, -0.002441519, -0.002601773, -0.002635248, -0.002539831, -0.002381919, -0.002019519, -0.001809875" );
        }
      }
    }
  }
}
