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
            "44.0605, 44.2949, 44.9732, 47.816, 55.3088, 70.8812, 82.0774, 95.2748" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "28.7343, 28.7343, 29.8383, 35.9106, 45.4235, 58.0645, 75.0837" \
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
            "11.6539, 10.1145, 7.94724, 5.15217, 1.72927, -2.32146, -8.02736", \
            "12.769, 11.2296, 9.06234, 6.26727, 2.96937, -1.21607, -6.92197", \
            "14.707, 13.1676, 10.8344, 8.03938, 4.56316, 0.377721, -4.99173", \
            "18.0175, 16.4781, 13.9282, 10.6606, 6.99363, 2.8082, -2.79101", \
            "22.5912, 21.0518, 18.3205, 14.5059, 10.31, 5.71652, 0.117319", \
            "29.6703, 28.1309, 25.1339, 20.8144, 15.8078, 10.3988, 4.14516", \
            "40.1955, 38.8493, 35.996, 31.3024, 25.6724, 19.4151, 12.3529" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "4.47191, 2.93584, -0.183567, -6.14064, -14.8513, -26.2276, -33.0412, -41.0273", \
            "5.25185, 3.84078, 0.721373, -5.07599, -13.7866, -25.1629, -32.1098, -39.9626", \
            "6.90647, 5.49541, 2.376, -3.29636, -12.007, -23.6712, -30.6813, -38.4709", \
            "10.4067, 8.99562, 5.87621, 0.203847, -8.84033, -20.9541, -28.2359, -36.3989", \
            "15.9952, 14.5841, 11.4647, 5.79236, -3.25181, -16.1492, -24.0598, -32.8003", \
            "23.9147, 22.5037, 19.3843, 13.3931, 4.3489, -8.9089, -17.3741, -27.0895", \
            "35.0142, 33.3568, 30.2374, 24.0526, 15.0085, 1.31712, -7.68867, -18.37" \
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
            "-3.8738, -3.04359, -1.49953, 0.419059, 3.12101, 6.81388, 11.7697", \
            "-5.09231, -4.26209, -2.59304, -0.674448, 2.0275, 5.72037, 10.6762", \
            "-6.68349, -5.85328, -4.18422, -2.26563, 0.436322, 4.12919, 9.08499", \
            "-9.09857, -8.14335, -6.4743, -4.31633, -1.61438, 2.07849, 6.80207", \
            "-12.4676, -11.3097, -9.42972, -7.05132, -4.14422, -0.451349, 4.052", \
            "-17.4807, -16.1978, -14.1654, -11.5682, -8.45163, -4.42182, 0.286134", \
            "-24.9371, -23.6541, -21.6217, -19.0245, -15.908, -12.0822, -7.167" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "12.0613, 13.5613, 16.0678, 21.0974, 28.0563, 37.6186, 50.3186", \
            "10.7811, 12.2811, 14.7876, 19.9422, 27.0262, 36.5884, 49.2884", \
            "9.57768, 11.0777, 13.7092, 18.8638, 25.9477, 35.5099, 48.21", \
            "9.00175, 10.5018, 13.1332, 18.2878, 25.4968, 35.184, 47.7383", \
            "9.17246, 10.4549, 13.2114, 18.6122, 26.3401, 36.2443, 48.9283", \
            "9.5318, 10.8143, 13.5707, 19.5016, 28.073, 38.7968, 51.9998", \
            "9.75974, 11.1765, 14.058, 21.1687, 30.9027, 43.3403, 57.8609" \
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
