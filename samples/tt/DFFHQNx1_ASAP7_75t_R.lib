/* apcorner_tt_DFFHQNx1_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner tt */
library (apcorner_tt_DFFHQNx1_ASAP7_75t_R) {
  comment : "apcorner 0.1.0: ASAP7 sequential cells at tt (TT, 0.7 V, 25 C)";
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
  nom_temperature : 25;
  nom_voltage : 0.7;
  operating_conditions (PVT_0P70V_25C_TT) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P70V_25C_TT;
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
      capacitance : 0.469881;
      rise_capacitance : 0.469881;
      fall_capacitance : 0.468816;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_8_51d618ee) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "36.4091, 36.6591, 37.5058, 41.8672, 53.4453, 74.0587, 87.4085, 102.912" \
          );
        }
        fall_constraint (mpw_constraint_template_8_51d618ee) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "26.3253, 26.5443, 28.5704, 36.5605, 48.864, 65.6372, 76.051, 87.9739" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.552636;
      rise_capacitance : 0.550007;
      fall_capacitance : 0.552636;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10.6617, 9.09885, 6.90501, 3.87249, 0.00130396, -5.13864, -11.9198", \
            "11.8696, 10.3067, 8.11285, 5.20534, 1.33415, -3.80579, -10.587", \
            "14.2031, 12.6402, 10.232, 7.32451, 3.3246, -1.81534, -8.59655", \
            "18.0516, 16.4887, 13.8986, 10.5762, 6.5763, 1.43636, -5.56405", \
            "23.7171, 22.1542, 19.2381, 15.3489, 10.9036, 5.56019, -1.25703", \
            "31.7397, 30.1768, 26.9386, 22.3909, 17.042, 11.0408, 3.85853", \
            "42.4803, 40.9174, 37.433, 32.3285, 26.066, 18.9644, 10.6486" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "2.69478, 1.19539, -2.01923, -8.2397, -17.7312, -30.4938, -38.2075, -47.0526", \
            "3.83553, 2.33613, -0.753491, -6.97396, -16.3405, -29.103, -36.8536, -45.6618", \
            "6.11799, 4.61859, 1.52897, -4.6915, -14.058, -26.8206, -34.8048, -43.6903", \
            "10.368, 8.86864, 5.77901, -0.441459, -9.96962, -23.2172, -31.3351, -40.4833", \
            "17.7623, 16.0582, 12.9685, 6.74808, -3.07008, -17.0735, -25.7128, -35.4228", \
            "28.0673, 26.4532, 23.0279, 16.8074, 6.98926, -7.33172, -16.5062, -27.2517", \
            "42.8109, 41.1968, 37.6727, 31.2135, 21.2952, 6.83346, -2.71668, -14.0865" \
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
            "-3.8205, -2.8205, -1.12043, 1.27972, 4.77002, 9.48703, 15.6807", \
            "-5.05798, -4.05798, -2.3579, 0.0422402, 3.53254, 8.24955, 14.632", \
            "-7.05928, -6.05928, -4.3592, -1.83406, 1.65624, 6.37325, 12.7557", \
            "-10.1338, -9.00877, -7.1837, -4.65855, -1.16825, 3.54876, 9.9312", \
            "-14.3995, -13.1495, -11.1175, -8.36408, -4.74878, -0.0317731, 6.1109", \
            "-20.1659, -18.9159, -16.6554, -13.4943, -9.64796, -4.70007, 1.56912", \
            "-27.8829, -26.6329, -24.2474, -21.0863, -16.8491, -11.6515, -4.88235" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "11.6698, 13.1698, 15.9426, 21.5709, 29.6141, 40.8132, 47.7178, 55.6105", \
            "10.1247, 11.6247, 14.3975, 20.0257, 28.2322, 39.5562, 46.4957, 54.5084", \
            "8.05266, 9.55266, 12.4505, 18.0787, 26.2852, 37.7342, 44.7354, 52.8114", \
            "5.84004, 7.11643, 10.0143, 15.7736, 24.1503, 35.5993, 42.644, 50.6765", \
            "2.62784, 3.90423, 6.80209, 12.809, 21.7285, 33.5119, 40.6128, 48.7282", \
            "-1.97022, -0.693831, 1.88474, 8.12807, 17.8937, 30.7412, 38.3927, 46.8932", \
            "-8.38105, -7.3895, -5.11949, 0.726881, 11.1021, 25.7782, 34.3009, 43.5507" \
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
            "48.8985, 53.9672, 62.1976, 75.8595, 100.139, 147.019, 240.272", \
            "50.3799, 55.4487, 63.6788, 77.3417, 101.621, 148.537, 241.812", \
            "53.3797, 58.4486, 66.679, 80.341, 104.623, 151.578, 244.948", \
            "59.0269, 64.0968, 72.3276, 85.99, 110.27, 157.228, 250.617", \
            "67.7766, 72.8499, 81.0828, 94.7458, 119.026, 165.996, 259.441", \
            "80.1425, 85.221, 93.4547, 107.117, 131.395, 178.361, 271.785", \
            "97.2815, 102.366, 110.6, 124.271, 148.555, 195.52, 288.938" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.4767, 25.5479, 38.1315, 62.2068, 110.984, 210.617, 412.98", \
            "18.4733, 25.5518, 38.1299, 62.2089, 110.981, 210.614, 413.017", \
            "18.4719, 25.5432, 38.1325, 62.2051, 110.98, 210.614, 413.013", \
            "18.4673, 25.5487, 38.1324, 62.2073, 110.986, 210.616, 413.013", \
            "18.487, 25.5568, 38.141, 62.216, 110.991, 210.62, 413.017", \
            "18.4951, 25.5729, 38.1469, 62.2235, 110.991, 210.621, 413.016", \
            "18.5162, 25.5922, 38.1676, 62.2522, 111.011, 210.637, 413.016" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.1692, 53.6916, 62.4013, 75.3811, 96.9688, 136.96, 215.621", \
            "49.6715, 55.1913, 63.9025, 76.8822, 98.4718, 138.508, 217.187", \
            "52.6893, 58.2108, 66.9223, 79.9024, 101.494, 141.563, 220.291", \
            "58.4284, 63.9491, 72.6627, 85.6473, 107.242, 147.31, 226.101", \
            "67.3863, 72.9, 81.611, 94.5995, 116.2, 156.284, 235.127", \
            "80.1066, 85.617, 94.3285, 107.329, 128.945, 169.037, 247.866", \
            "97.9448, 103.435, 112.132, 125.132, 146.75, 186.851, 265.699" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.6451, 26.0649, 36.4, 55.1952, 92.3431, 168.853, 326.314", \
            "19.6594, 26.0406, 36.4016, 55.2015, 92.3415, 168.863, 326.318", \
            "19.6486, 26.0666, 36.4098, 55.2034, 92.3399, 168.869, 326.332", \
            "19.6962, 26.0766, 36.4288, 55.2196, 92.3539, 168.867, 326.314", \
            "19.7081, 26.0928, 36.4447, 55.2283, 92.3499, 168.874, 326.33", \
            "19.7437, 26.1741, 36.503, 55.2712, 92.3824, 168.893, 326.331", \
            "19.8005, 26.2219, 36.5353, 55.2823, 92.3823, 168.881, 326.345" \
          );
        }
      }
    }
  }
}
