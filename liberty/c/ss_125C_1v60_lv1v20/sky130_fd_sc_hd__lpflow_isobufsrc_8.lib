/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -omit sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/c -jobs 3
   Cell sky130_fd_sc_hd__lpflow_isobufsrc_8, corner ss_125C_1v60_lv1v20 (ss, 125 C), netlist flavour c:
   sky130_fd_sc_hd__lpflow_isobufsrc_8.spice sha256 05d8d78a0228f629e45cd799513ac35d1d645bfa009a76f69a3390a242f45373
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_025C_1v80.lib. */
library (pils_c_sky130_fd_sc_hd__lpflow_isobufsrc_8_ss_125C_1v60_lv1v20) {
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
      value : 0.1179915;
    }
    leakage_power () {
      when : "!A&!SLEEP";
      related_pg_pin : VPWR;
      value : 0.06782812;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPB;
      value : 0.05322354;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPWR;
      value : 0.0413138;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPB;
      value : 0.007850449;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPWR;
      value : 0.3113729;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPB;
      value : 0.03926276;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPWR;
      value : 0.04509456;
    }
    cell_leakage_power : 0.1709844;
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.004870652;
      rise_capacitance : 0.004873401;
      fall_capacitance : 0.004867903;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin (SLEEP) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.01882231;
      rise_capacitance : 0.01882894;
      fall_capacitance : 0.01881568;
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
            "0.162336, 0.165451, 0.174877, 0.188956, 0.202726, 0.223514, 0.244008, 0.284494, 0.407077, 0.528635, 0.900118, 1.27099", \
            "0.167626, 0.170748, 0.180166, 0.194227, 0.208031, 0.228775, 0.249313, 0.28981, 0.412483, 0.533984, 0.905455, 1.27634", \
            "0.179978, 0.183099, 0.192511, 0.206588, 0.220347, 0.241058, 0.261558, 0.302043, 0.424693, 0.546269, 0.917801, 1.28869", \
            "0.194393, 0.197498, 0.20687, 0.220892, 0.23462, 0.2553, 0.275705, 0.316135, 0.438804, 0.560404, 0.932068, 1.30303", \
            "0.208836, 0.211925, 0.22128, 0.235246, 0.248909, 0.269551, 0.289955, 0.330293, 0.452986, 0.574575, 0.946423, 1.31741", \
            "0.241278, 0.244359, 0.253659, 0.267534, 0.281152, 0.301739, 0.322102, 0.36241, 0.48497, 0.606721, 0.978724, 1.34988", \
            "0.270026, 0.273121, 0.28245, 0.296374, 0.30995, 0.330521, 0.350853, 0.39114, 0.513681, 0.635402, 1.00752, 1.3788", \
            "0.322821, 0.326016, 0.335559, 0.349715, 0.363475, 0.384162, 0.404514, 0.444831, 0.567253, 0.688947, 1.06123, 1.4326", \
            "0.364554, 0.367838, 0.377613, 0.392046, 0.405991, 0.426785, 0.447244, 0.487609, 0.61007, 0.73175, 1.10399, 1.47547", \
            "0.438005, 0.441488, 0.451816, 0.466892, 0.481274, 0.502618, 0.523361, 0.563939, 0.686375, 0.808081, 1.18032, 1.55178", \
            "0.492929, 0.496632, 0.507566, 0.523275, 0.538213, 0.560083, 0.581161, 0.622138, 0.744737, 0.866269, 1.23856, 1.60999" );
        }
        rise_transition (pils_delay_11x12) {
          values ( \
            "0.0567101, 0.0603242, 0.0715026, 0.0886133, 0.105794, 0.132267, 0.158761, 0.21202, 0.375948, 0.540506, 1.04439, 1.54812", \
            "0.0567138, 0.0603197, 0.0715008, 0.0885943, 0.105791, 0.132248, 0.158766, 0.211891, 0.376146, 0.540315, 1.04438, 1.54806", \
            "0.0566905, 0.0603271, 0.0714969, 0.0885969, 0.105798, 0.13225, 0.158778, 0.212, 0.376174, 0.540432, 1.04437, 1.54819", \
            "0.0567183, 0.0603409, 0.0714615, 0.0886038, 0.105804, 0.132264, 0.1588, 0.212018, 0.376129, 0.540495, 1.0443, 1.5482", \
            "0.0567337, 0.060347, 0.0714942, 0.0886486, 0.105825, 0.132279, 0.158789, 0.212019, 0.376023, 0.540509, 1.04436, 1.54823", \
            "0.0568638, 0.060473, 0.0716443, 0.0887154, 0.105832, 0.132335, 0.158799, 0.212032, 0.376187, 0.540499, 1.04431, 1.54821", \
            "0.0574181, 0.0610058, 0.0720731, 0.0891019, 0.106113, 0.13248, 0.158948, 0.212065, 0.376139, 0.540468, 1.04418, 1.54816", \
            "0.0594698, 0.063043, 0.073966, 0.0908324, 0.107695, 0.133739, 0.159988, 0.212771, 0.376231, 0.540364, 1.04438, 1.54817", \
            "0.0614783, 0.0650416, 0.0758919, 0.0925921, 0.109322, 0.135121, 0.161106, 0.213644, 0.376502, 0.540366, 1.04446, 1.54816", \
            "0.0665284, 0.0699995, 0.0806949, 0.096988, 0.113393, 0.138681, 0.164161, 0.21583, 0.377401, 0.541201, 1.04456, 1.54841", \
            "0.0720278, 0.0754297, 0.0859118, 0.101953, 0.117946, 0.142729, 0.167739, 0.218363, 0.378767, 0.541572, 1.04512, 1.54861" );
        }
        cell_fall (pils_delay_11x12) {
          values ( \
            "0.179109, 0.180539, 0.184698, 0.19058, 0.196017, 0.203762, 0.210944, 0.224221, 0.260038, 0.292426, 0.385219, 0.475263", \
            "0.184831, 0.186255, 0.190411, 0.196298, 0.201737, 0.209484, 0.216666, 0.229937, 0.265747, 0.298125, 0.390926, 0.480973", \
            "0.198366, 0.199766, 0.203943, 0.209825, 0.215266, 0.223019, 0.230205, 0.243478, 0.279309, 0.311674, 0.404483, 0.494537", \
            "0.214495, 0.215904, 0.220063, 0.225949, 0.231396, 0.239153, 0.246334, 0.259615, 0.29544, 0.327818, 0.42061, 0.510663", \
            "0.230802, 0.232228, 0.236391, 0.242268, 0.247708, 0.255468, 0.262651, 0.275934, 0.311771, 0.344164, 0.436951, 0.527025", \
            "0.268978, 0.270394, 0.27453, 0.280424, 0.285865, 0.293621, 0.300824, 0.314131, 0.349986, 0.382395, 0.475225, 0.565311", \
            "0.307403, 0.308827, 0.312975, 0.318872, 0.324323, 0.332073, 0.339294, 0.3526, 0.388499, 0.420937, 0.513811, 0.603898", \
            "0.393257, 0.394729, 0.398964, 0.404982, 0.41053, 0.418393, 0.425669, 0.439101, 0.475217, 0.507738, 0.600675, 0.690752", \
            "0.468251, 0.469827, 0.474416, 0.480868, 0.486799, 0.495151, 0.502853, 0.516911, 0.554095, 0.586994, 0.680131, 0.7702", \
            "0.611246, 0.613079, 0.618398, 0.625837, 0.632528, 0.642048, 0.650643, 0.666141, 0.706146, 0.74076, 0.836103, 0.926696", \
            "0.729416, 0.73147, 0.737381, 0.745706, 0.753237, 0.76374, 0.773273, 0.790168, 0.832906, 0.869112, 0.966488, 1.05758" );
        }
        fall_transition (pils_delay_11x12) {
          values ( \
            "0.0384213, 0.0396022, 0.0431055, 0.0481004, 0.0527917, 0.0595585, 0.0661162, 0.0786433, 0.115496, 0.151815, 0.265944, 0.382927", \
            "0.0383972, 0.0396049, 0.0431034, 0.048072, 0.0527588, 0.059569, 0.0661165, 0.0786397, 0.115535, 0.151886, 0.266026, 0.382832", \
            "0.0384, 0.0395993, 0.0431064, 0.0480745, 0.0527992, 0.0595539, 0.0661423, 0.0786758, 0.115431, 0.151866, 0.265879, 0.382967", \
            "0.0384136, 0.0396417, 0.0431139, 0.0481181, 0.0527899, 0.0595849, 0.066101, 0.0787049, 0.115459, 0.151885, 0.265939, 0.383047", \
            "0.0384746, 0.03964, 0.0431408, 0.0481413, 0.052797, 0.0595886, 0.066139, 0.0786995, 0.11544, 0.151919, 0.265984, 0.382852", \
            "0.0385122, 0.039721, 0.0431917, 0.0482024, 0.0529073, 0.059744, 0.066207, 0.0786841, 0.115569, 0.151901, 0.265971, 0.383041", \
            "0.038671, 0.0398552, 0.0433542, 0.0482944, 0.0529916, 0.0598027, 0.0663691, 0.0787912, 0.115575, 0.151911, 0.266046, 0.382779", \
            "0.0412941, 0.0424783, 0.0458259, 0.0506787, 0.0551811, 0.061803, 0.0680902, 0.0803016, 0.116519, 0.152632, 0.26631, 0.383144", \
            "0.0466854, 0.0478858, 0.0513323, 0.0563032, 0.0608524, 0.0673695, 0.0736142, 0.0855008, 0.120655, 0.1556, 0.267566, 0.383575", \
            "0.0582645, 0.059577, 0.0634311, 0.0686737, 0.0733713, 0.0799736, 0.0861222, 0.0979151, 0.131958, 0.165854, 0.274228, 0.38791", \
            "0.0685323, 0.0700073, 0.0741794, 0.0798791, 0.084995, 0.0919026, 0.0982266, 0.109921, 0.143007, 0.175744, 0.281295, 0.392924" );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (pils_delay_11x12) {
          values ( \
            "0.0553854, 0.0584941, 0.0678576, 0.081779, 0.0953908, 0.115902, 0.136168, 0.176194, 0.297857, 0.418796, 0.789713, 1.16032", \
            "0.0578667, 0.0609481, 0.070179, 0.0842104, 0.0980045, 0.118791, 0.139277, 0.179709, 0.302082, 0.423349, 0.794504, 1.16527", \
            "0.0686148, 0.0715409, 0.0804991, 0.0941578, 0.1078, 0.128523, 0.149064, 0.189721, 0.312717, 0.434438, 0.80631, 1.17727", \
            "0.0831573, 0.0859412, 0.0945534, 0.107957, 0.121281, 0.141809, 0.162241, 0.202789, 0.325948, 0.447952, 0.820252, 1.19146", \
            "0.0980467, 0.10116, 0.109516, 0.122483, 0.135667, 0.155917, 0.176212, 0.216605, 0.339717, 0.461761, 0.834339, 1.20576", \
            "0.124842, 0.128895, 0.140504, 0.156255, 0.170213, 0.189834, 0.209753, 0.249778, 0.372375, 0.494307, 0.867206, 1.23888", \
            "0.146803, 0.151629, 0.165497, 0.184406, 0.201135, 0.224052, 0.244319, 0.283815, 0.405863, 0.527648, 0.900435, 1.2722", \
            "0.187858, 0.194108, 0.212299, 0.237083, 0.259084, 0.288983, 0.315714, 0.362368, 0.484547, 0.605755, 0.977963, 1.34969", \
            "0.221424, 0.229269, 0.250958, 0.280426, 0.306578, 0.342368, 0.374325, 0.42999, 0.56435, 0.684988, 1.05637, 1.42782", \
            "0.286088, 0.296033, 0.323894, 0.361948, 0.39615, 0.442705, 0.484354, 0.557151, 0.731894, 0.868809, 1.23902, 1.6096", \
            "0.341464, 0.352785, 0.385541, 0.430171, 0.470524, 0.525808, 0.57555, 0.662285, 0.870748, 1.03345, 1.4233, 1.79284" );
        }
        rise_transition (pils_delay_11x12) {
          values ( \
            "0.052597, 0.0564418, 0.0681742, 0.0859938, 0.103664, 0.130793, 0.15766, 0.211386, 0.375995, 0.540269, 1.04423, 1.54822", \
            "0.0523405, 0.0562039, 0.0679338, 0.0858745, 0.103631, 0.130714, 0.157621, 0.211517, 0.375886, 0.54049, 1.04439, 1.54818", \
            "0.0516762, 0.0555863, 0.0674782, 0.0854747, 0.103383, 0.130572, 0.157556, 0.211394, 0.37595, 0.540424, 1.04422, 1.54821", \
            "0.0535183, 0.0569071, 0.0676681, 0.0848244, 0.102823, 0.130209, 0.157435, 0.211313, 0.375965, 0.540388, 1.04437, 1.54823", \
            "0.0590539, 0.0620763, 0.0716968, 0.0873026, 0.10367, 0.129719, 0.156965, 0.211047, 0.375834, 0.540479, 1.04441, 1.54813", \
            "0.0762473, 0.0795198, 0.0870164, 0.0999125, 0.113808, 0.136642, 0.160749, 0.211548, 0.3757, 0.540351, 1.04428, 1.54821", \
            "0.0878404, 0.091451, 0.10265, 0.11721, 0.128905, 0.149274, 0.171257, 0.217747, 0.375542, 0.54035, 1.04438, 1.54816", \
            "0.113347, 0.117672, 0.130729, 0.148812, 0.165, 0.187968, 0.206507, 0.246164, 0.38558, 0.541302, 1.04422, 1.54826", \
            "0.135849, 0.141125, 0.156355, 0.177043, 0.195374, 0.220799, 0.244012, 0.284592, 0.409722, 0.553271, 1.04435, 1.54818", \
            "0.178803, 0.185584, 0.205378, 0.231885, 0.255936, 0.287968, 0.315872, 0.366189, 0.490863, 0.613077, 1.05615, 1.54822", \
            "0.214461, 0.22269, 0.246337, 0.278455, 0.306434, 0.344494, 0.377648, 0.436452, 0.579377, 0.696867, 1.09909, 1.56033" );
        }
        cell_fall (pils_delay_11x12) {
          values ( \
            "0.0185478, 0.0192904, 0.0215193, 0.0248118, 0.0280336, 0.0328932, 0.0377045, 0.0472614, 0.0764326, 0.10552, 0.194732, 0.283687", \
            "0.0236327, 0.0243889, 0.0266711, 0.0300612, 0.0333525, 0.0383007, 0.0431713, 0.0527711, 0.0820334, 0.111156, 0.200277, 0.28941", \
            "0.0339581, 0.035042, 0.0380798, 0.0421471, 0.0456659, 0.0506573, 0.0555829, 0.0652827, 0.0946757, 0.123809, 0.213147, 0.302143", \
            "0.0419148, 0.0433652, 0.0474547, 0.0529431, 0.0577347, 0.0641741, 0.0698589, 0.0798115, 0.109239, 0.138417, 0.227745, 0.316686", \
            "0.0479259, 0.0496808, 0.0546355, 0.0612905, 0.0671211, 0.0749368, 0.0818481, 0.0937281, 0.123774, 0.152944, 0.242278, 0.33131", \
            "0.0579589, 0.0602883, 0.0669081, 0.0758713, 0.0836627, 0.0941714, 0.10335, 0.11939, 0.156918, 0.186802, 0.275972, 0.365153", \
            "0.0649317, 0.0678122, 0.0758413, 0.086712, 0.0961246, 0.108975, 0.120158, 0.139503, 0.184985, 0.219944, 0.309894, 0.398871", \
            "0.0749475, 0.0787931, 0.0896309, 0.104168, 0.11698, 0.13403, 0.149087, 0.17512, 0.235944, 0.282306, 0.388451, 0.477147", \
            "0.0800885, 0.0848014, 0.0980251, 0.115792, 0.131319, 0.152171, 0.170324, 0.201835, 0.275769, 0.331805, 0.459462, 0.555703", \
            "0.0821508, 0.088474, 0.106396, 0.130129, 0.151043, 0.17926, 0.203678, 0.246292, 0.345071, 0.420436, 0.590299, 0.717152", \
            "0.0766012, 0.0842571, 0.105899, 0.135004, 0.160324, 0.194727, 0.224567, 0.276507, 0.396718, 0.488387, 0.693775, 0.84692" );
        }
        fall_transition (pils_delay_11x12) {
          values ( \
            "0.0106958, 0.0115767, 0.0142569, 0.0184199, 0.0225509, 0.0289246, 0.0352651, 0.047932, 0.0869271, 0.125913, 0.245747, 0.365216", \
            "0.0107476, 0.0115886, 0.0142825, 0.0184328, 0.0225692, 0.028933, 0.0352569, 0.0479787, 0.0869073, 0.125974, 0.245725, 0.365251", \
            "0.0159075, 0.016588, 0.0184153, 0.021404, 0.0247155, 0.0301764, 0.0359212, 0.0480241, 0.0869374, 0.125927, 0.245627, 0.365253", \
            "0.0216756, 0.0225695, 0.0250472, 0.0285803, 0.0317108, 0.0360211, 0.0407703, 0.051204, 0.0871891, 0.125876, 0.245742, 0.365264", \
            "0.0269926, 0.0280178, 0.0309639, 0.0349232, 0.0385889, 0.0436475, 0.0481275, 0.0570733, 0.0898565, 0.126388, 0.245718, 0.365295", \
            "0.0380793, 0.0393837, 0.0431617, 0.0481921, 0.0527798, 0.0590594, 0.0647081, 0.0748394, 0.102342, 0.134138, 0.245939, 0.365289", \
            "0.0480761, 0.0497051, 0.0541415, 0.0601418, 0.0655458, 0.0728588, 0.0794366, 0.0910978, 0.12016, 0.147765, 0.250171, 0.365393", \
            "0.0688141, 0.070941, 0.0768956, 0.0847805, 0.0917611, 0.101128, 0.109388, 0.124256, 0.160413, 0.18989, 0.275688, 0.378099", \
            "0.087353, 0.0899911, 0.097162, 0.106732, 0.115065, 0.12642, 0.136299, 0.153555, 0.195889, 0.229339, 0.313312, 0.403562", \
            "0.12558, 0.129039, 0.139027, 0.152028, 0.163207, 0.178115, 0.191268, 0.213856, 0.267579, 0.310262, 0.411825, 0.492383", \
            "0.159908, 0.164179, 0.176175, 0.192125, 0.206041, 0.224089, 0.240274, 0.26724, 0.331336, 0.381206, 0.499378, 0.592402" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_11x12) {
          values ( \
            "0.06299457, 0.06307969, 0.06332124, 0.06364534, 0.06392609, 0.06429106, 0.06458993, 0.06504529, 0.06580801, 0.06628353, 0.06694482, 0.06713042", \
            "0.06287856, 0.06296432, 0.06320491, 0.06352774, 0.06381056, 0.06417105, 0.06447408, 0.06493248, 0.06569632, 0.0661904, 0.06685585, 0.06703922", \
            "0.06266254, 0.06274606, 0.06297674, 0.06329284, 0.06356238, 0.06390816, 0.06419614, 0.06463598, 0.06541343, 0.06591359, 0.06662096, 0.0668144", \
            "0.06244732, 0.06252652, 0.06274296, 0.06303058, 0.06327388, 0.06358782, 0.06384893, 0.06426061, 0.06501421, 0.06555437, 0.06632686, 0.0665547", \
            "0.06222235, 0.06229547, 0.06249286, 0.06275312, 0.06297611, 0.06326172, 0.06350763, 0.06388955, 0.06465659, 0.06521307, 0.06604524, 0.06630972", \
            "0.06178422, 0.06184518, 0.06201554, 0.06224012, 0.06243366, 0.06268568, 0.06290438, 0.06325623, 0.06398807, 0.06457207, 0.06553128, 0.06586904", \
            "0.06151234, 0.0615693, 0.06172798, 0.06193256, 0.06210658, 0.06233731, 0.06253666, 0.06286626, 0.06355762, 0.06415059, 0.06517235, 0.06555812", \
            "0.06123912, 0.0612868, 0.0614218, 0.06160158, 0.06174968, 0.0619417, 0.06211016, 0.0624028, 0.06301193, 0.06359529, 0.06469514, 0.06514714", \
            "0.06118254, 0.06122942, 0.06135498, 0.06152724, 0.06167247, 0.06184672, 0.06199231, 0.06223759, 0.06279759, 0.06336303, 0.06447872, 0.06496656", \
            "0.06141352, 0.0614572, 0.06157075, 0.06172286, 0.06184664, 0.06201305, 0.06214776, 0.06238696, 0.06284312, 0.06330168, 0.06444361, 0.06496634", \
            "0.06190145, 0.06193841, 0.06204829, 0.06218695, 0.06230065, 0.06244899, 0.06257425, 0.06278065, 0.06328322, 0.06368786, 0.06471907, 0.06527315" );
        }
        fall_power (pils_power_11x12) {
          values ( \
            "0.06277226, 0.06285214, 0.06302289, 0.06326258, 0.06346292, 0.06370108, 0.06387327, 0.06415706, 0.06456892, 0.06476639, 0.06497412, 0.06506748", \
            "0.06261197, 0.06267847, 0.06286901, 0.06310812, 0.06330413, 0.06353956, 0.06372261, 0.06398736, 0.06440725, 0.06459533, 0.06481636, 0.06489048", \
            "0.06230904, 0.06237217, 0.06256294, 0.06280184, 0.06299867, 0.06323065, 0.06342492, 0.06369497, 0.0641115, 0.06430345, 0.06451827, 0.06459051", \
            "0.06205382, 0.06211981, 0.06230096, 0.06254242, 0.06273917, 0.06297538, 0.06316563, 0.06344085, 0.06386986, 0.06406552, 0.0642945, 0.06437267", \
            "0.06184663, 0.06191188, 0.06209071, 0.06232554, 0.06252185, 0.06275962, 0.0629477, 0.06322988, 0.06367847, 0.06388484, 0.06412442, 0.0642102", \
            "0.06143648, 0.06149689, 0.06166638, 0.06189659, 0.06208741, 0.06232861, 0.06252678, 0.06282422, 0.06332537, 0.06356624, 0.06386041, 0.06396726", \
            "0.06108028, 0.06113708, 0.06130564, 0.06153082, 0.06171957, 0.06196559, 0.06217247, 0.06248776, 0.06304296, 0.06332424, 0.06367818, 0.0638144", \
            "0.06064694, 0.06070089, 0.06084515, 0.06104528, 0.06122545, 0.06146491, 0.06166544, 0.06199846, 0.06262979, 0.06297459, 0.06344257, 0.06363396", \
            "0.06056859, 0.06060637, 0.06073213, 0.06090757, 0.06107095, 0.06129701, 0.06149013, 0.061812, 0.06246578, 0.06283632, 0.06338909, 0.06361154", \
            "0.06092816, 0.06094771, 0.06102869, 0.06114899, 0.06126473, 0.06144011, 0.06159993, 0.06188211, 0.06251398, 0.06291945, 0.06355558, 0.06383288", \
            "0.06161392, 0.06162824, 0.06166177, 0.06173008, 0.06181124, 0.06193731, 0.0620654, 0.06230768, 0.06286795, 0.0632707, 0.06394076, 0.06425505" );
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power (pils_power_11x12) {
          values ( \
            "0.05094921, 0.05112956, 0.05158322, 0.05206693, 0.05239327, 0.05272139, 0.05293457, 0.05317533, 0.05346345, 0.05367582, 0.05400955, 0.05406928", \
            "0.04940881, 0.04957805, 0.05002979, 0.05058094, 0.05100699, 0.05148742, 0.05183104, 0.05228806, 0.05290442, 0.05327451, 0.05379162, 0.05391734", \
            "0.04822814, 0.04834137, 0.04866323, 0.04909007, 0.04946022, 0.04992988, 0.05031386, 0.0508961, 0.0518944, 0.05249413, 0.05333487, 0.05359132", \
            "0.0478134, 0.04789489, 0.04811845, 0.04843119, 0.04871092, 0.04909271, 0.04942454, 0.0499664, 0.05104937, 0.05178131, 0.05287511, 0.05325477", \
            "0.04768419, 0.0477454, 0.04791105, 0.04814791, 0.04835817, 0.04866287, 0.04893459, 0.04940555, 0.05043187, 0.05122347, 0.05247894, 0.05295368", \
            "0.04776104, 0.04778611, 0.04786983, 0.04799451, 0.04811123, 0.04828595, 0.04845336, 0.04877128, 0.04957451, 0.05034458, 0.0517429, 0.05236204", \
            "0.04802978, 0.04804108, 0.04806479, 0.04811649, 0.0481666, 0.04826842, 0.04836911, 0.04856194, 0.04913303, 0.04980073, 0.05119859, 0.05188137", \
            "0.04892627, 0.04890363, 0.04885857, 0.04880217, 0.0487588, 0.04870259, 0.04868152, 0.04869269, 0.04884911, 0.04928996, 0.05042975, 0.05110664", \
            "0.05000104, 0.0499513, 0.04983994, 0.04970569, 0.04960144, 0.04948249, 0.04937029, 0.04923018, 0.04907331, 0.04924756, 0.05009236, 0.05065524", \
            "0.05286726, 0.05278083, 0.05252949, 0.05222822, 0.0519812, 0.05169393, 0.0514536, 0.05109198, 0.05028734, 0.05002971, 0.05017789, 0.05039332", \
            "0.05603948, 0.05590675, 0.05554221, 0.05509365, 0.0547259, 0.05425971, 0.05387014, 0.05330197, 0.05213705, 0.05141486, 0.05094075, 0.05079245" );
        }
        fall_power (pils_power_11x12) {
          values ( \
            "-0.006387939, -0.006209123, -0.005795491, -0.005407779, -0.005170963, -0.004952547, -0.004809667, -0.004637347, -0.004421907, -0.004341331, -0.004253043, -0.004223923", \
            "-0.007495429, -0.007269013, -0.006700981, -0.006081893, -0.005667685, -0.005251253, -0.004980965, -0.004646629, -0.004209893, -0.004040741, -0.003856661, -0.003791701", \
            "-0.009040009, -0.008804841, -0.008198425, -0.007445273, -0.006881881, -0.006242937, -0.005788505, -0.005203353, -0.004407081, -0.004076873, -0.003699177, -0.003561833", \
            "-0.01000589, -0.00980371, -0.009254862, -0.008526942, -0.007939134, -0.007225758, -0.00668011, -0.005927758, -0.004825022, -0.00435115, -0.003787118, -0.003581726", \
            "-0.01055053, -0.01038498, -0.009894819, -0.009248771, -0.008690227, -0.007963987, -0.007390179, -0.006559235, -0.005242035, -0.004649651, -0.003932707, -0.003663347", \
            "-0.01104238, -0.01093257, -0.01060803, -0.0101235, -0.009678238, -0.00905667, -0.008508094, -0.007647166, -0.006096126, -0.005309262, -0.004295246, -0.003906814", \
            "-0.01105028, -0.01098051, -0.01077059, -0.01044289, -0.01010423, -0.009611481, -0.009148953, -0.008353593, -0.006742121, -0.005863369, -0.004637769, -0.004150665", \
            "-0.01040271, -0.01039368, -0.01034447, -0.01024488, -0.01010508, -0.009863395, -0.009597091, -0.009056675, -0.007672995, -0.006746739, -0.005279411, -0.004623731", \
            "-0.009352221, -0.009383293, -0.009456797, -0.009503181, -0.009505709, -0.009444093, -0.009339453, -0.009056397, -0.008060637, -0.007237293, -0.005730749, -0.004997389", \
            "-0.006341577, -0.006438377, -0.006688009, -0.006986921, -0.007214905, -0.007462729, -0.007623577, -0.007791673, -0.007680953, -0.007295689, -0.006166089, -0.005440825", \
            "-0.002935877, -0.003075621, -0.003461717, -0.003948757, -0.004343029, -0.004827189, -0.005183029, -0.005701877, -0.006353157, -0.006447733, -0.005952021, -0.005410677" );
        }
      }
    }
  }
}
