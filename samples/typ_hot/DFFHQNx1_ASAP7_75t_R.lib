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
            "38.4984, 38.6653, 39.5778, 43.2449, 52.276, 69.8583, 81.3088, 94.7275" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "28.7366, 28.7366, 29.8174, 35.9812, 45.484, 58.1695, 74.9754" \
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
            "11.6903, 10.1623, 8.04018, 5.16002, 1.79224, -2.26479, -7.76273", \
            "12.7593, 11.2313, 9.10911, 6.22895, 2.98617, -1.18607, -6.68401", \
            "14.7107, 13.1827, 10.8129, 7.93274, 4.54991, 0.37766, -5.12028", \
            "17.9592, 16.4312, 13.9098, 10.6463, 7.02678, 2.73032, -2.76762", \
            "22.572, 21.044, 18.3127, 14.5032, 10.356, 5.71081, 0.0252723", \
            "29.6421, 28.114, 25.1297, 20.812, 15.8079, 10.3955, 4.12245", \
            "40.4792, 38.9512, 35.9668, 31.3107, 25.6714, 19.4685, 12.4337" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "4.54371, 3.01985, 0.00278474, -5.91661, -14.7383, -25.9437, -32.9862, -40.7677", \
            "5.31805, 3.91919, 0.902124, -5.01727, -13.6765, -25.1195, -32.0142, -39.7728", \
            "6.96291, 5.56406, 2.54699, -3.23941, -11.8987, -23.5944, -30.6064, -38.4745", \
            "10.4306, 9.03178, 6.01471, 0.22831, -8.7295, -20.8132, -28.1729, -36.3826", \
            "16.0589, 14.66, 11.6429, 5.85654, -3.10127, -15.9869, -23.9548, -32.7525", \
            "24.0857, 22.482, 19.465, 13.6785, 4.48133, -8.74426, -17.2109, -26.9562", \
            "34.9678, 33.3641, 30.3471, 24.1602, 14.9629, 1.36947, -7.57772, -18.1617" \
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
            "-3.91064, -3.09136, -1.48109, 0.395521, 3.13818, 6.74688, 11.6313", \
            "-5.12283, -4.16014, -2.54988, -0.673267, 2.06939, 5.67809, 10.5625", \
            "-6.68748, -5.7248, -4.11453, -2.23792, 0.50474, 4.11344, 8.99784", \
            "-9.02686, -8.06417, -6.4539, -4.20603, -1.58523, 2.02348, 6.90787", \
            "-12.4594, -11.2844, -9.34898, -6.9761, -4.11014, -0.501436, 4.19694", \
            "-17.4232, -16.2482, -14.1208, -11.5366, -8.43189, -4.54279, 0.386403", \
            "-24.9184, -23.6184, -21.491, -18.7818, -15.8316, -11.9425, -7.01331" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "12.0344, 13.2926, 15.991, 20.949, 27.9833, 37.4699, 49.8526", \
            "11.0344, 12.2926, 14.991, 19.949, 26.9833, 36.5949, 49.1123", \
            "9.59976, 10.9829, 13.6813, 18.7747, 25.9567, 35.5684, 48.2615", \
            "9.02843, 10.4116, 13.11, 18.2034, 25.5104, 35.2471, 47.9401", \
            "9.32045, 10.4975, 13.1959, 18.6817, 26.325, 36.2773, 48.9704", \
            "9.65276, 10.8298, 13.5282, 19.5196, 28.1741, 38.9193, 52.2868", \
            "11.0084, 11.8608, 14.5592, 21.0807, 31.3253, 43.6883, 58.2012" \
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
