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
            "44.1516, 44.1945, 44.8712, 47.8907, 55.4336, 71.6162, 82.8948, 96.4251" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "28.7366, 28.7366, 29.8174, 35.9812, 45.484, 58.161, 75.0447" \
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
            "11.6902, 10.1622, 8.0393, 5.15879, 1.79246, -2.2646, -7.76414", \
            "12.7592, 11.2311, 9.10827, 6.22776, 2.98642, -1.18616, -6.68571", \
            "14.7108, 13.1827, 10.8129, 7.93236, 4.54984, 0.37725, -5.1223", \
            "17.9592, 16.4312, 13.9098, 10.6466, 7.02709, 2.73086, -2.76868", \
            "22.572, 21.044, 18.3127, 14.5031, 10.3559, 5.7109, 0.025965", \
            "29.642, 28.114, 25.1297, 20.812, 15.8079, 10.3957, 4.12273", \
            "40.4792, 38.9512, 35.9669, 31.3107, 25.6714, 19.4686, 12.433" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "4.37696, 2.90501, -0.0481441, -6.01517, -14.7929, -26.1735, -40.7548", \
            "5.37696, 3.90501, 0.755962, -5.07486, -13.8526, -25.2331, -39.8145", \
            "6.92229, 5.45033, 2.44276, -3.38807, -12.1658, -23.5464, -38.5369", \
            "10.2337, 8.76176, 5.87918, 0.0483606, -8.72936, -20.9506, -36.4761", \
            "15.9773, 14.5054, 11.3613, 5.65543, -3.4091, -16.1435, -33.0259", \
            "23.8509, 22.3789, 19.2348, 13.529, 4.46445, -8.83363, -27.0854", \
            "34.8603, 33.3883, 30.0224, 23.985, 14.9204, 1.16941, -18.3808" \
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
            "-3.91064, -3.09136, -1.48109, 0.395515, 3.13817, 6.74687, 11.6313", \
            "-5.12283, -4.16015, -2.54988, -0.673273, 2.06938, 5.67808, 10.5625", \
            "-6.68748, -5.7248, -4.11453, -2.23792, 0.50473, 4.11343, 8.99781", \
            "-9.02686, -8.06417, -6.45391, -4.20603, -1.58524, 2.02346, 6.90785", \
            "-12.4594, -11.2844, -9.34898, -6.97611, -4.11015, -0.50145, 4.19692", \
            "-17.4232, -16.2482, -14.1208, -11.5366, -8.43187, -4.54278, 0.386407", \
            "-24.9183, -23.6183, -21.491, -18.7818, -15.8319, -11.9428, -7.01361" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "12.0344, 13.2926, 15.991, 20.949, 27.9833, 37.47, 43.2123, 49.8526", \
            "11.0344, 12.2926, 14.991, 19.949, 26.9833, 36.595, 42.3629, 49.1124", \
            "9.59976, 10.9829, 13.6813, 18.7747, 25.9567, 35.5684, 41.4491, 48.2615", \
            "9.02841, 10.4116, 13.11, 18.2034, 25.5104, 35.2471, 41.0905, 47.9401", \
            "9.32041, 10.4971, 13.1955, 18.681, 26.3258, 36.278, 42.2366, 48.971", \
            "9.65115, 10.8279, 13.5263, 19.5248, 28.0675, 38.855, 45.2319, 52.4208", \
            "11.0116, 11.8628, 14.5612, 21.0846, 31.2018, 43.6882, 50.7079, 58.2018" \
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
            "20.9984, 29.0496, 43.323, 70.5707, 125.755, 238.445, 467.355" \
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
            "22.7346, 29.7605, 41.1853, 61.8167, 102.288, 185.457, 356.91", \
            "22.8019, 29.8209, 41.2538, 61.8767, 102.327, 185.472, 356.912", \
            "22.9444, 29.9742, 41.3668, 61.9441, 102.373, 185.513, 356.948" \
          );
        }
      }
    }
  }
}
