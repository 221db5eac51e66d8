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
  lu_table_template (mpw_constraint_template_9_99b7b290) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
  }
  lu_table_template (mpw_constraint_template_9_a3068fc7) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 56.5685, 80, 160, 226.274, 320");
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
      capacitance : 0.435754;
      rise_capacitance : 0.435754;
      fall_capacitance : 0.434819;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_9_a3068fc7) {
          index_1 ("5, 10, 20, 40, 56.5685, 80, 160, 226.274, 320");
          values ( \
            "52.9114, 52.8144, 53.1003, 57.1226, 63.2406, 74.6463, 111.694, 138.241, 171.371" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "38.0702, 38.1952, 39.8834, 49.2138, 70.5612, 85.5132, 103.926, 126.264, 153.214" \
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
            "15.6874, 13.6823, 10.7398, 5.74559, -2.28584, -14.0841, -32.1325", \
            "17.3096, 15.3044, 12.4869, 7.49275, -0.538684, -12.337, -30.3853", \
            "20.3406, 18.4604, 15.4317, 10.7507, 2.71922, -9.34978, -27.3981", \
            "26.1449, 24.0812, 21.0524, 16.1707, 8.52719, -3.70524, -22.0723", \
            "36.5575, 34.4938, 31.0518, 25.7666, 17.9092, 6.07947, -12.6491", \
            "53.007, 51.1418, 47.4643, 41.3783, 32.8974, 20.7818, 2.25346", \
            "79.5015, 77.6362, 73.6752, 66.8755, 56.9672, 43.8911, 24.8443" \
          );
        }
        fall_constraint (constraint_template_8x8_a5ed708d) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "3.30107, 1.58415, -1.90389, -9.34824, -23.2916, -46.1171, -62.1451, -81.1774", \
            "4.93266, 3.21574, -0.272297, -7.59165, -21.3261, -43.7145, -59.7741, -78.9912", \
            "7.903, 5.99498, 2.50694, -4.59548, -18.0856, -40.228, -55.8472, -75.212", \
            "13.6371, 11.7291, 8.24108, 0.980737, -12.3844, -34.306, -49.7014, -68.7085", \
            "25.3982, 23.4902, 19.5839, 12.162, -1.5537, -23.4753, -38.9312, -58.0846", \
            "45.2723, 43.3643, 39.458, 31.4473, 17.1905, -5.43932, -21.2077, -40.7301", \
            "59.3261, 57.3275, 53.296, 45.2203, 30.5547, 7.49323, -8.40443, -28.2642", \
            "76.3814, 74.4734, 70.5671, 62.2474, 47.2267, 23.7168, 7.5205, -12.5239" \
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
            "-5.28191, -4.00933, -1.09382, 3.46464, 10.4875, 21.8231, 39.5507", \
            "-7.06102, -5.66345, -2.98239, 1.57607, 8.77391, 20.1095, 37.8371", \
            "-9.93553, -8.53795, -6.10167, -1.54321, 5.80557, 17.2661, 34.9938", \
            "-15.2146, -13.8171, -11.3808, -6.82233, 0.526455, 12.1702, 30.2767", \
            "-23.8636, -22.341, -19.7263, -15.1678, -8.03976, 3.60397, 21.7105", \
            "-37.8771, -36.2295, -33.3796, -28.6309, -21.2625, -9.61877, 8.48775", \
            "-59.1425, -57.4949, -54.5201, -49.4404, -41.6075, -29.8388, -11.5722" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "16.7714, 18.5508, 22.0894, 29.1878, 42.2304, 62.6387, 76.7719, 94.2088", \
            "15.0263, 16.8057, 20.1343, 27.2328, 40.2754, 60.8087, 74.9038, 92.3787", \
            "11.3223, 13.1017, 16.4303, 23.6537, 37.0312, 57.7186, 71.893, 89.4849", \
            "5.65934, 7.24205, 10.6957, 17.9191, 31.2966, 52.5423, 66.8786, 84.5512", \
            "-1.96255, -0.37984, 2.65303, 9.37809, 22.8806, 44.1263, 58.7145, 76.6584", \
            "-14.3526, -12.7698, -9.73698, -3.406, 9.55755, 31.2702, 46.1653, 64.5248", \
            "-32.3503, -30.7676, -27.6098, -21.5993, -9.63573, 10.9745, 26.0922, 45.0129" \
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
            "70.543, 77.5636, 88.9085, 107.633, 141.438, 207.331, 338.539", \
            "72.3078, 79.3279, 90.673, 109.398, 143.206, 209.159, 340.419", \
            "75.8533, 82.8739, 94.2183, 112.943, 146.751, 212.732, 344.118", \
            "83.015, 90.0356, 101.38, 120.105, 153.913, 219.919, 351.388", \
            "96.3913, 103.414, 114.759, 133.483, 167.291, 233.303, 364.785", \
            "118.071, 125.098, 136.445, 155.17, 188.977, 254.992, 386.497", \
            "151.909, 158.943, 170.289, 189.019, 222.821, 288.836, 420.348" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "24.2465, 33.857, 50.7633, 83.2135, 148.967, 283.519, 556.764", \
            "24.2325, 33.8546, 50.7548, 83.2138, 148.968, 283.523, 556.765", \
            "24.2439, 33.8578, 50.7622, 83.2142, 148.968, 283.519, 556.764", \
            "24.231, 33.8522, 50.7548, 83.2125, 148.969, 283.523, 556.756", \
            "24.2486, 33.8578, 50.7629, 83.2148, 148.971, 283.529, 556.777", \
            "24.2482, 33.8665, 50.7654, 83.224, 148.978, 283.536, 556.779", \
            "24.2772, 33.8784, 50.784, 83.2315, 148.982, 283.535, 556.762" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "69.0934, 76.7789, 88.6651, 106.174, 135.742, 191.356, 301.338", \
            "70.8892, 78.5739, 90.4591, 107.969, 137.538, 193.21, 303.255", \
            "74.4722, 82.1568, 94.0427, 111.552, 141.123, 196.829, 306.946", \
            "81.7598, 89.4455, 101.331, 118.843, 148.415, 204.11, 314.194", \
            "95.2998, 102.985, 114.874, 132.391, 161.968, 217.691, 327.895", \
            "117.301, 124.98, 136.867, 154.389, 183.971, 239.7, 349.876", \
            "151.703, 159.376, 171.265, 188.799, 218.4, 274.138, 384.321" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "26.4137, 35.0352, 48.6294, 73.4254, 122.71, 225.007, 435.619", \
            "26.4152, 35.0485, 48.6344, 73.4233, 122.713, 225.016, 435.618", \
            "26.4168, 35.0373, 48.6309, 73.4259, 122.712, 225.018, 435.627", \
            "26.4375, 35.0696, 48.6499, 73.4337, 122.715, 225.022, 435.667", \
            "26.4919, 35.1073, 48.6852, 73.4496, 122.721, 225.029, 435.642", \
            "26.5416, 35.1476, 48.7138, 73.4621, 122.723, 225.03, 435.642", \
            "26.5877, 35.2186, 48.7711, 73.511, 122.753, 225.054, 435.623" \
          );
        }
      }
    }
  }
}
