/* apcorner_wcs_cold_ICGx1_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner wcs_cold */
library (apcorner_wcs_cold_ICGx1_ASAP7_75t_R) {
  comment : "apcorner 0.1.0: ASAP7 sequential cells at wcs_cold (SS, 0.63 V, -40 C)";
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
  nom_temperature : -40;
  nom_voltage : 0.63;
  operating_conditions (PVT_0P63V_M40C_SS) {
    process : 1;
    temperature : -40;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_M40C_SS;
  lu_table_template (constraint_template_7x8_58308a15) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
  }
  lu_table_template (constraint_template_8x7_b060c235) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template (constraint_template_8x8_a5ed708d) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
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
      capacitance : 1.94581;
      rise_capacitance : 1.94546;
      fall_capacitance : 1.94581;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_8_51d618ee) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "20.9358, 19.2209, 22.8383, 32.1567, 47.1759, 69.0104, 83.3056, 100.122" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "39.7706, 42.3845, 47.4565, 59.088, 83.573, 100.389, 120.912, 145.652, 175.041" \
          );
        }
      }
    }
    pin (ENA) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_enable_pin : true;
      capacitance : 0.387649;
      rise_capacitance : 0.387649;
      fall_capacitance : 0.3869;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "52.2499, 53.1249, 55.0414, 60.0821, 72.6733, 98.2312, 116.437, 138.739", \
            "54.0295, 54.9045, 56.8209, 61.8617, 74.4529, 100.011, 118.209, 140.518", \
            "57.5277, 58.4027, 60.3192, 65.4849, 78.0761, 103.446, 121.712, 144.078", \
            "64.5098, 65.3848, 67.3013, 72.467, 85.0582, 110.428, 128.628, 150.842", \
            "76.2224, 77.0974, 79.0138, 84.1795, 96.7707, 121.94, 140.285, 162.354", \
            "94.5864, 95.4614, 97.3779, 102.544, 114.956, 140.125, 158.178, 180.539", \
            "122.964, 123.839, 125.756, 130.755, 143.168, 168.034, 185.863, 207.997" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "45.2944, 43.695, 41.6958, 39.7673, 37.6227, 36.0617, 31.8855", \
            "46.8754, 45.0315, 43.1572, 41.2287, 39.0841, 37.5231, 33.3469", \
            "49.824, 48.2163, 46.1697, 44.3662, 42.2216, 40.4989, 36.4477", \
            "56.5577, 54.95, 52.9033, 51.0998, 48.7307, 47.133, 43.2068", \
            "69.7958, 68.1881, 66.2664, 64.2719, 62.0278, 60.4301, 56.6289", \
            "91.6509, 90.0432, 87.8936, 85.7027, 83.118, 81.1361, 77.7099", \
            "106.596, 104.951, 102.969, 100.326, 97.448, 95.0567, 91.9082", \
            "125.401, 123.598, 121.449, 118.648, 115.284, 111.983, 108.722" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_8x8_a5ed708d) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "-41.6422, -42.5304, -45.0127, -51.0879, -64.2299, -88.345, -104.724, -125.083", \
            "-43.3934, -44.2816, -46.7639, -52.8392, -65.9812, -90.0962, -106.708, -126.835", \
            "-46.9673, -47.8555, -50.3378, -56.4131, -69.5551, -93.5195, -110.095, -130.258", \
            "-53.848, -54.7363, -57.2185, -63.2938, -76.4358, -100.4, -116.975, -137.139", \
            "-65.4868, -66.375, -68.8573, -74.9326, -88.0746, -111.789, -128.267, -148.402", \
            "-83.5521, -84.4403, -86.9226, -92.9979, -106.14, -129.604, -145.985, -166.093", \
            "-96.1187, -96.8588, -99.4091, -105.459, -118.443, -141.739, -158.251, -178.33", \
            "-111.491, -112.38, -114.862, -120.812, -133.767, -156.856, -173.109, -193.219" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-29.2343, -28.2343, -27.2343, -24.8526, -21.0892, -15.4237, -7.40773", \
            "-30.6601, -29.6601, -28.6601, -26.2784, -22.515, -16.8495, -8.83353", \
            "-33.723, -32.723, -31.723, -29.5796, -25.6015, -19.936, -11.92", \
            "-40.36, -39.36, -38.36, -36.2166, -32.2384, -26.5729, -18.557", \
            "-53.7077, -52.7077, -51.5827, -49.4393, -45.4611, -40.1523, -32.1364", \
            "-74.9455, -73.8205, -72.5129, -70.5662, -66.588, -61.2792, -53.6206", \
            "-89.0245, -87.9458, -86.5428, -84.5584, -80.6597, -75.2429, -67.89", \
            "-106.301, -105.176, -103.682, -101.61, -97.6323, -92.1985, -85.0672" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_test_pin : true;
      capacitance : 0.378298;
      rise_capacitance : 0.378298;
      fall_capacitance : 0.377522;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "52.7438, 53.6188, 55.5258, 60.6577, 73.0956, 98.5737, 116.853, 139.16", \
            "54.5542, 55.4292, 57.3362, 62.4681, 74.906, 100.384, 118.667, 140.97", \
            "58.1161, 58.9911, 60.8981, 66.03, 78.5929, 104.071, 122.284, 144.657", \
            "65.2421, 66.1171, 68.0241, 73.156, 85.7188, 111.197, 129.351, 151.553", \
            "77.4088, 78.2838, 80.1908, 85.3228, 97.8856, 123.14, 141.341, 163.621", \
            "96.5522, 97.4272, 99.3342, 104.466, 117.029, 142.063, 160.178, 182.544", \
            "126.147, 127.022, 128.929, 134.061, 146.471, 171.327, 189.182, 211.334" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "45.977, 44.2004, 42.2507, 40.3015, 38.3528, 36.6151, 32.7009", \
            "47.4539, 45.8023, 43.8526, 42.0284, 39.8719, 38.2592, 34.345", \
            "50.5924, 48.9408, 46.9911, 45.1669, 43.0104, 41.2467, 37.3325", \
            "56.5765, 54.9249, 52.9752, 51.151, 48.9945, 47.2308, 43.4416", \
            "68.4269, 66.7753, 64.8256, 62.7807, 60.6242, 58.8605, 55.2437", \
            "88.3797, 86.7281, 84.7783, 82.5056, 79.9995, 78.0218, 74.655", \
            "102.72, 101.016, 99.0154, 96.5077, 93.8074, 91.4294, 88.2104", \
            "120.81, 118.979, 116.857, 114.192, 111.092, 107.925, 104.855" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_8x8_a5ed708d) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "-42.1672, -42.8615, -45.4588, -51.4939, -64.7727, -88.6549, -105.244, -125.508", \
            "-43.9113, -44.8027, -47.275, -53.3101, -66.589, -90.4711, -107.06, -127.325", \
            "-47.4077, -48.299, -50.7714, -56.8064, -70.0853, -94.1799, -110.747, -130.783", \
            "-54.6349, -55.5262, -57.9986, -64.0336, -77.3125, -101.157, -117.664, -137.761", \
            "-66.7094, -67.6007, -70.073, -76.1081, -89.262, -112.982, -129.458, -149.585", \
            "-85.5234, -86.4148, -88.8871, -94.9222, -108.076, -131.546, -148.17, -168.149", \
            "-98.6646, -99.4407, -102.028, -108.063, -121.147, -144.37, -160.825, -180.839", \
            "-114.804, -115.695, -118.168, -124.203, -137.115, -160.21, -176.498, -196.688" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-29.4646, -28.4646, -27.4646, -25.3082, -21.2802, -15.7408, -7.63088", \
            "-31.0025, -30.0025, -29.0025, -26.8461, -22.8182, -17.2787, -9.16883", \
            "-34.0778, -33.0778, -32.0778, -29.7965, -25.7685, -20.2291, -12.1192", \
            "-40.0692, -39.0692, -38.0692, -35.7878, -31.7599, -26.2204, -18.3179", \
            "-51.7036, -50.7036, -49.7036, -47.4222, -43.3942, -38.0615, -30.1591", \
            "-70.9924, -69.9924, -68.8009, -66.812, -62.7841, -57.3264, -49.6652", \
            "-84.5716, -83.5135, -82.1929, -80.2117, -76.1706, -70.7351, -63.1739", \
            "-101.375, -100.224, -98.8058, -96.8168, -92.7889, -87.2062, -79.9154" \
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
            "18.0809, 22.4612, 30.8248, 47.3109, 80.1688, 145.702, 276.75", \
            "19.6964, 24.0902, 32.4771, 48.9817, 81.8499, 147.472, 278.576", \
            "23.065, 27.4693, 35.8916, 52.4384, 85.3335, 151.005, 282.207", \
            "29.2731, 33.7008, 42.1563, 58.7445, 91.6762, 157.385, 288.721", \
            "38.3637, 42.9537, 51.7014, 68.3615, 101.321, 167.055, 298.407", \
            "52.2514, 56.8152, 65.4399, 82.3391, 115.626, 181.366, 312.741", \
            "72.8577, 77.5337, 86.0918, 102.825, 136.053, 202.262, 333.634" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.2213, 21.6574, 38.6845, 72.9168, 141.558, 278.928, 553.666", \
            "13.2459, 21.6869, 38.7005, 72.9298, 141.567, 278.932, 553.696", \
            "13.2801, 21.7199, 38.7249, 72.9438, 141.579, 278.942, 553.682", \
            "13.6713, 21.9795, 38.8393, 72.9837, 141.593, 278.951, 553.714", \
            "14.2755, 22.7168, 39.5101, 73.4985, 141.848, 278.951, 553.706", \
            "15.1278, 23.2287, 39.9801, 74.039, 142.4, 279.467, 553.799", \
            "17.5286, 24.8751, 40.8377, 74.3624, 142.839, 279.952, 554.421" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.3042, 20.9725, 27.9613, 41.7439, 69.2254, 123.944, 232.661", \
            "18.9628, 22.6384, 29.6441, 43.4383, 70.9236, 125.758, 234.653", \
            "22.5233, 26.2132, 33.2484, 47.0682, 74.5722, 129.474, 238.586", \
            "29.4976, 33.209, 40.2715, 54.1245, 81.6525, 136.576, 245.754", \
            "40.5026, 44.3676, 51.6043, 65.4792, 93.0166, 147.972, 257.355", \
            "57.217, 61.2328, 68.5071, 82.5513, 110.273, 165.212, 274.745", \
            "81.9924, 86.4119, 93.8778, 107.885, 135.568, 190.772, 300.478" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.4775, 16.9729, 30.1393, 56.6217, 109.785, 216.22, 429.07", \
            "10.4723, 17.0013, 30.1434, 56.6265, 109.79, 216.218, 429.102", \
            "10.5111, 16.9915, 30.1474, 56.622, 109.788, 216.224, 429.129", \
            "10.7203, 17.1395, 30.1893, 56.6346, 109.786, 216.222, 429.128", \
            "11.646, 17.9595, 30.7843, 56.9726, 109.918, 216.223, 429.129", \
            "13.1504, 19.133, 31.7023, 57.6863, 110.401, 216.566, 429.194", \
            "16.214, 21.7374, 33.5286, 58.7215, 111.088, 217.066, 429.672" \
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
