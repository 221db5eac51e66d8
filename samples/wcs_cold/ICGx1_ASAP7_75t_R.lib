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
  lu_table_template (mpw_constraint_template_9_88926767) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 14.1421, 20, 40, 80, 160, 226.274, 320");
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
        rise_constraint (mpw_constraint_template_9_88926767) {
          index_1 ("5, 10, 14.1421, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "20.7607, 19.3545, 19.7673, 22.792, 32.167, 47.167, 69.042, 83.3437, 100.136" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "39.5674, 42.2237, 47.5362, 59.0987, 83.4737, 100.318, 120.817, 145.414, 174.724" \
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
            "50.8879, 51.8254, 53.8566, 58.7004, 71.2004, 96.6691, 114.93, 136.982", \
            "52.5701, 53.6639, 55.6951, 60.6951, 73.0389, 98.5076, 116.768, 138.82", \
            "56.3552, 57.4489, 59.3239, 64.3239, 76.8239, 102.293, 120.436, 142.761", \
            "63.2944, 64.3882, 66.4194, 71.2632, 83.7632, 109.076, 127.325, 149.544", \
            "74.8598, 75.9536, 77.9848, 82.8286, 95.3286, 120.641, 138.812, 160.797", \
            "93.1542, 93.9355, 96.123, 100.967, 113.467, 138.467, 156.536, 178.623", \
            "105.659, 106.263, 108.619, 113.424, 125.884, 150.704, 168.619, 190.781", \
            "119.86, 121.579, 124.235, 128.922, 141.266, 165.954, 183.687, 205.797" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "43.528, 41.9655, 39.9343, 38.0593, 35.403, 32.4343, 26.4968", \
            "45.2103, 43.4915, 41.4603, 39.429, 36.7728, 33.9603, 28.0228", \
            "48.3645, 46.6457, 44.6145, 42.7395, 39.927, 37.1145, 31.3332", \
            "55.0935, 53.3747, 51.3435, 49.4685, 46.656, 43.6872, 38.2185", \
            "68.3411, 66.7786, 64.7474, 62.7161, 60.0599, 56.9349, 51.4661", \
            "90.2103, 88.3353, 86.3041, 84.1166, 81.1478, 78.0228, 72.7103", \
            "105.051, 103.427, 101.082, 98.5295, 95.3019, 92.0176, 86.9134", \
            "124.065, 122.347, 119.69, 116.878, 113.284, 108.909, 104.222" \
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
            "-39.743, -40.6805, -43.3368, -49.5868, -62.7118, -86.618, -103.035, -122.868", \
            "-41.6355, -42.573, -45.2293, -51.323, -64.6043, -88.5105, -104.888, -124.604", \
            "-45.4206, -46.3581, -48.8581, -55.1081, -68.3893, -92.1393, -108.545, -128.546", \
            "-52.3598, -53.2973, -55.7973, -62.0473, -75.3286, -98.9223, -115.278, -135.329", \
            "-63.9253, -64.8628, -67.519, -73.6128, -86.894, -110.332, -126.753, -146.582", \
            "-82.0094, -82.9469, -85.6031, -91.6969, -104.822, -128.103, -144.435, -164.197", \
            "-110.187, -110.968, -113.468, -119.562, -132.531, -155.343, -171.484, -191.281" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-28.5981, -27.6606, -26.5669, -24.0669, -20.0044, -14.3794, -5.94189", \
            "-30.0701, -29.2889, -28.0389, -25.5389, -21.4764, -15.8514, -7.41385", \
            "-33.4346, -32.4971, -31.2471, -28.7471, -24.6846, -18.9033, -10.7783", \
            "-40.1636, -39.2261, -37.9761, -35.6323, -31.4136, -25.6323, -17.6636", \
            "-53.4112, -52.4737, -51.2237, -49.0362, -44.8175, -39.0362, -31.0675", \
            "-74.6496, -73.5558, -72.1496, -70.1183, -66.0558, -60.4308, -52.4621", \
            "-88.7583, -88.0433, -86.2331, -84.2129, -80.201, -74.5871, -66.7761", \
            "-107.033, -105.783, -103.595, -101.408, -97.3452, -91.564, -84.2202" \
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
            "51.5187, 52.3, 54.3312, 59.175, 71.675, 97.1437, 115.404, 137.456", \
            "53.2009, 54.1384, 56.1697, 61.1697, 73.5134, 98.9822, 117.243, 139.295", \
            "56.986, 57.9235, 59.9547, 64.7985, 77.2985, 102.767, 120.911, 143.236", \
            "64.1355, 65.073, 67.1043, 71.948, 84.448, 109.761, 128.01, 150.229", \
            "76.1215, 77.2153, 79.2465, 84.0903, 96.5903, 121.747, 139.906, 162.059", \
            "95.0468, 95.9843, 98.1718, 103.016, 115.516, 140.516, 158.585, 180.672", \
            "108.283, 108.898, 111.215, 116.02, 128.52, 153.39, 171.369, 193.417", \
            "123.224, 124.943, 127.443, 132.131, 144.631, 169.318, 187.051, 209.162" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "43.7383, 42.1758, 39.9883, 38.1133, 35.4571, 32.6446, 26.8633", \
            "45.4206, 43.8581, 41.6706, 39.7956, 37.1393, 34.1706, 28.3893", \
            "48.5748, 46.856, 44.8248, 42.9498, 40.1373, 37.1685, 31.5435", \
            "54.6729, 52.9542, 50.7667, 48.8917, 46.0792, 43.2667, 37.7979", \
            "66.2383, 64.6758, 62.4883, 60.6133, 57.8008, 54.8321, 49.3633", \
            "86.0047, 84.2859, 82.2547, 80.0672, 77.0984, 73.9734, 68.6609", \
            "100.315, 98.6629, 96.4076, 93.9612, 90.6673, 87.4113, 82.2283", \
            "118.598, 116.723, 114.223, 111.411, 107.973, 103.911, 98.9107" \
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
            "-40.1636, -41.2573, -43.7573, -50.0073, -63.1323, -87.0386, -103.455, -123.289", \
            "-42.2664, -43.0476, -45.7039, -51.9539, -65.0789, -88.9851, -105.363, -125.079", \
            "-45.8411, -46.7786, -49.4349, -55.6849, -68.8099, -92.5599, -108.966, -128.966", \
            "-52.9907, -53.9282, -56.5844, -62.8344, -75.9594, -99.7094, -116.076, -135.959", \
            "-65.1869, -66.1244, -68.6244, -74.8744, -87.9994, -111.593, -127.869, -147.687", \
            "-84.1122, -84.8934, -87.5497, -93.7997, -106.925, -130.05, -146.526, -166.3", \
            "-96.9888, -98.0715, -100.583, -106.793, -119.879, -142.929, -159.23, -179.034", \
            "-113.341, -114.279, -116.779, -122.872, -135.841, -158.654, -174.99, -194.747" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-28.8084, -27.8709, -26.6209, -24.2772, -20.2147, -14.5897, -6.15217", \
            "-30.4907, -29.5532, -28.3032, -25.9594, -21.8969, -16.1157, -7.83441", \
            "-33.4346, -32.6533, -31.4033, -29.0596, -24.8408, -19.2158, -11.0908", \
            "-39.5327, -38.5952, -37.5015, -35.1577, -30.7827, -25.1577, -17.3452", \
            "-51.0981, -50.1606, -49.0669, -46.8794, -42.5044, -36.8794, -28.7544", \
            "-70.6542, -69.5605, -68.3105, -66.123, -61.9042, -56.2792, -48.3105", \
            "-84.0565, -83.3415, -81.6875, -79.6562, -75.488, -69.863, -61.828", \
            "-101.776, -100.526, -98.4945, -96.307, -92.0882, -86.4632, -78.6507" \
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
            "18.0814, 22.4618, 30.8254, 47.3115, 80.1692, 145.703, 276.75", \
            "19.6969, 24.0907, 32.4776, 48.9823, 81.8502, 147.473, 278.577", \
            "23.0654, 27.4697, 35.892, 52.4387, 85.3338, 151.006, 282.207", \
            "29.2734, 33.7011, 42.1566, 58.7448, 91.6765, 157.386, 288.721", \
            "38.3639, 42.9538, 51.7026, 68.3624, 101.322, 167.055, 298.407", \
            "52.2515, 56.8153, 65.4448, 82.3433, 115.628, 181.368, 312.741", \
            "72.8577, 77.5338, 86.0944, 102.828, 136.055, 202.265, 333.637" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.2216, 21.6575, 38.6847, 72.9169, 141.558, 278.928, 553.666", \
            "13.246, 21.6871, 38.7006, 72.93, 141.567, 278.932, 553.699", \
            "13.2802, 21.72, 38.725, 72.9438, 141.579, 278.943, 553.686", \
            "13.6714, 21.9795, 38.8393, 72.9838, 141.593, 278.951, 553.715", \
            "14.2756, 22.7169, 39.5113, 73.4993, 141.848, 278.951, 553.707", \
            "15.1278, 23.2287, 39.9952, 74.0507, 142.403, 279.469, 553.799", \
            "17.5286, 24.8752, 40.8435, 74.3883, 142.843, 279.954, 554.423" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.3042, 20.9726, 27.9619, 41.7446, 69.2259, 123.945, 232.665", \
            "18.9628, 22.6385, 29.6443, 43.4388, 70.924, 125.758, 234.658", \
            "22.5234, 26.2134, 33.2486, 47.0688, 74.5726, 129.475, 238.59", \
            "29.4976, 33.2091, 40.2717, 54.1251, 81.6529, 136.576, 245.758", \
            "40.5026, 44.3676, 51.6044, 65.4795, 93.017, 147.972, 257.358", \
            "57.217, 61.2328, 68.5071, 82.5515, 110.273, 165.212, 274.748", \
            "81.9901, 86.4096, 93.8756, 107.883, 135.567, 190.775, 300.482" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.4776, 16.9732, 30.1399, 56.6224, 109.786, 216.221, 429.07", \
            "10.4725, 17.0016, 30.1437, 56.6271, 109.79, 216.218, 429.107", \
            "10.5113, 16.9918, 30.1477, 56.6225, 109.788, 216.224, 429.132", \
            "10.7204, 17.1398, 30.1896, 56.635, 109.786, 216.222, 429.128", \
            "11.6461, 17.9596, 30.7847, 56.9729, 109.918, 216.223, 429.13", \
            "13.1504, 19.133, 31.7025, 57.6867, 110.401, 216.567, 429.195", \
            "16.2143, 21.7381, 33.529, 58.7341, 111.106, 217.07, 429.675" \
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
