/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_inputisolatch_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -omit "sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/c sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/plain" -jobs 3
   Cell sky130_fd_sc_hd__lpflow_inputisolatch_1, corner tt_025C_1v80 (tt, 25 C), netlist flavour plain:
   sky130_fd_sc_hd.spice sha256 175e213e077da842e11efc58ad72bb986b8f843abd4703562102f67f5dedcafc
   Every table entry is a measured ngspice value (decks/arc.sp; setup and hold by bisection in
   decks/constraint.sp, the rule in its header). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_025C_1v80.lib. */
library (pils_plain_sky130_fd_sc_hd__lpflow_inputisolatch_1_tt_025C_1v80) {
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
      value : 0.007994327;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&!Q";
      related_pg_pin : VPWR;
      value : 0.0002498511;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&Q";
      related_pg_pin : VPB;
      value : 0.006818381;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&Q";
      related_pg_pin : VPWR;
      value : 0.0005333609;
    }
    leakage_power () {
      when : "!D&SLEEP_B&!Q";
      related_pg_pin : VPB;
      value : 0.007994348;
    }
    leakage_power () {
      when : "!D&SLEEP_B&!Q";
      related_pg_pin : VPWR;
      value : 0.0002365108;
    }
    leakage_power () {
      when : "D&!SLEEP_B&!Q";
      related_pg_pin : VPB;
      value : 0.007994327;
    }
    leakage_power () {
      when : "D&!SLEEP_B&!Q";
      related_pg_pin : VPWR;
      value : 0.0002988397;
    }
    leakage_power () {
      when : "D&!SLEEP_B&Q";
      related_pg_pin : VPB;
      value : 0.006822524;
    }
    leakage_power () {
      when : "D&!SLEEP_B&Q";
      related_pg_pin : VPWR;
      value : 0.0005293045;
    }
    leakage_power () {
      when : "D&SLEEP_B&Q";
      related_pg_pin : VPB;
      value : 0.006778623;
    }
    leakage_power () {
      when : "D&SLEEP_B&Q";
      related_pg_pin : VPWR;
      value : 0.0005336783;
    }
    cell_leakage_power : 0.007797346;
    pin (D) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.001286469;
      rise_capacitance : 0.001295341;
      fall_capacitance : 0.001277597;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
      timing () {
        related_pin : "SLEEP_B";
        timing_type : setup_falling;
        rise_constraint (pils_constraint_3x3) {
          values ( \
            "0.00595706, 0.111328, 0.17202", \
            "-0.150293, -0.0608722, 0", \
            "-0.321988, -0.249999, -0.191407" );
        }
        fall_constraint (pils_constraint_3x3) {
          values ( \
            "0.172755, 0.333985, 0.573401", \
            "0.0807129, 0.232748, 0.463542", \
            "0.0396969, 0.140625, 0.341797" );
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_type : hold_falling;
        rise_constraint (pils_constraint_3x3) {
          values ( \
            "0.00595706, -0.0890625, -0.136734", \
            "0.16421, 0.0823566, 0.0364581", \
            "0.339631, 0.270832, 0.225586" );
        }
        fall_constraint (pils_constraint_3x3) {
          values ( \
            "-0.133042, -0.289453, -0.511651", \
            "-0.041748, -0.193359, -0.401042", \
            "0.0529293, -0.0781246, -0.280273" );
        }
      }
    }
    pin (SLEEP_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.001234822;
      rise_capacitance : 0.001235325;
      fall_capacitance : 0.001234318;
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
            "0.0893674, 0.0994026, 0.120495, 0.166146, 0.275305, 0.557477, 1.29543", \
            "0.0930553, 0.10309, 0.124185, 0.169848, 0.278965, 0.561175, 1.29913", \
            "0.101228, 0.111264, 0.132348, 0.177987, 0.287101, 0.569326, 1.3073", \
            "0.12043, 0.130458, 0.151502, 0.197068, 0.3062, 0.588504, 1.32654", \
            "0.156084, 0.166896, 0.188867, 0.235043, 0.344298, 0.626718, 1.36488", \
            "0.204774, 0.217644, 0.242115, 0.290215, 0.399975, 0.682624, 1.42094", \
            "0.233747, 0.249054, 0.27685, 0.327482, 0.437803, 0.720419, 1.45894", \
            "0.24859, 0.265962, 0.297137, 0.350724, 0.461848, 0.744318, 1.48304" );
        }
        rise_transition (pils_delay_8x7) {
          values ( \
            "0.0207724, 0.0297954, 0.0518144, 0.106799, 0.256132, 0.656541, 1.70763", \
            "0.0207716, 0.0297909, 0.0517566, 0.106604, 0.256225, 0.656543, 1.70765", \
            "0.0207737, 0.0297972, 0.0518245, 0.106609, 0.256239, 0.656555, 1.70765", \
            "0.0209306, 0.0299326, 0.0519148, 0.106692, 0.256187, 0.656544, 1.70765", \
            "0.0234502, 0.0324883, 0.0540492, 0.107983, 0.256467, 0.656592, 1.70766", \
            "0.0299805, 0.0390076, 0.0598549, 0.111497, 0.25766, 0.656992, 1.70769", \
            "0.0368183, 0.0467122, 0.0671247, 0.116076, 0.259053, 0.657396, 1.70802", \
            "0.0425324, 0.0536027, 0.0745983, 0.121107, 0.260715, 0.657763, 1.70833" );
        }
        cell_fall (pils_delay_8x7) {
          values ( \
            "0.209218, 0.223089, 0.248535, 0.288517, 0.355535, 0.490139, 0.813424", \
            "0.214486, 0.228349, 0.2538, 0.293794, 0.360817, 0.49541, 0.818729", \
            "0.225495, 0.23936, 0.264802, 0.304785, 0.371807, 0.506414, 0.829788", \
            "0.248719, 0.26259, 0.288018, 0.327972, 0.394986, 0.52962, 0.853121", \
            "0.301467, 0.315316, 0.340708, 0.380647, 0.447686, 0.582351, 0.906093", \
            "0.409763, 0.424819, 0.452115, 0.494111, 0.5628, 0.698378, 1.02253", \
            "0.513331, 0.529835, 0.559717, 0.605062, 0.677079, 0.815639, 1.14099", \
            "0.604837, 0.622669, 0.654937, 0.70324, 0.778466, 0.919577, 1.24607" );
        }
        fall_transition (pils_delay_8x7) {
          values ( \
            "0.0351716, 0.0440536, 0.0584643, 0.0813387, 0.135703, 0.282778, 0.694773", \
            "0.0351798, 0.0440452, 0.0584654, 0.0813392, 0.13567, 0.28273, 0.694743", \
            "0.0351777, 0.0440498, 0.0584639, 0.0813384, 0.13567, 0.282799, 0.694768", \
            "0.0351759, 0.0440518, 0.0584693, 0.0813593, 0.135682, 0.282849, 0.694768", \
            "0.0351981, 0.0440713, 0.0585319, 0.0814564, 0.135733, 0.282844, 0.694782", \
            "0.0399085, 0.0491407, 0.063798, 0.0859346, 0.13855, 0.284102, 0.695015", \
            "0.045411, 0.0554554, 0.0709294, 0.0930715, 0.144961, 0.288555, 0.696424", \
            "0.0507668, 0.0614938, 0.0777115, 0.0997791, 0.15079, 0.29254, 0.698259" );
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (pils_delay_8x7) {
          values ( \
            "0.134426, 0.144457, 0.165494, 0.211121, 0.320187, 0.602424, 1.34043", \
            "0.139026, 0.149057, 0.170086, 0.215722, 0.324779, 0.607023, 1.34503", \
            "0.149296, 0.159328, 0.180365, 0.225991, 0.335057, 0.617288, 1.35531", \
            "0.165485, 0.175522, 0.196557, 0.242181, 0.351279, 0.633475, 1.37149", \
            "0.185738, 0.195775, 0.216802, 0.262428, 0.371527, 0.653727, 1.39174", \
            "0.204505, 0.214537, 0.235563, 0.281196, 0.390334, 0.672506, 1.41051", \
            "0.207603, 0.217636, 0.238664, 0.284309, 0.393464, 0.675638, 1.41364", \
            "0.201125, 0.211159, 0.232193, 0.277846, 0.387009, 0.669201, 1.40718" );
        }
        rise_transition (pils_delay_8x7) {
          values ( \
            "0.0207866, 0.0297282, 0.0517781, 0.106809, 0.256241, 0.656505, 1.70763", \
            "0.0207945, 0.0297275, 0.0517686, 0.10678, 0.256243, 0.656498, 1.70765", \
            "0.0207757, 0.0297427, 0.0517737, 0.106825, 0.256236, 0.656556, 1.70765", \
            "0.0207955, 0.0297319, 0.0517806, 0.106765, 0.256246, 0.656548, 1.70764", \
            "0.0207945, 0.0297609, 0.0517192, 0.106767, 0.256287, 0.656504, 1.70765", \
            "0.0208074, 0.0297488, 0.0517724, 0.106819, 0.25636, 0.65661, 1.70764", \
            "0.0208254, 0.0297595, 0.0517595, 0.106824, 0.256361, 0.656585, 1.70765", \
            "0.0208517, 0.0297871, 0.0518413, 0.10675, 0.256327, 0.656596, 1.70768" );
        }
        cell_fall (pils_delay_8x7) {
          values ( \
            "0.20362, 0.217524, 0.242978, 0.283056, 0.350074, 0.484686, 0.808844", \
            "0.207808, 0.221708, 0.247156, 0.287222, 0.354256, 0.488866, 0.81303", \
            "0.216859, 0.230745, 0.256177, 0.296242, 0.363284, 0.497887, 0.822047", \
            "0.232328, 0.246222, 0.271646, 0.311702, 0.378715, 0.513323, 0.837487", \
            "0.253028, 0.266933, 0.292363, 0.332397, 0.399434, 0.53405, 0.858195", \
            "0.274136, 0.288051, 0.313478, 0.353536, 0.420607, 0.555256, 0.879433", \
            "0.28187, 0.295767, 0.321191, 0.361239, 0.428299, 0.563045, 0.887185", \
            "0.281093, 0.295011, 0.320427, 0.360457, 0.427553, 0.562356, 0.886491" );
        }
        fall_transition (pils_delay_8x7) {
          values ( \
            "0.0352483, 0.0440627, 0.0584081, 0.0813127, 0.135623, 0.282798, 0.694743", \
            "0.0352546, 0.0440595, 0.0584073, 0.0813016, 0.135625, 0.282726, 0.694689", \
            "0.0352503, 0.0440669, 0.0584154, 0.0813056, 0.135647, 0.282805, 0.694709", \
            "0.0352671, 0.0440653, 0.0584176, 0.0813082, 0.135641, 0.282714, 0.694756", \
            "0.0353384, 0.0441001, 0.0584569, 0.0813295, 0.13567, 0.282855, 0.694764", \
            "0.0353474, 0.0441244, 0.0585205, 0.0814295, 0.135783, 0.282943, 0.69482", \
            "0.0353586, 0.044188, 0.0585498, 0.0814743, 0.135809, 0.28316, 0.694824", \
            "0.0354134, 0.0442342, 0.0586109, 0.0815323, 0.135855, 0.283326, 0.694783" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (pils_power_8x7) {
          values ( \
            "0.01154029, 0.01160853, 0.01175115, 0.01196723, 0.01225396, 0.01241257, 0.01248353", \
            "0.01148258, 0.01155075, 0.01169422, 0.0119106, 0.01219746, 0.01235643, 0.01242525", \
            "0.01142746, 0.01149623, 0.01163669, 0.01184716, 0.01213432, 0.01230018, 0.01236861", \
            "0.01135269, 0.01141388, 0.01153925, 0.01172742, 0.01201142, 0.01219963, 0.01228377", \
            "0.01128283, 0.01132376, 0.01142149, 0.01155923, 0.01183401, 0.0120575, 0.01218103", \
            "0.01135801, 0.01136981, 0.01142076, 0.01152367, 0.01175545, 0.0119986, 0.01216715", \
            "0.0116174, 0.01160793, 0.0116278, 0.0116894, 0.01189197, 0.01212779, 0.01232839", \
            "0.01196481, 0.01193795, 0.01193531, 0.01197369, 0.01213489, 0.01237545, 0.01258207" );
        }
        fall_power (pils_power_8x7) {
          values ( \
            "0.01543483, 0.01542054, 0.01547554, 0.01568431, 0.01593155, 0.01609243, 0.01625804", \
            "0.01538433, 0.01536923, 0.01542263, 0.01562813, 0.01588021, 0.01604001, 0.0162127", \
            "0.01531202, 0.01529857, 0.01535046, 0.01555757, 0.01580744, 0.01596603, 0.01616194", \
            "0.01523484, 0.01522082, 0.01527605, 0.01547553, 0.01572389, 0.01588615, 0.01611877", \
            "0.01517438, 0.01515594, 0.01520049, 0.01538125, 0.01562575, 0.01580205, 0.01609687", \
            "0.01531431, 0.01526364, 0.01525492, 0.01538385, 0.0156039, 0.01580042, 0.01612614", \
            "0.01563196, 0.01554593, 0.01548864, 0.01556302, 0.01575254, 0.01595358, 0.01624543", \
            "0.0160526, 0.01593289, 0.01583049, 0.01585884, 0.01601553, 0.01621103, 0.0164649" );
        }
      }
      internal_power () {
        related_pin : "SLEEP_B";
        rise_power (pils_power_8x7) {
          values ( \
            "0.01698609, 0.01705101, 0.01719061, 0.01738998, 0.01766204, 0.01782806, 0.01790964", \
            "0.01687029, 0.01693477, 0.01707447, 0.01727472, 0.01754554, 0.01771457, 0.01779347", \
            "0.01668247, 0.01674763, 0.01688692, 0.01708514, 0.01735859, 0.01752616, 0.01760635", \
            "0.01652873, 0.01659376, 0.01673489, 0.01693262, 0.01720522, 0.01737181, 0.01745623", \
            "0.01651735, 0.01658368, 0.01671591, 0.01691767, 0.01719015, 0.01735903, 0.01743957", \
            "0.01679649, 0.01686096, 0.01700005, 0.0172012, 0.01747753, 0.01763776, 0.01772287", \
            "0.01726336, 0.01732727, 0.01746606, 0.01766045, 0.01793496, 0.01810406, 0.01819265", \
            "0.01779342, 0.01785873, 0.01799554, 0.01819289, 0.01845625, 0.01864175, 0.01872144" );
        }
        fall_power (pils_power_8x7) {
          values ( \
            "0.01627944, 0.01626466, 0.01632674, 0.01654864, 0.01679909, 0.01695283, 0.01702239", \
            "0.01615817, 0.01614432, 0.01620644, 0.01642612, 0.01667933, 0.01683073, 0.01690178", \
            "0.01589921, 0.01588386, 0.01594557, 0.01616657, 0.01641832, 0.01656858, 0.01663962", \
            "0.01562994, 0.01561549, 0.01567672, 0.01589621, 0.01614788, 0.01629898, 0.01636934", \
            "0.01549604, 0.01548041, 0.01553979, 0.01575614, 0.01600834, 0.01615915, 0.01623112", \
            "0.01567252, 0.01565642, 0.01571542, 0.01592681, 0.016176, 0.01632984, 0.01640308", \
            "0.01608661, 0.01606907, 0.01612064, 0.0163286, 0.01657818, 0.01673576, 0.01681344", \
            "0.01658746, 0.0165682, 0.0166173, 0.01681396, 0.01706391, 0.0172274, 0.01730879" );
        }
      }
    }
  }
}
