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
    cell_leakage_power : 873.286;
    leakage_power () {
      value : 1058.47;
      when : "!A";
    }
    leakage_power () {
      value : 688.101;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0027463;
      rise_capacitance : 0.00274797;
      fall_capacitance : 0.00274462;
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
            "0.0739818, 0.17985, 0.247426, 0.358872, 0.545285, 0.855856, 1.37341", \
            "0.109703, 0.215319, 0.282997, 0.394528, 0.580999, 0.891605, 1.40918", \
            "0.143706, 0.249497, 0.317203, 0.428783, 0.6153, 0.925943, 1.44354", \
            "0.195401, 0.305086, 0.372497, 0.483936, 0.670392, 0.98102, 1.49861", \
            "0.26767, 0.386442, 0.453617, 0.564814, 0.750789, 1.06113, 1.57856", \
            "0.364662, 0.502009, 0.568733, 0.679186, 0.864842, 1.17469, 1.69146", \
            "0.493452, 0.663594, 0.731829, 0.841524, 1.02617, 1.33524, 1.85155" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0217669, 0.158519, 0.254713, 0.414006, 0.680799, 1.12549, 1.86667", \
            "0.022116, 0.158536, 0.254725, 0.414013, 0.680803, 1.12549, 1.86667", \
            "0.0249108, 0.158602, 0.254739, 0.414015, 0.680814, 1.1255, 1.86667", \
            "0.0343254, 0.159693, 0.255076, 0.41404, 0.680827, 1.1255, 1.86668", \
            "0.0487073, 0.164058, 0.257323, 0.415228, 0.681301, 1.1255, 1.86668", \
            "0.0712319, 0.175319, 0.263549, 0.418644, 0.683564, 1.12691, 1.86713", \
            "0.104498, 0.203669, 0.281168, 0.428062, 0.688867, 1.1307, 1.8695" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.079539, 0.175559, 0.233248, 0.328103, 0.486598, 0.75055, 1.19035", \
            "0.114174, 0.210108, 0.267852, 0.362764, 0.521277, 0.785254, 1.22507", \
            "0.14719, 0.243479, 0.301293, 0.396249, 0.554814, 0.818818, 1.25864", \
            "0.196491, 0.297758, 0.355326, 0.450114, 0.6086, 0.872562, 1.31237", \
            "0.262891, 0.373619, 0.431517, 0.526401, 0.684404, 0.947952, 1.38753", \
            "0.346087, 0.474643, 0.533003, 0.627397, 0.785299, 1.04884, 1.48753", \
            "0.445582, 0.603691, 0.665204, 0.7599, 0.917038, 1.17963, 1.61823" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0230221, 0.131392, 0.207495, 0.334221, 0.546803, 0.901218, 1.49195", \
            "0.0232667, 0.131425, 0.207503, 0.334229, 0.546808, 0.901218, 1.49196", \
            "0.0262288, 0.131579, 0.20757, 0.334242, 0.546811, 0.901224, 1.49196", \
            "0.0350146, 0.13368, 0.208398, 0.334369, 0.546841, 0.90123, 1.49196", \
            "0.0494512, 0.140524, 0.212809, 0.336779, 0.547915, 0.901365, 1.49196", \
            "0.0718067, 0.15469, 0.221817, 0.342316, 0.551713, 0.903892, 1.49313", \
            "0.105444, 0.185263, 0.243517, 0.355513, 0.559049, 0.909125, 1.49697" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00540811, 0.0060609, 0.00610486, 0.00612974, 0.00614356, 0.0061518, 0.00615326", \
            "0.0051908, 0.00578603, 0.00586151, 0.00589493, 0.00601582, 0.0060051, 0.0060775", \
            "0.00512286, 0.00565313, 0.00574762, 0.00582286, 0.00586697, 0.00591578, 0.00595345", \
            "0.00524978, 0.0056358, 0.00574529, 0.00582522, 0.00590641, 0.00595393, 0.00598266", \
            "0.00559819, 0.00581095, 0.00591237, 0.00600739, 0.00609861, 0.00616451, 0.00620795", \
            "0.00656553, 0.00644865, 0.00653214, 0.00661655, 0.006713, 0.00679313, 0.00685346", \
            "0.00878491, 0.0080889, 0.00812645, 0.00818484, 0.00826544, 0.00834738, 0.00842014" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00854522, 0.00920255, 0.00924237, 0.00926655, 0.00928101, 0.00928948, 0.00929433", \
            "0.00837137, 0.0089565, 0.00901835, 0.00903949, 0.00916234, 0.00914479, 0.00921639", \
            "0.00824756, 0.00887936, 0.0089647, 0.00903522, 0.00904801, 0.00910349, 0.00913515", \
            "0.00839071, 0.00885461, 0.00892745, 0.00903329, 0.00906991, 0.00911172, 0.00913969", \
            "0.00876338, 0.00900023, 0.00909204, 0.00920226, 0.00926675, 0.00932369, 0.00936253", \
            "0.00974623, 0.00959682, 0.00967632, 0.0097769, 0.00985947, 0.00993154, 0.0099836", \
            "0.0119491, 0.0111711, 0.0112051, 0.0112793, 0.0113565, 0.011435, 0.0114992" \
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
    cell_leakage_power : 303.455;
    leakage_power () {
      value : 131.915;
      when : "!A";
    }
    leakage_power () {
      value : 474.996;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00302638;
      rise_capacitance : 0.00302627;
      fall_capacitance : 0.00302649;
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
            "0.0267848, 0.124959, 0.192352, 0.303692, 0.490044, 0.800581, 1.31811", \
            "0.0555955, 0.159968, 0.227557, 0.339072, 0.525553, 0.836179, 1.35377", \
            "0.0728214, 0.195154, 0.262748, 0.374303, 0.560846, 0.87153, 1.38916", \
            "0.0954125, 0.265931, 0.333855, 0.445366, 0.631909, 0.942632, 1.46034", \
            "0.12338, 0.378633, 0.471396, 0.588382, 0.774829, 1.08547, 1.60312", \
            "0.155157, 0.532096, 0.673725, 0.847008, 1.06093, 1.3715, 1.88886", \
            "0.187172, 0.729373, 0.944036, 1.20948, 1.53671, 1.93613, 2.46166" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0184763, 0.156811, 0.253168, 0.412525, 0.679354, 1.12407, 1.86526", \
            "0.0343187, 0.156836, 0.253178, 0.412524, 0.679343, 1.12406, 1.86525", \
            "0.0506662, 0.159399, 0.253214, 0.412544, 0.679347, 1.12405, 1.86524", \
            "0.077008, 0.183704, 0.263041, 0.412886, 0.679367, 1.12405, 1.86523", \
            "0.117624, 0.261686, 0.321981, 0.444058, 0.684197, 1.12407, 1.86523", \
            "0.18123, 0.401911, 0.480049, 0.580602, 0.768742, 1.1488, 1.86523", \
            "0.285848, 0.621174, 0.74157, 0.887512, 1.07137, 1.35937, 1.95521" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0248668, 0.108209, 0.165456, 0.26005, 0.418384, 0.682239, 1.12198", \
            "0.0538422, 0.144296, 0.201696, 0.296412, 0.454833, 0.718747, 1.15852", \
            "0.071782, 0.180518, 0.237876, 0.332612, 0.491065, 0.75501, 1.1948", \
            "0.096773, 0.252375, 0.311053, 0.405648, 0.564021, 0.827956, 1.26775", \
            "0.129935, 0.364336, 0.448838, 0.552943, 0.710852, 0.974522, 1.41416", \
            "0.172609, 0.522149, 0.65161, 0.809658, 1.00436, 1.26859, 1.70747", \
            "0.226513, 0.735701, 0.933254, 1.17634, 1.47507, 1.83893, 2.29689" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0146888, 0.12495, 0.201751, 0.328766, 0.541442, 0.895901, 1.48667", \
            "0.0300588, 0.124974, 0.201765, 0.328778, 0.54144, 0.895894, 1.48666", \
            "0.0457267, 0.128833, 0.20181, 0.328778, 0.54146, 0.895903, 1.48665", \
            "0.0711837, 0.155266, 0.214596, 0.330248, 0.541468, 0.895924, 1.48666", \
            "0.111358, 0.232368, 0.277427, 0.366823, 0.550383, 0.895915, 1.48665", \
            "0.175304, 0.365351, 0.429852, 0.510481, 0.644525, 0.931378, 1.48721", \
            "0.280248, 0.577896, 0.679301, 0.80056, 0.950632, 1.15923, 1.60139" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00315332, 0.00337388, 0.00338967, 0.00339968, 0.00340556, 0.00340922, 0.003411", \
            "0.00301856, 0.00325342, 0.00330258, 0.00333634, 0.00337613, 0.00338829, 0.00340094", \
            "0.00307546, 0.00320158, 0.00325757, 0.00330918, 0.00333564, 0.00336799, 0.00338462", \
            "0.00320632, 0.00318051, 0.00319833, 0.00326008, 0.00329032, 0.00332805, 0.00335501", \
            "0.00360529, 0.0032881, 0.00325105, 0.00326354, 0.00327708, 0.0033094, 0.00334023", \
            "0.00454633, 0.00373871, 0.00358712, 0.00348028, 0.00340268, 0.00337134, 0.00336639", \
            "0.00664175, 0.00501724, 0.00464073, 0.00429901, 0.00399629, 0.00376611, 0.00361113" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00024379, -4.06537e-05, -2.77608e-05, -1.96777e-05, -1.47777e-05, -1.18641e-05, -1.01808e-05", \
            "-0.000389208, -0.000142258, -9.76159e-05, -6.58682e-05, -3.80971e-05, -2.62151e-05, -1.44384e-05", \
            "-0.000368523, -0.000200837, -0.000148569, -0.000106787, -6.62252e-05, -4.68788e-05, -2.92355e-05", \
            "-0.000205392, -0.000227558, -0.000180459, -0.000141358, -9.19057e-05, -6.10847e-05, -4.12046e-05", \
            "0.000209402, -0.00011919, -0.000131778, -0.000127994, -0.000100656, -7.45681e-05, -5.26837e-05", \
            "0.00118154, 0.000367642, 0.000222892, 0.000106524, 3.82783e-05, 2.91824e-06, -1.05857e-05", \
            "0.00331719, 0.00174196, 0.00135864, 0.000993137, 0.000682003, 0.000440264, 0.000272389" \
          );
        }
      }
    }
  }
  cell (spx_inv_4) {
    area : 10.8864;
    cell_footprint : "inv";
    cell_leakage_power : 1213.55;
    leakage_power () {
      value : 527.145;
      when : "!A";
    }
    leakage_power () {
      value : 1899.95;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0113802;
      rise_capacitance : 0.0113876;
      fall_capacitance : 0.0113728;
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
            "0.0206334, 0.122529, 0.18992, 0.301258, 0.487608, 0.798143, 1.31567", \
            "0.0437333, 0.157569, 0.22515, 0.336652, 0.523128, 0.833748, 1.35133", \
            "0.0557433, 0.192763, 0.26036, 0.371899, 0.558432, 0.869106, 1.38673", \
            "0.0710365, 0.263429, 0.331479, 0.442984, 0.629504, 0.940216, 1.45788", \
            "0.0888038, 0.374941, 0.468588, 0.586031, 0.772453, 1.08308, 1.60071", \
            "0.107508, 0.526572, 0.669564, 0.843905, 1.05858, 1.36913, 1.88647", \
            "0.122846, 0.72123, 0.937832, 1.20482, 1.53323, 1.93353, 2.45929" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0108291, 0.153791, 0.250148, 0.409505, 0.676334, 1.12105, 1.86224", \
            "0.0280768, 0.153817, 0.250158, 0.409505, 0.676322, 1.12104, 1.86223", \
            "0.0418046, 0.156605, 0.250163, 0.409518, 0.676338, 1.12102, 1.86222", \
            "0.0632458, 0.181555, 0.260434, 0.409961, 0.67635, 1.12105, 1.86221", \
            "0.0964469, 0.259887, 0.320071, 0.441599, 0.681365, 1.12104, 1.86221", \
            "0.150754, 0.39922, 0.478059, 0.578882, 0.766489, 1.14611, 1.86222", \
            "0.243506, 0.616775, 0.738428, 0.885213, 1.06965, 1.35729, 1.95264" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0195388, 0.10611, 0.163355, 0.257947, 0.41628, 0.680135, 1.11987", \
            "0.0429958, 0.142218, 0.19961, 0.29432, 0.452736, 0.716647, 1.15642", \
            "0.0561458, 0.178455, 0.2358, 0.330528, 0.488976, 0.752913, 1.1927", \
            "0.0740625, 0.250055, 0.309006, 0.403579, 0.561947, 0.825872, 1.26566", \
            "0.097451, 0.360939, 0.446258, 0.550912, 0.708797, 0.972457, 1.41208", \
            "0.127166, 0.517019, 0.647766, 0.806784, 1.0022, 1.26655, 1.70541", \
            "0.164366, 0.728083, 0.927493, 1.17201, 1.47185, 1.83654, 2.29486" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00861039, 0.122547, 0.199347, 0.326362, 0.539038, 0.893496, 1.48426", \
            "0.0248735, 0.122576, 0.199355, 0.326373, 0.539036, 0.893489, 1.48426", \
            "0.0380359, 0.126738, 0.199402, 0.326396, 0.539056, 0.893495, 1.48425", \
            "0.0590803, 0.153709, 0.212663, 0.327919, 0.539076, 0.893509, 1.48425", \
            "0.092535, 0.231017, 0.276229, 0.365003, 0.54819, 0.893513, 1.48425", \
            "0.14691, 0.363177, 0.428306, 0.509248, 0.642894, 0.929342, 1.48484", \
            "0.239634, 0.574311, 0.676801, 0.798736, 0.94934, 1.15782, 1.5995" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.010689, 0.0118638, 0.0119251, 0.0119645, 0.0119893, 0.0120029, 0.012009", \
            "0.0104632, 0.0113989, 0.0115901, 0.0117201, 0.0118772, 0.0119203, 0.0119732", \
            "0.010769, 0.0112045, 0.0114206, 0.0116185, 0.0117172, 0.0118433, 0.01191", \
            "0.011488, 0.0111355, 0.0112019, 0.0114355, 0.011547, 0.0116892, 0.0117938", \
            "0.0132988, 0.0115911, 0.0114332, 0.0114667, 0.0115114, 0.0116286, 0.011739", \
            "0.0174021, 0.0134237, 0.0127983, 0.0123546, 0.0120301, 0.0118915, 0.011863", \
            "0.0262339, 0.01858, 0.0170445, 0.0156544, 0.014427, 0.0134912, 0.0128593" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "-0.00215827, -0.00101578, -0.000965205, -0.000933967, -0.000914899, -0.000903582, -0.000897071", \
            "-0.00245621, -0.00140789, -0.00123342, -0.00111016, -0.0010034, -0.00095796, -0.000912467", \
            "-0.00222665, -0.00163266, -0.00142996, -0.00126899, -0.00111044, -0.00103744, -0.000969706", \
            "-0.00144159, -0.00172285, -0.00153753, -0.00139594, -0.00120362, -0.00108747, -0.00101304", \
            "0.000445145, -0.00125806, -0.00132194, -0.00132415, -0.00122492, -0.00113131, -0.0010521", \
            "0.00463852, 0.000722514, 0.000122112, -0.000361699, -0.000649652, -0.000805654, -0.000871993", \
            "0.0135651, 0.0062641, 0.00469916, 0.00321309, 0.00194905, 0.000965015, 0.000277446" \
          );
        }
      }
    }
  }
}
