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
            "10.6617, 9.0988, 6.90487, 3.87219, 0.000754977, -5.13743, -11.9201", \
            "11.8696, 10.3067, 8.11272, 5.20504, 1.33361, -3.80458, -10.5872", \
            "14.2031, 12.6402, 10.232, 7.3243, 3.32358, -1.8146, -8.59726", \
            "18.0517, 16.4887, 13.8986, 10.5761, 6.57541, 1.43722, -5.56429", \
            "23.7171, 22.1542, 19.238, 15.3489, 10.9034, 5.55978, -1.25525", \
            "31.7397, 30.1768, 26.9384, 22.391, 17.0421, 11.0405, 3.85843", \
            "42.4803, 40.9173, 37.433, 32.3284, 26.0656, 18.964, 10.6468" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "2.69467, 1.19517, -2.0189, -8.24235, -17.731, -30.4849, -38.2145, -47.0532", \
            "3.83552, 2.33603, -0.753047, -6.9765, -16.3402, -29.094, -36.8586, -45.6623", \
            "6.1178, 4.6183, 1.52923, -4.69422, -14.0579, -26.8117, -34.8057, -43.6907", \
            "10.3684, 8.86886, 5.77979, -0.443661, -9.97031, -23.2166, -31.3345, -40.4816", \
            "17.7617, 16.0581, 12.9691, 6.74561, -3.06992, -17.0727, -25.7149, -35.4243", \
            "28.0672, 26.3637, 23.0275, 16.8041, 6.98853, -7.33162, -16.6159, -27.2513", \
            "42.614, 40.9104, 37.5742, 31.0512, 21.2356, 6.66045, -2.86658, -14.2593" \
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
            "-3.8205, -2.8205, -1.12109, 1.27773, 4.77084, 9.48493, 15.67", \
            "-5.0572, -4.0572, -2.35779, 0.0410347, 3.53414, 8.24823, 14.632", \
            "-7.05864, -6.05864, -4.35923, -1.83541, 1.65769, 6.37179, 12.7556", \
            "-10.134, -9.00901, -7.1846, -4.66078, -1.16768, 3.54642, 9.9302", \
            "-14.4005, -13.1505, -11.1179, -8.36483, -4.74672, -0.0326261, 6.10937", \
            "-20.1674, -18.9174, -16.6557, -13.4927, -9.64629, -4.69902, 1.56956", \
            "-27.8831, -26.6331, -24.2464, -21.0834, -16.8517, -11.6495, -4.88094" \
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
            "-1.97022, -0.693831, 1.88474, 8.12807, 17.8937, 30.7412, 38.3927, 46.8933", \
            "-8.38105, -7.3895, -5.11949, 0.726881, 11.1021, 25.7782, 34.3009, 43.5506" \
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
            "59.0269, 64.0968, 72.3276, 85.99, 110.27, 157.228, 250.616", \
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
            "18.4673, 25.5487, 38.1324, 62.2073, 110.986, 210.616, 413.012", \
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
            "19.6594, 26.0406, 36.4016, 55.2015, 92.3415, 168.862, 326.318", \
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
