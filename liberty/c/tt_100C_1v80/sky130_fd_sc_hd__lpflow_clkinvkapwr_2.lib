/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -omit sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/c -jobs 3
   Cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2, corner tt_100C_1v80 (tt, 100 C), netlist flavour c:
   sky130_fd_sc_hd__lpflow_clkinvkapwr_2.spice sha256 8d6221290ade65be4dffec549e263fb58e9aad6830976abbb0818d615953127d
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_100C_1v80.lib. */
library (pils_c_sky130_fd_sc_hd__lpflow_clkinvkapwr_2_tt_100C_1v80) {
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
      value : 0.01232835;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPB;
      value : 3.032297e-07;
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
      value : 0.01228122;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPWR;
      value : 0;
    }
    cell_leakage_power : 0.02758243;
    pin (A) {
      direction : input;
      related_power_pin : KAPWR;
      related_ground_pin : VGND;
      input_signal_level : KAPWR;
      capacitance : 0.005685626;
      rise_capacitance : 0.005686848;
      fall_capacitance : 0.005684404;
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
            "0.015712, 0.0183626, 0.0221709, 0.0259028, 0.0368646, 0.0476417, 0.0801588, 0.11246, 0.210573, 0.30867, 0.607009, 0.90535", \
            "0.0208969, 0.0234171, 0.0271857, 0.0308893, 0.041895, 0.0528006, 0.0853056, 0.117766, 0.215911, 0.314045, 0.612415, 0.91076", \
            "0.0296174, 0.0335981, 0.0387022, 0.0430897, 0.0541061, 0.064953, 0.0976611, 0.130014, 0.228319, 0.326492, 0.6249, 0.923263", \
            "0.0362722, 0.0415109, 0.0482194, 0.0539616, 0.0680825, 0.0793083, 0.111974, 0.144376, 0.242691, 0.34086, 0.639304, 0.937675", \
            "0.0414062, 0.047682, 0.0557245, 0.0626398, 0.0795327, 0.0930323, 0.126371, 0.158776, 0.257077, 0.355264, 0.65372, 0.952101", \
            "0.0505003, 0.0585839, 0.0690811, 0.0781374, 0.100431, 0.118196, 0.159406, 0.192258, 0.290397, 0.388529, 0.686993, 0.98537", \
            "0.0576405, 0.0670818, 0.0794511, 0.0902049, 0.116871, 0.138127, 0.187537, 0.225386, 0.323832, 0.421921, 0.72031, 1.01868", \
            "0.0706038, 0.0824637, 0.0980474, 0.111737, 0.146095, 0.17404, 0.239058, 0.28875, 0.401363, 0.499231, 0.797351, 1.09563", \
            "0.0809974, 0.0946664, 0.112788, 0.128736, 0.168973, 0.202038, 0.279706, 0.339472, 0.474033, 0.576904, 0.874629, 1.17276", \
            "0.0999735, 0.117034, 0.139612, 0.15947, 0.210163, 0.252104, 0.352547, 0.43097, 0.608195, 0.741465, 1.05345, 1.35109", \
            "0.115252, 0.134896, 0.160974, 0.18401, 0.242926, 0.291667, 0.409588, 0.502605, 0.715059, 0.875016, 1.23262, 1.53" );
        }
        rise_transition (pils_delay_11x12) {
          values ( \
            "0.0108242, 0.0141642, 0.0192324, 0.0242947, 0.03965, 0.0550838, 0.101839, 0.148562, 0.290498, 0.432328, 0.863847, 1.29541", \
            "0.0119227, 0.0146634, 0.0192529, 0.0243002, 0.0396837, 0.0550793, 0.101885, 0.148662, 0.29043, 0.432279, 0.863826, 1.2954", \
            "0.0193521, 0.0220594, 0.0249967, 0.0285683, 0.0413095, 0.0555173, 0.101866, 0.148636, 0.290399, 0.432347, 0.863845, 1.29541", \
            "0.0254516, 0.0289308, 0.0334134, 0.0374515, 0.0476483, 0.0598525, 0.102412, 0.14866, 0.290465, 0.432317, 0.863844, 1.2954", \
            "0.0308367, 0.0349073, 0.0402671, 0.0447484, 0.0562726, 0.0667848, 0.105514, 0.149268, 0.290408, 0.432337, 0.863848, 1.29542", \
            "0.0412432, 0.0466072, 0.0536626, 0.0595179, 0.0742965, 0.0864756, 0.119377, 0.157609, 0.290636, 0.432347, 0.863852, 1.29542", \
            "0.0502049, 0.056668, 0.0649332, 0.0721954, 0.089654, 0.103814, 0.137706, 0.17162, 0.295037, 0.432367, 0.863819, 1.29542", \
            "0.0679659, 0.0762498, 0.0869572, 0.0964071, 0.119906, 0.138364, 0.180908, 0.214799, 0.320134, 0.443767, 0.863864, 1.29544", \
            "0.0836767, 0.0933485, 0.105965, 0.117184, 0.144934, 0.167303, 0.218324, 0.257755, 0.357214, 0.469194, 0.8659, 1.29544", \
            "0.116522, 0.128518, 0.144431, 0.15845, 0.193986, 0.22309, 0.290707, 0.342365, 0.459579, 0.556176, 0.904262, 1.30325", \
            "0.147116, 0.160664, 0.17877, 0.195155, 0.236464, 0.27079, 0.351651, 0.414087, 0.553369, 0.660218, 0.973359, 1.34202" );
        }
        cell_fall (pils_delay_11x12) {
          values ( \
            "0.0201205, 0.0234848, 0.028377, 0.0330949, 0.0469718, 0.060556, 0.101224, 0.141686, 0.264508, 0.387258, 0.760472, 1.13346", \
            "0.0237069, 0.0270229, 0.0319493, 0.0367397, 0.0508309, 0.0645357, 0.105468, 0.146076, 0.269013, 0.391818, 0.765075, 1.13809", \
            "0.0315954, 0.0359404, 0.0416405, 0.0465507, 0.0606002, 0.0743672, 0.115548, 0.156288, 0.279465, 0.402349, 0.775725, 1.14878", \
            "0.0372304, 0.0427472, 0.0500672, 0.056491, 0.0726221, 0.0863302, 0.127543, 0.16831, 0.291575, 0.414519, 0.787977, 1.1611", \
            "0.0412202, 0.047745, 0.0563419, 0.0639287, 0.0829604, 0.0985226, 0.139716, 0.180487, 0.303814, 0.426785, 0.800294, 1.17342", \
            "0.0476227, 0.055863, 0.0667895, 0.0764327, 0.100776, 0.120811, 0.168501, 0.209038, 0.332226, 0.455173, 0.828723, 1.20192", \
            "0.0520307, 0.0615802, 0.0743158, 0.0855115, 0.114227, 0.137665, 0.193947, 0.238157, 0.361017, 0.483948, 0.857481, 1.2307", \
            "0.0584412, 0.0704088, 0.0862735, 0.100391, 0.136398, 0.166287, 0.238293, 0.295087, 0.42823, 0.550745, 0.92394, 1.29712", \
            "0.0623376, 0.0761015, 0.0944405, 0.110692, 0.152518, 0.187247, 0.271643, 0.338567, 0.493986, 0.618206, 0.990729, 1.36372", \
            "0.066401, 0.0836001, 0.106344, 0.126398, 0.178293, 0.22168, 0.327847, 0.412995, 0.612187, 0.766462, 1.14589, 1.51806", \
            "0.0669608, 0.0865891, 0.112785, 0.135997, 0.195883, 0.245889, 0.368831, 0.467928, 0.701823, 0.883771, 1.30253, 1.67346" );
        }
        fall_transition (pils_delay_11x12) {
          values ( \
            "0.0116148, 0.0154616, 0.0213031, 0.0271517, 0.0449462, 0.0626906, 0.116814, 0.170867, 0.33464, 0.498541, 0.997105, 1.49575", \
            "0.0117797, 0.0154496, 0.0213105, 0.0271501, 0.0449106, 0.0627363, 0.116792, 0.17086, 0.334626, 0.498536, 0.997114, 1.49576", \
            "0.0177044, 0.0207319, 0.0249343, 0.0296147, 0.0454525, 0.0627204, 0.116807, 0.170869, 0.33463, 0.49855, 0.997082, 1.49574", \
            "0.0236292, 0.027594, 0.0327969, 0.0373528, 0.050503, 0.0655613, 0.116765, 0.170846, 0.334691, 0.498554, 0.99712, 1.49577", \
            "0.0286815, 0.0333847, 0.0394635, 0.0448038, 0.0581725, 0.0714926, 0.118787, 0.170724, 0.334591, 0.498545, 0.99709, 1.49577", \
            "0.0385128, 0.044579, 0.0524344, 0.0591609, 0.0762314, 0.0902659, 0.13051, 0.176879, 0.334697, 0.498478, 0.997102, 1.49576", \
            "0.0470651, 0.0540851, 0.0633289, 0.0713484, 0.0913386, 0.107772, 0.147709, 0.189546, 0.336803, 0.498583, 0.997129, 1.49576", \
            "0.0644216, 0.0732503, 0.0847884, 0.0949081, 0.120544, 0.141365, 0.190873, 0.230616, 0.358325, 0.505555, 0.997139, 1.49575", \
            "0.0800864, 0.0902067, 0.103488, 0.115323, 0.145018, 0.169564, 0.22785, 0.273861, 0.393229, 0.527931, 0.997346, 1.4958", \
            "0.11295, 0.125429, 0.142013, 0.156484, 0.193641, 0.224174, 0.298309, 0.357187, 0.494456, 0.610374, 1.02707, 1.49838", \
            "0.143436, 0.157627, 0.17672, 0.19331, 0.2362, 0.271795, 0.358154, 0.426954, 0.587662, 0.713716, 1.09043, 1.52887" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_11x12) {
          values ( \
            "0.0157607, 0.01600408, 0.01623662, 0.01637884, 0.01658673, 0.01666901, 0.01675923, 0.0167492, 0.01688933, 0.01691927, 0.01694985, 0.01696045", \
            "0.01539273, 0.01558246, 0.01580549, 0.01596512, 0.01626318, 0.01641243, 0.01659921, 0.01664498, 0.01682299, 0.01687167, 0.01692054, 0.01693841", \
            "0.01528022, 0.01537091, 0.01549718, 0.01560628, 0.01586622, 0.01604808, 0.01633564, 0.01644298, 0.01670331, 0.01678733, 0.01687358, 0.01690026", \
            "0.01541563, 0.01544316, 0.0155072, 0.01556204, 0.01573035, 0.01585696, 0.01616748, 0.01628736, 0.01659331, 0.01670404, 0.01682288, 0.01686837", \
            "0.0156402, 0.01562674, 0.01563017, 0.01565236, 0.01573888, 0.01583367, 0.01602746, 0.01616891, 0.01650954, 0.0166378, 0.0167813, 0.01683784", \
            "0.01631302, 0.01622064, 0.01613215, 0.01607671, 0.01601545, 0.01601071, 0.01605499, 0.01608333, 0.0164037, 0.01654071, 0.01670755, 0.01677636", \
            "0.01709226, 0.01694051, 0.01677651, 0.01665967, 0.0164575, 0.01637083, 0.01628152, 0.01618033, 0.01639276, 0.01650655, 0.01666314, 0.01672725", \
            "0.01909141, 0.01882695, 0.01852198, 0.0182885, 0.0178157, 0.01754284, 0.01708715, 0.01677597, 0.01661637, 0.01661646, 0.01668295, 0.01672923", \
            "0.02123965, 0.02088463, 0.02046051, 0.02012884, 0.0194418, 0.01897769, 0.01817099, 0.01774708, 0.017117, 0.01695839, 0.01684105, 0.01682652", \
            "0.02647587, 0.02595284, 0.02531017, 0.02479118, 0.02363424, 0.02282398, 0.02127637, 0.02035972, 0.01905661, 0.01834495, 0.01760222, 0.01735163", \
            "0.03190675, 0.0312603, 0.03044644, 0.02977262, 0.02822647, 0.02711809, 0.02492396, 0.0236007, 0.02149044, 0.02034245, 0.01879221, 0.01820189" );
        }
        fall_power (pils_power_11x12) {
          values ( \
            "-0.003486466, -0.003200559, -0.002906097, -0.002705275, -0.002385424, -0.002239569, -0.002064388, -0.002000281, -0.001931016, -0.001909397, -0.001884511, -0.001878707", \
            "-0.004243964, -0.003974904, -0.003647014, -0.003394634, -0.002917905, -0.002655219, -0.002312925, -0.002175692, -0.002024506, -0.00196998, -0.001916673, -0.001896597", \
            "-0.004733128, -0.004566805, -0.004335079, -0.004124199, -0.00363496, -0.003300412, -0.002765033, -0.002513924, -0.002216871, -0.002101133, -0.001986347, -0.001938129", \
            "-0.00477319, -0.004680478, -0.004539903, -0.004403387, -0.004022465, -0.003717345, -0.003130662, -0.002814734, -0.002397808, -0.002237478, -0.002053468, -0.001986107", \
            "-0.004658203, -0.004615549, -0.004538288, -0.004448391, -0.004180127, -0.003930933, -0.003372522, -0.003036086, -0.002557772, -0.00235224, -0.002118972, -0.002023393", \
            "-0.004153597, -0.004192908, -0.004219574, -0.004221745, -0.004150535, -0.004031436, -0.003657494, -0.003350179, -0.002817949, -0.002562889, -0.002248216, -0.002110582", \
            "-0.003481055, -0.003586244, -0.003698368, -0.003768435, -0.003851737, -0.003845207, -0.003666875, -0.003446265, -0.002969917, -0.002700712, -0.002339252, -0.002173207", \
            "-0.001623753, -0.001862837, -0.002138482, -0.002338469, -0.002727325, -0.002941017, -0.00318576, -0.003205333, -0.00300189, -0.00280054, -0.002449579, -0.002254923", \
            "0.0004502575, 0.0001030598, -0.0003096992, -0.0006245551, -0.00128044, -0.001687016, -0.002310818, -0.002566469, -0.00272076, -0.002660724, -0.002427844, -0.002252945", \
            "0.005584559, 0.005056788, 0.004398665, 0.003863564, 0.002678617, 0.001877568, 0.0004574085, -0.0003039931, -0.001336807, -0.001711894, -0.001991529, -0.001985068", \
            "0.010971, 0.01031282, 0.009469937, 0.008767535, 0.007147826, 0.006001253, 0.003842087, 0.002596163, 0.0007004599, -0.0001560064, -0.001113218, -0.001385439" );
        }
      }
    }
  }
}
