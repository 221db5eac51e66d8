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
            "40.4209, 40.6367, 41.8524, 46.0681, 55.6585, 71.6047, 81.3899, 92.5829", \
            "41.9209, 42.1367, 43.3524, 47.5681, 57.1585, 73.1047, 82.753, 93.8903", \
            "44.4384, 44.6541, 45.9949, 50.2106, 59.801, 75.7471, 85.4025, 96.5328", \
            "48.7568, 48.9726, 50.3133, 54.5291, 63.9746, 79.7019, 89.4865, 100.613", \
            "54.4758, 54.6915, 56.0323, 60.248, 69.6936, 85.4208, 94.9565, 106.086", \
            "61.9812, 62.1969, 63.5377, 67.6088, 76.8861, 92.3864, 102.012, 113.051", \
            "71.4363, 71.652, 72.9927, 77.0638, 85.8611, 101.141, 110.689, 121.559" \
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
            "61.9047, 60.9518, 59.696, 58.2943, 56.5416, 56.2108, 57.0755", \
            "77.5718, 76.4939, 75.2381, 73.5864, 71.5837, 70.8792, 71.3717" \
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
            "-32.8247, -33.4589, -35.3616, -39.8556, -48.9538, -61.2724, -67.959, -74.6727", \
            "-34.1586, -34.7928, -36.6954, -41.1894, -50.2876, -62.6062, -69.2929, -76.0065", \
            "-36.9003, -37.5345, -39.4372, -43.9312, -53.0294, -65.348, -71.9955, -78.6233", \
            "-41.05, -41.6842, -43.5869, -48.0809, -57.1791, -69.3726, -75.9949, -82.648", \
            "-46.8055, -47.4397, -49.3423, -53.8364, -62.6846, -74.8781, -81.4612, -88.0285", \
            "-54.1668, -54.801, -56.8223, -61.3163, -69.7904, -81.8589, -88.3776, -94.8843", \
            "-63.4859, -64.1201, -66.0164, -70.3855, -78.6095, -90.428, -96.8179, -103.203" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-24.6031, -24.3646, -24.1261, -23.3731, -22.9277, -22.3155, -21.5364", \
            "-25.6031, -25.2396, -25.0011, -24.2481, -23.8027, -23.1905, -22.6325", \
            "-27.8549, -27.4913, -27.2528, -26.6882, -26.2428, -25.6306, -24.9119", \
            "-32.6701, -32.3066, -32.068, -31.5035, -30.8713, -30.259, -29.5403", \
            "-40.0489, -39.6854, -39.3049, -38.5032, -37.746, -37.1338, -36.4151", \
            "-50.1853, -49.8218, -49.3163, -48.3632, -47.3815, -46.7692, -46.0505", \
            "-64.9721, -64.6086, -63.9781, -62.7884, -61.3576, -60.5517, -59.833" \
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
            "40.9883, 41.1867, 42.3851, 46.5834, 56.2481, 72.0986, 81.8746, 93.0324", \
            "42.4883, 42.6867, 43.8851, 48.0834, 57.7481, 73.5986, 83.2787, 94.5324", \
            "45.0993, 45.4226, 46.621, 50.8194, 60.4841, 76.3345, 86.0005, 97.2683", \
            "49.8197, 49.963, 51.1614, 55.3598, 65.0245, 80.8749, 90.4568, 101.592", \
            "56.0742, 56.3425, 57.5409, 61.7392, 71.203, 86.8314, 96.5422, 107.674", \
            "64.6458, 64.9141, 66.1125, 70.3108, 79.507, 95.1355, 104.605, 115.614", \
            "76.0401, 76.3084, 77.5067, 81.7051, 90.4622, 105.706, 115.251, 126.185" \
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
            "68.8889, 67.923, 66.7262, 65.0681, 62.9884, 62.2147, 62.9029" \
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
            "-33.3334, -34.0112, -35.8272, -40.3926, -49.52, -61.6235, -68.5123, -75.1168", \
            "-34.7505, -35.4283, -37.2442, -41.8096, -50.8121, -63.1053, -69.7769, -76.4737", \
            "-37.4762, -38.154, -39.97, -44.5353, -53.6669, -65.9602, -72.5926, -79.2035", \
            "-42.0972, -42.775, -44.591, -49.1563, -58.1629, -70.3312, -76.9383, -83.5746", \
            "-48.2592, -48.937, -50.997, -55.4374, -64.319, -76.4873, -83.0553, -89.6056", \
            "-56.8711, -57.549, -59.4089, -63.8492, -72.4808, -84.5241, -90.9885, -97.3924", \
            "-68.2156, -68.8934, -70.6283, -74.9437, -83.2003, -94.9936, -101.368, -107.737" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-25.2093, -24.9595, -24.7098, -23.9681, -23.533, -22.8959, -22.2725", \
            "-26.0838, -25.8341, -25.5844, -24.8426, -24.4075, -23.7705, -23.1471", \
            "-27.7952, -27.5455, -27.2958, -26.554, -26.1189, -25.4819, -24.8585", \
            "-31.2445, -30.9948, -30.7451, -30.0033, -29.5682, -28.9312, -28.3078", \
            "-36.7816, -36.5319, -36.15, -35.4082, -34.6107, -33.9737, -33.3503", \
            "-44.8935, -44.5142, -44.1322, -43.1531, -42.164, -41.527, -40.9036", \
            "-56.2787, -56.0645, -55.509, -54.337, -52.9707, -52.1575, -51.4091" \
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
