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
            "58.9211, 58.9211, 58.9211, 61.4211, 76.4211, 111.734, 138.226, 171.421" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "36.9275, 37.24, 39.2712, 48.9587, 70.5212, 85.4698, 103.959, 126.304, 153.334" \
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
            "14.2802, 12.249, 9.90522, 4.43647, -4.31353, -16.1885, -34.9385", \
            "15.6274, 13.5962, 10.9399, 6.25241, -2.49759, -14.5288, -33.1226", \
            "18.726, 16.6947, 13.5697, 9.03845, 0.600952, -11.5865, -30.024", \
            "24.6536, 22.6223, 19.3411, 14.1848, 6.05984, -6.12766, -24.7214", \
            "35.027, 32.9957, 29.402, 23.777, 15.3395, 3.15196, -15.7543", \
            "51.1933, 49.162, 45.5683, 39.162, 30.0995, 17.1308, -1.463", \
            "76.7899, 74.9149, 71.0086, 64.1336, 54.1336, 40.0711, 19.9149" \
          );
        }
        fall_constraint (constraint_template_8x8_a5ed708d) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "3.30199, 0.801991, -4.19801, -11.8543, -26.073, -49.5105, -65.0293, -84.0418", \
            "3.57716, 2.01466, -2.51659, -9.86034, -23.7666, -47.0478, -62.7118, -81.7353", \
            "5.6409, 3.7659, 0.484652, -6.8591, -20.4528, -43.1091, -58.8439, -77.6403", \
            "11.2818, 9.4068, 5.6568, -1.37445, -14.6557, -36.8432, -52.2306, -71.2182", \
            "22.9764, 21.1014, 17.1951, 9.85136, -3.89864, -25.9299, -41.4625, -60.4611", \
            "42.6507, 40.6195, 36.557, 28.7445, 14.5257, -8.13053, -23.8669, -43.2868", \
            "56.4488, 54.367, 50.2145, 42.1715, 27.6038, 4.54816, -11.3258, -31.0864", \
            "73.3317, 71.3005, 67.0817, 58.9567, 43.9567, 20.5192, 4.25403, -15.7308" \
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
            "-5.36574, -3.80324, -0.990736, 3.54051, 10.5718, 21.8218, 39.9468", \
            "-6.87915, -5.7854, -2.9729, 1.7146, 8.74585, 20.1521, 38.1209", \
            "-10.0436, -8.63731, -6.13731, -1.44981, 5.73769, 17.3002, 35.1127", \
            "-15.2717, -13.8655, -11.3655, -6.99046, 0.35329, 12.072, 30.0408", \
            "-23.9394, -22.3769, -19.7207, -15.3457, -8.00194, 3.56056, 21.5293", \
            "-37.9729, -36.2541, -33.4416, -28.5979, -21.2541, -9.5354, 8.43335", \
            "-59.711, -57.836, -54.8673, -49.711, -41.8985, -30.0235, -11.7423" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "16.8399, 18.7149, 22.1524, 29.1836, 42.3086, 62.7774, 76.9776, 94.6524", \
            "14.9538, 16.6726, 20.2663, 27.2976, 40.4226, 60.8913, 74.8959, 92.6101", \
            "11.1817, 13.0567, 16.4942, 23.6817, 36.9629, 57.7442, 71.8104, 89.3067", \
            "5.52348, 7.24223, 10.6797, 17.8672, 31.3047, 52.3985, 66.8404, 84.4297", \
            "-2.15551, -0.593005, 2.68824, 9.40699, 22.8445, 44.0945, 58.7053, 76.5945", \
            "-14.5497, -12.8309, -9.70591, -3.45591, 9.51284, 31.2316, 46.1518, 64.3566", \
            "-33.4103, -31.6916, -28.0978, -21.6916, -9.66033, 10.8084, 26.0297, 44.8709" \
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
            "70.543, 77.5636, 88.9085, 107.633, 141.44, 207.333, 338.539", \
            "72.3078, 79.3279, 90.673, 109.399, 143.207, 209.16, 340.419", \
            "75.8533, 82.8739, 94.2183, 112.944, 146.754, 212.734, 344.118", \
            "83.015, 90.0356, 101.38, 120.106, 153.916, 219.923, 351.388", \
            "96.3913, 103.414, 114.759, 133.483, 167.292, 233.306, 364.786", \
            "118.071, 125.098, 136.445, 155.171, 188.979, 254.994, 386.497", \
            "151.909, 158.943, 170.29, 189.019, 222.823, 288.839, 420.348" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "24.2465, 33.857, 50.7633, 83.2142, 148.971, 283.539, 556.773", \
            "24.2325, 33.8546, 50.7548, 83.2145, 148.972, 283.544, 556.779", \
            "24.2439, 33.8578, 50.7622, 83.2149, 148.971, 283.539, 556.777", \
            "24.231, 33.8522, 50.7548, 83.2137, 148.972, 283.548, 556.761", \
            "24.2486, 33.8578, 50.7629, 83.2155, 148.974, 283.543, 556.778", \
            "24.2483, 33.8665, 50.7654, 83.225, 148.981, 283.547, 556.801", \
            "24.2772, 33.8784, 50.7848, 83.2322, 148.985, 283.549, 556.794" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "69.0816, 76.7748, 88.6907, 106.177, 135.742, 191.354, 301.177", \
            "70.8777, 78.5698, 90.4853, 107.973, 137.54, 193.209, 303.1", \
            "74.4611, 82.1534, 94.0689, 111.556, 141.124, 196.831, 306.802", \
            "81.7499, 89.443, 101.359, 118.848, 148.416, 204.112, 314.065", \
            "95.2909, 102.984, 114.902, 132.396, 161.97, 217.695, 327.799", \
            "117.293, 124.979, 136.895, 154.395, 183.974, 239.704, 349.818", \
            "151.696, 159.376, 171.294, 188.806, 218.401, 274.142, 384.298" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "26.4418, 35.0717, 48.6421, 73.4321, 122.68, 225.018, 435.633", \
            "26.4415, 35.0856, 48.6476, 73.43, 122.683, 225.024, 435.654", \
            "26.4449, 35.0736, 48.6436, 73.4325, 122.682, 225.026, 435.674", \
            "26.4635, 35.1062, 48.6623, 73.4401, 122.684, 225.025, 435.69", \
            "26.5183, 35.145, 48.6985, 73.4565, 122.691, 225.029, 435.697", \
            "26.5682, 35.1849, 48.727, 73.4689, 122.693, 225.028, 435.684", \
            "26.6129, 35.2538, 48.7832, 73.5185, 122.721, 225.051, 435.689" \
          );
        }
      }
    }
  }
}
