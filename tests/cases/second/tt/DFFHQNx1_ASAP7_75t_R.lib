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
            "40.8568, 41.0912, 41.56, 44.8042, 54.8072, 74.2026, 87.4076, 102.815" \
          );
        }
        fall_constraint (mpw_constraint_template_8_51d618ee) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "26.3074, 26.5362, 28.5742, 36.4923, 48.8491, 65.6446, 76.0839, 88.1288" \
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
            "10.6193, 9.02577, 6.80599, 3.76331, -0.102292, -5.23981, -12.2234", \
            "11.8505, 10.2569, 8.20075, 5.15807, 1.29247, -3.84505, -10.8286", \
            "14.1803, 12.5868, 10.2556, 7.21291, 3.34731, -1.7902, -8.57608", \
            "18.1191, 16.5256, 13.9093, 10.5547, 6.5477, 1.41018, -5.3757", \
            "23.7342, 22.1407, 19.241, 15.3532, 10.915, 5.5723, -1.21358", \
            "31.7781, 30.1846, 26.9477, 22.399, 17.0515, 11.0497, 3.88086", \
            "42.2508, 40.6573, 37.5647, 32.4279, 26.1131, 18.9455, 10.6004" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "2.87825, 1.20054, -1.99282, -8.25474, -17.8551, -30.5831, -38.3107, -47.4811", \
            "3.94264, 2.38993, -0.803432, -6.94035, -16.3709, -29.0989, -36.8871, -45.9968", \
            "6.09998, 4.54727, 1.35391, -4.65801, -14.0885, -26.8165, -34.7738, -43.7145", \
            "10.4869, 8.93419, 5.74083, -0.271087, -9.96362, -23.2056, -31.3346, -40.4247", \
            "17.8523, 16.103, 12.9096, 6.64441, -3.04812, -17.0537, -25.6876, -35.3369", \
            "28.1963, 26.4469, 23.0268, 16.7615, 7.06902, -7.3322, -16.5952, -27.193", \
            "42.7699, 41.0206, 37.7254, 31.049, 21.3565, 6.71151, -2.79027, -14.1493" \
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
            "-3.81675, -2.81675, -1.06929, 1.42562, 4.84719, 9.58187, 16.017", \
            "-5.05299, -4.24876, -2.37631, 0.118601, 3.54017, 8.27485, 14.71", \
            "-7.11593, -6.18671, -4.31425, -1.81934, 1.60223, 6.33691, 12.772", \
            "-10.1817, -9.09433, -7.22187, -4.72696, -1.3054, 3.42929, 9.8644", \
            "-14.4515, -13.213, -11.1608, -8.32882, -4.78225, -0.0475649, 5.95192", \
            "-20.2346, -18.8711, -16.6934, -13.6177, -9.74837, -4.73844, 1.45154", \
            "-28.1162, -26.7527, -24.45, -21.2492, -17.0131, -11.7597, -4.96279" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "11.6558, 13.1558, 16.0668, 21.5926, 29.7333, 40.9876, 47.8735, 55.9544", \
            "10.0484, 11.5484, 14.4593, 19.9852, 28.2509, 39.5051, 46.5191, 54.7141", \
            "7.90687, 9.40687, 12.4429, 18.0937, 26.3594, 37.7386, 44.6684, 52.7054", \
            "5.63321, 7.13321, 10.1692, 15.82, 24.0857, 35.5928, 42.5937, 50.5596", \
            "2.51648, 4.01648, 6.83164, 12.8885, 21.592, 33.5028, 40.5605, 48.5947", \
            "-2.16214, -0.950685, 1.86448, 8.13072, 17.8342, 30.6987, 38.3081, 46.673", \
            "-9.49938, -8.14279, -5.32763, 0.78993, 10.8778, 25.3477, 33.9582, 43.2111" \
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
