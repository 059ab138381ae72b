/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -omit sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/c -jobs 3
   Cell sky130_fd_sc_hd__lpflow_isobufsrc_8, corner tt_025C_1v80_lv1v10 (tt, 25 C), netlist flavour c:
   sky130_fd_sc_hd__lpflow_isobufsrc_8.spice sha256 05d8d78a0228f629e45cd799513ac35d1d645bfa009a76f69a3390a242f45373
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_025C_1v80.lib. */
library (pils_c_sky130_fd_sc_hd__lpflow_isobufsrc_8_tt_025C_1v80_lv1v10) {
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
      value : 0.0009515282;
    }
    leakage_power () {
      when : "!A&!SLEEP";
      related_pg_pin : VPWR;
      value : 0.0004549238;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPB;
      value : 0.02159318;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPWR;
      value : 0.0004147045;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPB;
      value : 0.005392961;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPWR;
      value : 0.003282478;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPB;
      value : 0.02698451;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPWR;
      value : 8.224002e-05;
    }
    cell_leakage_power : 0.01478913;
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.004927049;
      rise_capacitance : 0.004928671;
      fall_capacitance : 0.004925427;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin (SLEEP) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.01904445;
      rise_capacitance : 0.01904945;
      fall_capacitance : 0.01903944;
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
            "0.106906, 0.109132, 0.115827, 0.125916, 0.13581, 0.150773, 0.165539, 0.19487, 0.283629, 0.371601, 0.640417, 0.908653", \
            "0.111705, 0.113939, 0.120653, 0.130723, 0.1406, 0.155562, 0.170353, 0.19963, 0.288438, 0.376397, 0.645235, 0.913477", \
            "0.122986, 0.125205, 0.131897, 0.141924, 0.151768, 0.166683, 0.181416, 0.210642, 0.299369, 0.387385, 0.656337, 0.924644", \
            "0.136038, 0.138251, 0.144909, 0.154867, 0.164652, 0.179519, 0.194184, 0.223361, 0.312063, 0.4001, 0.669197, 0.937598", \
            "0.148571, 0.150767, 0.15739, 0.167356, 0.177107, 0.191951, 0.206601, 0.23572, 0.324336, 0.412426, 0.681624, 0.950086", \
            "0.172154, 0.174374, 0.181085, 0.191067, 0.20081, 0.215628, 0.23024, 0.25933, 0.347897, 0.435922, 0.705215, 0.9738", \
            "0.19025, 0.192498, 0.199264, 0.209333, 0.219132, 0.233924, 0.248584, 0.277665, 0.366135, 0.454178, 0.723503, 0.992128", \
            "0.220605, 0.222938, 0.229916, 0.2402, 0.250138, 0.265043, 0.279731, 0.308803, 0.397208, 0.485206, 0.754505, 1.0232", \
            "0.24178, 0.244214, 0.251438, 0.261975, 0.272082, 0.287143, 0.301916, 0.330979, 0.41939, 0.50733, 0.776566, 1.04527", \
            "0.27192, 0.274592, 0.282423, 0.293661, 0.304268, 0.319837, 0.334866, 0.364134, 0.45249, 0.5403, 0.809452, 1.07814", \
            "0.287083, 0.290005, 0.298475, 0.31047, 0.321631, 0.337785, 0.353208, 0.382883, 0.471248, 0.559011, 0.827947, 1.09662" );
        }
        rise_transition (pils_delay_11x12) {
          values ( \
            "0.0385909, 0.0412506, 0.0493762, 0.0619323, 0.0745145, 0.0938475, 0.113258, 0.152229, 0.272091, 0.391892, 0.759547, 1.12733", \
            "0.0385873, 0.0412507, 0.0493923, 0.0619325, 0.0745118, 0.0938231, 0.113266, 0.152272, 0.272127, 0.391894, 0.759515, 1.12732", \
            "0.0386012, 0.0412521, 0.0493868, 0.0619243, 0.0745135, 0.093865, 0.113282, 0.152221, 0.272113, 0.39183, 0.759589, 1.12737", \
            "0.038612, 0.0412608, 0.049416, 0.0619411, 0.0745276, 0.093856, 0.113276, 0.152227, 0.272158, 0.391816, 0.759589, 1.12731", \
            "0.0386942, 0.0413371, 0.0494582, 0.0619992, 0.0745486, 0.0939334, 0.1133, 0.152237, 0.272012, 0.391798, 0.759611, 1.12737", \
            "0.0393471, 0.0419607, 0.0500126, 0.06243, 0.0749082, 0.0941814, 0.113505, 0.152252, 0.272155, 0.391945, 0.759617, 1.12735", \
            "0.0401247, 0.0427391, 0.0507359, 0.0630726, 0.0754517, 0.0946027, 0.113814, 0.152472, 0.272134, 0.391895, 0.759601, 1.12736", \
            "0.0421272, 0.0446531, 0.0525203, 0.0646289, 0.0768164, 0.095642, 0.114683, 0.153109, 0.272429, 0.392111, 0.759657, 1.12738", \
            "0.0443409, 0.0468477, 0.0545457, 0.0664142, 0.0783968, 0.0969299, 0.115772, 0.153792, 0.272644, 0.392106, 0.759777, 1.12744", \
            "0.0500113, 0.0524494, 0.0598438, 0.0712258, 0.082757, 0.100634, 0.118838, 0.155945, 0.273358, 0.392725, 0.760006, 1.12759", \
            "0.0558245, 0.0582033, 0.0654535, 0.0765319, 0.0876142, 0.104946, 0.122534, 0.158753, 0.274398, 0.393219, 0.760117, 1.12782" );
        }
        cell_fall (pils_delay_11x12) {
          values ( \
            "0.126089, 0.127093, 0.129999, 0.134078, 0.137826, 0.1431, 0.147983, 0.156919, 0.180725, 0.201959, 0.261918, 0.319638", \
            "0.131473, 0.132479, 0.135379, 0.139459, 0.143207, 0.148492, 0.153376, 0.162313, 0.186102, 0.207337, 0.267318, 0.325023", \
            "0.144574, 0.145571, 0.148482, 0.152555, 0.156301, 0.161581, 0.16647, 0.175412, 0.199215, 0.220444, 0.28043, 0.338133", \
            "0.160267, 0.161272, 0.164175, 0.168248, 0.172, 0.177284, 0.182166, 0.191109, 0.21492, 0.236152, 0.296146, 0.353861", \
            "0.176244, 0.17725, 0.180152, 0.18424, 0.187973, 0.193265, 0.198144, 0.207086, 0.230919, 0.252159, 0.312163, 0.369871", \
            "0.213463, 0.214457, 0.217369, 0.221459, 0.225208, 0.230508, 0.235401, 0.244348, 0.268202, 0.289476, 0.349503, 0.407218", \
            "0.250093, 0.251103, 0.254034, 0.258144, 0.261931, 0.267265, 0.272178, 0.281177, 0.30512, 0.326393, 0.386474, 0.44418", \
            "0.324132, 0.325275, 0.32858, 0.333179, 0.337356, 0.343191, 0.34851, 0.358115, 0.383061, 0.40482, 0.465166, 0.522832", \
            "0.386493, 0.387761, 0.391419, 0.396533, 0.401125, 0.40752, 0.413273, 0.423599, 0.449888, 0.472426, 0.533846, 0.591762", \
            "0.506374, 0.507853, 0.51216, 0.518152, 0.523564, 0.531067, 0.537833, 0.549804, 0.579346, 0.603628, 0.667332, 0.725884", \
            "0.607275, 0.608929, 0.613738, 0.620438, 0.626515, 0.634909, 0.64248, 0.655857, 0.688507, 0.7147, 0.780941, 0.840235" );
        }
        fall_transition (pils_delay_11x12) {
          values ( \
            "0.0267592, 0.0275457, 0.0298199, 0.0330737, 0.0360917, 0.0404252, 0.0445613, 0.0524378, 0.0753468, 0.0979088, 0.16859, 0.241248", \
            "0.0267587, 0.0275445, 0.0298547, 0.0330817, 0.0360746, 0.0404181, 0.0445393, 0.0524575, 0.0753924, 0.0979035, 0.168566, 0.24116", \
            "0.0267619, 0.0275433, 0.0298262, 0.0330817, 0.0361001, 0.0404264, 0.0445469, 0.0524366, 0.0753666, 0.0979103, 0.168489, 0.241104", \
            "0.0267714, 0.0275748, 0.0298785, 0.033102, 0.03611, 0.0404463, 0.0445728, 0.0524848, 0.0753821, 0.097907, 0.168444, 0.241195", \
            "0.0268077, 0.0275812, 0.0298753, 0.0331081, 0.0361554, 0.0405037, 0.0445868, 0.0524956, 0.0753972, 0.0979086, 0.168594, 0.241084", \
            "0.0269434, 0.0277315, 0.0300416, 0.0332486, 0.0362788, 0.0406198, 0.0447171, 0.0525786, 0.0754883, 0.0979414, 0.168605, 0.24116", \
            "0.0279239, 0.0286935, 0.0309219, 0.0340947, 0.0370499, 0.0413046, 0.0453414, 0.0531029, 0.0757933, 0.0982834, 0.168623, 0.241344", \
            "0.0336913, 0.034502, 0.0368963, 0.0401401, 0.0430728, 0.0472175, 0.0510969, 0.0584334, 0.0800073, 0.10148, 0.170253, 0.241909", \
            "0.0389319, 0.0398643, 0.0424291, 0.0458745, 0.04901, 0.0533141, 0.0571991, 0.064521, 0.0855202, 0.106405, 0.173481, 0.244008", \
            "0.0491711, 0.0502814, 0.053363, 0.057385, 0.0609833, 0.0657635, 0.0700778, 0.0776447, 0.0980945, 0.117675, 0.181307, 0.249635", \
            "0.0577022, 0.058947, 0.0623602, 0.067035, 0.0709632, 0.0762948, 0.0810079, 0.0892005, 0.10988, 0.128866, 0.189457, 0.255466" );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (pils_delay_11x12) {
          values ( \
            "0.0376568, 0.0399469, 0.0468304, 0.0570918, 0.0671055, 0.0821336, 0.0969882, 0.126212, 0.214485, 0.302114, 0.570474, 0.838535", \
            "0.0413138, 0.0435074, 0.0501195, 0.0602137, 0.070209, 0.0852829, 0.100201, 0.129648, 0.218539, 0.306442, 0.575245, 0.843477", \
            "0.0534089, 0.055435, 0.0617357, 0.0714381, 0.0811337, 0.0959759, 0.110724, 0.140084, 0.229171, 0.31744, 0.586856, 0.855372", \
            "0.0680158, 0.0703456, 0.076635, 0.0859407, 0.0953852, 0.110027, 0.124605, 0.153718, 0.242641, 0.330892, 0.600577, 0.869324", \
            "0.0798498, 0.0826054, 0.0903927, 0.101053, 0.110279, 0.124613, 0.139082, 0.168057, 0.256598, 0.344802, 0.614573, 0.883429", \
            "0.102534, 0.106111, 0.11612, 0.129793, 0.141973, 0.158673, 0.17347, 0.201895, 0.289919, 0.377827, 0.647353, 0.916314", \
            "0.121562, 0.125785, 0.13768, 0.153899, 0.168283, 0.188013, 0.2056, 0.236608, 0.323903, 0.41154, 0.680685, 0.949559", \
            "0.158607, 0.164079, 0.179366, 0.200169, 0.218898, 0.244184, 0.266783, 0.306545, 0.403386, 0.49038, 0.758615, 1.0271", \
            "0.190865, 0.197113, 0.214976, 0.239461, 0.261472, 0.291531, 0.318272, 0.36523, 0.479199, 0.570147, 0.837421, 1.10546", \
            "0.257112, 0.264866, 0.28687, 0.317569, 0.345213, 0.383301, 0.417622, 0.478076, 0.624841, 0.740549, 1.02098, 1.28784", \
            "0.317812, 0.326509, 0.351645, 0.386724, 0.418505, 0.462744, 0.50279, 0.573804, 0.747045, 0.883874, 1.20495, 1.4717" );
        }
        rise_transition (pils_delay_11x12) {
          values ( \
            "0.0362349, 0.0390488, 0.0476246, 0.060632, 0.0735471, 0.0932731, 0.112874, 0.152036, 0.272096, 0.391889, 0.759574, 1.12736", \
            "0.0359425, 0.0387625, 0.0473829, 0.0604727, 0.0734427, 0.0932053, 0.112855, 0.152066, 0.272152, 0.391818, 0.759598, 1.12732", \
            "0.0363303, 0.0388554, 0.0468696, 0.0599874, 0.0730375, 0.0929733, 0.112748, 0.152006, 0.271999, 0.391836, 0.759573, 1.12736", \
            "0.0417971, 0.0439857, 0.0508953, 0.0621351, 0.0739318, 0.0927481, 0.112366, 0.151873, 0.272135, 0.391904, 0.759543, 1.12735", \
            "0.0494756, 0.051226, 0.057171, 0.0671753, 0.0779654, 0.0952519, 0.113456, 0.151564, 0.272069, 0.391917, 0.759584, 1.12735", \
            "0.0609776, 0.0638902, 0.0722742, 0.083553, 0.092306, 0.107032, 0.122968, 0.156862, 0.271808, 0.391903, 0.759618, 1.12737", \
            "0.071485, 0.0745943, 0.0838164, 0.0965833, 0.108181, 0.122979, 0.137273, 0.167932, 0.274974, 0.391735, 0.759609, 1.12733", \
            "0.0924555, 0.0965727, 0.107861, 0.123203, 0.136789, 0.155717, 0.172864, 0.203325, 0.295934, 0.401515, 0.759596, 1.12735", \
            "0.110201, 0.114693, 0.128236, 0.146214, 0.16202, 0.1839, 0.203353, 0.238024, 0.327696, 0.423855, 0.761825, 1.12738", \
            "0.143857, 0.149543, 0.16675, 0.189832, 0.210198, 0.238192, 0.262645, 0.305972, 0.412061, 0.499918, 0.797879, 1.13612", \
            "0.172601, 0.179636, 0.199152, 0.226064, 0.249949, 0.283046, 0.312292, 0.363258, 0.48647, 0.585605, 0.860763, 1.17341" );
        }
        cell_fall (pils_delay_11x12) {
          values ( \
            "0.0125944, 0.0130772, 0.0145222, 0.0166573, 0.0187367, 0.0218694, 0.024958, 0.0310844, 0.049727, 0.0683364, 0.125305, 0.182172", \
            "0.0170299, 0.0176235, 0.0192861, 0.0214457, 0.0235521, 0.0267278, 0.029851, 0.0360277, 0.0547277, 0.0733616, 0.130363, 0.187225", \
            "0.0227523, 0.0236933, 0.0263625, 0.029918, 0.0330378, 0.0372402, 0.040948, 0.0473928, 0.0661343, 0.0847563, 0.141795, 0.19871", \
            "0.0262988, 0.0275415, 0.031064, 0.0358021, 0.039932, 0.0455259, 0.0504254, 0.0589257, 0.0793748, 0.0979613, 0.154956, 0.21189", \
            "0.028335, 0.0298473, 0.034098, 0.0398143, 0.0447881, 0.0515218, 0.0574323, 0.0676807, 0.0920224, 0.111268, 0.168241, 0.225092", \
            "0.0301429, 0.0321489, 0.0377854, 0.0453269, 0.0519715, 0.0608915, 0.0687583, 0.0823507, 0.114489, 0.139342, 0.198891, 0.255646", \
            "0.0297067, 0.0321115, 0.0389018, 0.0479885, 0.0560115, 0.0667677, 0.0762215, 0.0926338, 0.13123, 0.160994, 0.229575, 0.28639", \
            "0.024187, 0.0273946, 0.0364057, 0.0484606, 0.0590306, 0.0733193, 0.0858721, 0.107573, 0.158756, 0.198234, 0.287985, 0.356183", \
            "0.015146, 0.0190115, 0.0298653, 0.0443991, 0.0571704, 0.0743878, 0.0895182, 0.1157, 0.177445, 0.224716, 0.332589, 0.414116", \
            "-0.0126398, -0.00753082, 0.00684128, 0.0261696, 0.0430986, 0.0658556, 0.0859553, 0.120607, 0.202535, 0.265183, 0.407713, 0.514803", \
            "-0.0456624, -0.0395655, -0.0223366, 0.000862931, 0.0212015, 0.0486248, 0.0728561, 0.114688, 0.21324, 0.288893, 0.460536, 0.589265" );
        }
        fall_transition (pils_delay_11x12) {
          values ( \
            "0.00633212, 0.00688167, 0.00858415, 0.0111792, 0.013774, 0.0177518, 0.0217448, 0.0296971, 0.0541398, 0.0785521, 0.153535, 0.228575", \
            "0.00793408, 0.00832538, 0.00962091, 0.0118007, 0.0141058, 0.0178551, 0.0217492, 0.0297075, 0.0540897, 0.0785079, 0.15346, 0.228437", \
            "0.013221, 0.0137979, 0.0154805, 0.0177886, 0.0198664, 0.0226622, 0.0256258, 0.0320617, 0.0544212, 0.0785402, 0.153587, 0.22842", \
            "0.0183458, 0.0190934, 0.0212131, 0.0240691, 0.0266471, 0.030224, 0.0334499, 0.0391443, 0.0582397, 0.0800029, 0.153503, 0.228523", \
            "0.0229659, 0.0238613, 0.0263531, 0.0297282, 0.0327162, 0.0368538, 0.0405593, 0.0471892, 0.0646331, 0.0844071, 0.15376, 0.228475", \
            "0.0324138, 0.0335642, 0.0368653, 0.0412278, 0.0451095, 0.0503259, 0.0550364, 0.0632407, 0.0837167, 0.10051, 0.160904, 0.230035", \
            "0.0408051, 0.042206, 0.0461563, 0.0514186, 0.0560031, 0.0622255, 0.0678199, 0.0774178, 0.101138, 0.120061, 0.174289, 0.23763", \
            "0.0580246, 0.0598728, 0.0651175, 0.072067, 0.0781383, 0.0862575, 0.0934581, 0.106037, 0.135976, 0.160059, 0.217029, 0.26969", \
            "0.0734621, 0.0757004, 0.0820577, 0.0904429, 0.0977229, 0.1075, 0.116151, 0.131039, 0.166761, 0.19454, 0.260731, 0.313043", \
            "0.105611, 0.108622, 0.116977, 0.128014, 0.137675, 0.150476, 0.161899, 0.181475, 0.227865, 0.26343, 0.347472, 0.413001", \
            "0.134894, 0.138489, 0.14851, 0.161786, 0.173325, 0.189008, 0.20248, 0.225978, 0.281236, 0.323831, 0.422859, 0.499613" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_11x12) {
          values ( \
            "0.07712453, 0.07722893, 0.07752424, 0.07793098, 0.07829219, 0.07877187, 0.07917896, 0.07983839, 0.08111531, 0.08184611, 0.08267069, 0.08296841", \
            "0.07694669, 0.07704983, 0.07734387, 0.07774756, 0.07810139, 0.07857135, 0.0789743, 0.07962473, 0.08090579, 0.08165099, 0.08249573, 0.08279813", \
            "0.07660199, 0.07670099, 0.07697631, 0.07734544, 0.07766255, 0.0780821, 0.0784343, 0.07901993, 0.08025185, 0.08103917, 0.08199155, 0.08235029", \
            "0.07617755, 0.07626251, 0.07649913, 0.07681552, 0.07709141, 0.07745282, 0.07776902, 0.07828877, 0.07948073, 0.08030585, 0.08140079, 0.08184179", \
            "0.07581755, 0.07589567, 0.07610961, 0.07639648, 0.07664537, 0.0769805, 0.07726916, 0.07775237, 0.07891175, 0.07974425, 0.08092685, 0.08143949", \
            "0.07531931, 0.07538357, 0.07557249, 0.07581454, 0.07602941, 0.07631558, 0.07656536, 0.07698845, 0.07806935, 0.07889465, 0.08016455, 0.08077043", \
            "0.07508261, 0.07514147, 0.07530537, 0.0755278, 0.07571135, 0.0759608, 0.07618718, 0.07657085, 0.07756751, 0.07838039, 0.07969313, 0.08035157", \
            "0.07493141, 0.07498703, 0.07513257, 0.0753253, 0.07549247, 0.07571528, 0.07590296, 0.07620941, 0.07703867, 0.07783967, 0.07914701, 0.07986143", \
            "0.07505128, 0.07509934, 0.07523319, 0.07541008, 0.07556086, 0.07575938, 0.07593517, 0.07625225, 0.07696037, 0.07767029, 0.07898933, 0.07972319", \
            "0.07578172, 0.07582456, 0.07594508, 0.07609767, 0.07623802, 0.07640827, 0.07655077, 0.07677856, 0.07744096, 0.07810984, 0.07929028, 0.08004016", \
            "0.07682895, 0.07686945, 0.07697809, 0.07712042, 0.07723989, 0.07740528, 0.07753464, 0.07774353, 0.07824933, 0.07887177, 0.08008677, 0.08078607" );
        }
        fall_power (pils_power_11x12) {
          values ( \
            "0.07633171, 0.07641596, 0.07665016, 0.07694097, 0.07719126, 0.07748522, 0.07771861, 0.07805931, 0.07859654, 0.07883605, 0.07911497, 0.0792076", \
            "0.0759851, 0.07606774, 0.07630566, 0.07660208, 0.0768471, 0.07714898, 0.07738078, 0.07772514, 0.07825355, 0.07849509, 0.07876936, 0.07886274", \
            "0.07547033, 0.07555006, 0.07577799, 0.076079, 0.07631813, 0.0766275, 0.07685698, 0.07721079, 0.07775372, 0.07799188, 0.07827716, 0.07837208", \
            "0.07509305, 0.0751718, 0.07539767, 0.07568515, 0.07592885, 0.07623202, 0.07647562, 0.07683052, 0.0774001, 0.07765975, 0.07796504, 0.07807319", \
            "0.0747924, 0.07486868, 0.07508612, 0.07536896, 0.07560965, 0.0759118, 0.07616045, 0.07652557, 0.07713411, 0.07741646, 0.07775759, 0.07787697", \
            "0.07420265, 0.07427405, 0.07447675, 0.07475249, 0.07499218, 0.07530295, 0.07556352, 0.07595995, 0.07666026, 0.07701169, 0.07745213, 0.07761597", \
            "0.07386266, 0.07392804, 0.07411411, 0.07437109, 0.07460689, 0.07491102, 0.07517333, 0.0755813, 0.07634791, 0.07674689, 0.077276, 0.07747998", \
            "0.0737333, 0.07378015, 0.07392028, 0.0741248, 0.07432606, 0.07460704, 0.07484669, 0.07524834, 0.07606783, 0.07652886, 0.07718734, 0.0774649", \
            "0.0739819, 0.07401644, 0.07411877, 0.07428043, 0.07444376, 0.07468453, 0.07490044, 0.07526324, 0.07607681, 0.07657328, 0.07731334, 0.07762861", \
            "0.07516698, 0.0751725, 0.07520411, 0.0752744, 0.07536269, 0.07551398, 0.07567913, 0.07597107, 0.07669732, 0.07718062, 0.07800689, 0.07838761", \
            "0.07675328, 0.07673944, 0.07670798, 0.07669804, 0.0767187, 0.07678518, 0.07688938, 0.07710108, 0.07771214, 0.07817352, 0.07899934, 0.07941638" );
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power (pils_power_11x12) {
          values ( \
            "0.06098912, 0.06124774, 0.06193035, 0.06271486, 0.0632969, 0.06393403, 0.06437359, 0.06494651, 0.06579008, 0.0662348, 0.06664456, 0.06678145", \
            "0.05928358, 0.05946943, 0.05997801, 0.06064036, 0.06119277, 0.06187867, 0.06241987, 0.06322227, 0.06459594, 0.06533189, 0.06613656, 0.06642566", \
            "0.05829227, 0.05839705, 0.05869776, 0.05910606, 0.05947098, 0.05996933, 0.06040054, 0.06113436, 0.06274343, 0.06376933, 0.06513416, 0.06569144", \
            "0.05808199, 0.05814924, 0.05833528, 0.05860105, 0.05884283, 0.05919465, 0.05950689, 0.06006764, 0.06150264, 0.06257274, 0.06421166, 0.06496982", \
            "0.05815161, 0.05819118, 0.05830662, 0.05848283, 0.0586498, 0.05888498, 0.0591218, 0.05955709, 0.06076689, 0.06177626, 0.06348768, 0.06436558", \
            "0.0586417, 0.05864798, 0.05865724, 0.05869726, 0.05875566, 0.05885142, 0.05895305, 0.05916329, 0.05995296, 0.06074675, 0.06232871, 0.06330259", \
            "0.05931868, 0.05930138, 0.05926188, 0.05922124, 0.05918328, 0.05916839, 0.0591754, 0.05926164, 0.05972325, 0.0603281, 0.06164698, 0.06257166", \
            "0.06120576, 0.06114636, 0.06099029, 0.06080229, 0.06067139, 0.06052105, 0.06038721, 0.06013647, 0.06000138, 0.06026621, 0.06097568, 0.06163785", \
            "0.06337272, 0.06326944, 0.06300969, 0.06268921, 0.06244884, 0.06214578, 0.06191987, 0.06153617, 0.06084918, 0.06078733, 0.06098571, 0.06136869", \
            "0.06893605, 0.06875117, 0.06824567, 0.0676601, 0.06718123, 0.0665742, 0.06609214, 0.06534895, 0.06391655, 0.06311433, 0.06225393, 0.06199433", \
            "0.0750075, 0.07472571, 0.07401186, 0.07312606, 0.07242444, 0.07155226, 0.07084798, 0.06973476, 0.06765082, 0.06639475, 0.06442395, 0.06355503" );
        }
        fall_power (pils_power_11x12) {
          values ( \
            "-0.009262554, -0.009012894, -0.008406186, -0.007799604, -0.00742074, -0.007056618, -0.00682188, -0.006538218, -0.00619458, -0.006066582, -0.005925912, -0.005883054", \
            "-0.01081147, -0.01051989, -0.009763512, -0.0089106, -0.008307996, -0.00767643, -0.007261422, -0.006737028, -0.006041832, -0.00577356, -0.00547854, -0.00537882", \
            "-0.0127666, -0.01250499, -0.01178542, -0.01086133, -0.0101217, -0.009273932, -0.008631782, -0.007765208, -0.006548732, -0.006033788, -0.005433308, -0.005216264", \
            "-0.01384451, -0.01363362, -0.01303435, -0.0122187, -0.01151346, -0.01061861, -0.009912573, -0.008882757, -0.007264233, -0.006539517, -0.005660307, -0.005334291", \
            "-0.01434245, -0.01418372, -0.01370744, -0.01301594, -0.01238266, -0.01154899, -0.01085343, -0.009769511, -0.007919777, -0.007035599, -0.005931461, -0.005506715", \
            "-0.01456522, -0.01448272, -0.01421964, -0.01379676, -0.01336842, -0.01273066, -0.01213914, -0.01114097, -0.009138398, -0.008038598, -0.006531332, -0.005922914", \
            "-0.01423418, -0.01419577, -0.0140796, -0.01384483, -0.01358276, -0.0131459, -0.01269315, -0.01187181, -0.009972486, -0.008794494, -0.007056864, -0.006305706", \
            "-0.01261743, -0.01266747, -0.01278017, -0.0128668, -0.01286695, -0.01278928, -0.01264537, -0.01224433, -0.01092811, -0.009863738, -0.007966376, -0.007032446", \
            "-0.01045663, -0.01056963, -0.01086915, -0.01118264, -0.0114008, -0.01158422, -0.01166117, -0.01164094, -0.01099755, -0.01022231, -0.008493497, -0.007509203", \
            "-0.004609962, -0.00483876, -0.00544329, -0.006195132, -0.006781914, -0.007462872, -0.00796716, -0.008635734, -0.00939294, -0.009415458, -0.008607762, -0.007834914", \
            "0.001868725, 0.001551057, 0.0006859556, -0.000406513, -0.001292383, -0.002387809, -0.003239353, -0.004492981, -0.006470407, -0.007259383, -0.007651585, -0.007342921" );
        }
      }
    }
  }
}
