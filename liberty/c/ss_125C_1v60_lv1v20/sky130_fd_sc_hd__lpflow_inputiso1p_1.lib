/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -jobs 3
   Cell sky130_fd_sc_hd__lpflow_inputiso1p_1, corner ss_125C_1v60_lv1v20 (ss, 125 C), netlist flavour c:
   sky130_fd_sc_hd__lpflow_inputiso1p_1.spice sha256 daf38a0e1c469a5a4c49162aedf8dc8cdaf8bd4262b50db7ccaa14a71e014008
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_025C_1v80.lib. */
library (pils_c_sky130_fd_sc_hd__lpflow_inputiso1p_1_ss_125C_1v60_lv1v20) {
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
  nom_temperature : 125;
  nom_voltage : 1.6;
  operating_conditions ("ss_125C_1v60_lv1v20") {
    process : 1;
    temperature : 125;
    voltage : 1.6;
  }
  default_operating_conditions : "ss_125C_1v60_lv1v20";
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
      value : 0.02219659;
    }
    leakage_power () {
      when : "!A&!SLEEP";
      related_pg_pin : VPWR;
      value : 0.01339846;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPB;
      value : 0.0176406;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPWR;
      value : 0.02865483;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPB;
      value : 0.01312043;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPWR;
      value : 0.02874466;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPB;
      value : 0.01363562;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPWR;
      value : 0.02815546;
    }
    cell_leakage_power : 0.04138666;
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.001576695;
      rise_capacitance : 0.001577141;
      fall_capacitance : 0.00157625;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin (SLEEP) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.001585231;
      rise_capacitance : 0.001585698;
      fall_capacitance : 0.001584765;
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
            "0.0934875, 0.102973, 0.125919, 0.182441, 0.327476, 0.706023, 1.70018", \
            "0.09911, 0.108597, 0.131509, 0.188221, 0.333212, 0.711625, 1.70581", \
            "0.111957, 0.121399, 0.144248, 0.200974, 0.346104, 0.724597, 1.71871", \
            "0.141347, 0.150685, 0.173413, 0.230091, 0.375419, 0.754282, 1.7485", \
            "0.196133, 0.205908, 0.22913, 0.285823, 0.43134, 0.810589, 1.80504", \
            "0.241167, 0.251545, 0.275442, 0.332588, 0.478303, 0.85763, 1.85224", \
            "0.276398, 0.287472, 0.312247, 0.369737, 0.515809, 0.895006, 1.88966", \
            "0.336882, 0.349772, 0.376884, 0.435806, 0.581517, 0.961382, 1.95594", \
            "0.380087, 0.394754, 0.424654, 0.485632, 0.631198, 1.01093, 2.00577" );
        }
        rise_transition (pils_delay_9x7) {
          values ( \
            "0.0359164, 0.0465443, 0.0749451, 0.151725, 0.355926, 0.892276, 2.30167", \
            "0.0359022, 0.0465416, 0.0749128, 0.151661, 0.355948, 0.892261, 2.3017", \
            "0.0359344, 0.0465899, 0.0749484, 0.151708, 0.355963, 0.892042, 2.30173", \
            "0.0361228, 0.0467242, 0.0750819, 0.151698, 0.355894, 0.892178, 2.3017", \
            "0.0396681, 0.0498502, 0.0771067, 0.152374, 0.355949, 0.892262, 2.30165", \
            "0.0442014, 0.0538375, 0.0801137, 0.154167, 0.35661, 0.892135, 2.30175", \
            "0.0489628, 0.0581128, 0.0833143, 0.155583, 0.357027, 0.892667, 2.30174", \
            "0.059657, 0.0684605, 0.0915067, 0.159568, 0.358659, 0.89374, 2.3018", \
            "0.0699932, 0.0785032, 0.100431, 0.164597, 0.359929, 0.894502, 2.30245" );
        }
        cell_fall (pils_delay_9x7) {
          values ( \
            "0.33564, 0.349, 0.376929, 0.430689, 0.532657, 0.745712, 1.26224", \
            "0.33733, 0.350691, 0.378706, 0.432378, 0.534429, 0.747483, 1.26404", \
            "0.345178, 0.358519, 0.386485, 0.440142, 0.542198, 0.755208, 1.27181", \
            "0.370807, 0.38411, 0.412038, 0.465645, 0.56766, 0.780693, 1.29728", \
            "0.439137, 0.452409, 0.480316, 0.533797, 0.635807, 0.848944, 1.36562", \
            "0.521164, 0.534443, 0.562276, 0.615728, 0.717746, 0.930916, 1.4478", \
            "0.603705, 0.61698, 0.644744, 0.698288, 0.800318, 1.01359, 1.53041", \
            "0.774942, 0.789681, 0.81969, 0.876163, 0.980684, 1.195, 1.71157", \
            "0.91825, 0.934553, 0.967346, 1.02729, 1.13611, 1.35451, 1.87174" );
        }
        fall_transition (pils_delay_9x7) {
          values ( \
            "0.0644518, 0.0726944, 0.0910315, 0.131597, 0.225439, 0.468239, 1.13849", \
            "0.0644927, 0.072702, 0.0910238, 0.131436, 0.225303, 0.468172, 1.13855", \
            "0.0644924, 0.0727261, 0.09103, 0.131486, 0.22546, 0.46836, 1.13871", \
            "0.0644687, 0.07269, 0.0909839, 0.131545, 0.22545, 0.468067, 1.13873", \
            "0.0644881, 0.0726988, 0.0910585, 0.131599, 0.225489, 0.468143, 1.13873", \
            "0.0645332, 0.0727728, 0.0911814, 0.131663, 0.225572, 0.468433, 1.13852", \
            "0.0651994, 0.073423, 0.0917073, 0.132214, 0.225808, 0.468184, 1.1388", \
            "0.0774046, 0.0850787, 0.102544, 0.14095, 0.231469, 0.470336, 1.13889", \
            "0.0892622, 0.0974728, 0.114858, 0.152232, 0.241269, 0.477227, 1.14045" );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pils_delay_9x7) {
          values ( \
            "0.100178, 0.109715, 0.132726, 0.189546, 0.334802, 0.713606, 1.70795", \
            "0.105578, 0.115101, 0.138119, 0.194978, 0.340257, 0.719011, 1.71337", \
            "0.118284, 0.127792, 0.15077, 0.207558, 0.352985, 0.731758, 1.72615", \
            "0.147988, 0.157378, 0.180212, 0.237, 0.382503, 0.761611, 1.75606", \
            "0.206353, 0.216077, 0.239271, 0.296008, 0.441853, 0.821166, 1.81583", \
            "0.255114, 0.2654, 0.2892, 0.346388, 0.492209, 0.871862, 1.86662", \
            "0.293687, 0.304558, 0.329135, 0.386618, 0.532791, 0.91231, 1.90721", \
            "0.361035, 0.373463, 0.400034, 0.458684, 0.604672, 0.984747, 1.97958", \
            "0.410249, 0.424291, 0.453334, 0.51365, 0.659576, 1.0395, 2.03462" );
        }
        rise_transition (pils_delay_9x7) {
          values ( \
            "0.0364426, 0.0470541, 0.0754659, 0.152169, 0.356416, 0.892544, 2.30202", \
            "0.0364216, 0.0470442, 0.0754365, 0.152113, 0.356421, 0.892493, 2.30202", \
            "0.036435, 0.047044, 0.0754872, 0.152213, 0.356421, 0.892649, 2.30197", \
            "0.0364614, 0.0470982, 0.075493, 0.152146, 0.356262, 0.892671, 2.30199", \
            "0.0393648, 0.0496387, 0.0770866, 0.152575, 0.356205, 0.892564, 2.30192", \
            "0.0433437, 0.0531509, 0.0797768, 0.154236, 0.356771, 0.892451, 2.30199", \
            "0.0475315, 0.0568571, 0.0825445, 0.155486, 0.357426, 0.892969, 2.30203", \
            "0.0571322, 0.0660135, 0.0896066, 0.15887, 0.358839, 0.894044, 2.30212", \
            "0.0664496, 0.0751102, 0.0972929, 0.16315, 0.359818, 0.894676, 2.30267" );
        }
        cell_fall (pils_delay_9x7) {
          values ( \
            "0.361452, 0.374783, 0.402713, 0.456442, 0.558538, 0.77145, 1.28792", \
            "0.364467, 0.377825, 0.4058, 0.459577, 0.561583, 0.774566, 1.2911", \
            "0.374367, 0.387708, 0.415712, 0.469364, 0.571452, 0.784479, 1.30099", \
            "0.400492, 0.41379, 0.441713, 0.495306, 0.597358, 0.810336, 1.32687", \
            "0.461815, 0.475121, 0.502936, 0.556602, 0.658566, 0.871635, 1.38815", \
            "0.533032, 0.546299, 0.574147, 0.627717, 0.729698, 0.942874, 1.45963", \
            "0.603285, 0.61661, 0.644441, 0.698129, 0.800234, 1.01345, 1.53018", \
            "0.746718, 0.761226, 0.791229, 0.848066, 0.953422, 1.16824, 1.68507", \
            "0.871771, 0.887299, 0.919041, 0.978832, 1.08865, 1.30814, 1.82585" );
        }
        fall_transition (pils_delay_9x7) {
          values ( \
            "0.0644718, 0.072687, 0.0911175, 0.131497, 0.225562, 0.468325, 1.13854", \
            "0.0644524, 0.0726579, 0.0909952, 0.131584, 0.225529, 0.468351, 1.13869", \
            "0.0644922, 0.0726877, 0.0910359, 0.131436, 0.225428, 0.468098, 1.13871", \
            "0.0644672, 0.0727133, 0.0910518, 0.131452, 0.225432, 0.468235, 1.13864", \
            "0.0644738, 0.0726926, 0.0910494, 0.131628, 0.225519, 0.468177, 1.13871", \
            "0.0645245, 0.0727652, 0.0911235, 0.131763, 0.225558, 0.468254, 1.13854", \
            "0.0654936, 0.0735912, 0.0919273, 0.132262, 0.225839, 0.46818, 1.13875", \
            "0.0740023, 0.0823798, 0.100792, 0.140807, 0.231786, 0.470565, 1.13911", \
            "0.0811036, 0.0895409, 0.108642, 0.149221, 0.241219, 0.477451, 1.14061" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_9x7) {
          values ( \
            "0.005785134, 0.005880829, 0.006042955, 0.00621306, 0.006297426, 0.006375483, 0.006401723", \
            "0.005781582, 0.00587593, 0.006038518, 0.00621479, 0.00630789, 0.006377752, 0.006400648", \
            "0.005745021, 0.005833471, 0.005984096, 0.006162583, 0.006260909, 0.006349883, 0.00637284", \
            "0.005610175, 0.005680099, 0.005809901, 0.00598846, 0.006146274, 0.00625378, 0.006291318", \
            "0.005433112, 0.005487112, 0.005585271, 0.005747817, 0.005929242, 0.006096296, 0.006164432", \
            "0.005345663, 0.005389818, 0.005477976, 0.005615633, 0.005796925, 0.00598935, 0.006087028", \
            "0.005313277, 0.005348743, 0.005430522, 0.005558306, 0.005701995, 0.005930151, 0.006046336", \
            "0.005328356, 0.005351662, 0.005408417, 0.005512352, 0.005691242, 0.005875395, 0.006025146", \
            "0.005402383, 0.005417493, 0.005455624, 0.005541066, 0.005686693, 0.005872924, 0.006052198" );
        }
        fall_power (pils_power_9x7) {
          values ( \
            "0.009875289, 0.009907427, 0.01000108, 0.01019816, 0.01042166, 0.01055489, 0.01061684", \
            "0.009797316, 0.009829641, 0.009921711, 0.01012034, 0.01034331, 0.01047677, 0.01054092", \
            "0.009681061, 0.009713212, 0.009804221, 0.01000266, 0.01022461, 0.01035805, 0.01042258", \
            "0.009562095, 0.009592443, 0.00968395, 0.009876905, 0.01009763, 0.01023272, 0.0102986", \
            "0.009480268, 0.009509992, 0.0095968, 0.009773974, 0.009988584, 0.01013322, 0.01020789", \
            "0.009453501, 0.009480289, 0.009554925, 0.009712344, 0.009920923, 0.01008144, 0.01017116", \
            "0.009458847, 0.009477586, 0.009535661, 0.009676061, 0.009878266, 0.01005438, 0.01015825", \
            "0.009546938, 0.009546066, 0.00957469, 0.009674612, 0.009853765, 0.01003901, 0.01016609", \
            "0.009677484, 0.009658155, 0.009656583, 0.009723987, 0.009881956, 0.01006766, 0.01020602" );
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power (pils_power_9x7) {
          values ( \
            "0.006352953, 0.006440121, 0.006588904, 0.00675571, 0.006856499, 0.006932837, 0.006962274", \
            "0.006319009, 0.006405757, 0.006554759, 0.006725835, 0.006822053, 0.006903618, 0.006931416", \
            "0.006268952, 0.00635145, 0.00649299, 0.006664393, 0.006771919, 0.006858298, 0.006885047", \
            "0.006155381, 0.006222974, 0.006342698, 0.006509682, 0.00665833, 0.006771063, 0.006811796", \
            "0.005996537, 0.006047787, 0.006143183, 0.006294901, 0.006468415, 0.006631559, 0.006701008", \
            "0.005917861, 0.005962162, 0.006046827, 0.006175974, 0.006344135, 0.006538, 0.006635415", \
            "0.005884745, 0.005921824, 0.005999962, 0.006123496, 0.006255424, 0.006483362, 0.00659942", \
            "0.005893525, 0.005917919, 0.005974805, 0.006076381, 0.006244727, 0.006428551, 0.006578739", \
            "0.005956717, 0.005972457, 0.006013672, 0.006098636, 0.006239971, 0.006421956, 0.006599777" );
        }
        fall_power (pils_power_9x7) {
          values ( \
            "0.01065848, 0.01068832, 0.01078443, 0.01098504, 0.01120709, 0.01132925, 0.01138052", \
            "0.01057557, 0.01060789, 0.01070134, 0.01090369, 0.01112736, 0.01124809, 0.01129917", \
            "0.01045808, 0.01048891, 0.01058155, 0.01078112, 0.01100711, 0.01112791, 0.01117942", \
            "0.01033974, 0.01037147, 0.01046284, 0.01065921, 0.01088128, 0.01100493, 0.01105811", \
            "0.01024875, 0.01028061, 0.01036873, 0.01055407, 0.01077213, 0.01090418, 0.01096363", \
            "0.0102069, 0.01023429, 0.01031238, 0.01048338, 0.0106985, 0.01084685, 0.01091554", \
            "0.01018769, 0.01020892, 0.01027662, 0.0104325, 0.01064688, 0.01080718, 0.0108874", \
            "0.0101939, 0.0102012, 0.01024381, 0.01037181, 0.0105711, 0.01074921, 0.01085057", \
            "0.01022652, 0.01022089, 0.01024805, 0.01034499, 0.01053073, 0.01071539, 0.01083349" );
        }
      }
    }
  }
}
