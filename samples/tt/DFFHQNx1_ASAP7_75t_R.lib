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
            "40.8546, 40.8546, 41.4796, 44.9171, 54.7608, 74.2921, 87.3607, 102.886" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "26.3105, 26.4667, 28.6542, 36.623, 48.9667, 65.6855, 88.1855" \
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
            "10.5278, 8.96533, 6.77783, 3.80908, -0.0971728, -5.25342, -12.2847", \
            "11.8438, 10.2813, 8.25006, 5.12506, 1.21881, -3.93744, -10.8124", \
            "14.0998, 12.5373, 10.3498, 7.22477, 3.31852, -1.83773, -8.55648", \
            "18.0477, 16.4852, 13.9852, 10.5477, 6.64145, 1.4852, -5.3898", \
            "23.6876, 22.1251, 19.3126, 15.4064, 10.8751, 5.56261, -1.31239", \
            "31.7715, 30.0527, 26.9277, 22.3965, 17.084, 10.9902, 3.80273", \
            "42.2993, 40.7368, 37.6118, 32.4556, 26.0493, 19.0181, 10.5806" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "2.86256, 1.14381, -2.13744, -8.38744, -17.7624, -30.5749, -38.3552, -47.4499", \
            "4.00759, 2.28884, -0.836165, -6.92991, -16.3049, -29.1174, -36.8977, -45.9924", \
            "6.1068, 4.5443, 1.4193, -4.67445, -14.0495, -26.862, -34.759, -43.5807", \
            "10.4961, 8.93356, 5.65231, -0.441444, -9.97269, -23.2539, -31.2647, -40.4414", \
            "17.7479, 16.1854, 12.7479, 6.65413, -3.03337, -16.9396, -25.6244, -35.3771", \
            "28.2439, 26.5252, 23.0877, 16.6814, 6.99393, -7.38107, -16.5725, -27.2248", \
            "42.9384, 41.0634, 37.6259, 31.0634, 21.2197, 6.84466, -2.77919, -14.0928" \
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
            "-3.81675, -2.87925, -1.00425, 1.3395, 4.777, 9.62075, 16.027", \
            "-5.15261, -4.21511, -2.34011, 0.159891, 3.59739, 8.28489, 14.6911", \
            "-7.25182, -6.15807, -4.43932, -1.93932, 1.65443, 6.34193, 12.7482", \
            "-10.1144, -9.02063, -7.30188, -4.64563, -1.20813, 3.47937, 9.72937", \
            "-14.5036, -13.2536, -11.2224, -8.40989, -4.81614, -0.128641, 5.96511", \
            "-20.2288, -18.8225, -16.635, -13.6663, -9.76001, -4.60376, 1.48999", \
            "-28.0531, -26.8031, -24.4593, -21.3343, -17.1156, -11.8031, -4.9281" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "11.6558, 13.0621, 16.0308, 21.6558, 29.7808, 40.8746, 47.8211, 56.0308", \
            "9.96384, 11.5263, 14.3388, 20.1201, 28.2451, 39.4951, 46.5316, 54.8076", \
            "7.89587, 9.45837, 12.4271, 18.0521, 26.3334, 37.7396, 44.7478, 52.7396", \
            "5.63991, 7.04616, 10.0149, 15.7962, 24.0774, 35.6399, 42.6987, 50.6399", \
            "2.63196, 3.88196, 6.85071, 12.7882, 21.5382, 33.4132, 40.6125, 48.5695", \
            "-2.06797, -0.974216, 1.83828, 8.08828, 17.7758, 30.7445, 38.3387, 46.682", \
            "-9.39985, -8.14985, -5.33735, 0.756404, 10.9127, 25.4439, 34.0169, 43.2564" \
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
