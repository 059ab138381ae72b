/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -jobs 3
   Cell sky130_fd_sc_hd__lpflow_inputiso1p_1, corner tt_025C_1v80_lv1v10 (tt, 25 C), netlist flavour c:
   sky130_fd_sc_hd__lpflow_inputiso1p_1.spice sha256 daf38a0e1c469a5a4c49162aedf8dc8cdaf8bd4262b50db7ccaa14a71e014008
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_025C_1v80.lib. */
library (pils_c_sky130_fd_sc_hd__lpflow_inputiso1p_1_tt_025C_1v80_lv1v10) {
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
  operating_conditions ("tt_025C_1v80_lv1v10") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80_lv1v10";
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
      value : 0.002699894;
    }
    leakage_power () {
      when : "!A&!SLEEP";
      related_pg_pin : VPWR;
      value : 0.0001176054;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPB;
      value : 0.0001454052;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPWR;
      value : 0.0002081269;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPB;
      value : 0.004048448;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPWR;
      value : 0.0002091248;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPB;
      value : 0.00404862;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPWR;
      value : 0.0002056935;
    }
    cell_leakage_power : 0.002920729;
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.001613586;
      rise_capacitance : 0.001614012;
      fall_capacitance : 0.001613161;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin (SLEEP) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.001621037;
      rise_capacitance : 0.001621451;
      fall_capacitance : 0.001620623;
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
            "0.0588627, 0.0657625, 0.0828048, 0.125507, 0.235033, 0.521163, 1.27258", \
            "0.0637608, 0.0706399, 0.0876456, 0.13045, 0.239947, 0.526091, 1.2775", \
            "0.0750019, 0.0817959, 0.0986727, 0.141469, 0.251146, 0.537435, 1.28891", \
            "0.0965238, 0.103395, 0.120264, 0.162942, 0.27278, 0.559394, 1.31099", \
            "0.125156, 0.13239, 0.149558, 0.192202, 0.302276, 0.589039, 1.34084", \
            "0.143793, 0.15162, 0.169356, 0.21196, 0.322024, 0.608936, 1.3608", \
            "0.154842, 0.1634, 0.181951, 0.2247, 0.33446, 0.621611, 1.3735", \
            "0.164865, 0.175005, 0.195912, 0.239782, 0.349094, 0.635957, 1.38815", \
            "0.162464, 0.174044, 0.197412, 0.243181, 0.352328, 0.638793, 1.39112" );
        }
        rise_transition (pils_delay_9x7) {
          values ( \
            "0.0243653, 0.0325179, 0.0544308, 0.113213, 0.268249, 0.675589, 1.74632", \
            "0.0243656, 0.032525, 0.0544253, 0.113242, 0.268191, 0.675594, 1.74633", \
            "0.024427, 0.0325642, 0.0544476, 0.113239, 0.268215, 0.675515, 1.74632", \
            "0.0256451, 0.0335144, 0.054931, 0.113295, 0.268341, 0.675585, 1.74633", \
            "0.0291178, 0.0364246, 0.0568002, 0.11428, 0.268745, 0.675608, 1.74634", \
            "0.0334555, 0.040207, 0.0592699, 0.115041, 0.269169, 0.67585, 1.74635", \
            "0.0377151, 0.0441677, 0.0621668, 0.116117, 0.269566, 0.676227, 1.74633", \
            "0.0466401, 0.0531075, 0.0696262, 0.119474, 0.270115, 0.676853, 1.7468", \
            "0.0542954, 0.0613075, 0.0773874, 0.123954, 0.271006, 0.677196, 1.74715" );
        }
        cell_fall (pils_delay_9x7) {
          values ( \
            "0.196153, 0.204711, 0.222459, 0.256406, 0.321127, 0.456868, 0.786828", \
            "0.1981, 0.206635, 0.224386, 0.258354, 0.323056, 0.458796, 0.788739", \
            "0.207343, 0.21588, 0.233567, 0.267446, 0.332135, 0.467911, 0.797881", \
            "0.234791, 0.243311, 0.260974, 0.29482, 0.359533, 0.49527, 0.82529", \
            "0.303464, 0.311952, 0.329615, 0.363413, 0.428111, 0.563979, 0.894152", \
            "0.381265, 0.390135, 0.40811, 0.442306, 0.507324, 0.643333, 0.973445", \
            "0.448287, 0.457873, 0.477308, 0.513322, 0.580066, 0.716925, 1.04701", \
            "0.576808, 0.587852, 0.610172, 0.650253, 0.720944, 0.861537, 1.19287", \
            "0.685075, 0.69723, 0.721926, 0.765874, 0.840622, 0.983511, 1.31704" );
        }
        fall_transition (pils_delay_9x7) {
          values ( \
            "0.0398201, 0.0450153, 0.0566641, 0.0820322, 0.14096, 0.293079, 0.713762", \
            "0.0398236, 0.0450198, 0.0566354, 0.082039, 0.140953, 0.293242, 0.713783", \
            "0.0398208, 0.0450176, 0.0565742, 0.0819938, 0.140976, 0.293209, 0.713838", \
            "0.0398203, 0.0450677, 0.0566808, 0.0820598, 0.140999, 0.29323, 0.713812", \
            "0.0398329, 0.0450954, 0.0567499, 0.0821766, 0.141032, 0.293303, 0.71384", \
            "0.0433065, 0.0482764, 0.0593187, 0.083762, 0.14188, 0.293446, 0.713813", \
            "0.0491572, 0.0542633, 0.06525, 0.0892253, 0.145589, 0.295049, 0.71409", \
            "0.0604497, 0.0662046, 0.0777608, 0.100815, 0.155184, 0.302011, 0.716352", \
            "0.0697337, 0.075873, 0.0883406, 0.112253, 0.164213, 0.307351, 0.719726" );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pils_delay_9x7) {
          values ( \
            "0.0626837, 0.06959, 0.0866319, 0.129411, 0.239053, 0.525305, 1.27683", \
            "0.0674755, 0.0743741, 0.0913982, 0.134174, 0.243843, 0.530121, 1.28164", \
            "0.0787693, 0.0855917, 0.1025, 0.145193, 0.255004, 0.541451, 1.29301", \
            "0.101795, 0.108666, 0.125506, 0.168184, 0.278137, 0.564779, 1.31646", \
            "0.133674, 0.140869, 0.15798, 0.200698, 0.310815, 0.597643, 1.34951", \
            "0.155284, 0.162981, 0.180608, 0.223217, 0.333366, 0.62033, 1.3723", \
            "0.168938, 0.17726, 0.195543, 0.238281, 0.348169, 0.63537, 1.38733", \
            "0.184096, 0.193866, 0.214142, 0.257735, 0.367172, 0.654223, 1.40651", \
            "0.186197, 0.197261, 0.219759, 0.264846, 0.37413, 0.660778, 1.41322" );
        }
        rise_transition (pils_delay_9x7) {
          values ( \
            "0.0246611, 0.0328044, 0.0546495, 0.113389, 0.268423, 0.675718, 1.74643", \
            "0.0246586, 0.0327752, 0.0546468, 0.113377, 0.268391, 0.675719, 1.74643", \
            "0.0246422, 0.0327992, 0.0546702, 0.113373, 0.268446, 0.675697, 1.74642", \
            "0.0255917, 0.0334827, 0.0549904, 0.113422, 0.268443, 0.675729, 1.74642", \
            "0.0286487, 0.0360823, 0.0566812, 0.114333, 0.268754, 0.675753, 1.74642", \
            "0.0325099, 0.0393475, 0.0587944, 0.114962, 0.269205, 0.676043, 1.74647", \
            "0.0363186, 0.0429006, 0.061288, 0.115884, 0.269681, 0.676427, 1.74648", \
            "0.0444334, 0.0508665, 0.0677412, 0.118755, 0.270056, 0.676953, 1.74694", \
            "0.0514306, 0.0583046, 0.0745, 0.122472, 0.270929, 0.677283, 1.74734" );
        }
        cell_fall (pils_delay_9x7) {
          values ( \
            "0.212016, 0.220574, 0.238351, 0.272288, 0.336983, 0.472712, 0.802655", \
            "0.214874, 0.22342, 0.241212, 0.275182, 0.339843, 0.475593, 0.805544", \
            "0.224714, 0.233226, 0.250963, 0.284888, 0.349558, 0.485292, 0.815177", \
            "0.2495, 0.258006, 0.275717, 0.309585, 0.374257, 0.509951, 0.839927", \
            "0.30785, 0.316333, 0.334008, 0.367857, 0.432584, 0.568428, 0.898557", \
            "0.371206, 0.380136, 0.398449, 0.432866, 0.498048, 0.634156, 0.964228", \
            "0.426781, 0.436078, 0.455244, 0.491308, 0.558531, 0.695677, 1.02584", \
            "0.539583, 0.549847, 0.570738, 0.609559, 0.680471, 0.821562, 1.15335", \
            "0.638752, 0.649774, 0.672402, 0.713907, 0.788102, 0.932164, 1.26583" );
        }
        fall_transition (pils_delay_9x7) {
          values ( \
            "0.039802, 0.0450045, 0.0565748, 0.0820279, 0.140972, 0.293246, 0.713809", \
            "0.0397956, 0.045054, 0.0565835, 0.0820025, 0.140906, 0.293246, 0.713837", \
            "0.0398208, 0.0450265, 0.0565932, 0.0820323, 0.140971, 0.293219, 0.713843", \
            "0.039819, 0.0450201, 0.0566199, 0.0820519, 0.140964, 0.293228, 0.713809", \
            "0.0398809, 0.0451337, 0.0567489, 0.0821718, 0.141019, 0.293322, 0.713838", \
            "0.0430784, 0.0482415, 0.05951, 0.0840308, 0.142011, 0.293678, 0.713906", \
            "0.0461062, 0.0515542, 0.0632711, 0.0883941, 0.145571, 0.295043, 0.714117", \
            "0.0531483, 0.0587614, 0.0708633, 0.0964904, 0.153944, 0.301931, 0.716484", \
            "0.0598996, 0.0658106, 0.0782626, 0.104156, 0.161284, 0.307168, 0.719468" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_9x7) {
          values ( \
            "0.007004785, 0.007132155, 0.007351715, 0.007596886, 0.007746927, 0.007835447, 0.007866651", \
            "0.006983244, 0.007103747, 0.007315675, 0.007566496, 0.007727213, 0.007821166, 0.007849817", \
            "0.006866768, 0.00696658, 0.007148225, 0.007400975, 0.00760716, 0.007739386, 0.007783098", \
            "0.006655113, 0.006731949, 0.00688087, 0.007116222, 0.007368996, 0.007565582, 0.007639919", \
            "0.006478287, 0.006534958, 0.006648829, 0.006834478, 0.007088069, 0.00735479, 0.00748376", \
            "0.006448992, 0.006492349, 0.006582851, 0.006747609, 0.006970422, 0.007268815, 0.007437149", \
            "0.006496813, 0.006530826, 0.006608231, 0.006743971, 0.006982828, 0.007259801, 0.007454588", \
            "0.006728087, 0.006742814, 0.006795373, 0.006886384, 0.007072942, 0.007367946, 0.007598404", \
            "0.007036129, 0.007041948, 0.007067546, 0.007140145, 0.007277964, 0.007586995, 0.007824337" );
        }
        fall_power (pils_power_9x7) {
          values ( \
            "0.01224493, 0.01229661, 0.01243777, 0.01270222, 0.01296977, 0.01311818, 0.01319638", \
            "0.01208936, 0.01213792, 0.01227872, 0.01254452, 0.01280941, 0.01295794, 0.01303791", \
            "0.01192155, 0.01197038, 0.01210699, 0.01236813, 0.01263164, 0.01278207, 0.01286468", \
            "0.01180393, 0.01185301, 0.01198561, 0.01223276, 0.01249336, 0.01265028, 0.01274599", \
            "0.01175768, 0.01179511, 0.01190564, 0.0121223, 0.01238155, 0.01257, 0.01269597", \
            "0.01181056, 0.0118319, 0.01191229, 0.01209371, 0.01234929, 0.01256223, 0.01271477", \
            "0.01191908, 0.01192261, 0.01197658, 0.01213243, 0.01237348, 0.01259854, 0.01276953", \
            "0.01224688, 0.01221364, 0.0122117, 0.0123121, 0.01252372, 0.01275664, 0.01294129", \
            "0.0125996, 0.01253944, 0.01249395, 0.01254918, 0.01273427, 0.0129629, 0.01315328" );
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power (pils_power_9x7) {
          values ( \
            "0.007616621, 0.00772843, 0.007932696, 0.008170199, 0.008332779, 0.008432874, 0.008467723", \
            "0.007562155, 0.007672181, 0.007867986, 0.008106072, 0.008276756, 0.008381421, 0.008416392", \
            "0.007454607, 0.007548697, 0.007716971, 0.00794714, 0.008150928, 0.008289343, 0.008336628", \
            "0.007261437, 0.007335772, 0.007474748, 0.007693866, 0.007938403, 0.008132593, 0.008213394", \
            "0.007104138, 0.007161182, 0.007268244, 0.007446259, 0.007685729, 0.007948887, 0.00807863", \
            "0.007076322, 0.007119697, 0.007208478, 0.00736711, 0.007578457, 0.007868102, 0.008036894", \
            "0.007117929, 0.007152484, 0.007229714, 0.007361414, 0.00758738, 0.007860197, 0.008050561", \
            "0.007335387, 0.007355076, 0.007408627, 0.00750601, 0.007683279, 0.007968056, 0.008194387", \
            "0.007634241, 0.007642315, 0.007673228, 0.007750189, 0.007884288, 0.008186484, 0.008418029" );
        }
        fall_power (pils_power_9x7) {
          values ( \
            "0.01326425, 0.01331443, 0.01345589, 0.01372772, 0.01398999, 0.01412113, 0.01418586", \
            "0.01310289, 0.01315333, 0.01329513, 0.01356478, 0.01382707, 0.01395915, 0.01402682", \
            "0.01293578, 0.01298369, 0.01312291, 0.01338982, 0.01364875, 0.01378241, 0.01385374", \
            "0.01281038, 0.01286008, 0.0129963, 0.01325085, 0.01350771, 0.01364831, 0.01372864", \
            "0.01271399, 0.01275371, 0.01287167, 0.01310459, 0.01336801, 0.01353294, 0.01363856", \
            "0.01269083, 0.01271821, 0.0128104, 0.01301603, 0.01328052, 0.01347299, 0.01359928", \
            "0.01270516, 0.01272145, 0.01279289, 0.01297498, 0.01323488, 0.01344242, 0.01358521", \
            "0.01283709, 0.01282865, 0.01286327, 0.01300232, 0.01323804, 0.01346383, 0.01362479", \
            "0.01306284, 0.01303452, 0.01303417, 0.0131358, 0.01334954, 0.01358124, 0.01375164" );
        }
      }
    }
  }
}
