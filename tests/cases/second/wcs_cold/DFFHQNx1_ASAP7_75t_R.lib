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
            "58.757, 58.654, 58.8209, 61.5454, 66.5927, 76.5208, 111.717, 138.159, 171.351" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "38.0495, 38.1745, 39.7995, 49.1525, 70.6085, 85.5852, 103.968, 126.314, 153.292" \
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
            "15.2692, 13.2857, 11.0413, 6.22965, -2.36279, -14.3032, -32.5931", \
            "16.7692, 14.7857, 12.1935, 8.13829, -0.594465, -12.5349, -30.8247", \
            "19.9969, 18.0134, 15.0731, 11.0179, 2.81231, -9.33465, -27.4769", \
            "26.0545, 24.071, 20.8341, 16.0874, 8.46289, -3.68407, -21.9632", \
            "36.6425, 34.659, 31.061, 25.76, 17.9198, 5.99628, -12.6402", \
            "53.2811, 51.2976, 47.4717, 41.405, 32.9143, 20.7308, 2.2857", \
            "79.4255, 77.567, 73.7411, 66.9497, 57.1906, 43.9312, 24.875" \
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
            "-5.31467, -3.81226, -1.01809, 3.45364, 10.5824, 21.8705, 39.9472", \
            "-6.93515, -5.77839, -2.98422, 1.65264, 8.78137, 20.0695, 38.1462", \
            "-9.95661, -8.67485, -6.1339, -1.49704, 5.78562, 17.2655, 35.0493", \
            "-15.2451, -13.9634, -11.4224, -7.01146, 0.409806, 12.1345, 30.0854", \
            "-24.0187, -22.4059, -19.8649, -15.329, -7.90769, 3.51091, 21.5868", \
            "-37.9623, -36.3494, -33.3832, -28.6566, -21.2353, -9.57842, 8.33863", \
            "-59.6858, -57.9014, -54.8102, -49.6761, -41.791, -29.9569, -11.7172" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "16.9817, 18.6381, 22.2649, 29.2436, 42.2366, 62.8578, 76.9059, 94.6974", \
            "15.0533, 16.7097, 20.17, 27.2738, 40.3918, 61.0129, 74.9592, 92.6726", \
            "11.2346, 13.016, 16.4764, 23.5801, 36.9405, 57.6913, 71.8302, 89.351", \
            "5.52573, 7.30715, 10.7675, 17.8712, 31.3567, 52.5084, 66.8277, 84.5643", \
            "-2.07339, -0.590103, 2.5912, 9.3696, 22.855, 44.1627, 58.69, 76.6697", \
            "-14.4975, -12.8892, -9.70792, -3.43953, 9.53475, 31.2419, 46.1156, 64.3958", \
            "-33.471, -31.7119, -28.0571, -21.6637, -9.68944, 10.8558, 25.9535, 44.88" \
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
            "24.2439, 33.8578, 50.7622, 83.2142, 148.968, 283.518, 556.764", \
            "24.231, 33.8522, 50.7548, 83.2125, 148.969, 283.524, 556.756", \
            "24.2486, 33.8578, 50.7629, 83.2148, 148.971, 283.529, 556.777", \
            "24.2482, 33.8665, 50.7654, 83.224, 148.978, 283.536, 556.779", \
            "24.2772, 33.8784, 50.784, 83.2312, 148.982, 283.535, 556.761" \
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
            "26.4919, 35.1073, 48.6852, 73.4496, 122.721, 225.029, 435.643", \
            "26.5416, 35.1476, 48.7138, 73.4621, 122.723, 225.03, 435.642", \
            "26.5877, 35.2186, 48.7711, 73.511, 122.753, 225.054, 435.623" \
          );
        }
      }
    }
  }
}
