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
            "56.1093, 56.2676, 57.0211, 60.153, 72.2347, 99.2448, 118.515, 141.898" \
          );
        }
        fall_constraint (mpw_constraint_template_8_51d618ee) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "42.6722, 42.4997, 42.9192, 48.6664, 62.6749, 81.5821, 92.5274, 104.627" \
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
            "17.7835, 16.0412, 13.656, 9.68612, 3.0154, -5.07185, -16.3224", \
            "18.7835, 17.0412, 14.3447, 11.1443, 4.47362, -3.42127, -14.8693", \
            "21.4526, 19.7103, 16.5988, 13.0681, 7.21587, -0.958391, -12.2018", \
            "26.4932, 24.7508, 21.6393, 17.1086, 11.2564, 3.20293, -8.17808", \
            "34.7225, 32.9801, 29.6402, 24.4576, 17.8805, 9.58396, -1.79705", \
            "46.238, 44.4956, 41.1557, 35.2946, 27.5907, 18.4387, 6.44875", \
            "63.2959, 61.5535, 58.2136, 51.715, 42.8954, 32.1358, 18.6394" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "9.99888, 8.36343, 2.19378, -6.18282, -18.6413, -36.922, -48.6674, -62.1522", \
            "9.20368, 7.56823, 3.66498, -4.89346, -17.3519, -35.5619, -47.2138, -60.792", \
            "9.63447, 7.99902, 4.85025, -2.7108, -14.9199, -33.2971, -44.9596, -58.5272", \
            "13.164, 11.2574, 7.92552, 1.36447, -11.0672, -29.4443, -41.234, -55.059", \
            "21.0261, 19.2879, 15.956, 8.94849, -3.48314, -22.4804, -34.8919, -49.3352", \
            "32.699, 30.9608, 27.4062, 20.3987, 7.64323, -11.8765, -24.8934, -40.3741", \
            "48.1827, 46.4445, 42.8899, 35.3957, 22.6403, 2.7121, -10.6492, -26.7855" \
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
            "-5.72825, -4.50123, -2.13096, 1.18451, 6.08893, 13.3281, 23.8719", \
            "-7.13273, -5.90571, -3.77987, -0.310826, 4.59359, 11.8328, 22.3766", \
            "-9.5777, -8.35069, -6.22485, -2.7558, 2.14861, 9.3878, 20.0566", \
            "-13.7694, -12.5424, -10.2916, -6.82251, -1.73432, 5.50486, 16.1737", \
            "-19.8616, -18.5096, -16.1022, -12.3993, -7.31112, -0.0719383, 10.4035", \
            "-28.631, -27.279, -24.6275, -20.3692, -14.774, -7.31164, 3.16379", \
            "-41.3591, -40.0071, -37.2305, -32.8472, -26.9093, -19.0596, -7.81721" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "17.8651, 19.4395, 22.4672, 28.7789, 39.6194, 55.4644, 65.5758, 77.5973", \
            "16.3696, 17.944, 20.9716, 27.2834, 38.1239, 53.9688, 64.1925, 76.3101", \
            "13.9481, 15.5225, 18.5501, 24.8619, 35.8956, 51.8712, 62.1424, 74.3521", \
            "11.294, 12.8685, 15.8961, 22.2079, 33.2416, 49.384, 59.7032, 71.9899", \
            "9.09909, 10.6735, 13.5126, 19.8244, 31.3766, 47.519, 57.9382, 70.2545", \
            "6.98933, 8.27844, 11.1176, 17.4293, 29.8565, 47.144, 58.0111, 70.541", \
            "4.78509, 5.83851, 8.22083, 14.2559, 27.6831, 46.9705, 58.9878, 72.467" \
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
