/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_inputisolatch_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -omit "sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/c sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/plain" -jobs 3
   Cell sky130_fd_sc_hd__lpflow_inputisolatch_1, corner ss_n40C_1v60 (ss, -40 C), netlist flavour plain:
   sky130_fd_sc_hd.spice sha256 175e213e077da842e11efc58ad72bb986b8f843abd4703562102f67f5dedcafc
   Every table entry is a measured ngspice value (decks/arc.sp; setup and hold by bisection in
   decks/constraint.sp, the rule in its header). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__ss_n40C_1v60.lib. */
library (pils_plain_sky130_fd_sc_hd__lpflow_inputisolatch_1_ss_n40C_1v60) {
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
      value : 0.001422187;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&!Q";
      related_pg_pin : VPWR;
      value : 8.000444e-05;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&Q";
      related_pg_pin : VPB;
      value : 0.001614274;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&Q";
      related_pg_pin : VPWR;
      value : 4.817889e-05;
    }
    leakage_power () {
      when : "!D&SLEEP_B&!Q";
      related_pg_pin : VPB;
      value : 0.001422334;
    }
    leakage_power () {
      when : "!D&SLEEP_B&!Q";
      related_pg_pin : VPWR;
      value : 8.000355e-05;
    }
    leakage_power () {
      when : "D&!SLEEP_B&!Q";
      related_pg_pin : VPB;
      value : 0.001422088;
    }
    leakage_power () {
      when : "D&!SLEEP_B&!Q";
      related_pg_pin : VPWR;
      value : 8.000455e-05;
    }
    leakage_power () {
      when : "D&!SLEEP_B&Q";
      related_pg_pin : VPB;
      value : 0.001614274;
    }
    leakage_power () {
      when : "D&!SLEEP_B&Q";
      related_pg_pin : VPWR;
      value : 4.817889e-05;
    }
    leakage_power () {
      when : "D&SLEEP_B&Q";
      related_pg_pin : VPB;
      value : 0.001614092;
    }
    leakage_power () {
      when : "D&SLEEP_B&Q";
      related_pg_pin : VPWR;
      value : 4.818228e-05;
    }
    cell_leakage_power : 0.0015823;
    pin (D) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.001139435;
      rise_capacitance : 0.001147135;
      fall_capacitance : 0.001131735;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
      timing () {
        related_pin : "SLEEP_B";
        timing_type : setup_falling;
        rise_constraint (pils_constraint_3x3) {
          values ( \
            "-0.0049154, 0.188526, 0.46979", \
            "-0.279932, -0.104167, 0.170899", \
            "-0.719366, -0.577801, -0.3125" );
        }
        fall_constraint (pils_constraint_3x3) {
          values ( \
            "0.339163, 0.599854, 1.10841", \
            "0.131397, 0.377604, 0.887048", \
            "0.176171, 0.268556, 0.615234" );
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_type : hold_falling;
        rise_constraint (pils_constraint_3x3) {
          values ( \
            "0.024577, -0.159961, -0.433088", \
            "0.29707, 0.130208, -0.138347", \
            "0.77075, 0.610354, 0.351563" );
        }
        fall_constraint (pils_constraint_3x3) {
          values ( \
            "-0.275262, -0.537012, -1.04235", \
            "-0.0856936, -0.325521, -0.813805", \
            "0.227554, -0.0325522, -0.517578" );
        }
      }
    }
    pin (SLEEP_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.001117052;
      rise_capacitance : 0.00111752;
      fall_capacitance : 0.001116583;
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
            "0.152773, 0.169677, 0.206909, 0.290082, 0.49634, 1.03235, 2.43485", \
            "0.158512, 0.175416, 0.212648, 0.295825, 0.502076, 1.03812, 2.4406", \
            "0.17031, 0.187217, 0.224448, 0.307619, 0.513903, 1.04999, 2.45242", \
            "0.197111, 0.21401, 0.251211, 0.33432, 0.540558, 1.07676, 2.47924", \
            "0.25974, 0.276641, 0.313807, 0.396788, 0.603014, 1.13936, 2.54202", \
            "0.386561, 0.404656, 0.443227, 0.527042, 0.733216, 1.26968, 2.67263", \
            "0.509671, 0.528999, 0.569206, 0.654065, 0.860523, 1.39712, 2.80016", \
            "0.618249, 0.638788, 0.680518, 0.766476, 0.973052, 1.50972, 2.9128" );
        }
        rise_transition (pils_delay_8x7) {
          values ( \
            "0.0327326, 0.0494274, 0.089595, 0.189999, 0.46452, 1.19167, 3.09898", \
            "0.0327279, 0.0494289, 0.0895733, 0.190067, 0.464271, 1.19165, 3.09899", \
            "0.0327258, 0.0494127, 0.0895969, 0.189999, 0.464304, 1.19168, 3.09904", \
            "0.0327255, 0.0494282, 0.0895988, 0.190014, 0.464518, 1.19173, 3.09904", \
            "0.0330098, 0.0496369, 0.0897295, 0.19009, 0.464628, 1.19157, 3.09903", \
            "0.0363845, 0.0531476, 0.0927713, 0.191777, 0.4649, 1.19165, 3.09907", \
            "0.0398795, 0.0568674, 0.0962227, 0.193799, 0.466035, 1.19203, 3.09911", \
            "0.0435059, 0.0605239, 0.099542, 0.195693, 0.466505, 1.19257, 3.09918" );
        }
        cell_fall (pils_delay_8x7) {
          values ( \
            "0.41873, 0.440389, 0.478822, 0.534575, 0.624867, 0.799809, 1.20827", \
            "0.42537, 0.447041, 0.485484, 0.54126, 0.63151, 0.806457, 1.21496", \
            "0.442011, 0.463665, 0.502111, 0.557881, 0.648158, 0.823122, 1.23159", \
            "0.480016, 0.501654, 0.54009, 0.595936, 0.686121, 0.861097, 1.26958", \
            "0.563943, 0.585588, 0.62402, 0.679748, 0.77, 0.945022, 1.35351", \
            "0.75546, 0.777079, 0.815456, 0.871136, 0.961442, 1.13647, 1.54497", \
            "0.97511, 0.996748, 1.03512, 1.09084, 1.18123, 1.35627, 1.76481", \
            "1.18933, 1.21187, 1.25141, 1.30787, 1.39862, 1.5739, 1.98253" );
        }
        fall_transition (pils_delay_8x7) {
          values ( \
            "0.056838, 0.0699477, 0.088774, 0.115669, 0.182297, 0.362008, 0.865966", \
            "0.0568128, 0.0699855, 0.0887696, 0.115669, 0.182398, 0.362032, 0.866038", \
            "0.0568396, 0.069941, 0.0887682, 0.115665, 0.182371, 0.362004, 0.866036", \
            "0.0568216, 0.0699488, 0.0887681, 0.115635, 0.182398, 0.361959, 0.8662", \
            "0.0568374, 0.0699602, 0.08878, 0.115683, 0.182384, 0.361907, 0.866243", \
            "0.05683, 0.0699682, 0.0888502, 0.115813, 0.182304, 0.361976, 0.866318", \
            "0.0569915, 0.0701696, 0.0890301, 0.115975, 0.18245, 0.362008, 0.866411", \
            "0.0605019, 0.0735989, 0.0918872, 0.117693, 0.183154, 0.362306, 0.866304" );
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (pils_delay_8x7) {
          values ( \
            "0.242104, 0.259001, 0.296146, 0.379279, 0.585312, 1.12145, 2.52402", \
            "0.248108, 0.265006, 0.302151, 0.385268, 0.591294, 1.12746, 2.53004", \
            "0.261807, 0.278705, 0.315849, 0.398982, 0.604998, 1.14115, 2.54373", \
            "0.292565, 0.309471, 0.346616, 0.429758, 0.635814, 1.1719, 2.57448", \
            "0.347665, 0.364568, 0.40172, 0.484842, 0.690944, 1.22702, 2.62959", \
            "0.442889, 0.459796, 0.496938, 0.580052, 0.786232, 1.32229, 2.72482", \
            "0.531269, 0.548184, 0.585313, 0.668455, 0.874526, 1.41066, 2.81318", \
            "0.607764, 0.624654, 0.661776, 0.744921, 0.951072, 1.4871, 2.88967" );
        }
        rise_transition (pils_delay_8x7) {
          values ( \
            "0.0327597, 0.0493587, 0.08952, 0.190185, 0.46464, 1.19172, 3.09903", \
            "0.0327624, 0.0493652, 0.0895196, 0.190117, 0.464598, 1.19161, 3.09905", \
            "0.0327365, 0.0493595, 0.0895186, 0.190154, 0.464622, 1.19172, 3.09901", \
            "0.0327526, 0.0493452, 0.0895177, 0.190149, 0.464725, 1.19166, 3.09904", \
            "0.0327574, 0.049362, 0.0895175, 0.190107, 0.464756, 1.19174, 3.09904", \
            "0.0327586, 0.0493412, 0.0894922, 0.190093, 0.464775, 1.19179, 3.09906", \
            "0.0327639, 0.0493693, 0.0895545, 0.190195, 0.464723, 1.19167, 3.09904", \
            "0.0327536, 0.0493297, 0.0895181, 0.190117, 0.464472, 1.19165, 3.09905" );
        }
        cell_fall (pils_delay_8x7) {
          values ( \
            "0.400389, 0.422117, 0.460588, 0.516457, 0.606659, 0.781626, 1.1901", \
            "0.406613, 0.428344, 0.466825, 0.52269, 0.612909, 0.787861, 1.19635", \
            "0.419795, 0.441508, 0.479966, 0.535828, 0.626069, 0.801037, 1.20951", \
            "0.448951, 0.470644, 0.509075, 0.564932, 0.655167, 0.830143, 1.23862", \
            "0.502254, 0.523921, 0.562342, 0.618186, 0.708406, 0.883374, 1.29185", \
            "0.596835, 0.618511, 0.656922, 0.712762, 0.802962, 0.977931, 1.38641", \
            "0.684992, 0.706723, 0.745188, 0.801068, 0.891362, 1.06614, 1.47466", \
            "0.761996, 0.783703, 0.822199, 0.878061, 0.968275, 1.14331, 1.55178" );
        }
        fall_transition (pils_delay_8x7) {
          values ( \
            "0.05687, 0.0699805, 0.0886677, 0.115556, 0.182286, 0.361939, 0.86622", \
            "0.0568714, 0.0699918, 0.0886605, 0.115509, 0.182238, 0.361922, 0.866229", \
            "0.0568954, 0.0699735, 0.0886639, 0.11551, 0.182286, 0.361869, 0.866239", \
            "0.0568743, 0.0699823, 0.0886658, 0.115511, 0.182254, 0.361872, 0.866165", \
            "0.0568732, 0.0699733, 0.0886568, 0.115495, 0.182243, 0.361897, 0.866036", \
            "0.0568674, 0.0699804, 0.0886683, 0.115509, 0.182233, 0.361967, 0.86611", \
            "0.0570034, 0.070115, 0.0887946, 0.115685, 0.182204, 0.361895, 0.866204", \
            "0.0570329, 0.0701083, 0.0887812, 0.115669, 0.182354, 0.361828, 0.8665" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (pils_power_8x7) {
          values ( \
            "0.008423341, 0.008480367, 0.008565909, 0.008686856, 0.008851316, 0.008960087, 0.009007029", \
            "0.008390871, 0.008447751, 0.008533277, 0.008655682, 0.008821146, 0.008929295, 0.008976034", \
            "0.008361591, 0.008418437, 0.008504125, 0.008625103, 0.008792826, 0.008903048, 0.008948274", \
            "0.00833388, 0.008390474, 0.008472814, 0.008587019, 0.00875419, 0.008873014, 0.008922917", \
            "0.008272961, 0.00832428, 0.008398979, 0.008497433, 0.008659353, 0.008795513, 0.008861792", \
            "0.008180283, 0.00822629, 0.008292026, 0.008367197, 0.008513637, 0.008665509, 0.008762138", \
            "0.008115724, 0.008157013, 0.008214564, 0.008299561, 0.008402909, 0.008574458, 0.008688882", \
            "0.008075719, 0.008115145, 0.008167054, 0.008238391, 0.008325614, 0.008512283, 0.008637817" );
        }
        fall_power (pils_power_8x7) {
          values ( \
            "0.01082315, 0.01088236, 0.01098395, 0.01114947, 0.01130877, 0.01139146, 0.01142995", \
            "0.01079549, 0.01085766, 0.01095742, 0.01112484, 0.01128521, 0.01136415, 0.01140175", \
            "0.01075659, 0.01081995, 0.01091913, 0.01108723, 0.01124856, 0.0113287, 0.01136433", \
            "0.01071038, 0.01077422, 0.01087542, 0.01104042, 0.01120269, 0.01128351, 0.01131914", \
            "0.01066735, 0.01073093, 0.01083142, 0.01099349, 0.01115417, 0.01123705, 0.0112737", \
            "0.01063494, 0.01069699, 0.0107915, 0.01094135, 0.01110286, 0.01119543, 0.01123967", \
            "0.01060368, 0.01066224, 0.01075122, 0.01089244, 0.01105214, 0.01115724, 0.01121107", \
            "0.01057851, 0.01063469, 0.01071867, 0.01085295, 0.01101007, 0.01112431, 0.0111853" );
        }
      }
      internal_power () {
        related_pin : "SLEEP_B";
        rise_power (pils_power_8x7) {
          values ( \
            "0.01252138, 0.01257622, 0.01265905, 0.01277007, 0.01292349, 0.01303314, 0.01309192", \
            "0.01248649, 0.01254118, 0.01262424, 0.01273678, 0.01288895, 0.01299675, 0.01305892", \
            "0.01239939, 0.01245461, 0.01253734, 0.01264894, 0.01280147, 0.01291015, 0.01297065", \
            "0.0122907, 0.01234595, 0.01242892, 0.01254194, 0.01269373, 0.01280181, 0.01286304", \
            "0.01219461, 0.01224945, 0.01233267, 0.01244379, 0.01259668, 0.01270652, 0.01276263", \
            "0.01213198, 0.01218706, 0.01226645, 0.01238058, 0.01253268, 0.01264247, 0.01269895", \
            "0.01210449, 0.01215993, 0.01224384, 0.01236718, 0.01249205, 0.01261646, 0.01267279", \
            "0.01208913, 0.01214353, 0.01222614, 0.01234181, 0.01247745, 0.01260163, 0.01265768" );
        }
        fall_power (pils_power_8x7) {
          values ( \
            "0.01178144, 0.01184729, 0.01195628, 0.01213753, 0.01229516, 0.0123652, 0.01239663", \
            "0.01175771, 0.01182446, 0.01193293, 0.01211354, 0.01227229, 0.01234338, 0.01237446", \
            "0.01167094, 0.0117363, 0.01184368, 0.01202506, 0.01218324, 0.01225497, 0.01228619", \
            "0.01151598, 0.01158004, 0.01168793, 0.01186851, 0.01202809, 0.01209876, 0.01212914", \
            "0.01134023, 0.01140459, 0.01151316, 0.01169235, 0.01185231, 0.01192169, 0.01195245", \
            "0.01117932, 0.01124341, 0.01135119, 0.01152897, 0.01168938, 0.01176025, 0.01179009", \
            "0.01109791, 0.01116332, 0.01127084, 0.0114458, 0.01160788, 0.01168107, 0.01171214", \
            "0.01105064, 0.01111465, 0.01122241, 0.01139561, 0.01155555, 0.01163153, 0.01166088" );
        }
      }
    }
  }
}
