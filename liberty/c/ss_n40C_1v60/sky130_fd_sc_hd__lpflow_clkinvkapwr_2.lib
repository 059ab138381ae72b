/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -omit sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/c -jobs 3
   Cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2, corner ss_n40C_1v60 (ss, -40 C), netlist flavour c:
   sky130_fd_sc_hd__lpflow_clkinvkapwr_2.spice sha256 8d6221290ade65be4dffec549e263fb58e9aad6830976abbb0818d615953127d
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__ss_n40C_1v60.lib. */
library (pils_c_sky130_fd_sc_hd__lpflow_clkinvkapwr_2_ss_n40C_1v60) {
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
      value : -4.009867e-09;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPB;
      value : 1.233582e-09;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPWR;
      value : 0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : KAPWR;
      value : 1.310677e-09;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPB;
      value : 0.001184994;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPWR;
      value : 0;
    }
    cell_leakage_power : 0.0005924963;
    pin (A) {
      direction : input;
      related_power_pin : KAPWR;
      related_ground_pin : VGND;
      input_signal_level : KAPWR;
      capacitance : 0.00504997;
      rise_capacitance : 0.005052144;
      fall_capacitance : 0.005047795;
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
            "0.029349, 0.0345726, 0.0422296, 0.0496661, 0.0721187, 0.0942481, 0.161497, 0.228355, 0.431927, 0.635361, 1.25417, 1.87295", \
            "0.036488, 0.0417211, 0.0494335, 0.0569686, 0.0795541, 0.101746, 0.169215, 0.236248, 0.439727, 0.643167, 1.26203, 1.88081", \
            "0.0541601, 0.0592617, 0.0668665, 0.0744419, 0.0970966, 0.119423, 0.186888, 0.254107, 0.457781, 0.661305, 1.28018, 1.899", \
            "0.0750284, 0.0800257, 0.087562, 0.0950101, 0.117609, 0.139997, 0.207719, 0.274853, 0.478661, 0.682237, 1.30113, 1.91998", \
            "0.094898, 0.100873, 0.108451, 0.115895, 0.138305, 0.160766, 0.228364, 0.295701, 0.49948, 0.703135, 1.3221, 1.94093", \
            "0.136382, 0.14461, 0.154986, 0.163868, 0.186534, 0.208825, 0.276248, 0.343518, 0.547611, 0.751289, 1.37037, 1.98926", \
            "0.174577, 0.184762, 0.197604, 0.208489, 0.23497, 0.25715, 0.324465, 0.391829, 0.595759, 0.799515, 1.41867, 2.0376", \
            "0.255281, 0.269664, 0.287525, 0.302554, 0.338721, 0.36717, 0.436126, 0.503193, 0.707054, 0.910735, 1.53003, 2.14901", \
            "0.330032, 0.348122, 0.370582, 0.389336, 0.434148, 0.468996, 0.547876, 0.614858, 0.81847, 1.02213, 1.64141, 2.26043", \
            "0.489063, 0.514892, 0.546757, 0.573146, 0.635975, 0.683951, 0.791557, 0.871708, 1.0759, 1.27945, 1.89852, 2.51752", \
            "0.636419, 0.669505, 0.710122, 0.743743, 0.82226, 0.882173, 1.01553, 1.11381, 1.33399, 1.53707, 2.15591, 2.77488" );
        }
        rise_transition (pils_delay_11x12) {
          values ( \
            "0.0200836, 0.0265966, 0.0364897, 0.0463343, 0.0764233, 0.106311, 0.197816, 0.288937, 0.565765, 0.842652, 1.68439, 2.52643", \
            "0.020106, 0.0266104, 0.0364928, 0.046315, 0.0764348, 0.106358, 0.197827, 0.288773, 0.566001, 0.842578, 1.68443, 2.52646", \
            "0.0201204, 0.026603, 0.0364527, 0.0463619, 0.0763608, 0.106365, 0.19767, 0.288979, 0.565995, 0.842423, 1.68437, 2.52642", \
            "0.0224462, 0.0278834, 0.0368836, 0.0463496, 0.0763784, 0.10632, 0.197791, 0.28897, 0.565968, 0.842567, 1.68434, 2.52646", \
            "0.0267082, 0.0312977, 0.0392432, 0.0478488, 0.076338, 0.106402, 0.19776, 0.288816, 0.565956, 0.84266, 1.68447, 2.52639", \
            "0.037422, 0.042427, 0.0488275, 0.0556984, 0.0801075, 0.107512, 0.197683, 0.28893, 0.565936, 0.842545, 1.68436, 2.52646", \
            "0.0469712, 0.0528177, 0.0606208, 0.0671466, 0.0879565, 0.112617, 0.197772, 0.288815, 0.565845, 0.842412, 1.68443, 2.52644", \
            "0.0671093, 0.0748876, 0.0845366, 0.0929343, 0.113715, 0.133286, 0.206352, 0.290225, 0.566082, 0.84268, 1.68449, 2.52647", \
            "0.086074, 0.0949873, 0.106816, 0.116704, 0.141093, 0.160945, 0.223715, 0.300082, 0.56612, 0.842724, 1.68449, 2.52646", \
            "0.126507, 0.13795, 0.15344, 0.166353, 0.197915, 0.223104, 0.282263, 0.342551, 0.576827, 0.842854, 1.68453, 2.52649", \
            "0.165117, 0.17914, 0.19697, 0.211976, 0.249596, 0.278815, 0.347744, 0.402968, 0.607634, 0.854006, 1.68448, 2.52648" );
        }
        cell_fall (pils_delay_11x12) {
          values ( \
            "0.0247285, 0.0287145, 0.0345461, 0.0402253, 0.0572321, 0.0741283, 0.125248, 0.17613, 0.330955, 0.485722, 0.956461, 1.42716", \
            "0.030135, 0.0342095, 0.0401846, 0.045966, 0.0631692, 0.0801813, 0.131325, 0.182352, 0.337209, 0.491971, 0.962702, 1.43341", \
            "0.0436899, 0.0477738, 0.0537666, 0.0596244, 0.077041, 0.0940944, 0.145537, 0.196598, 0.351497, 0.506298, 0.977048, 1.44777", \
            "0.0571875, 0.062675, 0.0697504, 0.0758663, 0.0933146, 0.110423, 0.161825, 0.213099, 0.367985, 0.522844, 0.993634, 1.46435", \
            "0.0687589, 0.0753688, 0.0838417, 0.091214, 0.10964, 0.126795, 0.178353, 0.229484, 0.38449, 0.539386, 1.01017, 1.4809", \
            "0.0915295, 0.100252, 0.111549, 0.121265, 0.145371, 0.164841, 0.21654, 0.26754, 0.422674, 0.577517, 1.04838, 1.51912", \
            "0.111124, 0.121759, 0.135397, 0.147257, 0.176221, 0.199453, 0.254786, 0.305995, 0.460931, 0.615828, 1.08661, 1.55733", \
            "0.149615, 0.164097, 0.182477, 0.198194, 0.236737, 0.267823, 0.339552, 0.394815, 0.549435, 0.70419, 1.17489, 1.64562", \
            "0.182452, 0.200256, 0.222901, 0.242166, 0.28908, 0.326168, 0.412422, 0.478865, 0.638302, 0.792795, 1.26329, 1.73393", \
            "0.246077, 0.270862, 0.302005, 0.328263, 0.391975, 0.442397, 0.557146, 0.644478, 0.842123, 0.998099, 1.4678, 1.93818", \
            "0.298869, 0.330345, 0.369287, 0.402045, 0.480448, 0.542148, 0.681375, 0.787066, 1.02439, 1.2035, 1.67304, 2.14301" );
        }
        fall_transition (pils_delay_11x12) {
          values ( \
            "0.0145741, 0.0193228, 0.0265225, 0.0337258, 0.0556727, 0.0776306, 0.144326, 0.211108, 0.413898, 0.616566, 1.23208, 1.84795", \
            "0.0145747, 0.0193052, 0.026516, 0.033747, 0.0556679, 0.0775993, 0.14438, 0.211077, 0.413735, 0.616623, 1.23213, 1.84801", \
            "0.0165703, 0.0204778, 0.0269776, 0.0338068, 0.055663, 0.0776286, 0.144301, 0.211115, 0.413729, 0.616374, 1.23213, 1.848", \
            "0.0222926, 0.0258567, 0.0310766, 0.0368506, 0.0564061, 0.0776035, 0.144374, 0.21097, 0.413908, 0.616631, 1.23221, 1.848", \
            "0.0273469, 0.0316638, 0.0373562, 0.0422364, 0.0596336, 0.0792874, 0.144353, 0.211078, 0.413894, 0.61657, 1.23218, 1.84802", \
            "0.0377895, 0.043395, 0.0505489, 0.0567858, 0.0726009, 0.0887758, 0.146928, 0.211142, 0.413927, 0.616634, 1.23219, 1.84796", \
            "0.0471642, 0.05384, 0.0624005, 0.0698155, 0.0881931, 0.103077, 0.154848, 0.214311, 0.413855, 0.616402, 1.23218, 1.84804", \
            "0.0667725, 0.0754282, 0.0865339, 0.0959348, 0.119424, 0.138555, 0.184785, 0.234985, 0.416772, 0.616575, 1.2321, 1.84805", \
            "0.0848199, 0.0949568, 0.108141, 0.119421, 0.147177, 0.169041, 0.222043, 0.26625, 0.430731, 0.619315, 1.23217, 1.84797", \
            "0.123788, 0.137017, 0.15363, 0.168071, 0.203687, 0.232358, 0.298726, 0.351135, 0.48991, 0.653789, 1.23232, 1.84804", \
            "0.161342, 0.176491, 0.195978, 0.213313, 0.254307, 0.288054, 0.366792, 0.427842, 0.571271, 0.714505, 1.24821, 1.84801" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_11x12) {
          values ( \
            "0.01145632, 0.01156845, 0.01166354, 0.01171675, 0.01179336, 0.01182024, 0.0118563, 0.01187117, 0.01187229, 0.01188728, 0.01190836, 0.01191672", \
            "0.01120799, 0.01132493, 0.01144412, 0.01152223, 0.01165297, 0.01171405, 0.01179216, 0.01181526, 0.01184358, 0.01186529, 0.01189503, 0.01190496", \
            "0.01099735, 0.01108706, 0.01118921, 0.01126966, 0.01143836, 0.01152824, 0.01166966, 0.01172544, 0.01179102, 0.01182866, 0.01187127, 0.01188571", \
            "0.01090365, 0.01097577, 0.01105922, 0.01112612, 0.0112789, 0.01138108, 0.01156226, 0.01163956, 0.01174274, 0.01179243, 0.01185307, 0.01187381", \
            "0.0108538, 0.01091516, 0.01098606, 0.01104351, 0.01118028, 0.01128291, 0.01147389, 0.01156131, 0.0116836, 0.01175609, 0.01183282, 0.01185814", \
            "0.01078837, 0.01084391, 0.01090249, 0.01094325, 0.01104506, 0.01112857, 0.01130598, 0.01142736, 0.01158032, 0.01167676, 0.01178484, 0.01182134", \
            "0.01074771, 0.01080411, 0.01085662, 0.01089408, 0.01097654, 0.01104049, 0.01119896, 0.01131435, 0.01148159, 0.01160265, 0.01173756, 0.01178713", \
            "0.01069309, 0.01074237, 0.01079145, 0.01082873, 0.01089805, 0.01095037, 0.01105843, 0.01114446, 0.01131742, 0.01145559, 0.01163316, 0.0117042", \
            "0.01066454, 0.01070688, 0.01075151, 0.01078585, 0.01086679, 0.01089992, 0.01096507, 0.01106165, 0.01118822, 0.01133966, 0.01153942, 0.01162758", \
            "0.01062443, 0.01066077, 0.0106994, 0.01072541, 0.01079515, 0.0108487, 0.01092538, 0.01092358, 0.01101175, 0.01115432, 0.01136654, 0.01147408", \
            "0.01060072, 0.01063285, 0.01066837, 0.01069263, 0.0107528, 0.0108159, 0.01090806, 0.01092278, 0.01090797, 0.01105275, 0.01126074, 0.01137946" );
        }
        fall_power (pils_power_11x12) {
          values ( \
            "-0.001526626, -0.001411976, -0.001311264, -0.001262474, -0.001187215, -0.001161392, -0.001127144, -0.00111757, -0.001104656, -0.001094032, -0.001097006, -0.001093926", \
            "-0.001876452, -0.001714377, -0.001559491, -0.001464006, -0.00131769, -0.001253379, -0.001178752, -0.001151804, -0.001122378, -0.001111372, -0.001102535, -0.001098773", \
            "-0.002277068, -0.002107482, -0.001922747, -0.001793759, -0.00155729, -0.001435927, -0.001284192, -0.001220984, -0.001161536, -0.00113917, -0.001112169, -0.001107978", \
            "-0.002498247, -0.002352461, -0.002175307, -0.002040353, -0.001767467, -0.001614498, -0.001395229, -0.001305232, -0.001203786, -0.001168334, -0.001129716, -0.001117542", \
            "-0.002627543, -0.002494993, -0.002336106, -0.002205414, -0.001930521, -0.001757533, -0.001494249, -0.001380599, -0.001246351, -0.001197969, -0.001143343, -0.001127174", \
            "-0.002790916, -0.002683994, -0.002552463, -0.002442373, -0.002187065, -0.002006173, -0.001691673, -0.001534346, -0.001335926, -0.001258942, -0.001178477, -0.001149484", \
            "-0.002882629, -0.002790568, -0.002675839, -0.00257898, -0.00234954, -0.002177005, -0.001846275, -0.001663507, -0.001417844, -0.001319978, -0.001209917, -0.00117115", \
            "-0.003002142, -0.002925372, -0.002831647, -0.002756046, -0.002567789, -0.002421494, -0.002105058, -0.001906462, -0.001593135, -0.001452212, -0.00128616, -0.001224501", \
            "-0.00306834, -0.003003135, -0.002922443, -0.00285529, -0.002692355, -0.0025661, -0.002280995, -0.002079117, -0.001736282, -0.001567197, -0.001354196, -0.00127319", \
            "-0.003154809, -0.003098239, -0.003029762, -0.00297454, -0.002840687, -0.002737978, -0.002505754, -0.002330558, -0.00197954, -0.001778051, -0.001496479, -0.00137699", \
            "-0.003206158, -0.003154294, -0.003094725, -0.003043405, -0.002925468, -0.0028345, -0.002635307, -0.002480721, -0.002151747, -0.001941519, -0.001617461, -0.001470505" );
        }
      }
    }
  }
}
