/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -omit sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/c -jobs 3
   Cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2, corner tt_100C_1v80 (tt, 100 C), netlist flavour plain:
   sky130_fd_sc_hd.spice sha256 c4a5e73005ba6d1cad092ee61db87ed08685cc7cf318eec529be1bafa8f56dec
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_100C_1v80.lib. */
library (pils_plain_sky130_fd_sc_hd__lpflow_clkinvkapwr_2_tt_100C_1v80) {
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
      value : 0.01106437;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPB;
      value : 1.505737e-07;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPWR;
      value : 0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : KAPWR;
      value : 0.030555;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPB;
      value : 0.008149441;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPWR;
      value : 0;
    }
    cell_leakage_power : 0.02488448;
    pin (A) {
      direction : input;
      related_power_pin : KAPWR;
      related_ground_pin : VGND;
      input_signal_level : KAPWR;
      capacitance : 0.00467626;
      rise_capacitance : 0.004678062;
      fall_capacitance : 0.004674458;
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
            "0.0114019, 0.0141542, 0.0180574, 0.0217829, 0.0327795, 0.0435796, 0.0760857, 0.108358, 0.206444, 0.304515, 0.60287, 0.901208", \
            "0.0160642, 0.0194304, 0.0231821, 0.0268913, 0.0378852, 0.0487463, 0.0812451, 0.11367, 0.211822, 0.309937, 0.60828, 0.906632", \
            "0.0219853, 0.0272776, 0.0334518, 0.038458, 0.0502022, 0.0610315, 0.0935923, 0.125982, 0.224244, 0.322381, 0.620786, 0.919141", \
            "0.0264575, 0.033387, 0.0415199, 0.0481077, 0.0635456, 0.0754296, 0.107952, 0.140395, 0.238627, 0.336789, 0.635196, 0.933563", \
            "0.0299136, 0.038098, 0.0478205, 0.0557152, 0.074263, 0.0885446, 0.122393, 0.1548, 0.253042, 0.351184, 0.649625, 0.947987", \
            "0.036089, 0.0464701, 0.058984, 0.0692834, 0.0936826, 0.112471, 0.155208, 0.188328, 0.286368, 0.384502, 0.682909, 0.981277", \
            "0.0410245, 0.0530638, 0.0676832, 0.0798345, 0.108876, 0.131522, 0.182635, 0.221251, 0.319916, 0.417937, 0.716256, 1.0146", \
            "0.0500782, 0.0650697, 0.0833844, 0.098748, 0.136027, 0.165466, 0.232768, 0.283548, 0.397477, 0.4953, 0.793335, 1.09159", \
            "0.0573519, 0.0746743, 0.0958761, 0.113736, 0.157321, 0.192073, 0.272406, 0.333383, 0.469606, 0.572976, 0.870659, 1.16875", \
            "0.0709018, 0.0922407, 0.118657, 0.141027, 0.195593, 0.239639, 0.343218, 0.42318, 0.602632, 0.736846, 1.04953, 1.34713", \
            "0.0821518, 0.106506, 0.13694, 0.162621, 0.225987, 0.277225, 0.398699, 0.493533, 0.708518, 0.869631, 1.22868, 1.52608" );
        }
        rise_transition (pils_delay_11x12) {
          values ( \
            "0.00619251, 0.00952238, 0.0146077, 0.0196796, 0.0350837, 0.0504869, 0.0972946, 0.14404, 0.285849, 0.427705, 0.859224, 1.2908", \
            "0.00912046, 0.0111399, 0.0152348, 0.0197917, 0.0350949, 0.0504492, 0.0972769, 0.144046, 0.285841, 0.427728, 0.859229, 1.29081", \
            "0.0145367, 0.0181671, 0.0224863, 0.0254706, 0.0374687, 0.0512787, 0.0972149, 0.143972, 0.285909, 0.427686, 0.859217, 1.29081", \
            "0.0193106, 0.0239174, 0.0293598, 0.0338754, 0.0445242, 0.0561563, 0.0980091, 0.144027, 0.285816, 0.427685, 0.859205, 1.29081", \
            "0.0234019, 0.0289648, 0.0354292, 0.0406597, 0.0534161, 0.0635624, 0.101515, 0.144867, 0.285886, 0.427712, 0.859201, 1.29081", \
            "0.0316289, 0.0387423, 0.0473209, 0.0542708, 0.0704222, 0.0831612, 0.116027, 0.153891, 0.286178, 0.427744, 0.859238, 1.2908", \
            "0.0388271, 0.0472207, 0.0572897, 0.0656715, 0.084935, 0.100098, 0.13486, 0.168301, 0.290874, 0.427761, 0.859208, 1.29079", \
            "0.0537934, 0.0642321, 0.0770636, 0.087805, 0.113552, 0.133284, 0.17748, 0.211657, 0.316434, 0.439667, 0.859256, 1.29082", \
            "0.0673488, 0.079445, 0.0942813, 0.106821, 0.137342, 0.160857, 0.214153, 0.254303, 0.353886, 0.465406, 0.861441, 1.29081", \
            "0.0968638, 0.111113, 0.12982, 0.145494, 0.184166, 0.214852, 0.285023, 0.337854, 0.456437, 0.553255, 0.900278, 1.29882", \
            "0.124595, 0.140617, 0.161748, 0.180091, 0.224813, 0.260713, 0.344854, 0.408467, 0.549569, 0.657297, 0.969845, 1.33793" );
        }
        cell_fall (pils_delay_11x12) {
          values ( \
            "0.0139067, 0.0175313, 0.0226626, 0.0275236, 0.041545, 0.0551303, 0.0958338, 0.136325, 0.259126, 0.381876, 0.755082, 1.12808", \
            "0.0177252, 0.0213058, 0.026317, 0.0311733, 0.0453883, 0.0591451, 0.100161, 0.140712, 0.263649, 0.386436, 0.759694, 1.13271", \
            "0.0230367, 0.0285473, 0.0353242, 0.0409734, 0.055259, 0.0690747, 0.110246, 0.15097, 0.274119, 0.397002, 0.770349, 1.14338", \
            "0.0266175, 0.0336478, 0.042297, 0.0495029, 0.0669972, 0.0810809, 0.122223, 0.16302, 0.286284, 0.409218, 0.78262, 1.15573", \
            "0.0290136, 0.0372241, 0.0473654, 0.0559293, 0.0765451, 0.0930022, 0.134487, 0.175202, 0.298477, 0.421452, 0.794937, 1.16806", \
            "0.0325111, 0.0428682, 0.0557144, 0.0664999, 0.092882, 0.113993, 0.163127, 0.203857, 0.326939, 0.449901, 0.823413, 1.19658", \
            "0.0345892, 0.0466404, 0.0615305, 0.0741293, 0.105044, 0.129817, 0.187896, 0.233015, 0.35586, 0.478717, 0.852191, 1.22538", \
            "0.0370614, 0.0520625, 0.0706544, 0.086398, 0.125237, 0.15664, 0.230966, 0.288861, 0.423149, 0.545591, 0.918693, 1.29184", \
            "0.0377786, 0.0551239, 0.0765676, 0.0947264, 0.139652, 0.176199, 0.263235, 0.331386, 0.488568, 0.613131, 0.985529, 1.35848", \
            "0.0364132, 0.0577747, 0.0842946, 0.106907, 0.16267, 0.208129, 0.317472, 0.404089, 0.605481, 0.760796, 1.14077, 1.51288", \
            "0.0329046, 0.0573038, 0.0876389, 0.11365, 0.177942, 0.230431, 0.356838, 0.457743, 0.694123, 0.877312, 1.29749, 1.66835" );
        }
        fall_transition (pils_delay_11x12) {
          values ( \
            "0.00624687, 0.0100895, 0.0159213, 0.0217622, 0.039559, 0.0573111, 0.111368, 0.165366, 0.329216, 0.493202, 0.991759, 1.49041", \
            "0.00755061, 0.0106271, 0.0159647, 0.0217666, 0.0395574, 0.057334, 0.111486, 0.165497, 0.329343, 0.493157, 0.991755, 1.49042", \
            "0.012535, 0.0165316, 0.0213609, 0.0255513, 0.0406753, 0.0574677, 0.111356, 0.16557, 0.32933, 0.493212, 0.991736, 1.4904", \
            "0.0169155, 0.0221259, 0.0283279, 0.033417, 0.0465318, 0.0610538, 0.111556, 0.165423, 0.32932, 0.493163, 0.991741, 1.49042", \
            "0.0206997, 0.0268782, 0.0341905, 0.0402122, 0.0548006, 0.067607, 0.113986, 0.165507, 0.329361, 0.493203, 0.991759, 1.49042", \
            "0.0283238, 0.0361765, 0.0455446, 0.0532497, 0.0717842, 0.0865445, 0.126409, 0.172298, 0.32939, 0.493208, 0.991784, 1.4904", \
            "0.0352714, 0.0443088, 0.0552299, 0.0642972, 0.0860273, 0.103354, 0.144218, 0.185372, 0.331763, 0.493229, 0.991782, 1.4904", \
            "0.0498838, 0.0610614, 0.0746582, 0.086063, 0.113686, 0.13566, 0.186825, 0.227286, 0.354046, 0.500702, 0.991806, 1.49043", \
            "0.063503, 0.0762976, 0.0919288, 0.104976, 0.137197, 0.162893, 0.222888, 0.269923, 0.389283, 0.523512, 0.992042, 1.49042", \
            "0.0928223, 0.10824, 0.127609, 0.143846, 0.183662, 0.215913, 0.292244, 0.35194, 0.490726, 0.606645, 1.0224, 1.49316", \
            "0.120791, 0.138203, 0.160248, 0.178736, 0.224706, 0.261887, 0.350754, 0.420739, 0.583299, 0.710139, 1.08617, 1.52412" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_11x12) {
          values ( \
            "0.01227709, 0.01261128, 0.01291055, 0.01307657, 0.01328722, 0.01335735, 0.01340153, 0.01348227, 0.01360503, 0.01363087, 0.01365816, 0.01366683", \
            "0.01213559, 0.01232728, 0.01255687, 0.01272414, 0.01300719, 0.0131333, 0.01327441, 0.01338778, 0.01355027, 0.01359184, 0.01363499, 0.01364884", \
            "0.01223122, 0.01229242, 0.01239663, 0.01248295, 0.01269085, 0.01283383, 0.01305104, 0.01322656, 0.01345103, 0.01352119, 0.01359786, 0.01362434", \
            "0.01247458, 0.01246245, 0.01248305, 0.01251989, 0.01262618, 0.01270226, 0.01293279, 0.01306365, 0.01336231, 0.0134569, 0.01355836, 0.01359019", \
            "0.01277898, 0.01270948, 0.01266402, 0.01265803, 0.01268558, 0.01271926, 0.01281474, 0.01299226, 0.01329996, 0.01340495, 0.01352205, 0.01356287", \
            "0.01359096, 0.01341742, 0.01326027, 0.01316672, 0.01303792, 0.01299493, 0.01292692, 0.01294164, 0.01323183, 0.01334352, 0.01346439, 0.0135162", \
            "0.01447922, 0.01422347, 0.01397966, 0.01380846, 0.0135264, 0.01341923, 0.0131812, 0.01307324, 0.0132573, 0.01333433, 0.01343368, 0.0134805", \
            "0.01668998, 0.01628187, 0.01585972, 0.01555388, 0.01498133, 0.0146355, 0.0140931, 0.01372489, 0.01353773, 0.01349337, 0.01349454, 0.0135143", \
            "0.01899599, 0.01847869, 0.01790494, 0.01749382, 0.01665759, 0.01612982, 0.01517007, 0.01474389, 0.01408172, 0.01387474, 0.01368352, 0.01363288", \
            "0.02449749, 0.02378618, 0.02296766, 0.02233198, 0.02098387, 0.02008715, 0.01838761, 0.0174782, 0.01609431, 0.01533056, 0.01449893, 0.01420241", \
            "0.03011243, 0.02926624, 0.02826184, 0.02745603, 0.02567991, 0.02445238, 0.02214273, 0.02076168, 0.01855864, 0.01736164, 0.01573002, 0.01509113" );
        }
        fall_power (pils_power_11x12) {
          values ( \
            "-0.006140523, -0.005695402, -0.005239547, -0.004957692, -0.004545132, -0.004374334, -0.004188603, -0.004123311, -0.004055856, -0.00403663, -0.004011916, -0.004003836", \
            "-0.006661719, -0.006338261, -0.005938499, -0.005630306, -0.005065945, -0.004781396, -0.004420065, -0.004283462, -0.004141854, -0.004089351, -0.004040082, -0.004021196", \
            "-0.006824545, -0.006675473, -0.006449177, -0.006236566, -0.005720233, -0.00537574, -0.00483896, -0.004593994, -0.004314406, -0.004207181, -0.004099343, -0.00405995", \
            "-0.006690102, -0.006632597, -0.006519966, -0.006398131, -0.006033437, -0.005732887, -0.005165057, -0.004863752, -0.004479147, -0.00432841, -0.004165994, -0.004097393", \
            "-0.006463552, -0.006471145, -0.006428073, -0.006374523, -0.006140704, -0.005903238, -0.005374128, -0.005062746, -0.004617755, -0.004431172, -0.004223514, -0.004133805", \
            "-0.005779424, -0.005897945, -0.005987519, -0.006025522, -0.006017181, -0.005928229, -0.005598937, -0.005324037, -0.004848241, -0.004616671, -0.004334811, -0.004207209", \
            "-0.00497513, -0.005182191, -0.005376042, -0.005494786, -0.005659848, -0.005695544, -0.005573007, -0.005388192, -0.004966843, -0.004731383, -0.00441031, -0.004260555", \
            "-0.002878426, -0.003258784, -0.00365288, -0.003930809, -0.004434006, -0.004701459, -0.005022567, -0.005079513, -0.004947852, -0.004784131, -0.004489363, -0.004318772", \
            "-0.0006196381, -0.001130154, -0.001688357, -0.002100183, -0.00290467, -0.003378197, -0.004095479, -0.004396695, -0.004626569, -0.004611687, -0.004441166, -0.004296662", \
            "0.004814094, 0.004098455, 0.003259493, 0.002608743, 0.001221828, 0.0003158683, -0.001238072, -0.002062333, -0.003178716, -0.003599976, -0.003954961, -0.003989746", \
            "0.01040698, 0.009545931, 0.008503816, 0.007671505, 0.005817026, 0.004548339, 0.002219202, 0.0009007959, -0.001093618, -0.001999918, -0.003041748, -0.003359502" );
        }
      }
    }
  }
}
