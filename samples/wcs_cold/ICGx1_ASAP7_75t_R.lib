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
      capacitance : 1.94581;
      rise_capacitance : 1.94546;
      fall_capacitance : 1.94581;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_9_88926767) {
          index_1 ("5, 10, 14.1421, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "20.7563, 19.3501, 19.7629, 22.7876, 32.1626, 47.1626, 69.0376, 83.3393, 100.131" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "39.6952, 42.1952, 47.5077, 59.0702, 83.4452, 100.329, 120.945, 145.436, 174.851" \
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
            "52.1384, 52.9196, 54.9509, 59.9509, 72.6071, 98.0759, 116.336, 138.388", \
            "54.0305, 54.8117, 56.843, 61.843, 74.343, 99.968, 118.123, 140.28", \
            "57.6045, 58.3857, 60.417, 65.417, 77.917, 103.542, 121.736, 144.011", \
            "64.5422, 65.4797, 67.3547, 72.3547, 85.011, 110.323, 128.612, 150.948", \
            "76.3154, 77.0967, 79.1279, 84.1279, 96.6279, 121.94, 140.19, 162.409", \
            "94.6059, 95.3871, 97.4184, 102.418, 114.918, 140.075, 158.234, 180.387", \
            "107.423, 107.893, 110.199, 115.16, 127.66, 152.53, 170.486, 192.713", \
            "121.936, 123.343, 125.843, 130.686, 143.186, 168.03, 185.853, 208.03" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "45.4108, 43.6921, 41.6608, 39.7858, 37.5983, 35.8796, 31.6608", \
            "46.8825, 45.1637, 43.1325, 41.2575, 39.07, 37.3512, 33.1325", \
            "50.036, 48.3173, 46.286, 44.411, 42.0673, 40.5048, 36.4423", \
            "56.7635, 55.0448, 52.8573, 50.9823, 48.7948, 47.2323, 43.326", \
            "70.0084, 68.4459, 66.2584, 64.3834, 62.0396, 60.3209, 56.5709", \
            "91.8728, 90.1541, 88.1228, 85.7791, 83.1228, 81.0916, 77.8103", \
            "106.816, 105.243, 102.909, 100.412, 97.4571, 94.9697, 91.8795", \
            "126.141, 124.579, 121.766, 118.797, 115.36, 111.922, 108.797" \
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
            "-42.2573, -43.0385, -45.5385, -51.6323, -64.7573, -88.8198, -105.327, -125.226", \
            "-43.9392, -44.8767, -47.3767, -53.4704, -66.7517, -90.6579, -107.31, -127.22", \
            "-47.7234, -48.5047, -51.0047, -57.0984, -70.2234, -94.2859, -110.832, -130.848", \
            "-54.6612, -55.4424, -57.9424, -64.0362, -77.3174, -101.224, -117.759, -137.942", \
            "-66.2241, -67.1616, -69.6616, -75.7554, -88.8804, -112.63, -129.271, -149.349", \
            "-84.5146, -85.4521, -87.9521, -94.0458, -107.171, -130.608, -147.109, -167.171", \
            "-97.1813, -98.0794, -100.54, -106.634, -119.719, -142.977, -159.513, -179.606", \
            "-113.107, -113.888, -116.232, -122.325, -135.294, -158.419, -174.623, -194.825" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-30.2739, -29.3364, -28.2426, -26.5239, -23.0864, -17.9301, -10.7426", \
            "-31.7455, -30.808, -29.8705, -27.9955, -24.558, -19.4018, -12.058", \
            "-34.8991, -33.9616, -33.0241, -31.1491, -27.5553, -22.5553, -15.5241", \
            "-41.4164, -40.6351, -39.5414, -37.8226, -34.2289, -29.3851, -22.1976", \
            "-54.6612, -53.8799, -52.7862, -51.2237, -47.4737, -42.7862, -35.7549", \
            "-76.1052, -75.1677, -73.9177, -72.1989, -68.7614, -63.9177, -57.3552", \
            "-90.5942, -89.8003, -88.1463, -86.4544, -82.9617, -78.028, -71.696", \
            "-109.112, -107.706, -105.675, -103.643, -100.206, -95.2059, -88.9559" \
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
            "52.7691, 53.5503, 55.4253, 60.5816, 73.0816, 98.5503, 116.655, 138.863", \
            "54.6612, 55.2862, 57.3174, 62.3174, 74.9737, 100.442, 118.703, 140.755", \
            "58.2352, 59.0164, 61.0477, 66.0477, 78.5477, 104.016, 122.316, 144.485", \
            "65.3832, 66.1644, 68.0394, 73.1957, 85.6957, 111.008, 129.297, 151.633", \
            "77.5768, 78.3581, 80.2331, 85.3893, 97.8893, 123.202, 141.451, 163.671", \
            "96.7082, 97.4895, 99.3645, 104.521, 117.021, 142.021, 160.169, 182.489", \
            "109.856, 110.404, 112.593, 117.67, 130.17, 155.186, 173.198, 195.42", \
            "125.51, 126.604, 129.104, 133.948, 146.448, 171.292, 189.154, 211.448" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "46.0415, 44.3228, 42.1353, 40.4165, 38.229, 36.5103, 32.2915", \
            "47.7234, 46.0047, 43.9734, 42.0984, 39.9109, 38.1922, 34.1297", \
            "50.8769, 49.1582, 46.9707, 45.0957, 42.9082, 41.3457, 37.2832", \
            "56.7635, 55.201, 53.0135, 51.1385, 48.951, 47.3885, 43.4823", \
            "68.5367, 66.9742, 64.7867, 62.9117, 60.568, 59.0055, 55.0992", \
            "88.5091, 86.7903, 84.7591, 82.5716, 80.0716, 78.0403, 74.7591", \
            "103.044, 101.391, 98.9798, 96.5334, 93.6294, 91.4829, 88.2476", \
            "121.726, 119.851, 117.351, 114.539, 111.257, 108.132, 104.851" \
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
            "-42.6778, -43.459, -45.959, -52.0528, -65.334, -89.2403, -105.697, -125.647", \
            "-44.5699, -45.3511, -47.8511, -53.9449, -67.2261, -91.1324, -107.784, -127.695", \
            "-48.1439, -49.0814, -51.5814, -57.6751, -70.8001, -94.8626, -111.409, -131.425", \
            "-55.2919, -56.0731, -58.5731, -64.8231, -77.9481, -101.854, -118.39, -138.573", \
            "-67.4855, -68.2668, -70.7668, -76.8605, -90.1418, -113.892, -130.493, -150.454", \
            "-86.6169, -87.3982, -89.8982, -95.9919, -109.117, -132.554, -149.25, -169.273", \
            "-99.8211, -100.602, -103.102, -109.157, -122.348, -145.645, -162.138, -182.179", \
            "-116.26, -117.041, -119.541, -125.479, -138.448, -161.729, -177.983, -198.135" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-30.6944, -29.9131, -28.9756, -27.1006, -23.6631, -18.6631, -11.3194", \
            "-32.5865, -31.649, -30.5552, -28.8365, -25.399, -20.399, -13.2115", \
            "-35.5298, -34.7485, -33.6548, -31.936, -28.3423, -23.3423, -16.311", \
            "-41.6266, -40.6891, -39.7516, -38.0328, -34.4391, -29.4391, -22.4078", \
            "-53.3998, -52.4623, -51.3685, -49.6498, -46.056, -41.2123, -34.181", \
            "-72.9517, -72.0142, -70.7642, -69.2017, -65.6079, -60.7642, -54.0454", \
            "-86.6664, -85.9625, -84.5041, -82.757, -79.1633, -74.4363, -67.8976", \
            "-104.697, -103.447, -101.572, -99.6972, -96.1034, -91.1034, -84.6972" \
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
