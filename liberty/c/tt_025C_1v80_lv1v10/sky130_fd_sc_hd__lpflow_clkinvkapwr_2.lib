/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -omit sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/c -jobs 3
   Cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2, corner tt_025C_1v80_lv1v10 (tt, 25 C), netlist flavour c:
   sky130_fd_sc_hd__lpflow_clkinvkapwr_2.spice sha256 8d6221290ade65be4dffec549e263fb58e9aad6830976abbb0818d615953127d
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_025C_1v80.lib. */
library (pils_c_sky130_fd_sc_hd__lpflow_clkinvkapwr_2_tt_025C_1v80_lv1v10) {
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
  voltage_map (KAPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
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
      value : 0.000109414;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPB;
      value : 1.554311e-07;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPWR;
      value : 0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : KAPWR;
      value : 2.468465e-05;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPB;
      value : 0.008096728;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPWR;
      value : 0;
    }
    cell_leakage_power : 0.004115491;
    pin (A) {
      direction : input;
      related_power_pin : KAPWR;
      related_ground_pin : VGND;
      input_signal_level : KAPWR;
      capacitance : 0.005501896;
      rise_capacitance : 0.005503265;
      fall_capacitance : 0.005500528;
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
            "0.0168986, 0.0197689, 0.0239451, 0.0279582, 0.039927, 0.0516191, 0.0871269, 0.122434, 0.229491, 0.336543, 0.662101, 0.987675", \
            "0.0226405, 0.0254134, 0.0295366, 0.033586, 0.0455926, 0.0574602, 0.0929452, 0.128376, 0.235451, 0.342577, 0.668166, 0.993747", \
            "0.0343644, 0.0382487, 0.0432053, 0.0472725, 0.0592081, 0.0710581, 0.106786, 0.142183, 0.249404, 0.356527, 0.682157, 1.00777", \
            "0.0443868, 0.0495492, 0.0560721, 0.0616551, 0.0752926, 0.0870451, 0.12263, 0.158144, 0.265449, 0.372629, 0.698308, 1.02394", \
            "0.0527224, 0.0590056, 0.0669265, 0.0736541, 0.0901298, 0.103257, 0.138781, 0.174183, 0.281575, 0.388754, 0.714478, 1.04011", \
            "0.0685235, 0.0769622, 0.0876464, 0.0967168, 0.118624, 0.135941, 0.17616, 0.211513, 0.318751, 0.425981, 0.751734, 1.07739", \
            "0.0816476, 0.0918943, 0.104898, 0.115918, 0.142675, 0.163629, 0.211818, 0.248975, 0.356144, 0.463272, 0.789047, 1.11469", \
            "0.106856, 0.120398, 0.137778, 0.152561, 0.18839, 0.216548, 0.280817, 0.32932, 0.44254, 0.549509, 0.875139, 1.20077", \
            "0.128313, 0.144441, 0.165233, 0.183068, 0.226564, 0.260825, 0.338922, 0.397474, 0.528831, 0.636034, 0.961428, 1.28701", \
            "0.170949, 0.191676, 0.218663, 0.241987, 0.299607, 0.345312, 0.450124, 0.528741, 0.702891, 0.832931, 1.1608, 1.48607", \
            "0.208673, 0.23281, 0.264495, 0.292069, 0.360765, 0.41605, 0.543002, 0.638733, 0.84991, 1.00644, 1.36064, 1.68556" );
        }
        rise_transition (pils_delay_11x12) {
          values ( \
            "0.0112158, 0.014803, 0.0202481, 0.0256982, 0.0422477, 0.0587981, 0.109129, 0.159351, 0.311916, 0.464474, 0.928317, 1.39236", \
            "0.0116352, 0.0148167, 0.0202574, 0.0256752, 0.0422482, 0.0587859, 0.10912, 0.159346, 0.312002, 0.464485, 0.92832, 1.39233", \
            "0.0181667, 0.0202891, 0.0239976, 0.0282475, 0.0428731, 0.0587984, 0.10908, 0.159349, 0.311844, 0.464405, 0.928371, 1.39236", \
            "0.0241404, 0.0273866, 0.0317166, 0.0351741, 0.047268, 0.0612496, 0.109135, 0.1594, 0.311889, 0.464492, 0.92838, 1.39236", \
            "0.0296441, 0.0334089, 0.0383705, 0.0427149, 0.0538644, 0.0662894, 0.110634, 0.159336, 0.311984, 0.464396, 0.928374, 1.39237", \
            "0.0410112, 0.0459173, 0.0520622, 0.0575995, 0.0711905, 0.082704, 0.120007, 0.163778, 0.311916, 0.464387, 0.928348, 1.39234", \
            "0.0508202, 0.0568157, 0.064306, 0.0706467, 0.0867542, 0.0999503, 0.134354, 0.173691, 0.313159, 0.464512, 0.928394, 1.39237", \
            "0.0699478, 0.0782489, 0.0883331, 0.0970138, 0.117856, 0.13487, 0.174608, 0.207806, 0.328807, 0.468285, 0.928399, 1.39234", \
            "0.0864862, 0.0965711, 0.109236, 0.119703, 0.145675, 0.165319, 0.211763, 0.248469, 0.356444, 0.484548, 0.928397, 1.39236", \
            "0.119068, 0.132546, 0.149568, 0.164, 0.199075, 0.226069, 0.286755, 0.333335, 0.443273, 0.550068, 0.946446, 1.3928", \
            "0.148552, 0.163926, 0.1846, 0.201874, 0.244696, 0.278191, 0.352309, 0.407939, 0.535484, 0.637596, 0.99386, 1.41106" );
        }
        cell_fall (pils_delay_11x12) {
          values ( \
            "0.0184717, 0.0215095, 0.0259312, 0.0301954, 0.0427863, 0.0550842, 0.0922378, 0.129092, 0.241147, 0.353119, 0.693655, 1.03415", \
            "0.0224664, 0.0254922, 0.0299481, 0.0343094, 0.0470766, 0.0595307, 0.0968686, 0.133811, 0.245972, 0.357995, 0.698546, 1.03904", \
            "0.0305277, 0.0346859, 0.0401127, 0.0448281, 0.0576061, 0.0701486, 0.107663, 0.144807, 0.257098, 0.369187, 0.709833, 1.05036", \
            "0.03638, 0.0417367, 0.0488007, 0.0548971, 0.0701453, 0.0828233, 0.120381, 0.157591, 0.27, 0.382153, 0.722853, 1.06341", \
            "0.0405016, 0.0469698, 0.0553026, 0.0625743, 0.0807124, 0.09542, 0.133248, 0.17046, 0.282933, 0.39512, 0.73588, 1.07644", \
            "0.0466944, 0.0551174, 0.0660864, 0.0755179, 0.0991566, 0.118249, 0.163369, 0.200566, 0.312977, 0.425125, 0.765925, 1.10655", \
            "0.050278, 0.0603509, 0.0734005, 0.084756, 0.112919, 0.135683, 0.189283, 0.23091, 0.343204, 0.455253, 0.796082, 1.13668", \
            "0.053389, 0.0665563, 0.0836112, 0.0983933, 0.135379, 0.165023, 0.234986, 0.288989, 0.413651, 0.525491, 0.866041, 1.20661", \
            "0.0528242, 0.0683347, 0.0886534, 0.106296, 0.150402, 0.185931, 0.269215, 0.333689, 0.481077, 0.5962, 0.936253, 1.2767", \
            "0.0446233, 0.0644742, 0.0906154, 0.113603, 0.170603, 0.216981, 0.325814, 0.410004, 0.601962, 0.748196, 1.09899, 1.43881", \
            "0.0312128, 0.0546261, 0.0853643, 0.112255, 0.179825, 0.234951, 0.364688, 0.465228, 0.694155, 0.868268, 1.26286, 1.6017" );
        }
        fall_transition (pils_delay_11x12) {
          values ( \
            "0.0103935, 0.013837, 0.0191037, 0.024357, 0.0403285, 0.056319, 0.105037, 0.153716, 0.301408, 0.448954, 0.897736, 1.34667", \
            "0.0107108, 0.0138666, 0.0191036, 0.0243448, 0.0403565, 0.0563236, 0.10507, 0.153693, 0.301418, 0.448921, 0.897753, 1.34666", \
            "0.0164969, 0.0193532, 0.0230572, 0.0271207, 0.0411181, 0.0563659, 0.105051, 0.153668, 0.301522, 0.448965, 0.897761, 1.34667", \
            "0.0223017, 0.0258921, 0.030667, 0.0347467, 0.0463946, 0.0596287, 0.105108, 0.153703, 0.301515, 0.448963, 0.897767, 1.34665", \
            "0.027419, 0.0317251, 0.0372244, 0.042065, 0.0541131, 0.06574, 0.107333, 0.15379, 0.301558, 0.448989, 0.897776, 1.34666", \
            "0.0376888, 0.0433014, 0.0503923, 0.0565543, 0.0718827, 0.0844346, 0.119654, 0.160692, 0.301444, 0.448983, 0.897729, 1.34667", \
            "0.0465643, 0.0532983, 0.0617174, 0.0690469, 0.0870427, 0.101824, 0.137313, 0.173672, 0.304605, 0.448887, 0.897782, 1.34667", \
            "0.0642802, 0.0730517, 0.0843388, 0.0938791, 0.117337, 0.136033, 0.180228, 0.215812, 0.327432, 0.457791, 0.897732, 1.3467", \
            "0.0796217, 0.0902692, 0.103719, 0.115197, 0.143139, 0.165452, 0.217509, 0.258574, 0.363129, 0.481145, 0.898552, 1.3467", \
            "0.111075, 0.124545, 0.142153, 0.157103, 0.194015, 0.223117, 0.290362, 0.342626, 0.464999, 0.565811, 0.93201, 1.35123", \
            "0.139145, 0.155054, 0.175917, 0.193643, 0.237441, 0.272427, 0.35304, 0.415071, 0.558145, 0.670335, 0.997789, 1.38531" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_11x12) {
          values ( \
            "0.01519834, 0.01543756, 0.01566312, 0.01580202, 0.01599796, 0.01608346, 0.01618112, 0.01619222, 0.01626892, 0.01630367, 0.01633982, 0.01635437", \
            "0.01481976, 0.01500872, 0.01522749, 0.01538682, 0.01567565, 0.01582236, 0.01600934, 0.01607781, 0.01620211, 0.01625501, 0.01631147, 0.01633333", \
            "0.01459249, 0.014709, 0.01485241, 0.01497302, 0.01525365, 0.01543524, 0.01572625, 0.01586488, 0.0160766, 0.01616435, 0.01626015, 0.01629624", \
            "0.01455462, 0.01462766, 0.0147294, 0.01481531, 0.01501984, 0.01518026, 0.01550029, 0.01566654, 0.01594794, 0.01607087, 0.01620611, 0.01625153", \
            "0.0145755, 0.01462066, 0.01469324, 0.0147591, 0.01492921, 0.01504456, 0.01534109, 0.01552842, 0.01583859, 0.01598627, 0.01615615, 0.0162134", \
            "0.01471624, 0.01471912, 0.01474048, 0.01477354, 0.0148747, 0.01495329, 0.01511836, 0.01529111, 0.01564074, 0.01582493, 0.01604995, 0.0161324", \
            "0.01491397, 0.01488883, 0.01487343, 0.01487083, 0.01491076, 0.01496735, 0.01508912, 0.01519898, 0.01551118, 0.01570411, 0.01596312, 0.0160627", \
            "0.01548147, 0.0154008, 0.01531806, 0.01526229, 0.01517348, 0.0151812, 0.01517674, 0.01517843, 0.015335, 0.0155097, 0.0157849, 0.01591696", \
            "0.01613088, 0.01600439, 0.01586242, 0.01576808, 0.0155939, 0.01548137, 0.01537184, 0.0153166, 0.01530363, 0.01542907, 0.01568959, 0.01583219", \
            "0.01779683, 0.017569, 0.01730925, 0.01711721, 0.01673198, 0.01648989, 0.0160724, 0.01587125, 0.01552951, 0.01552393, 0.01563943, 0.01575237", \
            "0.01960424, 0.01928457, 0.01891847, 0.01864218, 0.018059, 0.01768555, 0.01699952, 0.01658988, 0.01613148, 0.01589457, 0.01575811, 0.0157937" );
        }
        fall_power (pils_power_11x12) {
          values ( \
            "-0.003180733, -0.002916003, -0.002652191, -0.002481323, -0.002217244, -0.002098506, -0.001963597, -0.001912246, -0.001859848, -0.001844537, -0.00182426, -0.001817424", \
            "-0.0038995, -0.003633932, -0.003318534, -0.003086248, -0.002663548, -0.002442452, -0.002161443, -0.002053172, -0.001933149, -0.001891622, -0.001849579, -0.001835352", \
            "-0.00448486, -0.004293521, -0.004039793, -0.003822527, -0.003334289, -0.00302096, -0.002546482, -0.002335856, -0.002090068, -0.001999513, -0.001902477, -0.001868731", \
            "-0.00469797, -0.004563247, -0.004376212, -0.004206523, -0.00377865, -0.003459409, -0.002894026, -0.002611526, -0.002254289, -0.002115441, -0.00196635, -0.001913274", \
            "-0.00476139, -0.004662843, -0.004524019, -0.004391354, -0.004035327, -0.00374477, -0.003163966, -0.002839163, -0.002401427, -0.002223284, -0.002025316, -0.001953317", \
            "-0.004730156, -0.004684401, -0.004608785, -0.00453399, -0.004307636, -0.00409266, -0.003579523, -0.003238145, -0.00268694, -0.002441972, -0.002149429, -0.002039815", \
            "-0.004594579, -0.00458186, -0.004554658, -0.004515165, -0.004376032, -0.004229758, -0.003819214, -0.00349263, -0.002913299, -0.002629871, -0.002257921, -0.002118768", \
            "-0.004136469, -0.004186954, -0.00423167, -0.004254537, -0.004256636, -0.004212953, -0.004007367, -0.003786047, -0.00326575, -0.002943347, -0.002479565, -0.002281543", \
            "-0.003549925, -0.003656858, -0.003763799, -0.003843046, -0.003956594, -0.004003467, -0.003957192, -0.003834867, -0.003443427, -0.00313894, -0.002644086, -0.002408957", \
            "-0.001971857, -0.002187062, -0.002435156, -0.002619552, -0.002971923, -0.003175371, -0.003453603, -0.003533583, -0.003461403, -0.003294366, -0.002865716, -0.002612348", \
            "-0.0002055223, -0.0005217742, -0.0008895924, -0.001170268, -0.001744198, -0.00209965, -0.002667316, -0.002926029, -0.003171844, -0.003165352, -0.002915535, -0.002698041" );
        }
      }
    }
  }
}
