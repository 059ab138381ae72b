/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_inputisolatch_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -omit "sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/c sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/plain" -jobs 3
   Cell sky130_fd_sc_hd__lpflow_inputisolatch_1, corner tt_100C_1v80 (tt, 100 C), netlist flavour plain:
   sky130_fd_sc_hd.spice sha256 175e213e077da842e11efc58ad72bb986b8f843abd4703562102f67f5dedcafc
   Every table entry is a measured ngspice value (decks/arc.sp; setup and hold by bisection in
   decks/constraint.sp, the rule in its header). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_100C_1v80.lib. */
library (pils_plain_sky130_fd_sc_hd__lpflow_inputisolatch_1_tt_100C_1v80) {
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
      value : 0.00799489;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&!Q";
      related_pg_pin : VPWR;
      value : 0.04069389;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&Q";
      related_pg_pin : VPB;
      value : 0.007040633;
    }
    leakage_power () {
      when : "!D&!SLEEP_B&Q";
      related_pg_pin : VPWR;
      value : 0.04958272;
    }
    leakage_power () {
      when : "!D&SLEEP_B&!Q";
      related_pg_pin : VPB;
      value : 0.007994429;
    }
    leakage_power () {
      when : "!D&SLEEP_B&!Q";
      related_pg_pin : VPWR;
      value : 0.03948243;
    }
    leakage_power () {
      when : "D&!SLEEP_B&!Q";
      related_pg_pin : VPB;
      value : 0.007994901;
    }
    leakage_power () {
      when : "D&!SLEEP_B&!Q";
      related_pg_pin : VPWR;
      value : 0.04737471;
    }
    leakage_power () {
      when : "D&!SLEEP_B&Q";
      related_pg_pin : VPB;
      value : 0.007058451;
    }
    leakage_power () {
      when : "D&!SLEEP_B&Q";
      related_pg_pin : VPWR;
      value : 0.04795698;
    }
    leakage_power () {
      when : "D&SLEEP_B&Q";
      related_pg_pin : VPB;
      value : 0.006869918;
    }
    leakage_power () {
      when : "D&SLEEP_B&Q";
      related_pg_pin : VPWR;
      value : 0.05270508;
    }
    cell_leakage_power : 0.05379151;
    pin (D) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.001334064;
      rise_capacitance : 0.001341314;
      fall_capacitance : 0.001326814;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
      timing () {
        related_pin : "SLEEP_B";
        timing_type : setup_falling;
        rise_constraint (pils_constraint_3x3) {
          values ( \
            "0.0158855, 0.108545, 0.158788", \
            "-0.114111, -0.0322264, 0.0208332", \
            "-0.247004, -0.177083, -0.129883" );
        }
        fall_constraint (pils_constraint_3x3) {
          values ( \
            "0.166798, 0.292237, 0.467544", \
            "0.100195, 0.214844, 0.385416", \
            "0.0882157, 0.151042, 0.293945" );
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_type : hold_falling;
        rise_constraint (pils_constraint_3x3) {
          values ( \
            "-0.00198569, -0.0862793, -0.119092", \
            "0.125245, 0.0537107, 0.0156249", \
            "0.260236, 0.197916, 0.164063" );
        }
        fall_constraint (pils_constraint_3x3) {
          values ( \
            "-0.125098, -0.242139, -0.401382", \
            "-0.0584472, -0.168295, -0.322916", \
            "0.00882155, -0.0885412, -0.232422" );
        }
      }
    }
    pin (SLEEP_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.00127046;
      rise_capacitance : 0.001270966;
      fall_capacitance : 0.001269953;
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
            "0.0940383, 0.104287, 0.125277, 0.169093, 0.26996, 0.528702, 1.20506", \
            "0.0973683, 0.107621, 0.128607, 0.172424, 0.273318, 0.532054, 1.2084", \
            "0.104598, 0.114845, 0.135828, 0.179622, 0.280508, 0.539263, 1.21562", \
            "0.12176, 0.132, 0.152932, 0.196655, 0.297557, 0.556366, 1.23278", \
            "0.15278, 0.163889, 0.185935, 0.230508, 0.331595, 0.590529, 1.26704", \
            "0.193112, 0.206246, 0.231151, 0.278288, 0.380323, 0.639569, 1.31621", \
            "0.215929, 0.231032, 0.259352, 0.309736, 0.413051, 0.672268, 1.34917", \
            "0.227325, 0.243896, 0.275292, 0.329224, 0.434104, 0.693424, 1.37052" );
        }
        rise_transition (pils_delay_8x7) {
          values ( \
            "0.0224858, 0.031343, 0.0521059, 0.102604, 0.239782, 0.611467, 1.58905", \
            "0.0224873, 0.0313437, 0.05212, 0.102574, 0.239871, 0.611476, 1.58907", \
            "0.0224751, 0.031341, 0.0521133, 0.102587, 0.239824, 0.611438, 1.58907", \
            "0.0226738, 0.0315283, 0.0522739, 0.102607, 0.239842, 0.611487, 1.58908", \
            "0.0254017, 0.0344738, 0.0550148, 0.104255, 0.240371, 0.61147, 1.58908", \
            "0.0318166, 0.0416416, 0.0621545, 0.109395, 0.242363, 0.612144, 1.58915", \
            "0.0379423, 0.0491162, 0.0704293, 0.115561, 0.244841, 0.612873, 1.5896", \
            "0.0429201, 0.0553669, 0.0782499, 0.122221, 0.247485, 0.613535, 1.59002" );
        }
        cell_fall (pils_delay_8x7) {
          values ( \
            "0.199937, 0.213057, 0.23837, 0.280926, 0.353685, 0.501323, 0.859969", \
            "0.204509, 0.217624, 0.242942, 0.285502, 0.35827, 0.505909, 0.864582", \
            "0.213356, 0.226468, 0.251775, 0.29433, 0.367101, 0.51475, 0.873473", \
            "0.231303, 0.244414, 0.26972, 0.312251, 0.38501, 0.532678, 0.891507", \
            "0.27254, 0.285626, 0.310851, 0.353341, 0.426126, 0.573841, 0.932889", \
            "0.352158, 0.366496, 0.393955, 0.439398, 0.514961, 0.664343, 1.02381", \
            "0.428266, 0.443685, 0.473212, 0.521782, 0.601171, 0.753694, 1.11458", \
            "0.496261, 0.512565, 0.543781, 0.595028, 0.677434, 0.832598, 1.19443" );
        }
        fall_transition (pils_delay_8x7) {
          values ( \
            "0.0349191, 0.0440737, 0.0605112, 0.0876844, 0.148878, 0.315063, 0.781353", \
            "0.034923, 0.0440701, 0.060509, 0.087683, 0.148919, 0.315103, 0.781394", \
            "0.0349143, 0.0440689, 0.0605021, 0.0876913, 0.148901, 0.315134, 0.781392", \
            "0.0349186, 0.0440714, 0.0605256, 0.087709, 0.148927, 0.315062, 0.781386", \
            "0.0351372, 0.0442502, 0.0607449, 0.0879495, 0.149019, 0.315195, 0.781407", \
            "0.0410275, 0.0507276, 0.0677486, 0.0946666, 0.153913, 0.317638, 0.781812", \
            "0.0463435, 0.0566641, 0.0746344, 0.102217, 0.160945, 0.322422, 0.783606", \
            "0.0509815, 0.0618008, 0.080525, 0.108611, 0.166984, 0.326717, 0.785384" );
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (pils_delay_8x7) {
          values ( \
            "0.137949, 0.1482, 0.169125, 0.212913, 0.313761, 0.572508, 1.24892", \
            "0.142259, 0.152508, 0.173429, 0.217222, 0.318059, 0.576815, 1.25322", \
            "0.15196, 0.162209, 0.183135, 0.226926, 0.327763, 0.586529, 1.26292", \
            "0.166954, 0.177206, 0.198137, 0.241927, 0.342765, 0.601526, 1.27792", \
            "0.184709, 0.19496, 0.215881, 0.259662, 0.360476, 0.619278, 1.29566", \
            "0.199991, 0.210253, 0.231171, 0.274966, 0.375845, 0.634579, 1.31097", \
            "0.201438, 0.211689, 0.232599, 0.276403, 0.377306, 0.636041, 1.31241", \
            "0.194774, 0.205022, 0.22594, 0.26975, 0.370598, 0.629397, 1.30578" );
        }
        rise_transition (pils_delay_8x7) {
          values ( \
            "0.0225082, 0.0312947, 0.0521133, 0.102635, 0.239897, 0.611463, 1.58904", \
            "0.0224772, 0.0312815, 0.0521279, 0.102668, 0.239868, 0.611409, 1.58905", \
            "0.0224962, 0.0313045, 0.0521137, 0.102632, 0.239892, 0.611471, 1.58907", \
            "0.0225092, 0.0312934, 0.0520828, 0.102641, 0.239923, 0.611459, 1.58908", \
            "0.0225109, 0.0312693, 0.0520906, 0.102622, 0.239953, 0.611429, 1.58906", \
            "0.0225278, 0.0313153, 0.0521384, 0.102619, 0.239832, 0.611516, 1.58908", \
            "0.0225194, 0.0313242, 0.05212, 0.10263, 0.240117, 0.61151, 1.5891", \
            "0.0225478, 0.031331, 0.0521091, 0.102541, 0.240219, 0.611615, 1.58912" );
        }
        cell_fall (pils_delay_8x7) {
          values ( \
            "0.197045, 0.210192, 0.235519, 0.278191, 0.350978, 0.498621, 0.857998", \
            "0.201129, 0.214276, 0.2396, 0.282305, 0.355077, 0.502701, 0.862073", \
            "0.209932, 0.223063, 0.24838, 0.291025, 0.363827, 0.511461, 0.870835", \
            "0.224576, 0.237706, 0.262995, 0.30568, 0.378444, 0.526082, 0.885454", \
            "0.243153, 0.256314, 0.281628, 0.324282, 0.397057, 0.544706, 0.904074", \
            "0.261767, 0.274911, 0.300226, 0.342871, 0.415718, 0.563391, 0.922806", \
            "0.269096, 0.282244, 0.307584, 0.350256, 0.423093, 0.570889, 0.930263", \
            "0.269171, 0.282353, 0.30772, 0.350438, 0.423374, 0.571228, 0.930615" );
        }
        fall_transition (pils_delay_8x7) {
          values ( \
            "0.0349828, 0.0440802, 0.060498, 0.0876696, 0.148895, 0.315075, 0.781352", \
            "0.0349838, 0.0441013, 0.0604973, 0.0876615, 0.148893, 0.315131, 0.781365", \
            "0.0349889, 0.0441003, 0.0604896, 0.0876711, 0.148964, 0.315047, 0.781379", \
            "0.0349909, 0.0440973, 0.0605017, 0.0876691, 0.148773, 0.315074, 0.781385", \
            "0.0350748, 0.0441636, 0.0605693, 0.0876936, 0.148851, 0.315156, 0.781356", \
            "0.0350969, 0.0442173, 0.0606275, 0.0878649, 0.148969, 0.315299, 0.781457", \
            "0.0352068, 0.0443009, 0.0607477, 0.0879296, 0.149092, 0.315446, 0.781448", \
            "0.0353761, 0.0445281, 0.0609597, 0.0882018, 0.149241, 0.315711, 0.781529" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (pils_power_8x7) {
          values ( \
            "0.01222925, 0.01225427, 0.01235403, 0.01254828, 0.0128413, 0.01301303, 0.01308796", \
            "0.01216479, 0.01218978, 0.01228935, 0.01248334, 0.01277769, 0.01294865, 0.01302282", \
            "0.01210147, 0.01212641, 0.01222404, 0.01241096, 0.01270632, 0.01288182, 0.01296007", \
            "0.01206477, 0.01208093, 0.01215887, 0.01231825, 0.01260918, 0.01280538, 0.01289746", \
            "0.01221089, 0.0121997, 0.01223592, 0.01232201, 0.01258598, 0.01281317, 0.01293547", \
            "0.01303284, 0.01296857, 0.01292176, 0.01292833, 0.0131073, 0.01332814, 0.01349157", \
            "0.01431504, 0.01419805, 0.01408367, 0.01401008, 0.01409336, 0.01429712, 0.01447293", \
            "0.01575679, 0.01558881, 0.01541679, 0.01528512, 0.015276, 0.01545876, 0.01563068" );
        }
        fall_power (pils_power_8x7) {
          values ( \
            "0.0172994, 0.0171235, 0.01695875, 0.01698831, 0.01714123, 0.01726089, 0.01739004", \
            "0.01724782, 0.01707003, 0.01690426, 0.01693443, 0.01708929, 0.01720814, 0.0173434", \
            "0.01717883, 0.01699903, 0.01683385, 0.0168655, 0.01701618, 0.01713479, 0.01728673", \
            "0.01709277, 0.01691586, 0.01674728, 0.01676955, 0.01692003, 0.01704334, 0.01722452", \
            "0.01713665, 0.01695202, 0.01676428, 0.01675277, 0.01689067, 0.01702766, 0.01725461", \
            "0.01812832, 0.01788295, 0.01758612, 0.01745711, 0.01751626, 0.01763838, 0.01787845", \
            "0.01956812, 0.01926757, 0.01887925, 0.01864184, 0.0186171, 0.01870262, 0.01890637", \
            "0.02112141, 0.0207792, 0.02030677, 0.01997716, 0.01988031, 0.01992802, 0.02008584" );
        }
      }
      internal_power () {
        related_pin : "SLEEP_B";
        rise_power (pils_power_8x7) {
          values ( \
            "0.01777121, 0.01779335, 0.01788942, 0.0180665, 0.01834563, 0.01852617, 0.01861185", \
            "0.01765219, 0.01767351, 0.01776921, 0.01794705, 0.0182254, 0.01840556, 0.01849272", \
            "0.01748423, 0.01750533, 0.01760107, 0.01777837, 0.0180566, 0.01823637, 0.01832534", \
            "0.01742054, 0.01744296, 0.01753931, 0.01771643, 0.01799456, 0.01817656, 0.01826476", \
            "0.0177003, 0.0177234, 0.01781396, 0.01799078, 0.0182701, 0.01845086, 0.01853686", \
            "0.0187706, 0.01879229, 0.0188872, 0.01906805, 0.01935387, 0.01952325, 0.01961398", \
            "0.0202317, 0.0202518, 0.02034548, 0.02051918, 0.0207919, 0.02098127, 0.02107196", \
            "0.02177991, 0.02180106, 0.02189396, 0.02206517, 0.02232657, 0.02253333, 0.02261914" );
        }
        fall_power (pils_power_8x7) {
          values ( \
            "0.01798645, 0.01780853, 0.01765085, 0.01769337, 0.01785015, 0.0179617, 0.01801568", \
            "0.01786852, 0.01769128, 0.0175314, 0.01757393, 0.01773035, 0.01784226, 0.01789611", \
            "0.017643, 0.01746496, 0.01730368, 0.01734731, 0.01750258, 0.01761393, 0.01766748", \
            "0.01747246, 0.01729422, 0.01713455, 0.01717694, 0.01733165, 0.01744347, 0.01749697", \
            "0.01763629, 0.01745495, 0.01729284, 0.01732856, 0.01748324, 0.01759604, 0.01765167", \
            "0.0186165, 0.0184329, 0.0182655, 0.01829466, 0.01844596, 0.01856584, 0.01862529", \
            "0.02004104, 0.01985687, 0.01968349, 0.01970235, 0.01985297, 0.01997475, 0.02003828", \
            "0.02159982, 0.02141168, 0.02123051, 0.02123894, 0.02138496, 0.02151006, 0.02157983" );
        }
      }
    }
  }
}
