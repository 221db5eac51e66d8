/* apcorner_typ_hot_DFFHQNx1_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner typ_hot */
library (apcorner_typ_hot_DFFHQNx1_ASAP7_75t_R) {
  comment : "apcorner 0.1.0: ASAP7 sequential cells at typ_hot (TT, 0.7 V, 125 C)";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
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
  nom_voltage : 0.7;
  operating_conditions (PVT_0P70V_125C_TT) {
    process : 1;
    temperature : 125;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P70V_125C_TT;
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
  lu_table_template (mpw_constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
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
      capacitance : 0.474836;
      rise_capacitance : 0.474836;
      fall_capacitance : 0.473879;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_8_51d618ee) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "38.4986, 38.6663, 39.5872, 43.3192, 52.2849, 69.7621, 81.3158, 94.7272" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "28.7302, 28.7302, 29.8147, 35.9728, 45.4311, 58.1895, 75.0292" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.572766;
      rise_capacitance : 0.570069;
      fall_capacitance : 0.572766;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.7586, 10.2212, 7.90641, 5.26655, 1.89826, -2.19846, -7.75235", \
            "12.7586, 11.3462, 9.03141, 6.21007, 2.96678, -1.12995, -6.68384", \
            "14.7227, 13.1441, 10.8292, 8.00789, 4.53308, 0.436355, -5.11754", \
            "17.901, 16.4539, 13.9102, 10.6493, 6.97666, 2.73849, -2.8154", \
            "22.5433, 21.0963, 18.3116, 14.5032, 10.303, 5.70672, 0.152832", \
            "29.6114, 28.1643, 25.1275, 20.8106, 15.7989, 10.3335, 4.14204", \
            "40.4751, 39.0281, 35.9912, 31.307, 25.6644, 19.4676, 12.4467" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "4.63161, 3.12181, 0.0447091, -5.97175, -14.7076, -26.0787, -40.6915", \
            "5.48001, 3.97021, 1.01811, -4.99834, -13.7342, -25.1053, -39.7181", \
            "7.15731, 5.64751, 2.69541, -3.19605, -11.9319, -23.5912, -38.468", \
            "10.5463, 9.03648, 6.08438, 0.192928, -8.73569, -20.8663, -36.4089", \
            "16.0594, 14.5496, 11.5975, 5.706, -3.22261, -16.0082, -32.8606", \
            "23.9375, 22.4277, 19.4756, 13.5842, 4.40669, -8.77592, -26.9749", \
            "34.9591, 33.4493, 30.1569, 24.2654, 15.0879, 1.40424, -18.2056" \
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
            "-3.91078, -3.09164, -1.49421, 0.384375, 3.12436, 6.72574, 11.5981", \
            "-5.12313, -4.16064, -2.56322, -0.684632, 2.05535, 5.65673, 10.5291", \
            "-6.68951, -5.72702, -4.1296, -2.12601, 0.613972, 4.21535, 9.0877", \
            "-9.03139, -8.0689, -6.47147, -4.27441, -1.53443, 2.06695, 6.9393", \
            "-12.4519, -11.2812, -9.34203, -7.01829, -4.12181, -0.520433, 4.19298", \
            "-17.4232, -16.2525, -14.1219, -11.5498, -8.43329, -4.5291, 0.380016", \
            "-24.914, -23.6184, -21.4877, -18.7906, -15.8313, -11.9271, -7.01795" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "12.0347, 13.2924, 15.996, 21.1547, 27.9863, 37.3684, 43.1808, 49.8826", \
            "11.0347, 12.2924, 14.996, 19.9148, 26.9782, 36.5477, 42.3576, 49.0618", \
            "9.60019, 10.9829, 13.6865, 18.7787, 25.9671, 35.5366, 41.4438, 48.2533", \
            "9.03178, 10.4145, 13.1181, 18.2103, 25.5237, 35.2182, 41.0819, 47.9349", \
            "9.32943, 10.498, 13.2016, 18.6801, 26.3235, 36.2633, 42.2321, 48.98", \
            "9.65145, 10.82, 13.5237, 19.5173, 28.1908, 38.9201, 45.2365, 52.2869", \
            "11.0124, 11.8608, 14.5645, 21.0889, 31.1071, 43.6891, 50.7153, 58.2018" \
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
            "50.4112, 55.9085, 64.9555, 80.1028, 106.94, 158.628, 261.401", \
            "51.782, 57.2791, 66.326, 81.4741, 108.31, 160.028, 262.797", \
            "54.5721, 60.0695, 69.1161, 84.2645, 111.103, 162.846, 265.675", \
            "59.7477, 65.2461, 74.2934, 89.4412, 116.28, 168.032, 270.903", \
            "67.5881, 73.0904, 82.1403, 97.2899, 124.128, 175.887, 278.799", \
            "78.5217, 84.0265, 93.0768, 108.223, 135.061, 186.819, 289.716", \
            "93.6667, 99.1716, 108.219, 123.374, 150.214, 201.971, 304.854" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.9698, 28.9981, 43.2612, 70.5174, 125.72, 238.42, 467.348", \
            "20.9457, 28.987, 43.2664, 70.5201, 125.719, 238.413, 467.348", \
            "20.974, 29.0065, 43.2578, 70.5202, 125.721, 238.428, 467.348", \
            "20.9534, 29.0021, 43.2646, 70.5187, 125.723, 238.422, 467.357", \
            "20.9497, 29.0033, 43.2789, 70.5321, 125.729, 238.432, 467.353", \
            "20.9774, 29.0128, 43.2922, 70.5401, 125.735, 238.431, 467.355", \
            "20.9984, 29.0496, 43.323, 70.5707, 125.755, 238.445, 467.356" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "50.5773, 56.5197, 66.0929, 80.3685, 103.794, 146.68, 230.665", \
            "51.961, 57.9041, 67.4776, 81.7534, 105.179, 148.1, 232.071", \
            "54.7522, 60.6948, 70.2693, 84.5462, 107.975, 150.92, 234.921", \
            "59.9717, 65.914, 75.4909, 89.7711, 113.205, 156.156, 240.175", \
            "67.9361, 73.8656, 83.4348, 97.7205, 121.164, 164.131, 248.207", \
            "79.0457, 84.9636, 94.531, 108.832, 132.296, 175.278, 259.359", \
            "94.6153, 100.508, 110.059, 124.363, 147.839, 190.846, 274.948" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "22.695, 29.7274, 41.1576, 61.7902, 102.27, 185.439, 356.923", \
            "22.6898, 29.7295, 41.1564, 61.7866, 102.274, 185.447, 356.915", \
            "22.7125, 29.7231, 41.1595, 61.7978, 102.274, 185.445, 356.925", \
            "22.7285, 29.7482, 41.1724, 61.8107, 102.282, 185.454, 356.898", \
            "22.7346, 29.7605, 41.1853, 61.8167, 102.288, 185.457, 356.909", \
            "22.8019, 29.8209, 41.2538, 61.8767, 102.327, 185.472, 356.912", \
            "22.9444, 29.9742, 41.3668, 61.9441, 102.373, 185.513, 356.946" \
          );
        }
      }
    }
  }
}
