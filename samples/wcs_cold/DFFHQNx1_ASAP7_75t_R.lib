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
      capacitance : 0.435754;
      rise_capacitance : 0.435754;
      fall_capacitance : 0.434819;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_8_51d618ee) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "58.7849, 58.6286, 58.9411, 61.4411, 76.4411, 111.754, 138.246, 171.441" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "38.0206, 38.1768, 39.8956, 49.1143, 70.5206, 85.5748, 103.958, 126.303, 153.333" \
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
            "15.2296, 13.1983, 11.0108, 6.16708, -2.42667, -14.3017, -32.5829", \
            "16.7121, 14.6809, 12.1809, 8.11835, -0.631645, -12.5066, -30.7879", \
            "20.0815, 18.0502, 15.0815, 10.8627, 2.73773, -9.29352, -27.4185", \
            "26.0116, 23.9803, 20.8553, 16.1678, 8.51158, -3.67592, -21.9572", \
            "36.524, 34.4928, 31.0553, 25.7428, 17.9303, 5.89904, -12.5385", \
            "53.1014, 51.2264, 47.4764, 41.3826, 32.9451, 20.7576, 2.16387", \
            "79.3825, 77.5075, 73.7575, 66.8825, 57.0387, 43.9137, 24.8512" \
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
            "-5.36577, -3.80327, -0.990768, 3.54048, 10.5717, 21.8217, 39.9467", \
            "-6.87919, -5.78544, -2.97294, 1.71456, 8.74581, 20.1521, 38.1208", \
            "-10.0436, -8.63737, -6.13737, -1.44987, 5.73763, 17.3001, 34.9564", \
            "-15.2718, -13.8656, -11.3656, -6.99055, 0.353199, 12.0719, 30.0407", \
            "-23.9396, -22.3771, -19.7208, -15.3458, -8.00208, 3.56042, 21.5292", \
            "-37.9731, -36.2544, -33.4419, -28.5981, -21.2544, -9.53563, 8.27687", \
            "-59.7114, -57.8364, -54.8676, -49.7114, -41.8989, -30.0239, -11.7426" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "16.8469, 18.7219, 22.1594, 29.1906, 42.3156, 62.7844, 76.9846, 94.6594", \
            "14.96, 16.6788, 20.2725, 27.3038, 40.4288, 60.8975, 74.9021, 92.6163", \
            "11.1863, 13.0613, 16.4988, 23.5301, 36.9676, 57.7488, 71.815, 89.3113", \
            "5.52578, 7.24453, 10.682, 17.8695, 31.307, 52.4008, 66.8427, 84.432", \
            "-2.1564, -0.593901, 2.68735, 9.4061, 22.8436, 44.0936, 58.7044, 76.5936", \
            "-14.5557, -12.837, -9.71195, -3.46195, 9.5068, 31.2255, 46.1458, 64.3505", \
            "-33.4242, -31.7055, -28.1117, -21.7055, -9.67421, 10.7945, 26.0158, 44.857" \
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
