/* spx_slow_1p08V_125C: written by span.liberty (make characterise) from SPAN's own
   ngspice runs on the netlists of signoff extract. Generated file: edit
   the generator, not this file. */
library (spx_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_max_transition : 2.5074;
  operating_conditions (spx_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : spx_slow_1p08V_125C;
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
    cell_leakage_power : 898.448;
    leakage_power () {
      value : 1112.22;
      when : "!A";
    }
    leakage_power () {
      value : 684.68;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00270068;
      rise_capacitance : 0.00270244;
      fall_capacitance : 0.00269893;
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
            "0.0793929, 0.179708, 0.242447, 0.345879, 0.518863, 0.807046, 1.28728", \
            "0.115018, 0.215142, 0.27796, 0.381454, 0.55448, 0.842688, 1.32293", \
            "0.150224, 0.250418, 0.313267, 0.416795, 0.589863, 0.878102, 1.35837", \
            "0.205582, 0.310263, 0.37285, 0.476241, 0.649236, 0.937477, 1.41773", \
            "0.284474, 0.399657, 0.462007, 0.565122, 0.737584, 1.02547, 1.50554", \
            "0.393719, 0.529163, 0.591357, 0.69373, 0.865857, 1.15321, 1.63253", \
            "0.546194, 0.715481, 0.780262, 0.882149, 1.05322, 1.33974, 1.81854" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0228561, 0.148202, 0.237304, 0.385072, 0.632627, 1.04527, 1.73304", \
            "0.0230693, 0.148227, 0.237312, 0.38508, 0.632631, 1.04527, 1.73304", \
            "0.0256171, 0.148317, 0.237339, 0.385081, 0.632642, 1.04528, 1.73305", \
            "0.0353598, 0.149534, 0.237668, 0.385141, 0.63265, 1.04527, 1.73304", \
            "0.0505374, 0.154932, 0.240481, 0.386455, 0.633164, 1.04529, 1.73305", \
            "0.0733278, 0.168391, 0.248203, 0.390521, 0.635719, 1.04685, 1.73359", \
            "0.10753, 0.199853, 0.26875, 0.401859, 0.64181, 1.05108, 1.73628" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0764679, 0.183703, 0.250047, 0.35932, 0.542011, 0.846325, 1.35341", \
            "0.111111, 0.218237, 0.284677, 0.394024, 0.576763, 0.881106, 1.38821", \
            "0.143047, 0.250637, 0.317134, 0.426533, 0.609316, 0.913691, 1.42081", \
            "0.189788, 0.301623, 0.36788, 0.477146, 0.65986, 0.964213, 1.47132", \
            "0.251364, 0.371502, 0.437933, 0.54727, 0.729447, 1.03345, 1.54036", \
            "0.325209, 0.461912, 0.528206, 0.636891, 0.81907, 1.12294, 1.62905", \
            "0.405339, 0.571045, 0.639207, 0.747519, 0.92881, 1.23183, 1.73783" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.022668, 0.148837, 0.237144, 0.383708, 0.629301, 1.03868, 1.72103", \
            "0.0229178, 0.148864, 0.237151, 0.38371, 0.629304, 1.03869, 1.72103", \
            "0.0258914, 0.148975, 0.237174, 0.383715, 0.629314, 1.03869, 1.72103", \
            "0.034491, 0.150718, 0.237847, 0.383808, 0.629318, 1.03869, 1.72103", \
            "0.0485412, 0.156283, 0.24136, 0.385798, 0.630193, 1.03872, 1.72103", \
            "0.0706334, 0.168206, 0.24857, 0.390245, 0.633451, 1.04092, 1.72191", \
            "0.103941, 0.19557, 0.266812, 0.400908, 0.639625, 1.0456, 1.7252" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00533906, 0.00596133, 0.00600227, 0.00602608, 0.00603891, 0.00604651, 0.00605028", \
            "0.00514303, 0.0056975, 0.00576481, 0.00579292, 0.00590324, 0.00589189, 0.00596077", \
            "0.00504889, 0.00557955, 0.00566796, 0.00574072, 0.00576629, 0.00583145, 0.00588275", \
            "0.00517083, 0.00555979, 0.00566134, 0.00573213, 0.00580641, 0.00584893, 0.00587331", \
            "0.00554005, 0.00572729, 0.0058227, 0.00591015, 0.00599411, 0.00605171, 0.0060907", \
            "0.00647928, 0.00632861, 0.00640975, 0.00648787, 0.00657699, 0.00664977, 0.00670322", \
            "0.00861846, 0.00787422, 0.00791113, 0.00796763, 0.00804311, 0.00811749, 0.00818183" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00827963, 0.00896133, 0.00900108, 0.00902476, 0.00903892, 0.0090473, 0.00905192", \
            "0.00808797, 0.00871603, 0.00878399, 0.00880806, 0.00893586, 0.00891991, 0.00899954", \
            "0.00803638, 0.00863329, 0.00872635, 0.00879853, 0.00881618, 0.00886569, 0.00889162", \
            "0.00811672, 0.00859439, 0.0086698, 0.00878075, 0.00881978, 0.00886396, 0.00889368", \
            "0.00844801, 0.00871595, 0.00881136, 0.00892732, 0.00899602, 0.00905661, 0.0090983", \
            "0.00934357, 0.00926729, 0.00935248, 0.00945982, 0.00954805, 0.00962472, 0.00968113", \
            "0.0114177, 0.0107508, 0.0107923, 0.0108749, 0.010959, 0.0110439, 0.0111136" \
          );
        }
      }
    }
  }
  cell (spx_clkbuf_4) {
    area : 14.5152;
    cell_footprint : "clkbuf";
    is_clock_cell : true;
    cell_leakage_power : 1677.64;
    leakage_power () {
      value : 2152.7;
      when : "!A";
    }
    leakage_power () {
      value : 1202.59;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0045059;
      rise_capacitance : 0.00450879;
      fall_capacitance : 0.00450301;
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
            "0.0756344, 0.179872, 0.244156, 0.350132, 0.527372, 0.822642, 1.31468", \
            "0.111514, 0.21552, 0.279882, 0.385927, 0.563211, 0.858507, 1.35056", \
            "0.146578, 0.250648, 0.315032, 0.421123, 0.598441, 0.89377, 1.38585", \
            "0.201061, 0.309652, 0.373743, 0.479641, 0.656896, 0.952188, 1.44425", \
            "0.278306, 0.397627, 0.461339, 0.566847, 0.743485, 1.03841, 1.53025", \
            "0.384708, 0.524298, 0.587618, 0.692244, 0.868383, 1.1626, 1.6536", \
            "0.530983, 0.704318, 0.769709, 0.873429, 1.04826, 1.34147, 1.83174" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0218434, 0.151846, 0.243182, 0.394588, 0.648224, 1.07101, 1.77568", \
            "0.0220498, 0.151868, 0.24319, 0.394594, 0.648229, 1.07101, 1.77568", \
            "0.0253846, 0.151923, 0.243205, 0.394616, 0.64824, 1.07102, 1.77568", \
            "0.035218, 0.153121, 0.243518, 0.394647, 0.648255, 1.07102, 1.77568", \
            "0.0506335, 0.158608, 0.246301, 0.395944, 0.648735, 1.07103, 1.77569", \
            "0.0753292, 0.172292, 0.25425, 0.400272, 0.651397, 1.07257, 1.77619", \
            "0.112533, 0.205105, 0.275405, 0.411921, 0.65786, 1.07707, 1.77895" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0779337, 0.184051, 0.24731, 0.351381, 0.525299, 0.814951, 1.29758", \
            "0.112804, 0.218772, 0.282114, 0.386246, 0.560205, 0.849883, 1.33252", \
            "0.14594, 0.252138, 0.31552, 0.419708, 0.593707, 0.883415, 1.36607", \
            "0.195418, 0.306192, 0.369307, 0.473343, 0.647261, 0.936932, 1.41958", \
            "0.261926, 0.381921, 0.445141, 0.549095, 0.722362, 1.01161, 1.49401", \
            "0.344472, 0.481896, 0.54511, 0.648353, 0.821454, 1.11039, 1.59181", \
            "0.440434, 0.607054, 0.672406, 0.775236, 0.947227, 1.23511, 1.71622" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0227673, 0.14364, 0.227449, 0.366765, 0.600329, 0.989697, 1.63869", \
            "0.0230316, 0.143658, 0.227457, 0.36677, 0.600334, 0.989697, 1.63869", \
            "0.0259599, 0.143758, 0.227478, 0.366787, 0.600342, 0.989706, 1.6387", \
            "0.0350743, 0.145641, 0.228147, 0.366865, 0.600357, 0.989713, 1.6387", \
            "0.0504975, 0.152053, 0.232187, 0.369002, 0.60124, 0.989733, 1.6387", \
            "0.0744949, 0.165997, 0.240947, 0.374435, 0.60495, 0.992117, 1.63964", \
            "0.111281, 0.196667, 0.262027, 0.387096, 0.612313, 0.997543, 1.64336" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00971237, 0.0110201, 0.0111025, 0.0111499, 0.0111769, 0.0111913, 0.0111926", \
            "0.00938256, 0.0105556, 0.0106934, 0.0107598, 0.010946, 0.0109356, 0.0110432", \
            "0.00924792, 0.0103114, 0.0104884, 0.0106282, 0.0106973, 0.0108011, 0.0108757", \
            "0.00947969, 0.0102513, 0.0104515, 0.0106016, 0.010747, 0.0108323, 0.0108883", \
            "0.0101963, 0.0104878, 0.0106766, 0.0108549, 0.0110211, 0.0111399, 0.0112185", \
            "0.0119934, 0.011452, 0.0116077, 0.011766, 0.0119437, 0.0120896, 0.0121983", \
            "0.0159909, 0.0140007, 0.0140613, 0.0141704, 0.0143182, 0.0144685, 0.0146034" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0149528, 0.0163557, 0.0164376, 0.0164871, 0.016517, 0.016534, 0.0165438", \
            "0.014624, 0.015925, 0.0160577, 0.0161108, 0.0163241, 0.0163029, 0.0164204", \
            "0.0146285, 0.0157574, 0.015938, 0.016077, 0.0161192, 0.0162134, 0.0162661", \
            "0.0147726, 0.0156675, 0.0158203, 0.0160296, 0.0161123, 0.0161978, 0.0162545", \
            "0.0154504, 0.0158335, 0.0160221, 0.0162423, 0.0163789, 0.0164962, 0.0165763", \
            "0.0172349, 0.0167197, 0.0168815, 0.0170833, 0.017255, 0.0174025, 0.0175102", \
            "0.0211367, 0.0191594, 0.0192264, 0.0193746, 0.0195329, 0.0196942, 0.019827" \
          );
        }
      }
    }
  }
  cell (spx_inv_1) {
    area : 5.4432;
    cell_footprint : "inv";
    cell_leakage_power : 300.807;
    leakage_power () {
      value : 138.805;
      when : "!A";
    }
    leakage_power () {
      value : 462.808;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00304009;
      rise_capacitance : 0.00303998;
      fall_capacitance : 0.00304019;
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
            "0.0272933, 0.128139, 0.197337, 0.311654, 0.502983, 0.821811, 1.35316", \
            "0.056447, 0.163106, 0.23252, 0.347023, 0.538494, 0.857418, 1.38883", \
            "0.0740694, 0.198288, 0.267708, 0.382254, 0.573794, 0.892781, 1.42423", \
            "0.0974704, 0.269304, 0.338828, 0.453336, 0.644876, 0.963943, 1.49545", \
            "0.126938, 0.383878, 0.477435, 0.596461, 0.787868, 1.10682, 1.6383", \
            "0.161826, 0.540627, 0.683362, 0.858124, 1.07425, 1.39304, 1.92422", \
            "0.200096, 0.744001, 0.960066, 1.2275, 1.55743, 1.96049, 2.49747" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0189805, 0.161008, 0.259932, 0.423536, 0.697475, 1.15404, 1.91498", \
            "0.0346403, 0.161029, 0.259936, 0.423535, 0.697465, 1.15403, 1.91498", \
            "0.0512327, 0.163302, 0.259968, 0.423553, 0.697472, 1.15402, 1.91497", \
            "0.0774662, 0.186761, 0.269001, 0.423745, 0.697471, 1.15402, 1.91495", \
            "0.118065, 0.264113, 0.326354, 0.453124, 0.701415, 1.15402, 1.91496", \
            "0.181628, 0.404984, 0.484223, 0.586965, 0.782662, 1.17609, 1.91495", \
            "0.286056, 0.624758, 0.746797, 0.894771, 1.08129, 1.38043, 1.99822" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0242357, 0.103987, 0.158781, 0.249324, 0.400877, 0.653435, 1.07434", \
            "0.052684, 0.140084, 0.195015, 0.285671, 0.437305, 0.689916, 1.11086", \
            "0.0700374, 0.176296, 0.231189, 0.321852, 0.473514, 0.726151, 1.14711", \
            "0.0940104, 0.247414, 0.304342, 0.394838, 0.546424, 0.799036, 1.22", \
            "0.125277, 0.356643, 0.439909, 0.54205, 0.69316, 0.945504, 1.3663", \
            "0.164331, 0.509671, 0.637389, 0.793189, 0.98487, 1.23936, 1.65937", \
            "0.211132, 0.714737, 0.909825, 1.1497, 1.44427, 1.80268, 2.24834" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01409, 0.11958, 0.193055, 0.314571, 0.51804, 0.857154, 1.42234", \
            "0.0296929, 0.11961, 0.193065, 0.314579, 0.518037, 0.857148, 1.42234", \
            "0.0451486, 0.12406, 0.193228, 0.314609, 0.518062, 0.857158, 1.42233", \
            "0.0705209, 0.151783, 0.207312, 0.316703, 0.518073, 0.857178, 1.42234", \
            "0.110475, 0.229187, 0.272644, 0.355976, 0.529002, 0.857168, 1.42233", \
            "0.174515, 0.361002, 0.42416, 0.50297, 0.628246, 0.897804, 1.42391", \
            "0.279771, 0.57216, 0.671569, 0.790342, 0.93721, 1.13536, 1.54914" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00315763, 0.00338542, 0.00340196, 0.00341261, 0.00341952, 0.00342302, 0.00342434", \
            "0.00302309, 0.00325978, 0.00331068, 0.00334628, 0.0033876, 0.00339978, 0.00341288", \
            "0.00308077, 0.00320603, 0.00326353, 0.0033167, 0.00334531, 0.00337841, 0.00339567", \
            "0.00321452, 0.00318508, 0.00320352, 0.00326583, 0.00329802, 0.00333666, 0.00336533", \
            "0.00361731, 0.00329617, 0.00325831, 0.00326959, 0.00328363, 0.00331687, 0.00334836", \
            "0.00456729, 0.00375488, 0.00360128, 0.0034918, 0.00341134, 0.0033788, 0.00337458", \
            "0.00668331, 0.00505005, 0.00467087, 0.00432515, 0.00401786, 0.00378223, 0.00362374" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000241532, -4.21807e-05, -2.96162e-05, -2.17419e-05, -1.6979e-05, -1.41472e-05, -1.25077e-05", \
            "-0.000386227, -0.000141063, -9.74603e-05, -6.66011e-05, -3.94583e-05, -2.79614e-05, -1.6399e-05", \
            "-0.000364354, -0.000197903, -0.000146719, -0.000106012, -6.67061e-05, -4.79675e-05, -3.08459e-05", \
            "-0.000200331, -0.000223086, -0.000177104, -0.000138762, -9.10227e-05, -6.13005e-05, -4.22098e-05", \
            "0.000220821, -0.00011251, -0.000125754, -0.000122789, -9.71054e-05, -7.25777e-05, -5.20929e-05", \
            "0.00120561, 0.000380511, 0.000233884, 0.000116162, 4.63016e-05, 8.99714e-06, -6.63693e-06", \
            "0.00336726, 0.00177223, 0.00138376, 0.00101415, 0.000699538, 0.000454696, 0.000283573" \
          );
        }
      }
    }
  }
  cell (spx_inv_4) {
    area : 10.8864;
    cell_footprint : "inv";
    cell_leakage_power : 1202.95;
    leakage_power () {
      value : 554.692;
      when : "!A";
    }
    leakage_power () {
      value : 1851.2;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0114351;
      rise_capacitance : 0.0114426;
      fall_capacitance : 0.0114277;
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
            "0.0209649, 0.12564, 0.194835, 0.309149, 0.500476, 0.819303, 1.35065", \
            "0.044503, 0.160643, 0.230042, 0.344534, 0.535999, 0.854917, 1.38632", \
            "0.0569408, 0.195852, 0.265242, 0.379779, 0.571308, 0.890287, 1.42174", \
            "0.0729342, 0.266753, 0.336408, 0.45088, 0.642408, 0.961426, 1.49296", \
            "0.0923358, 0.380146, 0.474615, 0.594042, 0.78543, 1.10436, 1.63582", \
            "0.114175, 0.535065, 0.679155, 0.854984, 1.07183, 1.39061, 1.92176", \
            "0.1359, 0.735801, 0.953804, 1.22279, 1.55392, 1.95786, 2.49504" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0111382, 0.157905, 0.25683, 0.420433, 0.694372, 1.15094, 1.91188", \
            "0.0282662, 0.157928, 0.256836, 0.420433, 0.694362, 1.15093, 1.91187", \
            "0.0421642, 0.160408, 0.256859, 0.420447, 0.694375, 1.15092, 1.91186", \
            "0.0634635, 0.184519, 0.266296, 0.420669, 0.694388, 1.15093, 1.91186", \
            "0.096814, 0.26226, 0.324397, 0.450582, 0.698469, 1.15093, 1.91185", \
            "0.151018, 0.402215, 0.48218, 0.585121, 0.780304, 1.17331, 1.91185", \
            "0.24373, 0.62032, 0.743601, 0.89244, 1.07957, 1.37826, 1.99557" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0191385, 0.101979, 0.156772, 0.247312, 0.398865, 0.651422, 1.07233", \
            "0.0420353, 0.138096, 0.193024, 0.28367, 0.4353, 0.687907, 1.10885", \
            "0.0546436, 0.174325, 0.229205, 0.319865, 0.471517, 0.724147, 1.1451", \
            "0.0717086, 0.245142, 0.302386, 0.392865, 0.544439, 0.797047, 1.21799", \
            "0.0932413, 0.353307, 0.437366, 0.540107, 0.691196, 0.943527, 1.3643", \
            "0.119377, 0.504636, 0.633628, 0.790349, 0.982749, 1.23741, 1.6574", \
            "0.149617, 0.707228, 0.904142, 1.14546, 1.44111, 1.80032, 2.24639" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00832897, 0.117279, 0.190752, 0.312269, 0.515738, 0.854852, 1.42004", \
            "0.024678, 0.117308, 0.190767, 0.312275, 0.515736, 0.854846, 1.42004", \
            "0.0378166, 0.122108, 0.190995, 0.312283, 0.515752, 0.854855, 1.42003", \
            "0.0589041, 0.150306, 0.205562, 0.314545, 0.51578, 0.854865, 1.42004", \
            "0.0920736, 0.227769, 0.271464, 0.354266, 0.52693, 0.85487, 1.42004", \
            "0.146633, 0.358835, 0.422623, 0.501796, 0.626758, 0.895873, 1.42166", \
            "0.239736, 0.56861, 0.669101, 0.788562, 0.935911, 1.13406, 1.54736" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0106765, 0.0118811, 0.0119466, 0.0119881, 0.0120138, 0.0120279, 0.0120279", \
            "0.0104557, 0.0113956, 0.0115944, 0.0117314, 0.0118917, 0.0119393, 0.0119908", \
            "0.0107626, 0.0111947, 0.0114162, 0.0116214, 0.0117278, 0.0118581, 0.0119283", \
            "0.0114942, 0.0111263, 0.0111951, 0.0114312, 0.0115508, 0.0116988, 0.0118027", \
            "0.0133196, 0.0115959, 0.0114337, 0.0114638, 0.0115095, 0.0116315, 0.0117478", \
            "0.0174624, 0.0134609, 0.0128275, 0.0123735, 0.0120399, 0.0118955, 0.0118613", \
            "0.0263831, 0.0186831, 0.0171374, 0.0157317, 0.0144852, 0.0135308, 0.0128795" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "-0.00211996, -0.000994598, -0.000945353, -0.000914905, -0.000896372, -0.000885371, -0.000879025", \
            "-0.00241698, -0.00137611, -0.00120575, -0.00108588, -0.000981641, -0.000937684, -0.000893029", \
            "-0.00218064, -0.00159424, -0.00139577, -0.00123898, -0.00108527, -0.00101459, -0.000948898", \
            "-0.00138991, -0.00167839, -0.00149734, -0.00135892, -0.00117314, -0.00106118, -0.000989814", \
            "0.000521889, -0.00120456, -0.00127157, -0.00127675, -0.00118386, -0.00109631, -0.00102257", \
            "0.00476785, 0.000800855, 0.000192886, -0.000296456, -0.000591009, -0.000754658, -0.000829318", \
            "0.0137964, 0.00641258, 0.00482671, 0.00332394, 0.00204574, 0.00104928, 0.00034883" \
          );
        }
      }
    }
  }
}
