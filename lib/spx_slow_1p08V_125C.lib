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
    cell_footprint : "buf";
    cell_leakage_power : 1539.35;
    leakage_power () {
      value : 2122.77;
      when : "!A";
    }
    leakage_power () {
      value : 955.934;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00290646;
      rise_capacitance : 0.00290835;
      fall_capacitance : 0.00290457;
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
            "0.0987042, 0.207824, 0.27181, 0.377067, 0.552959, 0.845888, 1.33396", \
            "0.134442, 0.243402, 0.30743, 0.412728, 0.58865, 0.881596, 1.36968", \
            "0.1707, 0.279459, 0.343515, 0.44886, 0.62482, 0.917796, 1.4059", \
            "0.234876, 0.346695, 0.410544, 0.515804, 0.691736, 0.984714, 1.47283", \
            "0.327903, 0.452083, 0.515512, 0.619946, 0.795269, 1.08788, 1.57579", \
            "0.457193, 0.604364, 0.667918, 0.77163, 0.946065, 1.23749, 1.72441", \
            "0.634791, 0.818315, 0.885841, 0.989155, 1.16189, 1.45201, 1.93766" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0297514, 0.155298, 0.245225, 0.395133, 0.646629, 1.06594, 1.76486", \
            "0.029908, 0.155331, 0.245236, 0.395141, 0.646634, 1.06594, 1.76486", \
            "0.030603, 0.155369, 0.245248, 0.395152, 0.646638, 1.06595, 1.76486", \
            "0.040375, 0.156191, 0.245424, 0.395163, 0.646653, 1.06595, 1.76487", \
            "0.0583019, 0.163061, 0.248616, 0.396245, 0.646865, 1.06595, 1.76487", \
            "0.0866862, 0.181463, 0.259845, 0.402102, 0.649725, 1.06724, 1.76516", \
            "0.130286, 0.222143, 0.288029, 0.418322, 0.658356, 1.07247, 1.7681" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.101753, 0.215255, 0.279065, 0.383444, 0.557549, 0.847317, 1.33001", \
            "0.136545, 0.249909, 0.313767, 0.418186, 0.592321, 0.882108, 1.36482", \
            "0.171367, 0.284589, 0.348499, 0.452966, 0.627146, 0.916966, 1.3997", \
            "0.23123, 0.347263, 0.411057, 0.515475, 0.689632, 0.979457, 1.4622", \
            "0.314177, 0.441169, 0.505043, 0.608926, 0.782439, 1.07187, 1.55439", \
            "0.421086, 0.567618, 0.632242, 0.735866, 0.908863, 1.19733, 1.67873", \
            "0.550476, 0.728383, 0.796619, 0.900532, 1.07227, 1.35961, 1.84011" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0310784, 0.150512, 0.233388, 0.372134, 0.605495, 0.994801, 1.64376", \
            "0.0312135, 0.150548, 0.233402, 0.372141, 0.605498, 0.994803, 1.64376", \
            "0.031928, 0.150625, 0.233427, 0.372157, 0.605508, 0.99481, 1.64377", \
            "0.0407795, 0.151751, 0.233819, 0.372239, 0.605518, 0.994807, 1.64377", \
            "0.0580131, 0.159879, 0.238286, 0.374077, 0.606004, 0.994821, 1.64377", \
            "0.0861145, 0.178219, 0.250799, 0.381668, 0.610127, 0.996842, 1.64437", \
            "0.129229, 0.216119, 0.278566, 0.399169, 0.620398, 1.00346, 1.64838" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0106199, 0.0118166, 0.0119402, 0.0120191, 0.0120681, 0.0120973, 0.012114", \
            "0.0104479, 0.0115336, 0.0116881, 0.0117899, 0.0118998, 0.0119289, 0.0119834", \
            "0.0103794, 0.0113493, 0.0115366, 0.0116889, 0.0117704, 0.0118776, 0.0119572", \
            "0.0105623, 0.0111822, 0.0113735, 0.0115422, 0.0116835, 0.0117779, 0.0118325", \
            "0.0111709, 0.011276, 0.0114488, 0.0116315, 0.0118004, 0.0119285, 0.0120196", \
            "0.0127772, 0.0118683, 0.0119954, 0.0121485, 0.012319, 0.0124701, 0.0125899", \
            "0.0162536, 0.0136049, 0.013615, 0.0136905, 0.0138175, 0.01396, 0.0140887" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0138978, 0.0152013, 0.015324, 0.0154035, 0.0154532, 0.0154837, 0.0155015", \
            "0.0137251, 0.014934, 0.0150884, 0.0151837, 0.015302, 0.0153276, 0.0153867", \
            "0.013744, 0.0147737, 0.0149755, 0.0151496, 0.0151585, 0.015341, 0.0154588", \
            "0.0138655, 0.0146206, 0.0147877, 0.0150013, 0.0151041, 0.015198, 0.0152587", \
            "0.0144821, 0.0146411, 0.0148265, 0.0150465, 0.0151984, 0.0153269, 0.0154154", \
            "0.0160773, 0.0151723, 0.0153142, 0.0155027, 0.0156794, 0.0158342, 0.0159505", \
            "0.0194657, 0.0168251, 0.0168401, 0.0169478, 0.0170909, 0.0172482, 0.0173837" \
          );
        }
      }
    }
  }
  cell (spx_inv_1) {
    area : 5.4432;
    cell_footprint : "inv";
    cell_leakage_power : 301.686;
    leakage_power () {
      value : 136.498;
      when : "!A";
    }
    leakage_power () {
      value : 466.874;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00303551;
      rise_capacitance : 0.00303541;
      fall_capacitance : 0.00303561;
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
            "0.0271196, 0.12706, 0.195645, 0.308951, 0.498591, 0.814605, 1.34126", \
            "0.0561586, 0.162043, 0.230835, 0.344323, 0.534101, 0.850209, 1.37693", \
            "0.0736501, 0.197227, 0.266021, 0.379554, 0.569396, 0.885568, 1.41233", \
            "0.0967742, 0.268163, 0.337145, 0.450624, 0.64047, 0.9567, 1.48353", \
            "0.125737, 0.382127, 0.475394, 0.593725, 0.783446, 1.09957, 1.62636", \
            "0.159579, 0.537744, 0.680099, 0.854381, 1.06973, 1.38573, 1.91222", \
            "0.195793, 0.739079, 0.954669, 1.22142, 1.55044, 1.95227, 2.48531" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0188096, 0.159584, 0.257637, 0.419799, 0.691325, 1.14387, 1.89811", \
            "0.0345404, 0.159603, 0.257642, 0.419796, 0.691315, 1.14386, 1.8981", \
            "0.0510552, 0.161959, 0.257678, 0.419815, 0.691318, 1.14384, 1.89809", \
            "0.0773178, 0.185677, 0.266987, 0.420046, 0.691338, 1.14386, 1.89808", \
            "0.117941, 0.263325, 0.32489, 0.450014, 0.695577, 1.14385, 1.89808", \
            "0.181479, 0.403965, 0.482839, 0.584778, 0.777911, 1.16682, 1.89808", \
            "0.286015, 0.623536, 0.745015, 0.892296, 1.07793, 1.37324, 1.98358" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0244412, 0.105356, 0.160945, 0.252801, 0.406553, 0.662774, 1.08979", \
            "0.0530601, 0.14145, 0.197183, 0.289154, 0.442989, 0.699264, 1.12631", \
            "0.0706043, 0.177655, 0.233357, 0.325343, 0.479206, 0.735506, 1.16257", \
            "0.0948921, 0.24904, 0.306518, 0.398332, 0.552129, 0.808411, 1.23548", \
            "0.126795, 0.359167, 0.442843, 0.545585, 0.698891, 0.954914, 1.38182", \
            "0.167034, 0.513779, 0.642058, 0.798573, 0.99125, 1.24884, 1.67497", \
            "0.216228, 0.721615, 0.917519, 1.15844, 1.45436, 1.81456, 2.26409" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0142865, 0.12132, 0.195873, 0.319172, 0.525625, 0.869713, 1.44319", \
            "0.029795, 0.121332, 0.195885, 0.319184, 0.525625, 0.869707, 1.44319", \
            "0.0453553, 0.125582, 0.196009, 0.319202, 0.525636, 0.86971, 1.44318", \
            "0.0707756, 0.152889, 0.209724, 0.321035, 0.525657, 0.869724, 1.44318", \
            "0.110745, 0.230276, 0.274198, 0.359423, 0.535908, 0.869732, 1.44319", \
            "0.174798, 0.362386, 0.426016, 0.505416, 0.633471, 0.90863, 1.44434", \
            "0.279895, 0.574005, 0.674098, 0.793659, 0.941597, 1.14301, 1.56598" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00315618, 0.00338164, 0.00339786, 0.0034083, 0.00341523, 0.00341879, 0.0034192", \
            "0.00302158, 0.00325773, 0.00330798, 0.003343, 0.00338342, 0.0033956, 0.00340893", \
            "0.00307901, 0.00320462, 0.00326148, 0.00331423, 0.00334209, 0.0033753, 0.00339273", \
            "0.00321184, 0.00318363, 0.00320183, 0.00326399, 0.00329582, 0.00333344, 0.0033612", \
            "0.00361347, 0.00329362, 0.00325589, 0.00326761, 0.00328145, 0.00331475, 0.00334531", \
            "0.00456071, 0.00374974, 0.00359663, 0.00348807, 0.00340917, 0.00337668, 0.00337151", \
            "0.00667025, 0.00503962, 0.00466125, 0.00431676, 0.0040103, 0.00377686, 0.00361955" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000242287, -4.16665e-05, -2.89941e-05, -2.10492e-05, -1.62413e-05, -1.3382e-05, -1.17279e-05", \
            "-0.000387202, -0.000141458, -9.75087e-05, -6.63556e-05, -3.90011e-05, -2.73742e-05, -1.57391e-05", \
            "-0.000365697, -0.000198874, -0.000147328, -0.000106263, -6.65382e-05, -4.75986e-05, -3.03019e-05", \
            "-0.00020213, -0.000224552, -0.000178207, -0.000139602, -9.13079e-05, -6.12241e-05, -4.18709e-05", \
            "0.000217206, -0.000114638, -0.000127689, -0.000124517, -9.82577e-05, -7.32252e-05, -5.2265e-05", \
            "0.00119798, 0.000376448, 0.000230387, 0.000113079, 4.37117e-05, 7.03538e-06, -7.9043e-06", \
            "0.00335144, 0.00176268, 0.00137585, 0.00100751, 0.000693984, 0.000450095, 0.00027999" \
          );
        }
      }
    }
  }
  cell (spx_inv_4) {
    area : 10.8864;
    cell_footprint : "inv";
    cell_leakage_power : 1206.47;
    leakage_power () {
      value : 545.47;
      when : "!A";
    }
    leakage_power () {
      value : 1867.46;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0114169;
      rise_capacitance : 0.0114243;
      fall_capacitance : 0.0114094;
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
            "0.0208528, 0.124584, 0.193167, 0.306471, 0.496108, 0.812121, 1.33878", \
            "0.0442422, 0.159597, 0.228381, 0.34186, 0.53163, 0.847732, 1.37444", \
            "0.0565351, 0.194807, 0.263584, 0.377109, 0.566937, 0.883097, 1.40985", \
            "0.0723039, 0.265628, 0.33474, 0.448198, 0.638028, 0.954229, 1.48106", \
            "0.0911631, 0.378382, 0.472591, 0.59132, 0.781024, 1.09713, 1.62391", \
            "0.111948, 0.532207, 0.675923, 0.85124, 1.06732, 1.38332, 1.90978", \
            "0.13154, 0.730893, 0.948424, 1.21674, 1.54695, 1.94965, 2.48291" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0110294, 0.156509, 0.254562, 0.416724, 0.68825, 1.14079, 1.89503", \
            "0.0282081, 0.156528, 0.254565, 0.416721, 0.68824, 1.14079, 1.89503", \
            "0.0420555, 0.159139, 0.254597, 0.416729, 0.688254, 1.14077, 1.89501", \
            "0.0633966, 0.183505, 0.264262, 0.41706, 0.688258, 1.14078, 1.89501", \
            "0.0966668, 0.261407, 0.322925, 0.447526, 0.692672, 1.14079, 1.895", \
            "0.150916, 0.40115, 0.480755, 0.583031, 0.775578, 1.16405, 1.89501", \
            "0.243638, 0.619112, 0.741847, 0.890011, 1.07621, 1.37112, 1.98095" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.019269, 0.103319, 0.158906, 0.25076, 0.404511, 0.660731, 1.08774", \
            "0.0423618, 0.139432, 0.195157, 0.287123, 0.440953, 0.697225, 1.12427", \
            "0.0551321, 0.17566, 0.23135, 0.32332, 0.477178, 0.733474, 1.16054", \
            "0.0724768, 0.24674, 0.30454, 0.396336, 0.550111, 0.806392, 1.23345", \
            "0.0946159, 0.35579, 0.440291, 0.543614, 0.696905, 0.95291, 1.37979", \
            "0.121971, 0.508689, 0.63825, 0.795735, 0.989108, 1.24686, 1.67297", \
            "0.154504, 0.714074, 0.911799, 1.15417, 1.45119, 1.81218, 2.26211" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00840756, 0.118986, 0.193538, 0.316837, 0.52329, 0.867378, 1.44086", \
            "0.0247472, 0.119008, 0.193549, 0.316849, 0.52329, 0.867372, 1.44085", \
            "0.0378934, 0.123583, 0.193706, 0.316865, 0.523311, 0.867382, 1.44084", \
            "0.0589748, 0.151455, 0.207753, 0.318845, 0.523331, 0.8674, 1.44085", \
            "0.0921674, 0.228813, 0.272973, 0.357764, 0.533807, 0.867401, 1.44085", \
            "0.146774, 0.36028, 0.424461, 0.504258, 0.63193, 0.906658, 1.44207", \
            "0.239658, 0.570474, 0.671606, 0.791893, 0.940283, 1.14167, 1.56415" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0106806, 0.0118746, 0.0119391, 0.0119806, 0.0120053, 0.0120196, 0.0120289", \
            "0.0104583, 0.0113967, 0.0115933, 0.011728, 0.0118869, 0.0119334, 0.0119814", \
            "0.0107648, 0.0111973, 0.0114177, 0.0116208, 0.0117246, 0.0118532, 0.0119187", \
            "0.0114922, 0.0111301, 0.011197, 0.0114326, 0.0115496, 0.0116956, 0.0118034", \
            "0.0133135, 0.011595, 0.0114336, 0.0114651, 0.0115105, 0.0116306, 0.0117485", \
            "0.0174441, 0.0134492, 0.0128189, 0.0123672, 0.0120366, 0.0118946, 0.0118619", \
            "0.0263371, 0.0186509, 0.0171082, 0.0157081, 0.0144669, 0.013518, 0.0128692" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "-0.00213276, -0.00100165, -0.000951974, -0.000921257, -0.000902546, -0.00089144, -0.000885039", \
            "-0.00242998, -0.0013867, -0.00121497, -0.00109397, -0.000988885, -0.000944435, -0.000899498", \
            "-0.00219578, -0.00160701, -0.00140715, -0.00124897, -0.00109366, -0.0010222, -0.000955823", \
            "-0.00140694, -0.00169314, -0.00151069, -0.0013712, -0.00118328, -0.00106992, -0.000997544", \
            "0.000497039, -0.001222, -0.00128816, -0.00129236, -0.00119741, -0.00110802, -0.00103237", \
            "0.00472649, 0.000775507, 0.000170007, -0.000317684, -0.000610208, -0.000771411, -0.000843372", \
            "0.0137231, 0.00636527, 0.00478609, 0.00328849, 0.00201466, 0.00102201, 0.00032559" \
          );
        }
      }
    }
  }
}
