/* apcorner_wcs_DFFHQNx1_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner wcs */
library (apcorner_wcs_DFFHQNx1_ASAP7_75t_R) {
  comment : "apcorner 0.1.0: ASAP7 sequential cells at wcs (SS, 0.63 V, 125 C)";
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
  nom_temperature : 125;
  nom_voltage : 0.63;
  operating_conditions (PVT_0P63V_125C_SS) {
    process : 1;
    temperature : 125;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_125C_SS;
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
      capacitance : 0.444014;
      rise_capacitance : 0.444014;
      fall_capacitance : 0.443119;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_8_51d618ee) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "56.1778, 56.5083, 57.1488, 60.3906, 71.7832, 97.2493, 115.467, 137.699" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "43.1036, 43.1036, 43.28, 48.4107, 61.2223, 69.2525, 78.1504, 88.0661, 98.7801" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.524459;
      rise_capacitance : 0.521111;
      fall_capacitance : 0.524459;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "18.1456, 16.3417, 13.8695, 9.95838, 3.57216, -4.08653, -14.7317", \
            "18.94, 17.2927, 14.5585, 11.3095, 5.08887, -2.56981, -13.2149", \
            "21.4226, 19.7752, 16.7083, 13.163, 7.45746, -0.201226, -10.8463", \
            "26.2983, 24.651, 21.4156, 16.8703, 11.4148, 3.68447, -7.05143", \
            "34.0572, 32.4099, 29.1745, 23.9501, 17.5137, 9.53612, -1.36855", \
            "44.8945, 43.2471, 40.0117, 34.1572, 26.6286, 17.7255, 6.23796", \
            "61.3391, 59.6917, 56.2297, 50.0603, 41.5317, 31.0861, 18.1463" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "10.7251, 9.09952, 3.18735, -5.34227, -17.5572, -35.1699, -46.3432, -59.1944", \
            "9.86592, 8.24033, 4.62739, -4.25692, -16.3342, -33.947, -45.0203, -57.9715", \
            "10.08, 8.45442, 5.26865, -2.11565, -14.193, -31.8057, -42.9906, -55.8302", \
            "13.2456, 11.3963, 8.21054, 1.58381, -10.4935, -28.378, -39.6927, -52.9416", \
            "20.4433, 18.7921, 15.4163, 8.78962, -3.55405, -22.0335, -33.9551, -47.7869", \
            "31.0811, 29.4299, 26.0542, 18.942, 6.59828, -12.3013, -24.9109, -39.8344", \
            "44.8831, 43.2319, 39.6243, 32.5121, 19.9146, 0.680261, -12.312, -28.1175" \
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
            "-5.70571, -4.49331, -2.26564, 0.977301, 5.54849, 12.2202, 21.9683", \
            "-7.08753, -5.87513, -3.64746, -0.404519, 4.16667, 10.8384, 20.5865", \
            "-9.44944, -8.23704, -6.00937, -2.76643, 1.80476, 8.47646, 18.3879", \
            "-13.3304, -12.118, -9.89035, -6.52241, -1.82622, 4.84548, 14.7569", \
            "-19.0759, -17.7026, -15.3369, -11.7508, -6.89464, -0.222934, 9.49566", \
            "-27.1839, -25.8106, -23.2432, -19.1727, -13.9428, -7.02284, 2.82867", \
            "-39.5824, -38.2091, -35.4956, -31.2356, -25.7617, -18.244, -8.04864" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "17.9875, 19.4875, 22.3635, 28.5135, 38.9777, 53.8963, 63.4507, 74.8152", \
            "16.4734, 17.9734, 20.9744, 27.1244, 37.5886, 52.6322, 62.2085, 73.5511", \
            "14.3097, 15.8097, 18.8108, 24.9607, 35.55, 50.7186, 60.4186, 71.8862", \
            "12.2285, 13.7285, 16.7295, 22.8795, 33.4687, 48.7623, 58.5088, 70.0587", \
            "11.1449, 12.6449, 15.4246, 21.5745, 32.6748, 48.0962, 57.8557, 69.3925", \
            "10.7661, 11.9932, 14.7728, 21.0661, 33.0414, 49.4798, 59.7643, 71.5825", \
            "11.0918, 12.0119, 14.3832, 20.6765, 33.8651, 52.4173, 63.8175, 76.5176" \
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
            "73.0211, 81.2151, 94.5898, 116.97, 157.172, 235.303, 390.745", \
            "74.5475, 82.7416, 96.1161, 118.496, 158.7, 236.867, 392.354", \
            "77.6517, 85.8459, 99.22, 121.601, 161.805, 239.998, 395.593", \
            "83.898, 92.0928, 105.466, 127.847, 168.052, 246.258, 401.899", \
            "94.9895, 103.187, 116.562, 138.943, 179.146, 257.363, 413.067", \
            "111.701, 119.904, 133.281, 155.664, 195.868, 274.086, 429.806", \
            "135.901, 144.114, 157.493, 179.884, 220.085, 298.302, 454.029" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.1905, 41.8874, 62.8166, 103.328, 185.752, 354.107, 695.715", \
            "30.2058, 41.9, 62.8131, 103.329, 185.751, 354.107, 695.713", \
            "30.1986, 41.895, 62.811, 103.33, 185.752, 354.103, 695.716", \
            "30.189, 41.8842, 62.8139, 103.329, 185.753, 354.103, 695.708", \
            "30.1944, 41.8875, 62.8146, 103.334, 185.757, 354.109, 695.715", \
            "30.2206, 41.9057, 62.8382, 103.351, 185.77, 354.115, 695.716", \
            "30.2666, 41.9489, 62.8843, 103.383, 185.787, 354.118, 695.71" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "74.8292, 83.8807, 98.1354, 118.838, 152.733, 214.974, 336.945", \
            "76.3798, 85.4315, 99.6872, 120.389, 154.285, 216.562, 338.575", \
            "79.4991, 88.5502, 102.806, 123.509, 157.408, 219.714, 341.823", \
            "85.7665, 94.8181, 109.075, 129.783, 163.687, 225.998, 348.086", \
            "96.8714, 105.922, 120.181, 140.899, 174.816, 237.155, 359.339", \
            "113.677, 122.71, 136.962, 157.69, 191.626, 253.985, 376.179", \
            "138.075, 147.082, 161.329, 182.076, 216.048, 278.445, 400.666" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "33.5602, 43.7935, 59.8536, 88.7143, 145.438, 262.76, 505.119", \
            "33.5698, 43.7953, 59.8632, 88.715, 145.441, 262.761, 505.118", \
            "33.5737, 43.8004, 59.8644, 88.7177, 145.443, 262.773, 505.116", \
            "33.5971, 43.8257, 59.8784, 88.7309, 145.45, 262.78, 505.111", \
            "33.6454, 43.8747, 59.9237, 88.7593, 145.462, 262.784, 505.11", \
            "33.6929, 43.9247, 59.967, 88.7817, 145.472, 262.789, 505.111", \
            "33.7536, 43.9925, 60.0422, 88.8533, 145.528, 262.834, 505.145" \
          );
        }
      }
    }
  }
}
