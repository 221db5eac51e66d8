/* apcorner_typ_hot_ICGx1_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner typ_hot */
library (apcorner_typ_hot_ICGx1_ASAP7_75t_R) {
  comment : "apcorner 0.1.0: ASAP7 sequential cells at typ_hot (TT, 0.7 V, 125 C)";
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
  nom_temperature : 125;
  nom_voltage : 0.7;
  operating_conditions (PVT_0P70V_125C_TT) {
    process : 1;
    temperature : 125;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P70V_125C_TT;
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
      capacitance : 2.13526;
      rise_capacitance : 2.13526;
      fall_capacitance : 2.13383;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "16.4749, 15.659, 17.6485, 22.1693, 28.5325, 36.1912, 44.372" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "30.1912, 31.4133, 34.8847, 43.3769, 54.7315, 61.1246, 67.7115, 74.491, 81.0735" \
          );
        }
      }
    }
    pin (ENA) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_enable_pin : true;
      capacitance : 0.426873;
      rise_capacitance : 0.426873;
      fall_capacitance : 0.425937;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "40.4209, 40.6367, 41.8524, 46.0681, 55.7709, 71.6234, 81.4918, 92.7139", \
            "41.9209, 42.1367, 43.3524, 47.5681, 57.104, 73.0565, 82.8567, 94.147", \
            "44.5397, 44.7555, 45.9712, 50.1869, 59.8343, 75.7867, 85.5034, 96.6686", \
            "48.8085, 49.0242, 50.24, 54.4557, 64.1031, 79.8287, 89.5751, 100.711", \
            "54.5131, 54.7288, 55.9446, 60.1603, 69.6008, 85.3265, 95.0367, 106.142", \
            "62.0285, 62.2442, 63.46, 67.6757, 76.888, 92.4772, 102.076, 113.073", \
            "71.4532, 71.669, 72.8847, 77.1004, 85.8627, 101.197, 110.759, 121.551" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "35.5967, 34.5188, 33.4409, 32.363, 31.1504, 31.1504, 32.363", \
            "36.5132, 35.5603, 34.4824, 33.2375, 32.0249, 32.0249, 33.2375", \
            "38.8045, 37.8517, 36.7738, 35.5288, 34.3162, 34.3162, 35.6538", \
            "43.6381, 42.6852, 41.6073, 40.3624, 39.1498, 39.1498, 40.3425", \
            "51.2236, 50.2707, 49.1928, 47.7912, 46.4214, 46.2658, 47.3042", \
            "61.9047, 60.9518, 59.696, 58.2943, 56.5416, 56.2108, 57.0756", \
            "77.5718, 76.494, 75.2381, 73.5864, 71.5837, 70.8793, 71.3718" \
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
            "-32.8247, -33.4589, -35.3616, -39.8556, -48.9538, -61.2724, -67.9591, -74.6728", \
            "-34.1586, -34.7928, -36.6955, -41.1895, -50.2877, -62.6063, -69.293, -76.0067", \
            "-36.9005, -37.5347, -39.4373, -43.9314, -53.0296, -65.3482, -71.9957, -78.6235", \
            "-41.0503, -41.6845, -43.5872, -48.0812, -57.1794, -69.373, -75.9953, -82.6484", \
            "-46.8055, -47.4397, -49.3424, -53.8364, -62.6846, -74.8782, -81.4613, -88.0286", \
            "-54.1662, -54.8004, -56.8222, -61.3162, -69.7954, -81.864, -88.3827, -94.8894", \
            "-63.4842, -64.1184, -66.0152, -70.3843, -78.6134, -90.432, -96.8219, -103.207" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-24.2523, -24.0419, -23.8315, -23.1262, -22.5474, -21.8805, -20.9702", \
            "-25.2523, -25.0419, -24.7065, -24.0012, -23.4224, -22.7555, -21.8452", \
            "-27.535, -27.3246, -26.9892, -26.2839, -25.7051, -25.0382, -24.3527", \
            "-32.3613, -32.1509, -31.8155, -31.1102, -30.5314, -29.8645, -29.054", \
            "-39.6426, -39.3072, -38.9718, -38.0821, -37.3162, -36.6492, -35.8388", \
            "-49.8396, -49.5042, -48.9591, -47.9394, -46.9271, -46.1352, -45.3247", \
            "-64.5207, -64.0603, -63.5152, -62.2834, -60.8415, -59.9246, -59.1141" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_test_pin : true;
      capacitance : 0.424001;
      rise_capacitance : 0.424001;
      fall_capacitance : 0.423096;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "40.9883, 41.1867, 42.3851, 46.6847, 56.309, 72.1732, 81.9792, 93.1829", \
            "42.4883, 42.6867, 43.8851, 48.1847, 57.6612, 73.5255, 83.4039, 94.5351", \
            "45.1959, 45.3943, 46.5926, 50.8922, 60.4724, 76.3367, 86.1111, 97.2453", \
            "49.8542, 50.0525, 51.2509, 55.398, 64.9782, 80.8425, 90.5553, 101.661", \
            "56.1164, 56.3148, 57.5131, 61.7853, 71.2022, 86.9367, 96.6137, 107.755", \
            "64.6503, 64.8487, 66.047, 70.3192, 79.5068, 95.0748, 104.68, 115.677", \
            "76.0463, 76.2446, 77.443, 81.5629, 90.5165, 105.802, 115.311, 126.175" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "36.1609, 35.1609, 34.089, 32.9453, 31.7298, 31.6924, 32.9894", \
            "37.0637, 36.0637, 34.9919, 33.8482, 32.6326, 32.5952, 33.8922", \
            "38.8694, 37.8694, 36.7976, 35.6539, 34.4383, 34.4009, 35.6979", \
            "42.2551, 41.3801, 40.3082, 38.9902, 37.7747, 37.7373, 39.0343", \
            "48.1235, 47.0326, 45.9608, 44.6428, 43.2784, 43.0936, 44.2443", \
            "56.4748, 55.5089, 54.4371, 52.904, 51.3243, 50.9257, 51.8638", \
            "68.8889, 67.923, 66.7262, 65.0681, 62.9884, 62.2148, 62.9029" \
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
            "-33.3334, -34.0112, -35.8272, -40.3926, -49.52, -61.6235, -68.5124, -75.1168", \
            "-34.7505, -35.4283, -37.2442, -41.8096, -50.8121, -63.1054, -69.7769, -76.4737", \
            "-37.4762, -38.154, -39.97, -44.5353, -53.6669, -65.9602, -72.5926, -79.2036", \
            "-42.0972, -42.775, -44.591, -49.1563, -58.1629, -70.3312, -76.9383, -83.5746", \
            "-48.2592, -48.937, -50.997, -55.4374, -64.319, -76.4873, -83.0553, -89.6057", \
            "-56.8711, -57.549, -59.4089, -63.8492, -72.4808, -84.5241, -90.9885, -97.3925", \
            "-68.2156, -68.8934, -70.6283, -74.9437, -83.2003, -94.9936, -101.368, -107.737" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-24.8336, -24.6221, -24.4107, -23.711, -23.1208, -22.4459, -21.6863", \
            "-25.8336, -25.4971, -25.2857, -24.586, -23.9958, -23.3209, -22.5613", \
            "-27.5619, -27.2254, -27.014, -26.3143, -25.7242, -25.0493, -24.2896", \
            "-30.9159, -30.769, -30.5576, -29.7329, -29.1428, -28.4679, -27.7082", \
            "-36.4856, -36.1445, -35.8015, -34.9769, -34.2278, -33.5529, -32.7932", \
            "-44.5211, -44.18, -43.6981, -42.7159, -41.74, -40.9401, -40.1804", \
            "-55.9956, -55.6545, -55.0476, -53.8833, -52.4699, -51.67, -50.7641" \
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
            "13.9342, 17.4245, 24.0164, 36.942, 62.6647, 114.002, 216.623", \
            "15.1592, 18.6545, 25.2724, 38.2227, 63.9628, 115.334, 217.932", \
            "17.455, 20.9611, 27.6041, 40.5857, 66.3504, 117.752, 220.367", \
            "20.3447, 24.0169, 30.8383, 43.849, 69.6354, 121.061, 223.815", \
            "24.3001, 27.9488, 34.7686, 48.0609, 73.9682, 125.401, 228.168", \
            "29.6043, 33.3884, 40.2585, 53.5012, 79.6071, 131.276, 234.047", \
            "36.0862, 40.3039, 47.4606, 60.952, 87.3001, 139.182, 242.279" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.3951, 18.4123, 32.6285, 61.3233, 118.95, 234.35, 465.155", \
            "11.4355, 18.4412, 32.6506, 61.3373, 118.959, 234.355, 465.18", \
            "11.7318, 18.6178, 32.7358, 61.3691, 118.973, 234.365, 465.192", \
            "12.4918, 19.2988, 33.2782, 61.7355, 119.072, 234.37, 465.206", \
            "13.1634, 19.8967, 33.9352, 62.2422, 119.569, 234.673, 465.202", \
            "14.9426, 21.3047, 34.7868, 62.9572, 120.143, 235.157, 465.644", \
            "18.2741, 24.3239, 37.2919, 64.7818, 121.545, 236.3, 466.4" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.4231, 16.2984, 21.6772, 32.209, 53.1565, 94.9386, 178.284", \
            "14.6787, 17.5641, 22.9626, 33.5063, 54.4621, 96.296, 179.641", \
            "17.2541, 20.1505, 25.5726, 36.1374, 57.1098, 98.9416, 182.305", \
            "20.9728, 24.0343, 29.589, 40.1704, 61.1503, 103.016, 186.535", \
            "25.989, 29.1779, 34.8463, 45.6341, 66.7156, 108.574, 192.114", \
            "33.0695, 36.5239, 42.4015, 53.2589, 74.4678, 116.534, 200.091", \
            "43.0632, 46.9953, 53.3853, 64.6573, 86.1529, 128.368, 212.269" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.81593, 14.0781, 24.7657, 46.3558, 89.7799, 176.794, 350.82", \
            "8.83239, 14.1009, 24.7778, 46.3516, 89.7777, 176.79, 350.856", \
            "9.05727, 14.2314, 24.831, 46.3675, 89.78, 176.797, 350.878", \
            "9.94452, 14.9668, 25.3546, 46.6592, 89.8432, 176.795, 350.881", \
            "11.0322, 15.9656, 26.1987, 47.3013, 90.3021, 177.034, 350.889", \
            "12.8592, 17.6268, 27.4975, 48.2381, 90.9761, 177.5, 351.269", \
            "15.8845, 20.6205, 30.2081, 50.442, 92.5476, 178.608, 351.957" \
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
