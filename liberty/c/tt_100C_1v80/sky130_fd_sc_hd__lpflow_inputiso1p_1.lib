/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -jobs 3
   Cell sky130_fd_sc_hd__lpflow_inputiso1p_1, corner tt_100C_1v80 (tt, 100 C), netlist flavour c:
   sky130_fd_sc_hd__lpflow_inputiso1p_1.spice sha256 daf38a0e1c469a5a4c49162aedf8dc8cdaf8bd4262b50db7ccaa14a71e014008
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_100C_1v80.lib. */
library (pils_c_sky130_fd_sc_hd__lpflow_inputiso1p_1_tt_100C_1v80) {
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
      value : 0.006058275;
    }
    leakage_power () {
      when : "!A&!SLEEP";
      related_pg_pin : VPWR;
      value : 0.02246698;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPB;
      value : 0.003048958;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPWR;
      value : 0.01990278;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPB;
      value : 0.005923267;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPWR;
      value : 0.02036124;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPB;
      value : 0.00638424;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPWR;
      value : 0.01811106;
    }
    cell_leakage_power : 0.0255642;
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.00163962;
      rise_capacitance : 0.001639939;
      fall_capacitance : 0.001639301;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin (SLEEP) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.001649158;
      rise_capacitance : 0.00164967;
      fall_capacitance : 0.001648646;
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
            "0.0597619, 0.0663257, 0.0821939, 0.121507, 0.221848, 0.48411, 1.1727", \
            "0.0644036, 0.0709516, 0.086808, 0.126038, 0.226524, 0.488776, 1.17735", \
            "0.0750233, 0.0814816, 0.097244, 0.136518, 0.237114, 0.499487, 1.18811", \
            "0.0950728, 0.101655, 0.117462, 0.156565, 0.257406, 0.519988, 1.20873", \
            "0.119624, 0.12675, 0.143148, 0.1825, 0.28344, 0.546153, 1.23504", \
            "0.133378, 0.141325, 0.158641, 0.198241, 0.299077, 0.562027, 1.25095", \
            "0.139778, 0.148593, 0.167065, 0.207252, 0.307783, 0.570922, 1.25982", \
            "0.140178, 0.150595, 0.171958, 0.214253, 0.314645, 0.577424, 1.26662", \
            "0.129275, 0.140971, 0.164946, 0.210122, 0.310948, 0.573425, 1.26279" );
        }
        rise_transition (pils_delay_9x7) {
          values ( \
            "0.0242702, 0.0317285, 0.0517321, 0.105928, 0.250078, 0.62895, 1.62487", \
            "0.0242839, 0.0317245, 0.0517202, 0.105964, 0.250042, 0.628953, 1.62488", \
            "0.0243425, 0.0317891, 0.0517685, 0.105988, 0.250071, 0.628924, 1.62488", \
            "0.0260141, 0.0331272, 0.0525309, 0.106156, 0.250086, 0.628961, 1.62487", \
            "0.0306097, 0.0371284, 0.0553928, 0.107591, 0.25071, 0.628907, 1.62487", \
            "0.0357411, 0.0420295, 0.0589797, 0.109028, 0.251304, 0.62942, 1.62488", \
            "0.0404296, 0.0466952, 0.0628942, 0.110822, 0.25157, 0.629778, 1.6249", \
            "0.0492031, 0.0563235, 0.0720971, 0.116226, 0.253013, 0.630468, 1.6255", \
            "0.0564311, 0.0644607, 0.0809297, 0.122776, 0.255016, 0.631013, 1.62595" );
        }
        cell_fall (pils_delay_9x7) {
          values ( \
            "0.187245, 0.195881, 0.214433, 0.250824, 0.320997, 0.469869, 0.834971", \
            "0.188751, 0.19737, 0.215928, 0.25229, 0.322484, 0.471378, 0.836498", \
            "0.196646, 0.205263, 0.223766, 0.260103, 0.330281, 0.479149, 0.844339", \
            "0.22132, 0.229921, 0.248378, 0.284694, 0.354808, 0.503745, 0.869047", \
            "0.283978, 0.292551, 0.310938, 0.34715, 0.417347, 0.566345, 0.932027", \
            "0.351, 0.360031, 0.379212, 0.416442, 0.487355, 0.636673, 1.0024", \
            "0.406727, 0.416352, 0.436483, 0.475312, 0.548624, 0.69927, 1.06511", \
            "0.513329, 0.523909, 0.546222, 0.588482, 0.665189, 0.819464, 1.18724", \
            "0.604342, 0.615686, 0.639634, 0.684897, 0.765021, 0.921326, 1.2911" );
        }
        fall_transition (pils_delay_9x7) {
          values ( \
            "0.0404129, 0.0463804, 0.0595683, 0.0883085, 0.154107, 0.326088, 0.802197", \
            "0.0404109, 0.0463469, 0.0595816, 0.0883279, 0.154111, 0.326108, 0.802246", \
            "0.0404107, 0.046376, 0.0595887, 0.0883408, 0.154081, 0.326147, 0.80222", \
            "0.0404141, 0.0463481, 0.0596112, 0.0883236, 0.154226, 0.326245, 0.802244", \
            "0.0405961, 0.0465491, 0.0598514, 0.0885857, 0.154352, 0.326301, 0.802247", \
            "0.0456644, 0.051487, 0.0643748, 0.0919742, 0.15629, 0.326941, 0.802337", \
            "0.0509434, 0.056843, 0.0697245, 0.0975894, 0.161201, 0.329191, 0.802604", \
            "0.0609607, 0.0672305, 0.0806642, 0.107998, 0.170209, 0.336682, 0.80543", \
            "0.0685689, 0.0751608, 0.0893498, 0.117295, 0.177897, 0.341048, 0.808642" );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pils_delay_9x7) {
          values ( \
            "0.0642658, 0.0708378, 0.0867603, 0.126138, 0.226693, 0.489077, 1.17777", \
            "0.0687516, 0.0753277, 0.0912152, 0.130618, 0.231197, 0.493578, 1.18227", \
            "0.0794187, 0.0859326, 0.101728, 0.141023, 0.241773, 0.504247, 1.19299", \
            "0.101132, 0.107706, 0.123482, 0.162705, 0.263511, 0.526227, 1.21508", \
            "0.129413, 0.13647, 0.15279, 0.192169, 0.293192, 0.555991, 1.24499", \
            "0.146612, 0.154382, 0.171483, 0.211031, 0.311938, 0.575007, 1.26408", \
            "0.156038, 0.16457, 0.182632, 0.22264, 0.323342, 0.586574, 1.27563", \
            "0.162645, 0.172652, 0.193235, 0.234942, 0.33545, 0.598315, 1.28775", \
            "0.157634, 0.168801, 0.191784, 0.235787, 0.336463, 0.599148, 1.28872" );
        }
        rise_transition (pils_delay_9x7) {
          values ( \
            "0.0246803, 0.0321223, 0.0520429, 0.106217, 0.250352, 0.629103, 1.62499", \
            "0.0247021, 0.0321286, 0.0520893, 0.106214, 0.25033, 0.629044, 1.62498", \
            "0.0246995, 0.0321481, 0.0520973, 0.106222, 0.250355, 0.629111, 1.625", \
            "0.0259328, 0.0331189, 0.0526137, 0.106323, 0.250371, 0.629063, 1.62501", \
            "0.030138, 0.0367524, 0.0551909, 0.107631, 0.250853, 0.629117, 1.62502", \
            "0.0348356, 0.0410994, 0.0583512, 0.108827, 0.251324, 0.629499, 1.62502", \
            "0.0390754, 0.0452936, 0.0617477, 0.11041, 0.251822, 0.62997, 1.62505", \
            "0.0472107, 0.0540458, 0.0698457, 0.114852, 0.25292, 0.630704, 1.62568", \
            "0.0538916, 0.0614416, 0.0775813, 0.120381, 0.254493, 0.631166, 1.62617" );
        }
        cell_fall (pils_delay_9x7) {
          values ( \
            "0.203265, 0.211921, 0.23049, 0.266876, 0.33706, 0.485899, 0.850978", \
            "0.205788, 0.214417, 0.232945, 0.269371, 0.339559, 0.488403, 0.85351", \
            "0.213849, 0.222465, 0.240947, 0.277337, 0.347502, 0.496354, 0.861513", \
            "0.234132, 0.242726, 0.261186, 0.297512, 0.367657, 0.516548, 0.881821", \
            "0.282641, 0.291233, 0.309668, 0.345935, 0.416167, 0.565162, 0.930795", \
            "0.332182, 0.341291, 0.360663, 0.398517, 0.469886, 0.619387, 0.985191", \
            "0.375785, 0.385281, 0.405467, 0.444656, 0.518538, 0.669865, 1.03585", \
            "0.465604, 0.475777, 0.497387, 0.539223, 0.616893, 0.772075, 1.1402", \
            "0.546119, 0.5569, 0.579726, 0.623822, 0.704556, 0.862578, 1.23238" );
        }
        fall_transition (pils_delay_9x7) {
          values ( \
            "0.0404133, 0.0463473, 0.059566, 0.0882933, 0.15407, 0.326165, 0.802215", \
            "0.0404126, 0.0463363, 0.0596091, 0.088263, 0.154104, 0.326198, 0.802243", \
            "0.0404017, 0.04638, 0.0596081, 0.08825, 0.154107, 0.326108, 0.802244", \
            "0.0404134, 0.0463507, 0.0596461, 0.0883236, 0.154214, 0.326108, 0.802205", \
            "0.0407334, 0.0466662, 0.05995, 0.0886383, 0.154371, 0.32624, 0.802244", \
            "0.0450183, 0.0510676, 0.0644907, 0.0926107, 0.156666, 0.327135, 0.802348", \
            "0.0482733, 0.0544697, 0.0681334, 0.0969473, 0.161533, 0.32982, 0.80264", \
            "0.0548179, 0.0612851, 0.0755505, 0.105177, 0.169851, 0.336731, 0.805386", \
            "0.0604715, 0.06717, 0.0818899, 0.112043, 0.176783, 0.34184, 0.80832" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_9x7) {
          values ( \
            "0.007198555, 0.007324454, 0.007547847, 0.007796243, 0.007974053, 0.008063493, 0.008093507", \
            "0.007176187, 0.007294908, 0.007513056, 0.007767192, 0.007954366, 0.00804533, 0.00807268", \
            "0.007068746, 0.007168153, 0.00735617, 0.0076119, 0.007842338, 0.007964897, 0.008002819", \
            "0.006918517, 0.006984028, 0.00712601, 0.007359873, 0.007638406, 0.00782119, 0.007890651", \
            "0.006927148, 0.006960587, 0.007050293, 0.007217, 0.007484682, 0.007735675, 0.007855233", \
            "0.007138998, 0.007151434, 0.00720027, 0.007325444, 0.007553742, 0.00782806, 0.007985365", \
            "0.007448208, 0.007442209, 0.007464038, 0.007540378, 0.007761519, 0.008015217, 0.00819598", \
            "0.008319291, 0.008284497, 0.008245813, 0.008254019, 0.008375275, 0.008640614, 0.008840472", \
            "0.009297412, 0.009237557, 0.009160428, 0.009106436, 0.009141833, 0.009388092, 0.009593919" );
        }
        fall_power (pils_power_9x7) {
          values ( \
            "0.01284234, 0.0128198, 0.01286522, 0.01305013, 0.013283, 0.01343002, 0.01356769", \
            "0.01268039, 0.01265752, 0.01270084, 0.0128871, 0.01311832, 0.0132672, 0.01341202", \
            "0.01251066, 0.0124865, 0.01252708, 0.01270676, 0.01293685, 0.01308335, 0.01324889", \
            "0.01241803, 0.01239472, 0.012427, 0.01258992, 0.01281449, 0.01297384, 0.01318064", \
            "0.01251296, 0.01247447, 0.01247613, 0.01259953, 0.01281627, 0.01300557, 0.01328254", \
            "0.01289229, 0.0128144, 0.01275349, 0.01280393, 0.01298359, 0.0131778, 0.01348459", \
            "0.013333, 0.01321812, 0.01309746, 0.01308982, 0.01322718, 0.01341455, 0.01371755", \
            "0.01438758, 0.01420646, 0.0139766, 0.01384926, 0.01390271, 0.0140541, 0.01431486", \
            "0.01544059, 0.01521096, 0.01489446, 0.01466876, 0.01465008, 0.01476745, 0.01497729" );
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power (pils_power_9x7) {
          values ( \
            "0.007872449, 0.007980043, 0.00818344, 0.008426958, 0.008619215, 0.008720831, 0.00875532", \
            "0.007808412, 0.007914814, 0.008111406, 0.008359083, 0.008557412, 0.00865976, 0.008694852", \
            "0.007705522, 0.007795921, 0.007967386, 0.008208493, 0.008436153, 0.008565002, 0.008608375", \
            "0.007563016, 0.007624271, 0.007754811, 0.007969349, 0.008239317, 0.008427361, 0.008500587", \
            "0.007581535, 0.007612862, 0.007692411, 0.007847102, 0.008104993, 0.008354193, 0.008477243", \
            "0.007794738, 0.007806216, 0.007852081, 0.007963058, 0.008178834, 0.008449553, 0.008611324", \
            "0.00810563, 0.008100723, 0.008117424, 0.008186556, 0.008397486, 0.008647155, 0.008828786", \
            "0.008992904, 0.008960371, 0.00892429, 0.008924888, 0.009044037, 0.009294413, 0.009497225", \
            "0.009994495, 0.009939439, 0.009866871, 0.009814041, 0.009852644, 0.01008451, 0.01028599" );
        }
        fall_power (pils_power_9x7) {
          values ( \
            "0.0139626, 0.01394146, 0.01398765, 0.01417836, 0.0144066, 0.0145366, 0.01467141", \
            "0.01380101, 0.01377817, 0.01382333, 0.0140141, 0.01424173, 0.01437309, 0.01451683", \
            "0.0136219, 0.01360012, 0.01364089, 0.01382674, 0.01405156, 0.01418379, 0.0143465", \
            "0.01347789, 0.01345542, 0.01349227, 0.01366274, 0.01388396, 0.01402602, 0.01422347", \
            "0.01342936, 0.01339206, 0.01339756, 0.01353235, 0.0137542, 0.01392335, 0.01418204", \
            "0.01362403, 0.01355749, 0.01351425, 0.01359328, 0.0137883, 0.0139695, 0.01425599", \
            "0.01390811, 0.01381751, 0.01373558, 0.01376859, 0.01394001, 0.01412278, 0.01441238", \
            "0.01475728, 0.01461928, 0.01446118, 0.01440749, 0.01451774, 0.01468724, 0.0149412", \
            "0.01570819, 0.01553362, 0.01531072, 0.01518301, 0.01524017, 0.01538616, 0.01559858" );
        }
      }
    }
  }
}
