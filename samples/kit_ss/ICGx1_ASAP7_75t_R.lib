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
            "22.7472, 22.6091, 23.971, 30.7229, 42.1141, 58.1445, 80.2821" \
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
            "58.6327, 58.9464, 59.7782, 63.1732, 72.6651, 92.0314, 104.961, 119.599", \
            "60.1327, 60.5714, 61.4032, 64.7982, 74.1188, 93.6102, 106.541, 121.178", \
            "63.3222, 63.761, 64.5927, 67.9878, 77.3083, 96.7997, 109.69, 124.367", \
            "69.5044, 69.7372, 70.569, 73.964, 83.4096, 102.901, 115.653, 130.226", \
            "78.7964, 79.1593, 79.9911, 83.3862, 92.8317, 111.951, 124.824, 139.401", \
            "92.4533, 92.8162, 93.648, 96.906, 106.217, 125.122, 137.905, 152.341", \
            "111.571, 111.934, 112.765, 116.023, 125.334, 143.622, 156.351, 170.609" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "51.2229, 49.8505, 48.135, 46.2323, 43.7991, 41.7086, 39.6178", \
            "52.2229, 50.8505, 49.135, 47.2323, 44.7991, 42.7086, 40.6178", \
            "54.5211, 53.1487, 51.4332, 49.5304, 46.9215, 45.0618, 42.971", \
            "59.7683, 58.3959, 56.6804, 54.7777, 52.1687, 50.309, 48.2182", \
            "70.0024, 68.63, 66.7411, 64.9633, 62.3544, 60.0742, 57.9834", \
            "84.5911, 83.2187, 81.3298, 79.3455, 76.3013, 73.7092, 71.4612", \
            "93.9776, 92.5654, 90.6764, 88.5312, 85.0998, 82.0813, 79.5931", \
            "104.553, 103.045, 101.156, 98.793, 95.3709, 91.6953, 89.1764" \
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
            "-46.6579, -47.1547, -48.9746, -53.3336, -63.7177, -81.5379, -92.3495, -104.138", \
            "-48.1579, -48.6547, -50.4746, -55.0244, -65.2834, -83.1037, -93.9342, -105.704", \
            "-51.3659, -51.8627, -53.6826, -58.1074, -68.5618, -86.2571, -97.0744, -108.857", \
            "-57.4401, -57.9369, -59.7568, -64.1816, -74.511, -92.2063, -103.083, -114.682", \
            "-66.8075, -67.3043, -69.1242, -73.549, -83.8784, -101.324, -112.139, -123.799", \
            "-80.2687, -80.7655, -82.5854, -87.0102, -97.2146, -114.41, -125.092, -136.635", \
            "-99.3373, -99.8341, -101.654, -106.079, -115.966, -132.661, -143.413, -154.761" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-34.7799, -34.1613, -33.5427, -32.6061, -31.1117, -28.9049, -25.3979", \
            "-35.7799, -35.1613, -34.5427, -33.6061, -32.1117, -29.9049, -26.3979", \
            "-38.1619, -37.5433, -36.9247, -35.9882, -34.3688, -32.1619, -28.6549", \
            "-43.4141, -42.7955, -42.1769, -41.2403, -39.6209, -37.4141, -33.9071", \
            "-53.4916, -52.8729, -52.2543, -51.1429, -49.3335, -47.3376, -43.8306", \
            "-67.4031, -66.7845, -65.9557, -64.7109, -62.6961, -60.5127, -57.2417", \
            "-85.7429, -84.9992, -84.0455, -82.5925, -80.2207, -77.5316, -74.2607" \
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
            "59.21, 59.5875, 60.5194, 63.8094, 73.2901, 92.6198, 105.536, 120.161", \
            "60.8289, 61.2064, 62.1383, 65.4283, 74.9089, 94.2386, 107.156, 121.78", \
            "64.214, 64.5914, 65.2978, 68.7128, 78.0292, 97.4839, 110.381, 125.025", \
            "70.4298, 70.8073, 71.5137, 74.9287, 84.2451, 103.7, 116.571, 131.241", \
            "80.4526, 80.8301, 81.5365, 84.9515, 94.2679, 113.493, 126.375, 141.034", \
            "94.8865, 95.264, 96.0954, 99.5104, 108.827, 127.654, 140.612, 154.858", \
            "115.639, 116.017, 116.848, 120.11, 129.427, 147.714, 160.44, 174.691" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "51.8486, 50.4721, 48.7514, 47.0308, 44.3613, 42.3281, 40.1881", \
            "53.0072, 51.6307, 49.91, 48.1894, 45.5199, 43.4867, 41.3468", \
            "55.1879, 53.8114, 52.0908, 50.3701, 47.7006, 45.6674, 43.5275", \
            "59.641, 58.0132, 56.2926, 54.5719, 51.9024, 49.8692, 47.8543", \
            "67.4311, 66.0797, 64.359, 62.6384, 59.9689, 57.6901, 55.5017", \
            "79.2845, 77.933, 75.9573, 74.2367, 71.3236, 68.62, 66.2678", \
            "87.3742, 85.7456, 83.9646, 81.8135, 78.7135, 75.6323, 73.1717", \
            "96.1388, 94.7874, 92.8117, 90.4973, 87.1474, 83.5067, 80.9202" \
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
            "-47.1395, -47.8776, -49.5363, -53.9563, -64.4167, -82.0895, -92.9798, -104.631", \
            "-48.9136, -49.5267, -51.1854, -55.6054, -65.9408, -83.6136, -94.5039, -106.155", \
            "-52.1174, -52.7306, -54.3893, -58.8092, -69.1447, -86.8175, -97.8373, -109.359", \
            "-58.4292, -58.9174, -60.5761, -64.9961, -75.4948, -93.1676, -103.778, -115.584", \
            "-68.4654, -68.9536, -70.7554, -75.1754, -85.4241, -102.972, -113.759, -125.263", \
            "-82.8821, -83.3703, -85.1721, -89.5921, -99.6483, -116.946, -127.672, -139.237", \
            "-103.509, -103.997, -105.799, -110.219, -120.025, -136.823, -147.355, -158.864" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-35.4057, -34.7848, -34.1638, -33.2248, -31.725, -29.6645, -26.0304", \
            "-36.6712, -36.0503, -35.4293, -34.4903, -32.8655, -30.805, -27.1709", \
            "-38.7697, -38.1488, -37.5279, -36.5888, -34.964, -32.9035, -29.2694", \
            "-43.0809, -42.46, -41.839, -40.9, -39.2752, -37.2147, -33.5806", \
            "-51.0173, -50.3964, -49.7755, -48.7008, -46.9026, -44.8421, -41.4323", \
            "-62.2259, -61.605, -60.79, -59.5903, -57.6115, -55.551, -52.1412", \
            "-77.5353, -76.7894, -75.9744, -74.5459, -72.1924, -69.5956, -66.1858" \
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
