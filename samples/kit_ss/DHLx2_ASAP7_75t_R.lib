/* apcorner_kit_ss_DHLx2_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner kit_ss */
library (apcorner_kit_ss_DHLx2_ASAP7_75t_R) {
  comment : "apcorner 0.1.0: ASAP7 sequential cells at kit_ss (SS, 0.63 V, 100 C)";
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
  nom_temperature : 100;
  nom_voltage : 0.63;
  operating_conditions (PVT_0P63V_100C_SS) {
    process : 1;
    temperature : 100;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_100C_SS;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  cell (DHLx2_ASAP7_75t_R) {
    area : 0.23328;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    latch (IQ,IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.44141;
      rise_capacitance : 0.44141;
      fall_capacitance : 0.440514;
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.510098;
      rise_capacitance : 0.506773;
      fall_capacitance : 0.510098;
      max_transition : 320;
    }
    pin (Q) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQ";
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "56.9907, 61.0149, 67.6416, 78.9341, 99.1383, 137.939, 214.935", \
            "58.551, 62.5749, 69.2032, 80.4943, 100.7, 139.54, 216.581", \
            "61.7364, 65.7605, 72.3885, 83.6796, 103.886, 142.752, 219.901", \
            "68.1814, 72.2058, 78.8344, 90.1258, 110.331, 149.213, 226.41", \
            "79.5648, 83.589, 90.2198, 101.513, 121.718, 160.593, 237.768", \
            "96.3957, 100.421, 107.052, 118.346, 138.55, 177.425, 254.632", \
            "120.463, 124.49, 131.133, 142.441, 162.648, 201.512, 278.694" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.311, 21.8156, 32.2443, 52.4364, 93.2731, 176.406, 344.633", \
            "16.3096, 21.82, 32.2553, 52.437, 93.2751, 176.404, 344.622", \
            "16.3062, 21.8226, 32.2544, 52.4377, 93.2759, 176.404, 344.634", \
            "16.3065, 21.8234, 32.2522, 52.437, 93.2767, 176.406, 344.618", \
            "16.3241, 21.803, 32.2477, 52.4358, 93.2757, 176.405, 344.621", \
            "16.3157, 21.8059, 32.2423, 52.423, 93.2674, 176.405, 344.622", \
            "16.3222, 21.8101, 32.2575, 52.4416, 93.2769, 176.403, 344.627" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "56.5739, 60.7079, 67.2937, 77.6836, 94.9052, 125.996, 186.563", \
            "58.1507, 62.2853, 68.8729, 79.2622, 96.4857, 127.616, 188.232", \
            "61.3443, 65.4784, 72.0657, 82.4551, 99.6799, 130.842, 191.55", \
            "67.7042, 71.8367, 78.4222, 88.8114, 106.037, 137.202, 197.902", \
            "78.8817, 83.0102, 89.589, 99.9754, 117.202, 148.379, 209.145", \
            "96.2728, 100.409, 106.999, 117.404, 134.645, 165.829, 226.588", \
            "122.094, 126.26, 132.875, 143.303, 160.584, 191.793, 252.566" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.2314, 21.7498, 29.8044, 44.5988, 73.4118, 132.014, 251.788", \
            "17.2583, 21.7399, 29.79, 44.5953, 73.4115, 132.01, 251.794", \
            "17.257, 21.7336, 29.7898, 44.5956, 73.4103, 132.018, 251.776", \
            "17.2495, 21.7403, 29.7947, 44.596, 73.4084, 132.018, 251.792", \
            "17.2704, 21.7543, 29.8091, 44.6099, 73.4195, 132.015, 251.773", \
            "17.4627, 21.9882, 30.0192, 44.7583, 73.5063, 132.068, 251.798", \
            "17.9815, 22.4536, 30.4152, 45.0627, 73.7103, 132.197, 251.868" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "33.9502, 37.997, 44.6794, 56.038, 76.275, 115.078, 192.062", \
            "35.4353, 39.4829, 46.1679, 57.5284, 77.7702, 116.624, 193.667", \
            "37.9579, 42.0046, 48.6892, 60.0524, 80.3062, 119.23, 196.478", \
            "42.6818, 46.7201, 53.3932, 64.7557, 85.017, 123.951, 201.186", \
            "51.7761, 55.8487, 62.5378, 73.9129, 94.1888, 133.139, 210.371", \
            "66.5934, 70.9779, 78.0132, 89.6774, 110.114, 149.093, 226.352", \
            "88.6864, 93.6834, 101.404, 113.666, 134.428, 173.535, 250.826" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.2922, 21.8101, 32.205, 52.3841, 93.2424, 176.375, 344.577", \
            "16.2825, 21.8171, 32.2175, 52.3851, 93.2418, 176.376, 344.609", \
            "16.2991, 21.8004, 32.2172, 52.3913, 93.2442, 176.368, 344.603", \
            "16.3131, 21.8174, 32.2295, 52.4046, 93.246, 176.372, 344.608", \
            "16.8952, 22.3431, 32.6185, 52.6239, 93.3497, 176.414, 344.63", \
            "19.1449, 24.5576, 34.6401, 54.2022, 94.3523, 176.908, 344.79", \
            "23.5181, 29.0344, 38.8543, 57.683, 96.8036, 178.306, 345.428" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "43.6605, 47.7866, 54.3819, 64.9049, 82.0997, 113.231, 173.931", \
            "44.9656, 49.0925, 55.6893, 66.2128, 83.4069, 114.611, 175.309", \
            "47.1626, 51.2878, 57.8824, 68.4061, 85.6027, 116.834, 177.673", \
            "51.3297, 55.4498, 62.0348, 72.5578, 89.7595, 120.999, 181.854", \
            "59.6135, 63.7219, 70.3004, 80.8298, 98.0493, 129.309, 190.186", \
            "73.1768, 77.6018, 84.5642, 95.4722, 112.923, 144.265, 205.176", \
            "91.9204, 96.8873, 104.596, 116.373, 134.562, 166.351, 227.412" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.17, 21.726, 29.907, 44.6555, 73.4544, 131.976, 251.722", \
            "17.1906, 21.7234, 29.8966, 44.6517, 73.4533, 131.975, 251.736", \
            "17.1857, 21.7263, 29.9008, 44.6547, 73.4568, 131.976, 251.74", \
            "17.1745, 21.7533, 29.9383, 44.6743, 73.4626, 131.978, 251.743", \
            "17.4498, 21.9686, 30.1128, 44.8001, 73.5268, 132.005, 251.755", \
            "19.9764, 24.4835, 32.4649, 46.7423, 74.8872, 132.766, 252.038", \
            "24.3588, 29.0571, 37.1197, 51.1463, 78.5869, 135.341, 253.504" \
          );
        }
      }
    }
  }
}
