/* apcorner_kit_ss_ICGx1_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner kit_ss */
library (apcorner_kit_ss_ICGx1_ASAP7_75t_R) {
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
      capacitance : 1.97975;
      rise_capacitance : 1.97871;
      fall_capacitance : 1.97975;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "22.7472, 22.6091, 23.971, 30.7229, 42.1141, 58.1445, 80.2842" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "44.9141, 46.5272, 49.8479, 58.2918, 75.4971, 85.6524, 96.6693, 107.718, 118.777" \
          );
        }
      }
    }
    pin (ENA) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_enable_pin : true;
      capacitance : 0.394438;
      rise_capacitance : 0.394438;
      fall_capacitance : 0.393681;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "58.6327, 58.9464, 59.7782, 63.1714, 72.6623, 92.0312, 105.008, 119.691", \
            "60.1327, 60.5714, 61.4032, 64.7964, 74.1208, 93.6147, 106.542, 121.275", \
            "63.3222, 63.761, 64.5928, 67.9859, 77.3104, 96.8042, 109.737, 124.343", \
            "69.5044, 69.7372, 70.569, 73.9622, 83.2866, 102.781, 115.652, 130.319", \
            "78.7964, 79.1593, 79.9912, 83.3843, 92.7088, 111.949, 124.828, 139.384", \
            "92.4533, 92.8162, 93.6481, 96.9076, 106.232, 125.122, 137.901, 152.332", \
            "111.571, 111.934, 112.765, 116.025, 125.35, 143.625, 156.348, 170.603" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "51.2229, 49.8505, 48.135, 46.2323, 43.7991, 41.7086, 39.6178", \
            "52.2229, 50.8505, 49.135, 47.2323, 44.7991, 42.7086, 40.6178", \
            "54.5211, 53.1487, 51.4332, 49.5304, 46.9215, 45.0618, 42.971", \
            "59.7538, 58.3814, 56.666, 54.8882, 52.2793, 50.1857, 48.2199", \
            "69.9491, 68.5767, 66.8612, 65.0835, 62.2296, 60.136, 57.9838", \
            "84.577, 83.2046, 81.264, 79.2979, 76.4441, 73.7415, 71.4118", \
            "93.9325, 92.5569, 90.5324, 88.4692, 85.2177, 81.9789, 79.6985", \
            "104.525, 103.017, 101.077, 98.835, 95.4116, 91.7112, 89.1321" \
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
            "-46.6579, -47.1547, -48.9421, -53.4722, -63.6486, -81.4104, -92.3662, -104.101", \
            "-48.1579, -48.6547, -50.4421, -54.9722, -65.2917, -83.0535, -94.0093, -105.744", \
            "-51.3659, -51.8627, -53.6502, -58.1802, -68.4997, -86.2615, -97.0872, -108.827", \
            "-57.4401, -57.9369, -59.7243, -64.2544, -74.5739, -92.2107, -103.063, -114.652", \
            "-66.8075, -67.3043, -69.0917, -73.6217, -83.8163, -101.28, -112.09, -123.721", \
            "-80.2687, -80.7655, -82.5529, -86.8392, -96.9634, -114.427, -125.164, -136.618", \
            "-99.3373, -99.8341, -101.622, -105.87, -115.744, -132.559, -143.369, -154.749" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-34.0166, -33.3507, -32.6849, -31.63, -29.9881, -27.5928, -23.7472", \
            "-35.0166, -34.3507, -33.6849, -32.63, -30.9881, -28.5928, -24.7472", \
            "-37.367, -36.7011, -36.0353, -34.9804, -33.3385, -30.9432, -27.0976", \
            "-42.6321, -41.9662, -41.3004, -40.2455, -38.4786, -36.2646, -32.4191", \
            "-52.6722, -52.0064, -51.3406, -50.1607, -48.2111, -45.9972, -42.1516", \
            "-66.4371, -65.7713, -64.9178, -63.6031, -61.4595, -59.1081, -55.4981", \
            "-84.5245, -83.8587, -82.8367, -81.3078, -78.8337, -76.0109, -72.4009" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_test_pin : true;
      capacitance : 0.390875;
      rise_capacitance : 0.390875;
      fall_capacitance : 0.390054;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "59.21, 59.5875, 60.5194, 63.8094, 73.2901, 92.6198, 105.579, 120.249", \
            "60.8289, 61.2064, 62.1383, 65.4283, 74.9089, 94.2386, 107.156, 121.867", \
            "64.214, 64.5914, 65.2978, 68.7128, 78.0292, 97.4839, 110.381, 125.113", \
            "70.4298, 70.8073, 71.5137, 74.9287, 84.2451, 103.7, 116.604, 131.229", \
            "80.4526, 80.8301, 81.5365, 84.9515, 94.2679, 113.493, 126.375, 141.022", \
            "94.8865, 95.264, 96.0954, 99.5104, 108.827, 127.654, 140.612, 154.854", \
            "115.639, 116.017, 116.848, 120.11, 129.427, 147.714, 160.44, 174.689" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "51.8486, 50.4721, 48.7514, 47.0308, 44.3613, 42.3281, 40.1882", \
            "53.0072, 51.6307, 49.9101, 48.1894, 45.5199, 43.4867, 41.3468", \
            "55.188, 53.8114, 52.0908, 50.3701, 47.7006, 45.6674, 43.5275", \
            "59.6411, 58.0132, 56.2926, 54.5719, 51.9024, 49.8692, 47.8543", \
            "67.4311, 66.0797, 64.359, 62.6384, 59.9689, 57.6901, 55.5012", \
            "79.2845, 77.9331, 75.9582, 74.2376, 71.1225, 68.6339, 66.2785", \
            "87.3743, 85.7457, 83.9658, 81.8145, 78.5364, 75.6488, 73.2095", \
            "96.1389, 94.7874, 92.8126, 90.4978, 87.1951, 83.5183, 81.0143" \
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
            "-47.1395, -47.8776, -49.5363, -53.9563, -64.4167, -82.0895, -92.9799, -104.631", \
            "-48.9136, -49.5267, -51.1854, -55.6054, -65.9408, -83.6136, -94.504, -106.155", \
            "-52.1174, -52.7306, -54.3893, -58.8093, -69.1447, -86.8175, -97.8373, -109.359", \
            "-58.4292, -58.9174, -60.5761, -64.9961, -75.4948, -93.1676, -103.778, -115.584", \
            "-68.4007, -68.8888, -70.5475, -75.1417, -85.3904, -102.938, -113.69, -125.355", \
            "-82.8633, -83.3515, -85.0101, -89.6043, -99.6398, -116.938, -127.664, -139.229", \
            "-103.36, -103.927, -105.606, -110.042, -119.952, -136.749, -147.293, -158.791" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-34.6044, -33.9558, -33.3072, -32.2065, -30.4916, -28.1624, -24.3625", \
            "-35.855, -35.2064, -34.5578, -33.4572, -31.7422, -29.4131, -25.4881", \
            "-37.9368, -37.2883, -36.6397, -35.539, -33.8241, -31.4949, -27.57", \
            "-42.244, -41.5954, -40.9468, -39.8461, -38.1312, -35.802, -31.8771", \
            "-50.1104, -49.4618, -48.8132, -47.7125, -45.769, -43.4398, -39.7291", \
            "-61.1874, -60.5389, -59.7653, -58.5245, -56.3908, -54.0617, -50.351", \
            "-76.3294, -75.6808, -74.7822, -73.3369, -70.9537, -68.1612, -64.4505" \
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
            "19.5929, 24.7234, 34.4976, 53.7611, 92.1498, 168.76, 321.633", \
            "20.9748, 26.1132, 35.9108, 55.196, 93.5966, 170.262, 323.203", \
            "23.8692, 29.0203, 38.8644, 58.1951, 96.6275, 173.322, 326.338", \
            "28.8736, 34.0699, 43.9443, 63.3182, 101.79, 178.536, 331.679", \
            "35.4392, 40.8049, 51.0076, 70.4918, 108.99, 185.766, 339.013", \
            "44.8333, 50.2222, 60.3055, 80.0139, 118.864, 195.643, 348.993", \
            "57.8352, 63.5277, 73.6839, 93.3255, 132.168, 209.45, 362.857" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.1485, 26.4277, 47.2014, 89.0198, 172.914, 340.825, 676.668", \
            "16.1679, 26.4557, 47.2221, 89.0352, 172.926, 340.834, 676.676", \
            "16.2641, 26.5084, 47.2517, 89.054, 172.94, 340.843, 676.676", \
            "16.902, 26.9554, 47.4781, 89.1222, 172.957, 340.853, 676.702", \
            "17.8029, 27.9268, 48.2919, 89.7598, 173.292, 340.856, 676.708", \
            "19.324, 28.8909, 49.0652, 90.4462, 173.907, 341.444, 676.798", \
            "22.6902, 31.4851, 50.6926, 91.3321, 174.667, 342.075, 677.482" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.008, 23.1087, 30.8352, 46.0019, 76.1741, 135.839, 252.055", \
            "20.3206, 24.4292, 32.1708, 47.3474, 77.5271, 137.262, 253.68", \
            "23.244, 27.3714, 35.1437, 50.3483, 80.549, 140.376, 257.055", \
            "28.7351, 32.9042, 40.7091, 55.944, 86.1719, 146.082, 263.04", \
            "36.1186, 40.5505, 48.6373, 63.9867, 94.2124, 154.232, 271.639", \
            "45.8807, 50.5726, 58.7948, 74.3416, 104.922, 165.03, 283.09", \
            "58.6723, 63.8598, 72.4653, 88.1511, 118.71, 179.347, 298.435" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.2109, 19.5802, 34.4923, 64.5658, 125.026, 246.142, 488.421", \
            "12.2352, 19.5854, 34.4931, 64.5649, 125.029, 246.145, 488.422", \
            "12.2569, 19.6122, 34.4995, 64.5667, 125.028, 246.142, 488.432", \
            "12.8294, 19.9731, 34.6542, 64.6016, 125.029, 246.142, 488.438", \
            "14.2081, 21.3166, 35.6975, 65.2669, 125.332, 246.149, 488.441", \
            "16.2799, 23.0013, 37.0848, 66.4108, 126.107, 246.746, 488.657", \
            "19.6143, 26.0355, 39.4665, 67.9735, 127.27, 247.564, 489.335" \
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
