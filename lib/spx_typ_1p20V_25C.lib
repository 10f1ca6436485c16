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
    cell_leakage_power : 166.849;
    leakage_power () {
      value : 189.079;
      when : "!A";
    }
    leakage_power () {
      value : 144.619;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0028508;
      rise_capacitance : 0.00285238;
      fall_capacitance : 0.00284922;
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
            "0.0479995, 0.115683, 0.158827, 0.229957, 0.348923, 0.547118, 0.877393", \
            "0.0818902, 0.149441, 0.19266, 0.26387, 0.382903, 0.581139, 0.91144", \
            "0.10714, 0.176482, 0.219596, 0.290768, 0.40978, 0.608026, 0.938333", \
            "0.143146, 0.216601, 0.259598, 0.330559, 0.44939, 0.647539, 0.977793", \
            "0.192149, 0.273703, 0.316371, 0.387072, 0.505789, 0.703639, 1.03365", \
            "0.257857, 0.354313, 0.397093, 0.467286, 0.585456, 0.783024, 1.11282", \
            "0.346626, 0.466627, 0.512866, 0.583552, 0.701749, 0.899155, 1.22845" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0137422, 0.102245, 0.164479, 0.26754, 0.440155, 0.727871, 1.20741", \
            "0.015518, 0.102273, 0.164497, 0.267541, 0.440158, 0.727874, 1.20742", \
            "0.0203142, 0.102708, 0.164601, 0.267577, 0.440178, 0.727883, 1.20742", \
            "0.0283139, 0.104622, 0.165656, 0.268078, 0.440299, 0.727897, 1.20743", \
            "0.0381687, 0.109323, 0.16803, 0.26948, 0.441236, 0.728389, 1.2075", \
            "0.0545458, 0.121116, 0.17477, 0.272878, 0.443255, 0.729839, 1.20847", \
            "0.0797747, 0.148064, 0.194159, 0.284438, 0.450004, 0.734133, 1.21113" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0528681, 0.111579, 0.14616, 0.202915, 0.297695, 0.455508, 0.718436", \
            "0.0853225, 0.144133, 0.178768, 0.235575, 0.330396, 0.488234, 0.751178", \
            "0.109639, 0.170808, 0.205387, 0.262146, 0.356934, 0.514761, 0.7777", \
            "0.142779, 0.20887, 0.243679, 0.300477, 0.39501, 0.55266, 0.8155", \
            "0.185248, 0.259871, 0.294896, 0.351513, 0.44615, 0.603736, 0.866177", \
            "0.23738, 0.326165, 0.362546, 0.419248, 0.513432, 0.670685, 0.933207", \
            "0.298146, 0.408369, 0.449528, 0.508641, 0.603634, 0.761099, 1.02323" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0145496, 0.0797958, 0.125518, 0.201821, 0.32995, 0.543613, 0.899757", \
            "0.0160104, 0.0798778, 0.125551, 0.201836, 0.329957, 0.543617, 0.899757", \
            "0.0209782, 0.0808864, 0.125922, 0.201904, 0.329983, 0.543628, 0.899766", \
            "0.0285454, 0.0846477, 0.128309, 0.203091, 0.330458, 0.543627, 0.899772", \
            "0.0389236, 0.0914697, 0.132649, 0.205924, 0.332296, 0.544868, 0.900212", \
            "0.0554075, 0.105716, 0.142548, 0.211787, 0.335616, 0.547299, 0.902045", \
            "0.0808947, 0.134052, 0.166057, 0.228378, 0.346324, 0.553835, 0.906224" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00664826, 0.00749507, 0.00756064, 0.00759915, 0.00762053, 0.00763338, 0.00763998", \
            "0.00641645, 0.007078, 0.00719862, 0.00726891, 0.00743272, 0.00743754, 0.00753286", \
            "0.00656119, 0.00703936, 0.00717104, 0.00727973, 0.00737786, 0.0074288, 0.00746758", \
            "0.00695868, 0.00722924, 0.00735807, 0.00747751, 0.00759797, 0.00767757, 0.00773114", \
            "0.00811006, 0.00794881, 0.00806583, 0.0081767, 0.00829924, 0.00839796, 0.00847249", \
            "0.0107438, 0.00987179, 0.00992703, 0.0100079, 0.0101164, 0.010221, 0.0103114", \
            "0.016431, 0.0143332, 0.0142821, 0.0142854, 0.0143441, 0.0144263, 0.0145152" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0106559, 0.0115048, 0.0115628, 0.0115984, 0.01162, 0.0116329, 0.0116406", \
            "0.0104761, 0.011184, 0.0112853, 0.0113404, 0.0114845, 0.0114849, 0.0115657", \
            "0.0105736, 0.0111953, 0.0113224, 0.011423, 0.0114688, 0.0115228, 0.0115481", \
            "0.0110519, 0.0114006, 0.0114995, 0.0116513, 0.0117095, 0.0117768, 0.011824", \
            "0.0122748, 0.0121318, 0.0122359, 0.0123722, 0.0124636, 0.0125484, 0.012609", \
            "0.0150283, 0.01406, 0.0141187, 0.0142274, 0.014326, 0.0144214, 0.014497", \
            "0.0207819, 0.0185178, 0.0184745, 0.0185116, 0.0185776, 0.0186628, 0.0187441" \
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
    cell_leakage_power : 57.9978;
    leakage_power () {
      value : 37.4812;
      when : "!A";
    }
    leakage_power () {
      value : 78.5144;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0031447;
      rise_capacitance : 0.0031445;
      fall_capacitance : 0.00314489;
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
            "0.0194652, 0.0823005, 0.125352, 0.196435, 0.315375, 0.513555, 0.843822", \
            "0.0403113, 0.115747, 0.158902, 0.230109, 0.34916, 0.547425, 0.87775", \
            "0.0510623, 0.149405, 0.192535, 0.263732, 0.382794, 0.581087, 0.911442", \
            "0.0646295, 0.206375, 0.259682, 0.331585, 0.450592, 0.648846, 0.979239", \
            "0.0809369, 0.284269, 0.363228, 0.461297, 0.586883, 0.78508, 1.11532", \
            "0.0979752, 0.384356, 0.500855, 0.647134, 0.830243, 1.0575, 1.38786", \
            "0.111984, 0.507482, 0.674757, 0.889704, 1.16322, 1.50353, 1.92448" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0120217, 0.101222, 0.16356, 0.266665, 0.439306, 0.727038, 1.20659", \
            "0.0295272, 0.102199, 0.163578, 0.266674, 0.439301, 0.727027, 1.20658", \
            "0.0426081, 0.112886, 0.166965, 0.266688, 0.439305, 0.727025, 1.20657", \
            "0.062396, 0.150085, 0.19281, 0.277908, 0.439831, 0.727051, 1.20655", \
            "0.0937074, 0.222351, 0.270726, 0.33843, 0.472601, 0.732431, 1.20656", \
            "0.144765, 0.333428, 0.405112, 0.494133, 0.609983, 0.818853, 1.23236", \
            "0.232039, 0.501555, 0.609367, 0.743395, 0.910003, 1.1199, 1.44485" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0179982, 0.0679975, 0.102246, 0.158813, 0.253479, 0.411223, 0.67411", \
            "0.0394688, 0.103259, 0.137586, 0.194235, 0.288962, 0.446751, 0.709668", \
            "0.0514832, 0.138379, 0.172945, 0.229541, 0.324283, 0.482059, 0.744983", \
            "0.0677562, 0.19477, 0.241535, 0.300835, 0.395417, 0.553132, 0.816016", \
            "0.0894809, 0.274916, 0.344918, 0.43119, 0.538675, 0.696028, 0.958652", \
            "0.11735, 0.38361, 0.488471, 0.618718, 0.780307, 0.979326, 1.24467", \
            "0.152708, 0.527156, 0.680845, 0.875533, 1.12014, 1.42142, 1.79109" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00916084, 0.0751787, 0.121476, 0.198052, 0.326273, 0.539973, 0.896139", \
            "0.0253892, 0.0770257, 0.1215, 0.198071, 0.326285, 0.539966, 0.896133", \
            "0.037803, 0.0892955, 0.126881, 0.198346, 0.326299, 0.539993, 0.896136", \
            "0.0574495, 0.126797, 0.155377, 0.213487, 0.328728, 0.539999, 0.896164", \
            "0.0886873, 0.193542, 0.230979, 0.279068, 0.368587, 0.551315, 0.896151", \
            "0.139958, 0.299135, 0.356096, 0.425615, 0.51357, 0.650281, 0.936947", \
            "0.227857, 0.463772, 0.552169, 0.65953, 0.790564, 0.952545, 1.17166" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0038636, 0.00420557, 0.00423806, 0.00425974, 0.0042742, 0.00428249, 0.00428711", \
            "0.00384825, 0.00401663, 0.00408682, 0.00414369, 0.00421334, 0.00423882, 0.00426852", \
            "0.00406862, 0.00399836, 0.00404791, 0.00410975, 0.00415078, 0.00420302, 0.00423558", \
            "0.00454162, 0.00414494, 0.00408516, 0.00411344, 0.00412292, 0.0041634, 0.00419978", \
            "0.00570986, 0.00470615, 0.00450952, 0.00437968, 0.00427917, 0.00424398, 0.00424016", \
            "0.00826441, 0.00630378, 0.00582779, 0.00539887, 0.00501453, 0.00472949, 0.00454057", \
            "0.0136549, 0.010269, 0.00929302, 0.00831227, 0.00734891, 0.0064875, 0.00578095" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000516244, -0.000190668, -0.000165191, -0.000148681, -0.000138405, -0.000132097, -0.000128284", \
            "-0.000569479, -0.000351896, -0.00028442, -0.000232864, -0.000179807, -0.000158882, -0.000134373", \
            "-0.000407395, -0.000393686, -0.000336908, -0.000281201, -0.000223637, -0.000189825, -0.000160219", \
            "8.1281e-05, -0.000295213, -0.00029189, -0.000276113, -0.0002318, -0.000197504, -0.000172423", \
            "0.00122881, 0.00022309, 7.08322e-05, -4.62049e-05, -0.000102616, -0.000127822, -0.00013468", \
            "0.0037692, 0.00175746, 0.00130839, 0.000894153, 0.000561203, 0.000313328, 0.000147381", \
            "0.00914963, 0.00564644, 0.00466415, 0.00368068, 0.00275703, 0.00194889, 0.00130079" \
          );
        }
      }
    }
  }
  cell (spx_inv_4) {
    area : 10.8864;
    cell_footprint : "inv";
    cell_leakage_power : 231.991;
    leakage_power () {
      value : 149.925;
      when : "!A";
    }
    leakage_power () {
      value : 314.057;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0118533;
      rise_capacitance : 0.0118604;
      fall_capacitance : 0.0118462;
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
            "0.0157713, 0.0808651, 0.123914, 0.194994, 0.313933, 0.512112, 0.842378", \
            "0.0307379, 0.114336, 0.157492, 0.228686, 0.347728, 0.545988, 0.87631", \
            "0.0379528, 0.148011, 0.191139, 0.262327, 0.381371, 0.579658, 0.910005", \
            "0.0467893, 0.204432, 0.258171, 0.330179, 0.449183, 0.647432, 0.977791", \
            "0.0566756, 0.28147, 0.361074, 0.459638, 0.585499, 0.78368, 1.11391", \
            "0.0655135, 0.380304, 0.497718, 0.644746, 0.828424, 1.05611, 1.38646", \
            "0.069125, 0.501817, 0.670279, 0.886234, 1.16056, 1.50152, 1.92296" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00820298, 0.0994254, 0.161764, 0.264869, 0.437509, 0.725241, 1.20479", \
            "0.0238467, 0.100486, 0.161786, 0.264871, 0.437502, 0.72523, 1.20479", \
            "0.0345984, 0.111567, 0.165378, 0.264915, 0.437526, 0.725241, 1.20477", \
            "0.0510012, 0.148972, 0.191507, 0.276333, 0.438039, 0.72525, 1.20477", \
            "0.0772715, 0.220875, 0.269455, 0.33726, 0.471154, 0.730733, 1.20478", \
            "0.122346, 0.331002, 0.403326, 0.492807, 0.60889, 0.817465, 1.23076", \
            "0.202533, 0.497946, 0.606691, 0.741378, 0.908535, 1.11882, 1.44359" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0148499, 0.0668346, 0.101081, 0.157646, 0.252311, 0.410055, 0.672941", \
            "0.0308935, 0.102117, 0.136441, 0.193079, 0.287799, 0.445586, 0.708502", \
            "0.0394307, 0.13714, 0.171804, 0.22839, 0.323115, 0.480898, 0.743817", \
            "0.0512438, 0.193052, 0.240187, 0.299701, 0.394278, 0.551982, 0.814853", \
            "0.0664529, 0.272399, 0.343003, 0.429713, 0.53755, 0.694893, 0.957508", \
            "0.0860089, 0.379861, 0.485633, 0.61657, 0.778686, 0.978096, 1.24353", \
            "0.110836, 0.521838, 0.676722, 0.872354, 1.11774, 1.41963, 1.78974" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00652119, 0.073847, 0.120143, 0.196719, 0.32494, 0.53864, 0.894806", \
            "0.0210296, 0.0758097, 0.120173, 0.196734, 0.324947, 0.538637, 0.894798", \
            "0.0312723, 0.0882999, 0.125733, 0.197048, 0.324976, 0.538662, 0.894806", \
            "0.0475551, 0.126005, 0.154514, 0.212461, 0.32746, 0.538678, 0.894831", \
            "0.074167, 0.192329, 0.230094, 0.278302, 0.367624, 0.55011, 0.894827", \
            "0.119395, 0.297249, 0.354762, 0.424658, 0.512847, 0.649403, 0.935822", \
            "0.199829, 0.460894, 0.549998, 0.657997, 0.789479, 0.951741, 1.17087" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0132871, 0.0149157, 0.015044, 0.0151279, 0.0151816, 0.0152148, 0.015238", \
            "0.0136654, 0.014195, 0.014465, 0.0146823, 0.0149513, 0.0150485, 0.0151613", \
            "0.0146657, 0.0141396, 0.0143258, 0.0145607, 0.014712, 0.0149147, 0.015039", \
            "0.0168882, 0.0147537, 0.0145045, 0.0145959, 0.0146206, 0.0147689, 0.0149106", \
            "0.021923, 0.0170365, 0.0162299, 0.0156873, 0.0152709, 0.0151093, 0.0150793", \
            "0.0325851, 0.023474, 0.0215369, 0.0197945, 0.0182386, 0.0170802, 0.0163098", \
            "0.0546642, 0.0394117, 0.0354518, 0.0314891, 0.0276065, 0.0241395, 0.021293" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "-0.00332936, -0.00168242, -0.00158245, -0.00151866, -0.00147875, -0.00145445, -0.00143969", \
            "-0.00309554, -0.00229924, -0.00203779, -0.00183847, -0.00163577, -0.00155527, -0.00146058", \
            "-0.00224888, -0.00245031, -0.00223583, -0.00202444, -0.00180005, -0.00167346, -0.00155996", \
            "-3.02812e-05, -0.0020239, -0.00202199, -0.00198432, -0.00181513, -0.0016907, -0.00159977", \
            "0.00496114, 9.12336e-05, -0.000543137, -0.00103492, -0.0012764, -0.00139448, -0.00143606", \
            "0.015607, 0.00628186, 0.00444823, 0.00276236, 0.00140713, 0.000394649, -0.000288128", \
            "0.0376728, 0.0219198, 0.0179296, 0.0139518, 0.0102258, 0.00696689, 0.00435211" \
          );
        }
      }
    }
  }
}
