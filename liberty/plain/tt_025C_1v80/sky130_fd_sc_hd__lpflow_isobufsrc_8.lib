/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -omit sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/c -jobs 3
   Cell sky130_fd_sc_hd__lpflow_isobufsrc_8, corner tt_025C_1v80 (tt, 25 C), netlist flavour plain:
   sky130_fd_sc_hd.spice sha256 31507bac8b43c6be90aed22305dd2890428ec53135fbb3f77e6925ee058b48df
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_025C_1v80.lib. */
library (pils_plain_sky130_fd_sc_hd__lpflow_isobufsrc_8_tt_025C_1v80) {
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
  lu_table_template (pils_delay_11x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
    index_2 ("0.0005, 0.001536, 0.00471858, 0.00960704, 0.0144955, 0.02200412, 0.02951275, 0.04453, 0.090663, 0.136796, 0.2785165, 0.420237");
  }
  power_lut_template (pils_power_11x12) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
    index_2 ("0.0005, 0.001536, 0.00471858, 0.00960704, 0.0144955, 0.02200412, 0.02951275, 0.04453, 0.090663, 0.136796, 0.2785165, 0.420237");
  }
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
    area : 23.7728;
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
      value : 0.001325371;
    }
    leakage_power () {
      when : "!A&!SLEEP";
      related_pg_pin : VPWR;
      value : 0.0004899155;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPB;
      value : 0.02178082;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPWR;
      value : 0.0004449555;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPB;
      value : 0.005433731;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPWR;
      value : 0.003564126;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPB;
      value : 0.02716676;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPWR;
      value : 8.2229e-05;
    }
    cell_leakage_power : 0.01507198;
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.004111031;
      rise_capacitance : 0.004112368;
      fall_capacitance : 0.004109694;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin (SLEEP) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.01644011;
      rise_capacitance : 0.01644822;
      fall_capacitance : 0.01643199;
      max_transition : 1.5;
      isolation_cell_enable_pin : true;
    }
    pin (X) {
      direction : output;
      function : "A & !SLEEP";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      power_down_function : "!VPWR + VGND";
      max_capacitance : 0.420237;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pils_delay_11x12) {
          values ( \
            "0.0811051, 0.083518, 0.0905817, 0.100935, 0.110919, 0.125965, 0.140786, 0.170135, 0.25877, 0.346622, 0.61527, 0.883428", \
            "0.0858927, 0.0883179, 0.0953939, 0.105732, 0.115704, 0.130726, 0.145537, 0.174835, 0.26353, 0.351401, 0.62007, 0.88824", \
            "0.0971886, 0.0996116, 0.106665, 0.116932, 0.126886, 0.141817, 0.156575, 0.185793, 0.274432, 0.362341, 0.631168, 0.899408", \
            "0.110137, 0.11252, 0.119527, 0.129762, 0.139614, 0.154533, 0.169208, 0.19841, 0.286985, 0.374945, 0.643945, 0.912276", \
            "0.121751, 0.124167, 0.131192, 0.141383, 0.151282, 0.166123, 0.180814, 0.209975, 0.298498, 0.386491, 0.655565, 0.923965", \
            "0.142315, 0.144791, 0.151973, 0.162316, 0.17224, 0.187155, 0.201822, 0.230905, 0.319393, 0.407366, 0.676549, 0.945047", \
            "0.157736, 0.160291, 0.167669, 0.178158, 0.188204, 0.203115, 0.217827, 0.24686, 0.335327, 0.423273, 0.692482, 0.961034", \
            "0.182834, 0.185594, 0.193385, 0.204269, 0.214517, 0.229634, 0.2444, 0.273475, 0.361851, 0.449769, 0.718954, 0.987552", \
            "0.199476, 0.202393, 0.210646, 0.221988, 0.232536, 0.247902, 0.262774, 0.291881, 0.380141, 0.468031, 0.737195, 1.00581", \
            "0.220608, 0.223993, 0.233308, 0.245761, 0.257003, 0.273072, 0.288337, 0.317761, 0.405959, 0.493736, 0.762757, 1.03138", \
            "0.228097, 0.23191, 0.242265, 0.255807, 0.267837, 0.284717, 0.300502, 0.330439, 0.418753, 0.50641, 0.775312, 1.04391" );
        }
        rise_transition (pils_delay_11x12) {
          values ( \
            "0.0256102, 0.0282092, 0.0362659, 0.0486816, 0.0612261, 0.080537, 0.099979, 0.138942, 0.258768, 0.378411, 0.746095, 1.11391", \
            "0.0256008, 0.0282078, 0.0362606, 0.0486655, 0.0612403, 0.0805436, 0.0999922, 0.138931, 0.258779, 0.378434, 0.74615, 1.11393", \
            "0.0256004, 0.0282087, 0.0362592, 0.0486869, 0.0612558, 0.0805678, 0.0999716, 0.138947, 0.258787, 0.378418, 0.746135, 1.11393", \
            "0.0256468, 0.0282557, 0.0363011, 0.048763, 0.061242, 0.0805694, 0.100009, 0.138936, 0.258786, 0.37841, 0.746144, 1.11392", \
            "0.0258892, 0.0284399, 0.0364645, 0.0488265, 0.0613526, 0.0806473, 0.100021, 0.138964, 0.258795, 0.378334, 0.746126, 1.11394", \
            "0.0268775, 0.0294528, 0.0373221, 0.0495404, 0.061905, 0.0810455, 0.100224, 0.139102, 0.258811, 0.378462, 0.746166, 1.11394", \
            "0.0279234, 0.0304499, 0.0382152, 0.0503393, 0.0625736, 0.0815564, 0.100674, 0.13933, 0.258859, 0.378448, 0.74613, 1.11393", \
            "0.0305951, 0.032997, 0.040536, 0.0522457, 0.0641993, 0.0827964, 0.101674, 0.139958, 0.259059, 0.378669, 0.746193, 1.11395", \
            "0.0335087, 0.0358349, 0.0431045, 0.0544771, 0.0661324, 0.0842965, 0.102904, 0.140706, 0.259359, 0.378682, 0.746343, 1.11399", \
            "0.040281, 0.042451, 0.0493603, 0.0601431, 0.0711101, 0.0884695, 0.106297, 0.142999, 0.260025, 0.379233, 0.746554, 1.1142", \
            "0.046684, 0.0487965, 0.0554672, 0.0660098, 0.0765554, 0.0932229, 0.110408, 0.145939, 0.261, 0.379708, 0.746711, 1.11431" );
        }
        cell_fall (pils_delay_11x12) {
          values ( \
            "0.104538, 0.105637, 0.108748, 0.112962, 0.116729, 0.121935, 0.126703, 0.135327, 0.158239, 0.178815, 0.237736, 0.29506", \
            "0.109933, 0.111038, 0.114146, 0.118362, 0.12213, 0.127344, 0.132103, 0.140736, 0.163653, 0.184223, 0.243153, 0.300481", \
            "0.123133, 0.124232, 0.127336, 0.131548, 0.135318, 0.140542, 0.145299, 0.153927, 0.176853, 0.197436, 0.256352, 0.313681", \
            "0.138931, 0.140032, 0.143143, 0.147359, 0.151118, 0.156339, 0.161093, 0.169725, 0.192669, 0.213227, 0.272175, 0.329506", \
            "0.154995, 0.156096, 0.159194, 0.163404, 0.167165, 0.172395, 0.177151, 0.185799, 0.208737, 0.229331, 0.288274, 0.345603", \
            "0.192144, 0.193243, 0.196353, 0.200563, 0.204339, 0.209585, 0.214364, 0.223023, 0.246013, 0.266612, 0.325585, 0.382927", \
            "0.227337, 0.22851, 0.231765, 0.236163, 0.240052, 0.245416, 0.250271, 0.259032, 0.282147, 0.302806, 0.361806, 0.419149", \
            "0.295802, 0.297161, 0.300903, 0.305938, 0.310371, 0.316379, 0.321782, 0.331327, 0.355771, 0.377048, 0.436565, 0.493878", \
            "0.3534, 0.354894, 0.359051, 0.364661, 0.369561, 0.376237, 0.382127, 0.392491, 0.418337, 0.440306, 0.500712, 0.558344", \
            "0.464021, 0.465788, 0.470735, 0.477367, 0.483193, 0.49109, 0.498057, 0.510178, 0.539351, 0.563078, 0.625478, 0.683465", \
            "0.557428, 0.559397, 0.564936, 0.572374, 0.578931, 0.587791, 0.59563, 0.609216, 0.641551, 0.667107, 0.731873, 0.790387" );
        }
        fall_transition (pils_delay_11x12) {
          values ( \
            "0.0189726, 0.0198811, 0.0224062, 0.025762, 0.0288375, 0.0331802, 0.0372322, 0.0450567, 0.06783, 0.0905116, 0.16178, 0.234942", \
            "0.0189641, 0.0198806, 0.0223831, 0.0257764, 0.0288366, 0.0331799, 0.0372612, 0.0450661, 0.067899, 0.0904727, 0.161754, 0.2351", \
            "0.01897, 0.019887, 0.0224125, 0.0257691, 0.0288499, 0.0331758, 0.037263, 0.0450749, 0.0678594, 0.0905045, 0.161754, 0.235104", \
            "0.0189864, 0.0199032, 0.0224313, 0.0258035, 0.0288717, 0.0332075, 0.0372879, 0.045101, 0.067868, 0.0905276, 0.161785, 0.235041", \
            "0.0190112, 0.0199114, 0.0224529, 0.0258147, 0.0288859, 0.0332241, 0.037284, 0.0450973, 0.0678428, 0.0905197, 0.161751, 0.235118", \
            "0.0192928, 0.0201955, 0.0227388, 0.0260835, 0.0291524, 0.033466, 0.0375172, 0.0452801, 0.0679967, 0.0905513, 0.16181, 0.235021", \
            "0.0212019, 0.0220927, 0.0246145, 0.0278858, 0.0308301, 0.034983, 0.0388887, 0.0464198, 0.0686758, 0.0910115, 0.161952, 0.235225", \
            "0.0261523, 0.0272001, 0.0300329, 0.0336166, 0.0366541, 0.0408524, 0.0446974, 0.0520646, 0.0732923, 0.0948241, 0.163834, 0.236087", \
            "0.0304085, 0.0315977, 0.0347962, 0.0387262, 0.0420372, 0.0464573, 0.0503863, 0.0576755, 0.0783639, 0.0991226, 0.166787, 0.238073", \
            "0.0386905, 0.0401186, 0.0439665, 0.0486759, 0.0525312, 0.0576476, 0.0620311, 0.0695172, 0.0897198, 0.109162, 0.173188, 0.242442", \
            "0.0454662, 0.0470763, 0.0514292, 0.0568437, 0.0612449, 0.0669347, 0.071701, 0.0799613, 0.100279, 0.119036, 0.180138, 0.247134" );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (pils_delay_11x12) {
          values ( \
            "0.0256263, 0.0280196, 0.0351397, 0.0456546, 0.0557788, 0.0709793, 0.0858175, 0.115053, 0.203268, 0.29086, 0.559162, 0.827199", \
            "0.0301317, 0.0323451, 0.0390307, 0.0492066, 0.0591899, 0.07432, 0.0892345, 0.118681, 0.207438, 0.295307, 0.563984, 0.832178", \
            "0.0428205, 0.045064, 0.051255, 0.0608543, 0.0705379, 0.0853672, 0.100116, 0.12944, 0.218324, 0.306476, 0.57571, 0.844153", \
            "0.0539969, 0.057024, 0.0652556, 0.0757015, 0.0850694, 0.0996198, 0.114166, 0.143264, 0.231938, 0.320102, 0.589579, 0.858216", \
            "0.0634034, 0.0669882, 0.0766821, 0.0892025, 0.0999661, 0.114364, 0.128729, 0.157658, 0.246041, 0.334129, 0.603642, 0.872387", \
            "0.0813668, 0.0860338, 0.0985835, 0.114736, 0.128506, 0.146869, 0.162989, 0.19167, 0.279493, 0.367301, 0.636611, 0.905416", \
            "0.0966549, 0.102131, 0.117033, 0.13618, 0.152518, 0.174145, 0.193105, 0.225915, 0.313563, 0.401081, 0.670038, 0.938761", \
            "0.127405, 0.134248, 0.152993, 0.177452, 0.198597, 0.226481, 0.250968, 0.292989, 0.393183, 0.480078, 0.748124, 1.01648", \
            "0.155029, 0.162896, 0.184516, 0.212991, 0.237642, 0.270663, 0.299501, 0.349297, 0.46738, 0.559939, 0.827056, 1.09497", \
            "0.213714, 0.22324, 0.249555, 0.28472, 0.315451, 0.356979, 0.393833, 0.457709, 0.609793, 0.728014, 1.01073, 1.27748", \
            "0.268779, 0.279502, 0.309343, 0.349202, 0.38444, 0.432333, 0.475071, 0.549873, 0.729371, 0.869187, 1.19429, 1.46145" );
        }
        rise_transition (pils_delay_11x12) {
          values ( \
            "0.0230285, 0.0258604, 0.0344122, 0.0474697, 0.0603068, 0.0800619, 0.0996523, 0.138841, 0.258767, 0.378434, 0.746131, 1.11393", \
            "0.0227252, 0.0255863, 0.0342115, 0.0472937, 0.0602025, 0.0799565, 0.0996523, 0.138823, 0.258783, 0.378423, 0.746156, 1.11392", \
            "0.0258954, 0.0281009, 0.0352925, 0.0471758, 0.0598535, 0.0797972, 0.0995281, 0.138779, 0.258731, 0.378389, 0.746141, 1.11393", \
            "0.034076, 0.0355724, 0.0412221, 0.0513737, 0.0623358, 0.0805154, 0.0993168, 0.138646, 0.258781, 0.378341, 0.746137, 1.11392", \
            "0.0370662, 0.0403018, 0.049107, 0.0577901, 0.0675654, 0.0840935, 0.101684, 0.13883, 0.25873, 0.378356, 0.746148, 1.11392", \
            "0.0461426, 0.0496424, 0.0595211, 0.0727331, 0.0840243, 0.0976451, 0.112765, 0.145739, 0.258675, 0.378442, 0.746153, 1.11394", \
            "0.054612, 0.0586948, 0.0698319, 0.0843519, 0.0970607, 0.114207, 0.12835, 0.157742, 0.262681, 0.378348, 0.746126, 1.11391", \
            "0.0710282, 0.0761991, 0.0902823, 0.108339, 0.123541, 0.144141, 0.162145, 0.194371, 0.28541, 0.389485, 0.746147, 1.11396", \
            "0.0848625, 0.0908876, 0.107346, 0.128678, 0.146626, 0.170383, 0.191154, 0.227366, 0.318323, 0.412986, 0.748795, 1.11395", \
            "0.112495, 0.119852, 0.140187, 0.166977, 0.190106, 0.220543, 0.24717, 0.292837, 0.402171, 0.49091, 0.786315, 1.12345", \
            "0.137818, 0.145938, 0.168722, 0.199293, 0.22596, 0.262181, 0.293755, 0.347951, 0.475244, 0.575891, 0.850423, 1.16174" );
        }
        cell_fall (pils_delay_11x12) {
          values ( \
            "0.00978419, 0.0103123, 0.0118656, 0.0140922, 0.016218, 0.0193794, 0.0224957, 0.0286304, 0.0473028, 0.0658705, 0.1228, 0.179679", \
            "0.013211, 0.014004, 0.0161315, 0.0188037, 0.0209861, 0.0241807, 0.0273259, 0.0335216, 0.0522683, 0.0708273, 0.12779, 0.184713", \
            "0.016827, 0.0180965, 0.0214765, 0.0257404, 0.0293167, 0.0339865, 0.0380048, 0.0448499, 0.0635687, 0.0822275, 0.139235, 0.196138", \
            "0.0185683, 0.0202225, 0.0246958, 0.0303661, 0.0351002, 0.0412978, 0.0466475, 0.0556769, 0.0768079, 0.0953761, 0.152381, 0.209309", \
            "0.0191123, 0.0211122, 0.0264925, 0.0333107, 0.0390538, 0.046565, 0.052999, 0.0638606, 0.08914, 0.108705, 0.16561, 0.222483", \
            "0.0181216, 0.0207684, 0.0278976, 0.0369221, 0.0445149, 0.0544258, 0.0629705, 0.077435, 0.110723, 0.136096, 0.196229, 0.252992", \
            "0.0153143, 0.0185423, 0.0271297, 0.0379679, 0.0471626, 0.0590561, 0.0693231, 0.0867904, 0.12687, 0.157392, 0.226923, 0.28382", \
            "0.00530779, 0.00956868, 0.0209757, 0.0354039, 0.047485, 0.0633249, 0.0769989, 0.100048, 0.153302, 0.193685, 0.284728, 0.353549", \
            "-0.0074673, -0.0023084, 0.0114297, 0.0288385, 0.0434624, 0.0624607, 0.0789587, 0.106831, 0.170971, 0.219419, 0.328839, 0.410997", \
            "-0.042192, -0.0354436, -0.0173046, 0.00569502, 0.0251074, 0.050294, 0.072139, 0.10911, 0.194205, 0.258355, 0.402875, 0.510837", \
            "-0.0807945, -0.0727391, -0.0510185, -0.0235757, -0.000310246, 0.0300461, 0.0563895, 0.100849, 0.203372, 0.280847, 0.45482, 0.58456" );
        }
        fall_transition (pils_delay_11x12) {
          values ( \
            "0.00369961, 0.00421314, 0.00590747, 0.00850603, 0.0111047, 0.0150816, 0.0190663, 0.0270122, 0.0514332, 0.0758628, 0.150799, 0.225751", \
            "0.00588075, 0.00639333, 0.00773086, 0.00963872, 0.0117973, 0.0153616, 0.0191164, 0.0270069, 0.0514088, 0.0758757, 0.150832, 0.225798", \
            "0.0100375, 0.0107882, 0.0128317, 0.0154863, 0.0178138, 0.0209749, 0.0237362, 0.0299223, 0.0519033, 0.0758639, 0.150815, 0.225733", \
            "0.0142141, 0.0152184, 0.0178686, 0.0212242, 0.0241321, 0.0279994, 0.0314723, 0.0375176, 0.0560578, 0.0776267, 0.150889, 0.225836", \
            "0.0179734, 0.0191859, 0.0223866, 0.0263956, 0.0297505, 0.0343016, 0.0382785, 0.0452601, 0.0628792, 0.082267, 0.151223, 0.225714", \
            "0.0256579, 0.0272854, 0.0315532, 0.0368585, 0.0412721, 0.0470948, 0.0521248, 0.0609366, 0.0818366, 0.0988606, 0.158806, 0.22767", \
            "0.032594, 0.0345693, 0.0397293, 0.0461104, 0.0513834, 0.0583907, 0.0643499, 0.0746187, 0.0992432, 0.118555, 0.172272, 0.235265", \
            "0.0470606, 0.0496872, 0.0565413, 0.0649461, 0.0719385, 0.0811012, 0.0889106, 0.102231, 0.133236, 0.157649, 0.215294, 0.267706", \
            "0.0602646, 0.063422, 0.0716548, 0.0818586, 0.0902889, 0.101198, 0.110572, 0.126345, 0.163373, 0.191831, 0.258589, 0.311371", \
            "0.0883131, 0.0923814, 0.103207, 0.116639, 0.127839, 0.142246, 0.154589, 0.175337, 0.223373, 0.259943, 0.344937, 0.410821", \
            "0.114208, 0.119085, 0.131877, 0.148118, 0.161567, 0.178967, 0.193725, 0.218716, 0.275825, 0.319679, 0.419908, 0.49713" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_11x12) {
          values ( \
            "0.05836943, 0.05850839, 0.05887623, 0.05933059, 0.05971984, 0.06022954, 0.06064934, 0.0614025, 0.0627505, 0.06333781, 0.06397886, 0.06420554", \
            "0.05817145, 0.05831467, 0.05867882, 0.05913403, 0.05951376, 0.06000801, 0.06042019, 0.06113306, 0.06250851, 0.06311468, 0.0637857, 0.06401724", \
            "0.05781661, 0.05795179, 0.05828808, 0.05869224, 0.05902434, 0.05943926, 0.05978403, 0.06042409, 0.06177238, 0.06243311, 0.06324298, 0.06353875", \
            "0.05741174, 0.05753012, 0.05781662, 0.05816746, 0.05844458, 0.05880838, 0.05910323, 0.05968346, 0.06099892, 0.06171996, 0.06267272, 0.06305609", \
            "0.05711034, 0.05721951, 0.0574822, 0.05779758, 0.05805194, 0.0583708, 0.05864132, 0.05920117, 0.06046432, 0.0611993, 0.06223559, 0.0626816", \
            "0.05671906, 0.05681406, 0.05705446, 0.05731322, 0.05752866, 0.05780996, 0.05805068, 0.05851099, 0.05973006, 0.06045908, 0.06158534, 0.06212015", \
            "0.05655256, 0.05665356, 0.05688951, 0.05713701, 0.05732418, 0.05754683, 0.05774702, 0.058149, 0.05931396, 0.06003441, 0.06119242, 0.06177809", \
            "0.05645874, 0.05656087, 0.05678014, 0.05702255, 0.05720802, 0.05744749, 0.05766031, 0.05801642, 0.05892197, 0.05963147, 0.0607965, 0.06143479", \
            "0.05663188, 0.05672935, 0.05694134, 0.05716714, 0.05733697, 0.05753484, 0.05770468, 0.05799801, 0.05898979, 0.05957074, 0.06074862, 0.06141047", \
            "0.05743246, 0.05752374, 0.05772275, 0.05794992, 0.05811131, 0.05829267, 0.05843306, 0.05859933, 0.05953574, 0.06018819, 0.06122259, 0.06189622", \
            "0.05855684, 0.05863732, 0.05881978, 0.05902397, 0.05918691, 0.05937651, 0.05951226, 0.05971939, 0.06046025, 0.06109858, 0.06216535, 0.06281064" );
        }
        fall_power (pils_power_11x12) {
          values ( \
            "0.05758046, 0.05769359, 0.05799773, 0.05836033, 0.05865432, 0.05900032, 0.05925118, 0.05959585, 0.06010616, 0.06032699, 0.06055642, 0.06063632", \
            "0.05724323, 0.05735134, 0.05764992, 0.0580232, 0.05831534, 0.05865387, 0.05891149, 0.05926294, 0.05977896, 0.05998816, 0.06022171, 0.06030065", \
            "0.05678151, 0.05688224, 0.05717445, 0.05754233, 0.05782241, 0.05817271, 0.0584329, 0.05878203, 0.05931312, 0.05954095, 0.05977405, 0.05985463", \
            "0.05646241, 0.05655851, 0.05683133, 0.05718039, 0.05746369, 0.05780504, 0.05807423, 0.05843531, 0.05899722, 0.05923595, 0.05950646, 0.0596", \
            "0.0561815, 0.05628269, 0.05654242, 0.05687466, 0.05715503, 0.05749967, 0.05776962, 0.05814292, 0.05875418, 0.05902087, 0.05932867, 0.05943926", \
            "0.05572, 0.05579599, 0.05603591, 0.05636058, 0.05662369, 0.05696423, 0.05723759, 0.05765386, 0.05835592, 0.05869547, 0.05909341, 0.05924841", \
            "0.05554403, 0.05561804, 0.05582371, 0.05611265, 0.05636211, 0.05667895, 0.05695235, 0.05737389, 0.05812669, 0.05850652, 0.05898532, 0.0591743", \
            "0.05567622, 0.0557236, 0.05586038, 0.05607677, 0.05627513, 0.05655244, 0.05679902, 0.05720948, 0.05799214, 0.05843047, 0.05901697, 0.05926717", \
            "0.05609346, 0.05612253, 0.05621579, 0.05636726, 0.05652308, 0.05676363, 0.05696878, 0.05734277, 0.05811995, 0.05858043, 0.05922819, 0.05949873", \
            "0.0575498, 0.05755056, 0.0575439, 0.05757799, 0.05765885, 0.05779133, 0.05794224, 0.05822244, 0.05889647, 0.05934881, 0.06005758, 0.06038435", \
            "0.05931042, 0.05927038, 0.05919959, 0.05914564, 0.05912894, 0.05917617, 0.05925555, 0.05944774, 0.06000147, 0.06041752, 0.06114753, 0.06150067" );
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power (pils_power_11x12) {
          values ( \
            "0.04416964, 0.04451876, 0.04539696, 0.04636319, 0.04704704, 0.04775104, 0.04821572, 0.04888249, 0.04985984, 0.05021655, 0.05055866, 0.05067791", \
            "0.04318553, 0.04340565, 0.04396927, 0.04467123, 0.04524089, 0.04593376, 0.04646561, 0.04732363, 0.04878828, 0.04941205, 0.05011022, 0.05036273", \
            "0.04276567, 0.04287006, 0.04316917, 0.04356162, 0.043906, 0.04436593, 0.04475995, 0.04551322, 0.04715185, 0.04804522, 0.04923409, 0.04972317", \
            "0.04284045, 0.04289592, 0.04305072, 0.04327323, 0.0434861, 0.04378835, 0.04405444, 0.04461957, 0.04608747, 0.04699901, 0.04843584, 0.04910391", \
            "0.04307689, 0.04309542, 0.04316389, 0.04328284, 0.04340871, 0.04360022, 0.04377944, 0.04421658, 0.04546564, 0.04631625, 0.04780489, 0.04857503", \
            "0.04378064, 0.04376033, 0.04373479, 0.04370708, 0.0436887, 0.0437056, 0.04376553, 0.04396273, 0.04481381, 0.04547072, 0.04681092, 0.04766105", \
            "0.04459597, 0.04454954, 0.04444085, 0.04434887, 0.04426693, 0.04417681, 0.04410052, 0.04413078, 0.04468052, 0.04514561, 0.04622958, 0.0470354", \
            "0.04678209, 0.04667284, 0.04639433, 0.04609994, 0.04589734, 0.04566378, 0.04548787, 0.04513536, 0.04506598, 0.04521425, 0.04571312, 0.04627166", \
            "0.04922832, 0.04905055, 0.04861854, 0.0481548, 0.04779929, 0.04738381, 0.04705466, 0.04668277, 0.04599146, 0.0458479, 0.04583431, 0.04611484", \
            "0.05543173, 0.05510139, 0.0542987, 0.0534471, 0.05280273, 0.05204895, 0.0514455, 0.05060598, 0.049175, 0.04831452, 0.04722724, 0.04688036", \
            "0.06209492, 0.0616261, 0.06048699, 0.05922139, 0.05830118, 0.05721373, 0.05636986, 0.05515532, 0.05296061, 0.05167274, 0.04947751, 0.04852088" );
        }
        fall_power (pils_power_11x12) {
          values ( \
            "-0.01311391, -0.01265729, -0.01161417, -0.01065338, -0.0101126, -0.009627093, -0.009328787, -0.008992145, -0.008616134, -0.008486423, -0.008354693, -0.008310185", \
            "-0.0147499, -0.01432687, -0.01325839, -0.01207273, -0.01128015, -0.01048504, -0.009990019, -0.009404146, -0.008673971, -0.008402225, -0.008112675, -0.008013493", \
            "-0.01640785, -0.01611072, -0.015236, -0.0141384, -0.01326435, -0.01225205, -0.01152771, -0.01058627, -0.009324846, -0.008809667, -0.008236768, -0.008029448", \
            "-0.01707288, -0.01685862, -0.01624141, -0.01535366, -0.01457129, -0.01357613, -0.01280944, -0.01171305, -0.01006123, -0.009348507, -0.008507734, -0.008199429", \
            "-0.01724233, -0.01709323, -0.01663643, -0.01596109, -0.01531812, -0.01443613, -0.01370846, -0.01258176, -0.01070751, -0.009842798, -0.008782862, -0.008383847", \
            "-0.01693603, -0.01689383, -0.01672729, -0.01637646, -0.01600623, -0.01541396, -0.01483463, -0.01382296, -0.01185011, -0.01079158, -0.009367684, -0.008803552", \
            "-0.01623357, -0.01625937, -0.01625743, -0.01615409, -0.01598382, -0.01561279, -0.01521616, -0.01443734, -0.01262982, -0.01150512, -0.009870617, -0.009165771", \
            "-0.01405024, -0.0141865, -0.01450065, -0.01476603, -0.01488328, -0.01491958, -0.01485752, -0.01457493, -0.01343185, -0.01245698, -0.01068826, -0.00981824", \
            "-0.01149608, -0.01172262, -0.01224292, -0.01279533, -0.01315591, -0.01349163, -0.01368154, -0.01379624, -0.01336565, -0.01269842, -0.01112988, -0.01022087", \
            "-0.004954079, -0.005304415, -0.006215044, -0.007273015, -0.008064844, -0.008960283, -0.009611786, -0.01047303, -0.01151521, -0.01167528, -0.01108027, -0.01041593", \
            "0.002028681, 0.001577436, 0.0003710092, -0.001076065, -0.002210034, -0.003554744, -0.004593643, -0.006083249, -0.00841186, -0.009370616, -0.009995571, -0.009814887" );
        }
      }
    }
  }
}
