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
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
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
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0509709, 0.115015, 0.155032, 0.220986, 0.331279, 0.515014, 0.821188", \
            "0.0853427, 0.149281, 0.189358, 0.255371, 0.365715, 0.549482, 0.855676", \
            "0.11231, 0.178276, 0.218262, 0.284227, 0.394548, 0.578316, 0.884512", \
            "0.151346, 0.222127, 0.262008, 0.327768, 0.437876, 0.621525, 0.927652", \
            "0.205828, 0.285827, 0.325445, 0.390936, 0.500881, 0.684217, 0.990061", \
            "0.282629, 0.378114, 0.418317, 0.48331, 0.59273, 0.775747, 1.08138", \
            "0.393326, 0.512472, 0.557088, 0.623157, 0.732542, 0.915337, 1.22043" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0143355, 0.0954816, 0.153097, 0.248651, 0.408737, 0.67558, 1.12034", \
            "0.0158824, 0.0955172, 0.153115, 0.24866, 0.408745, 0.675582, 1.12034", \
            "0.0207113, 0.0960768, 0.15324, 0.248694, 0.40875, 0.675596, 1.12035", \
            "0.029109, 0.0984987, 0.154386, 0.249188, 0.408899, 0.675601, 1.12035", \
            "0.0397955, 0.104164, 0.15762, 0.250962, 0.409965, 0.676169, 1.12045", \
            "0.0562517, 0.117678, 0.165697, 0.255097, 0.412283, 0.67782, 1.12155", \
            "0.0820631, 0.146349, 0.187251, 0.268438, 0.419812, 0.682436, 1.12449" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0508758, 0.115999, 0.155635, 0.220848, 0.329835, 0.511352, 0.813802", \
            "0.0828387, 0.148067, 0.187783, 0.253065, 0.362097, 0.543647, 0.846119", \
            "0.105664, 0.17315, 0.212773, 0.278075, 0.387025, 0.568569, 0.871042", \
            "0.136287, 0.208113, 0.247903, 0.313121, 0.421893, 0.603291, 0.905678", \
            "0.174036, 0.253624, 0.293334, 0.358379, 0.467307, 0.648532, 0.950538", \
            "0.216249, 0.309676, 0.35017, 0.414965, 0.523336, 0.704336, 1.00647", \
            "0.256528, 0.371753, 0.416153, 0.482461, 0.591349, 0.772437, 1.07404" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0142668, 0.0899301, 0.142917, 0.231001, 0.378677, 0.624861, 1.0352", \
            "0.0157491, 0.0900187, 0.14295, 0.231013, 0.378681, 0.624864, 1.0352", \
            "0.0202042, 0.0908539, 0.143233, 0.231057, 0.378702, 0.624862, 1.0352", \
            "0.0273782, 0.0939867, 0.145124, 0.232006, 0.379038, 0.624892, 1.03521", \
            "0.0380655, 0.0996525, 0.148599, 0.234229, 0.380676, 0.6259, 1.0355", \
            "0.0546476, 0.112244, 0.156928, 0.238987, 0.383391, 0.628144, 1.03713", \
            "0.0800631, 0.139251, 0.178007, 0.253375, 0.392596, 0.633773, 1.04083" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00656747, 0.00737063, 0.00743091, 0.00746595, 0.00748613, 0.00749777, 0.00750437", \
            "0.00640597, 0.00698313, 0.00709154, 0.00713973, 0.00734894, 0.00733064, 0.00745921", \
            "0.00646597, 0.00694564, 0.00706647, 0.00716404, 0.00725179, 0.00729518, 0.00732978", \
            "0.00687174, 0.00714151, 0.00725829, 0.0073675, 0.0074767, 0.00754677, 0.00759307", \
            "0.0080226, 0.00782111, 0.00793294, 0.00803622, 0.00814686, 0.00823498, 0.00829994", \
            "0.0106012, 0.00964704, 0.00970165, 0.00977717, 0.00987779, 0.00997147, 0.010051", \
            "0.0160763, 0.0138844, 0.0138359, 0.0138412, 0.0138978, 0.013974, 0.014052" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0103185, 0.0112033, 0.0112619, 0.0112975, 0.011319, 0.0113318, 0.0113394", \
            "0.0102281, 0.01087, 0.0109824, 0.0110463, 0.0111649, 0.0111751, 0.011241", \
            "0.0102309, 0.0108621, 0.0109961, 0.011098, 0.0111523, 0.0112089, 0.0112355", \
            "0.0106771, 0.011041, 0.0111459, 0.0113055, 0.0113687, 0.0114403, 0.0114909", \
            "0.0117757, 0.0117215, 0.0118321, 0.0119767, 0.0120761, 0.0121672, 0.0122337", \
            "0.0143627, 0.0135526, 0.0136211, 0.01374, 0.0138446, 0.0139494, 0.0140318", \
            "0.01987, 0.0178075, 0.0177771, 0.0178259, 0.0179017, 0.0179971, 0.0180871" \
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
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0488969, 0.115498, 0.156513, 0.224112, 0.337153, 0.525466, 0.839269", \
            "0.0832911, 0.149728, 0.190802, 0.258469, 0.371561, 0.55991, 0.873733", \
            "0.109836, 0.178319, 0.21928, 0.28688, 0.399959, 0.5883, 0.902122", \
            "0.147876, 0.221389, 0.262206, 0.329534, 0.442378, 0.630583, 0.944333", \
            "0.200965, 0.28351, 0.323946, 0.390964, 0.503551, 0.691372, 1.00481", \
            "0.274164, 0.372171, 0.412937, 0.479327, 0.591271, 0.778689, 1.09179", \
            "0.376667, 0.497933, 0.542894, 0.60992, 0.721522, 0.908521, 1.22096" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0136616, 0.0978148, 0.156884, 0.254809, 0.418856, 0.692305, 1.14808", \
            "0.0152447, 0.09787, 0.156896, 0.254816, 0.418863, 0.692307, 1.14808", \
            "0.0209549, 0.0983661, 0.156981, 0.254837, 0.418881, 0.692316, 1.14809", \
            "0.0282506, 0.100809, 0.158221, 0.255396, 0.419011, 0.692331, 1.14808", \
            "0.0403756, 0.10662, 0.161447, 0.257179, 0.420095, 0.692882, 1.14817", \
            "0.0582488, 0.120405, 0.169768, 0.261466, 0.422564, 0.694599, 1.14926", \
            "0.0864935, 0.150584, 0.192063, 0.275045, 0.430237, 0.699372, 1.15233" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.052177, 0.116969, 0.154819, 0.216992, 0.320839, 0.493759, 0.781864", \
            "0.0848271, 0.149595, 0.18751, 0.249745, 0.353636, 0.526585, 0.814709", \
            "0.109334, 0.176283, 0.214108, 0.2763, 0.380161, 0.553105, 0.841227", \
            "0.142712, 0.214461, 0.252406, 0.314499, 0.418074, 0.59084, 0.878859", \
            "0.185168, 0.265234, 0.303172, 0.365066, 0.468693, 0.641159, 0.928765", \
            "0.23615, 0.330093, 0.368977, 0.43059, 0.533578, 0.70578, 0.99333", \
            "0.292658, 0.407793, 0.450799, 0.514014, 0.617248, 0.789259, 1.07618" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0144476, 0.0870314, 0.137324, 0.221096, 0.361654, 0.596011, 0.986646", \
            "0.0159068, 0.0871243, 0.137357, 0.22111, 0.361662, 0.596013, 0.986647", \
            "0.0210343, 0.0880192, 0.137631, 0.22116, 0.361671, 0.596024, 0.98665", \
            "0.0289855, 0.0914052, 0.139752, 0.222211, 0.362038, 0.596042, 0.986656", \
            "0.0402958, 0.0982297, 0.14407, 0.224963, 0.363825, 0.597117, 0.98696", \
            "0.0581804, 0.112335, 0.15365, 0.230499, 0.367082, 0.599642, 0.988753", \
            "0.0861395, 0.141597, 0.176761, 0.24641, 0.377131, 0.605739, 0.992819" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0120672, 0.0137467, 0.013869, 0.013942, 0.0139835, 0.0140069, 0.0140249", \
            "0.0116814, 0.0130229, 0.0132445, 0.0133607, 0.0137073, 0.0136973, 0.013905", \
            "0.0119796, 0.012923, 0.0131684, 0.0133694, 0.013542, 0.013636, 0.0137087", \
            "0.0127764, 0.0132017, 0.0134322, 0.0136598, 0.0138733, 0.014018, 0.0141074", \
            "0.0150443, 0.0142974, 0.0145131, 0.014722, 0.0149422, 0.0151231, 0.0152545", \
            "0.0198805, 0.017336, 0.0174295, 0.0175746, 0.0177733, 0.0179609, 0.018119", \
            "0.0298705, 0.0244555, 0.0243279, 0.0243186, 0.0244183, 0.0245636, 0.0247175" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0187015, 0.0205036, 0.0206243, 0.0206983, 0.0207433, 0.0207701, 0.0207861", \
            "0.0183883, 0.0198957, 0.0201059, 0.0202312, 0.0204766, 0.0204955, 0.0206272", \
            "0.0186781, 0.0198551, 0.0201149, 0.0203212, 0.0204238, 0.0205325, 0.0205855", \
            "0.0195617, 0.0201158, 0.0203231, 0.0206256, 0.020756, 0.0208946, 0.020992", \
            "0.0218294, 0.0212121, 0.0214254, 0.0216979, 0.0218901, 0.022068, 0.0221936", \
            "0.0267603, 0.0242395, 0.0243589, 0.024574, 0.0247719, 0.0249709, 0.0251282", \
            "0.0367815, 0.0313443, 0.0312468, 0.0313121, 0.0314433, 0.0316175, 0.0317847" \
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
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0197785, 0.0843447, 0.128565, 0.20157, 0.323724, 0.527257, 0.866441", \
            "0.0410685, 0.117766, 0.162095, 0.235228, 0.357506, 0.561129, 0.90038", \
            "0.0521768, 0.151458, 0.195751, 0.268864, 0.391143, 0.5948, 0.934081", \
            "0.0665363, 0.209369, 0.263191, 0.336757, 0.458963, 0.662595, 1.00191", \
            "0.0843861, 0.288975, 0.368614, 0.46762, 0.595377, 0.798893, 1.13805", \
            "0.104719, 0.392216, 0.509586, 0.657096, 0.841907, 1.07164, 1.4108", \
            "0.125159, 0.521461, 0.689684, 0.906166, 1.18189, 1.52526, 1.95036" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012296, 0.103942, 0.167954, 0.273823, 0.45109, 0.746534, 1.23894", \
            "0.0297174, 0.104774, 0.167975, 0.273825, 0.45108, 0.746522, 1.23893", \
            "0.0427676, 0.115114, 0.171019, 0.273849, 0.451086, 0.746527, 1.23892", \
            "0.0626612, 0.151617, 0.195984, 0.28416, 0.451448, 0.746521, 1.2389", \
            "0.0939057, 0.224336, 0.273371, 0.34325, 0.482407, 0.750983, 1.23891", \
            "0.144788, 0.335642, 0.408401, 0.49876, 0.617122, 0.834053, 1.26197", \
            "0.231901, 0.503621, 0.612982, 0.748957, 0.918025, 1.13118, 1.46819" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0176467, 0.0655175, 0.0983192, 0.152498, 0.24317, 0.39426, 0.646058", \
            "0.0385766, 0.1008, 0.133667, 0.18792, 0.278648, 0.429778, 0.681603", \
            "0.0500426, 0.135639, 0.16902, 0.223227, 0.313946, 0.465082, 0.716906", \
            "0.0654601, 0.190771, 0.236709, 0.294507, 0.385073, 0.536127, 0.787914", \
            "0.0854334, 0.268576, 0.337566, 0.422513, 0.52818, 0.678959, 0.930491", \
            "0.109901, 0.373246, 0.476712, 0.605134, 0.764302, 0.960091, 1.21637", \
            "0.138505, 0.509385, 0.661264, 0.853433, 1.09469, 1.39158, 1.75544" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00889385, 0.0720027, 0.116326, 0.18964, 0.312399, 0.516996, 0.85799", \
            "0.0251464, 0.0741633, 0.116362, 0.189652, 0.312407, 0.516995, 0.857983", \
            "0.0373376, 0.0870027, 0.122397, 0.190187, 0.312434, 0.517018, 0.857984", \
            "0.0569044, 0.124911, 0.152072, 0.206556, 0.315594, 0.51702, 0.858014", \
            "0.0881551, 0.190967, 0.227615, 0.274259, 0.357937, 0.530459, 0.857999", \
            "0.139663, 0.295759, 0.351485, 0.419502, 0.505456, 0.634175, 0.904007", \
            "0.227625, 0.45985, 0.546375, 0.651429, 0.779664, 0.938036, 1.14769" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0038648, 0.00421517, 0.00424946, 0.00427234, 0.0042874, 0.00429569, 0.0043015", \
            "0.00385223, 0.00401928, 0.0040914, 0.00415095, 0.00422125, 0.00424937, 0.00427993", \
            "0.00407329, 0.00400085, 0.0040506, 0.00411398, 0.00415681, 0.00421241, 0.00424731", \
            "0.00455085, 0.00415057, 0.00409058, 0.00411735, 0.00412802, 0.00417085, 0.00420958", \
            "0.00572794, 0.00472214, 0.00452282, 0.00438963, 0.00428776, 0.00425013, 0.00424747", \
            "0.008305, 0.00633854, 0.00586016, 0.00542638, 0.00503622, 0.00474637, 0.00455383", \
            "0.0137419, 0.0103398, 0.00936232, 0.00837747, 0.00740655, 0.00653432, 0.00581579" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000509116, -0.00018875, -0.000163979, -0.000147938, -0.000137926, -0.000131803, -0.000128105", \
            "-0.00056205, -0.000345465, -0.000279488, -0.000229408, -0.000177607, -0.00015752, -0.00013356", \
            "-0.0003973, -0.000385087, -0.00032936, -0.000275181, -0.000219662, -0.000187057, -0.000158566", \
            "9.81943e-05, -0.000284786, -0.000282061, -0.000267162, -0.000225233, -0.000192793, -0.000169226", \
            "0.00125885, 0.000239204, 8.52493e-05, -3.30022e-05, -9.12953e-05, -0.000118749, -0.000128003", \
            "0.00382573, 0.00179036, 0.00133555, 0.000917344, 0.000581332, 0.000330438, 0.000161121", \
            "0.00925851, 0.00572677, 0.00472947, 0.0037329, 0.00279931, 0.001984, 0.00133002" \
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
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0159853, 0.0828685, 0.127086, 0.200089, 0.322241, 0.525772, 0.864955", \
            "0.0314114, 0.116322, 0.160643, 0.233768, 0.356033, 0.559653, 0.898896", \
            "0.0390039, 0.150011, 0.194308, 0.267414, 0.389682, 0.593329, 0.932603", \
            "0.0486807, 0.207386, 0.261679, 0.335326, 0.457525, 0.661127, 1.00044", \
            "0.0601797, 0.286125, 0.366429, 0.465952, 0.593951, 0.797454, 1.1366", \
            "0.0722268, 0.388126, 0.506424, 0.654682, 0.840065, 1.0702, 1.40936", \
            "0.0823413, 0.515778, 0.68518, 0.902646, 1.17921, 1.52322, 1.94881" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00830331, 0.102098, 0.166108, 0.271977, 0.449244, 0.744689, 1.2371", \
            "0.0239228, 0.103019, 0.166114, 0.271982, 0.449238, 0.744679, 1.23709", \
            "0.0347823, 0.113619, 0.169356, 0.272004, 0.449257, 0.744677, 1.23708", \
            "0.0509037, 0.150521, 0.194675, 0.282534, 0.449643, 0.744695, 1.23706", \
            "0.0775514, 0.222706, 0.272204, 0.34203, 0.480885, 0.749232, 1.23706", \
            "0.122227, 0.333218, 0.40657, 0.49741, 0.615966, 0.832621, 1.26029", \
            "0.202545, 0.500021, 0.610225, 0.746911, 0.916551, 1.13007, 1.46687" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0145637, 0.0644041, 0.0972041, 0.151382, 0.242053, 0.393142, 0.644939", \
            "0.0301117, 0.0997052, 0.132576, 0.186813, 0.277537, 0.428663, 0.680487", \
            "0.038232, 0.134437, 0.167937, 0.222127, 0.312847, 0.463967, 0.71579", \
            "0.0490283, 0.189038, 0.235404, 0.293428, 0.383983, 0.535027, 0.7868", \
            "0.0627262, 0.266068, 0.335669, 0.421071, 0.527079, 0.677875, 0.929394", \
            "0.0788232, 0.369547, 0.473924, 0.603026, 0.762711, 0.958883, 1.21529", \
            "0.0969909, 0.504145, 0.657194, 0.850307, 1.09233, 1.38982, 1.75411" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00643125, 0.0707251, 0.115049, 0.188364, 0.311123, 0.51572, 0.856714", \
            "0.0207371, 0.0730517, 0.115076, 0.188385, 0.311135, 0.515715, 0.856706", \
            "0.0309909, 0.0861492, 0.121307, 0.188964, 0.311142, 0.515741, 0.856713", \
            "0.047212, 0.124119, 0.151279, 0.205604, 0.314424, 0.515757, 0.856739", \
            "0.0740407, 0.18984, 0.226716, 0.273601, 0.357059, 0.529323, 0.856733", \
            "0.119325, 0.293931, 0.350213, 0.41859, 0.504744, 0.633361, 0.902953", \
            "0.200107, 0.456977, 0.544283, 0.649952, 0.778599, 0.937252, 1.14694" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0132627, 0.0149229, 0.0150572, 0.015147, 0.0152032, 0.0152387, 0.015262", \
            "0.0136491, 0.0141758, 0.0144519, 0.0146806, 0.0149553, 0.0150607, 0.015183", \
            "0.0146518, 0.01412, 0.0143063, 0.014547, 0.0147085, 0.0149199, 0.0150501", \
            "0.0169023, 0.0147451, 0.0144962, 0.0145813, 0.0146121, 0.0147674, 0.0149113", \
            "0.0219681, 0.0170705, 0.016252, 0.015696, 0.0152716, 0.0151074, 0.0150797", \
            "0.0327256, 0.0235838, 0.0216368, 0.0198745, 0.0182953, 0.0171141, 0.016322", \
            "0.0549961, 0.0396644, 0.0356992, 0.0317192, 0.027807, 0.0242968, 0.0214011" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "-0.00327134, -0.00164454, -0.00154737, -0.0014853, -0.00144653, -0.00142295, -0.00140863", \
            "-0.00303526, -0.00224383, -0.00198846, -0.00179455, -0.00159704, -0.00151959, -0.00142703", \
            "-0.00216898, -0.00238654, -0.00217623, -0.00197083, -0.00175428, -0.00163245, -0.00152317", \
            "6.48037e-05, -0.0019521, -0.00195332, -0.00191917, -0.00175911, -0.0016419, -0.00155694", \
            "0.00511863, 0.000185335, -0.000456082, -0.000952615, -0.00120168, -0.00132879, -0.0013797", \
            "0.0158661, 0.00644384, 0.00458644, 0.00288485, 0.00151679, 0.000492353, -0.000203737", \
            "0.0381353, 0.0222725, 0.0182215, 0.0141907, 0.0104246, 0.00713685, 0.00449838" \
          );
        }
      }
    }
  }
}
