/* apcorner_wcs_cold_DFFHQNx1_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner wcs_cold */
library (apcorner_wcs_cold_DFFHQNx1_ASAP7_75t_R) {
  comment : "apcorner 0.1.0: ASAP7 sequential cells at wcs_cold (SS, 0.63 V, -40 C)";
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
  nom_temperature : -40;
  nom_voltage : 0.63;
  operating_conditions (PVT_0P63V_M40C_SS) {
    process : 1;
    temperature : -40;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_M40C_SS;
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
  lu_table_template (constraint_template_8x8_a5ed708d) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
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
      capacitance : 0.435765;
      rise_capacitance : 0.435765;
      fall_capacitance : 0.434821;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_8_51d618ee) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "58.8694, 58.8694, 58.8694, 61.5256, 76.3694, 111.682, 138.175, 171.369" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "36.8434, 37.1559, 39.3434, 49.0309, 70.4372, 85.4915, 103.875, 126.22, 153.25" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.487725;
      rise_capacitance : 0.485978;
      fall_capacitance : 0.487725;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "14.302, 12.427, 10.0832, 4.61449, -4.13551, -16.323, -34.9168", \
            "15.6512, 13.62, 10.9637, 6.27623, -2.47377, -14.505, -33.0988", \
            "18.6196, 16.7446, 13.6196, 8.93207, 0.650822, -11.5367, -29.9742", \
            "24.5562, 22.6812, 19.4, 14.0875, 6.11875, -6.225, -24.8188", \
            "34.8105, 32.9355, 29.498, 23.7168, 15.2793, 3.09175, -15.8145", \
            "51.1364, 49.2614, 45.5114, 39.2614, 30.1989, 17.2301, -1.51989", \
            "76.772, 74.897, 70.9908, 64.1158, 54.1158, 40.0533, 20.0533" \
          );
        }
        fall_constraint (constraint_template_8x8_a5ed708d) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "3.16902, 0.981523, -4.17473, -11.6747, -25.7372, -49.4872, -65.1071, -84.0185", \
            "3.44459, 2.03834, -2.49291, -9.83666, -23.7429, -47.0242, -62.6881, -81.7117", \
            "5.51134, 3.79259, 0.511344, -6.83241, -20.4262, -43.0824, -58.8566, -77.7699", \
            "11.1605, 9.28547, 5.69172, -1.33953, -14.777, -36.8083, -52.3014, -71.1833", \
            "22.8721, 20.9971, 17.2471, 9.74708, -3.84667, -25.8779, -41.4105, -60.4092", \
            "42.4373, 40.5623, 36.6561, 28.6873, 14.4686, -8.18765, -23.7677, -43.3439", \
            "56.2114, 54.3364, 50.3402, 42.2971, 27.5227, 4.46703, -11.3644, -31.0113", \
            "73.1631, 71.2881, 67.2256, 58.9443, 43.9443, 20.5068, 4.24164, -15.7432" \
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
            "-5.37356, -3.96731, -1.15481, 3.37644, 10.4077, 21.8139, 39.9389", \
            "-7.02696, -5.62071, -2.96446, 1.56679, 8.75429, 20.1605, 38.1293", \
            "-9.92042, -8.67042, -6.01417, -1.48292, 5.86083, 17.2671, 35.0796", \
            "-15.1562, -13.9062, -11.4062, -6.87495, 0.468805, 12.1876, 30.0001", \
            "-23.8366, -22.4303, -19.7741, -15.2428, -8.05531, 3.50719, 21.6322", \
            "-37.8905, -36.328, -33.3592, -28.6717, -21.328, -9.60924, 8.35951", \
            "-59.6603, -57.9415, -54.8165, -49.6603, -41.8478, -29.9728, -11.6915" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "16.8656, 18.5843, 22.0218, 29.0531, 42.1781, 62.8031, 76.8976, 94.6781", \
            "14.9766, 16.6954, 20.1329, 27.1641, 40.2891, 60.9141, 74.9692, 92.6329", \
            "11.3337, 13.0524, 16.4899, 23.6774, 36.9587, 57.7399, 71.8061, 89.3024", \
            "5.66683, 7.22933, 10.6668, 17.8543, 31.2918, 52.3856, 66.8669, 84.5731", \
            "-2.02387, -0.461367, 2.66363, 9.38238, 22.8199, 44.2261, 58.6918, 76.5699", \
            "-14.5718, -12.8531, -9.72809, -3.32184, 9.49066, 31.2094, 46.1296, 64.3344", \
            "-33.5962, -31.7212, -28.1274, -21.7212, -9.68993, 10.7788, 26.0001, 44.8413" \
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
            "70.543, 77.5636, 88.9085, 107.633, 141.444, 207.448, 338.9", \
            "72.3078, 79.3279, 90.673, 109.399, 143.209, 209.213, 340.665", \
            "75.8533, 82.8739, 94.2183, 112.944, 146.754, 212.758, 344.211", \
            "83.015, 90.0356, 101.38, 120.106, 153.916, 219.919, 351.373", \
            "96.3913, 103.414, 114.759, 133.483, 167.292, 233.295, 364.75", \
            "118.071, 125.098, 136.445, 155.171, 188.978, 254.981, 386.438", \
            "151.909, 158.943, 170.29, 189.019, 222.822, 288.825, 420.283" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "24.2465, 33.857, 50.7633, 83.2142, 148.97, 283.541, 556.801", \
            "24.2325, 33.8546, 50.7548, 83.2145, 148.973, 283.542, 556.801", \
            "24.2439, 33.8578, 50.7622, 83.2149, 148.971, 283.541, 556.801", \
            "24.231, 33.8522, 50.7548, 83.2137, 148.974, 283.542, 556.801", \
            "24.2486, 33.8578, 50.7629, 83.2155, 148.971, 283.543, 556.801", \
            "24.2483, 33.8665, 50.7654, 83.225, 148.98, 283.545, 556.802", \
            "24.2772, 33.8784, 50.7848, 83.2322, 148.985, 283.545, 556.798" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "69.0816, 76.7748, 88.6907, 106.177, 135.745, 191.462, 301.465", \
            "70.8777, 78.5698, 90.4853, 107.973, 137.541, 193.258, 303.265", \
            "74.4611, 82.1534, 94.0689, 111.556, 141.124, 196.843, 306.859", \
            "81.7499, 89.443, 101.359, 118.848, 148.417, 204.136, 314.171", \
            "95.2909, 102.984, 114.902, 132.396, 161.969, 217.69, 327.754", \
            "117.293, 124.979, 136.895, 154.395, 183.974, 239.7, 349.804", \
            "151.696, 159.376, 171.294, 188.806, 218.401, 274.14, 384.286" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "26.4418, 35.0717, 48.6421, 73.4321, 122.681, 225.021, 435.686", \
            "26.4415, 35.0856, 48.6476, 73.43, 122.68, 225.02, 435.686", \
            "26.4449, 35.0736, 48.6436, 73.4325, 122.682, 225.021, 435.686", \
            "26.4635, 35.1062, 48.6623, 73.4401, 122.684, 225.022, 435.684", \
            "26.5183, 35.145, 48.6985, 73.4565, 122.693, 225.021, 435.684", \
            "26.5682, 35.1849, 48.727, 73.4689, 122.695, 225.021, 435.682", \
            "26.6129, 35.2538, 48.7832, 73.5185, 122.72, 225.042, 435.693" \
          );
        }
      }
    }
  }
}
