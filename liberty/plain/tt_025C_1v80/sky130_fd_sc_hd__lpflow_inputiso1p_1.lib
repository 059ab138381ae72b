/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -jobs 3
   Cell sky130_fd_sc_hd__lpflow_inputiso1p_1, corner tt_025C_1v80 (tt, 25 C), netlist flavour plain:
   sky130_fd_sc_hd.spice sha256 a1218c2711e9de2755f37f8dc0a1cf443485fd05ccfe9f28dccd1b27da13e4d4
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_025C_1v80.lib. */
library (pils_plain_sky130_fd_sc_hd__lpflow_inputiso1p_1_tt_025C_1v80) {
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
      value : 0.00271657;
    }
    leakage_power () {
      when : "!A&!SLEEP";
      related_pg_pin : VPWR;
      value : 0.0001529887;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPB;
      value : 0.0001914464;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPWR;
      value : 0.0002249793;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPB;
      value : 0.004065726;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPWR;
      value : 0.0002259936;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPB;
      value : 0.004069319;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPWR;
      value : 0.0002218655;
    }
    cell_leakage_power : 0.002967222;
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.001089559;
      rise_capacitance : 0.00108997;
      fall_capacitance : 0.001089148;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin (SLEEP) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.001077431;
      rise_capacitance : 0.001077988;
      fall_capacitance : 0.001076873;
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
            "0.0393405, 0.046681, 0.0639137, 0.106551, 0.215798, 0.501801, 1.25316", \
            "0.0442248, 0.0515246, 0.0686816, 0.111275, 0.220682, 0.506713, 1.25807", \
            "0.0551228, 0.0622741, 0.0792915, 0.121998, 0.231577, 0.517743, 1.26916", \
            "0.0720975, 0.0795088, 0.0966267, 0.139259, 0.249041, 0.535467, 1.28699", \
            "0.092429, 0.100675, 0.118191, 0.160697, 0.270725, 0.557291, 1.30896", \
            "0.103296, 0.112776, 0.131242, 0.173697, 0.283535, 0.570332, 1.32209", \
            "0.10773, 0.118374, 0.138074, 0.180729, 0.290308, 0.577282, 1.32902", \
            "0.104946, 0.117964, 0.140875, 0.18475, 0.293901, 0.580587, 1.33263", \
            "0.091921, 0.106838, 0.132816, 0.178902, 0.28775, 0.57414, 1.32628" );
        }
        rise_transition (pils_delay_9x7) {
          values ( \
            "0.0131825, 0.0213357, 0.043407, 0.102587, 0.257454, 0.664722, 1.7355", \
            "0.0131893, 0.0213342, 0.0434026, 0.102398, 0.25736, 0.664693, 1.7355", \
            "0.0133558, 0.0214468, 0.0434111, 0.102585, 0.257346, 0.664727, 1.73551", \
            "0.0149602, 0.0226955, 0.0441051, 0.102708, 0.257461, 0.664683, 1.73551", \
            "0.0188101, 0.0257889, 0.0456923, 0.103307, 0.25797, 0.664745, 1.73551", \
            "0.0230115, 0.029666, 0.0480872, 0.104005, 0.258283, 0.66503, 1.73549", \
            "0.0267396, 0.0335616, 0.0508924, 0.104715, 0.25858, 0.665374, 1.73552", \
            "0.0340233, 0.0416538, 0.0580781, 0.107644, 0.259091, 0.665877, 1.73596", \
            "0.0401507, 0.0487733, 0.0654751, 0.111588, 0.259772, 0.666112, 1.73624" );
        }
        cell_fall (pils_delay_9x7) {
          values ( \
            "0.135082, 0.144489, 0.161769, 0.192622, 0.251687, 0.381804, 0.70929", \
            "0.137603, 0.146944, 0.164157, 0.195029, 0.254076, 0.384177, 0.711711", \
            "0.147908, 0.157239, 0.17438, 0.205176, 0.264218, 0.394314, 0.721908", \
            "0.176417, 0.185735, 0.202842, 0.233595, 0.292639, 0.422769, 0.750508", \
            "0.245277, 0.254637, 0.271768, 0.302506, 0.361653, 0.491894, 0.819928", \
            "0.313466, 0.324041, 0.34278, 0.375125, 0.435601, 0.566253, 0.894412", \
            "0.370597, 0.382202, 0.402643, 0.436702, 0.498675, 0.630954, 0.959206", \
            "0.480578, 0.494016, 0.517762, 0.55616, 0.621129, 0.75522, 1.08549", \
            "0.574499, 0.589274, 0.615457, 0.657687, 0.726205, 0.861681, 1.19258" );
        }
        fall_transition (pils_delay_9x7) {
          values ( \
            "0.0243976, 0.0300247, 0.041289, 0.0657011, 0.123974, 0.279069, 0.705393", \
            "0.0244038, 0.030037, 0.0413298, 0.0656819, 0.124046, 0.279057, 0.705403", \
            "0.0244028, 0.02998, 0.041334, 0.0657114, 0.12399, 0.2791, 0.70539", \
            "0.0244104, 0.0299873, 0.0413633, 0.0657428, 0.123987, 0.279012, 0.705406", \
            "0.0253707, 0.0307559, 0.0419374, 0.066127, 0.124178, 0.279176, 0.705383", \
            "0.030943, 0.0365314, 0.0471543, 0.0703083, 0.126738, 0.279978, 0.705437", \
            "0.0357376, 0.0417057, 0.0524508, 0.0745761, 0.130556, 0.282546, 0.705708", \
            "0.0446763, 0.0514905, 0.0635038, 0.084925, 0.137311, 0.287331, 0.708346", \
            "0.0517784, 0.0591836, 0.0723293, 0.0943398, 0.144406, 0.290304, 0.710659" );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pils_delay_9x7) {
          values ( \
            "0.0421133, 0.0494558, 0.0667225, 0.109384, 0.218875, 0.505032, 1.2565", \
            "0.0469593, 0.0542789, 0.0714888, 0.114132, 0.22369, 0.509869, 1.26135", \
            "0.0582264, 0.0654295, 0.0824515, 0.125209, 0.234844, 0.521156, 1.27269", \
            "0.0773546, 0.0847292, 0.101838, 0.144436, 0.254308, 0.540832, 1.29247", \
            "0.101446, 0.109498, 0.126921, 0.169506, 0.279524, 0.566153, 1.31795", \
            "0.115788, 0.124879, 0.143045, 0.18552, 0.295446, 0.582275, 1.33413", \
            "0.1232, 0.133331, 0.152471, 0.195046, 0.304744, 0.591751, 1.34364", \
            "0.126319, 0.138581, 0.160429, 0.203844, 0.313196, 0.599932, 1.35209", \
            "0.11839, 0.132387, 0.156927, 0.201952, 0.310992, 0.597555, 1.34983" );
        }
        rise_transition (pils_delay_9x7) {
          values ( \
            "0.0134477, 0.0216066, 0.0435707, 0.102616, 0.257586, 0.664803, 1.73559", \
            "0.0134345, 0.0215955, 0.0435719, 0.102589, 0.257515, 0.664791, 1.73559", \
            "0.0134867, 0.0216158, 0.0436289, 0.102748, 0.257574, 0.664841, 1.73559", \
            "0.0147905, 0.0226159, 0.0441429, 0.102663, 0.257572, 0.664789, 1.73559", \
            "0.0180891, 0.0252218, 0.0454793, 0.103416, 0.25803, 0.664843, 1.7356", \
            "0.0218152, 0.0285882, 0.0474321, 0.10388, 0.25825, 0.665124, 1.73563", \
            "0.025135, 0.031905, 0.0497069, 0.10458, 0.258524, 0.665398, 1.73564", \
            "0.0316166, 0.0390232, 0.0556397, 0.10676, 0.259002, 0.665945, 1.73603", \
            "0.0370099, 0.0452242, 0.0619903, 0.109756, 0.259452, 0.666088, 1.73633" );
        }
        cell_fall (pils_delay_9x7) {
          values ( \
            "0.145721, 0.15512, 0.172358, 0.203208, 0.262282, 0.392367, 0.719869", \
            "0.149703, 0.159046, 0.176258, 0.207106, 0.266151, 0.396228, 0.723747", \
            "0.160737, 0.170064, 0.187225, 0.218039, 0.277068, 0.407163, 0.734754", \
            "0.186342, 0.195654, 0.21279, 0.243557, 0.302578, 0.432714, 0.760428", \
            "0.244014, 0.253476, 0.270759, 0.301595, 0.360771, 0.490964, 0.818977", \
            "0.300614, 0.310825, 0.329369, 0.361931, 0.422572, 0.553362, 0.88156", \
            "0.350522, 0.361402, 0.380995, 0.414997, 0.477498, 0.609881, 0.938251", \
            "0.450538, 0.462739, 0.484683, 0.521946, 0.587888, 0.722894, 1.05267", \
            "0.538413, 0.551799, 0.575725, 0.615917, 0.685253, 0.822592, 1.15293" );
        }
        fall_transition (pils_delay_9x7) {
          values ( \
            "0.0244101, 0.0299843, 0.0413255, 0.0656974, 0.124043, 0.279058, 0.705394", \
            "0.024405, 0.0299983, 0.0412904, 0.0656817, 0.123962, 0.279069, 0.705403", \
            "0.0244126, 0.0300212, 0.0413276, 0.0656954, 0.12394, 0.279079, 0.705394", \
            "0.0244031, 0.0299951, 0.041296, 0.0657228, 0.124032, 0.278989, 0.705368", \
            "0.0255786, 0.0309749, 0.0419907, 0.0661626, 0.124195, 0.27919, 0.705355", \
            "0.0286472, 0.0344648, 0.0458426, 0.0699094, 0.126661, 0.279875, 0.705424", \
            "0.0314992, 0.0375044, 0.0492478, 0.0734825, 0.130324, 0.282177, 0.705665", \
            "0.0379619, 0.0445094, 0.0567308, 0.0813386, 0.137234, 0.28684, 0.707569", \
            "0.04381, 0.0507524, 0.0637677, 0.0886525, 0.143665, 0.290972, 0.709334" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_9x7) {
          values ( \
            "0.004158864, 0.004342278, 0.004607025, 0.004824939, 0.004961056, 0.00500629, 0.005019185", \
            "0.00412458, 0.00429411, 0.004536859, 0.004765982, 0.004924912, 0.004977084, 0.00498983", \
            "0.003996602, 0.004128078, 0.004333831, 0.004575429, 0.004793988, 0.004882843, 0.004905198", \
            "0.003839825, 0.003935638, 0.004088465, 0.004313555, 0.004583284, 0.004730032, 0.004776995", \
            "0.003743673, 0.003809143, 0.00392994, 0.004124158, 0.004373783, 0.004580889, 0.004678253", \
            "0.003782925, 0.003829567, 0.003921467, 0.004073558, 0.004320404, 0.004553444, 0.004684813", \
            "0.003879646, 0.003908969, 0.003984922, 0.00410165, 0.00436656, 0.004589013, 0.004738924", \
            "0.00418945, 0.004195465, 0.0042408, 0.004313368, 0.004536601, 0.004776876, 0.004959934", \
            "0.004555663, 0.004543572, 0.004560256, 0.004612611, 0.004801543, 0.00504317, 0.005237515" );
        }
        fall_power (pils_power_9x7) {
          values ( \
            "0.007537914, 0.007601586, 0.007785725, 0.008078114, 0.008300291, 0.008410112, 0.008516843", \
            "0.007409715, 0.007468973, 0.007650048, 0.007941038, 0.008162195, 0.008272042, 0.008389245", \
            "0.007292453, 0.007353007, 0.007529211, 0.007812497, 0.008034499, 0.008145686, 0.008286801", \
            "0.007224517, 0.007282494, 0.007447542, 0.007709724, 0.007934554, 0.008059568, 0.008253725", \
            "0.007230276, 0.00726485, 0.007385677, 0.007611505, 0.007851501, 0.008015193, 0.008293115", \
            "0.007346833, 0.0073457, 0.007423605, 0.007613839, 0.007853748, 0.008041533, 0.00835717", \
            "0.007498142, 0.00746919, 0.00751369, 0.007668282, 0.007900371, 0.008100287, 0.008419694", \
            "0.007870612, 0.007787666, 0.0077698, 0.00787581, 0.008081125, 0.008287786, 0.008574424", \
            "0.008262244, 0.008139846, 0.008068561, 0.008132049, 0.008314026, 0.008523051, 0.008767156" );
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power (pils_power_9x7) {
          values ( \
            "0.004545174, 0.004705158, 0.004943028, 0.005165121, 0.00533014, 0.005397956, 0.00542017", \
            "0.004498232, 0.004652893, 0.004875173, 0.005095459, 0.005274923, 0.005349175, 0.005375343", \
            "0.004403514, 0.004527984, 0.00471524, 0.004942301, 0.00516124, 0.005268011, 0.005304363", \
            "0.004293564, 0.004384817, 0.004530849, 0.004738764, 0.004999172, 0.005153763, 0.00521962", \
            "0.004232875, 0.004297197, 0.004413559, 0.004592341, 0.004835813, 0.00504235, 0.005149306", \
            "0.00427699, 0.004324339, 0.004412233, 0.004561105, 0.004791878, 0.005024328, 0.005159452", \
            "0.004368827, 0.004403049, 0.004475272, 0.004586341, 0.004843307, 0.005059873, 0.005218835", \
            "0.004665229, 0.00467572, 0.00472218, 0.004794763, 0.005012943, 0.005244245, 0.005429742", \
            "0.00501646, 0.0050114, 0.005036107, 0.005081114, 0.005270285, 0.005508094, 0.005702156" );
        }
        fall_power (pils_power_9x7) {
          values ( \
            "0.00841684, 0.008478067, 0.008663224, 0.008960752, 0.009182882, 0.009289523, 0.009402191", \
            "0.008303854, 0.008365625, 0.008545231, 0.008841592, 0.009065891, 0.009172662, 0.00929647", \
            "0.008205293, 0.00826722, 0.008445935, 0.008733624, 0.008956397, 0.009064795, 0.00921273", \
            "0.008135233, 0.008197008, 0.00836723, 0.008641604, 0.008867364, 0.008985451, 0.009180904", \
            "0.008091881, 0.008133523, 0.008270695, 0.008519664, 0.008760972, 0.008906835, 0.009175634", \
            "0.008104455, 0.008124115, 0.008227258, 0.00844787, 0.008696509, 0.00886497, 0.009167226", \
            "0.008154433, 0.008154912, 0.008231581, 0.008422406, 0.00866685, 0.008852536, 0.009158858", \
            "0.008362855, 0.008322902, 0.008346061, 0.008492628, 0.008722378, 0.008922554, 0.009199389", \
            "0.008657074, 0.008581603, 0.008564673, 0.008671917, 0.008881705, 0.009089032, 0.009325558" );
        }
      }
    }
  }
}
