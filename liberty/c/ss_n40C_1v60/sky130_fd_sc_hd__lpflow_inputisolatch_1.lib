/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_inputisolatch_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -omit "sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/c sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/plain" -jobs 3
   Cell sky130_fd_sc_hd__lpflow_inputisolatch_1, corner ss_n40C_1v60 (ss, -40 C), netlist flavour c:
   sky130_fd_sc_hd__lpflow_inputisolatch_1.spice sha256 541496cfe7579019c8be6e4b8fae5c2100fbd182cf36aade9d64e7076816124f
   Every table entry is a measured ngspice value (decks/arc.sp; setup and hold by bisection in
   decks/constraint.sp, the rule in its header). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__ss_n40C_1v60.lib. */
library (pils_c_sky130_fd_sc_hd__lpflow_inputisolatch_1_ss_n40C_1v60) {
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
  lu_table_template (pils_delay_8x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.075371, 1.5");
    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
  }
  lu_table_template (pils_constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.5, 1.5");
    index_2 ("0.01, 0.5, 1.5");
  }
  power_lut_template (pils_power_8x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.075371, 1.5");
    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
  }
  cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
    area : 13.7632;
    is_isolation_cell : true;
    latch ("IQ", "IQ_N") {
      data_in : "D";
      enable : "SLEEP_B";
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
    pg_pin (VPWR) {
      pg_type : primary_power;
      related_bias_pin : VPB;
      voltage_name : VPWR;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&!Q";
      related_pg_pin : VPB;
      value : 0.001374442;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&!Q";
      related_pg_pin : VPWR;
      value : 1.299156e-08;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&Q";
      related_pg_pin : VPB;
      value : 0.001535423;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&Q";
      related_pg_pin : VPWR;
      value : 1.745132e-07;
    }
    leakage_power () {
      when : "!D&SLEEP_B&!Q";
      related_pg_pin : VPB;
      value : 0.001374432;
    }
    leakage_power () {
      when : "!D&SLEEP_B&!Q";
      related_pg_pin : VPWR;
      value : 1.607547e-08;
    }
    leakage_power () {
      when : "D&!SLEEP_B&!Q";
      related_pg_pin : VPB;
      value : 0.001374432;
    }
    leakage_power () {
      when : "D&!SLEEP_B&!Q";
      related_pg_pin : VPWR;
      value : 1.927458e-08;
    }
    leakage_power () {
      when : "D&!SLEEP_B&Q";
      related_pg_pin : VPB;
      value : 0.001535423;
    }
    leakage_power () {
      when : "D&!SLEEP_B&Q";
      related_pg_pin : VPWR;
      value : 1.748996e-07;
    }
    leakage_power () {
      when : "D&SLEEP_B&Q";
      related_pg_pin : VPB;
      value : 0.001534908;
    }
    leakage_power () {
      when : "D&SLEEP_B&Q";
      related_pg_pin : VPWR;
      value : 1.786772e-07;
    }
    cell_leakage_power : 0.00145494;
    pin (D) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.001550111;
      rise_capacitance : 0.001559966;
      fall_capacitance : 0.001540256;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
      timing () {
        related_pin : "SLEEP_B";
        timing_type : setup_falling;
        rise_constraint (pils_constraint_3x3) {
          values ( \
            "-0.0786465, 0.114258, 0.418408", \
            "-0.359913, -0.162761, 0.130209", \
            "-0.910218, -0.70801, -0.419922" );
        }
        fall_constraint (pils_constraint_3x3) {
          values ( \
            "0.447302, 0.714112, 1.23319", \
            "0.194239, 0.462241, 0.976566", \
            "-0.183512, 0.113933, 0.615234" );
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_type : hold_falling;
        rise_constraint (pils_constraint_3x3) {
          values ( \
            "0.108139, -0.0856936, -0.374365", \
            "0.388477, 0.195313, -0.0895187", \
            "0.93958, 0.748701, 0.46875" );
        }
        fall_constraint (pils_constraint_3x3) {
          values ( \
            "-0.358824, -0.622706, -1.13777", \
            "-0.114258, -0.377604, -0.887048", \
            "0.3083, 0.0244141, -0.507813" );
        }
      }
    }
    pin (SLEEP_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.001780977;
      rise_capacitance : 0.001781287;
      fall_capacitance : 0.001780667;
      max_transition : 1.5;
      isolation_cell_enable_pin : true;
      clock : true;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      power_down_function : "!VPWR + VGND";
      max_capacitance : 0.162058;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pils_delay_8x7) {
          values ( \
            "0.211653, 0.227538, 0.265004, 0.352611, 0.56006, 1.0965, 2.49927", \
            "0.217966, 0.233853, 0.271319, 0.358922, 0.566479, 1.10287, 2.5056", \
            "0.231043, 0.246927, 0.284394, 0.372001, 0.579535, 1.11597, 2.51869", \
            "0.258731, 0.274611, 0.312075, 0.399648, 0.607195, 1.14362, 2.54638", \
            "0.321461, 0.337311, 0.37472, 0.462187, 0.669586, 1.20617, 2.60908", \
            "0.457481, 0.473894, 0.512053, 0.599905, 0.807164, 1.34387, 2.747", \
            "0.592563, 0.609823, 0.649338, 0.738712, 0.946542, 1.48316, 2.8864", \
            "0.712973, 0.731019, 0.771809, 0.862572, 1.07085, 1.6075, 3.01082" );
        }
        rise_transition (pils_delay_8x7) {
          values ( \
            "0.053462, 0.0699176, 0.111852, 0.213191, 0.482075, 1.20771, 3.11503", \
            "0.05347, 0.0699146, 0.111854, 0.21321, 0.4821, 1.20758, 3.11503", \
            "0.0534717, 0.0699203, 0.111854, 0.213208, 0.48211, 1.20765, 3.11505", \
            "0.0534563, 0.0699103, 0.111853, 0.213222, 0.482124, 1.20772, 3.11506", \
            "0.0534796, 0.0699678, 0.111878, 0.213142, 0.481885, 1.20762, 3.11502", \
            "0.0562284, 0.0726213, 0.114029, 0.214244, 0.481983, 1.20773, 3.1151", \
            "0.0599961, 0.0765364, 0.11798, 0.217266, 0.483315, 1.20785, 3.11513", \
            "0.0635798, 0.0802231, 0.12163, 0.219915, 0.484079, 1.20813, 3.11513" );
        }
        cell_fall (pils_delay_8x7) {
          values ( \
            "0.565259, 0.585684, 0.62783, 0.701525, 0.808652, 0.998984, 1.41529", \
            "0.571791, 0.592217, 0.634376, 0.708037, 0.815182, 1.0055, 1.42185", \
            "0.588423, 0.608836, 0.651034, 0.724672, 0.831789, 1.0222, 1.43849", \
            "0.627095, 0.647495, 0.689666, 0.76337, 0.870494, 1.06085, 1.47713", \
            "0.712191, 0.732613, 0.774735, 0.848391, 0.955535, 1.14593, 1.56223", \
            "0.904198, 0.924605, 0.966713, 1.04035, 1.14743, 1.33792, 1.75426", \
            "1.12465, 1.14509, 1.18716, 1.26075, 1.3679, 1.55841, 1.97474", \
            "1.34387, 1.36431, 1.40641, 1.48003, 1.58727, 1.77779, 2.19423" );
        }
        fall_transition (pils_delay_8x7) {
          values ( \
            "0.0856266, 0.0994534, 0.126902, 0.161147, 0.220184, 0.390482, 0.880689", \
            "0.0855825, 0.099455, 0.126877, 0.161161, 0.22022, 0.390655, 0.880686", \
            "0.0856261, 0.0993714, 0.126854, 0.161163, 0.22022, 0.39049, 0.880673", \
            "0.0856344, 0.0993922, 0.126863, 0.161144, 0.220208, 0.390509, 0.880673", \
            "0.0856281, 0.0994593, 0.126905, 0.161172, 0.220225, 0.390563, 0.880648", \
            "0.0855928, 0.099403, 0.126897, 0.161228, 0.220282, 0.390674, 0.880558", \
            "0.0856735, 0.0994945, 0.126965, 0.161355, 0.220343, 0.390747, 0.880549", \
            "0.086071, 0.0998151, 0.127265, 0.161561, 0.220429, 0.390764, 0.880627" );
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (pils_delay_8x7) {
          values ( \
            "0.44493, 0.460826, 0.498246, 0.585712, 0.793154, 1.32966, 2.73252", \
            "0.450632, 0.466524, 0.503953, 0.591421, 0.798861, 1.33535, 2.73818", \
            "0.46401, 0.479904, 0.517321, 0.604777, 0.812224, 1.34874, 2.75154", \
            "0.495355, 0.511244, 0.548667, 0.63613, 0.843545, 1.38003, 2.78288", \
            "0.563962, 0.5799, 0.617292, 0.704762, 0.912186, 1.44863, 2.85149", \
            "0.686306, 0.702196, 0.739627, 0.827038, 1.03447, 1.571, 2.9738", \
            "0.799898, 0.815785, 0.853144, 0.940668, 1.14817, 1.68458, 3.0874", \
            "0.899057, 0.914965, 0.952376, 1.03978, 1.24723, 1.78376, 3.1866" );
        }
        rise_transition (pils_delay_8x7) {
          values ( \
            "0.0535836, 0.0700164, 0.111831, 0.213223, 0.482123, 1.2077, 3.11505", \
            "0.0535818, 0.0700063, 0.111832, 0.213165, 0.482121, 1.20758, 3.11499", \
            "0.0535836, 0.0700178, 0.111834, 0.213198, 0.481939, 1.20763, 3.11507", \
            "0.0535863, 0.0700207, 0.111836, 0.213216, 0.48212, 1.20772, 3.11504", \
            "0.053578, 0.0700138, 0.111828, 0.213226, 0.482132, 1.20755, 3.11503", \
            "0.0536018, 0.0700188, 0.111792, 0.213205, 0.48191, 1.20769, 3.11508", \
            "0.053598, 0.0700211, 0.111816, 0.213157, 0.482186, 1.20764, 3.11505", \
            "0.0535954, 0.0700155, 0.111827, 0.21321, 0.482029, 1.20786, 3.11508" );
        }
        cell_fall (pils_delay_8x7) {
          values ( \
            "0.557901, 0.578451, 0.620783, 0.694124, 0.801114, 0.991384, 1.40766", \
            "0.561229, 0.581761, 0.624104, 0.697449, 0.804443, 0.994731, 1.41101", \
            "0.573137, 0.593665, 0.636012, 0.709364, 0.816339, 1.00664, 1.42291", \
            "0.603259, 0.623776, 0.666112, 0.739452, 0.846465, 1.03673, 1.45301", \
            "0.670094, 0.690604, 0.732944, 0.806256, 0.913234, 1.10351, 1.51984", \
            "0.790706, 0.811246, 0.853575, 0.926865, 1.03386, 1.22419, 1.64045", \
            "0.904201, 0.924761, 0.967158, 1.04046, 1.14745, 1.33778, 1.7541", \
            "1.0032, 1.02373, 1.0661, 1.1395, 1.24662, 1.43676, 1.85317" );
        }
        fall_transition (pils_delay_8x7) {
          values ( \
            "0.0857689, 0.0995947, 0.126566, 0.160497, 0.219941, 0.390461, 0.880659", \
            "0.085784, 0.0995875, 0.126563, 0.16048, 0.219934, 0.390455, 0.88064", \
            "0.0857706, 0.0995708, 0.126553, 0.160471, 0.21993, 0.39045, 0.880584", \
            "0.0857718, 0.0995441, 0.126554, 0.160471, 0.21989, 0.390527, 0.880549", \
            "0.0857598, 0.0995536, 0.126552, 0.160467, 0.219927, 0.390512, 0.880773", \
            "0.085738, 0.0996165, 0.12657, 0.16048, 0.219931, 0.390531, 0.880838", \
            "0.0859027, 0.0997727, 0.126675, 0.160569, 0.21996, 0.390499, 0.880927", \
            "0.0859194, 0.0997658, 0.126737, 0.160716, 0.21985, 0.390445, 0.880794" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (pils_power_8x7) {
          values ( \
            "0.01321979, 0.01325356, 0.01332272, 0.01343521, 0.01357572, 0.01372117, 0.01378965", \
            "0.01318632, 0.01322009, 0.01328868, 0.01339964, 0.01354219, 0.01368919, 0.01375615", \
            "0.01315208, 0.01318562, 0.01325422, 0.01336565, 0.0135105, 0.01365737, 0.01372428", \
            "0.01312332, 0.01315664, 0.0132252, 0.01333316, 0.01347373, 0.013626, 0.01369612", \
            "0.01307277, 0.01310427, 0.01316766, 0.01326609, 0.01339776, 0.01356011, 0.01364302", \
            "0.01297282, 0.01300091, 0.01305495, 0.01313737, 0.01324978, 0.0134259, 0.01353217", \
            "0.01289694, 0.01292299, 0.01297279, 0.01304722, 0.01314301, 0.01332132, 0.01344489", \
            "0.01284474, 0.01286941, 0.01291596, 0.01298754, 0.01306923, 0.01325071, 0.01338391" );
        }
        fall_power (pils_power_8x7) {
          values ( \
            "0.01677573, 0.01681587, 0.01689447, 0.01703005, 0.01719796, 0.01730018, 0.01734601", \
            "0.01674587, 0.01678533, 0.01686391, 0.0170031, 0.01717007, 0.01727232, 0.01732055", \
            "0.01670831, 0.01674704, 0.01682602, 0.01696551, 0.01713409, 0.01723535, 0.0172817", \
            "0.01666261, 0.01670329, 0.01678101, 0.01692084, 0.01708822, 0.01719234, 0.01723951", \
            "0.01661735, 0.0166586, 0.01673536, 0.01687382, 0.01704172, 0.01714681, 0.01719468", \
            "0.01658289, 0.01662337, 0.01669882, 0.01683205, 0.01699457, 0.01710424, 0.01715684", \
            "0.01655534, 0.01659383, 0.01666562, 0.01679083, 0.01695085, 0.01706851, 0.01712804", \
            "0.0165256, 0.01656235, 0.01663012, 0.01674937, 0.0169083, 0.0170328, 0.01710024" );
        }
      }
      internal_power () {
        related_pin : "SLEEP_B";
        rise_power (pils_power_8x7) {
          values ( \
            "0.02284215, 0.02287408, 0.02293804, 0.02304141, 0.0231749, 0.02333192, 0.02340606", \
            "0.02279099, 0.02282244, 0.02288635, 0.02298886, 0.02312361, 0.02327613, 0.02335173", \
            "0.02269302, 0.02272425, 0.02278791, 0.02288932, 0.0230258, 0.02317751, 0.02325258", \
            "0.02249665, 0.02252798, 0.02259152, 0.02269262, 0.02282501, 0.02298003, 0.02305358", \
            "0.02228398, 0.02231633, 0.02237882, 0.02248184, 0.02260942, 0.02276572, 0.02284024", \
            "0.02209552, 0.02212696, 0.02219068, 0.02228987, 0.02241947, 0.02257851, 0.02265128", \
            "0.02200795, 0.02203926, 0.02209964, 0.02220323, 0.02234023, 0.0224883, 0.02256217", \
            "0.02195429, 0.02198597, 0.02205074, 0.02215447, 0.02228021, 0.02243487, 0.02250957" );
        }
        fall_power (pils_power_8x7) {
          values ( \
            "0.02194635, 0.02199081, 0.02207785, 0.02223137, 0.02239689, 0.0224881, 0.02252577", \
            "0.02187556, 0.02192011, 0.02200711, 0.02216241, 0.02232803, 0.0224187, 0.02245615", \
            "0.02178123, 0.02182637, 0.02191379, 0.02206777, 0.02223452, 0.02232398, 0.02236161", \
            "0.02157235, 0.02161701, 0.02170357, 0.02185951, 0.02202517, 0.02211499, 0.02215198", \
            "0.02130724, 0.02135192, 0.02143994, 0.0215955, 0.02176035, 0.021851, 0.02188677", \
            "0.02104083, 0.02108622, 0.02117448, 0.02132737, 0.02149544, 0.021586, 0.02162102", \
            "0.02090021, 0.02094535, 0.02103186, 0.02118563, 0.02135359, 0.02144611, 0.02148106", \
            "0.0208178, 0.02086163, 0.0209481, 0.02110059, 0.0212687, 0.02136281, 0.02139914" );
        }
      }
    }
  }
}
