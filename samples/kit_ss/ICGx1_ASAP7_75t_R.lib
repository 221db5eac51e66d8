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
            "22.6875, 22.6875, 23.8793, 30.6626, 41.8999, 57.9827, 80.3164" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "44.756, 46.4298, 49.8171, 58.3453, 75.5555, 85.6066, 96.4479, 107.649, 118.701" \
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
            "58.501, 58.8225, 59.702, 63.0513, 72.427, 91.97, 104.866, 119.387", \
            "60.001, 60.4475, 61.327, 64.6763, 74.052, 93.595, 106.446, 121.012", \
            "63.349, 63.7955, 64.675, 67.8741, 77.2498, 96.7928, 109.669, 124.338", \
            "69.1613, 69.6077, 70.6122, 73.9364, 83.3121, 102.855, 115.624, 130.174", \
            "78.6638, 79.1102, 80.1147, 83.4389, 92.8146, 111.958, 124.832, 139.402", \
            "92.3218, 92.638, 93.5174, 96.8415, 106.217, 125.122, 137.898, 152.339", \
            "110.633, 111.53, 112.836, 116.16, 125.287, 143.706, 156.267, 170.577" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "51.3277, 49.7717, 47.9339, 46.2033, 43.6269, 41.5662, 39.2919", \
            "52.194, 50.763, 48.9252, 47.1946, 44.6182, 42.6825, 40.4082", \
            "54.553, 53.122, 51.4092, 49.6786, 47.1022, 44.9313, 42.9069", \
            "59.8227, 58.3918, 56.679, 54.9484, 52.372, 50.201, 48.3017", \
            "70.0896, 68.6587, 66.9459, 64.967, 62.3907, 60.2197, 58.114", \
            "84.688, 83.2571, 81.3414, 79.3626, 76.3782, 73.7438, 71.4753", \
            "94.0008, 92.7772, 90.7596, 88.5633, 85.1659, 82.1417, 79.7289", \
            "105.098, 103.667, 101.571, 98.9886, 95.5466, 91.7043, 89.1338" \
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
            "-46.5862, -47.0526, -48.8699, -53.3429, -63.6802, -81.3637, -92.2532, -103.893", \
            "-48.0862, -48.7619, -50.4542, -54.9273, -65.2645, -83.1356, -93.8991, -105.54", \
            "-51.4378, -51.9885, -53.6808, -58.1539, -68.4911, -86.2371, -97.1781, -108.891", \
            "-57.3383, -57.889, -59.5813, -64.2413, -74.5785, -92.1996, -103.074, -114.728", \
            "-66.8236, -67.3744, -69.0666, -73.6016, -83.8138, -101.435, -112.142, -123.838", \
            "-80.3566, -80.9073, -82.5996, -87.1346, -97.2218, -114.468, -125.178, -136.746", \
            "-99.4473, -99.998, -101.69, -106.1, -115.938, -132.684, -143.431, -154.712" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-34.8075, -34.2011, -33.5947, -32.5789, -31.0021, -28.8643, -25.2452", \
            "-35.8075, -35.2011, -34.5947, -33.5789, -32.0021, -29.8643, -26.2452", \
            "-38.2472, -37.6408, -37.0344, -36.0186, -34.4419, -32.3041, -28.6849", \
            "-43.5122, -42.9058, -42.2994, -41.2836, -39.5819, -37.4441, -34.2144", \
            "-53.6495, -52.9181, -52.1868, -51.171, -49.3442, -47.2064, -43.9767", \
            "-67.5652, -66.8339, -65.9775, -64.7709, -62.7472, -60.6094, -57.2548", \
            "-86.5143, -85.5915, -84.3367, -82.7047, -80.3111, -77.7046, -74.3499" \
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
            "59.0898, 59.459, 60.3383, 63.6842, 73.0719, 92.5428, 105.412, 119.869", \
            "60.709, 61.0782, 62.0825, 65.4284, 74.8161, 94.287, 107.081, 121.738", \
            "64.1345, 64.5036, 65.2994, 68.6453, 78.033, 97.5039, 110.381, 124.955", \
            "70.3083, 70.6774, 71.5982, 74.9441, 84.3318, 103.803, 116.526, 131.254", \
            "80.3767, 80.7458, 81.6666, 85.0125, 94.4002, 113.499, 126.377, 140.95", \
            "94.7912, 95.1604, 96.0812, 99.4271, 108.815, 127.651, 140.422, 154.888", \
            "114.747, 115.597, 116.907, 120.253, 129.364, 147.795, 160.546, 174.682" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "51.7851, 50.4362, 48.6048, 46.9232, 44.2027, 42.2495, 40.0195", \
            "53.1453, 51.5649, 49.8585, 48.1769, 45.4564, 43.5033, 41.2733", \
            "55.2521, 53.7967, 52.0903, 50.1638, 47.6093, 45.6562, 43.5511", \
            "59.5394, 58.084, 56.3776, 54.4511, 51.8966, 49.9435, 47.9635", \
            "67.6278, 66.1724, 64.466, 62.5395, 59.9851, 57.6059, 55.6259", \
            "79.3086, 77.8532, 76.1468, 74.2203, 71.1613, 68.5908, 66.4206", \
            "96.7516, 95.2962, 93.1978, 90.6823, 87.3247, 83.6413, 80.9495" \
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
            "-47.1109, -47.8359, -49.521, -53.8444, -64.1624, -81.9542, -92.8475, -104.407", \
            "-48.8636, -49.4635, -51.1486, -55.472, -65.9529, -83.7447, -94.5053, -106.198", \
            "-52.1529, -52.7528, -54.4379, -58.7614, -69.2423, -86.8402, -97.8712, -109.491", \
            "-58.3882, -58.9881, -60.6732, -65.2247, -75.4556, -93.1982, -103.932, -115.599", \
            "-68.3829, -68.9828, -70.6679, -75.2194, -85.4503, -102.943, -113.748, -125.343", \
            "-82.8866, -83.4865, -85.1716, -89.5981, -99.6736, -116.916, -127.624, -139.192", \
            "-103.4, -104, -105.685, -110.111, -120.062, -136.804, -147.55, -158.83" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-35.4403, -34.8163, -34.1923, -33.2156, -31.6781, -29.5798, -25.9436", \
            "-36.7298, -36.1058, -35.4819, -34.5052, -32.8426, -30.7443, -27.1082", \
            "-38.8858, -38.2618, -37.6378, -36.6611, -34.9986, -32.9003, -29.4975", \
            "-43.0615, -42.4375, -41.8135, -40.8368, -39.1743, -37.2785, -33.8757", \
            "-51.0279, -50.4039, -49.7799, -48.8032, -46.9509, -44.9301, -41.5272", \
            "-62.3467, -61.7228, -60.8714, -59.6933, -57.6706, -55.5229, -52.1201", \
            "-78.2822, -77.4232, -76.1991, -74.6337, -72.3621, -69.6984, -66.2955" \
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
