/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -jobs 3
   Cell sky130_fd_sc_hd__lpflow_inputiso1p_1, corner ss_n40C_1v60 (ss, -40 C), netlist flavour c:
   sky130_fd_sc_hd__lpflow_inputiso1p_1.spice sha256 daf38a0e1c469a5a4c49162aedf8dc8cdaf8bd4262b50db7ccaa14a71e014008
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__ss_n40C_1v60.lib. */
library (pils_c_sky130_fd_sc_hd__lpflow_inputiso1p_1_ss_n40C_1v60) {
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
      value : 0.0003949714;
    }
    leakage_power () {
      when : "!A&!SLEEP";
      related_pg_pin : VPWR;
      value : 2.158133e-09;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPB;
      value : 1.27182e-06;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPWR;
      value : 8.997396e-08;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPB;
      value : 0.0009496106;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPWR;
      value : 9.136222e-08;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPB;
      value : 0.0009496106;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPWR;
      value : 8.843191e-08;
    }
    cell_leakage_power : 0.0005739341;
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.001517609;
      rise_capacitance : 0.001517924;
      fall_capacitance : 0.001517294;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin (SLEEP) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.00152021;
      rise_capacitance : 0.001520544;
      fall_capacitance : 0.001519876;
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
            "0.0964775, 0.108938, 0.140493, 0.221198, 0.42881, 0.972544, 2.40064", \
            "0.102734, 0.115172, 0.146781, 0.227506, 0.435241, 0.978877, 2.40696", \
            "0.117089, 0.129426, 0.160893, 0.241477, 0.449526, 0.993377, 2.42145", \
            "0.15009, 0.162333, 0.193717, 0.274176, 0.482549, 1.02686, 2.45508", \
            "0.215968, 0.228314, 0.259586, 0.34005, 0.548347, 1.09317, 2.52175", \
            "0.27644, 0.288937, 0.320267, 0.400754, 0.609223, 1.15406, 2.58293", \
            "0.32887, 0.341517, 0.372955, 0.453261, 0.661937, 1.20679, 2.63581", \
            "0.433126, 0.446238, 0.477923, 0.558212, 0.766665, 1.31163, 2.74074", \
            "0.523314, 0.536992, 0.569205, 0.649255, 0.857453, 1.4027, 2.83173" );
        }
        rise_transition (pils_delay_9x7) {
          values ( \
            "0.0431007, 0.0583684, 0.098955, 0.206318, 0.48778, 1.2267, 3.16981", \
            "0.043103, 0.058379, 0.0990002, 0.206249, 0.487631, 1.22682, 3.16983", \
            "0.0430801, 0.058394, 0.0989717, 0.206345, 0.487784, 1.2267, 3.16984", \
            "0.0431556, 0.0584201, 0.0990325, 0.206345, 0.487766, 1.22675, 3.16985", \
            "0.0445382, 0.0595528, 0.0995063, 0.206344, 0.487733, 1.22673, 3.16986", \
            "0.0461733, 0.0609019, 0.100686, 0.207002, 0.487907, 1.22678, 3.16979", \
            "0.0478883, 0.0623085, 0.101448, 0.20779, 0.48816, 1.22674, 3.16987", \
            "0.0522178, 0.065872, 0.103777, 0.208725, 0.489081, 1.2274, 3.16985", \
            "0.0570993, 0.0700442, 0.106443, 0.20966, 0.49021, 1.22811, 3.16987" );
        }
        cell_fall (pils_delay_9x7) {
          values ( \
            "0.404612, 0.416873, 0.441667, 0.487968, 0.573933, 0.749169, 1.16468", \
            "0.406733, 0.419026, 0.443884, 0.490169, 0.576301, 0.751437, 1.16696", \
            "0.417439, 0.429663, 0.454541, 0.500848, 0.586778, 0.761986, 1.17752", \
            "0.451376, 0.463553, 0.488316, 0.53456, 0.620556, 0.79573, 1.21126", \
            "0.538392, 0.550556, 0.575338, 0.621495, 0.707514, 0.882685, 1.2982", \
            "0.641644, 0.653783, 0.678555, 0.724682, 0.810689, 0.9859, 1.40144", \
            "0.745646, 0.757823, 0.782568, 0.828651, 0.914683, 1.08994, 1.50558", \
            "0.986982, 0.999125, 1.02391, 1.07, 1.15603, 1.33136, 1.74703", \
            "1.22496, 1.23769, 1.26327, 1.31, 1.3965, 1.57194, 1.98761" );
        }
        fall_transition (pils_delay_9x7) {
          values ( \
            "0.0636381, 0.070051, 0.0845214, 0.116224, 0.1888, 0.374555, 0.891085", \
            "0.0636825, 0.0700859, 0.0845162, 0.116224, 0.189058, 0.374556, 0.891031", \
            "0.0637141, 0.0701163, 0.0844736, 0.116199, 0.188867, 0.374474, 0.891093", \
            "0.0636527, 0.0701169, 0.0845318, 0.116253, 0.189077, 0.374541, 0.890958", \
            "0.0636613, 0.070143, 0.0845529, 0.116214, 0.1891, 0.374541, 0.891002", \
            "0.0636556, 0.0701543, 0.0845947, 0.11635, 0.189054, 0.374544, 0.891146", \
            "0.0637578, 0.0701844, 0.0846501, 0.116429, 0.188924, 0.374634, 0.891023", \
            "0.0640165, 0.0704917, 0.0848473, 0.116664, 0.189266, 0.37461, 0.89119", \
            "0.0696099, 0.0754636, 0.0889231, 0.119088, 0.190547, 0.375134, 0.891142" );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pils_delay_9x7) {
          values ( \
            "0.100686, 0.113161, 0.144809, 0.225268, 0.433323, 0.977193, 2.40544", \
            "0.106819, 0.119291, 0.150884, 0.231454, 0.439567, 0.983372, 2.41163", \
            "0.121122, 0.133522, 0.164965, 0.245541, 0.453841, 0.997767, 2.426", \
            "0.154215, 0.16651, 0.197859, 0.278426, 0.486886, 1.03121, 2.45957", \
            "0.222086, 0.234442, 0.265742, 0.346148, 0.554712, 1.09951, 2.5282", \
            "0.28458, 0.297052, 0.328434, 0.408972, 0.617466, 1.16245, 2.59141", \
            "0.338779, 0.351395, 0.382818, 0.463561, 0.672032, 1.21694, 2.64605", \
            "0.446352, 0.459403, 0.491154, 0.571573, 0.780182, 1.32516, 2.75442", \
            "0.539495, 0.553059, 0.585266, 0.665494, 0.873819, 1.41917, 2.84835" );
        }
        rise_transition (pils_delay_9x7) {
          values ( \
            "0.0433696, 0.0586707, 0.0992651, 0.206384, 0.487974, 1.22693, 3.17", \
            "0.0433432, 0.0586682, 0.099281, 0.206466, 0.487842, 1.22705, 3.17008", \
            "0.0433453, 0.0586675, 0.0993575, 0.206438, 0.487816, 1.22706, 3.17007", \
            "0.0433498, 0.0586625, 0.0992478, 0.206552, 0.487905, 1.2269, 3.17008", \
            "0.0445227, 0.0595755, 0.0996883, 0.206584, 0.488, 1.22706, 3.17005", \
            "0.0460175, 0.0608094, 0.100796, 0.207099, 0.488118, 1.22707, 3.1701", \
            "0.0475524, 0.0620968, 0.101461, 0.207804, 0.488629, 1.22705, 3.17009", \
            "0.0514979, 0.0653944, 0.103536, 0.208821, 0.489487, 1.22748, 3.17012", \
            "0.0558949, 0.069046, 0.105855, 0.209796, 0.490435, 1.22816, 3.17009" );
        }
        cell_fall (pils_delay_9x7) {
          values ( \
            "0.429976, 0.44222, 0.467058, 0.51338, 0.599367, 0.774468, 1.19002", \
            "0.433202, 0.445445, 0.470358, 0.516681, 0.602731, 0.777888, 1.19337", \
            "0.445608, 0.457826, 0.482653, 0.528984, 0.615027, 0.790233, 1.20568", \
            "0.48149, 0.493696, 0.518426, 0.564746, 0.650663, 0.825804, 1.24134", \
            "0.566814, 0.579005, 0.60378, 0.649949, 0.735968, 0.911176, 1.32662", \
            "0.665407, 0.677594, 0.702337, 0.748479, 0.834517, 1.00971, 1.42521", \
            "0.763906, 0.776108, 0.800884, 0.846973, 0.933006, 1.10822, 1.52377", \
            "0.990812, 1.003, 1.02779, 1.07401, 1.16013, 1.33534, 1.75093", \
            "1.21208, 1.22476, 1.25051, 1.29747, 1.38407, 1.55962, 1.97525" );
        }
        fall_transition (pils_delay_9x7) {
          values ( \
            "0.0636543, 0.0700755, 0.084532, 0.116218, 0.188873, 0.374723, 0.891025", \
            "0.0636517, 0.0701277, 0.0845332, 0.116202, 0.18888, 0.374709, 0.891094", \
            "0.0636668, 0.0701277, 0.0845465, 0.116229, 0.188817, 0.374564, 0.891011", \
            "0.0636922, 0.0700653, 0.0845234, 0.11621, 0.188783, 0.374646, 0.891067", \
            "0.0637189, 0.0701235, 0.0845367, 0.116241, 0.189075, 0.37457, 0.890856", \
            "0.0636974, 0.0701556, 0.084557, 0.11629, 0.188997, 0.374548, 0.891133", \
            "0.0637132, 0.0701379, 0.0845574, 0.116366, 0.189142, 0.374557, 0.890962", \
            "0.0639536, 0.0703906, 0.0848167, 0.116556, 0.189151, 0.37466, 0.891164", \
            "0.0684405, 0.0746949, 0.0885191, 0.119176, 0.190438, 0.375321, 0.891221" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_9x7) {
          values ( \
            "0.005467448, 0.005542926, 0.005674499, 0.005826368, 0.005894896, 0.005955154, 0.005972544", \
            "0.00546977, 0.005543334, 0.005673352, 0.005832698, 0.005906472, 0.005965062, 0.005978107", \
            "0.005446069, 0.005511085, 0.005626349, 0.005784997, 0.005882554, 0.005957922, 0.005972298", \
            "0.005340472, 0.005393451, 0.005492715, 0.005646, 0.005778779, 0.005898184, 0.005926995", \
            "0.005195243, 0.005239032, 0.005319884, 0.005452984, 0.005597137, 0.005764867, 0.005831785", \
            "0.005096854, 0.005138169, 0.005208695, 0.005317755, 0.005466551, 0.005653985, 0.005748084", \
            "0.005031869, 0.005070421, 0.005138804, 0.005242317, 0.005376677, 0.005571767, 0.005682754", \
            "0.004943696, 0.004979819, 0.00503892, 0.005141438, 0.005247146, 0.005449666, 0.005587859", \
            "0.004893879, 0.004927002, 0.004984567, 0.005072068, 0.005205681, 0.005372075, 0.00552458" );
        }
        fall_power (pils_power_9x7) {
          values ( \
            "0.009467647, 0.009520901, 0.009630016, 0.00980204, 0.009961288, 0.01003569, 0.0100609", \
            "0.009390717, 0.009445207, 0.009552551, 0.009726327, 0.009883127, 0.009957589, 0.009985469", \
            "0.009289053, 0.009343298, 0.009450671, 0.00962316, 0.009782535, 0.00985497, 0.009882551", \
            "0.009198568, 0.009251949, 0.009358424, 0.009529264, 0.009688339, 0.009762144, 0.009788733", \
            "0.009132309, 0.009184938, 0.009287997, 0.009452413, 0.009612119, 0.009692192, 0.00972033", \
            "0.009099925, 0.009151197, 0.009248403, 0.009400995, 0.009561485, 0.00965135, 0.009686648", \
            "0.009077176, 0.009125238, 0.009214387, 0.009357824, 0.009519182, 0.009620938, 0.009664739", \
            "0.009027484, 0.009069964, 0.009150748, 0.009282708, 0.009446147, 0.009568504, 0.009629771", \
            "0.008993585, 0.009031398, 0.009106451, 0.009232668, 0.009394385, 0.009528764, 0.009603558" );
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power (pils_power_9x7) {
          values ( \
            "0.005891565, 0.005960353, 0.006083195, 0.00622558, 0.006295222, 0.006361818, 0.006381107", \
            "0.005869513, 0.00593857, 0.006060882, 0.006208945, 0.00628306, 0.006347235, 0.006363268", \
            "0.005837283, 0.005899384, 0.006010203, 0.006153101, 0.006247492, 0.006323341, 0.006339752", \
            "0.005740252, 0.005792396, 0.005885252, 0.006026704, 0.006150031, 0.006264173, 0.006296484", \
            "0.005612814, 0.005656026, 0.005733919, 0.005861331, 0.005994418, 0.006154465, 0.006218738", \
            "0.005528404, 0.005567383, 0.00563556, 0.005741624, 0.005881195, 0.00605907, 0.006149767", \
            "0.005469342, 0.005508747, 0.005575188, 0.005671742, 0.005803974, 0.005988363, 0.006094008", \
            "0.005387012, 0.00542319, 0.005484464, 0.005584184, 0.005683143, 0.005877546, 0.006011123", \
            "0.005337518, 0.00537213, 0.005430166, 0.005521989, 0.005645332, 0.005808849, 0.005954397" );
        }
        fall_power (pils_power_9x7) {
          values ( \
            "0.01006408, 0.01011894, 0.01022916, 0.01040511, 0.01056144, 0.01062344, 0.01063611", \
            "0.009981975, 0.01003685, 0.01014633, 0.01032422, 0.01048262, 0.01054176, 0.01055776", \
            "0.009874171, 0.009928553, 0.01003646, 0.01021377, 0.01036941, 0.01043393, 0.01044843", \
            "0.009780443, 0.009833901, 0.00994084, 0.01011597, 0.01027586, 0.01033775, 0.01035226", \
            "0.009713615, 0.009766762, 0.009873003, 0.01004248, 0.01020422, 0.01027233, 0.01028671", \
            "0.009683325, 0.00973599, 0.009836973, 0.00999909, 0.01016263, 0.01024091, 0.01025912", \
            "0.009662956, 0.009712334, 0.009808011, 0.009962645, 0.01012953, 0.01021872, 0.01024248", \
            "0.009620369, 0.009666667, 0.009755058, 0.00990213, 0.01007347, 0.01018145, 0.01021828", \
            "0.009590567, 0.009633789, 0.009715513, 0.009854526, 0.0100264, 0.01014851, 0.01019836" );
        }
      }
    }
  }
}
