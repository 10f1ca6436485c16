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
        cell_rise (delay_8x8_drive2) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.005675, 0.01135, 0.0227, 0.0454, 0.0908, 0.1816, 0.6");
          values ( \
            "0.0757077, 0.0894604, 0.102849, 0.126995, 0.173191, 0.264431, 0.446311, 1.28359", \
            "0.080001, 0.0937443, 0.107131, 0.131285, 0.17749, 0.268733, 0.450611, 1.28789", \
            "0.0888725, 0.102593, 0.115949, 0.140098, 0.186322, 0.277584, 0.459473, 1.29675", \
            "0.107259, 0.120899, 0.134214, 0.15834, 0.204602, 0.295924, 0.477855, 1.31517", \
            "0.144153, 0.157818, 0.171094, 0.195165, 0.241419, 0.3328, 0.514798, 1.35218", \
            "0.226159, 0.243909, 0.259123, 0.284232, 0.330444, 0.421323, 0.603039, 1.44028", \
            "0.352263, 0.377371, 0.398094, 0.42836, 0.47655, 0.566981, 0.747929, 1.58363", \
            "0.546194, 0.580696, 0.610492, 0.652972, 0.712323, 0.805642, 0.984996, 1.81854" \
          );
        }
        rise_transition (delay_8x8_drive2) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.005675, 0.01135, 0.0227, 0.0454, 0.0908, 0.1816, 0.6");
          values ( \
            "0.0228646, 0.0345991, 0.0493314, 0.0802384, 0.14422, 0.273942, 0.534058, 1.73304", \
            "0.0228647, 0.0346014, 0.0493339, 0.0802388, 0.14422, 0.273943, 0.534058, 1.73304", \
            "0.0228808, 0.0346267, 0.0493523, 0.0802486, 0.144219, 0.273943, 0.534058, 1.73304", \
            "0.023027, 0.03478, 0.0494583, 0.0803032, 0.144235, 0.273949, 0.534062, 1.73304", \
            "0.024773, 0.0357564, 0.0500982, 0.0805838, 0.144282, 0.273973, 0.534065, 1.73305", \
            "0.0391645, 0.0487325, 0.0602195, 0.0865507, 0.146724, 0.274539, 0.534097, 1.73305", \
            "0.0644092, 0.0753354, 0.0859465, 0.107145, 0.158758, 0.279947, 0.536459, 1.7331", \
            "0.10753, 0.121913, 0.135228, 0.156236, 0.197029, 0.300146, 0.545197, 1.73628" \
          );
        }
        cell_fall (delay_8x8_drive2) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.005675, 0.01135, 0.0227, 0.0454, 0.0908, 0.1816, 0.6");
          values ( \
            "0.0727903, 0.0875831, 0.102082, 0.12798, 0.177024, 0.273493, 0.465606, 1.34972", \
            "0.0770725, 0.0918524, 0.106355, 0.132264, 0.181316, 0.277786, 0.469897, 1.35401", \
            "0.0858314, 0.100554, 0.115036, 0.14096, 0.190043, 0.286534, 0.478656, 1.36278", \
            "0.103691, 0.118292, 0.132735, 0.15868, 0.207836, 0.304403, 0.496574, 1.38074", \
            "0.137824, 0.152524, 0.166979, 0.192939, 0.242147, 0.338814, 0.531066, 1.4153", \
            "0.206417, 0.224381, 0.240482, 0.267599, 0.317213, 0.413648, 0.605607, 1.4897", \
            "0.298759, 0.3231, 0.343509, 0.374441, 0.425618, 0.521927, 0.713642, 1.59643", \
            "0.405339, 0.438592, 0.467175, 0.508294, 0.567806, 0.666196, 0.856553, 1.73783" \
          );
        }
        fall_transition (delay_8x8_drive2) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.005675, 0.01135, 0.0227, 0.0454, 0.0908, 0.1816, 0.6");
          values ( \
            "0.02267, 0.035324, 0.0505142, 0.0814705, 0.144893, 0.273476, 0.531511, 1.72103", \
            "0.0226705, 0.0353289, 0.0505168, 0.0814707, 0.144893, 0.273476, 0.531511, 1.72103", \
            "0.022691, 0.0353666, 0.050543, 0.0814792, 0.144896, 0.273477, 0.531512, 1.72103", \
            "0.0227912, 0.0355215, 0.0506364, 0.0815232, 0.14491, 0.273481, 0.531512, 1.72103", \
            "0.025123, 0.0367767, 0.051485, 0.0818437, 0.145019, 0.273511, 0.531525, 1.72103", \
            "0.0379925, 0.0484277, 0.0608783, 0.0881191, 0.148192, 0.274528, 0.531575, 1.72103", \
            "0.0619979, 0.0725882, 0.0835116, 0.106231, 0.159428, 0.280284, 0.534854, 1.72121", \
            "0.103941, 0.117662, 0.129906, 0.150169, 0.192646, 0.298846, 0.543591, 1.7252" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_drive2) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.005675, 0.01135, 0.0227, 0.0454, 0.0908, 0.1816, 0.6");
          values ( \
            "0.00538817, 0.00560112, 0.00576254, 0.00590792, 0.00600494, 0.00605695, 0.00608276, 0.00610214", \
            "0.00533264, 0.00554406, 0.00570361, 0.00585125, 0.00595147, 0.00600385, 0.00602955, 0.00604005", \
            "0.00526048, 0.00546585, 0.00561075, 0.00575591, 0.00585814, 0.00592179, 0.00593098, 0.00602436", \
            "0.00516115, 0.00533621, 0.00546488, 0.00560735, 0.00572787, 0.00578861, 0.0058815, 0.00591027", \
            "0.00509267, 0.00521414, 0.00531201, 0.00544783, 0.00558406, 0.00568765, 0.00576824, 0.00575668", \
            "0.0052477, 0.00528412, 0.00535131, 0.00545527, 0.00557639, 0.0057022, 0.00580494, 0.00591236", \
            "0.00606161, 0.00593572, 0.00592842, 0.0059615, 0.00604642, 0.00616037, 0.00627912, 0.00642736", \
            "0.00861846, 0.00815074, 0.00798551, 0.00789077, 0.00787492, 0.00792316, 0.00801448, 0.00818183" \
          );
        }
        fall_power (energy_8x8_drive2) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.005675, 0.01135, 0.0227, 0.0454, 0.0908, 0.1816, 0.6");
          values ( \
            "0.00832101, 0.00857465, 0.00875867, 0.00890376, 0.00899716, 0.00904844, 0.00907461, 0.0091", \
            "0.00827338, 0.00852909, 0.00870829, 0.0088564, 0.00895198, 0.00900336, 0.0090289, 0.00904157", \
            "0.00821299, 0.00845696, 0.00861839, 0.00876946, 0.00887113, 0.00893181, 0.00894621, 0.00902861", \
            "0.00811614, 0.00831638, 0.00846267, 0.00861763, 0.00874124, 0.00879909, 0.00890711, 0.00893807", \
            "0.00810075, 0.00820661, 0.00829262, 0.00845201, 0.00860332, 0.00871339, 0.00880867, 0.00882959", \
            "0.00815931, 0.00823056, 0.00830381, 0.00843808, 0.00858606, 0.00874325, 0.00884823, 0.00893077", \
            "0.00894597, 0.00884527, 0.00883803, 0.00889299, 0.00899688, 0.00913972, 0.00927511, 0.00941713", \
            "0.0114177, 0.0110003, 0.0108383, 0.0107532, 0.0107463, 0.0108196, 0.0109331, 0.0111136" \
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
        cell_rise (delay_8x8_drive4) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
          values ( \
            "0.0718822, 0.0875027, 0.100973, 0.125383, 0.172188, 0.264651, 0.448958, 1.31093", \
            "0.0762525, 0.0918591, 0.105326, 0.129744, 0.17656, 0.269028, 0.453333, 1.3153", \
            "0.0852252, 0.100798, 0.114233, 0.138644, 0.185479, 0.277967, 0.462284, 1.32425", \
            "0.103725, 0.119214, 0.1326, 0.156986, 0.203857, 0.296406, 0.480766, 1.34277", \
            "0.140569, 0.156088, 0.169421, 0.193748, 0.240598, 0.333204, 0.517633, 1.37972", \
            "0.221213, 0.241394, 0.256597, 0.281746, 0.328414, 0.420395, 0.60449, 1.46639", \
            "0.344446, 0.372881, 0.393462, 0.423579, 0.47182, 0.563081, 0.746181, 1.60628", \
            "0.530983, 0.569029, 0.598534, 0.640804, 0.700008, 0.793472, 0.974431, 1.83174" \
          );
        }
        rise_transition (delay_8x8_drive4) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
          values ( \
            "0.0218434, 0.034959, 0.0499344, 0.0813624, 0.146303, 0.277791, 0.541362, 1.77568", \
            "0.0218444, 0.0349626, 0.0499371, 0.0813626, 0.146303, 0.277791, 0.541362, 1.77568", \
            "0.0218714, 0.0349809, 0.0499604, 0.0813699, 0.146304, 0.277793, 0.541363, 1.77568", \
            "0.0219583, 0.0351351, 0.0500776, 0.0814146, 0.14632, 0.2778, 0.541366, 1.77568", \
            "0.0242607, 0.0362387, 0.0506341, 0.0816745, 0.146353, 0.277799, 0.54137, 1.77568", \
            "0.0391192, 0.0495215, 0.0611571, 0.0878831, 0.14876, 0.278367, 0.541399, 1.77569", \
            "0.0658969, 0.0777272, 0.0880682, 0.109317, 0.16135, 0.284028, 0.543857, 1.77572", \
            "0.112533, 0.127231, 0.140275, 0.160894, 0.201239, 0.30509, 0.553136, 1.77895" \
          );
        }
        cell_fall (delay_8x8_drive4) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
          values ( \
            "0.0742598, 0.0909565, 0.10512, 0.129999, 0.176494, 0.26746, 0.44837, 1.2939", \
            "0.0785397, 0.0952221, 0.109389, 0.134277, 0.18078, 0.271746, 0.452655, 1.29818", \
            "0.0873197, 0.103951, 0.118097, 0.142996, 0.189523, 0.280507, 0.461426, 1.30696", \
            "0.105302, 0.121809, 0.135915, 0.160825, 0.207412, 0.298457, 0.479419, 1.32498", \
            "0.140353, 0.156864, 0.170954, 0.19587, 0.242513, 0.333655, 0.51469, 1.36033", \
            "0.213312, 0.233508, 0.249207, 0.275306, 0.322317, 0.413128, 0.593814, 1.43925", \
            "0.314465, 0.341732, 0.361831, 0.391953, 0.440865, 0.531596, 0.711762, 1.55551", \
            "0.440434, 0.47672, 0.504676, 0.545009, 0.602773, 0.696083, 0.874666, 1.71622" \
          );
        }
        fall_transition (delay_8x8_drive4) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
          values ( \
            "0.0227621, 0.0360819, 0.0503202, 0.0792346, 0.138566, 0.259272, 0.501918, 1.63869", \
            "0.0227634, 0.0360851, 0.0503226, 0.0792343, 0.138565, 0.259272, 0.501918, 1.63869", \
            "0.0227798, 0.0361121, 0.0503455, 0.0792478, 0.138567, 0.259272, 0.501919, 1.63869", \
            "0.0229216, 0.0362629, 0.0504285, 0.0793029, 0.13858, 0.259275, 0.501919, 1.63869", \
            "0.024956, 0.0372771, 0.0511186, 0.0796148, 0.138663, 0.25931, 0.501934, 1.63869", \
            "0.0385199, 0.0497705, 0.0613621, 0.0865063, 0.142101, 0.260385, 0.501986, 1.63869", \
            "0.0651557, 0.0762539, 0.0861673, 0.106832, 0.155451, 0.267553, 0.505668, 1.6389", \
            "0.111281, 0.124741, 0.136132, 0.15485, 0.193104, 0.289294, 0.516309, 1.64336" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_drive4) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
          values ( \
            "0.0097879, 0.0102903, 0.0106104, 0.0108858, 0.011083, 0.011189, 0.011241, 0.0112832", \
            "0.00970241, 0.0101949, 0.01051, 0.0107975, 0.0110006, 0.0111085, 0.0111591, 0.0111835", \
            "0.00959044, 0.0100427, 0.010335, 0.0106286, 0.0108461, 0.0109747, 0.0110014, 0.011166", \
            "0.00942749, 0.00981585, 0.0100754, 0.0103642, 0.0106184, 0.0107444, 0.0109137, 0.0109694", \
            "0.00944576, 0.00957964, 0.00979506, 0.0100583, 0.010326, 0.0105703, 0.0106992, 0.0107095", \
            "0.00963719, 0.00968601, 0.00982008, 0.0100145, 0.0102556, 0.0105148, 0.0107247, 0.0109408", \
            "0.0111945, 0.0108042, 0.0107765, 0.010829, 0.010992, 0.0112139, 0.0114524, 0.0117564", \
            "0.0159909, 0.0146765, 0.0142849, 0.0140572, 0.0140038, 0.0140817, 0.0142611, 0.0146034" \
          );
        }
        fall_power (energy_8x8_drive4) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
          values ( \
            "0.0150243, 0.0156076, 0.0159567, 0.0162217, 0.0164145, 0.0165215, 0.0165765, 0.0166337", \
            "0.0149425, 0.0155111, 0.0158542, 0.0161405, 0.0163365, 0.0164434, 0.0164968, 0.0165239", \
            "0.0148434, 0.0153574, 0.0156808, 0.0159858, 0.0161986, 0.0163203, 0.0163612, 0.0164855", \
            "0.0146757, 0.0151529, 0.0154285, 0.0157009, 0.0159951, 0.0160952, 0.0162769, 0.0163371", \
            "0.0146783, 0.0148972, 0.0151803, 0.0154753, 0.0157127, 0.0160039, 0.0161036, 0.0161492", \
            "0.0149194, 0.0149679, 0.0150859, 0.0153428, 0.0156156, 0.0159379, 0.0161434, 0.0163113", \
            "0.0164478, 0.0160479, 0.0159961, 0.0160838, 0.0162689, 0.0165468, 0.0168066, 0.0170863", \
            "0.0211367, 0.0198666, 0.0194392, 0.0192068, 0.0191488, 0.0192707, 0.0194799, 0.019827" \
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
        cell_rise (delay_8x8_drive1) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.002875, 0.00575, 0.0115, 0.023, 0.046, 0.092, 0.3");
          values ( \
            "0.0238278, 0.0326501, 0.045728, 0.0714552, 0.122547, 0.224484, 0.428212, 1.34922", \
            "0.0278813, 0.0367414, 0.0499243, 0.0757834, 0.126985, 0.228993, 0.432762, 1.3538", \
            "0.036659, 0.0453899, 0.0585813, 0.0845456, 0.135886, 0.238009, 0.441851, 1.36294", \
            "0.0516165, 0.0630346, 0.0764828, 0.102403, 0.153833, 0.256089, 0.460042, 1.38123", \
            "0.071296, 0.0890319, 0.109274, 0.138773, 0.190112, 0.292427, 0.496485, 1.41783", \
            "0.10554, 0.136338, 0.172185, 0.224426, 0.296936, 0.402337, 0.606354, 1.52782", \
            "0.14932, 0.199338, 0.259442, 0.350075, 0.478105, 0.651048, 0.882299, 1.80328", \
            "0.200096, 0.277338, 0.372302, 0.5201, 0.737564, 1.04093, 1.44668, 2.49747" \
          );
        }
        rise_transition (delay_8x8_drive1) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.002875, 0.00575, 0.0115, 0.023, 0.046, 0.092, 0.3");
          values ( \
            "0.0189823, 0.0308691, 0.0490945, 0.0855521, 0.158472, 0.304321, 0.596016, 1.91498", \
            "0.0189855, 0.0308665, 0.0490953, 0.0855521, 0.158471, 0.304321, 0.596016, 1.91498", \
            "0.020655, 0.0311225, 0.049105, 0.0855586, 0.158473, 0.304317, 0.596014, 1.91498", \
            "0.0305438, 0.0378628, 0.052125, 0.0856855, 0.158489, 0.304319, 0.596007, 1.91498", \
            "0.0484585, 0.0582222, 0.069821, 0.0955639, 0.159855, 0.304339, 0.596018, 1.91497", \
            "0.0877168, 0.105344, 0.125244, 0.154253, 0.200459, 0.316837, 0.596041, 1.91496", \
            "0.156401, 0.18783, 0.224161, 0.276187, 0.347184, 0.445394, 0.654324, 1.91495", \
            "0.286056, 0.337242, 0.398972, 0.491679, 0.62105, 0.791617, 1.01771, 1.99822" \
          );
        }
        cell_fall (delay_8x8_drive1) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.002875, 0.00575, 0.0115, 0.023, 0.046, 0.092, 0.3");
          values ( \
            "0.0205932, 0.0275352, 0.0378473, 0.0581846, 0.0986256, 0.179357, 0.340733, 1.07031", \
            "0.0248459, 0.0318638, 0.0422746, 0.062711, 0.103225, 0.184002, 0.345403, 1.075", \
            "0.0338701, 0.0408268, 0.0512845, 0.0718208, 0.112437, 0.193287, 0.354731, 1.08436", \
            "0.0480055, 0.05817, 0.0697451, 0.0902649, 0.130954, 0.211891, 0.373401, 1.10309", \
            "0.0673679, 0.0831262, 0.101205, 0.127381, 0.168305, 0.249242, 0.410802, 1.14055", \
            "0.10253, 0.130313, 0.162501, 0.209166, 0.273743, 0.362244, 0.523519, 1.25315", \
            "0.150046, 0.196375, 0.251444, 0.333524, 0.448438, 0.602801, 0.80672, 1.53537", \
            "0.211132, 0.284344, 0.373453, 0.510347, 0.708893, 0.9825, 1.34552, 2.24834" \
          );
        }
        fall_transition (delay_8x8_drive1) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.002875, 0.00575, 0.0115, 0.023, 0.046, 0.092, 0.3");
          values ( \
            "0.0140961, 0.0229178, 0.0364571, 0.063537, 0.117697, 0.226024, 0.442681, 1.42234", \
            "0.0140955, 0.0229177, 0.036456, 0.0635354, 0.117696, 0.226024, 0.442681, 1.42234", \
            "0.0163726, 0.0236167, 0.0364635, 0.0635425, 0.117702, 0.226021, 0.44268, 1.42234", \
            "0.0260008, 0.031229, 0.0407522, 0.0643146, 0.117707, 0.226034, 0.442681, 1.42234", \
            "0.0425978, 0.0504017, 0.0595663, 0.0763889, 0.120948, 0.22606, 0.442694, 1.42233", \
            "0.0805308, 0.0950155, 0.11124, 0.134377, 0.167731, 0.245215, 0.443257, 1.42234", \
            "0.14906, 0.1763, 0.206825, 0.249624, 0.306868, 0.384129, 0.520298, 1.42234", \
            "0.279771, 0.326738, 0.381668, 0.461444, 0.569074, 0.707748, 0.8875, 1.54914" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_drive1) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.002875, 0.00575, 0.0115, 0.023, 0.046, 0.092, 0.3");
          values ( \
            "0.0032348, 0.003303, 0.00334931, 0.003383, 0.00340407, 0.0034161, 0.00342203, 0.0034262", \
            "0.00314829, 0.00322666, 0.00328968, 0.00334385, 0.00338139, 0.00340407, 0.00341631, 0.00342234", \
            "0.00308349, 0.00313079, 0.00321643, 0.0032916, 0.00335246, 0.00339221, 0.00341416, 0.00342864", \
            "0.00303929, 0.00306242, 0.00312253, 0.00320278, 0.00328036, 0.00334175, 0.00338173, 0.00341296", \
            "0.00305399, 0.00308392, 0.00307117, 0.00314105, 0.00319727, 0.00327392, 0.00333549, 0.0033906", \
            "0.00329813, 0.00326032, 0.00322225, 0.00318674, 0.0031801, 0.00321582, 0.00327433, 0.00335971", \
            "0.00415065, 0.00400757, 0.00386242, 0.00369281, 0.00353259, 0.00340667, 0.00334296, 0.00335367", \
            "0.00668331, 0.00636006, 0.00600858, 0.00555868, 0.00505786, 0.00455357, 0.00410651, 0.00362374" \
          );
        }
        fall_power (energy_8x8_drive1) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.002875, 0.00575, 0.0115, 0.023, 0.046, 0.092, 0.3");
          values ( \
            "-0.000165476, -0.000106268, -6.93034e-05, -4.30995e-05, -2.69937e-05, -1.79183e-05, -1.34432e-05, -8.88188e-06", \
            "-0.000250806, -0.000174118, -0.000119016, -7.43401e-05, -4.48737e-05, -2.76964e-05, -1.87017e-05, -1.33022e-05", \
            "-0.000314402, -0.000275563, -0.000180107, -0.00011517, -6.56113e-05, -3.42456e-05, -1.70953e-05, -5.78577e-06", \
            "-0.000390094, -0.000338812, -0.000274313, -0.000197681, -0.000126381, -7.45925e-05, -4.26889e-05, -1.79908e-05", \
            "-0.000364903, -0.000358577, -0.000320145, -0.000266104, -0.000186677, -0.000116696, -6.84631e-05, -3.18994e-05", \
            "-0.00011214, -0.000165073, -0.000200179, -0.000217415, -0.00020927, -0.000165026, -0.000109877, -4.66823e-05", \
            "0.000775448, 0.000627193, 0.00048341, 0.000317661, 0.000153287, 3.03416e-05, -2.91555e-05, -3.54437e-05", \
            "0.00336726, 0.00306721, 0.00273805, 0.00230175, 0.00178849, 0.00126046, 0.000791905, 0.000283573" \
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
        cell_rise (delay_8x8_drive4) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
          values ( \
            "0.0173873, 0.0297799, 0.042592, 0.0677252, 0.117603, 0.217105, 0.415962, 1.34671", \
            "0.0215802, 0.033875, 0.0467865, 0.0720535, 0.122043, 0.221616, 0.420513, 1.35129", \
            "0.0299382, 0.0425613, 0.0554589, 0.0808215, 0.130948, 0.230634, 0.429604, 1.36044", \
            "0.0409874, 0.0597107, 0.0734052, 0.098701, 0.148906, 0.248719, 0.447797, 1.37873", \
            "0.0550661, 0.083982, 0.10504, 0.135101, 0.185225, 0.285075, 0.484251, 1.41533", \
            "0.0782702, 0.127696, 0.164838, 0.218103, 0.291122, 0.395023, 0.594128, 1.52534", \
            "0.106484, 0.185295, 0.247183, 0.339202, 0.467968, 0.640766, 0.870123, 1.80082", \
            "0.1359, 0.255766, 0.352946, 0.502278, 0.720227, 1.02292, 1.42665, 2.49504" \
          );
        }
        rise_transition (delay_8x8_drive4) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
          values ( \
            "0.0111272, 0.0273324, 0.0451215, 0.0807071, 0.151881, 0.294242, 0.578963, 1.91188", \
            "0.0111371, 0.0273311, 0.045121, 0.080707, 0.15188, 0.294243, 0.578963, 1.91188", \
            "0.0151822, 0.0279235, 0.0451266, 0.0807129, 0.151885, 0.294238, 0.578961, 1.91188", \
            "0.0248406, 0.0356066, 0.0488955, 0.0810445, 0.151886, 0.294244, 0.578954, 1.91187", \
            "0.0397573, 0.0556661, 0.0674995, 0.0918417, 0.1537, 0.294268, 0.578967, 1.91187", \
            "0.0718175, 0.100751, 0.121547, 0.150977, 0.196146, 0.308047, 0.578987, 1.91185", \
            "0.129104, 0.179424, 0.217155, 0.270358, 0.341849, 0.439615, 0.640647, 1.91186", \
            "0.24373, 0.323292, 0.386823, 0.481026, 0.611311, 0.781937, 1.0066, 1.99557" \
          );
        }
        cell_fall (delay_8x8_drive4) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
          values ( \
            "0.0154572, 0.025238, 0.0353394, 0.0552045, 0.0946834, 0.173486, 0.331003, 1.0683", \
            "0.0197641, 0.0295603, 0.039762, 0.0597304, 0.0992839, 0.178131, 0.335673, 1.07299", \
            "0.0277459, 0.0385514, 0.048778, 0.0688426, 0.108499, 0.187417, 0.345003, 1.08235", \
            "0.0385223, 0.0551974, 0.0672723, 0.0873031, 0.127024, 0.206028, 0.363675, 1.10108", \
            "0.0527012, 0.0785962, 0.0973719, 0.124086, 0.164407, 0.243388, 0.401085, 1.13854", \
            "0.0774811, 0.122521, 0.155817, 0.203539, 0.268518, 0.356439, 0.513827, 1.25115", \
            "0.109919, 0.183389, 0.240215, 0.323673, 0.439325, 0.593611, 0.796535, 1.53339", \
            "0.149617, 0.263827, 0.355256, 0.493842, 0.693092, 0.966296, 1.32762, 2.24639" \
          );
        }
        fall_transition (delay_8x8_drive4) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
          values ( \
            "0.00826343, 0.0202969, 0.033509, 0.0599397, 0.112804, 0.218541, 0.430017, 1.42004", \
            "0.00848588, 0.020297, 0.0335082, 0.0599392, 0.112805, 0.218542, 0.430017, 1.42004", \
            "0.0128647, 0.0213938, 0.0335243, 0.0599461, 0.112811, 0.21854, 0.430016, 1.42004", \
            "0.0214398, 0.0298478, 0.0385839, 0.0610289, 0.112814, 0.21855, 0.430018, 1.42004", \
            "0.0354945, 0.0485254, 0.0580259, 0.0739967, 0.116599, 0.218577, 0.430039, 1.42003", \
            "0.0671356, 0.0913773, 0.108137, 0.131928, 0.165047, 0.239225, 0.430891, 1.42004", \
            "0.124796, 0.169301, 0.201102, 0.244961, 0.30267, 0.379734, 0.511232, 1.42004", \
            "0.239736, 0.314323, 0.371167, 0.452539, 0.561192, 0.700044, 0.87885, 1.54736" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_drive4) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
          values ( \
            "0.0109347, 0.0116057, 0.0119313, 0.0118608, 0.0119503, 0.0119993, 0.012025, 0.0120461", \
            "0.0106489, 0.011253, 0.0115864, 0.0117084, 0.011861, 0.0119524, 0.0120011, 0.0120242", \
            "0.0105349, 0.0108606, 0.0111508, 0.0114424, 0.0116781, 0.0118599, 0.0119111, 0.012056", \
            "0.0104247, 0.0107203, 0.0108758, 0.0111074, 0.0114704, 0.0116633, 0.0118814, 0.0119845", \
            "0.0107122, 0.0107003, 0.0107976, 0.0109511, 0.0111415, 0.0115123, 0.0117031, 0.0119058", \
            "0.0118881, 0.0115066, 0.0112912, 0.0112014, 0.0111296, 0.0112987, 0.0115096, 0.0117846", \
            "0.0156645, 0.0146026, 0.0139518, 0.0132755, 0.0125881, 0.0120839, 0.0117923, 0.0117733", \
            "0.0263831, 0.0242141, 0.0227072, 0.0208636, 0.0187921, 0.0167479, 0.0149165, 0.0128795" \
          );
        }
        fall_power (energy_8x8_drive4) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1, 2.5074");
          index_2 ("0.001, 0.011225, 0.02245, 0.0449, 0.0898, 0.1796, 0.3592, 1.2");
          values ( \
            "-0.00182576, -0.00118886, -0.000925593, -0.00100578, -0.000937085, -0.000901003, -0.000883109, -0.0008647", \
            "-0.00215131, -0.00150976, -0.00121551, -0.00112779, -0.00100838, -0.000939536, -0.000903802, -0.00088219", \
            "-0.00227569, -0.00192496, -0.0016173, -0.0013479, -0.001151, -0.00100715, -0.00097678, -0.000851524", \
            "-0.00244381, -0.00217496, -0.00192542, -0.00159659, -0.00133065, -0.00113523, -0.000985306, -0.000899676", \
            "-0.00224747, -0.00219035, -0.00209802, -0.00187606, -0.00155265, -0.00132878, -0.00111047, -0.000952961", \
            "-0.000975778, -0.00135576, -0.00150259, -0.00163994, -0.00161406, -0.00148334, -0.00128127, -0.00100615", \
            "0.00293368, 0.00192404, 0.00131571, 0.000584704, -0.000100699, -0.000640974, -0.000904866, -0.000949107", \
            "0.0137964, 0.0118604, 0.0104832, 0.00865423, 0.00655288, 0.00438551, 0.00247026, 0.00034883" \
          );
        }
      }
    }
  }
}
