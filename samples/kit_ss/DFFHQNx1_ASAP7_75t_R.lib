/* apcorner_kit_ss_DFFHQNx1_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner kit_ss */
library (apcorner_kit_ss_DFFHQNx1_ASAP7_75t_R) {
  comment : "apcorner 0.1.0: ASAP7 sequential cells at kit_ss (SS, 0.63 V, 100 C)";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.63);
  voltage_map (VSS, 0);
  default_fanout_load : 1;
  default_max_transition : 320;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_leakage_power_density : 0;
  default_cell_leakage_power : 0;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 0.63;
  operating_conditions (PVT_0P63V_100C_SS) {
    process : 1;
    temperature : 100;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_100C_SS;
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template (constraint_template_7x8_58308a15) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (mpw_constraint_template_8_51d618ee) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
  }
  lu_table_template (mpw_constraint_template_9_99b7b290) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.442508;
      rise_capacitance : 0.442508;
      fall_capacitance : 0.441613;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_8_51d618ee) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "56.1099, 56.2691, 57.0232, 60.1524, 72.2346, 99.2448, 118.515, 141.899" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "42.6642, 42.4947, 42.9158, 48.6539, 62.6889, 71.5913, 81.4564, 92.5477, 104.644" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.51909;
      rise_capacitance : 0.516032;
      fall_capacitance : 0.51909;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "18.1116, 16.1923, 13.1092, 8.61143, 2.77185, -5.02373, -16.2408", \
            "19.6116, 17.6923, 14.6092, 10.2364, 4.39685, -3.5661, -14.7832", \
            "22.136, 20.2167, 17.1336, 12.7608, 6.92125, -0.916696, -12.319", \
            "26.7256, 24.9313, 21.8482, 17.134, 11.1072, 3.26929, -8.13297", \
            "34.8011, 33.0068, 29.6482, 24.4631, 17.8092, 9.56596, -1.8363", \
            "46.3624, 44.5681, 41.2095, 35.2948, 27.6587, 18.4586, 6.4495", \
            "63.3241, 61.5298, 58.1713, 51.7207, 43.0129, 32.1012, 18.634" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "5.85757, 4.12266, 0.855344, -6.11606, -18.7234, -36.9666, -48.6243, -62.1156", \
            "7.05367, 5.31876, 2.05144, -4.79496, -17.2773, -35.5205, -47.1586, -60.6695", \
            "9.17058, 7.43568, 4.16836, -2.67805, -15.0354, -33.2786, -44.8916, -58.4276", \
            "13.215, 11.4801, 7.99866, 1.31346, -11.0439, -29.4194, -41.241, -54.9728", \
            "21.0184, 19.2835, 15.9271, 9.03762, -3.3197, -22.4539, -34.8034, -49.2875", \
            "32.7106, 30.9757, 27.4193, 20.3047, 7.65427, -11.8399, -24.8741, -40.312", \
            "48.0622, 46.3273, 42.7708, 35.3909, 22.4861, 2.6974, -10.665, -26.7747" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-5.72822, -4.50642, -2.1344, 1.17512, 6.08683, 13.2991, 23.7931", \
            "-7.13785, -5.91605, -3.78801, -0.322066, 4.58964, 11.8019, 22.4209", \
            "-9.58765, -8.36585, -6.23781, -2.77186, 2.13984, 9.35213, 19.9711", \
            "-13.7807, -12.5589, -10.3058, -6.83987, -1.75078, 5.46151, 16.2055", \
            "-19.8729, -18.5261, -16.116, -12.4147, -7.32561, -0.113319, 10.3958", \
            "-28.6424, -27.2956, -24.6403, -20.382, -14.7876, -7.33106, 3.1781", \
            "-41.3646, -40.0178, -37.2375, -32.8542, -26.9135, -19.0632, -7.80145" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "17.8652, 19.4397, 22.4684, 28.7785, 39.6209, 55.4627, 65.5761, 77.5998", \
            "16.3699, 17.9445, 20.9732, 27.2833, 38.1257, 53.9674, 64.1907, 76.3112", \
            "13.9485, 15.5231, 18.5517, 24.8619, 35.8964, 51.8728, 62.1425, 74.3509", \
            "11.2949, 12.8695, 15.8981, 22.2083, 33.2428, 49.3839, 59.7041, 71.987", \
            "9.09813, 10.6727, 13.5124, 19.8225, 31.377, 47.5182, 57.9399, 70.2513", \
            "6.98432, 8.27846, 11.1181, 17.4283, 29.8578, 47.144, 58.0101, 70.5405", \
            "4.77907, 5.83616, 8.20205, 14.255, 27.5595, 46.9723, 58.9737, 72.4709" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQN";
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "73.311, 81.4136, 94.6028, 116.628, 156.245, 233.301, 386.629", \
            "74.8767, 82.9792, 96.1683, 118.194, 157.812, 234.907, 388.284", \
            "78.0511, 86.1538, 99.3424, 121.369, 160.987, 238.11, 391.6", \
            "84.4462, 92.5496, 105.738, 127.764, 167.383, 244.519, 398.057", \
            "95.9094, 104.015, 117.204, 139.23, 178.849, 255.993, 409.59", \
            "113.335, 121.447, 134.638, 156.667, 196.286, 273.432, 427.045", \
            "138.669, 146.792, 159.985, 182.019, 221.635, 298.78, 452.398" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.4851, 40.9237, 61.3687, 100.969, 181.523, 346.085, 680.003", \
            "29.489, 40.9084, 61.3653, 100.966, 181.52, 346.084, 679.995", \
            "29.4895, 40.9084, 61.3638, 100.968, 181.522, 346.082, 679.997", \
            "29.4879, 40.9129, 61.362, 100.969, 181.524, 346.084, 679.991", \
            "29.4928, 40.9207, 61.3676, 100.971, 181.526, 346.085, 679.991", \
            "29.503, 40.9329, 61.3854, 100.992, 181.539, 346.086, 679.989", \
            "29.558, 40.9713, 61.4287, 101.012, 181.553, 346.088, 679.985" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "74.7032, 83.6697, 97.6997, 118.052, 151.487, 213.083, 333.953", \
            "76.294, 85.2608, 99.2905, 119.643, 153.079, 214.717, 335.633", \
            "79.4887, 88.4549, 102.484, 122.838, 156.277, 217.943, 338.962", \
            "85.9243, 94.8916, 108.923, 129.281, 162.724, 224.394, 345.39", \
            "97.4339, 106.4, 120.436, 140.802, 174.256, 235.955, 357.055", \
            "115, 123.952, 137.981, 158.358, 191.831, 253.548, 374.655", \
            "140.607, 149.536, 163.562, 183.957, 217.465, 279.215, 400.348" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "32.657, 42.724, 58.4815, 86.8365, 142.692, 258.337, 497.119", \
            "32.6467, 42.7148, 58.4832, 86.8321, 142.691, 258.336, 497.102", \
            "32.6518, 42.7188, 58.4846, 86.8344, 142.693, 258.342, 497.108", \
            "32.6839, 42.747, 58.5063, 86.8495, 142.701, 258.349, 497.093", \
            "32.7434, 42.8055, 58.5489, 86.8775, 142.715, 258.356, 497.111", \
            "32.788, 42.8542, 58.5944, 86.8987, 142.722, 258.361, 497.108", \
            "32.8435, 42.9214, 58.6579, 86.967, 142.772, 258.397, 497.123" \
          );
        }
      }
    }
  }
}
