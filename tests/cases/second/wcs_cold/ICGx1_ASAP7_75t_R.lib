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
            "20.8771, 19.2864, 22.6588, 32.155, 47.1499, 69.2017, 83.3362, 100.182" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "39.6811, 42.2797, 47.3639, 59.0354, 83.5191, 100.337, 120.815, 145.414, 174.885" \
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
        rise_constraint (constraint_template_8x8_a5ed708d) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "52.2435, 53.0136, 54.9379, 59.9717, 72.5198, 98.0495, 116.271, 138.407", \
            "54.0284, 54.7985, 56.8478, 61.8816, 74.4297, 99.9594, 118.116, 140.317", \
            "57.5707, 58.4658, 60.3763, 65.4101, 77.9582, 103.488, 121.748, 143.97", \
            "64.5327, 65.4277, 67.3383, 72.3721, 84.9202, 110.45, 128.642, 150.932", \
            "76.2938, 77.1889, 79.0994, 84.1332, 96.6813, 121.953, 140.165, 162.435", \
            "94.6228, 95.3265, 97.4295, 102.463, 115.011, 140.062, 158.186, 180.544", \
            "107.483, 107.86, 110.118, 115.067, 127.599, 152.574, 170.507, 192.742", \
            "122.076, 123.361, 125.912, 130.693, 143.241, 168.049, 185.839, 207.997" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "45.3612, 43.8143, 41.6028, 39.7127, 37.6147, 35.8968, 31.6729", \
            "47.0146, 45.2294, 43.018, 41.2528, 38.9663, 37.3735, 33.1496", \
            "49.9927, 48.3325, 46.2461, 44.4809, 42.1945, 40.4806, 36.5067", \
            "56.7454, 55.0852, 52.9988, 50.9969, 48.7104, 47.2367, 43.2628", \
            "70.0287, 68.3685, 66.282, 64.4052, 62.1187, 60.3273, 56.6034", \
            "91.8755, 90.2153, 88.1288, 85.8855, 83.1457, 81.1225, 77.7735", \
            "106.9, 105.302, 102.961, 100.396, 97.5179, 95.084, 91.9667", \
            "126.244, 124.584, 121.773, 118.878, 115.515, 112.043, 108.694" \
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
            "-42.2784, -43.0826, -45.4952, -51.5606, -64.7901, -88.8164, -105.329, -125.29", \
            "-44.0506, -44.8548, -47.2674, -53.3328, -66.7657, -90.667, -107.202, -127.321", \
            "-47.6674, -48.4716, -50.8842, -56.9496, -70.2575, -94.1588, -110.919, -130.813", \
            "-54.615, -55.4192, -57.8318, -63.8972, -77.2051, -101.106, -117.642, -137.76", \
            "-66.3624, -67.1666, -69.5793, -75.6447, -88.9525, -112.729, -129.197, -149.258", \
            "-84.6112, -85.4154, -87.828, -93.8934, -107.201, -130.655, -147.255, -167.184", \
            "-113.05, -113.855, -116.267, -122.333, -135.227, -158.432, -174.724, -194.835" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-30.0816, -29.3242, -28.3367, -26.4879, -23.0786, -17.9194, -10.72", \
            "-31.6571, -30.7747, -29.7871, -27.9384, -24.5291, -19.3699, -12.1705", \
            "-34.9021, -34.0197, -32.9072, -31.0584, -27.6491, -22.4899, -15.5403", \
            "-41.4974, -40.615, -39.5025, -37.8987, -34.2835, -29.3424, -22.226", \
            "-54.8043, -53.9218, -52.8093, -51.2055, -47.5904, -42.6493, -35.7438", \
            "-76.1415, -75.2591, -73.9291, -72.3253, -68.7102, -64.0168, -57.3698", \
            "-90.591, -89.7275, -88.0247, -86.3318, -82.9688, -78.0778, -71.7146", \
            "-108.986, -107.774, -105.655, -103.61, -100.178, -95.26, -89.0272" \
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
        rise_constraint (constraint_template_8x8_a5ed708d) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "52.7148, 53.5064, 55.4371, 60.4589, 73.0138, 98.5488, 116.65, 138.907", \
            "54.5461, 55.3377, 57.2684, 62.4152, 74.9701, 100.505, 118.661, 140.863", \
            "58.1773, 58.9689, 61.0246, 66.0072, 78.5622, 104.097, 122.321, 144.455", \
            "65.2511, 66.1677, 68.0803, 73.1879, 85.7428, 111.073, 129.297, 151.583", \
            "77.4446, 78.3612, 80.2737, 85.3814, 97.9363, 123.266, 141.385, 163.557", \
            "96.608, 97.5246, 99.4371, 104.545, 116.92, 142.063, 160.188, 182.479", \
            "109.895, 110.403, 112.659, 117.625, 130.15, 155.142, 173.179, 195.364", \
            "125.356, 126.614, 129.089, 133.949, 146.522, 171.358, 189.169, 211.335" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "45.9861, 44.4097, 42.1976, 40.3371, 38.2256, 36.6514, 32.2647", \
            "47.6487, 46.0723, 43.8602, 41.9997, 39.8883, 38.3141, 34.1773", \
            "50.758, 49.1816, 46.9695, 45.109, 42.9976, 41.2779, 37.2661", \
            "56.7624, 55.186, 52.9739, 51.1134, 49.002, 47.2823, 43.5205", \
            "68.6168, 67.0404, 64.8283, 62.9678, 60.6066, 58.8869, 55.1251", \
            "88.5841, 86.8155, 84.7283, 82.6709, 80.0729, 78.1163, 74.7479", \
            "103.118, 101.379, 99.0898, 96.5341, 93.6799, 91.4436, 88.3138", \
            "121.664, 119.896, 117.276, 114.507, 111.256, 108.017, 104.809" \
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
            "-42.7303, -43.4134, -45.9548, -52.1222, -65.2765, -89.3238, -105.806, -125.675", \
            "-44.5545, -45.4364, -47.8528, -54.0202, -67.1745, -91.2219, -107.766, -127.787", \
            "-48.1814, -49.0634, -51.4798, -57.6472, -70.8015, -94.8488, -111.393, -131.414", \
            "-55.3244, -56.2063, -58.6227, -64.7901, -77.9444, -101.758, -118.297, -138.497", \
            "-67.4911, -68.3731, -70.7895, -76.9569, -90.1111, -113.925, -130.427, -150.539", \
            "-86.6625, -87.4194, -89.8358, -96.0032, -109.158, -132.566, -149.176, -169.179", \
            "-99.8119, -100.643, -103.135, -109.266, -122.29, -145.608, -162.024, -182.185", \
            "-116.289, -117.046, -119.463, -125.505, -138.496, -161.654, -177.96, -198.142" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-30.8658, -29.8658, -28.9332, -27.1287, -23.6479, -18.6558, -11.2552", \
            "-32.4796, -31.4796, -30.5471, -28.7425, -25.2617, -20.2696, -13.1878", \
            "-35.6401, -34.6401, -33.7075, -31.903, -28.4222, -23.4301, -16.3483", \
            "-41.6698, -40.6698, -39.7372, -37.9327, -34.3269, -29.3348, -22.253", \
            "-53.3683, -52.3683, -51.4357, -49.6312, -46.0254, -41.2627, -34.1809", \
            "-73.0788, -72.0788, -70.7892, -69.1988, -65.593, -60.8303, -54.0242", \
            "-86.6703, -85.9524, -84.4383, -82.7829, -79.2099, -74.364, -67.8451", \
            "-104.832, -103.436, -101.603, -99.6466, -96.0409, -91.1424, -84.7731" \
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
