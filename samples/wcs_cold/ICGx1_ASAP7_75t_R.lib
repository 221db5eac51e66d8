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
      capacitance : 1.94895;
      rise_capacitance : 1.94541;
      fall_capacitance : 1.94895;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_8_51d618ee) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "20.9196, 19.2008, 22.7946, 32.1696, 47.1696, 69.0446, 83.3463, 100.138" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "39.6027, 42.259, 47.5715, 59.134, 83.509, 100.354, 120.853, 145.449, 174.759" \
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
      fall_capacitance : 0.386898;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_8x8_a5ed708d) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "50.8617, 51.9555, 53.8305, 58.8305, 71.3305, 96.643, 115.049, 137.112", \
            "52.769, 53.8628, 55.7378, 60.7378, 73.2378, 98.5503, 116.76, 138.863", \
            "56.3717, 57.4655, 59.3405, 64.3405, 76.8405, 102.153, 120.442, 142.778", \
            "63.3652, 64.459, 66.334, 71.334, 83.834, 109.146, 127.2, 149.459", \
            "75.021, 75.9585, 77.9898, 82.9898, 95.3335, 120.646, 138.816, 160.802", \
            "92.6107, 93.8607, 96.0482, 101.048, 113.548, 138.392, 156.45, 178.704", \
            "105.042, 106.318, 108.674, 113.478, 125.99, 150.798, 168.619, 190.847", \
            "119.313, 121.501, 124.157, 129.001, 141.344, 166.032, 183.726, 205.719" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "43.4444, 41.8819, 40.0069, 37.9756, 35.4756, 32.3506, 26.4131", \
            "44.9279, 43.3654, 41.4904, 39.4591, 36.8029, 33.8341, 28.0529", \
            "48.1067, 46.5442, 44.6692, 42.638, 39.9817, 37.013, 31.2317", \
            "54.8883, 53.1695, 51.2945, 49.4195, 46.607, 43.7945, 38.3258", \
            "68.2395, 66.5207, 64.6457, 62.7707, 59.9582, 56.9895, 51.5207", \
            "90.0676, 88.3489, 86.3176, 83.9739, 81.1614, 78.0364, 72.7239", \
            "104.962, 103.516, 101.16, 98.5066, 95.3406, 92.0058, 86.9016", \
            "124.187, 122.312, 119.812, 116.844, 113.25, 108.875, 104.187" \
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
            "-39.8417, -40.7792, -43.4354, -49.5292, -62.8104, -86.7167, -103.094, -122.81", \
            "-41.749, -42.6865, -45.1865, -51.4365, -64.7178, -88.4678, -104.834, -124.718", \
            "-45.3517, -46.2892, -48.7892, -55.0392, -68.3205, -92.0705, -108.476, -128.477", \
            "-52.3452, -53.2827, -55.7827, -62.0327, -75.3139, -98.9077, -115.263, -135.314", \
            "-63.7891, -64.8828, -67.5391, -73.6328, -86.9141, -110.352, -126.773, -146.602", \
            "-82.0145, -82.952, -85.6083, -91.702, -104.827, -128.108, -144.44, -164.202", \
            "-109.988, -110.926, -113.426, -119.52, -132.488, -155.301, -171.441, -191.238" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-28.6097, -27.6722, -26.5785, -24.0785, -20.1722, -14.391, -5.95347", \
            "-30.0932, -29.1557, -28.0619, -25.5619, -21.4994, -15.8744, -7.43694", \
            "-33.272, -32.3345, -31.2408, -28.7408, -24.6783, -18.897, -10.772", \
            "-39.8417, -39.0604, -37.9667, -35.4667, -31.2479, -25.6229, -17.6542", \
            "-53.1929, -52.2554, -51.1616, -48.9741, -44.7554, -39.1304, -31.0054", \
            "-74.8091, -73.5591, -72.1529, -70.1216, -65.9029, -60.4341, -52.4654", \
            "-89.4166, -88.1034, -86.282, -84.2224, -80.1993, -74.5854, -66.6293", \
            "-107.445, -105.727, -103.695, -101.352, -97.2892, -91.6642, -84.1642" \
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
      fall_capacitance : 0.377521;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_8x8_a5ed708d) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "51.2856, 52.3793, 54.4106, 59.2543, 71.7543, 97.0668, 115.472, 137.536", \
            "53.1929, 54.2866, 56.1616, 61.1616, 73.6616, 98.9741, 117.184, 139.287", \
            "56.7956, 57.8893, 59.9206, 64.9206, 77.2643, 102.733, 120.877, 143.202", \
            "64.001, 65.0948, 67.126, 71.9698, 84.4698, 109.782, 128.032, 150.251", \
            "76.0807, 77.1744, 79.2057, 84.2057, 96.5494, 121.862, 140.032, 162.018", \
            "94.518, 95.9243, 98.1118, 103.112, 115.456, 140.456, 158.525, 180.612", \
            "107.599, 108.834, 111.191, 116.112, 128.495, 153.315, 171.378, 193.392", \
            "122.704, 124.891, 127.548, 132.235, 144.735, 169.423, 187.156, 209.266" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "43.6563, 42.0938, 40.0626, 38.1876, 35.6876, 32.5626, 26.7813", \
            "45.3517, 43.633, 41.758, 39.7267, 37.0705, 34.258, 28.4767", \
            "48.3186, 46.5999, 44.7249, 42.8499, 40.0374, 37.2249, 31.5999", \
            "54.4644, 52.7457, 50.8707, 48.8394, 46.1832, 43.2144, 37.9019", \
            "66.1202, 64.4015, 62.5265, 60.4952, 57.839, 54.714, 49.2452", \
            "86.0411, 84.3223, 82.2911, 80.1036, 77.1348, 74.0098, 68.6973", \
            "118.677, 116.802, 114.302, 111.49, 108.052, 103.834, 98.9899" \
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
            "-40.2655, -41.203, -43.8593, -50.1093, -63.2343, -86.9843, -103.507, -123.234", \
            "-42.1728, -43.1103, -45.7666, -51.8603, -65.1416, -88.8916, -105.414, -125.142", \
            "-45.7756, -46.7131, -49.3693, -55.6193, -68.9006, -92.6506, -109.056, -129.057", \
            "-52.981, -53.9185, -56.5747, -62.8247, -75.9497, -99.6997, -116.066, -135.95", \
            "-65.0606, -65.9981, -68.6544, -74.9044, -88.0294, -111.623, -127.899, -147.717", \
            "-83.9219, -85.0156, -87.5156, -93.7656, -106.891, -130.172, -146.503, -166.266", \
            "-113.379, -114.317, -116.817, -122.911, -135.879, -158.692, -174.988, -194.629" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-28.8216, -27.8841, -26.6341, -24.2904, -20.2279, -14.6029, -6.1654", \
            "-30.3051, -29.3676, -28.2739, -25.7739, -21.8676, -16.0864, -7.80511", \
            "-33.272, -32.4908, -31.397, -28.897, -24.8345, -19.2095, -11.0845", \
            "-39.4178, -38.4803, -37.3866, -35.0428, -30.8241, -25.1991, -17.2303", \
            "-51.0737, -50.1362, -49.0424, -46.8549, -42.4799, -36.8549, -28.7299", \
            "-70.7826, -69.5326, -68.2826, -66.0951, -61.8763, -56.2513, -48.2826", \
            "-84.2422, -83.3978, -81.6664, -79.6351, -75.4669, -69.8419, -61.8069", \
            "-101.935, -100.217, -98.4979, -96.3104, -92.0916, -86.4666, -78.6541" \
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
            "18.0814, 22.4618, 30.8254, 47.3115, 80.1722, 145.84, 277.109", \
            "19.6969, 24.0907, 32.4776, 48.9823, 81.8518, 147.523, 278.795", \
            "23.0654, 27.4697, 35.892, 52.4387, 85.3339, 151.016, 282.298", \
            "29.2734, 33.7011, 42.1566, 58.7448, 91.676, 157.379, 288.679", \
            "38.3639, 42.9538, 51.7026, 68.3624, 101.322, 167.048, 298.373", \
            "52.2515, 56.8153, 65.4448, 82.3433, 115.628, 181.362, 312.711", \
            "72.8577, 77.5338, 86.0944, 102.828, 136.055, 202.261, 333.615" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.2216, 21.6575, 38.6847, 72.9169, 141.557, 278.926, 553.702", \
            "13.246, 21.6871, 38.7006, 72.93, 141.568, 278.932, 553.705", \
            "13.2802, 21.72, 38.725, 72.9438, 141.58, 278.94, 553.708", \
            "13.6714, 21.9795, 38.8393, 72.9838, 141.593, 278.947, 553.711", \
            "14.2756, 22.7169, 39.5113, 73.4993, 141.848, 278.95, 553.712", \
            "15.1278, 23.2287, 39.9952, 74.0507, 142.405, 279.469, 553.792", \
            "17.5286, 24.8752, 40.8435, 74.3883, 142.843, 279.952, 554.415" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.3042, 20.9726, 27.9619, 41.7446, 69.2287, 124.107, 233.2", \
            "18.9628, 22.6385, 29.6443, 43.4388, 70.9264, 125.809, 234.925", \
            "22.5234, 26.2134, 33.2486, 47.0688, 74.5724, 129.469, 238.63", \
            "29.4976, 33.2091, 40.2717, 54.1251, 81.6528, 136.575, 245.813", \
            "40.5026, 44.3676, 51.6044, 65.4795, 93.0172, 147.964, 257.322", \
            "57.217, 61.2328, 68.5071, 82.5515, 110.273, 165.206, 274.719", \
            "81.9901, 86.4096, 93.8756, 107.883, 135.567, 190.771, 300.464" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.4776, 16.9732, 30.1399, 56.6224, 109.789, 216.221, 429.128", \
            "10.4725, 17.0016, 30.1437, 56.6271, 109.789, 216.221, 429.129", \
            "10.5113, 16.9918, 30.1477, 56.6225, 109.79, 216.221, 429.128", \
            "10.7204, 17.1398, 30.1896, 56.635, 109.787, 216.22, 429.128", \
            "11.6461, 17.9596, 30.7847, 56.9729, 109.918, 216.218, 429.128", \
            "13.1504, 19.133, 31.7025, 57.6867, 110.402, 216.562, 429.195", \
            "16.2143, 21.7381, 33.529, 58.7341, 111.107, 217.069, 429.669" \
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
