/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -jobs 3
   Cell sky130_fd_sc_hd__lpflow_inputiso1p_1, corner ss_n40C_1v60 (ss, -40 C), netlist flavour plain:
   sky130_fd_sc_hd.spice sha256 a1218c2711e9de2755f37f8dc0a1cf443485fd05ccfe9f28dccd1b27da13e4d4
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__ss_n40C_1v60.lib. */
library (pils_plain_sky130_fd_sc_hd__lpflow_inputiso1p_1_ss_n40C_1v60) {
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
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.6);
  voltage_map (VPWR, 1.6);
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
      value : 0.0004110065;
    }
    leakage_power () {
      when : "!A&!SLEEP";
      related_pg_pin : VPWR;
      value : 3.200228e-05;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPB;
      value : 4.829837e-05;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPWR;
      value : 1.608945e-05;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPB;
      value : 0.0009656264;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPWR;
      value : 1.609002e-05;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPB;
      value : 0.0009656052;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPWR;
      value : 1.609232e-05;
    }
    cell_leakage_power : 0.0006177026;
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.0009936076;
      rise_capacitance : 0.0009940521;
      fall_capacitance : 0.0009931632;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin (SLEEP) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.0009769823;
      rise_capacitance : 0.0009773118;
      fall_capacitance : 0.0009766528;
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
            "0.0622182, 0.0752833, 0.107212, 0.187493, 0.394909, 0.938342, 2.36638", \
            "0.0684726, 0.0814828, 0.113387, 0.19369, 0.401244, 0.944686, 2.37267", \
            "0.0828019, 0.0956511, 0.127267, 0.207859, 0.415639, 0.959238, 2.38722", \
            "0.114609, 0.127365, 0.158806, 0.239238, 0.447558, 0.991525, 2.4196", \
            "0.171135, 0.184193, 0.215832, 0.296147, 0.504406, 1.04891, 2.47729", \
            "0.223154, 0.236544, 0.268192, 0.348601, 0.557002, 1.10149, 2.53008", \
            "0.268263, 0.282035, 0.313798, 0.394151, 0.602578, 1.14706, 2.57579", \
            "0.357461, 0.372388, 0.404797, 0.484788, 0.692957, 1.23774, 2.66651", \
            "0.433862, 0.450194, 0.483618, 0.563469, 0.771393, 1.31618, 2.74494" );
        }
        rise_transition (pils_delay_9x7) {
          values ( \
            "0.0222691, 0.0375604, 0.0781962, 0.185398, 0.466979, 1.20615, 3.14917", \
            "0.0222741, 0.0375598, 0.078224, 0.185404, 0.467057, 1.20614, 3.14919", \
            "0.0223015, 0.0375473, 0.0782072, 0.185557, 0.466989, 1.20615, 3.1492", \
            "0.0225576, 0.0376767, 0.0782015, 0.185424, 0.467379, 1.20616, 3.14914", \
            "0.0242728, 0.0390974, 0.079168, 0.185843, 0.467451, 1.20617, 3.14915", \
            "0.0261864, 0.0404739, 0.0798557, 0.18647, 0.467307, 1.206, 3.14921", \
            "0.0282286, 0.0420717, 0.0806326, 0.18693, 0.467892, 1.20623, 3.14921", \
            "0.0334669, 0.0462662, 0.082932, 0.187655, 0.468515, 1.20673, 3.14923", \
            "0.0390323, 0.0511295, 0.0859024, 0.188522, 0.46976, 1.20726, 3.14922" );
        }
        cell_fall (pils_delay_9x7) {
          values ( \
            "0.270694, 0.284017, 0.307587, 0.348714, 0.425869, 0.591617, 1.00397", \
            "0.273267, 0.286563, 0.310088, 0.351239, 0.428452, 0.594203, 1.00657", \
            "0.285438, 0.298623, 0.322052, 0.363122, 0.44032, 0.606067, 1.01843", \
            "0.321075, 0.334248, 0.357645, 0.398642, 0.475819, 0.641558, 1.05394", \
            "0.409549, 0.422728, 0.446058, 0.487045, 0.564227, 0.729998, 1.14235", \
            "0.513454, 0.526624, 0.549904, 0.590911, 0.668098, 0.833846, 1.24622", \
            "0.617881, 0.631012, 0.654353, 0.695307, 0.772533, 0.938336, 1.35077", \
            "0.85482, 0.86881, 0.893177, 0.934821, 1.01238, 1.17849, 1.59082", \
            "1.07251, 1.08822, 1.11516, 1.15966, 1.23965, 1.40682, 1.81917" );
        }
        fall_transition (pils_delay_9x7) {
          values ( \
            "0.0387856, 0.0452558, 0.0591525, 0.0897388, 0.161874, 0.352101, 0.877647", \
            "0.0387775, 0.0452562, 0.0591716, 0.0897442, 0.161774, 0.352106, 0.877541", \
            "0.0387504, 0.0452589, 0.059166, 0.0897857, 0.161781, 0.352105, 0.877537", \
            "0.0387711, 0.0452441, 0.0591827, 0.0897585, 0.161779, 0.352094, 0.87772", \
            "0.0387814, 0.0452418, 0.0592103, 0.089849, 0.161842, 0.352095, 0.877771", \
            "0.0388009, 0.0452778, 0.059308, 0.0899214, 0.16191, 0.352086, 0.877728", \
            "0.0388537, 0.045387, 0.0593183, 0.0899819, 0.161834, 0.352084, 0.877554", \
            "0.043952, 0.0500213, 0.0629014, 0.0921746, 0.162985, 0.352515, 0.87763", \
            "0.0520382, 0.0582726, 0.0712941, 0.0994776, 0.168142, 0.354853, 0.878026" );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pils_delay_9x7) {
          values ( \
            "0.0651754, 0.0782474, 0.110113, 0.190613, 0.398201, 0.941977, 2.37018", \
            "0.0713303, 0.0843876, 0.116209, 0.196657, 0.40448, 0.948154, 2.37636", \
            "0.085685, 0.0985878, 0.130227, 0.210793, 0.418743, 0.962558, 2.39077", \
            "0.118167, 0.130926, 0.162465, 0.242966, 0.451135, 0.995331, 2.42366", \
            "0.177157, 0.190215, 0.221868, 0.302275, 0.510598, 1.05506, 2.48365", \
            "0.231448, 0.244794, 0.276441, 0.356998, 0.565325, 1.10989, 2.53866", \
            "0.278496, 0.292192, 0.323964, 0.404392, 0.612805, 1.15741, 2.58628", \
            "0.371596, 0.386274, 0.418568, 0.498781, 0.707031, 1.2518, 2.68073", \
            "0.451549, 0.467434, 0.500587, 0.580539, 0.788605, 1.33349, 2.76241" );
        }
        rise_transition (pils_delay_9x7) {
          values ( \
            "0.0225177, 0.037809, 0.0784551, 0.185748, 0.46743, 1.20633, 3.14936", \
            "0.0225195, 0.0377837, 0.0784621, 0.185657, 0.467635, 1.20635, 3.14935", \
            "0.022488, 0.0377755, 0.0784622, 0.18567, 0.467641, 1.20635, 3.14938", \
            "0.0226089, 0.0378106, 0.0784697, 0.185778, 0.467424, 1.20636, 3.14936", \
            "0.0241559, 0.0390672, 0.0792007, 0.186015, 0.467603, 1.20626, 3.14938", \
            "0.0258549, 0.0403079, 0.0798973, 0.186533, 0.467565, 1.20635, 3.14933", \
            "0.0276518, 0.0416625, 0.0805845, 0.187075, 0.468159, 1.20644, 3.14941", \
            "0.0322447, 0.0453416, 0.0825236, 0.187726, 0.468422, 1.2068, 3.14943", \
            "0.0371953, 0.0495541, 0.0850213, 0.188536, 0.469584, 1.20754, 3.14947" );
        }
        cell_fall (pils_delay_9x7) {
          values ( \
            "0.285298, 0.298601, 0.322125, 0.363258, 0.440422, 0.606164, 1.01849", \
            "0.289688, 0.302962, 0.326503, 0.367634, 0.444835, 0.61061, 1.02295", \
            "0.304353, 0.31754, 0.340968, 0.382016, 0.459214, 0.624942, 1.03729", \
            "0.342135, 0.35534, 0.378736, 0.419753, 0.496894, 0.662642, 1.075", \
            "0.428548, 0.441752, 0.465113, 0.506106, 0.583271, 0.749009, 1.16137", \
            "0.527516, 0.540669, 0.564072, 0.605005, 0.682223, 0.847951, 1.26031", \
            "0.626089, 0.639275, 0.66258, 0.703597, 0.780813, 0.946604, 1.35898", \
            "0.847735, 0.861649, 0.885905, 0.927666, 1.00546, 1.17148, 1.58389", \
            "1.05612, 1.07088, 1.09648, 1.14027, 1.22049, 1.38784, 1.80026" );
        }
        fall_transition (pils_delay_9x7) {
          values ( \
            "0.0387491, 0.0452318, 0.0591679, 0.0897444, 0.16176, 0.352103, 0.877661", \
            "0.0387818, 0.0452604, 0.0591595, 0.0897543, 0.161914, 0.35217, 0.877643", \
            "0.0387462, 0.0452294, 0.0591642, 0.0897169, 0.161791, 0.352092, 0.87759", \
            "0.0387866, 0.0452459, 0.0591477, 0.0897565, 0.161774, 0.352096, 0.877578", \
            "0.0387875, 0.0452414, 0.0591919, 0.08983, 0.161825, 0.35209, 0.877763", \
            "0.0387919, 0.0452955, 0.0591607, 0.0898817, 0.161874, 0.352087, 0.87764", \
            "0.0388381, 0.0453216, 0.0593025, 0.0898897, 0.161905, 0.352079, 0.877776", \
            "0.0423405, 0.0486352, 0.0622505, 0.0919974, 0.163009, 0.352424, 0.877891", \
            "0.0464877, 0.0528936, 0.0667792, 0.0969441, 0.167355, 0.354532, 0.877962" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_9x7) {
          values ( \
            "0.003137488, 0.003250686, 0.003405212, 0.003524421, 0.003594048, 0.003621527, 0.003631021", \
            "0.003135499, 0.003244794, 0.003391771, 0.00352146, 0.00360098, 0.003626299, 0.003632684", \
            "0.003097243, 0.003186811, 0.003312541, 0.003451841, 0.003568722, 0.003612012, 0.003618189", \
            "0.002997812, 0.003070973, 0.003176437, 0.003314372, 0.003466193, 0.003547373, 0.0035665", \
            "0.00287593, 0.002936773, 0.003016005, 0.003135955, 0.003299621, 0.003425542, 0.003473821", \
            "0.002797175, 0.002851185, 0.002930728, 0.003018519, 0.003186696, 0.003332319, 0.003402096", \
            "0.002751534, 0.002800979, 0.002872313, 0.002972388, 0.003112957, 0.003268439, 0.003354008", \
            "0.002692985, 0.002740566, 0.002801844, 0.002888659, 0.002974334, 0.00317708, 0.003285635", \
            "0.002659909, 0.002705584, 0.002766184, 0.002834281, 0.002991421, 0.003120027, 0.003244652" );
        }
        fall_power (pils_power_9x7) {
          values ( \
            "0.005641499, 0.005721896, 0.005862424, 0.006045354, 0.006169915, 0.006214031, 0.006231056", \
            "0.005573107, 0.00565395, 0.005793185, 0.005976788, 0.006099766, 0.006145056, 0.006162407", \
            "0.005498727, 0.005577684, 0.005715257, 0.005896049, 0.00601961, 0.006064919, 0.006081913", \
            "0.00543731, 0.005517523, 0.005653475, 0.005830385, 0.005956144, 0.006002528, 0.006018953", \
            "0.005394017, 0.00547318, 0.005601965, 0.00576724, 0.005898909, 0.005954119, 0.005973878", \
            "0.005370358, 0.005443314, 0.005558286, 0.00571316, 0.005852488, 0.005922028, 0.005949625", \
            "0.005346959, 0.00541371, 0.005520733, 0.005668807, 0.005814393, 0.005897057, 0.005932195", \
            "0.00530929, 0.00536821, 0.005465545, 0.005601832, 0.005751555, 0.005855333, 0.005906", \
            "0.005288636, 0.005344427, 0.005432227, 0.005560587, 0.00571158, 0.00582849, 0.005891527" );
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power (pils_power_9x7) {
          values ( \
            "0.003417207, 0.003517919, 0.003656393, 0.003780436, 0.003862815, 0.003903674, 0.003921095", \
            "0.003396962, 0.003496642, 0.003631169, 0.003756207, 0.00384578, 0.003887202, 0.003901625", \
            "0.003363333, 0.00344882, 0.003564428, 0.003693193, 0.003805325, 0.003859965, 0.003877682", \
            "0.003287103, 0.003357893, 0.003456674, 0.003579197, 0.003723884, 0.003807969, 0.003838393", \
            "0.003200317, 0.003260189, 0.003337338, 0.003447197, 0.003601261, 0.003721949, 0.003778329", \
            "0.00314128, 0.003196479, 0.00327322, 0.003358026, 0.003512895, 0.003653037, 0.003725841", \
            "0.003104908, 0.003155965, 0.00322578, 0.003318959, 0.003454111, 0.003601106, 0.003688802", \
            "0.003055253, 0.003103992, 0.003163791, 0.00325342, 0.0033291, 0.00352489, 0.003633229", \
            "0.003025064, 0.003072085, 0.003131912, 0.003199072, 0.003349431, 0.003472892, 0.003594391" );
        }
        fall_power (pils_power_9x7) {
          values ( \
            "0.006114996, 0.006194952, 0.006335499, 0.006520756, 0.006646684, 0.006687584, 0.006703123", \
            "0.006051134, 0.006132902, 0.006271296, 0.006456971, 0.00658163, 0.006625526, 0.00664128", \
            "0.005982251, 0.006061747, 0.006198721, 0.006382942, 0.006508558, 0.006552604, 0.006568224", \
            "0.005928705, 0.006009142, 0.006145254, 0.006325897, 0.006453033, 0.006498472, 0.006513483", \
            "0.005892742, 0.005971951, 0.006104259, 0.006276692, 0.006408731, 0.006459039, 0.006475747", \
            "0.005873135, 0.005949023, 0.006071802, 0.006238142, 0.006376828, 0.006437652, 0.006458422", \
            "0.005855895, 0.005928086, 0.006045198, 0.006206794, 0.006351636, 0.006421849, 0.006447102", \
            "0.005828151, 0.005893354, 0.005999813, 0.006151784, 0.006305372, 0.006393877, 0.006430029", \
            "0.005812391, 0.005873685, 0.005972047, 0.006113629, 0.006270392, 0.006371586, 0.006418008" );
        }
      }
    }
  }
}
