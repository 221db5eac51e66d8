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
            "16.3834, 15.5744, 17.6237, 22.1242, 28.4507, 36.1862, 44.468" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "30.1177, 31.6177, 34.9592, 43.3648, 54.6842, 61.0687, 67.6696, 74.4327, 81.0414" \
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
            "40.2825, 40.7003, 41.9108, 46.0087, 55.6918, 71.5851, 81.3582, 92.4791", \
            "41.7825, 42.2003, 43.2319, 47.4548, 57.1379, 73.0312, 82.7395, 93.9252", \
            "44.6382, 44.7909, 45.9475, 50.1704, 59.8535, 75.7468, 85.3878, 96.6408", \
            "48.6844, 49.0325, 50.1891, 54.4121, 64.0952, 79.7484, 89.5215, 100.778", \
            "54.3936, 54.7417, 55.8983, 60.1212, 69.5927, 85.2459, 95.0008, 106.078", \
            "61.9323, 62.2804, 63.437, 67.66, 76.8544, 92.5076, 102.003, 113.097", \
            "71.3006, 71.8905, 73.0471, 77.4208, 86.1003, 101.265, 110.702, 121.612" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "35.5575, 34.765, 33.5256, 32.2355, 31.0928, 31.088, 32.2212", \
            "36.5575, 35.5951, 34.4808, 33.3156, 32.1729, 31.9981, 33.2563", \
            "38.902, 37.9397, 36.8253, 35.6602, 34.5174, 34.3426, 35.8508", \
            "43.8084, 42.846, 41.7317, 40.3606, 39.2179, 39.0431, 40.3474", \
            "51.2766, 50.3143, 49.1999, 47.8288, 46.3315, 46.2817, 47.4344", \
            "61.979, 61.0167, 59.9023, 58.3494, 56.6701, 56.2352, 57.2092", \
            "77.9323, 76.97, 75.4673, 73.7331, 71.689, 70.869, 71.4856" \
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
            "-32.7934, -33.4612, -35.1765, -39.8844, -48.9224, -61.3178, -67.9191, -74.3959", \
            "-34.1676, -34.8355, -36.7205, -41.3334, -50.3713, -62.6418, -69.2911, -75.9542", \
            "-36.8902, -37.5581, -39.4431, -43.931, -52.9689, -65.2394, -71.8888, -78.5518", \
            "-41.1386, -41.8065, -43.6915, -48.1794, -57.2174, -69.3521, -76.0132, -82.7895", \
            "-46.8353, -47.5032, -49.3882, -53.8761, -62.6641, -74.7988, -81.3816, -87.9862", \
            "-54.2905, -54.9584, -56.8434, -61.2062, -69.8692, -81.879, -88.3973, -94.9414", \
            "-63.5041, -64.172, -66.057, -70.4199, -78.5829, -90.4676, -96.8433, -103.155" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-24.629, -24.3815, -24.134, -23.4687, -22.9603, -22.3687, -21.5317", \
            "-25.629, -25.3815, -25.134, -24.4687, -23.9603, -23.3687, -22.7423", \
            "-27.918, -27.6706, -27.4231, -26.7577, -26.2494, -25.6578, -25.2417", \
            "-32.7418, -32.4943, -32.2469, -31.5815, -30.9431, -30.3515, -29.7784", \
            "-40.1002, -39.7278, -39.3553, -38.5649, -37.8015, -37.2099, -36.6369", \
            "-50.2514, -49.879, -49.3815, -48.4403, -47.4445, -46.7279, -46.1549", \
            "-64.9908, -64.8168, -64.0931, -62.7335, -61.529, -60.6874, -59.9852" \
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
            "40.9294, 41.1771, 42.4248, 46.5455, 56.2166, 72.0629, 81.887, 92.9878", \
            "42.4294, 42.6771, 43.9248, 48.0455, 57.7166, 73.5629, 83.2287, 94.4878", \
            "45.1277, 45.5004, 46.5881, 50.8338, 60.5049, 76.3512, 86.006, 97.2761", \
            "49.7628, 50.1355, 51.2232, 55.4689, 64.9545, 80.8009, 90.5015, 101.726", \
            "56.0549, 56.4276, 57.5153, 61.761, 71.2466, 86.8567, 96.5816, 107.782", \
            "64.5921, 64.9648, 66.0525, 70.2982, 79.446, 95.056, 104.623, 115.738", \
            "75.8716, 76.4807, 77.6934, 82.0642, 90.7073, 105.834, 115.295, 126.158" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "36.2099, 35.2099, 34.1188, 32.9365, 31.6631, 31.6736, 32.7961", \
            "37.1285, 36.1285, 35.0374, 33.8551, 32.5817, 32.5922, 33.8397", \
            "38.9656, 37.9656, 36.8745, 35.6923, 34.4189, 34.4294, 35.8018", \
            "42.4162, 41.4162, 40.3251, 39.1428, 37.8694, 37.8799, 39.0801", \
            "48.1646, 47.1646, 46.0735, 44.685, 43.2462, 43.0929, 44.2931", \
            "56.6701, 55.6701, 54.3868, 52.9984, 51.3679, 51.0242, 52.0347", \
            "69.3106, 68.4356, 66.9024, 65.2639, 63.1334, 62.428, 63.0819" \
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
            "-33.3216, -33.9702, -35.6802, -40.3879, -49.5571, -61.7353, -68.3468, -74.9862", \
            "-34.7634, -35.4121, -37.29, -41.8727, -50.9169, -63.0951, -69.7066, -76.346", \
            "-37.5316, -38.1803, -40.0582, -44.6409, -53.685, -65.8633, -72.4748, -79.1142", \
            "-42.0819, -42.7306, -44.6085, -49.1912, -58.0061, -70.3683, -77.017, -83.6192", \
            "-48.4144, -49.0631, -50.941, -55.5237, -64.3386, -76.4508, -83.0489, -89.7017", \
            "-56.8896, -57.5383, -59.4162, -63.8246, -72.5145, -84.5017, -90.9962, -97.5026", \
            "-68.1992, -68.8478, -70.7257, -75.0091, -83.199, -95.0612, -101.452, -107.812" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-25.2484, -24.932, -24.6156, -24.1168, -23.4357, -22.9225, -22.1804", \
            "-26.0029, -25.8879, -25.5715, -25.0727, -24.3916, -23.8784, -23.1363", \
            "-27.9195, -27.6593, -27.3429, -26.8441, -26.163, -25.6498, -25.2552", \
            "-31.4168, -31.1566, -30.8402, -30.193, -29.5119, -28.9987, -28.4131", \
            "-36.8934, -36.6332, -36.1918, -35.4195, -34.7384, -34.0876, -33.502", \
            "-44.9006, -44.6404, -44.199, -43.2115, -42.1957, -41.5448, -40.9592", \
            "-56.7151, -56.4549, -55.5656, -54.3677, -53.1416, -52.3058, -51.5763" \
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
