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
    cell_footprint : "buf";
    cell_leakage_power : 285.969;
    leakage_power () {
      value : 349.697;
      when : "!A";
    }
    leakage_power () {
      value : 222.241;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00301813;
      rise_capacitance : 0.0030199;
      fall_capacitance : 0.00301636;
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
            "0.0628973, 0.132619, 0.17345, 0.240588, 0.352764, 0.539566, 0.850808", \
            "0.0979562, 0.167455, 0.208327, 0.275512, 0.387729, 0.574561, 0.885821", \
            "0.129582, 0.200167, 0.240973, 0.308125, 0.420352, 0.60719, 0.918485", \
            "0.1763, 0.252625, 0.293156, 0.359914, 0.471911, 0.65862, 0.969819", \
            "0.242095, 0.328832, 0.369257, 0.435665, 0.547152, 0.733291, 1.04412", \
            "0.332913, 0.436547, 0.478093, 0.543898, 0.654587, 0.840136, 1.15029", \
            "0.459727, 0.587062, 0.634122, 0.701285, 0.811117, 0.995648, 1.30487" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0185173, 0.0999412, 0.158085, 0.255024, 0.417674, 0.68886, 1.14088", \
            "0.0189636, 0.0999862, 0.158109, 0.255028, 0.417676, 0.688861, 1.14089", \
            "0.0236774, 0.100294, 0.158184, 0.255043, 0.417698, 0.688875, 1.14089", \
            "0.0325592, 0.103266, 0.159462, 0.255448, 0.417711, 0.688883, 1.1409", \
            "0.0468188, 0.111564, 0.164186, 0.257778, 0.418791, 0.689285, 1.14091", \
            "0.0681182, 0.129426, 0.175804, 0.264076, 0.422048, 0.691232, 1.14202", \
            "0.100879, 0.164943, 0.20364, 0.28148, 0.431349, 0.696425, 1.14536" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0673329, 0.13722, 0.17552, 0.237935, 0.341924, 0.514933, 0.803091", \
            "0.100598, 0.170309, 0.208662, 0.271133, 0.37516, 0.548193, 0.836369", \
            "0.130164, 0.200883, 0.239219, 0.301671, 0.405706, 0.578749, 0.86693", \
            "0.172129, 0.248268, 0.286674, 0.348825, 0.452618, 0.625513, 0.913611", \
            "0.226864, 0.31247, 0.351305, 0.413492, 0.517074, 0.689373, 0.977012", \
            "0.294366, 0.394908, 0.435365, 0.497639, 0.600566, 0.772502, 1.05976", \
            "0.372395, 0.494492, 0.540108, 0.604801, 0.707763, 0.878941, 1.16524" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0197586, 0.09175, 0.141363, 0.224647, 0.364998, 0.599295, 0.989902", \
            "0.0199696, 0.0918002, 0.141394, 0.224658, 0.365002, 0.599296, 0.989904", \
            "0.0243001, 0.0922825, 0.14156, 0.224697, 0.365013, 0.599311, 0.989911", \
            "0.0333202, 0.0962715, 0.14375, 0.225542, 0.365161, 0.599324, 0.989918", \
            "0.0468759, 0.105494, 0.150022, 0.229367, 0.367135, 0.600163, 0.990026", \
            "0.0685992, 0.123394, 0.163046, 0.237473, 0.371928, 0.603234, 0.991914", \
            "0.101343, 0.157646, 0.191507, 0.257362, 0.384025, 0.61016, 0.996536" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0132988, 0.0147944, 0.0149671, 0.0150797, 0.0151501, 0.0151927, 0.0152134", \
            "0.0130786, 0.0142927, 0.0145293, 0.0146835, 0.0149496, 0.0149848, 0.0151341", \
            "0.0133718, 0.0140524, 0.0143043, 0.0145262, 0.0146843, 0.0148236, 0.0149231", \
            "0.014077, 0.0141832, 0.0144025, 0.0146382, 0.0148551, 0.0150121, 0.0151255", \
            "0.0160959, 0.0148358, 0.015013, 0.0152116, 0.0154258, 0.0156139, 0.0157568", \
            "0.0203, 0.0168499, 0.0168715, 0.0169753, 0.0171418, 0.0173236, 0.0174824", \
            "0.0285804, 0.0217622, 0.0215047, 0.0213992, 0.0214308, 0.0215368, 0.0216813" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0174396, 0.0190644, 0.0192349, 0.0193463, 0.0194172, 0.0194611, 0.0194878", \
            "0.0172344, 0.0185904, 0.0188336, 0.0190252, 0.0191227, 0.0192142, 0.0192754", \
            "0.0176211, 0.0184718, 0.0187449, 0.0189727, 0.0190936, 0.0192308, 0.0193108", \
            "0.0183118, 0.0185476, 0.0187489, 0.0190509, 0.019209, 0.019361, 0.0194676", \
            "0.0203959, 0.0191716, 0.0193648, 0.0196255, 0.0198293, 0.0200159, 0.020152", \
            "0.0246624, 0.0211803, 0.021234, 0.0214029, 0.0215892, 0.0217857, 0.0219468", \
            "0.0329957, 0.026092, 0.0258661, 0.0258332, 0.0259074, 0.0260494, 0.0262037" \
          );
        }
      }
    }
  }
  cell (spx_inv_1) {
    area : 5.4432;
    cell_footprint : "inv";
    cell_leakage_power : 58.172;
    leakage_power () {
      value : 37.791;
      when : "!A";
    }
    leakage_power () {
      value : 78.553;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00315427;
      rise_capacitance : 0.00315407;
      fall_capacitance : 0.00315447;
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
            "0.0196726, 0.083651, 0.127474, 0.199827, 0.320891, 0.522607, 0.858765", \
            "0.0408121, 0.117083, 0.161014, 0.233493, 0.354674, 0.556478, 0.892699", \
            "0.0518011, 0.150759, 0.194663, 0.267123, 0.388304, 0.590143, 0.926397", \
            "0.0658902, 0.208355, 0.262014, 0.335007, 0.456132, 0.657928, 0.994216", \
            "0.0832316, 0.287381, 0.36679, 0.465484, 0.592496, 0.794211, 1.13034", \
            "0.102482, 0.38956, 0.506645, 0.653747, 0.837967, 1.06684, 1.40302", \
            "0.120755, 0.516779, 0.684669, 0.900616, 1.1756, 1.51793, 1.94163" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0122065, 0.10302, 0.166463, 0.271394, 0.447091, 0.739919, 1.22796", \
            "0.0296519, 0.103893, 0.166477, 0.271394, 0.44708, 0.739908, 1.22796", \
            "0.0427177, 0.114374, 0.16967, 0.271427, 0.447103, 0.739911, 1.22794", \
            "0.0625945, 0.151095, 0.194923, 0.281992, 0.447505, 0.739919, 1.22793", \
            "0.0938715, 0.223654, 0.272514, 0.341652, 0.479062, 0.744654, 1.22793", \
            "0.144803, 0.334874, 0.40726, 0.497169, 0.614655, 0.828889, 1.25189", \
            "0.231975, 0.502913, 0.611727, 0.747047, 0.91531, 1.12735, 1.46025" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0177611, 0.0663221, 0.0995931, 0.154547, 0.246514, 0.399762, 0.655156", \
            "0.0388673, 0.101597, 0.134935, 0.189969, 0.281994, 0.435283, 0.690705", \
            "0.0505241, 0.136533, 0.170283, 0.225278, 0.317294, 0.470591, 0.726013", \
            "0.0662093, 0.192093, 0.238281, 0.29656, 0.388421, 0.541638, 0.797031", \
            "0.0867555, 0.270675, 0.339987, 0.425337, 0.531624, 0.684501, 0.939625", \
            "0.112396, 0.376627, 0.480573, 0.609583, 0.769539, 0.96639, 1.22555", \
            "0.143211, 0.51524, 0.667709, 0.860686, 1.10303, 1.40136, 1.76712" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00898572, 0.073033, 0.117995, 0.192369, 0.316898, 0.524447, 0.87036", \
            "0.0252243, 0.0750698, 0.118012, 0.192385, 0.31691, 0.524443, 0.870353", \
            "0.0374827, 0.0876897, 0.123811, 0.192784, 0.31692, 0.524458, 0.870359", \
            "0.0570641, 0.12552, 0.153147, 0.208828, 0.319793, 0.524472, 0.870382", \
            "0.0883794, 0.191751, 0.228734, 0.275821, 0.361402, 0.537198, 0.870385", \
            "0.139717, 0.296815, 0.353017, 0.421538, 0.508116, 0.639366, 0.914639", \
            "0.227756, 0.461095, 0.548232, 0.65407, 0.783216, 0.942772, 1.15537" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00386438, 0.00421205, 0.00424574, 0.00426814, 0.0042826, 0.00429209, 0.00429671", \
            "0.00385094, 0.00401844, 0.00408996, 0.00414849, 0.00421901, 0.00424585, 0.00427653", \
            "0.00407184, 0.00399996, 0.00404979, 0.00411258, 0.0041556, 0.00421008, 0.00424381", \
            "0.00454788, 0.00414878, 0.00408878, 0.00411617, 0.00412672, 0.00416837, 0.00420592", \
            "0.00572208, 0.00471705, 0.00451859, 0.00438635, 0.0042853, 0.00424888, 0.00424503", \
            "0.00829247, 0.00632755, 0.00584993, 0.00541765, 0.00502899, 0.00474155, 0.00454901", \
            "0.013715, 0.0103176, 0.0093407, 0.00835686, 0.00738854, 0.00651991, 0.00580498" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000511495, -0.000189384, -0.000164381, -0.000148182, -0.000138079, -0.000131896, -0.00012816", \
            "-0.000564464, -0.000347599, -0.000281122, -0.000230556, -0.00017833, -0.000157973, -0.000133823", \
            "-0.000400514, -0.000387927, -0.000331856, -0.000277173, -0.000220973, -0.000187975, -0.000159115", \
            "9.27025e-05, -0.000288194, -0.000285287, -0.000270105, -0.000227396, -0.000194344, -0.00017028", \
            "0.00124928, 0.000234051, 8.06155e-05, -3.72759e-05, -9.49798e-05, -0.000121694, -0.000130176", \
            "0.00380785, 0.00177996, 0.00132695, 0.000909992, 0.000574916, 0.000324946, 0.000156672", \
            "0.0092244, 0.00570141, 0.00470896, 0.00371652, 0.00278604, 0.00197295, 0.00132074" \
          );
        }
      }
    }
  }
  cell (spx_inv_4) {
    area : 10.8864;
    cell_footprint : "inv";
    cell_leakage_power : 232.687;
    leakage_power () {
      value : 151.164;
      when : "!A";
    }
    leakage_power () {
      value : 314.211;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0118917;
      rise_capacitance : 0.0118988;
      fall_capacitance : 0.0118846;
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
            "0.0159129, 0.0821887, 0.126009, 0.19836, 0.319421, 0.521136, 0.857293", \
            "0.0311839, 0.115648, 0.159571, 0.232042, 0.353216, 0.555016, 0.891231", \
            "0.0386511, 0.149335, 0.193229, 0.265682, 0.38686, 0.588689, 0.924934", \
            "0.0480428, 0.206386, 0.260496, 0.333585, 0.454701, 0.656482, 0.992761", \
            "0.0589992, 0.284553, 0.364622, 0.463825, 0.59108, 0.792783, 1.1289", \
            "0.0699673, 0.385502, 0.503506, 0.651327, 0.836138, 1.06542, 1.40159", \
            "0.0779514, 0.511088, 0.680167, 0.897124, 1.17292, 1.51591, 1.94009" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00825945, 0.10119, 0.164634, 0.269566, 0.445262, 0.73809, 1.22613", \
            "0.0238918, 0.102179, 0.164656, 0.269574, 0.44526, 0.73808, 1.22613", \
            "0.0347327, 0.112872, 0.167979, 0.269609, 0.445258, 0.738082, 1.22612", \
            "0.0509452, 0.150006, 0.193602, 0.280432, 0.44568, 0.73809, 1.22611", \
            "0.0774224, 0.222036, 0.271309, 0.340416, 0.47759, 0.742926, 1.2261", \
            "0.122267, 0.332493, 0.405486, 0.495849, 0.613526, 0.827464, 1.25025", \
            "0.202492, 0.499279, 0.609028, 0.745043, 0.913835, 1.12626, 1.45894" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0146567, 0.0651924, 0.0984619, 0.153414, 0.24538, 0.398628, 0.654021", \
            "0.0303674, 0.10049, 0.133829, 0.188847, 0.280866, 0.434153, 0.689574", \
            "0.0386234, 0.135317, 0.169187, 0.224165, 0.316176, 0.469459, 0.724882", \
            "0.0497503, 0.190367, 0.236961, 0.295469, 0.387318, 0.540523, 0.795901", \
            "0.0639459, 0.268136, 0.338066, 0.423896, 0.53051, 0.683399, 0.938514", \
            "0.0812154, 0.372959, 0.477752, 0.607455, 0.767937, 0.965178, 1.22445", \
            "0.101566, 0.509968, 0.663607, 0.857553, 1.10066, 1.39959, 1.76578" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00646314, 0.071739, 0.116702, 0.191074, 0.315603, 0.523152, 0.869066", \
            "0.0208395, 0.0739484, 0.116736, 0.191093, 0.31561, 0.52315, 0.869059", \
            "0.0311123, 0.0868613, 0.122746, 0.191563, 0.315624, 0.523172, 0.86906", \
            "0.0473276, 0.124775, 0.152362, 0.207744, 0.318557, 0.523189, 0.869079", \
            "0.0740254, 0.190666, 0.227884, 0.275139, 0.360451, 0.536025, 0.86909", \
            "0.119234, 0.295008, 0.351662, 0.420558, 0.507393, 0.638534, 0.913548", \
            "0.199959, 0.458266, 0.546137, 0.65256, 0.782135, 0.941982, 1.15462" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0132708, 0.0149205, 0.0150524, 0.0151399, 0.015196, 0.0152316, 0.01525", \
            "0.0136547, 0.0141818, 0.0144567, 0.0146816, 0.0149536, 0.0150574, 0.0151718", \
            "0.0146572, 0.0141265, 0.0143128, 0.0145512, 0.0147096, 0.0149189, 0.0150504", \
            "0.0168982, 0.0147492, 0.0144993, 0.0145866, 0.0146153, 0.0147671, 0.0149111", \
            "0.0219552, 0.01706, 0.0162458, 0.0156939, 0.0152714, 0.0151084, 0.0150796", \
            "0.032683, 0.0235492, 0.0216055, 0.0198495, 0.0182772, 0.0171032, 0.0163219", \
            "0.0548941, 0.0395866, 0.0356224, 0.0316473, 0.0277446, 0.0242464, 0.021365" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "-0.00329072, -0.00165716, -0.00155907, -0.00149642, -0.00145727, -0.00143345, -0.00141898", \
            "-0.00305546, -0.00226228, -0.00200498, -0.00180918, -0.00160993, -0.00153148, -0.00143819", \
            "-0.0021953, -0.00240772, -0.00219603, -0.00198866, -0.00176951, -0.00164605, -0.00153542", \
            "3.36793e-05, -0.0019758, -0.00197601, -0.00194074, -0.0017777, -0.0016581, -0.00157118", \
            "0.00506805, 0.000154829, -0.000484434, -0.000979561, -0.00122626, -0.00135045, -0.00139833", \
            "0.0157839, 0.00639214, 0.0045423, 0.00284558, 0.00148136, 0.000460582, -0.000231311", \
            "0.0379896, 0.0221607, 0.0181292, 0.0141154, 0.0103616, 0.00708272, 0.00445147" \
          );
        }
      }
    }
  }
}
