/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: pils models -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -omit sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/c -jobs 3
   Cell sky130_fd_sc_hd__lpflow_isobufsrc_8, corner tt_100C_1v80 (tt, 100 C), netlist flavour c:
   sky130_fd_sc_hd__lpflow_isobufsrc_8.spice sha256 05d8d78a0228f629e45cd799513ac35d1d645bfa009a76f69a3390a242f45373
   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps
   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;
   units, thresholds and derate are those of sky130_fd_sc_hd__tt_100C_1v80.lib. */
library (pils_c_sky130_fd_sc_hd__lpflow_isobufsrc_8_tt_100C_1v80) {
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
      value : 0.01988874;
    }
    leakage_power () {
      when : "!A&!SLEEP";
      related_pg_pin : VPWR;
      value : 0.09551066;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPB;
      value : 0.03536421;
    }
    leakage_power () {
      when : "!A&SLEEP";
      related_pg_pin : VPWR;
      value : 0.04225348;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPB;
      value : 0.006486217;
    }
    leakage_power () {
      when : "A&!SLEEP";
      related_pg_pin : VPWR;
      value : 0.2765482;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPB;
      value : 0.03242521;
    }
    leakage_power () {
      when : "A&SLEEP";
      related_pg_pin : VPWR;
      value : 0.1018499;
    }
    cell_leakage_power : 0.1525817;
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.005057756;
      rise_capacitance : 0.005059608;
      fall_capacitance : 0.005055903;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin (SLEEP) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      input_signal_level : VPWR;
      capacitance : 0.01956724;
      rise_capacitance : 0.01957051;
      fall_capacitance : 0.01956396;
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
            "0.107958, 0.110037, 0.116277, 0.12557, 0.134634, 0.148282, 0.161729, 0.188288, 0.26853, 0.347978, 0.590691, 0.83286", \
            "0.1125, 0.114575, 0.120816, 0.130106, 0.139167, 0.152807, 0.166242, 0.192784, 0.273037, 0.352514, 0.595253, 0.837406", \
            "0.123201, 0.125283, 0.131513, 0.140771, 0.149821, 0.16342, 0.176821, 0.203311, 0.283563, 0.363025, 0.605833, 0.848049", \
            "0.135694, 0.137754, 0.143953, 0.153174, 0.162155, 0.175709, 0.189079, 0.215493, 0.295699, 0.375181, 0.618128, 0.860406", \
            "0.147642, 0.149702, 0.155874, 0.16507, 0.174045, 0.187552, 0.200882, 0.227287, 0.307416, 0.386945, 0.629975, 0.872322", \
            "0.170019, 0.172114, 0.178383, 0.187665, 0.196661, 0.210196, 0.223509, 0.249849, 0.329927, 0.409438, 0.65257, 0.895019", \
            "0.186776, 0.188922, 0.195319, 0.204724, 0.21382, 0.227433, 0.240775, 0.267158, 0.347202, 0.426658, 0.669838, 0.912324", \
            "0.214143, 0.216417, 0.223146, 0.232914, 0.242253, 0.256104, 0.269584, 0.296047, 0.376031, 0.455525, 0.698644, 0.941186", \
            "0.232776, 0.235189, 0.242267, 0.252424, 0.262047, 0.276187, 0.289864, 0.316461, 0.396422, 0.475844, 0.718986, 0.961511", \
            "0.25886, 0.261591, 0.269479, 0.280605, 0.290926, 0.305839, 0.319997, 0.347153, 0.427355, 0.506679, 0.749629, 0.99218", \
            "0.272094, 0.275107, 0.283757, 0.295812, 0.306854, 0.322592, 0.33738, 0.365215, 0.445957, 0.52524, 0.767986, 1.0105" );
        }
        rise_transition (pils_delay_11x12) {
          values ( \
            "0.0392614, 0.0416898, 0.0491028, 0.0604922, 0.0720144, 0.0896853, 0.10757, 0.143365, 0.253884, 0.364619, 0.704851, 1.04508", \
            "0.0392886, 0.0416947, 0.0491027, 0.060499, 0.0719944, 0.089754, 0.107581, 0.14337, 0.253972, 0.364589, 0.704806, 1.04506", \
            "0.0392722, 0.0416794, 0.049092, 0.0604984, 0.0720241, 0.08976, 0.107588, 0.143426, 0.254019, 0.364641, 0.704852, 1.04505", \
            "0.0392985, 0.0416873, 0.0491237, 0.0605272, 0.0720125, 0.0897788, 0.107578, 0.1434, 0.254019, 0.364703, 0.704854, 1.04508", \
            "0.0394338, 0.0418193, 0.0492134, 0.0606211, 0.0720984, 0.0898342, 0.107645, 0.143328, 0.254013, 0.364669, 0.70482, 1.04504", \
            "0.0405232, 0.0428976, 0.0501397, 0.0613836, 0.072741, 0.0903098, 0.107993, 0.143649, 0.254081, 0.364642, 0.704805, 1.04507", \
            "0.0418538, 0.0441539, 0.0513711, 0.0624933, 0.0737359, 0.0911098, 0.108624, 0.144079, 0.254202, 0.364716, 0.704823, 1.04509", \
            "0.0451204, 0.0473581, 0.0543357, 0.0651308, 0.0760477, 0.0930725, 0.110255, 0.145221, 0.254576, 0.364937, 0.704877, 1.04509", \
            "0.0486324, 0.0508129, 0.0575552, 0.0680324, 0.0786923, 0.0953117, 0.112108, 0.14656, 0.255062, 0.365297, 0.705019, 1.04518", \
            "0.0567594, 0.0587977, 0.0652236, 0.0751755, 0.0852351, 0.101046, 0.117157, 0.150262, 0.256742, 0.366062, 0.705313, 1.0454", \
            "0.0643495, 0.0663784, 0.0726521, 0.0823808, 0.0921495, 0.107247, 0.12276, 0.154667, 0.259133, 0.36721, 0.705687, 1.04559" );
        }
        cell_fall (pils_delay_11x12) {
          values ( \
            "0.121873, 0.122908, 0.125929, 0.130214, 0.134159, 0.139776, 0.144986, 0.154565, 0.180261, 0.203348, 0.269262, 0.333117", \
            "0.12667, 0.12771, 0.130726, 0.135009, 0.138958, 0.144575, 0.149786, 0.159361, 0.185064, 0.208158, 0.274078, 0.337938", \
            "0.138366, 0.139409, 0.142416, 0.146702, 0.15067, 0.156272, 0.161484, 0.171063, 0.196765, 0.219867, 0.285799, 0.349663", \
            "0.152471, 0.153507, 0.156517, 0.160803, 0.164747, 0.170366, 0.175581, 0.18517, 0.210863, 0.23398, 0.299918, 0.363791", \
            "0.166854, 0.167899, 0.170908, 0.175188, 0.179138, 0.184754, 0.189982, 0.199569, 0.225292, 0.248413, 0.314368, 0.378254", \
            "0.200094, 0.201131, 0.204145, 0.208431, 0.212395, 0.218029, 0.22325, 0.232859, 0.258633, 0.281775, 0.34776, 0.411639", \
            "0.231248, 0.232319, 0.235455, 0.239853, 0.243913, 0.249641, 0.254949, 0.264656, 0.290608, 0.313804, 0.379798, 0.443679", \
            "0.289854, 0.291035, 0.29453, 0.299429, 0.303928, 0.310243, 0.316032, 0.326541, 0.353942, 0.377894, 0.444507, 0.508305", \
            "0.337276, 0.33859, 0.342366, 0.347685, 0.352579, 0.359438, 0.365684, 0.376949, 0.40578, 0.430532, 0.49827, 0.562468", \
            "0.425394, 0.426883, 0.431179, 0.437263, 0.442838, 0.450677, 0.457813, 0.470611, 0.5026, 0.529158, 0.599245, 0.663996", \
            "0.498178, 0.499784, 0.504466, 0.511093, 0.517176, 0.525718, 0.533535, 0.547526, 0.582311, 0.610624, 0.683117, 0.748566" );
        }
        fall_transition (pils_delay_11x12) {
          values ( \
            "0.029421, 0.0302609, 0.0327459, 0.0362594, 0.039547, 0.0443067, 0.0488398, 0.0576086, 0.0832497, 0.108729, 0.188823, 0.271068", \
            "0.0294179, 0.0302725, 0.0327344, 0.0362476, 0.0395484, 0.0443048, 0.0488783, 0.057604, 0.0832285, 0.108637, 0.188797, 0.271004", \
            "0.0294339, 0.0302697, 0.0327606, 0.0362611, 0.0395631, 0.0443367, 0.0488892, 0.0576293, 0.0832558, 0.108617, 0.188809, 0.271123", \
            "0.0294616, 0.0303109, 0.0327862, 0.0362925, 0.0395804, 0.0443592, 0.0489154, 0.057657, 0.0832446, 0.108656, 0.188831, 0.270997", \
            "0.0295015, 0.0303527, 0.0328212, 0.0363371, 0.0396216, 0.0443846, 0.0489477, 0.0576855, 0.0832774, 0.10868, 0.188809, 0.271139", \
            "0.0299276, 0.0307826, 0.0332441, 0.0367382, 0.0400218, 0.0447499, 0.0492508, 0.0579514, 0.0834788, 0.108793, 0.188853, 0.270995", \
            "0.032347, 0.0331877, 0.0355854, 0.0389961, 0.0421455, 0.0467285, 0.0510511, 0.0594611, 0.084408, 0.10955, 0.189147, 0.271206", \
            "0.0387662, 0.0396623, 0.0422826, 0.0458586, 0.0491066, 0.0537642, 0.0581005, 0.0662905, 0.0902723, 0.114302, 0.191604, 0.272545", \
            "0.0442432, 0.0452218, 0.0480698, 0.0519187, 0.0553299, 0.0601475, 0.0645352, 0.0727381, 0.0962656, 0.119627, 0.195183, 0.274854", \
            "0.0542898, 0.0554298, 0.0586845, 0.0631122, 0.0669943, 0.072342, 0.0771108, 0.0857299, 0.108923, 0.131184, 0.203203, 0.28073", \
            "0.0621297, 0.0633729, 0.0670019, 0.0718635, 0.0761472, 0.0819459, 0.0871687, 0.0963518, 0.119958, 0.141693, 0.210952, 0.28619" );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (pils_delay_11x12) {
          values ( \
            "0.034547, 0.0365884, 0.0427932, 0.0520672, 0.0611219, 0.0747302, 0.0881279, 0.11451, 0.194261, 0.273402, 0.515634, 0.757617", \
            "0.0376558, 0.0395936, 0.0455742, 0.0546706, 0.0636869, 0.0773553, 0.0908488, 0.117486, 0.197754, 0.277168, 0.519803, 0.76191", \
            "0.0486468, 0.0504035, 0.0559585, 0.0645675, 0.0732573, 0.0866236, 0.0999638, 0.126493, 0.207028, 0.286723, 0.529874, 0.772239", \
            "0.0601159, 0.0624285, 0.0690512, 0.0777717, 0.0861168, 0.0991217, 0.11222, 0.13845, 0.218703, 0.298397, 0.541825, 0.784371", \
            "0.068939, 0.071641, 0.0793639, 0.0899452, 0.099461, 0.112323, 0.125155, 0.151105, 0.230949, 0.310565, 0.553975, 0.796629", \
            "0.0854639, 0.08884, 0.0985529, 0.111862, 0.123818, 0.140344, 0.155201, 0.181521, 0.260398, 0.339566, 0.582606, 0.825266", \
            "0.0993563, 0.103222, 0.114347, 0.129762, 0.143647, 0.162857, 0.180202, 0.210888, 0.29072, 0.369409, 0.611839, 0.854299", \
            "0.127133, 0.131787, 0.14517, 0.163954, 0.181138, 0.204989, 0.22665, 0.265194, 0.36074, 0.439818, 0.680667, 0.922434", \
            "0.152054, 0.157224, 0.17232, 0.193489, 0.212873, 0.240165, 0.265009, 0.309569, 0.420617, 0.510233, 0.75078, 0.991705", \
            "0.204369, 0.210564, 0.228403, 0.253569, 0.276772, 0.309383, 0.339451, 0.393938, 0.532166, 0.6447, 0.915109, 1.15412", \
            "0.252762, 0.259692, 0.279817, 0.308032, 0.33398, 0.370582, 0.404336, 0.465878, 0.623982, 0.754322, 1.06867, 1.31878" );
        }
        rise_transition (pils_delay_11x12) {
          values ( \
            "0.0353253, 0.0379371, 0.0459134, 0.0580098, 0.0700165, 0.0883157, 0.106549, 0.142876, 0.253887, 0.364657, 0.704851, 1.04508", \
            "0.0349803, 0.0376086, 0.0456418, 0.0578047, 0.0698722, 0.0882192, 0.106477, 0.142784, 0.2539, 0.364676, 0.704793, 1.04505", \
            "0.0369221, 0.0391499, 0.0461718, 0.057413, 0.0693295, 0.0878958, 0.10626, 0.142689, 0.25389, 0.36464, 0.70485, 1.04508", \
            "0.0443103, 0.0461452, 0.0521013, 0.0619421, 0.0723073, 0.088922, 0.106234, 0.14239, 0.25375, 0.364689, 0.704857, 1.04506", \
            "0.0521515, 0.0548731, 0.0599888, 0.0686237, 0.0780743, 0.0933746, 0.109441, 0.143317, 0.253761, 0.364587, 0.704852, 1.04508", \
            "0.061101, 0.0641595, 0.0729905, 0.0851363, 0.0955973, 0.108721, 0.122689, 0.152669, 0.254853, 0.364572, 0.704826, 1.04506", \
            "0.0696411, 0.0730575, 0.0829138, 0.0964676, 0.108546, 0.125635, 0.139794, 0.167059, 0.261951, 0.365895, 0.704873, 1.04509", \
            "0.0866222, 0.0907109, 0.102286, 0.118624, 0.133405, 0.153768, 0.172068, 0.204895, 0.291, 0.384516, 0.70506, 1.04509", \
            "0.101532, 0.106068, 0.118959, 0.137432, 0.154134, 0.177359, 0.198309, 0.235743, 0.328628, 0.415009, 0.715194, 1.04504", \
            "0.132576, 0.13783, 0.152634, 0.173958, 0.193886, 0.221804, 0.247341, 0.293359, 0.408397, 0.502093, 0.770837, 1.07138", \
            "0.161406, 0.166706, 0.183356, 0.206947, 0.228502, 0.259632, 0.28827, 0.340701, 0.473102, 0.580406, 0.849561, 1.12804" );
        }
        cell_fall (pils_delay_11x12) {
          values ( \
            "0.013701, 0.01424, 0.0158517, 0.0182396, 0.0205623, 0.0240554, 0.0275038, 0.0343228, 0.0550593, 0.0757282, 0.138952, 0.202144", \
            "0.0180674, 0.0186879, 0.020359, 0.0227672, 0.0251156, 0.0286587, 0.0321459, 0.0390233, 0.0598383, 0.0805094, 0.143826, 0.207019", \
            "0.023623, 0.0246068, 0.0273894, 0.0311336, 0.0344409, 0.0389062, 0.0428489, 0.0498314, 0.0707046, 0.0914086, 0.154737, 0.217956", \
            "0.0268357, 0.028126, 0.0317927, 0.0367132, 0.0410766, 0.0469618, 0.0521726, 0.0612274, 0.0833329, 0.103994, 0.16734, 0.230537", \
            "0.0286206, 0.0301562, 0.0345008, 0.0403885, 0.0456109, 0.0526535, 0.0589323, 0.0697939, 0.09574, 0.116734, 0.17999, 0.243159", \
            "0.0300365, 0.0320199, 0.0376564, 0.0453302, 0.0521197, 0.0613201, 0.0694936, 0.0838269, 0.117857, 0.144281, 0.209322, 0.272374", \
            "0.0294481, 0.0318202, 0.0384934, 0.0475591, 0.0555994, 0.0665591, 0.0763309, 0.0933443, 0.134029, 0.165702, 0.23894, 0.301884", \
            "0.0242135, 0.0272562, 0.0358924, 0.0476269, 0.0580174, 0.0722222, 0.0848369, 0.106907, 0.159998, 0.201339, 0.296916, 0.369779", \
            "0.0159718, 0.0196158, 0.0298434, 0.043744, 0.0560581, 0.0728809, 0.0878667, 0.114102, 0.177109, 0.226507, 0.340396, 0.427212", \
            "-0.00859629, -0.00396851, 0.00923458, 0.0271335, 0.0430647, 0.0648225, 0.0840636, 0.117929, 0.199593, 0.263615, 0.412096, 0.525276", \
            "-0.037382, -0.031919, -0.0164342, 0.00468868, 0.0234524, 0.04916, 0.0719946, 0.112081, 0.208907, 0.284866, 0.461395, 0.596235" );
        }
        fall_transition (pils_delay_11x12) {
          values ( \
            "0.00720126, 0.00781725, 0.0097306, 0.0126542, 0.015576, 0.0200875, 0.02458, 0.03355, 0.061115, 0.088632, 0.173192, 0.257329", \
            "0.0085215, 0.00899372, 0.0105236, 0.013075, 0.0157687, 0.0200854, 0.0245715, 0.0335416, 0.0610881, 0.0886587, 0.173138, 0.257456", \
            "0.0141234, 0.0147756, 0.0165952, 0.0191593, 0.0214273, 0.0245204, 0.0280057, 0.0355186, 0.0611519, 0.0886334, 0.173214, 0.257406", \
            "0.0193506, 0.0201754, 0.0224927, 0.0256876, 0.0284946, 0.0324565, 0.0359815, 0.0423122, 0.0645706, 0.0895843, 0.173187, 0.257367", \
            "0.0239957, 0.0249613, 0.0277066, 0.0314337, 0.0347569, 0.0393071, 0.043404, 0.0507457, 0.0707792, 0.0936418, 0.173189, 0.257472", \
            "0.0334652, 0.0347282, 0.0382846, 0.0430614, 0.0472845, 0.0530581, 0.0582671, 0.067407, 0.0899735, 0.109295, 0.179385, 0.258229", \
            "0.0419747, 0.0434715, 0.0476851, 0.0533356, 0.0583356, 0.065145, 0.0712078, 0.0818769, 0.108157, 0.129315, 0.191901, 0.264892", \
            "0.0596529, 0.0616083, 0.0670624, 0.0743081, 0.0807425, 0.0894864, 0.09722, 0.110839, 0.14389, 0.170129, 0.233744, 0.295424", \
            "0.0758023, 0.0780616, 0.0845494, 0.0932282, 0.1008, 0.111097, 0.120257, 0.136119, 0.174845, 0.205821, 0.279136, 0.337889", \
            "0.109685, 0.112735, 0.121131, 0.132381, 0.142252, 0.15555, 0.167262, 0.187732, 0.236972, 0.276038, 0.368525, 0.441282", \
            "0.141055, 0.144576, 0.154427, 0.16795, 0.179687, 0.195517, 0.209533, 0.233625, 0.291669, 0.337455, 0.44558, 0.530395" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pils_power_11x12) {
          values ( \
            "0.08072074, 0.08082334, 0.08112296, 0.08153097, 0.08190118, 0.08239237, 0.08281531, 0.08348356, 0.0848917, 0.08561764, 0.08644582, 0.08675705", \
            "0.08050149, 0.08060355, 0.08090227, 0.08131028, 0.08167419, 0.08215746, 0.0825723, 0.08323857, 0.08464995, 0.08538669, 0.08623396, 0.08654861", \
            "0.0801386, 0.08023814, 0.0805194, 0.08090167, 0.0812366, 0.08167775, 0.08205497, 0.08265554, 0.08403722, 0.08480258, 0.08573246, 0.08609157", \
            "0.0798036, 0.07989324, 0.08014012, 0.08046929, 0.0807549, 0.08114061, 0.08147121, 0.08200734, 0.08333952, 0.08414016, 0.08519677, 0.0856349", \
            "0.07952116, 0.07959856, 0.0798179, 0.08011521, 0.08037148, 0.08071886, 0.08101921, 0.08151826, 0.08280581, 0.08363561, 0.08479031, 0.08529198", \
            "0.07926121, 0.07932565, 0.07951601, 0.0797685, 0.07998517, 0.08028304, 0.08054164, 0.08097373, 0.08216875, 0.08300161, 0.08425999, 0.08486444", \
            "0.07932957, 0.07939095, 0.07956043, 0.07978232, 0.07998315, 0.08023836, 0.08046906, 0.08087217, 0.08198061, 0.08280411, 0.08409759, 0.08475982", \
            "0.08002392, 0.08008332, 0.08024722, 0.08044391, 0.08061828, 0.08085063, 0.08106189, 0.08137482, 0.0823119, 0.0830832, 0.08440693, 0.08512207", \
            "0.08112507, 0.08117763, 0.08132606, 0.08151897, 0.08168289, 0.08190571, 0.08209122, 0.08240866, 0.08324044, 0.08392912, 0.08524942, 0.08598995", \
            "0.08450959, 0.08455207, 0.08467115, 0.08482734, 0.08496103, 0.08514047, 0.08529016, 0.08555287, 0.08622518, 0.08693042, 0.08812868, 0.08888414", \
            "0.08861897, 0.08864075, 0.08870907, 0.08881486, 0.08892479, 0.08906499, 0.0892046, 0.08939261, 0.08994468, 0.09055632, 0.09176358, 0.0924654" );
        }
        fall_power (pils_power_11x12) {
          values ( \
            "0.08045283, 0.08052213, 0.08070897, 0.08096331, 0.08117967, 0.08144121, 0.08165289, 0.08196897, 0.08248359, 0.08272533, 0.08301315, 0.08311125", \
            "0.08010866, 0.08017454, 0.08036192, 0.08062076, 0.0808346, 0.08110388, 0.0813152, 0.0816347, 0.08215346, 0.08239016, 0.08266772, 0.08277014", \
            "0.07959728, 0.07966442, 0.07985558, 0.0801056, 0.08031512, 0.08058494, 0.08079968, 0.0811298, 0.0816581, 0.08190326, 0.0821981, 0.08230088", \
            "0.07923331, 0.07929541, 0.07948405, 0.07971715, 0.07992487, 0.08019271, 0.08041519, 0.08075773, 0.08132059, 0.08158627, 0.08191243, 0.08203483", \
            "0.07896906, 0.0790335, 0.07920324, 0.07943976, 0.07963992, 0.0799164, 0.08013438, 0.08048466, 0.08109486, 0.08139384, 0.08175924, 0.0819063", \
            "0.07875773, 0.07879931, 0.07894151, 0.07915067, 0.07934111, 0.07959959, 0.07982261, 0.08018855, 0.08086535, 0.08122805, 0.08169425, 0.08188487", \
            "0.07909035, 0.07912311, 0.07922085, 0.07937871, 0.07952361, 0.07974123, 0.07993419, 0.08026701, 0.08095353, 0.08134035, 0.08187639, 0.08209203", \
            "0.08068908, 0.08067918, 0.0806781, 0.08069844, 0.08075316, 0.08087412, 0.08100066, 0.08124114, 0.08182452, 0.08220576, 0.08278194, 0.08303808", \
            "0.08275526, 0.08270972, 0.08261054, 0.08253116, 0.08250308, 0.08251172, 0.0825596, 0.08269136, 0.08313452, 0.08347238, 0.08404514, 0.08429912", \
            "0.08822952, 0.08811972, 0.08784306, 0.08753868, 0.0873216, 0.08711622, 0.08699688, 0.08688816, 0.08695638, 0.08714088, 0.0875925, 0.08783046", \
            "0.09408772, 0.09393418, 0.09352, 0.09302698, 0.0926506, 0.09224848, 0.09197812, 0.09165016, 0.09134506, 0.0913672, 0.09162874, 0.0918163" );
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power (pils_power_11x12) {
          values ( \
            "0.06276428, 0.063037, 0.06375074, 0.06457553, 0.06517596, 0.06582686, 0.06627226, 0.06682899, 0.0677456, 0.06813811, 0.06850495, 0.06863377", \
            "0.06098638, 0.0611701, 0.0617032, 0.06240877, 0.06299584, 0.06372699, 0.0643002, 0.06511788, 0.0665842, 0.06727558, 0.06802041, 0.06829609", \
            "0.06031194, 0.0603915, 0.06064776, 0.0610125, 0.06136182, 0.06185577, 0.06229955, 0.0630472, 0.06479048, 0.06578356, 0.06707777, 0.06761013", \
            "0.06068357, 0.0607128, 0.06080418, 0.06095842, 0.0611257, 0.06138577, 0.06165436, 0.06216456, 0.06365238, 0.06468611, 0.06624559, 0.06696713", \
            "0.0613687, 0.06135864, 0.06135385, 0.06137417, 0.06142438, 0.06152954, 0.06165391, 0.061942, 0.06308727, 0.06402129, 0.06562186, 0.0664447", \
            "0.06341975, 0.06336001, 0.06320293, 0.06301368, 0.06286727, 0.06272935, 0.06262818, 0.06254729, 0.06293265, 0.06348875, 0.06477517, 0.06562026", \
            "0.06578162, 0.06567783, 0.06540766, 0.06509131, 0.0648168, 0.06446894, 0.06422094, 0.06386383, 0.06360682, 0.06377595, 0.06451844, 0.06521315", \
            "0.07185081, 0.07165918, 0.07115389, 0.07052429, 0.07002408, 0.06941469, 0.0688798, 0.06799906, 0.06652229, 0.06591147, 0.06530527, 0.06538943", \
            "0.07844109, 0.07816551, 0.07744121, 0.07653633, 0.07581484, 0.07489667, 0.07413398, 0.07290869, 0.07046089, 0.06916507, 0.06727079, 0.06663426", \
            "0.09468784, 0.09424743, 0.09305597, 0.09157902, 0.09036728, 0.0888199, 0.08754855, 0.08551477, 0.08145008, 0.0788043, 0.0742212, 0.07192089", \
            "0.1117637, 0.1111805, 0.1095853, 0.1075723, 0.1058992, 0.1037938, 0.1020591, 0.09928894, 0.09368488, 0.09004072, 0.08310637, 0.07921712" );
        }
        fall_power (pils_power_11x12) {
          values ( \
            "-0.009711736, -0.00944494, -0.008795644, -0.008119438, -0.007686826, -0.007251892, -0.00696319, -0.006613792, -0.006177832, -0.006013582, -0.00583639, -0.005774614", \
            "-0.01121703, -0.01093671, -0.01018633, -0.009306703, -0.008670205, -0.007976143, -0.007503463, -0.006893173, -0.006071347, -0.005739679, -0.005368843, -0.005241187", \
            "-0.01289897, -0.01266384, -0.01200426, -0.01113846, -0.01043407, -0.009589202, -0.008935676, -0.008025488, -0.00667043, -0.006069734, -0.005366384, -0.005110514", \
            "-0.01350783, -0.01334037, -0.01285639, -0.01215536, -0.01151912, -0.0107166, -0.01005053, -0.009050632, -0.007381132, -0.006583912, -0.005609806, -0.005234326", \
            "-0.0134459, -0.01334758, -0.013016, -0.01250675, -0.01200525, -0.01129574, -0.01068531, -0.009694535, -0.007935215, -0.007036817, -0.005855945, -0.005389691", \
            "-0.01213177, -0.01213467, -0.01210789, -0.0119654, -0.01177147, -0.01141321, -0.01102751, -0.01029827, -0.008643299, -0.007681199, -0.006274481, -0.005687915", \
            "-0.01003301, -0.01012076, -0.01032094, -0.01048396, -0.01054635, -0.01050605, -0.01037549, -0.009994163, -0.008779613, -0.007899863, -0.006485765, -0.005848835", \
            "-0.003998638, -0.0042121, -0.004791052, -0.005476546, -0.005995522, -0.00656614, -0.006943708, -0.007374142, -0.007496272, -0.007180174, -0.006264208, -0.005721328", \
            "0.002795831, 0.002468873, 0.001636436, 0.0005626465, -0.0002972855, -0.001347964, -0.00215188, -0.003272686, -0.004791994, -0.005228836, -0.00521593, -0.004990462", \
            "0.01959156, 0.01913178, 0.01785728, 0.01616727, 0.01471435, 0.01284773, 0.01129534, 0.008872953, 0.004438371, 0.002177263, -0.0005823566, -0.001524171", \
            "0.03716555, 0.03659874, 0.03502382, 0.03287557, 0.03101266, 0.02853217, 0.02642464, 0.02297143, 0.01609179, 0.01208175, 0.00625582, 0.003790038" );
        }
      }
    }
  }
}
