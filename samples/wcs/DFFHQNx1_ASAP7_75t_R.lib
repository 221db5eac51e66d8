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
            "65.2759, 65.2918, 65.908, 68.2977, 77.2126, 99.8657, 116.93, 138.431" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "43.1652, 42.9825, 43.3948, 48.293, 61.1146, 69.2578, 78.2953, 88.0312, 98.663" \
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
            "18.1286, 16.292, 13.8366, 9.88078, 3.47521, -4.17884, -15.0802", \
            "18.9556, 17.2866, 14.5212, 11.3268, 4.92125, -2.54246, -13.4438", \
            "21.4364, 19.7675, 16.7031, 13.2177, 7.58806, -0.168096, -10.8722", \
            "26.3386, 24.6697, 21.4185, 16.9332, 11.3758, 3.69197, -7.01213", \
            "34.1164, 32.4475, 29.1963, 23.9328, 17.5295, 9.55043, -1.33928", \
            "44.9521, 43.2832, 40.032, 34.1647, 26.7048, 17.7448, 6.2567", \
            "61.2469, 59.578, 56.3268, 50.0869, 41.627, 31.106, 18.1508" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "10.4432, 8.80351, 2.71585, -5.74841, -17.9712, -35.5034, -46.6382, -59.7875", \
            "9.6446, 8.00491, 4.20977, -4.44167, -16.5779, -34.1101, -45.1975, -58.2958", \
            "9.91023, 8.27055, 4.97605, -2.48043, -14.4803, -32.0125, -43.1626, -56.1032", \
            "13.1025, 11.221, 7.92647, 1.34499, -10.6549, -28.5673, -39.845, -53.0468", \
            "20.2998, 18.6183, 15.3238, 8.47806, -3.77814, -22.2551, -34.1401, -47.8637", \
            "30.8971, 29.2156, 25.6537, 18.808, 6.35716, -12.6075, -25.2044, -40.0948", \
            "44.669, 42.9875, 39.4256, 32.2039, 19.7531, 0.403694, -12.63, -28.4294" \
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
            "-5.55867, -4.44887, -2.29553, 1.01289, 5.57347, 12.2274, 22.4336", \
            "-7.00914, -5.89933, -3.746, -0.437576, 4.123, 10.7769, 20.8044", \
            "-9.48629, -8.37648, -6.22314, -2.91472, 1.77086, 8.42477, 18.2897", \
            "-13.3527, -12.2429, -9.96459, -6.65617, -1.97059, 4.84127, 14.7062", \
            "-19.0163, -17.7323, -15.329, -11.7831, -6.91104, -0.258823, 9.43424", \
            "-27.2709, -25.8546, -23.2773, -19.1779, -13.9844, -7.01419, 2.81726", \
            "-39.7856, -38.3693, -35.6237, -31.399, -25.7695, -18.4986, -8.04749" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "18.1286, 19.6286, 22.4917, 28.5855, 39.0572, 53.9945, 63.576, 75.2174", \
            "16.4836, 17.9836, 20.9717, 27.0655, 37.5372, 52.6097, 62.2194, 73.8326", \
            "14.2152, 15.7152, 18.7033, 24.7971, 35.4882, 50.6884, 60.3733, 71.9113", \
            "12.1425, 13.6425, 16.6306, 22.7244, 33.4154, 48.7461, 58.4817, 69.969", \
            "11.0054, 12.5054, 15.4936, 21.5873, 32.6267, 48.0824, 57.8267, 69.3053", \
            "10.8041, 11.9283, 14.7229, 21.0323, 33.0717, 49.6364, 59.7349, 71.437", \
            "9.95809, 11.2402, 14.0348, 20.4692, 34.0085, 52.2887, 63.6171, 76.2061" \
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
            "33.5737, 43.8004, 59.8644, 88.7179, 145.443, 262.772, 505.116", \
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
