/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -omit sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/c -jobs 3
   Cell sky130_fd_sc_hd__lpflow_isobufsrc_8, corner tt_100C_1v80 (tt, 100 C), netlist flavour plain:
   sky130_fd_sc_hd.spice sha256 31507bac8b43c6be90aed22305dd2890428ec53135fbb3f77e6925ee058b48df
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_100C_1v80.lib. */
library (pils_plain_sky130_fd_sc_hd__lpflow_isobufsrc_8_tt_100C_1v80) {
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
      value : 0.00225003;
    }
    leakage_power () {
      when : "!A&!SLEEP";
      related_pg_pin : VPWR;
      value : 0.09425751;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPB;
      value : 0.0219576;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPWR;
      value : 0.04198555;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPB;
      value : 0.005433954;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPWR;
      value : 0.2641138;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPB;
      value : 0.02716717;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPWR;
      value : 0.1018501;
    }
    cell_leakage_power : 0.1397539;
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.00424229;
      rise_capacitance : 0.004243553;
      fall_capacitance : 0.004241028;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin (SLEEP) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.01696369;
      rise_capacitance : 0.01697139;
      fall_capacitance : 0.01695599;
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
            "0.0824518, 0.0847621, 0.0914527, 0.101071, 0.110288, 0.124028, 0.137532, 0.164097, 0.244222, 0.323576, 0.56614, 0.808218", \
            "0.086976, 0.0892857, 0.0959768, 0.105596, 0.114803, 0.128545, 0.142043, 0.168588, 0.24874, 0.32811, 0.570672, 0.812757", \
            "0.0977129, 0.100008, 0.106712, 0.116293, 0.125474, 0.139166, 0.15259, 0.179071, 0.259209, 0.338598, 0.581266, 0.823396", \
            "0.110069, 0.112359, 0.119, 0.128539, 0.137653, 0.15129, 0.164664, 0.191086, 0.271175, 0.350622, 0.593429, 0.83565", \
            "0.121102, 0.123412, 0.130093, 0.139647, 0.14878, 0.162391, 0.175759, 0.202143, 0.2822, 0.361668, 0.604567, 0.84684", \
            "0.140256, 0.142673, 0.149586, 0.159385, 0.168639, 0.182343, 0.195745, 0.222092, 0.302137, 0.381584, 0.624577, 0.866944", \
            "0.154244, 0.156762, 0.163934, 0.173946, 0.1834, 0.197221, 0.210662, 0.237051, 0.317087, 0.396491, 0.63953, 0.881944", \
            "0.176377, 0.17915, 0.18689, 0.197509, 0.207297, 0.221491, 0.235108, 0.261652, 0.341649, 0.421053, 0.664043, 0.906507", \
            "0.190646, 0.193658, 0.201993, 0.2132, 0.223398, 0.238006, 0.25188, 0.278622, 0.358618, 0.437972, 0.680972, 0.923435", \
            "0.208831, 0.212291, 0.221835, 0.234388, 0.245512, 0.261102, 0.275614, 0.303026, 0.383283, 0.462563, 0.705444, 0.947956", \
            "0.216079, 0.219875, 0.230341, 0.24403, 0.256059, 0.272628, 0.287852, 0.316102, 0.396992, 0.476206, 0.718917, 0.961372" );
        }
        rise_transition (pils_delay_11x12) {
          values ( \
            "0.0270052, 0.0293932, 0.0366746, 0.047962, 0.0594023, 0.0770856, 0.094842, 0.130658, 0.241214, 0.351975, 0.692144, 1.03238", \
            "0.0270081, 0.029392, 0.0366611, 0.0479752, 0.0593655, 0.0770857, 0.0948307, 0.130664, 0.24128, 0.35192, 0.692159, 1.03234", \
            "0.0270329, 0.0293699, 0.0366756, 0.0479758, 0.0594112, 0.0770112, 0.094819, 0.130673, 0.241355, 0.351977, 0.692158, 1.03238", \
            "0.0271201, 0.0294603, 0.0367411, 0.0480325, 0.0594086, 0.077145, 0.0949092, 0.130699, 0.241274, 0.351999, 0.692163, 1.03238", \
            "0.0274902, 0.0297812, 0.0370252, 0.0482521, 0.0596426, 0.0771665, 0.09493, 0.130723, 0.241344, 0.352028, 0.692111, 1.03237", \
            "0.0291855, 0.0314266, 0.0384393, 0.0494763, 0.0605935, 0.0778975, 0.0954545, 0.131052, 0.241429, 0.351982, 0.692166, 1.03235", \
            "0.0309424, 0.0330742, 0.0399655, 0.0507328, 0.0616538, 0.0788263, 0.096311, 0.13151, 0.241592, 0.352101, 0.692129, 1.03235", \
            "0.0352833, 0.0372602, 0.0437207, 0.0539737, 0.0645111, 0.0811296, 0.0981154, 0.132774, 0.242022, 0.352357, 0.692245, 1.0324", \
            "0.0395182, 0.041476, 0.0476255, 0.0574067, 0.0675419, 0.0835665, 0.100097, 0.134179, 0.242597, 0.352625, 0.69239, 1.03249", \
            "0.0483348, 0.0502475, 0.0560557, 0.0654069, 0.0748204, 0.0898973, 0.105621, 0.138222, 0.244071, 0.353322, 0.692579, 1.03271", \
            "0.0560675, 0.0577737, 0.0635324, 0.0727205, 0.0821115, 0.0964159, 0.111498, 0.142749, 0.246352, 0.354533, 0.692953, 1.03291" );
        }
        cell_fall (pils_delay_11x12) {
          values ( \
            "0.101131, 0.102263, 0.105488, 0.109905, 0.113896, 0.119461, 0.124562, 0.13385, 0.158673, 0.181132, 0.246045, 0.309572", \
            "0.10593, 0.10706, 0.110279, 0.114712, 0.1187, 0.124271, 0.129367, 0.138647, 0.163472, 0.185932, 0.250852, 0.314379", \
            "0.117728, 0.118855, 0.122071, 0.126493, 0.130479, 0.136049, 0.141142, 0.150451, 0.175285, 0.19774, 0.262654, 0.326187", \
            "0.131944, 0.133077, 0.136285, 0.140704, 0.144695, 0.150257, 0.155354, 0.164661, 0.189514, 0.211976, 0.276898, 0.340444", \
            "0.14641, 0.147535, 0.150737, 0.155166, 0.159144, 0.164723, 0.169825, 0.179147, 0.204022, 0.226494, 0.291446, 0.354985", \
            "0.179151, 0.180278, 0.183531, 0.187981, 0.191989, 0.197605, 0.202736, 0.21209, 0.237012, 0.259516, 0.324463, 0.388002", \
            "0.207899, 0.209123, 0.212573, 0.21728, 0.22153, 0.227402, 0.232743, 0.242394, 0.267657, 0.29024, 0.355224, 0.418718", \
            "0.261178, 0.262548, 0.266452, 0.271725, 0.276514, 0.283051, 0.288939, 0.29944, 0.326371, 0.349777, 0.415552, 0.478974", \
            "0.304297, 0.305784, 0.310019, 0.315839, 0.321022, 0.328146, 0.334527, 0.345869, 0.374274, 0.39846, 0.465081, 0.528903", \
            "0.384845, 0.386543, 0.391374, 0.398003, 0.403928, 0.412125, 0.419451, 0.432368, 0.463993, 0.489963, 0.558624, 0.622765", \
            "0.452015, 0.453861, 0.459115, 0.466338, 0.472808, 0.481753, 0.489791, 0.50396, 0.538406, 0.56603, 0.636875, 0.701572" );
        }
        fall_transition (pils_delay_11x12) {
          values ( \
            "0.0211678, 0.022134, 0.0248318, 0.0284881, 0.031847, 0.0366115, 0.0411161, 0.0497648, 0.0752352, 0.100754, 0.181573, 0.264434", \
            "0.0211576, 0.0221405, 0.0248351, 0.0285002, 0.0318409, 0.0366251, 0.0411105, 0.0497499, 0.0752591, 0.100768, 0.181588, 0.264514", \
            "0.0211783, 0.0221417, 0.0248448, 0.0285137, 0.031848, 0.0366367, 0.0411464, 0.049771, 0.0752298, 0.100771, 0.181596, 0.264513", \
            "0.0212009, 0.0221721, 0.0248717, 0.028545, 0.0318871, 0.0366626, 0.0411427, 0.0497908, 0.0752574, 0.100773, 0.181604, 0.264429", \
            "0.0212396, 0.0222175, 0.0249184, 0.0285963, 0.031917, 0.0367145, 0.0411841, 0.0498084, 0.0752326, 0.100776, 0.181547, 0.264527", \
            "0.0222696, 0.0232312, 0.0258954, 0.0294927, 0.0327766, 0.0374598, 0.0418708, 0.0503745, 0.0756285, 0.100958, 0.181683, 0.264571", \
            "0.0249422, 0.0259581, 0.0286955, 0.0323746, 0.0356189, 0.0401813, 0.0445025, 0.0527143, 0.0771566, 0.10201, 0.181903, 0.264699", \
            "0.0303258, 0.0314735, 0.0345582, 0.0385431, 0.041983, 0.0467153, 0.0510414, 0.0591123, 0.082855, 0.106833, 0.184499, 0.266071", \
            "0.0347464, 0.0360248, 0.0394007, 0.0437687, 0.0474678, 0.0524555, 0.0568915, 0.0650065, 0.0882066, 0.111498, 0.187567, 0.268014", \
            "0.0427407, 0.0441893, 0.048175, 0.0532046, 0.0574871, 0.0631258, 0.0680728, 0.0766598, 0.0994513, 0.121619, 0.194148, 0.2725", \
            "0.048971, 0.0505932, 0.0549621, 0.06058, 0.0652726, 0.0714477, 0.0768325, 0.0860758, 0.109342, 0.13089, 0.200441, 0.276817" );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (pils_delay_11x12) {
          values ( \
            "0.0235299, 0.0256698, 0.0321092, 0.0416147, 0.050829, 0.0645538, 0.0780022, 0.104426, 0.184106, 0.26319, 0.505372, 0.74732", \
            "0.0274988, 0.0294564, 0.0354433, 0.044604, 0.053648, 0.0673584, 0.0808778, 0.107506, 0.187708, 0.267019, 0.509548, 0.751623", \
            "0.0379827, 0.0403471, 0.0465318, 0.0550276, 0.0636708, 0.0769746, 0.0902868, 0.116736, 0.197151, 0.276724, 0.519729, 0.762024", \
            "0.0461408, 0.0491237, 0.0572532, 0.0678615, 0.0768026, 0.0897142, 0.102741, 0.128911, 0.208981, 0.28856, 0.531769, 0.774227", \
            "0.0527777, 0.056254, 0.0657414, 0.0780721, 0.0887479, 0.10307, 0.115843, 0.141665, 0.221314, 0.30079, 0.544007, 0.786543", \
            "0.0656559, 0.0699059, 0.0816438, 0.0970924, 0.110536, 0.128553, 0.144504, 0.172269, 0.250967, 0.329984, 0.572786, 0.815296", \
            "0.0770241, 0.081814, 0.0950911, 0.112765, 0.128252, 0.149279, 0.167796, 0.200175, 0.281328, 0.359936, 0.602114, 0.844446", \
            "0.100819, 0.106432, 0.12227, 0.143465, 0.162367, 0.188192, 0.2113, 0.251858, 0.350546, 0.430482, 0.671119, 0.912737", \
            "0.122689, 0.129017, 0.146724, 0.170501, 0.191742, 0.221138, 0.24746, 0.294224, 0.40887, 0.500254, 0.741351, 0.982133", \
            "0.169664, 0.177191, 0.198172, 0.22651, 0.251707, 0.286698, 0.318363, 0.375294, 0.51756, 0.632292, 0.905816, 1.14471", \
            "0.21388, 0.222369, 0.245915, 0.277724, 0.306022, 0.345211, 0.380813, 0.444885, 0.6073, 0.740004, 1.058, 1.30948" );
        }
        rise_transition (pils_delay_11x12) {
          values ( \
            "0.0228665, 0.0255028, 0.033498, 0.0455874, 0.0575015, 0.07577, 0.094016, 0.130335, 0.24124, 0.351962, 0.692159, 1.03238", \
            "0.0225304, 0.0251664, 0.0332193, 0.0453606, 0.0574011, 0.0757693, 0.0939104, 0.130261, 0.241292, 0.352022, 0.692137, 1.03237", \
            "0.0279175, 0.0297514, 0.0359504, 0.0463961, 0.0574657, 0.0753857, 0.0937428, 0.130204, 0.241315, 0.351934, 0.692158, 1.03237", \
            "0.0351381, 0.0383463, 0.0436865, 0.0524133, 0.0620161, 0.0779025, 0.0947052, 0.12991, 0.241273, 0.352016, 0.69212, 1.03238", \
            "0.0376476, 0.0410022, 0.0502041, 0.0603386, 0.0688308, 0.0832388, 0.0987806, 0.131756, 0.241072, 0.351991, 0.692124, 1.03235", \
            "0.0447145, 0.0485581, 0.0591193, 0.0729616, 0.0850544, 0.100098, 0.113589, 0.142553, 0.243016, 0.35189, 0.692128, 1.03239", \
            "0.0514262, 0.0556197, 0.0673983, 0.0828963, 0.09641, 0.114646, 0.130997, 0.1577, 0.250742, 0.35391, 0.69218, 1.03239", \
            "0.0655323, 0.0703428, 0.0839084, 0.102313, 0.118643, 0.140721, 0.160248, 0.19453, 0.281352, 0.373774, 0.692643, 1.03238", \
            "0.0785608, 0.0836567, 0.0986274, 0.119133, 0.137294, 0.162211, 0.184745, 0.223971, 0.319575, 0.405149, 0.703602, 1.03252", \
            "0.106464, 0.112415, 0.129452, 0.152947, 0.174219, 0.203845, 0.230685, 0.278947, 0.397247, 0.492258, 0.760485, 1.05995", \
            "0.133001, 0.139306, 0.157785, 0.183252, 0.20656, 0.239613, 0.269725, 0.324046, 0.460401, 0.569381, 0.839985, 1.11749" );
        }
        cell_fall (pils_delay_11x12) {
          values ( \
            "0.0105537, 0.011145, 0.0128768, 0.0153671, 0.0177427, 0.0212628, 0.0247351, 0.0315843, 0.052353, 0.0729806, 0.136213, 0.199381", \
            "0.0140191, 0.014847, 0.0170711, 0.0198445, 0.0222318, 0.0258071, 0.0293084, 0.0362027, 0.0570438, 0.0777584, 0.14097, 0.20417", \
            "0.0174019, 0.0187003, 0.0222099, 0.0266864, 0.0304659, 0.0354001, 0.0396677, 0.0469748, 0.0678614, 0.0885318, 0.151839, 0.21508", \
            "0.0188951, 0.0205626, 0.0251291, 0.0310038, 0.0359467, 0.0425011, 0.048115, 0.0577401, 0.0804584, 0.101092, 0.164447, 0.227646", \
            "0.0192904, 0.0212825, 0.0266836, 0.0336515, 0.0395952, 0.0473776, 0.0541807, 0.0656935, 0.0926346, 0.11384, 0.177016, 0.240244", \
            "0.0181999, 0.0207782, 0.0277666, 0.0367516, 0.0444179, 0.0546145, 0.0634204, 0.0786, 0.113855, 0.140947, 0.206448, 0.269484", \
            "0.0155391, 0.018592, 0.0269011, 0.0375462, 0.046652, 0.0587005, 0.0692306, 0.0872432, 0.12947, 0.161872, 0.236103, 0.299046", \
            "0.00641346, 0.0103682, 0.0211135, 0.0349041, 0.0466809, 0.0622689, 0.075872, 0.0992272, 0.15423, 0.196577, 0.293321, 0.36681", \
            "-0.00497292, -0.000267414, 0.0124495, 0.0288173, 0.0427445, 0.0612997, 0.0773338, 0.105161, 0.170414, 0.220912, 0.336331, 0.423769", \
            "-0.0352142, -0.0292303, -0.0129275, 0.00806873, 0.0260985, 0.049897, 0.0708065, 0.106687, 0.191164, 0.256628, 0.406904, 0.520949", \
            "-0.0683035, -0.0613587, -0.0422593, -0.0176517, 0.00356033, 0.0318362, 0.0563402, 0.0988294, 0.199098, 0.276656, 0.455348, 0.591208" );
        }
        fall_transition (pils_delay_11x12) {
          values ( \
            "0.00415816, 0.00478066, 0.0066894, 0.0096192, 0.0125291, 0.0170209, 0.0215103, 0.0304699, 0.0579974, 0.0855255, 0.16998, 0.254379", \
            "0.00634283, 0.00689658, 0.00823545, 0.0105019, 0.0130286, 0.0171698, 0.0214931, 0.0304951, 0.058005, 0.0855372, 0.17018, 0.254324", \
            "0.0105515, 0.0113825, 0.0136433, 0.0165687, 0.0191258, 0.0224985, 0.0257317, 0.0329574, 0.0582628, 0.0855274, 0.170192, 0.254403", \
            "0.0146857, 0.0157774, 0.018707, 0.0224442, 0.0256521, 0.0299334, 0.0337631, 0.0403266, 0.062043, 0.0868312, 0.170085, 0.25442", \
            "0.018399, 0.0197209, 0.0232121, 0.0276469, 0.0313961, 0.0364109, 0.0407743, 0.0485197, 0.0686134, 0.0910641, 0.170302, 0.254429", \
            "0.0262092, 0.0279147, 0.0324615, 0.0381657, 0.0429809, 0.0493834, 0.0549448, 0.0645681, 0.0880641, 0.107291, 0.176668, 0.255406", \
            "0.0333454, 0.0353743, 0.0407628, 0.0475296, 0.0532555, 0.0607443, 0.067296, 0.0786028, 0.105696, 0.127341, 0.1896, 0.262313", \
            "0.0484569, 0.0510837, 0.0580762, 0.0668447, 0.0742179, 0.0838378, 0.0921968, 0.106536, 0.140796, 0.167796, 0.231723, 0.29323", \
            "0.0625049, 0.0656193, 0.0739562, 0.0843347, 0.0930591, 0.104431, 0.114307, 0.131178, 0.171325, 0.202793, 0.276972, 0.336167", \
            "0.0925376, 0.0965773, 0.107257, 0.120807, 0.132151, 0.146901, 0.159601, 0.18118, 0.232296, 0.272064, 0.365626, 0.43902", \
            "0.120884, 0.125565, 0.138147, 0.154088, 0.167678, 0.185138, 0.200342, 0.226006, 0.286042, 0.332817, 0.442543, 0.527809" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_11x12) {
          values ( \
            "0.06164746, 0.06180782, 0.06221463, 0.06270064, 0.0631074, 0.06363476, 0.06407512, 0.06480916, 0.06624328, 0.06687295, 0.06755501, 0.06779955", \
            "0.06141014, 0.06157308, 0.06197904, 0.06246541, 0.06286254, 0.06337823, 0.06380789, 0.06452722, 0.06597122, 0.06662051, 0.06731485, 0.06756553", \
            "0.06104755, 0.06120664, 0.06159781, 0.06204304, 0.06240182, 0.0628478, 0.06322312, 0.06386738, 0.06528643, 0.06597576, 0.06678452, 0.06708796", \
            "0.06073133, 0.06087591, 0.06121311, 0.06159996, 0.06190382, 0.0622889, 0.06261127, 0.06318533, 0.06458398, 0.06532511, 0.06627226, 0.06665194", \
            "0.06047147, 0.06061601, 0.06093169, 0.06128688, 0.06156191, 0.06190849, 0.06220523, 0.06274422, 0.06411514, 0.06487308, 0.0659157, 0.06635844", \
            "0.06027918, 0.06041306, 0.06071511, 0.06103121, 0.06127184, 0.06157473, 0.06183537, 0.06231129, 0.06360599, 0.0643844, 0.06553063, 0.06606741", \
            "0.06037076, 0.06050643, 0.06081247, 0.06114222, 0.06137935, 0.0616377, 0.06185508, 0.0622647, 0.06351099, 0.06429024, 0.06547988, 0.06606534", \
            "0.06114081, 0.06125268, 0.06152973, 0.06184743, 0.06209266, 0.06238829, 0.06263254, 0.06305658, 0.06402164, 0.0647763, 0.06599681, 0.06664876", \
            "0.06240438, 0.06249098, 0.06272653, 0.06300649, 0.06322232, 0.06348732, 0.06369446, 0.06401104, 0.06511712, 0.06579315, 0.06699714, 0.06767826", \
            "0.06633136, 0.0663497, 0.06645108, 0.06661332, 0.06677826, 0.06698881, 0.06714829, 0.06739372, 0.06830851, 0.06904961, 0.07018835, 0.07088774", \
            "0.07110367, 0.07105087, 0.07097955, 0.07099849, 0.07106911, 0.07121495, 0.0713341, 0.07149029, 0.0722237, 0.072889, 0.07403067, 0.07471332" );
        }
        fall_power (pils_power_11x12) {
          values ( \
            "0.06070989, 0.06079348, 0.06104618, 0.06135564, 0.06161563, 0.06191504, 0.06215399, 0.06248521, 0.06297998, 0.0632001, 0.06343806, 0.06351866", \
            "0.06036551, 0.06045578, 0.06070706, 0.06101164, 0.06126904, 0.06157943, 0.06181658, 0.06215786, 0.06265758, 0.0628712, 0.0631083, 0.06319358", \
            "0.05991279, 0.05999732, 0.0602209, 0.06053329, 0.06078944, 0.06109539, 0.06133601, 0.06167418, 0.06219429, 0.06242588, 0.06267579, 0.06276343", \
            "0.05960052, 0.05967009, 0.05989484, 0.0601801, 0.06042803, 0.06073753, 0.06097446, 0.06133079, 0.06189332, 0.06215, 0.06244038, 0.06254638", \
            "0.05939341, 0.05946148, 0.05966668, 0.05994473, 0.06018371, 0.06049137, 0.06072985, 0.06111052, 0.0617196, 0.06199984, 0.06234105, 0.06246019", \
            "0.05950001, 0.05953894, 0.05968879, 0.05990688, 0.06010326, 0.0603711, 0.06060361, 0.06096791, 0.06163407, 0.06196792, 0.06240371, 0.06255815", \
            "0.06006489, 0.06009169, 0.06017141, 0.06031579, 0.06045425, 0.06067235, 0.06086614, 0.06119947, 0.06184954, 0.06220316, 0.06266882, 0.06286007", \
            "0.06202715, 0.06199774, 0.06194669, 0.06191035, 0.06194888, 0.06203519, 0.06213646, 0.06236134, 0.06291165, 0.06324406, 0.06374068, 0.06395732", \
            "0.06432133, 0.06425429, 0.06407408, 0.06392522, 0.06385194, 0.06383884, 0.06384393, 0.06396289, 0.06434761, 0.06465127, 0.06510485, 0.06530728", \
            "0.07010198, 0.06994768, 0.06955728, 0.06914704, 0.06888141, 0.06861653, 0.06846903, 0.06832426, 0.0683448, 0.06850295, 0.06884415, 0.06902273", \
            "0.07615252, 0.0759324, 0.07538264, 0.07475696, 0.07432246, 0.07385863, 0.0735452, 0.07318333, 0.07285324, 0.07284189, 0.0730086, 0.07315323" );
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power (pils_power_11x12) {
          values ( \
            "0.0456762, 0.04603934, 0.04696101, 0.04799372, 0.0487138, 0.04945594, 0.04994641, 0.05058979, 0.0515752, 0.05193833, 0.05227086, 0.05239207", \
            "0.04473129, 0.04493301, 0.04548684, 0.04621529, 0.04682251, 0.04757024, 0.04814579, 0.04901542, 0.05053363, 0.05116735, 0.05184634, 0.05208505", \
            "0.04480758, 0.044866, 0.045058, 0.04535603, 0.04565568, 0.04608068, 0.04648074, 0.04722143, 0.04895458, 0.0498567, 0.05101926, 0.0514865", \
            "0.04551959, 0.04551362, 0.04553497, 0.04559627, 0.04568766, 0.04586834, 0.04607212, 0.04654384, 0.04798431, 0.04890789, 0.05029917, 0.05092911", \
            "0.04641832, 0.04637796, 0.04628061, 0.046191, 0.04615362, 0.04616151, 0.04621805, 0.04646691, 0.04755393, 0.04836129, 0.04976668, 0.0504823", \
            "0.0488108, 0.04868902, 0.04841729, 0.04812292, 0.04788876, 0.04760363, 0.04741269, 0.04725501, 0.04759184, 0.04802275, 0.04908809, 0.0498053", \
            "0.05144653, 0.05127485, 0.05084083, 0.05036233, 0.05000496, 0.04956705, 0.04919771, 0.04868208, 0.04838185, 0.04843878, 0.0489538, 0.04951462", \
            "0.05813474, 0.05781431, 0.05703435, 0.05615757, 0.05549694, 0.05471797, 0.05410866, 0.05312629, 0.05147466, 0.05076218, 0.0499252, 0.04987512", \
            "0.06526613, 0.06482959, 0.06373459, 0.06249156, 0.06154648, 0.06042972, 0.05949435, 0.05816818, 0.05555767, 0.05411515, 0.05201239, 0.0512433", \
            "0.08253991, 0.08187714, 0.08016871, 0.07818109, 0.07666399, 0.07479852, 0.0733019, 0.07108401, 0.06675789, 0.06399077, 0.05913586, 0.05669895", \
            "0.1004093, 0.09957572, 0.09738473, 0.09476727, 0.09269178, 0.09016973, 0.08815723, 0.08512883, 0.07916077, 0.07535193, 0.06813966, 0.06412083" );
        }
        fall_power (pils_power_11x12) {
          values ( \
            "-0.01361745, -0.01316144, -0.01208465, -0.01105005, -0.01045479, -0.009876734, -0.00952418, -0.009111739, -0.008636624, -0.008467111, -0.008294629, -0.008235528", \
            "-0.01513936, -0.01474308, -0.0137252, -0.01253898, -0.01171853, -0.01087411, -0.01032044, -0.009635434, -0.008770034, -0.008437703, -0.008078137, -0.007958739", \
            "-0.01642558, -0.01616757, -0.01541617, -0.01442725, -0.01359677, -0.01261683, -0.01189195, -0.01090459, -0.009512493, -0.008927409, -0.008249811, -0.008009274", \
            "-0.01648636, -0.01636778, -0.01591333, -0.01521012, -0.01455873, -0.01369445, -0.01297156, -0.01191632, -0.01022367, -0.009452917, -0.008534363, -0.00818593", \
            "-0.01597261, -0.01592058, -0.01571549, -0.01529257, -0.01482971, -0.01412979, -0.0135081, -0.01252147, -0.01075143, -0.009869457, -0.00877462, -0.008344593", \
            "-0.01387129, -0.01396022, -0.01413915, -0.01421217, -0.01413901, -0.01388329, -0.01355038, -0.0128903, -0.01135864, -0.01045336, -0.009155015, -0.008621522", \
            "-0.01124514, -0.01143431, -0.01187935, -0.0122978, -0.01254981, -0.01268263, -0.01265737, -0.01241063, -0.01138423, -0.0106039, -0.009330293, -0.008751497", \
            "-0.004438047, -0.004771332, -0.005645946, -0.006655601, -0.007395062, -0.008205226, -0.008764216, -0.009415078, -0.009876931, -0.009709954, -0.008977629, -0.008531058", \
            "0.002870683, 0.00243229, 0.001277754, -0.0001377826, -0.001252551, -0.002574835, -0.003586617, -0.00499433, -0.00694398, -0.007577631, -0.0078217, -0.007708912", \
            "0.02049044, 0.01989267, 0.01825999, 0.01617577, 0.01444503, 0.012255, 0.01046701, 0.007687903, 0.002704067, 0.0001694239, -0.002954917, -0.004070343", \
            "0.03861865, 0.03791152, 0.03594395, 0.03338828, 0.03121062, 0.0283936, 0.02601827, 0.02219129, 0.01467993, 0.01034766, 0.004071095, 0.001400013" );
        }
      }
    }
  }
}
