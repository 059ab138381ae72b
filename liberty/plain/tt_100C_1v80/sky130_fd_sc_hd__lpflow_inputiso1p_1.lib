/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -jobs 3
   Cell sky130_fd_sc_hd__lpflow_inputiso1p_1, corner tt_100C_1v80 (tt, 100 C), netlist flavour plain:
   sky130_fd_sc_hd.spice sha256 a1218c2711e9de2755f37f8dc0a1cf443485fd05ccfe9f28dccd1b27da13e4d4
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_100C_1v80.lib. */
library (pils_plain_sky130_fd_sc_hd__lpflow_inputiso1p_1_tt_100C_1v80) {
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
  lu_table_template (pils_delay_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
    index_2 ("0.0005, 0.00131413, 0.00345385, 0.00907758, 0.0238581, 0.0627052, 0.164805");
  }
  power_lut_template (pils_power_9x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
    index_2 ("0.0005, 0.00131413, 0.00345385, 0.00907758, 0.0238581, 0.0627052, 0.164805");
  }
  cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
    area : 6.256;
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
      value : 0.002716555;
    }
    leakage_power () {
      when : "!A&!SLEEP";
      related_pg_pin : VPWR;
      value : 0.02124946;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPB;
      value : 0.0004132843;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPWR;
      value : 0.01763144;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPB;
      value : 0.004065707;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPWR;
      value : 0.01807902;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPB;
      value : 0.004089634;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPWR;
      value : 0.01594026;
    }
    cell_leakage_power : 0.02104634;
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.001115467;
      rise_capacitance : 0.001115712;
      fall_capacitance : 0.001115221;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin (SLEEP) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.001105853;
      rise_capacitance : 0.001106325;
      fall_capacitance : 0.001105382;
      max_transition : 1.5;
      isolation_cell_enable_pin : true;
    }
    pin (X) {
      direction : output;
      function : "A | SLEEP";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      power_down_function : "!VPWR + VGND";
      max_capacitance : 0.164805;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pils_delay_9x7) {
          values ( \
            "0.0401745, 0.0471793, 0.0632419, 0.102468, 0.202594, 0.464689, 1.15321", \
            "0.0447969, 0.0517626, 0.0677748, 0.107017, 0.207191, 0.469316, 1.15785", \
            "0.0550975, 0.0619326, 0.0777605, 0.116936, 0.217467, 0.479704, 1.16827", \
            "0.0705213, 0.0777281, 0.0937878, 0.132961, 0.233632, 0.496082, 1.18474", \
            "0.086659, 0.0950297, 0.111883, 0.151054, 0.251943, 0.514521, 1.20328", \
            "0.0929347, 0.102725, 0.120985, 0.160407, 0.261031, 0.523894, 1.21269", \
            "0.0932266, 0.104225, 0.124059, 0.16408, 0.264538, 0.527456, 1.21628", \
            "0.0823128, 0.0953145, 0.118768, 0.161123, 0.261377, 0.524035, 1.21317", \
            "0.0624, 0.0768169, 0.103242, 0.14877, 0.249465, 0.512002, 1.20124" );
        }
        rise_transition (pils_delay_9x7) {
          values ( \
            "0.0134081, 0.0208554, 0.0410458, 0.0958997, 0.239997, 0.618747, 1.61469", \
            "0.0134111, 0.0208738, 0.0410983, 0.095944, 0.239906, 0.618765, 1.6147", \
            "0.0136315, 0.0210341, 0.0411083, 0.0957582, 0.240011, 0.618784, 1.6147", \
            "0.0157213, 0.0227695, 0.0421849, 0.096128, 0.24003, 0.618782, 1.61469", \
            "0.0203929, 0.0268956, 0.0445952, 0.0970772, 0.240495, 0.618779, 1.6147", \
            "0.0247703, 0.031516, 0.0479953, 0.0981768, 0.24093, 0.61924, 1.61469", \
            "0.0282893, 0.0357639, 0.0517586, 0.0997015, 0.241382, 0.619534, 1.61478", \
            "0.0348524, 0.0438056, 0.0603645, 0.104283, 0.242299, 0.620128, 1.61528", \
            "0.0403127, 0.0503931, 0.0684326, 0.1101, 0.244307, 0.620815, 1.61563" );
        }
        cell_fall (pils_delay_9x7) {
          values ( \
            "0.129326, 0.138818, 0.157112, 0.190667, 0.255106, 0.398569, 0.762393", \
            "0.131288, 0.140731, 0.158984, 0.192497, 0.256951, 0.400468, 0.764261", \
            "0.140269, 0.149698, 0.167888, 0.20133, 0.265768, 0.409256, 0.77312", \
            "0.16609, 0.1755, 0.193645, 0.22703, 0.291475, 0.434987, 0.799016", \
            "0.227633, 0.237296, 0.255606, 0.289204, 0.35378, 0.497349, 0.861598", \
            "0.284533, 0.29501, 0.31471, 0.350105, 0.416784, 0.560982, 0.92523", \
            "0.331955, 0.34321, 0.3642, 0.401059, 0.469014, 0.615308, 0.979644", \
            "0.424503, 0.436893, 0.46023, 0.500633, 0.571323, 0.718916, 1.08566", \
            "0.505939, 0.51917, 0.544101, 0.587302, 0.660827, 0.809654, 1.17684" );
        }
        fall_transition (pils_delay_9x7) {
          values ( \
            "0.0245993, 0.031054, 0.0441642, 0.0715939, 0.136857, 0.312101, 0.793621", \
            "0.024592, 0.0310465, 0.0441228, 0.0715494, 0.13685, 0.312191, 0.793652", \
            "0.024601, 0.0310685, 0.0441895, 0.0715289, 0.136885, 0.312188, 0.793665", \
            "0.0245915, 0.031066, 0.0441754, 0.0716028, 0.136882, 0.3121, 0.793648", \
            "0.026829, 0.0330427, 0.0457992, 0.0726598, 0.137394, 0.312322, 0.793698", \
            "0.0319185, 0.0383088, 0.0510436, 0.0778066, 0.141178, 0.313608, 0.793771", \
            "0.0362426, 0.0429526, 0.0558281, 0.0817785, 0.144788, 0.316349, 0.794068", \
            "0.0437804, 0.0509542, 0.0648985, 0.0906702, 0.150948, 0.320932, 0.797047", \
            "0.0494696, 0.0571, 0.071899, 0.098379, 0.156583, 0.323201, 0.799236" );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pils_delay_9x7) {
          values ( \
            "0.0434559, 0.0504861, 0.0666057, 0.105907, 0.206284, 0.468543, 1.15719", \
            "0.0480052, 0.0550126, 0.0710947, 0.110408, 0.210825, 0.473109, 1.16174", \
            "0.0586877, 0.065582, 0.0815053, 0.120779, 0.221328, 0.483742, 1.17244", \
            "0.076556, 0.0837172, 0.0997637, 0.138963, 0.239689, 0.502264, 1.19105", \
            "0.096963, 0.105102, 0.121769, 0.160982, 0.261885, 0.524589, 1.21348", \
            "0.107141, 0.116545, 0.134371, 0.173696, 0.274399, 0.537339, 1.22629", \
            "0.110811, 0.121327, 0.140468, 0.180205, 0.280751, 0.543771, 1.23276", \
            "0.106959, 0.119351, 0.141604, 0.183058, 0.283417, 0.546151, 1.23549", \
            "0.0936126, 0.107356, 0.132313, 0.176243, 0.276724, 0.539453, 1.22886" );
        }
        rise_transition (pils_delay_9x7) {
          values ( \
            "0.0137826, 0.02125, 0.0414076, 0.0961101, 0.240161, 0.618897, 1.6148", \
            "0.0137758, 0.0212574, 0.0414087, 0.096139, 0.240165, 0.618875, 1.61479", \
            "0.0138261, 0.0212811, 0.0414324, 0.0959314, 0.24006, 0.618888, 1.6148", \
            "0.0155801, 0.0226917, 0.0422077, 0.0961444, 0.240186, 0.618905, 1.61481", \
            "0.0197225, 0.0262837, 0.0442831, 0.0970296, 0.24064, 0.61896, 1.61479", \
            "0.023751, 0.0303648, 0.0471849, 0.0979247, 0.241034, 0.61935, 1.61484", \
            "0.0269613, 0.0341553, 0.0502823, 0.0991091, 0.24138, 0.619611, 1.61489", \
            "0.0328662, 0.041315, 0.0575931, 0.102846, 0.242376, 0.620209, 1.61541", \
            "0.0377426, 0.0472412, 0.0646501, 0.107379, 0.24379, 0.62077, 1.61577" );
        }
        cell_fall (pils_delay_9x7) {
          values ( \
            "0.140386, 0.14988, 0.168133, 0.20167, 0.266125, 0.409589, 0.773391", \
            "0.143849, 0.15328, 0.171546, 0.205038, 0.269492, 0.412951, 0.776777", \
            "0.153015, 0.162455, 0.180629, 0.214124, 0.278549, 0.422008, 0.785895", \
            "0.174087, 0.183504, 0.201669, 0.235124, 0.299564, 0.443084, 0.807086", \
            "0.220369, 0.230125, 0.248797, 0.282663, 0.347387, 0.491003, 0.855231", \
            "0.264149, 0.27448, 0.294311, 0.330254, 0.39728, 0.541821, 0.906168", \
            "0.303396, 0.314234, 0.334999, 0.372494, 0.441348, 0.587716, 0.952249", \
            "0.384523, 0.396315, 0.418879, 0.459287, 0.531633, 0.680382, 1.04648", \
            "0.457815, 0.470338, 0.494284, 0.53702, 0.61248, 0.763395, 1.12998" );
        }
        fall_transition (pils_delay_9x7) {
          values ( \
            "0.0245983, 0.0310679, 0.0441772, 0.0715137, 0.136828, 0.312183, 0.793645", \
            "0.0246012, 0.0310516, 0.0441693, 0.0715445, 0.136846, 0.312097, 0.793645", \
            "0.0246032, 0.0310696, 0.0441587, 0.0715109, 0.136867, 0.312119, 0.793669", \
            "0.0246002, 0.0310634, 0.0441597, 0.0715551, 0.136854, 0.312077, 0.793649", \
            "0.0267585, 0.033208, 0.0461089, 0.0728341, 0.137324, 0.312401, 0.793693", \
            "0.0298909, 0.0366715, 0.0502917, 0.0776717, 0.141187, 0.313701, 0.793787", \
            "0.032681, 0.0396579, 0.0536375, 0.0814622, 0.145039, 0.316108, 0.794096", \
            "0.0383044, 0.0456534, 0.0603605, 0.0888978, 0.151805, 0.320664, 0.796035", \
            "0.0430072, 0.0507497, 0.0660894, 0.0952712, 0.157704, 0.324278, 0.797678" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_9x7) {
          values ( \
            "0.004322589, 0.004499042, 0.004773861, 0.004999894, 0.005150535, 0.005204219, 0.005221117", \
            "0.004286969, 0.004451596, 0.004706697, 0.004943132, 0.005113744, 0.005172567, 0.005187431", \
            "0.004181113, 0.004303282, 0.004512396, 0.004768048, 0.004990013, 0.005081151, 0.005106787", \
            "0.004104847, 0.004178874, 0.004317864, 0.004537592, 0.004821251, 0.004967714, 0.005020461", \
            "0.004219336, 0.004249318, 0.004333914, 0.004509688, 0.004751603, 0.004963946, 0.005058257", \
            "0.004525835, 0.00452345, 0.004562182, 0.004661674, 0.00491728, 0.005133211, 0.005262439", \
            "0.004905714, 0.004878511, 0.004881809, 0.004931622, 0.005172189, 0.005383656, 0.005533821", \
            "0.005898263, 0.005821176, 0.005762033, 0.005733013, 0.005886293, 0.006105729, 0.006273726", \
            "0.006971158, 0.006847749, 0.006735744, 0.006649818, 0.006726877, 0.006927279, 0.007102492" );
        }
        fall_power (pils_power_9x7) {
          values ( \
            "0.008049501, 0.008015146, 0.008103285, 0.008347049, 0.008560781, 0.008671785, 0.008767924", \
            "0.007913801, 0.007877275, 0.007963126, 0.008201695, 0.008415579, 0.008529417, 0.008632186", \
            "0.007796863, 0.007760036, 0.00783893, 0.008071167, 0.008282457, 0.008398794, 0.008521119", \
            "0.007765246, 0.007724684, 0.007788682, 0.007995693, 0.008211907, 0.008344845, 0.008510195", \
            "0.008001835, 0.007918997, 0.007916124, 0.008058414, 0.008274143, 0.008437353, 0.008668653", \
            "0.008464744, 0.008317601, 0.008231343, 0.008300252, 0.00848652, 0.008655135, 0.008913221", \
            "0.008944567, 0.008748721, 0.008592964, 0.008599325, 0.008749873, 0.008916204, 0.009174273", \
            "0.0100338, 0.009757985, 0.009475876, 0.009375233, 0.009455056, 0.009600883, 0.009824457", \
            "0.01110479, 0.01077657, 0.0104042, 0.01021105, 0.01022969, 0.01035297, 0.01053693" );
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power (pils_power_9x7) {
          values ( \
            "0.004750093, 0.004898012, 0.005141698, 0.00537294, 0.005557908, 0.005634597, 0.005663693", \
            "0.004696044, 0.004840053, 0.005070954, 0.005301802, 0.005497909, 0.005580818, 0.005607527", \
            "0.004618434, 0.004730272, 0.004921814, 0.005156312, 0.005389175, 0.005499944, 0.005539662", \
            "0.004579617, 0.004647078, 0.004774525, 0.004982729, 0.005255079, 0.005414799, 0.005480555", \
            "0.004719656, 0.004748301, 0.004823244, 0.004984821, 0.005219088, 0.005434059, 0.005541568", \
            "0.005032852, 0.005031621, 0.005062407, 0.005155827, 0.005395778, 0.005614088, 0.005750087", \
            "0.005414231, 0.005390244, 0.005387204, 0.005428168, 0.005661731, 0.005873052, 0.006028441", \
            "0.006417704, 0.006350268, 0.006296132, 0.006260204, 0.006409177, 0.006624593, 0.006798582", \
            "0.007506079, 0.007399447, 0.007298253, 0.00720941, 0.00728712, 0.007484685, 0.007659493" );
        }
        fall_power (pils_power_9x7) {
          values ( \
            "0.009030546, 0.008996898, 0.00908501, 0.00933404, 0.009549507, 0.009658433, 0.009755868", \
            "0.008916218, 0.008880389, 0.008966546, 0.009211413, 0.009428252, 0.009537744, 0.009645702", \
            "0.008809513, 0.00877309, 0.008856578, 0.009092162, 0.00930679, 0.009420912, 0.009546766", \
            "0.008725198, 0.008686246, 0.008757692, 0.008976077, 0.009195324, 0.009320705, 0.009485414", \
            "0.008795691, 0.008718634, 0.008730889, 0.008900983, 0.009121024, 0.009271798, 0.009493318", \
            "0.009060877, 0.008942387, 0.008894172, 0.009006712, 0.009211235, 0.009375642, 0.009622382", \
            "0.009419443, 0.009265343, 0.009166429, 0.009229453, 0.009412048, 0.009579389, 0.009828271", \
            "0.01038008, 0.01016489, 0.00997056, 0.00994815, 0.01007618, 0.01023405, 0.01045634", \
            "0.01139947, 0.01113706, 0.01086804, 0.01076924, 0.01084751, 0.01099168, 0.01117961" );
        }
      }
    }
  }
}
