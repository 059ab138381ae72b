/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -omit sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/c -jobs 3
   Cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2, corner tt_025C_1v80 (tt, 25 C), netlist flavour plain:
   sky130_fd_sc_hd.spice sha256 c4a5e73005ba6d1cad092ee61db87ed08685cc7cf318eec529be1bafa8f56dec
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_025C_1v80.lib. */
library (pils_plain_sky130_fd_sc_hd__lpflow_clkinvkapwr_2_tt_025C_1v80) {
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
      value : 0.0001447521;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPB;
      value : 2.428616e-07;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPWR;
      value : 0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : KAPWR;
      value : 2.46862e-05;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPB;
      value : 0.0081492;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPWR;
      value : 0;
    }
    cell_leakage_power : 0.004159441;
    pin (A) {
      direction : input;
      related_power_pin : KAPWR;
      related_ground_pin : VGND;
      input_signal_level : KAPWR;
      capacitance : 0.004492521;
      rise_capacitance : 0.004494351;
      fall_capacitance : 0.004490692;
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
            "0.0122395, 0.0152292, 0.0194983, 0.0235456, 0.0355026, 0.0472744, 0.0826962, 0.117879, 0.224993, 0.332049, 0.657617, 0.98319", \
            "0.0180472, 0.0210912, 0.0252239, 0.0292525, 0.0412798, 0.0531002, 0.0886145, 0.123907, 0.231003, 0.338097, 0.663686, 0.989259", \
            "0.0269277, 0.0321074, 0.0381217, 0.0429735, 0.0550225, 0.0667694, 0.102435, 0.137763, 0.244962, 0.352077, 0.677701, 1.0033", \
            "0.0346027, 0.0415551, 0.0495606, 0.0560011, 0.0709827, 0.0828472, 0.118466, 0.153789, 0.261043, 0.368185, 0.693859, 1.01947", \
            "0.0409313, 0.049396, 0.0591409, 0.0669632, 0.0850243, 0.0989264, 0.134518, 0.169866, 0.27719, 0.384325, 0.710027, 1.03565", \
            "0.0529166, 0.0642571, 0.0774164, 0.087863, 0.112015, 0.13049, 0.172018, 0.207213, 0.314467, 0.421614, 0.747329, 1.07296", \
            "0.062946, 0.0766445, 0.0925411, 0.105375, 0.134694, 0.157009, 0.20703, 0.244748, 0.35181, 0.45895, 0.784649, 1.11028", \
            "0.0826775, 0.100498, 0.121491, 0.138624, 0.178041, 0.208012, 0.274688, 0.324202, 0.438263, 0.545253, 0.87081, 1.19643", \
            "0.0999569, 0.12096, 0.146012, 0.166403, 0.214168, 0.250634, 0.331564, 0.391574, 0.524516, 0.631823, 0.95714, 1.28269", \
            "0.135264, 0.161842, 0.193829, 0.220289, 0.2832, 0.331892, 0.440583, 0.521088, 0.697466, 0.828432, 1.15657, 1.48183", \
            "0.16742, 0.198103, 0.235496, 0.266708, 0.341517, 0.399923, 0.531555, 0.629456, 0.843516, 1.0012, 1.35649, 1.68134" );
        }
        rise_transition (pils_delay_11x12) {
          values ( \
            "0.00628696, 0.00987365, 0.0153194, 0.0207773, 0.0373267, 0.0538658, 0.104182, 0.154371, 0.30687, 0.459472, 0.923414, 1.38742", \
            "0.00815647, 0.0107269, 0.0154485, 0.0207858, 0.0373372, 0.053853, 0.10418, 0.154426, 0.306979, 0.459469, 0.923401, 1.38742", \
            "0.0136894, 0.0171184, 0.0208326, 0.0245586, 0.0384706, 0.0539987, 0.104245, 0.154436, 0.306948, 0.45947, 0.923374, 1.38742", \
            "0.0187044, 0.0228974, 0.0280009, 0.0322937, 0.0435935, 0.0571406, 0.104167, 0.154452, 0.306977, 0.459454, 0.923387, 1.38742", \
            "0.0232285, 0.0281869, 0.0340595, 0.0389545, 0.0509005, 0.0626581, 0.106025, 0.154426, 0.30693, 0.459465, 0.923421, 1.38743", \
            "0.0322705, 0.0389326, 0.0467094, 0.0529182, 0.0678153, 0.0799147, 0.1161, 0.15934, 0.307001, 0.459465, 0.923414, 1.3874", \
            "0.0399498, 0.0482705, 0.0576061, 0.0652012, 0.0827891, 0.0966223, 0.131037, 0.169647, 0.308257, 0.459467, 0.923423, 1.38741", \
            "0.0552317, 0.0664099, 0.0793042, 0.0894512, 0.112456, 0.130087, 0.171117, 0.204384, 0.324562, 0.463679, 0.923416, 1.38744", \
            "0.0686559, 0.0820485, 0.0978622, 0.110457, 0.138733, 0.159819, 0.207656, 0.245389, 0.352337, 0.480164, 0.923444, 1.38744", \
            "0.0964666, 0.113371, 0.133908, 0.151043, 0.189551, 0.218614, 0.281755, 0.329237, 0.440259, 0.546344, 0.942048, 1.38789", \
            "0.122115, 0.141686, 0.165616, 0.186013, 0.233186, 0.268734, 0.346254, 0.403029, 0.531753, 0.634596, 0.989732, 1.40646" );
        }
        cell_fall (pils_delay_11x12) {
          values ( \
            "0.0128924, 0.0161738, 0.020823, 0.0252102, 0.0379104, 0.0502457, 0.0873465, 0.124249, 0.236265, 0.34826, 0.688783, 1.02906", \
            "0.0168583, 0.0203143, 0.0248918, 0.0292948, 0.0421758, 0.054705, 0.092014, 0.128965, 0.241107, 0.353124, 0.69368, 1.03398", \
            "0.022286, 0.0276411, 0.0341485, 0.0395044, 0.0527659, 0.0653156, 0.102895, 0.139973, 0.252276, 0.364346, 0.704972, 1.0453", \
            "0.0259392, 0.0329043, 0.0413206, 0.0483085, 0.064979, 0.0780848, 0.115616, 0.152787, 0.265159, 0.377323, 0.717992, 1.05836", \
            "0.0282496, 0.0366192, 0.0466355, 0.0549086, 0.0746711, 0.090261, 0.12855, 0.165678, 0.278127, 0.390306, 0.731034, 1.07143", \
            "0.0309522, 0.0419084, 0.0550168, 0.065822, 0.0916108, 0.111798, 0.158396, 0.195829, 0.30816, 0.420332, 0.761103, 1.10153", \
            "0.0316139, 0.0446554, 0.0604315, 0.0733722, 0.104031, 0.128166, 0.183554, 0.226146, 0.338487, 0.450614, 0.791356, 1.1318", \
            "0.0294641, 0.0464155, 0.066902, 0.0837537, 0.124077, 0.155605, 0.227847, 0.283121, 0.409066, 0.520863, 0.861363, 1.20181", \
            "0.0246666, 0.044742, 0.0690507, 0.0890386, 0.137183, 0.174752, 0.261014, 0.326836, 0.476029, 0.591602, 0.931595, 1.27193", \
            "0.00896494, 0.0345397, 0.0656078, 0.0914154, 0.153664, 0.202696, 0.315387, 0.401408, 0.595684, 0.742947, 1.09437, 1.4341", \
            "-0.0101427, 0.0198018, 0.0560942, 0.0865775, 0.160044, 0.218135, 0.352486, 0.455143, 0.686842, 0.862175, 1.25828, 1.59705" );
        }
        fall_transition (pils_delay_11x12) {
          values ( \
            "0.0056044, 0.00905324, 0.0143176, 0.0195894, 0.0355578, 0.0515872, 0.10029, 0.148817, 0.296569, 0.444011, 0.892921, 1.34186", \
            "0.00712486, 0.00977723, 0.0144626, 0.0195732, 0.0355844, 0.0516024, 0.100231, 0.148939, 0.296475, 0.444088, 0.892895, 1.34184", \
            "0.0118584, 0.0155471, 0.0200049, 0.0236806, 0.0369487, 0.051854, 0.100247, 0.148931, 0.29645, 0.444071, 0.892931, 1.34185", \
            "0.0163603, 0.0210905, 0.0267073, 0.0313541, 0.0429735, 0.0557543, 0.100615, 0.148838, 0.296586, 0.444021, 0.892909, 1.34184", \
            "0.0203381, 0.0260081, 0.0326387, 0.0380594, 0.0512079, 0.0624295, 0.103228, 0.149332, 0.29659, 0.444101, 0.892917, 1.34183", \
            "0.0282357, 0.0357118, 0.0443389, 0.0514132, 0.0680773, 0.0812713, 0.116211, 0.156601, 0.296476, 0.444014, 0.892931, 1.34187", \
            "0.0351201, 0.0442126, 0.0545311, 0.0628844, 0.082483, 0.0981007, 0.134323, 0.170197, 0.299824, 0.444034, 0.892942, 1.34187", \
            "0.0492221, 0.0610119, 0.0746725, 0.0857005, 0.111337, 0.130959, 0.176649, 0.212737, 0.323358, 0.45329, 0.89296, 1.34187", \
            "0.0618326, 0.0758232, 0.0921635, 0.105198, 0.135923, 0.159311, 0.213087, 0.255022, 0.35951, 0.477073, 0.893719, 1.34187", \
            "0.0883764, 0.10608, 0.12716, 0.14406, 0.184372, 0.215011, 0.284873, 0.338195, 0.461801, 0.562642, 0.927804, 1.34661", \
            "0.113113, 0.133455, 0.157959, 0.178351, 0.22596, 0.262961, 0.346467, 0.409702, 0.554292, 0.666944, 0.994041, 1.38107" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_11x12) {
          values ( \
            "0.01174794, 0.01208229, 0.01236828, 0.01252553, 0.01272045, 0.01278577, 0.01285127, 0.01291862, 0.01301786, 0.01304349, 0.01306882, 0.01307898", \
            "0.0115716, 0.01178148, 0.01201137, 0.01217279, 0.01244187, 0.01256605, 0.01271738, 0.01281728, 0.01296327, 0.01300323, 0.01304474, 0.01305498", \
            "0.01151474, 0.01162447, 0.01176052, 0.01186478, 0.01210165, 0.01224989, 0.01250802, 0.01263004, 0.01286082, 0.01293111, 0.01300329, 0.01303019", \
            "0.01155252, 0.0116117, 0.01169929, 0.01177636, 0.01192901, 0.0120497, 0.01231054, 0.01247419, 0.01275765, 0.01285606, 0.01296072, 0.01299186", \
            "0.01162074, 0.01164585, 0.01169996, 0.01176078, 0.01187885, 0.01195064, 0.01217577, 0.01234776, 0.01266955, 0.0127878, 0.01291743, 0.01296548", \
            "0.01183511, 0.01180643, 0.0117994, 0.01180775, 0.0118907, 0.01191969, 0.01203114, 0.0121897, 0.01252213, 0.01265981, 0.01283105, 0.01289838", \
            "0.01209364, 0.01202235, 0.011968, 0.01194118, 0.01195407, 0.01199851, 0.01204651, 0.01210131, 0.01241135, 0.0125559, 0.01275672, 0.01283589", \
            "0.01277015, 0.01261928, 0.01248298, 0.01239493, 0.01227113, 0.01219858, 0.0121324, 0.01207282, 0.0122869, 0.01241506, 0.01263091, 0.01273284", \
            "0.0135171, 0.01329269, 0.01308168, 0.01294316, 0.01268868, 0.01255622, 0.01233625, 0.01225505, 0.01229705, 0.01238072, 0.01256931, 0.01267739", \
            "0.0153822, 0.01500998, 0.01464109, 0.01438615, 0.01389225, 0.01359557, 0.01307917, 0.01289826, 0.01262098, 0.01253165, 0.01257157, 0.01264667", \
            "0.01735525, 0.01685833, 0.01634867, 0.01599087, 0.0152798, 0.0148376, 0.01405669, 0.01367667, 0.01323104, 0.01292112, 0.01272617, 0.01271736" );
        }
        fall_power (pils_power_11x12) {
          values ( \
            "-0.005758715, -0.005332618, -0.004917134, -0.004670203, -0.004323874, -0.004187422, -0.004043009, -0.003991457, -0.003940388, -0.00392071, -0.00390586, -0.003900102", \
            "-0.006303945, -0.005965845, -0.005565468, -0.005274098, -0.004766707, -0.004522971, -0.004227285, -0.004119348, -0.004006011, -0.003964893, -0.003926938, -0.003913474", \
            "-0.006631729, -0.006435286, -0.006165421, -0.005928206, -0.005401018, -0.005073364, -0.004586702, -0.004384018, -0.004148825, -0.00406407, -0.003976, -0.003940993", \
            "-0.006694923, -0.006570392, -0.006392396, -0.006222099, -0.005793064, -0.00546928, -0.004905966, -0.004634026, -0.004296827, -0.004170015, -0.004031357, -0.003973649", \
            "-0.006675554, -0.00659501, -0.006474431, -0.006348136, -0.006010308, -0.005719515, -0.005151528, -0.004844056, -0.00443249, -0.004264319, -0.004082613, -0.004003933", \
            "-0.006533748, -0.006516829, -0.006466467, -0.006406054, -0.006207346, -0.006012799, -0.005525767, -0.005202091, -0.00469189, -0.00446718, -0.004198586, -0.004078114", \
            "-0.006328792, -0.006358276, -0.006360357, -0.006341192, -0.006232848, -0.006107635, -0.005729633, -0.005431346, -0.004897308, -0.004630958, -0.004299753, -0.004142915", \
            "-0.005736598, -0.005854194, -0.005954401, -0.006007451, -0.0060606, -0.006038814, -0.005869753, -0.005672734, -0.005202797, -0.004912986, -0.004491354, -0.004277185", \
            "-0.005040042, -0.005241887, -0.005426082, -0.00554132, -0.005721394, -0.00578767, -0.005787134, -0.005690922, -0.005345019, -0.005080954, -0.004636025, -0.004384044", \
            "-0.00323992, -0.003597961, -0.003958802, -0.004205974, -0.004654857, -0.004897588, -0.005230417, -0.005338129, -0.005322381, -0.005185626, -0.004820226, -0.00455309", \
            "-0.001299713, -0.001780507, -0.002293034, -0.002658266, -0.003357219, -0.003766553, -0.004406495, -0.004698408, -0.004998873, -0.005021587, -0.004834258, -0.004615052" );
        }
      }
    }
  }
}
