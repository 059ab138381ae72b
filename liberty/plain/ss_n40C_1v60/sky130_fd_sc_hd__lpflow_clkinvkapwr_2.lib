/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -omit sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/c -jobs 3
   Cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2, corner ss_n40C_1v60 (ss, -40 C), netlist flavour plain:
   sky130_fd_sc_hd.spice sha256 c4a5e73005ba6d1cad092ee61db87ed08685cc7cf318eec529be1bafa8f56dec
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__ss_n40C_1v60.lib. */
library (pils_plain_sky130_fd_sc_hd__lpflow_clkinvkapwr_2_ss_n40C_1v60) {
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
      value : 3.200508e-05;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPB;
      value : -4.934329e-09;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPWR;
      value : 0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : KAPWR;
      value : -1.541973e-10;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPB;
      value : 0.001232901;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPWR;
      value : 0;
    }
    cell_leakage_power : 0.0006324504;
    pin (A) {
      direction : input;
      related_power_pin : KAPWR;
      related_ground_pin : VGND;
      input_signal_level : KAPWR;
      capacitance : 0.004041395;
      rise_capacitance : 0.004044482;
      fall_capacitance : 0.004038309;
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
            "0.020131, 0.0257735, 0.0335529, 0.0410784, 0.0634818, 0.0856588, 0.152853, 0.219671, 0.42323, 0.626631, 1.24545, 1.86425", \
            "0.0277056, 0.0331015, 0.0408717, 0.0484487, 0.0709892, 0.0932163, 0.160565, 0.227591, 0.431024, 0.634518, 1.25333, 1.8721", \
            "0.04577, 0.0509414, 0.0585353, 0.0660744, 0.0886029, 0.110984, 0.178481, 0.245616, 0.449153, 0.652668, 1.2715, 1.89032", \
            "0.0650788, 0.0717083, 0.0793861, 0.086801, 0.109321, 0.131681, 0.1991, 0.266336, 0.470025, 0.673605, 1.29247, 1.91129", \
            "0.0826334, 0.0907984, 0.10019, 0.107749, 0.13012, 0.152359, 0.220009, 0.287093, 0.490913, 0.694525, 1.31343, 1.93225", \
            "0.11963, 0.13102, 0.143904, 0.154229, 0.178416, 0.200624, 0.268107, 0.335189, 0.539079, 0.742721, 1.36174, 1.9806", \
            "0.153757, 0.167968, 0.184077, 0.196897, 0.226184, 0.249006, 0.316184, 0.383543, 0.587354, 0.791026, 1.41006, 2.02896", \
            "0.226209, 0.246522, 0.269021, 0.286862, 0.32732, 0.357619, 0.427908, 0.494859, 0.698696, 0.902364, 1.52146, 2.1404", \
            "0.293369, 0.319089, 0.347594, 0.369771, 0.420141, 0.457561, 0.539802, 0.606634, 0.810204, 1.01382, 1.63289, 2.25188", \
            "0.436274, 0.473762, 0.514511, 0.546121, 0.616726, 0.668272, 0.781177, 0.86285, 1.06774, 1.27117, 1.8901, 2.50906", \
            "0.568645, 0.617389, 0.669565, 0.709684, 0.798712, 0.863301, 1.00252, 1.10335, 1.32585, 1.52893, 2.14759, 2.76646" );
        }
        rise_transition (pils_delay_11x12) {
          values ( \
            "0.0108599, 0.0173755, 0.0272743, 0.0371346, 0.0671962, 0.097182, 0.188551, 0.279569, 0.556802, 0.83329, 1.67528, 2.51721", \
            "0.0108765, 0.01738, 0.0272211, 0.0371175, 0.067176, 0.0971529, 0.188475, 0.279539, 0.55669, 0.833431, 1.67519, 2.51726", \
            "0.0120459, 0.0176289, 0.0272739, 0.0371021, 0.0671331, 0.0971753, 0.18847, 0.27977, 0.55676, 0.833431, 1.67527, 2.5172", \
            "0.0166248, 0.0208385, 0.0288187, 0.0376814, 0.0671498, 0.0972275, 0.188452, 0.279809, 0.556696, 0.83346, 1.67523, 2.51728", \
            "0.0205955, 0.0257374, 0.0324128, 0.0402849, 0.0675787, 0.0971353, 0.188506, 0.279718, 0.556665, 0.833457, 1.67525, 2.51719", \
            "0.0292422, 0.0358672, 0.0438528, 0.0501411, 0.0726482, 0.0990077, 0.188572, 0.27968, 0.556718, 0.833447, 1.67519, 2.51727", \
            "0.0371957, 0.045201, 0.0544919, 0.0620867, 0.0818098, 0.105216, 0.188881, 0.279698, 0.556905, 0.83337, 1.67529, 2.51724", \
            "0.0545066, 0.064699, 0.07695, 0.0865806, 0.109126, 0.127421, 0.199007, 0.281964, 0.556782, 0.833365, 1.67518, 2.51729", \
            "0.0709848, 0.0833214, 0.0974179, 0.109085, 0.13533, 0.156364, 0.216722, 0.292567, 0.556739, 0.833257, 1.67531, 2.51727", \
            "0.107264, 0.122904, 0.141685, 0.15638, 0.190308, 0.217353, 0.277947, 0.33666, 0.568503, 0.833732, 1.67529, 2.51725", \
            "0.143218, 0.161248, 0.182809, 0.200586, 0.24109, 0.272484, 0.343281, 0.398518, 0.600584, 0.845691, 1.67538, 2.51734" );
        }
        cell_fall (pils_delay_11x12) {
          values ( \
            "0.016588, 0.0214102, 0.0275267, 0.033309, 0.0504422, 0.0672924, 0.118442, 0.169292, 0.324125, 0.478889, 0.949616, 1.42032", \
            "0.0224808, 0.0268862, 0.0330964, 0.0390279, 0.0563636, 0.073291, 0.124535, 0.17562, 0.33037, 0.485151, 0.955847, 1.42658", \
            "0.0345409, 0.0401773, 0.0467494, 0.0526818, 0.0701749, 0.0873233, 0.138717, 0.189706, 0.344668, 0.499483, 0.970223, 1.44094", \
            "0.0454715, 0.0528559, 0.0615916, 0.0686883, 0.0864516, 0.103657, 0.155163, 0.206272, 0.361244, 0.516024, 0.986825, 1.45754", \
            "0.0548739, 0.0637557, 0.0742167, 0.0827431, 0.102915, 0.120056, 0.171573, 0.222788, 0.377741, 0.532563, 1.00335, 1.47407", \
            "0.0733258, 0.0851936, 0.0990429, 0.110376, 0.137055, 0.15763, 0.209816, 0.260874, 0.415902, 0.570781, 1.04154, 1.51229", \
            "0.0890738, 0.10362, 0.120483, 0.134243, 0.166212, 0.191012, 0.248139, 0.299325, 0.454173, 0.609032, 1.07982, 1.55053", \
            "0.1198, 0.139859, 0.162715, 0.181135, 0.22399, 0.25701, 0.331347, 0.388218, 0.542709, 0.69749, 1.16814, 1.63878", \
            "0.145594, 0.17059, 0.19901, 0.221458, 0.273624, 0.313395, 0.40308, 0.471321, 0.63165, 0.786063, 1.25652, 1.72717", \
            "0.194292, 0.229738, 0.269378, 0.300692, 0.371568, 0.425491, 0.544877, 0.634529, 0.834802, 0.991615, 1.46107, 1.93147", \
            "0.233086, 0.278658, 0.328763, 0.36793, 0.456134, 0.521815, 0.667415, 0.775505, 1.01622, 1.19647, 1.66637, 2.13628" );
        }
        fall_transition (pils_delay_11x12) {
          values ( \
            "0.00780967, 0.0125664, 0.019766, 0.0269989, 0.0489255, 0.0709026, 0.13754, 0.204399, 0.407294, 0.609872, 1.22547, 1.84121", \
            "0.00788256, 0.012553, 0.0197599, 0.0269896, 0.0489471, 0.0708788, 0.137653, 0.204425, 0.407003, 0.609731, 1.22545, 1.84127", \
            "0.0120379, 0.0155465, 0.0212113, 0.027635, 0.0489144, 0.0709053, 0.137555, 0.20436, 0.407057, 0.609746, 1.22538, 1.8413", \
            "0.0165468, 0.0212297, 0.0268323, 0.0319436, 0.0505129, 0.0711226, 0.137565, 0.204336, 0.407271, 0.609883, 1.22542, 1.84126", \
            "0.0205604, 0.0261519, 0.0328283, 0.0383624, 0.0545298, 0.0734184, 0.137687, 0.204465, 0.407267, 0.609882, 1.22548, 1.84128", \
            "0.0289639, 0.0362583, 0.0448521, 0.0520184, 0.0689477, 0.0842379, 0.141051, 0.204612, 0.407058, 0.609832, 1.22537, 1.8413", \
            "0.0366764, 0.0453869, 0.0556585, 0.0640519, 0.083849, 0.0994221, 0.149518, 0.208644, 0.407281, 0.609773, 1.22533, 1.8413", \
            "0.0531657, 0.0645841, 0.0777903, 0.0884991, 0.114052, 0.134025, 0.180687, 0.229946, 0.410565, 0.609963, 1.22546, 1.84128", \
            "0.0687573, 0.0823565, 0.0980083, 0.11067, 0.140843, 0.164214, 0.218265, 0.26263, 0.42514, 0.612563, 1.22537, 1.84134", \
            "0.103563, 0.12135, 0.14088, 0.157225, 0.195376, 0.225667, 0.294671, 0.347992, 0.485246, 0.648778, 1.22564, 1.84132", \
            "0.137274, 0.158328, 0.181925, 0.201123, 0.245932, 0.280759, 0.361152, 0.423586, 0.567949, 0.709611, 1.24188, 1.84132" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_11x12) {
          values ( \
            "0.008652071, 0.008887198, 0.009012724, 0.009071654, 0.009141513, 0.009164127, 0.009164347, 0.009179985, 0.009232547, 0.009248636, 0.009269755, 0.00927649", \
            "0.00853315, 0.00869322, 0.008823198, 0.008903966, 0.009025238, 0.009071383, 0.009106644, 0.009119638, 0.009211531, 0.009231875, 0.009257472, 0.009265698", \
            "0.008425092, 0.008533415, 0.008632137, 0.008703663, 0.008844603, 0.008920465, 0.00900895, 0.009051536, 0.009172352, 0.009201499, 0.009241187, 0.009254216", \
            "0.008376961, 0.008464172, 0.008541774, 0.008598959, 0.008725084, 0.008802803, 0.008918388, 0.009000761, 0.009130776, 0.009171161, 0.009224478, 0.00924183", \
            "0.008350863, 0.00842998, 0.008493919, 0.008539249, 0.008646015, 0.008716745, 0.008850804, 0.008937532, 0.009088835, 0.009140878, 0.009207062, 0.00922948", \
            "0.008311793, 0.008385721, 0.008441702, 0.008477238, 0.008542475, 0.008604793, 0.008724724, 0.008801246, 0.00899123, 0.009077355, 0.009166797, 0.009197794", \
            "0.008284667, 0.008354806, 0.008414446, 0.008447961, 0.008500006, 0.008531479, 0.008631156, 0.008712564, 0.008929683, 0.009017096, 0.009127381, 0.009167464", \
            "0.008255027, 0.008312646, 0.008361615, 0.008399838, 0.008461865, 0.008481235, 0.008516926, 0.008575159, 0.008780436, 0.008895638, 0.009039681, 0.00909736", \
            "0.008237843, 0.008290819, 0.008333647, 0.008366809, 0.008437451, 0.008463523, 0.008454334, 0.008506244, 0.008677152, 0.008799595, 0.008961406, 0.009030208", \
            "0.008216857, 0.008258884, 0.00829918, 0.008323583, 0.008378295, 0.008421548, 0.008463028, 0.008410414, 0.008535028, 0.008644401, 0.008815627, 0.00890077", \
            "0.008204843, 0.008241723, 0.008277297, 0.008300924, 0.008342534, 0.008403108, 0.008472228, 0.008388614, 0.008457001, 0.008565699, 0.008729313, 0.008825402" );
        }
        fall_power (pils_power_11x12) {
          values ( \
            "-0.003732734, -0.003285118, -0.003086059, -0.00299611, -0.002895091, -0.002856467, -0.002822476, -0.002810892, -0.002794703, -0.00279443, -0.002786371, -0.002786763", \
            "-0.003905297, -0.003619107, -0.003362571, -0.003218308, -0.003024777, -0.002949556, -0.002869038, -0.002843612, -0.002814503, -0.002804863, -0.002795763, -0.002792851", \
            "-0.004205555, -0.00397203, -0.003722396, -0.003550622, -0.003266534, -0.003127838, -0.00297146, -0.002911459, -0.002850344, -0.002827179, -0.00280827, -0.002800192", \
            "-0.004351379, -0.00415803, -0.003941883, -0.00378151, -0.003468288, -0.003299742, -0.003074755, -0.002986908, -0.00288988, -0.002855502, -0.002821531, -0.002808715", \
            "-0.004428777, -0.004261968, -0.004073697, -0.0039278, -0.003621611, -0.003435289, -0.003167524, -0.003055776, -0.002927803, -0.002881609, -0.00283398, -0.002819433", \
            "-0.004527585, -0.004392064, -0.004242614, -0.004123325, -0.003856515, -0.003667113, -0.003348581, -0.003198163, -0.003010921, -0.002941185, -0.002864038, -0.002838464", \
            "-0.004582656, -0.004465278, -0.004335256, -0.00423303, -0.003998806, -0.003825723, -0.003493485, -0.003316158, -0.00308459, -0.002994363, -0.002894874, -0.002858811", \
            "-0.004657666, -0.004561663, -0.004455042, -0.004372469, -0.00418793, -0.004047666, -0.003739716, -0.003546368, -0.003245743, -0.003116239, -0.00296198, -0.002905911", \
            "-0.004698948, -0.004614663, -0.004521676, -0.004447719, -0.004286562, -0.004166588, -0.003889452, -0.003695879, -0.003376294, -0.003218782, -0.003023286, -0.002950585", \
            "-0.004753739, -0.004680811, -0.00460143, -0.004540659, -0.004407051, -0.00430952, -0.004085602, -0.003920789, -0.003596376, -0.003410747, -0.003151384, -0.003045062", \
            "-0.004782681, -0.00471922, -0.004649054, -0.004596436, -0.00447846, -0.004390502, -0.004195862, -0.00405402, -0.00375178, -0.003559887, -0.003262294, -0.003129086" );
        }
      }
    }
  }
}
