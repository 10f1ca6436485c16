/* spx_typ_1p20V_25C: written by span.liberty (make characterise) from SPAN's own
   ngspice runs on the netlists of signoff extract. Generated file: edit
   the generator, not this file. */
library (spx_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_max_transition : 2.5074;
  operating_conditions (spx_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : spx_typ_1p20V_25C;
  lu_table_template (delay_8x8_drive1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
    index_2 ("0.001, 0.002875, 0.00575, 0.0115, 0.023, 0.046, 0.092, 0.3");
  }
  power_lut_template (energy_8x8_drive1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
    index_2 ("0.001, 0.002875, 0.00575, 0.0115, 0.023, 0.046, 0.092, 0.3");
  }
  lu_table_template (delay_8x8_drive2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
    index_2 ("0.001, 0.005675, 0.01135, 0.0227, 0.0454, 0.0908, 0.1816, 0.6");
  }
  power_lut_template (energy_8x8_drive2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
    index_2 ("0.001, 0.005675, 0.01135, 0.0227, 0.0454, 0.0908, 0.1816, 0.6");
  }
  lu_table_template (delay_8x8_drive4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
    index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
  }
  power_lut_template (energy_8x8_drive4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
    index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
  }
  cell (spx_buf_2) {
    area : 10.8864;
    cell_footprint : "buf";
    cell_leakage_power : 164.683;
    leakage_power () {
      value : 187.504;
      when : "!A";
    }
    leakage_power () {
      value : 141.861;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00280309;
      rise_capacitance : 0.00280468;
      fall_capacitance : 0.0028015;
    }
    pin (X) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_8x8_drive2) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.005675, 0.01135, 0.0227, 0.0454, 0.0908, 0.1816, 0.6");
          values ( \
            "0.0473253, 0.0561061, 0.0646686, 0.0801005, 0.109581, 0.167767, 0.283733, 0.817547", \
            "0.0515724, 0.0603371, 0.0688892, 0.084322, 0.113813, 0.172008, 0.287978, 0.821792", \
            "0.060375, 0.0690956, 0.0776211, 0.0930478, 0.122561, 0.180787, 0.296778, 0.830607", \
            "0.07828, 0.086945, 0.0954291, 0.110827, 0.140358, 0.198628, 0.314665, 0.848533", \
            "0.10805, 0.11785, 0.12681, 0.142332, 0.171719, 0.22989, 0.345924, 0.879807", \
            "0.165509, 0.178601, 0.189748, 0.207, 0.236761, 0.294649, 0.410279, 0.943744", \
            "0.253246, 0.270731, 0.285869, 0.307878, 0.340686, 0.398445, 0.513372, 1.04589", \
            "0.393326, 0.41561, 0.436293, 0.467036, 0.510223, 0.573804, 0.688939, 1.22043" \
          );
        }
        rise_transition (delay_8x8_drive2) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.005675, 0.01135, 0.0227, 0.0454, 0.0908, 0.1816, 0.6");
          values ( \
            "0.0143375, 0.0219772, 0.0315263, 0.05153, 0.0929064, 0.176788, 0.344995, 1.12034", \
            "0.0143399, 0.0219868, 0.0315349, 0.0515315, 0.0929068, 0.176789, 0.344995, 1.12034", \
            "0.0143805, 0.0220333, 0.0315855, 0.0515562, 0.0929124, 0.176791, 0.344996, 1.12034", \
            "0.014951, 0.0223754, 0.0318092, 0.0516496, 0.0929421, 0.1768, 0.344996, 1.12034", \
            "0.0203123, 0.0265382, 0.0346598, 0.0530684, 0.0933206, 0.176829, 0.345004, 1.12035", \
            "0.0315829, 0.0385082, 0.0452609, 0.0609193, 0.0972907, 0.178425, 0.345522, 1.12036", \
            "0.0499509, 0.0582415, 0.0660152, 0.0795301, 0.109757, 0.18402, 0.347957, 1.12108", \
            "0.0820631, 0.091707, 0.102072, 0.11808, 0.14467, 0.206153, 0.358363, 1.12449" \
          );
        }
        cell_fall (delay_8x8_drive2) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.005675, 0.01135, 0.0227, 0.0454, 0.0908, 0.1816, 0.6");
          values ( \
            "0.0473502, 0.0565984, 0.0655335, 0.0812628, 0.110693, 0.16831, 0.282931, 0.810276", \
            "0.0514571, 0.0606804, 0.0696093, 0.0853462, 0.114789, 0.172413, 0.287037, 0.814384", \
            "0.0598861, 0.0690451, 0.0779518, 0.0937005, 0.123178, 0.180833, 0.295478, 0.822841", \
            "0.0765487, 0.0856563, 0.0945461, 0.110317, 0.139847, 0.197564, 0.312256, 0.83966", \
            "0.102141, 0.112233, 0.121655, 0.137773, 0.167329, 0.22498, 0.339661, 0.867075", \
            "0.14675, 0.159597, 0.170734, 0.188305, 0.218592, 0.276358, 0.391, 0.917812", \
            "0.201578, 0.218461, 0.233159, 0.254638, 0.28754, 0.345534, 0.459541, 0.986013", \
            "0.256528, 0.27816, 0.29809, 0.32766, 0.369548, 0.432949, 0.548034, 1.07404" \
          );
        }
        fall_transition (delay_8x8_drive2) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.005675, 0.01135, 0.0227, 0.0454, 0.0908, 0.1816, 0.6");
          values ( \
            "0.0142738, 0.0219628, 0.0310998, 0.0496139, 0.0875656, 0.164743, 0.319873, 1.0352", \
            "0.014274, 0.0219793, 0.0311101, 0.0496181, 0.087565, 0.164742, 0.319873, 1.0352", \
            "0.0143177, 0.0220434, 0.0311474, 0.0496427, 0.087571, 0.164743, 0.319874, 1.0352", \
            "0.0149335, 0.0224563, 0.0314244, 0.0497747, 0.0876154, 0.164755, 0.319878, 1.0352", \
            "0.0198846, 0.0264861, 0.0344189, 0.05158, 0.088329, 0.164865, 0.319897, 1.0352", \
            "0.0302817, 0.0371778, 0.0440179, 0.0591756, 0.0930084, 0.167314, 0.320868, 1.03521", \
            "0.0482567, 0.056018, 0.0631837, 0.0760902, 0.104831, 0.173432, 0.323939, 1.03646", \
            "0.0800631, 0.0891704, 0.0985062, 0.11282, 0.137805, 0.195672, 0.336144, 1.04083" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_drive2) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.005675, 0.01135, 0.0227, 0.0454, 0.0908, 0.1816, 0.6");
          values ( \
            "0.00664788, 0.00689861, 0.00712243, 0.00731888, 0.0074534, 0.00752638, 0.00756243, 0.00760397", \
            "0.00655712, 0.00680542, 0.00701489, 0.00721159, 0.00735357, 0.00743221, 0.00747019, 0.00748234", \
            "0.00645487, 0.00669483, 0.00686173, 0.00704738, 0.00719193, 0.00730034, 0.00730885, 0.00753675", \
            "0.00634543, 0.00651449, 0.00665845, 0.0068375, 0.00700835, 0.00708872, 0.00731463, 0.00737655", \
            "0.00644438, 0.006545, 0.00655871, 0.00674316, 0.00693638, 0.00710661, 0.00721384, 0.00731435", \
            "0.0071666, 0.00700658, 0.00706239, 0.00712121, 0.00726405, 0.00741684, 0.00756242, 0.00773359", \
            "0.00949738, 0.00901588, 0.00887209, 0.0088075, 0.00883387, 0.00892958, 0.0090665, 0.00927642", \
            "0.0160763, 0.0149878, 0.0144569, 0.0140892, 0.0138919, 0.0138283, 0.0138723, 0.014052" \
          );
        }
        fall_power (energy_8x8_drive2) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.005675, 0.01135, 0.0227, 0.0454, 0.0908, 0.1816, 0.6");
          values ( \
            "0.0103893, 0.0107067, 0.0109479, 0.0111456, 0.0112755, 0.0113476, 0.0113846, 0.0114257", \
            "0.0103085, 0.0106212, 0.0108481, 0.0110497, 0.0111872, 0.0112637, 0.0113026, 0.0113218", \
            "0.0101481, 0.0104902, 0.0106894, 0.0108919, 0.0110478, 0.011148, 0.0111762, 0.0113335", \
            "0.0101156, 0.0103192, 0.010489, 0.0106873, 0.0108718, 0.0109545, 0.0111801, 0.0112379", \
            "0.010195, 0.0103307, 0.0103972, 0.0105913, 0.0108011, 0.0109781, 0.0111204, 0.011217", \
            "0.010857, 0.0108442, 0.0108609, 0.0109816, 0.0111471, 0.0113536, 0.0115049, 0.0116427", \
            "0.013237, 0.0128216, 0.012689, 0.0126636, 0.0127244, 0.0128724, 0.0130321, 0.0132397", \
            "0.01987, 0.0188144, 0.0183054, 0.0179738, 0.0178074, 0.0177928, 0.0178768, 0.0180871" \
          );
        }
      }
    }
  }
  cell (spx_clkbuf_4) {
    area : 14.5152;
    cell_footprint : "clkbuf";
    is_clock_cell : true;
    cell_leakage_power : 313.426;
    leakage_power () {
      value : 363.952;
      when : "!A";
    }
    leakage_power () {
      value : 262.901;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00467834;
      rise_capacitance : 0.00468099;
      fall_capacitance : 0.00467568;
    }
    pin (X) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_8x8_drive4) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
          values ( \
            "0.0452048, 0.0551947, 0.0638193, 0.0794318, 0.109314, 0.168301, 0.285851, 0.835582", \
            "0.0495042, 0.0594776, 0.06809, 0.0837021, 0.113595, 0.172593, 0.290146, 0.839877", \
            "0.0583608, 0.0682881, 0.0768725, 0.0924695, 0.122388, 0.181417, 0.298993, 0.84874", \
            "0.0762781, 0.0861247, 0.0946591, 0.11023, 0.140157, 0.199233, 0.316858, 0.866647", \
            "0.105517, 0.116792, 0.125762, 0.141401, 0.171128, 0.230087, 0.347702, 0.897503", \
            "0.161867, 0.176691, 0.187791, 0.205044, 0.234992, 0.293547, 0.410679, 0.959995", \
            "0.246301, 0.265793, 0.280888, 0.302879, 0.335675, 0.393822, 0.510098, 1.0582", \
            "0.376667, 0.400669, 0.421039, 0.451641, 0.494848, 0.558496, 0.674409, 1.22096" \
          );
        }
        rise_transition (delay_8x8_drive4) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
          values ( \
            "0.0136698, 0.0222098, 0.0319132, 0.0522379, 0.0942296, 0.179267, 0.34974, 1.14808", \
            "0.0136697, 0.0222151, 0.0319192, 0.0522409, 0.0942302, 0.179268, 0.34974, 1.14808", \
            "0.0137176, 0.0222782, 0.031951, 0.0522629, 0.0942335, 0.17927, 0.349741, 1.14808", \
            "0.0143443, 0.0225913, 0.0321751, 0.0523608, 0.0942645, 0.179272, 0.349746, 1.14808", \
            "0.0195766, 0.0268932, 0.0349595, 0.0537425, 0.0946436, 0.179328, 0.349766, 1.14808", \
            "0.0318768, 0.0392484, 0.046088, 0.0617594, 0.0987693, 0.180908, 0.350277, 1.14809", \
            "0.0513958, 0.0599903, 0.0677344, 0.0812497, 0.111425, 0.186795, 0.352907, 1.1488", \
            "0.0864935, 0.0962191, 0.106148, 0.121794, 0.148255, 0.209737, 0.363586, 1.15233" \
          );
        }
        cell_fall (delay_8x8_drive4) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
          values ( \
            "0.0486526, 0.0591623, 0.0679457, 0.0831393, 0.111133, 0.165544, 0.273587, 0.778345", \
            "0.0527588, 0.0632446, 0.0720215, 0.0872204, 0.115224, 0.169641, 0.277687, 0.782446", \
            "0.0612248, 0.0716503, 0.0804032, 0.0956077, 0.123639, 0.178081, 0.286143, 0.790916", \
            "0.0782226, 0.0885554, 0.0972874, 0.112506, 0.140582, 0.195078, 0.303185, 0.807994", \
            "0.105404, 0.116853, 0.126041, 0.141562, 0.16962, 0.224057, 0.332187, 0.837002", \
            "0.154291, 0.168683, 0.179641, 0.196751, 0.225688, 0.280191, 0.38812, 0.892226", \
            "0.217819, 0.236444, 0.250865, 0.272006, 0.303808, 0.358719, 0.465945, 0.969397", \
            "0.292658, 0.31575, 0.335042, 0.363932, 0.404854, 0.465665, 0.573787, 1.07618" \
          );
        }
        fall_transition (delay_8x8_drive4) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
          values ( \
            "0.0144423, 0.0225929, 0.031176, 0.048491, 0.0839926, 0.156447, 0.302425, 0.986646", \
            "0.014448, 0.0226021, 0.0311841, 0.0484956, 0.0839932, 0.156447, 0.302425, 0.986645", \
            "0.0144848, 0.0226577, 0.0312346, 0.0485181, 0.0839985, 0.156449, 0.302426, 0.986646", \
            "0.0149497, 0.0230129, 0.0314597, 0.0486142, 0.0840397, 0.156462, 0.302427, 0.986647", \
            "0.0196682, 0.0269453, 0.0343103, 0.0504788, 0.0847372, 0.156566, 0.302437, 0.986649", \
            "0.0317137, 0.0387195, 0.0450426, 0.0589906, 0.0899667, 0.159385, 0.30349, 0.986658", \
            "0.0511732, 0.058896, 0.0657497, 0.0778113, 0.103791, 0.166852, 0.307244, 0.987986", \
            "0.0861395, 0.0948081, 0.10327, 0.116682, 0.139582, 0.191713, 0.32088, 0.992819" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_drive4) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
          values ( \
            "0.0121917, 0.012817, 0.0132402, 0.0135978, 0.0138732, 0.0140244, 0.014099, 0.0141822", \
            "0.0120508, 0.0126477, 0.013049, 0.0134228, 0.0137129, 0.0138745, 0.013953, 0.0139781", \
            "0.011786, 0.0123798, 0.012729, 0.0131094, 0.0134285, 0.0136504, 0.0136792, 0.0141088", \
            "0.0116893, 0.0121107, 0.0123779, 0.0126973, 0.0131182, 0.0132659, 0.0136673, 0.0137953", \
            "0.0119103, 0.0121017, 0.0122695, 0.0125503, 0.0129008, 0.0132154, 0.0134726, 0.0136787", \
            "0.0133479, 0.0129121, 0.0130102, 0.0131144, 0.013392, 0.0136941, 0.0139904, 0.0143467", \
            "0.0178207, 0.0164446, 0.0161181, 0.0159485, 0.0159796, 0.0161549, 0.0164247, 0.016848", \
            "0.0298705, 0.0270313, 0.0257947, 0.0249374, 0.024479, 0.0243065, 0.0243712, 0.0247175" \
          );
        }
        fall_power (energy_8x8_drive4) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
          values ( \
            "0.018821, 0.0195363, 0.0199842, 0.0203538, 0.0206235, 0.0207753, 0.0208543, 0.0209415", \
            "0.0186849, 0.0193634, 0.0197949, 0.0201894, 0.0204709, 0.02063, 0.0207117, 0.0207549", \
            "0.0186238, 0.019122, 0.0195061, 0.0199134, 0.0202302, 0.0204282, 0.0205009, 0.0207445", \
            "0.0183737, 0.0189466, 0.0192067, 0.0193922, 0.0200085, 0.0199381, 0.0206112, 0.0207142", \
            "0.0186436, 0.0188003, 0.0191221, 0.0194617, 0.0197482, 0.0201751, 0.0203539, 0.0205418", \
            "0.0200634, 0.0197083, 0.0197342, 0.0199482, 0.0202527, 0.0206627, 0.0209603, 0.0212353", \
            "0.0246698, 0.0232545, 0.0228861, 0.0227768, 0.0228536, 0.0231264, 0.0234315, 0.0238355", \
            "0.0367815, 0.0339263, 0.0326334, 0.0317807, 0.0313463, 0.031264, 0.0313953, 0.0317847" \
          );
        }
      }
    }
  }
  cell (spx_inv_1) {
    area : 5.4432;
    cell_footprint : "inv";
    cell_leakage_power : 58.2597;
    leakage_power () {
      value : 37.9477;
      when : "!A";
    }
    leakage_power () {
      value : 78.5717;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00315906;
      rise_capacitance : 0.00315887;
      fall_capacitance : 0.00315926;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_8x8_drive1) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.002875, 0.00575, 0.0115, 0.023, 0.046, 0.092, 0.3");
          values ( \
            "0.0162957, 0.0219815, 0.0304094, 0.0469131, 0.0795908, 0.144701, 0.27477, 0.862694", \
            "0.0203668, 0.0259892, 0.0344407, 0.0510279, 0.0837994, 0.14898, 0.279093, 0.86705", \
            "0.0279842, 0.0344717, 0.04284, 0.0594288, 0.0922752, 0.157549, 0.287732, 0.875752", \
            "0.037933, 0.0478408, 0.0592898, 0.0766285, 0.109446, 0.174772, 0.305038, 0.893157", \
            "0.0504392, 0.0652266, 0.082502, 0.107969, 0.144212, 0.209487, 0.339773, 0.927982", \
            "0.0715639, 0.0952011, 0.123782, 0.167009, 0.228679, 0.313429, 0.444634, 1.03275", \
            "0.0975613, 0.133887, 0.178531, 0.248063, 0.350974, 0.495819, 0.692448, 1.29543", \
            "0.125159, 0.179372, 0.246912, 0.353986, 0.516562, 0.754268, 1.08857, 1.95036" \
          );
        }
        rise_transition (delay_8x8_drive1) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.002875, 0.00575, 0.0115, 0.023, 0.046, 0.092, 0.3");
          values ( \
            "0.0120499, 0.0197362, 0.0315285, 0.0551174, 0.102302, 0.196678, 0.385436, 1.23894", \
            "0.0124702, 0.019732, 0.0315281, 0.0551177, 0.102301, 0.196678, 0.385436, 1.23894", \
            "0.0169976, 0.0223448, 0.0323494, 0.0551209, 0.102302, 0.196675, 0.385433, 1.23894", \
            "0.0265156, 0.0325625, 0.0399966, 0.0585061, 0.102377, 0.196686, 0.385423, 1.23894", \
            "0.040517, 0.049648, 0.0601809, 0.0759866, 0.111249, 0.197288, 0.385451, 1.23892", \
            "0.0703052, 0.0859466, 0.104202, 0.130801, 0.168685, 0.232706, 0.392995, 1.23891", \
            "0.124372, 0.149491, 0.179564, 0.225311, 0.290425, 0.379182, 0.507237, 1.24315", \
            "0.231901, 0.269889, 0.317373, 0.391268, 0.500393, 0.654035, 0.860953, 1.46819" \
          );
        }
        cell_fall (delay_8x8_drive1) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.002875, 0.00575, 0.0115, 0.023, 0.046, 0.092, 0.3");
          values ( \
            "0.0139513, 0.0181631, 0.0243855, 0.0365975, 0.0608217, 0.109135, 0.205682, 0.642133", \
            "0.0182618, 0.0224693, 0.0287369, 0.0410186, 0.065303, 0.113656, 0.210227, 0.646696", \
            "0.0255636, 0.031143, 0.0376334, 0.0499451, 0.0742925, 0.122702, 0.219309, 0.655809", \
            "0.0353867, 0.0439207, 0.0537215, 0.0680596, 0.0923975, 0.140847, 0.237496, 0.674036", \
            "0.0482808, 0.0612766, 0.0762237, 0.0981158, 0.128755, 0.17732, 0.27397, 0.710516", \
            "0.07093, 0.0925504, 0.118005, 0.156075, 0.209588, 0.282185, 0.38395, 0.820209", \
            "0.101048, 0.135153, 0.176453, 0.239731, 0.331385, 0.457989, 0.627332, 1.09539", \
            "0.138505, 0.19054, 0.254775, 0.355222, 0.504913, 0.71893, 1.01337, 1.75544" \
          );
        }
        fall_transition (delay_8x8_drive1) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.002875, 0.00575, 0.0115, 0.023, 0.046, 0.092, 0.3");
          values ( \
            "0.0083724, 0.013689, 0.0218564, 0.038191, 0.0708668, 0.136218, 0.266934, 0.85799", \
            "0.00910842, 0.0137801, 0.0218564, 0.0381905, 0.0708663, 0.136217, 0.266933, 0.85799", \
            "0.0137634, 0.0170168, 0.0233298, 0.0382617, 0.0708714, 0.136225, 0.266931, 0.857989", \
            "0.0220502, 0.026609, 0.0319441, 0.0431554, 0.0716627, 0.136229, 0.266944, 0.857985", \
            "0.0353883, 0.0424065, 0.0502423, 0.0621345, 0.0833315, 0.138656, 0.26697, 0.857988", \
            "0.064636, 0.0773584, 0.0915801, 0.111904, 0.140385, 0.181671, 0.281759, 0.857999", \
            "0.118865, 0.140462, 0.165674, 0.202376, 0.252992, 0.320253, 0.411808, 0.874687", \
            "0.227625, 0.262514, 0.30442, 0.367646, 0.457216, 0.578345, 0.736629, 1.14769" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_drive1) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.002875, 0.00575, 0.0115, 0.023, 0.046, 0.092, 0.3");
          values ( \
            "0.0039575, 0.0040615, 0.00414216, 0.0042093, 0.0042538, 0.00428, 0.00429391, 0.00430844", \
            "0.00385509, 0.0039501, 0.00404105, 0.00413473, 0.00420731, 0.0042541, 0.00428118, 0.00429925", \
            "0.0038262, 0.00384064, 0.00394855, 0.00404942, 0.00415165, 0.00422911, 0.00427688, 0.00431505", \
            "0.00383652, 0.00383612, 0.00387022, 0.00394734, 0.00404235, 0.00413893, 0.00421155, 0.00427937", \
            "0.00401009, 0.00399372, 0.00394853, 0.00396043, 0.00397613, 0.00405462, 0.00414131, 0.00423837", \
            "0.0048072, 0.00467488, 0.00453685, 0.00437499, 0.00424041, 0.00415033, 0.00414006, 0.00421068", \
            "0.00719485, 0.00687826, 0.00653443, 0.00609183, 0.00560762, 0.00513375, 0.00474028, 0.00439021", \
            "0.0137419, 0.0131814, 0.0125111, 0.0115547, 0.010365, 0.00904099, 0.00770287, 0.00581579" \
          );
        }
        fall_power (energy_8x8_drive1) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.002875, 0.00575, 0.0115, 0.023, 0.046, 0.092, 0.3");
          values ( \
            "-0.000406181, -0.000309502, -0.000241833, -0.000191129, -0.000158914, -0.000140519, -0.000130829, -0.000119627", \
            "-0.000520346, -0.000415421, -0.000328584, -0.000249912, -0.000194184, -0.000160401, -0.000141743, -0.000130611", \
            "-0.000575581, -0.000550849, -0.000410559, -0.000314511, -0.000229475, -0.000169343, -0.000132737, -0.000107115", \
            "-0.000598666, -0.000557728, -0.000512341, -0.000425539, -0.000326665, -0.000242792, -0.000186166, -0.000137715", \
            "-0.000422237, -0.000465269, -0.000458519, -0.000449107, -0.000381498, -0.000297105, -0.000225826, -0.000163533", \
            "0.000345458, 0.000193271, 6.10281e-05, -7.20454e-05, -0.000181062, -0.000229742, -0.000218438, -0.000167132", \
            "0.00271814, 0.00238093, 0.00202595, 0.00158279, 0.00109945, 0.000651083, 0.000306726, 9.33896e-06", \
            "0.00925851, 0.00867426, 0.00798723, 0.00700457, 0.00576371, 0.00440335, 0.00308294, 0.00133002" \
          );
        }
      }
    }
  }
  cell (spx_inv_4) {
    area : 10.8864;
    cell_footprint : "inv";
    cell_leakage_power : 233.039;
    leakage_power () {
      value : 151.791;
      when : "!A";
    }
    leakage_power () {
      value : 314.287;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.011911;
      rise_capacitance : 0.0119181;
      fall_capacitance : 0.0119038;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.001;
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_8x8_drive4) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
          values ( \
            "0.0123522, 0.0202695, 0.0285229, 0.0446491, 0.0765514, 0.140107, 0.267066, 0.861208", \
            "0.0165727, 0.0242961, 0.0325618, 0.0487668, 0.0807621, 0.144388, 0.27139, 0.865565", \
            "0.0221586, 0.0327613, 0.0409833, 0.0571794, 0.089244, 0.15296, 0.280031, 0.874267", \
            "0.0292265, 0.0452158, 0.0570266, 0.0743965, 0.106431, 0.170194, 0.297343, 0.89167", \
            "0.0378329, 0.061399, 0.0791555, 0.104986, 0.141219, 0.20493, 0.332088, 0.926506", \
            "0.0519905, 0.0890058, 0.118267, 0.162096, 0.223944, 0.308424, 0.436964, 1.03129", \
            "0.0681227, 0.124437, 0.169989, 0.240077, 0.343046, 0.487371, 0.682774, 1.29399", \
            "0.0823413, 0.165344, 0.234012, 0.341681, 0.503934, 0.740245, 1.07207, 1.94881" \
          );
        }
        rise_transition (delay_8x8_drive4) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
          values ( \
            "0.00714135, 0.017611, 0.029119, 0.0521439, 0.0981995, 0.190318, 0.374563, 1.2371", \
            "0.00865076, 0.0176109, 0.0291155, 0.052144, 0.0982002, 0.190318, 0.374563, 1.2371", \
            "0.0138188, 0.0207976, 0.0302221, 0.0521514, 0.098204, 0.190318, 0.374559, 1.2371", \
            "0.021372, 0.0310247, 0.0384589, 0.0560151, 0.0983898, 0.190327, 0.374555, 1.23709", \
            "0.0328988, 0.0474345, 0.0582548, 0.0742631, 0.107915, 0.19115, 0.37458, 1.23708", \
            "0.0576804, 0.0820177, 0.100754, 0.128, 0.165841, 0.227989, 0.383089, 1.23705", \
            "0.104082, 0.143062, 0.173962, 0.220267, 0.285618, 0.37416, 0.499975, 1.24137", \
            "0.202545, 0.260083, 0.308476, 0.383002, 0.492177, 0.645319, 0.851027, 1.46687" \
          );
        }
        cell_fall (delay_8x8_drive4) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
          values ( \
            "0.0109658, 0.0168701, 0.0229682, 0.0348999, 0.0585498, 0.105708, 0.199948, 0.641014", \
            "0.0150503, 0.021182, 0.0273214, 0.039322, 0.0630316, 0.110231, 0.204493, 0.645578", \
            "0.0205483, 0.0296092, 0.036235, 0.048255, 0.0720255, 0.119278, 0.213576, 0.654691", \
            "0.0277863, 0.0416647, 0.0517995, 0.06637, 0.0901474, 0.137431, 0.231764, 0.67292", \
            "0.0369379, 0.057785, 0.0733301, 0.0955897, 0.126333, 0.173923, 0.26824, 0.709401", \
            "0.0528663, 0.0868447, 0.113158, 0.151759, 0.205472, 0.277888, 0.378245, 0.819099", \
            "0.073089, 0.126263, 0.168545, 0.232517, 0.324333, 0.450643, 0.619034, 1.0943", \
            "0.0969909, 0.177019, 0.242477, 0.343686, 0.493343, 0.706411, 0.998946, 1.75411" \
          );
        }
        fall_transition (delay_8x8_drive4) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
          values ( \
            "0.00497165, 0.0122202, 0.0201872, 0.036132, 0.0680266, 0.131815, 0.259405, 0.856714", \
            "0.00676067, 0.0124609, 0.0201878, 0.036131, 0.0680257, 0.131815, 0.259405, 0.856714", \
            "0.0111857, 0.0161162, 0.0219869, 0.0363189, 0.0680271, 0.131823, 0.259403, 0.856712", \
            "0.018257, 0.025587, 0.03105, 0.041634, 0.0690116, 0.131835, 0.259416, 0.856709", \
            "0.0293752, 0.0406343, 0.0488702, 0.0607746, 0.0812375, 0.134673, 0.25942, 0.856706", \
            "0.0539006, 0.074235, 0.0889412, 0.109916, 0.138344, 0.178969, 0.275351, 0.85673", \
            "0.100886, 0.135262, 0.16115, 0.198524, 0.249389, 0.316587, 0.407386, 0.87354", \
            "0.200107, 0.253792, 0.296764, 0.36077, 0.450695, 0.571606, 0.729161, 1.14694" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_drive4) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
          values ( \
            "0.0135002, 0.0144082, 0.0149554, 0.0148806, 0.0150682, 0.0151734, 0.0152293, 0.0152922", \
            "0.0132403, 0.0139014, 0.0143776, 0.0145929, 0.0148845, 0.0150705, 0.0151771, 0.015253", \
            "0.0132272, 0.0134774, 0.0137912, 0.0141738, 0.0145548, 0.0148877, 0.014989, 0.0153188", \
            "0.0134706, 0.0135909, 0.0136496, 0.0138088, 0.0142548, 0.0145597, 0.0149348, 0.0151759", \
            "0.0144701, 0.014124, 0.0140738, 0.0140021, 0.014007, 0.0143958, 0.0146619, 0.0150119", \
            "0.0180289, 0.0169885, 0.0163451, 0.0157526, 0.0151539, 0.0148306, 0.0147392, 0.0149157", \
            "0.0281211, 0.0259922, 0.0245083, 0.022726, 0.0207193, 0.0188125, 0.0171878, 0.0156603", \
            "0.0549961, 0.0514664, 0.0486777, 0.0448058, 0.0399538, 0.0346151, 0.0292018, 0.0214011" \
          );
        }
        fall_power (energy_8x8_drive4) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
          values ( \
            "-0.00295098, -0.00196809, -0.00147686, -0.00166913, -0.0015318, -0.0014582, -0.00142009, -0.00137508", \
            "-0.00330028, -0.00248804, -0.00201672, -0.0018956, -0.00167184, -0.00153664, -0.00146323, -0.00141862", \
            "-0.00343531, -0.0030321, -0.00265154, -0.00226104, -0.00193204, -0.00166501, -0.00162749, -0.00132344", \
            "-0.0031952, -0.00314133, -0.0029092, -0.00257143, -0.00218814, -0.00189203, -0.00161117, -0.00144442", \
            "-0.00236116, -0.00261175, -0.00270655, -0.00264019, -0.00237155, -0.00210597, -0.00179957, -0.00154261", \
            "0.00118232, 0.000130656, -0.00042643, -0.00105811, -0.00151784, -0.00177339, -0.00176072, -0.00154567", \
            "0.0112641, 0.00907496, 0.00759194, 0.00571027, 0.00372529, 0.00185746, 0.000435171, -0.000818317", \
            "0.0381353, 0.0345171, 0.0316925, 0.02765, 0.0226087, 0.0170784, 0.0117316, 0.00449838" \
          );
        }
      }
    }
  }
}
