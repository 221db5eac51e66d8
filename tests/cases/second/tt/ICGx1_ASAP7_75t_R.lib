/* apcorner_tt_ICGx1_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner tt */
library (apcorner_tt_ICGx1_ASAP7_75t_R) {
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
  lu_table_template (mpw_constraint_template_9_99b7b290) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
  }
  cell (ICGx1_ASAP7_75t_R) {
    area : 0.26244;
    clock_gating_integrated_cell : latch_posedge_precontrol;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    statetable ("CLK ENA SE", "IQ") {
      table : "L L L : - : L, \
               L L H : - : H, \
               L H L : - : H, \
               L H H : - : H, \
               H - - : - : N";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 2.11079;
      rise_capacitance : 2.11079;
      fall_capacitance : 2.10933;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "15.2617, 14.2617, 17.1599, 22.3717, 29.472, 38.0741, 47.389" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "27.502, 29.6667, 34.1256, 44.1886, 59.0972, 67.8047, 77.5123, 88.1461, 99.2704" \
          );
        }
      }
    }
    pin (ENA) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_enable_pin : true;
      capacitance : 0.422034;
      rise_capacitance : 0.422034;
      fall_capacitance : 0.420947;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "33.4604, 32.2104, 30.9604, 29.5541, 28.4604, 28.3041, 29.2416", \
            "34.6799, 33.4299, 32.1799, 30.8986, 29.6233, 29.592, 30.5295", \
            "37.2798, 36.1548, 34.9048, 33.6236, 32.3482, 32.317, 33.5045", \
            "42.9642, 41.8392, 40.5892, 39.0981, 37.8227, 37.7915, 38.979", \
            "51.9355, 50.8105, 49.5605, 48.0694, 46.6269, 46.4026, 47.5901", \
            "64.6197, 63.4947, 62.0519, 60.5607, 58.5242, 58.1132, 59.1144", \
            "82.7208, 81.4708, 79.778, 77.8948, 75.67, 74.6655, 75.1056" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "-30.8904, -31.779, -33.9039, -39.3146, -49.8687, -65.31, -74.5104, -84.6135", \
            "-32.3904, -33.279, -35.4039, -40.8146, -51.3687, -66.81, -76.0779, -86.4377", \
            "-35.378, -36.2666, -38.3915, -43.8022, -54.2313, -69.6726, -78.9013, -89.1753", \
            "-40.2282, -41.1168, -43.2417, -48.5274, -58.9565, -74.3977, -83.6265, -93.9004", \
            "-46.9409, -47.8295, -49.9544, -55.2402, -65.6692, -80.9855, -90.189, -100.488", \
            "-56.4252, -57.3138, -59.4387, -64.7244, -74.7785, -89.9697, -99.1088, -109.347", \
            "-68.9234, -69.687, -71.8119, -76.9726, -86.9017, -101.843, -110.853, -120.971" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-22.7874, -22.4364, -22.0855, -21.5198, -21.1793, -20.7231, -20.1514", \
            "-24.1142, -23.7632, -23.4123, -22.7216, -22.3811, -21.9249, -21.5899", \
            "-26.881, -26.4051, -26.0541, -25.3634, -25.0229, -24.5668, -24.6195", \
            "-32.4583, -31.9824, -31.6315, -30.9407, -30.6002, -30.1441, -30.0264", \
            "-41.3292, -40.8533, -40.3458, -39.53, -38.9738, -38.5176, -38.7483", \
            "-53.4936, -53.0177, -52.3852, -51.4364, -50.491, -50.2677, -50.281", \
            "-70.5885, -70.1125, -69.0626, -67.8733, -66.6994, -66.1192, -66.1325" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_test_pin : true;
      capacitance : 0.4158;
      rise_capacitance : 0.4158;
      fall_capacitance : 0.41509;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "37.6979, 38.4869, 40.1965, 45.1301, 55.8697, 73.5381, 84.7073, 97.2054", \
            "39.1979, 39.9869, 41.8215, 46.7551, 57.4947, 75.1631, 86.1713, 99.0093", \
            "42.2948, 43.0838, 44.7775, 49.7111, 60.4508, 78.1191, 89.1906, 101.965", \
            "47.4826, 48.2716, 49.9653, 54.8989, 65.6386, 83.3069, 94.2241, 107.153", \
            "54.9162, 55.7052, 57.3988, 62.3325, 73.0721, 90.3816, 101.52, 114.353", \
            "65.1562, 65.9452, 67.6389, 72.5725, 83.0524, 100.362, 111.386, 124.102", \
            "78.8377, 79.6267, 81.5106, 86.599, 96.6907, 113.755, 124.593, 137.179" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "33.958, 32.8538, 31.4737, 30.2193, 28.9527, 28.916, 29.7987", \
            "35.2035, 34.0994, 32.7192, 31.4649, 30.1982, 30.1616, 31.1692", \
            "37.5357, 36.4316, 35.0514, 33.797, 32.5304, 32.4937, 33.7514", \
            "42.0154, 40.9113, 39.5311, 38.2768, 37.0102, 36.9735, 37.8465", \
            "49.135, 48.1559, 46.9007, 45.4602, 44.0241, 43.819, 44.942", \
            "59.9843, 58.8248, 57.5697, 55.9667, 54.1593, 53.7937, 54.7569", \
            "75.8088, 74.6493, 73.0209, 71.2544, 69.0754, 68.1295, 68.683" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "-31.3914, -32.2314, -34.3839, -39.7562, -50.2852, -65.7288, -74.9227, -85.1185", \
            "-32.9969, -33.8369, -35.9894, -41.3617, -51.8907, -67.2093, -76.4394, -86.7954", \
            "-35.9696, -36.8096, -38.9621, -44.3344, -54.8634, -70.182, -79.4121, -89.7681", \
            "-41.0621, -41.9021, -44.2863, -49.5336, -59.9376, -75.2562, -84.5478, -95.0387", \
            "-48.567, -49.407, -51.6662, -56.9134, -67.1924, -82.5111, -91.7244, -102.044", \
            "-58.7871, -59.6271, -61.8863, -67.0086, -77.1626, -92.4812, -101.616, -111.764", \
            "-72.4751, -73.3151, -75.5743, -80.6965, -90.6005, -105.669, -114.675, -124.702" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-23.4754, -23.0065, -22.7679, -21.9856, -21.6377, -21.275, -20.653", \
            "-24.7568, -24.2879, -24.0493, -23.267, -22.9191, -22.5564, -22.2733", \
            "-27.0271, -26.5582, -26.3197, -25.5373, -25.1894, -24.8267, -24.8582", \
            "-31.5316, -31.0627, -30.8241, -30.0417, -29.6939, -29.3312, -29.0051", \
            "-38.746, -38.2771, -37.8147, -37.0324, -36.4823, -36.1196, -36.0384", \
            "-48.9942, -48.4003, -47.9379, -47.007, -46.2149, -45.8522, -45.771", \
            "-63.9409, -63.5947, -62.5954, -61.418, -60.1435, -59.7808, -59.6996" \
          );
        }
      }
    }
    pin (GCLK) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      state_function : "CLK & IQ";
      clock_gate_out_pin : true;
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.23, 16.3913, 22.3698, 34.1013, 57.4513, 104.029, 197.188", \
            "14.5845, 17.7523, 23.756, 35.5144, 58.8807, 105.518, 198.666", \
            "17.1732, 20.3589, 26.3863, 38.1731, 61.565, 108.233, 201.338", \
            "20.5841, 23.9192, 30.1214, 41.9402, 65.3552, 112.052, 205.318", \
            "25.2167, 28.5091, 34.6956, 46.7749, 70.3327, 117.039, 210.371", \
            "31.3946, 34.7556, 40.9029, 52.8511, 76.5259, 123.491, 216.817", \
            "39.0437, 42.7279, 48.9838, 60.9105, 84.5047, 131.449, 225.104" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.0357, 16.2453, 28.8276, 54.1934, 105.127, 207.11, 411.106", \
            "10.042, 16.2515, 28.8328, 54.205, 105.135, 207.113, 411.107", \
            "10.2629, 16.3877, 28.9053, 54.2254, 105.147, 207.124, 411.12", \
            "10.9154, 16.9927, 29.3827, 54.5546, 105.234, 207.126, 411.124", \
            "11.3558, 17.3487, 29.8633, 54.9763, 105.689, 207.43, 411.127", \
            "12.7016, 18.2798, 30.2484, 55.2409, 106.007, 207.791, 411.555", \
            "15.3392, 20.4271, 31.6977, 55.9648, 106.321, 208.144, 411.914" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.6914, 15.3615, 20.3892, 30.2576, 49.9051, 89.0879, 167.428", \
            "14.1251, 16.7984, 21.8452, 31.7282, 51.3863, 90.6532, 168.988", \
            "17.0393, 19.733, 24.8022, 34.7095, 54.3844, 93.6406, 172.04", \
            "21.504, 24.3265, 29.4973, 39.4196, 59.1081, 98.4073, 176.947", \
            "27.6994, 30.6256, 35.8839, 45.9713, 65.7381, 105.029, 183.56", \
            "36.3365, 39.4918, 44.8785, 54.9543, 74.7978, 114.259, 192.769", \
            "48.4667, 52.0488, 57.7832, 67.9772, 87.7951, 127.234, 205.984" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.98546, 12.8101, 22.6108, 42.3995, 82.196, 161.898, 321.372", \
            "7.95095, 12.8244, 22.6117, 42.404, 82.1962, 161.904, 321.37", \
            "8.12862, 12.8916, 22.643, 42.4074, 82.1964, 161.907, 321.366", \
            "8.81521, 13.474, 23.0488, 42.625, 82.2321, 161.9, 321.361", \
            "9.78364, 14.2687, 23.7065, 43.1136, 82.5947, 162.088, 321.364", \
            "11.3995, 15.6726, 24.6962, 43.7542, 83.037, 162.43, 321.678", \
            "13.9986, 18.1209, 26.6485, 45.0226, 83.6722, 162.84, 322.025" \
          );
        }
      }
    }
    pin (IQ) {
      direction : internal;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      internal_node : "IQ";
    }
  }
}
