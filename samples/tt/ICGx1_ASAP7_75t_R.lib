/* apcorner_tt_ICGx1_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner tt */
library (apcorner_tt_ICGx1_ASAP7_75t_R) {
  comment : "apcorner 0.1.0: ASAP7 sequential cells at tt (TT, 0.7 V, 25 C)";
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
  nom_temperature : 25;
  nom_voltage : 0.7;
  operating_conditions (PVT_0P70V_25C_TT) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P70V_25C_TT;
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
      capacitance : 2.1129;
      rise_capacitance : 2.11071;
      fall_capacitance : 2.1129;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "15.3132, 14.2195, 17.1882, 22.3445, 29.532, 38.1257, 47.3445" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "27.4397, 29.6272, 34.1585, 44.1585, 58.846, 67.823, 77.4397, 88.0007, 99.1585" \
          );
        }
      }
    }
    pin (ENA) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_enable_pin : true;
      capacitance : 0.42207;
      rise_capacitance : 0.42207;
      fall_capacitance : 0.420947;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "35.9497, 36.731, 38.606, 43.4497, 54.231, 71.5747, 82.6733, 95.1685", \
            "37.4993, 38.4368, 40.1555, 44.9993, 55.7805, 73.1243, 84.0666, 96.718", \
            "40.4434, 41.3809, 43.0997, 47.9434, 58.7247, 76.0684, 87.0108, 99.6622", \
            "45.247, 46.1845, 47.9033, 52.747, 63.372, 80.7158, 91.6976, 104.466", \
            "52.0651, 53.0026, 54.7213, 59.5651, 70.0338, 87.2213, 98.1132, 110.815", \
            "61.3624, 62.1437, 63.8624, 68.7062, 79.1749, 96.2062, 106.969, 119.487", \
            "73.6039, 74.3852, 76.4164, 81.4164, 91.2602, 108.135, 118.729, 130.948" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "31.9209, 30.8271, 29.5771, 28.3271, 27.0771, 26.7646, 27.0771", \
            "33.1605, 32.0668, 30.8168, 29.5668, 28.3168, 28.0043, 28.3168", \
            "35.9497, 34.856, 33.606, 32.1997, 30.9497, 30.6372, 31.2622", \
            "41.5281, 40.4344, 39.1844, 37.9344, 36.5281, 36.2156, 36.6844", \
            "50.3606, 49.2668, 48.1731, 46.7668, 45.2043, 44.5793, 45.2043", \
            "62.912, 61.8182, 60.5682, 59.0057, 57.1307, 56.3495, 56.8182", \
            "80.7319, 79.6381, 77.9194, 76.2006, 74.0131, 72.7631, 72.9194" \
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
            "-28.8217, -29.7592, -32.103, -37.5717, -48.0405, -63.0405, -72.0018, -81.7905", \
            "-30.3713, -31.3088, -33.6526, -39.1213, -49.5901, -64.5901, -73.5908, -83.4963", \
            "-33.3155, -34.253, -36.5967, -42.0655, -52.378, -67.378, -76.3787, -86.2842", \
            "-38.1191, -39.0566, -41.4003, -46.8691, -57.1816, -72.0253, -81.015, -91.0878", \
            "-44.9371, -45.8746, -48.2184, -53.5309, -63.6871, -78.5309, -87.4811, -97.4371", \
            "-54.2345, -55.0157, -57.3595, -62.672, -72.672, -87.3595, -96.1802, -105.953", \
            "-66.476, -67.4135, -69.601, -74.7572, -84.4447, -99.1322, -107.678, -117.257" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-21.6938, -21.3813, -20.9125, -20.1313, -19.5063, -18.725, -17.9438", \
            "-22.9334, -22.6209, -22.1522, -21.3709, -20.7459, -19.9647, -19.1834", \
            "-25.7226, -25.2539, -24.9414, -24.1601, -23.5351, -22.7539, -22.1289", \
            "-31.301, -30.9885, -30.5198, -29.5823, -28.9573, -28.3323, -27.551", \
            "-40.1335, -39.6648, -39.0398, -38.1023, -37.321, -36.696, -36.2273", \
            "-52.0651, -51.5963, -50.9713, -49.8776, -48.9401, -48.3151, -47.6901", \
            "-68.9553, -68.4865, -67.3928, -66.1428, -64.8928, -64.1115, -63.4865" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_test_pin : true;
      capacitance : 0.4158;
      rise_capacitance : 0.4158;
      fall_capacitance : 0.41509;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "36.4146, 37.3521, 39.0708, 43.9146, 54.6958, 72.0396, 83.1382, 95.6333", \
            "37.9641, 38.9016, 40.6204, 45.4641, 56.2454, 73.5891, 84.571, 97.3391", \
            "41.0632, 42.0007, 43.7195, 48.5632, 59.1882, 76.532, 87.5138, 100.282", \
            "46.1768, 47.1143, 48.833, 53.6768, 64.3018, 81.6455, 92.5879, 105.239", \
            "53.6146, 54.3959, 56.1146, 60.9584, 71.5834, 88.7709, 99.6233, 112.208", \
            "63.6868, 64.6243, 66.343, 71.1868, 81.6555, 98.6868, 109.41, 121.812", \
            "77.3229, 78.1041, 80.1354, 85.1354, 95.1354, 111.854, 122.437, 134.823" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "32.2308, 31.137, 29.887, 28.637, 27.387, 27.0745, 27.5433", \
            "33.4704, 32.3767, 31.1267, 29.8767, 28.6267, 28.3142, 28.7829", \
            "35.7947, 34.701, 33.451, 32.201, 30.951, 30.6385, 31.2635", \
            "40.2885, 39.1947, 37.9447, 36.6947, 35.2885, 34.976, 35.4447", \
            "47.5714, 46.4776, 45.2276, 43.8214, 42.4151, 41.7901, 42.5714", \
            "58.2633, 57.1696, 55.9196, 54.3571, 52.4821, 51.8571, 52.3258", \
            "74.0688, 72.975, 71.4125, 69.6938, 67.5063, 66.4125, 66.5688" \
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
            "-29.2866, -30.2241, -32.5679, -38.0366, -48.5054, -63.5054, -72.4667, -82.2554", \
            "-30.9911, -31.7724, -34.1161, -39.5849, -50.0536, -65.0536, -74.0544, -83.9599", \
            "-33.9353, -34.8728, -37.2165, -42.6853, -52.9978, -67.9978, -76.9985, -86.904", \
            "-39.0488, -39.9863, -42.3301, -47.7988, -58.1113, -72.9551, -81.9447, -92.0176", \
            "-46.4867, -47.4242, -49.6117, -55.0804, -65.2367, -80.0804, -88.9912, -98.8304", \
            "-56.5588, -57.4963, -59.8401, -65.1526, -75.1526, -89.8401, -98.6608, -108.434", \
            "-70.1949, -71.1324, -73.3199, -78.6324, -88.3199, -102.851, -111.542, -121.132" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-22.1587, -21.6899, -21.2212, -20.4399, -19.9712, -19.1899, -18.4087", \
            "-23.3983, -22.9295, -22.4608, -21.6795, -21.0545, -20.4295, -19.492", \
            "-25.5677, -25.2552, -24.7864, -24.0052, -23.3802, -22.5989, -22.1302", \
            "-30.0614, -29.7489, -29.2801, -28.3426, -27.7176, -27.0926, -26.3114", \
            "-37.1893, -36.7206, -36.2518, -35.3143, -34.5331, -33.9081, -33.4393", \
            "-47.5714, -46.9464, -46.4776, -45.3839, -44.4464, -43.8214, -43.1964", \
            "-62.4471, -62.1346, -61.0409, -59.7909, -58.5409, -57.9159, -57.1346" \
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
            "13.2302, 16.3916, 22.37, 34.1016, 57.4516, 104.029, 197.188", \
            "14.5847, 17.7526, 23.7563, 35.5146, 58.8809, 105.518, 198.666", \
            "17.1733, 20.3591, 26.3865, 38.1732, 61.5651, 108.234, 201.338", \
            "20.5842, 23.9193, 30.1218, 41.9404, 65.3554, 112.052, 205.319", \
            "25.2167, 28.5091, 34.6994, 46.7765, 70.334, 117.04, 210.371", \
            "31.3947, 34.7557, 40.9029, 52.8512, 76.5282, 123.495, 216.817", \
            "39.0429, 42.7271, 48.983, 60.9097, 84.5038, 131.451, 225.105" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.0358, 16.2453, 28.8277, 54.1935, 105.127, 207.11, 411.106", \
            "10.0421, 16.2516, 28.8328, 54.2051, 105.135, 207.113, 411.108", \
            "10.2629, 16.3878, 28.9054, 54.2255, 105.147, 207.125, 411.121", \
            "10.9155, 16.9927, 29.383, 54.5547, 105.234, 207.126, 411.125", \
            "11.3558, 17.3487, 29.8675, 54.9779, 105.69, 207.43, 411.127", \
            "12.7016, 18.2798, 30.2484, 55.2658, 106.015, 207.794, 411.555", \
            "15.3393, 20.4273, 31.6979, 55.9724, 106.326, 208.147, 411.914" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.6914, 15.3616, 20.3893, 30.2583, 49.9052, 89.088, 167.429", \
            "14.1251, 16.7985, 21.8454, 31.7288, 51.3866, 90.6533, 168.988", \
            "17.0393, 19.7331, 24.8024, 34.7101, 54.3848, 93.6412, 172.04", \
            "21.504, 24.3265, 29.4974, 39.42, 59.1082, 98.4075, 176.947", \
            "27.6994, 30.6257, 35.8839, 45.9714, 65.7384, 105.029, 183.56", \
            "36.3365, 39.4918, 44.8785, 54.9543, 74.7979, 114.259, 192.769", \
            "48.4665, 52.0487, 57.7831, 67.9771, 87.795, 127.236, 205.992" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.98557, 12.8103, 22.611, 42.4003, 82.196, 161.898, 321.372", \
            "7.95104, 12.8246, 22.6118, 42.4046, 82.1963, 161.904, 321.37", \
            "8.1287, 12.8918, 22.6432, 42.408, 82.1967, 161.907, 321.366", \
            "8.81523, 13.4741, 23.0489, 42.6255, 82.2321, 161.9, 321.361", \
            "9.78365, 14.2688, 23.7066, 43.1138, 82.595, 162.088, 321.364", \
            "11.3996, 15.6726, 24.6962, 43.7543, 83.0372, 162.431, 321.678", \
            "13.9986, 18.1209, 26.6486, 45.0228, 83.6905, 162.871, 322.032" \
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
