/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_inputisolatch_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -omit "sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/c sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/plain" -jobs 3
   Cell sky130_fd_sc_hd__lpflow_inputisolatch_1, corner tt_100C_1v80 (tt, 100 C), netlist flavour c:
   sky130_fd_sc_hd__lpflow_inputisolatch_1.spice sha256 541496cfe7579019c8be6e4b8fae5c2100fbd182cf36aade9d64e7076816124f
   Every table entry is a measured ngspice value (decks/arc.sp; setup and hold by bisection in
   decks/constraint.sp, the rule in its header). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_100C_1v80.lib. */
library (pils_c_sky130_fd_sc_hd__lpflow_inputisolatch_1_tt_100C_1v80) {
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
      value : 0.01615063;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&!Q";
      related_pg_pin : VPWR;
      value : 0.04590952;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&Q";
      related_pg_pin : VPB;
      value : 0.01150671;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&Q";
      related_pg_pin : VPWR;
      value : 0.0558163;
    }
    leakage_power () {
      when : "!D&SLEEP_B&!Q";
      related_pg_pin : VPB;
      value : 0.01615063;
    }
    leakage_power () {
      when : "!D&SLEEP_B&!Q";
      related_pg_pin : VPWR;
      value : 0.04482556;
    }
    leakage_power () {
      when : "D&!SLEEP_B&!Q";
      related_pg_pin : VPB;
      value : 0.01615131;
    }
    leakage_power () {
      when : "D&!SLEEP_B&!Q";
      related_pg_pin : VPWR;
      value : 0.05161419;
    }
    leakage_power () {
      when : "D&!SLEEP_B&Q";
      related_pg_pin : VPB;
      value : 0.01215828;
    }
    leakage_power () {
      when : "D&!SLEEP_B&Q";
      related_pg_pin : VPWR;
      value : 0.05390814;
    }
    leakage_power () {
      when : "D&SLEEP_B&Q";
      related_pg_pin : VPB;
      value : 0.01238013;
    }
    leakage_power () {
      when : "D&SLEEP_B&Q";
      related_pg_pin : VPWR;
      value : 0.05874887;
    }
    cell_leakage_power : 0.06588671;
    pin (D) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.001742803;
      rise_capacitance : 0.001750482;
      fall_capacitance : 0.001735124;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
      timing () {
        related_pin : "SLEEP_B";
        timing_type : setup_falling;
        rise_constraint (pils_constraint_3x3) {
          values ( \
            "-0.0119141, 0.0862793, 0.154378", \
            "-0.16421, -0.0787759, -0.0156249", \
            "-0.326399, -0.260416, -0.205079" );
        }
        fall_constraint (pils_constraint_3x3) {
          values ( \
            "0.214455, 0.345118, 0.538116", \
            "0.116895, 0.24349, 0.432292", \
            "0.0882157, 0.166666, 0.321289" );
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_type : hold_falling;
        rise_constraint (pils_constraint_3x3) {
          values ( \
            "0.0297853, -0.0584472, -0.105859", \
            "0.183692, 0.107422, 0.0624997", \
            "0.352863, 0.286457, 0.25293" );
        }
        fall_constraint (pils_constraint_3x3) {
          values ( \
            "-0.150913, -0.275537, -0.449901", \
            "-0.0612304, -0.182618, -0.348958", \
            "0.0352862, -0.0781246, -0.239258" );
        }
      }
    }
    pin (SLEEP_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.001934706;
      rise_capacitance : 0.001935067;
      fall_capacitance : 0.001934344;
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
            "0.126066, 0.135661, 0.156842, 0.203035, 0.306082, 0.565056, 1.24147", \
            "0.129873, 0.139467, 0.160651, 0.206844, 0.309899, 0.568869, 1.24528", \
            "0.137563, 0.147154, 0.168339, 0.214523, 0.317577, 0.576556, 1.25296", \
            "0.154882, 0.164464, 0.185611, 0.231735, 0.334758, 0.593792, 1.27024", \
            "0.190354, 0.20035, 0.222098, 0.268659, 0.371737, 0.630836, 1.30739", \
            "0.242108, 0.253473, 0.27751, 0.326802, 0.431344, 0.690759, 1.36741", \
            "0.275604, 0.288532, 0.315327, 0.367857, 0.474166, 0.733733, 1.41058", \
            "0.295345, 0.309587, 0.33907, 0.395093, 0.503469, 0.7632, 1.4402" );
        }
        rise_transition (pils_delay_8x7) {
          values ( \
            "0.034854, 0.0434642, 0.0646466, 0.11582, 0.250271, 0.619347, 1.59677", \
            "0.0348601, 0.043462, 0.0646451, 0.115819, 0.250353, 0.619315, 1.59678", \
            "0.03485, 0.0434241, 0.0646375, 0.11582, 0.250381, 0.619356, 1.59678", \
            "0.0348507, 0.043457, 0.0646698, 0.115858, 0.250364, 0.619332, 1.59679", \
            "0.0371419, 0.0457777, 0.0666543, 0.117035, 0.250786, 0.619421, 1.5968", \
            "0.0439556, 0.0529738, 0.0740285, 0.123002, 0.253637, 0.619988, 1.59686", \
            "0.0514266, 0.0611661, 0.0826398, 0.130011, 0.256616, 0.620917, 1.59722", \
            "0.0577586, 0.0684672, 0.0910702, 0.13739, 0.260418, 0.621779, 1.59759" );
        }
        cell_fall (pils_delay_8x7) {
          values ( \
            "0.261515, 0.273825, 0.299999, 0.349773, 0.432184, 0.588751, 0.950637", \
            "0.266168, 0.278479, 0.304656, 0.354438, 0.436848, 0.593414, 0.955327", \
            "0.275692, 0.287992, 0.31418, 0.363949, 0.446366, 0.602939, 0.964898", \
            "0.294365, 0.306665, 0.332848, 0.382605, 0.465011, 0.621589, 0.983674", \
            "0.335749, 0.348047, 0.374191, 0.423895, 0.5063, 0.662939, 1.02522", \
            "0.423534, 0.436531, 0.464015, 0.515657, 0.599592, 0.75703, 1.11971", \
            "0.506819, 0.520755, 0.550199, 0.605319, 0.693521, 0.854729, 1.21879", \
            "0.580853, 0.595548, 0.626603, 0.684632, 0.776395, 0.940936, 1.30684" );
        }
        fall_transition (pils_delay_8x7) {
          values ( \
            "0.0517252, 0.0606402, 0.079573, 0.111091, 0.171194, 0.331971, 0.789304", \
            "0.0517153, 0.0606355, 0.0795734, 0.111134, 0.1712, 0.331978, 0.789301", \
            "0.0517135, 0.0606426, 0.079567, 0.111093, 0.171211, 0.331966, 0.789273", \
            "0.0517152, 0.0606419, 0.0795701, 0.111103, 0.171192, 0.331922, 0.789297", \
            "0.0517338, 0.0606386, 0.0796029, 0.1112, 0.171273, 0.331922, 0.789284", \
            "0.0569619, 0.0660751, 0.0852641, 0.116267, 0.174451, 0.333423, 0.789526", \
            "0.0632983, 0.0729872, 0.0933077, 0.125235, 0.182853, 0.339162, 0.791279", \
            "0.068731, 0.0789692, 0.100161, 0.132887, 0.190202, 0.344725, 0.793899" );
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (pils_delay_8x7) {
          values ( \
            "0.23483, 0.244437, 0.265588, 0.311706, 0.414764, 0.673747, 1.35022", \
            "0.239095, 0.248698, 0.269843, 0.315972, 0.419001, 0.678014, 1.35448", \
            "0.249046, 0.258653, 0.279797, 0.325922, 0.428969, 0.687969, 1.36443", \
            "0.270328, 0.279922, 0.30107, 0.347181, 0.450239, 0.70924, 1.38569", \
            "0.301375, 0.310982, 0.33213, 0.378259, 0.481286, 0.740302, 1.41678", \
            "0.33784, 0.347449, 0.368598, 0.414723, 0.517761, 0.776775, 1.45324", \
            "0.358078, 0.367681, 0.388852, 0.434975, 0.538034, 0.797048, 1.47351", \
            "0.367218, 0.376842, 0.397997, 0.444137, 0.547212, 0.806263, 1.48271" );
        }
        rise_transition (pils_delay_8x7) {
          values ( \
            "0.0350428, 0.0435487, 0.0646659, 0.115874, 0.250358, 0.619366, 1.59678", \
            "0.035045, 0.0435485, 0.0646583, 0.115875, 0.250422, 0.619314, 1.59677", \
            "0.035004, 0.0435502, 0.0646741, 0.115876, 0.250362, 0.619374, 1.59677", \
            "0.0350489, 0.0435248, 0.0646838, 0.115878, 0.250444, 0.619334, 1.59679", \
            "0.0350128, 0.043565, 0.0646794, 0.115881, 0.250521, 0.619386, 1.59679", \
            "0.0350774, 0.0435722, 0.0647057, 0.115885, 0.250476, 0.619414, 1.5968", \
            "0.0351202, 0.0436155, 0.0647389, 0.11591, 0.250568, 0.619442, 1.59682", \
            "0.0351234, 0.0436622, 0.0647787, 0.115939, 0.250578, 0.619449, 1.59679" );
        }
        cell_fall (pils_delay_8x7) {
          values ( \
            "0.269679, 0.282044, 0.308241, 0.357902, 0.440288, 0.59681, 0.959445", \
            "0.273192, 0.285536, 0.311752, 0.361395, 0.443815, 0.600315, 0.962953", \
            "0.282364, 0.294731, 0.32094, 0.370594, 0.452991, 0.609497, 0.972136", \
            "0.302844, 0.315188, 0.341401, 0.391042, 0.473399, 0.629945, 0.99258", \
            "0.334248, 0.346593, 0.372782, 0.422398, 0.504779, 0.66132, 1.02396", \
            "0.37274, 0.385108, 0.411306, 0.460954, 0.543403, 0.699978, 1.06263", \
            "0.39658, 0.408942, 0.435139, 0.484741, 0.567148, 0.723843, 1.0865", \
            "0.410546, 0.422908, 0.449103, 0.498714, 0.581147, 0.737891, 1.10054" );
        }
        fall_transition (pils_delay_8x7) {
          values ( \
            "0.0517617, 0.0605848, 0.0793396, 0.110787, 0.171028, 0.331745, 0.789219", \
            "0.0517762, 0.0605858, 0.0793374, 0.110732, 0.170999, 0.33173, 0.789245", \
            "0.0517394, 0.0605856, 0.079333, 0.110775, 0.171006, 0.331817, 0.789262", \
            "0.0517346, 0.0605812, 0.0793134, 0.110772, 0.171063, 0.33192, 0.789236", \
            "0.05173, 0.0605568, 0.0792991, 0.110728, 0.171021, 0.331928, 0.789276", \
            "0.0518613, 0.0607097, 0.079467, 0.110957, 0.171113, 0.33207, 0.789271", \
            "0.0519355, 0.0607692, 0.0795202, 0.110973, 0.171254, 0.332085, 0.789379", \
            "0.0520762, 0.0609192, 0.0796594, 0.111129, 0.171308, 0.332247, 0.78933" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (pils_power_8x7) {
          values ( \
            "0.01823011, 0.01824501, 0.01831236, 0.01847119, 0.01873491, 0.01894011, 0.01903433", \
            "0.01815196, 0.01816592, 0.01823307, 0.01839264, 0.01865939, 0.01886269, 0.01895483", \
            "0.01808305, 0.0180967, 0.01816456, 0.01832052, 0.01858744, 0.01879268, 0.0188872", \
            "0.01801938, 0.01803361, 0.01809398, 0.01823162, 0.01848902, 0.01870829, 0.0188144", \
            "0.0180871, 0.01808291, 0.01810596, 0.01819881, 0.01842178, 0.01865927, 0.01879683", \
            "0.01872315, 0.01868381, 0.0186483, 0.0186546, 0.01877742, 0.01902229, 0.01919555", \
            "0.01982546, 0.01975343, 0.01966336, 0.01958742, 0.01963222, 0.01983897, 0.02002556", \
            "0.02111719, 0.02101673, 0.02088021, 0.0207396, 0.02069969, 0.02088288, 0.02105634" );
        }
        fall_power (pils_power_8x7) {
          values ( \
            "0.02488509, 0.02474254, 0.02455327, 0.02448533, 0.02457749, 0.02468382, 0.02483256", \
            "0.02482782, 0.02468672, 0.02449694, 0.02442966, 0.02452242, 0.0246269, 0.02478404", \
            "0.02476002, 0.02461851, 0.02442991, 0.0243617, 0.02445434, 0.02455881, 0.02473106", \
            "0.02468179, 0.02454052, 0.0243539, 0.02428137, 0.0243706, 0.02447668, 0.02467595", \
            "0.02463875, 0.02449455, 0.02430106, 0.02421447, 0.02429338, 0.02440841, 0.02465455", \
            "0.02538957, 0.02520719, 0.0249404, 0.02475739, 0.02475813, 0.02485261, 0.02510812", \
            "0.02671191, 0.02648942, 0.026141, 0.02584843, 0.02575765, 0.02580698, 0.02601214", \
            "0.02817932, 0.02792164, 0.02750587, 0.02712129, 0.02695222, 0.0269551, 0.0271007" );
        }
      }
      internal_power () {
        related_pin : "SLEEP_B";
        rise_power (pils_power_8x7) {
          values ( \
            "0.03049685, 0.03050428, 0.03056363, 0.03070472, 0.03095635, 0.03116576, 0.03127464", \
            "0.03038547, 0.0303928, 0.0304511, 0.03059282, 0.03084203, 0.03105187, 0.03116028", \
            "0.03016629, 0.03017458, 0.03023268, 0.03037305, 0.03062265, 0.03083157, 0.03094118", \
            "0.02987811, 0.02988488, 0.02994269, 0.03008201, 0.03033067, 0.03054034, 0.03065338", \
            "0.02984627, 0.02985558, 0.02991297, 0.03005382, 0.03029854, 0.03051228, 0.03062632", \
            "0.0305753, 0.03058341, 0.03064175, 0.03078566, 0.03099911, 0.03123623, 0.03135039", \
            "0.03177635, 0.03178377, 0.03184035, 0.03197464, 0.03220359, 0.03243293, 0.03254953", \
            "0.03313855, 0.03314528, 0.03319946, 0.03333193, 0.0335366, 0.03379712, 0.03391308" );
        }
        fall_power (pils_power_8x7) {
          values ( \
            "0.0306044, 0.03046499, 0.03028793, 0.03024036, 0.03033913, 0.0304347, 0.03048222", \
            "0.03046252, 0.03032046, 0.0301453, 0.03009795, 0.03019699, 0.03029127, 0.03033914", \
            "0.03020977, 0.03006837, 0.02989407, 0.02984603, 0.02994622, 0.03003908, 0.03008839", \
            "0.02984971, 0.02970764, 0.02953387, 0.02948415, 0.02958328, 0.02967767, 0.02972472", \
            "0.02974124, 0.02959891, 0.02942123, 0.02936978, 0.02946927, 0.02956437, 0.02961407", \
            "0.03042317, 0.03027936, 0.03009702, 0.0300375, 0.03013078, 0.03023045, 0.03028434", \
            "0.03162165, 0.03147721, 0.03129037, 0.03122255, 0.03130938, 0.03141097, 0.03147097", \
            "0.0330135, 0.03286619, 0.03267384, 0.03259268, 0.03267544, 0.03277853, 0.03284415" );
        }
      }
    }
  }
}
