/* apcorner_wcs_ICGx1_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner wcs */
library (apcorner_wcs_ICGx1_ASAP7_75t_R) {
  comment : "apcorner 0.1.0: ASAP7 sequential cells at wcs (SS, 0.63 V, 125 C)";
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
  nom_temperature : 125;
  nom_voltage : 0.63;
  operating_conditions (PVT_0P63V_125C_SS) {
    process : 1;
    temperature : 125;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_125C_SS;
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
      capacitance : 1.98714;
      rise_capacitance : 1.98637;
      fall_capacitance : 1.98714;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_8_51d618ee) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "22.8337, 22.9752, 24.1166, 30.5286, 41.4868, 56.7486, 66.6909, 78.3069" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "45.2007, 46.7007, 49.7306, 57.7444, 73.7214, 82.8553, 92.5047, 102.04, 111.156" \
          );
        }
      }
    }
    pin (ENA) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_enable_pin : true;
      capacitance : 0.395933;
      rise_capacitance : 0.395933;
      fall_capacitance : 0.395186;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "58.9364, 59.2748, 60.0671, 63.1015, 72.1779, 90.86, 103.176, 116.958", \
            "60.5433, 60.8817, 61.674, 64.7084, 73.7847, 92.4669, 104.704, 118.565", \
            "63.6373, 63.9757, 64.768, 67.8024, 76.8787, 95.5609, 107.862, 121.784", \
            "69.6537, 69.8091, 70.6014, 73.6358, 82.7122, 101.394, 113.615, 127.385", \
            "78.5926, 78.748, 79.5403, 82.5746, 91.651, 110.077, 122.364, 136.193", \
            "91.3159, 91.5963, 92.2007, 95.3601, 104.246, 122.41, 134.609, 148.293", \
            "108.406, 109.166, 110.275, 113.434, 122.061, 139.649, 151.598, 165.132" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "51.5694, 50.2044, 48.4982, 46.792, 44.2278, 42.1707, 39.9808", \
            "52.5694, 51.2044, 49.4982, 47.792, 45.2278, 43.1707, 40.9808", \
            "54.7937, 53.4287, 51.7225, 50.0162, 47.4521, 45.395, 43.3301", \
            "59.8036, 58.4386, 56.7324, 55.0261, 52.462, 50.4049, 48.465", \
            "69.5361, 68.1711, 66.4649, 64.7587, 61.9485, 59.698, 57.7581", \
            "83.1595, 81.7945, 79.8873, 77.9718, 75.0023, 72.4059, 70.2992", \
            "92.006, 90.6553, 88.5857, 86.5571, 83.251, 80.1061, 77.821", \
            "102.126, 100.761, 98.6622, 96.3378, 92.7787, 89.2091, 86.6462" \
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
            "-46.8046, -47.2258, -48.8597, -53.2031, -63.1408, -79.8446, -89.8107, -100.033", \
            "-48.3046, -48.9624, -50.5963, -54.6938, -64.6315, -81.3353, -91.3491, -101.687", \
            "-51.5127, -52.0455, -53.6793, -57.9095, -67.8472, -84.551, -94.4328, -104.902", \
            "-57.4378, -57.9706, -59.4795, -63.7097, -73.6474, -90.2194, -100.201, -110.571", \
            "-66.4022, -66.935, -68.4439, -72.6741, -82.4487, -99.0207, -108.835, -119.247", \
            "-79.0512, -79.584, -81.0928, -85.3231, -94.9203, -111.242, -121.054, -131.219", \
            "-96.8031, -97.3359, -98.8448, -103.075, -112.348, -128.17, -137.787, -147.896" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-35.1107, -34.4684, -33.8262, -33.0234, -31.4613, -29.4124, -25.5922", \
            "-36.1107, -35.4684, -34.8262, -34.0234, -32.4613, -30.4124, -26.5922", \
            "-38.3462, -37.7039, -37.0617, -36.2589, -34.6969, -32.648, -29.0758", \
            "-43.4209, -42.7787, -42.1364, -41.3336, -39.6466, -37.5977, -34.2515", \
            "-52.984, -52.3417, -51.6995, -50.6689, -48.8561, -46.8072, -43.3234", \
            "-65.7833, -65.1411, -64.3738, -63.2156, -61.1979, -58.9891, -55.5053", \
            "-83.4271, -82.5889, -81.4413, -79.8333, -77.4785, -74.8009, -71.3171" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_test_pin : true;
      capacitance : 0.393008;
      rise_capacitance : 0.393008;
      fall_capacitance : 0.392248;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "59.6582, 59.8807, 60.6108, 63.7454, 72.7483, 91.4059, 103.743, 117.449", \
            "61.2354, 61.5829, 62.3129, 65.4476, 74.4505, 93.1081, 105.346, 119.151", \
            "64.587, 64.7225, 65.4525, 68.5872, 77.5901, 96.2477, 108.564, 122.417", \
            "70.5603, 70.8207, 71.5508, 74.6854, 83.6883, 102.346, 114.547, 128.294", \
            "80.1685, 80.429, 81.159, 84.2937, 93.2966, 111.643, 123.919, 137.716", \
            "93.8554, 94.1158, 94.8459, 97.9805, 106.829, 124.97, 137.158, 150.815", \
            "112.603, 113.373, 114.352, 117.487, 126.336, 143.842, 155.938, 169.323" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "52.2093, 50.8281, 49.1015, 47.3749, 44.8889, 42.817, 40.6627", \
            "53.3702, 51.989, 50.2624, 48.5358, 46.0498, 43.9778, 41.8236", \
            "55.4163, 54.0351, 52.3085, 50.5819, 48.0959, 46.0239, 43.9947", \
            "59.4979, 58.1167, 56.3901, 54.6635, 51.931, 49.8591, 47.9548", \
            "66.8857, 65.5045, 63.7779, 61.8057, 59.1982, 56.9425, 55.0382", \
            "77.5797, 76.1985, 74.3013, 72.4541, 69.6091, 66.9587, 64.8622", \
            "93.1683, 92.0337, 89.9404, 87.5075, 84.1169, 80.6882, 78.078" \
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
            "-47.378, -48.0367, -49.6091, -53.8358, -63.6957, -80.3608, -90.3176, -100.55", \
            "-49.1136, -49.6473, -51.2197, -55.4464, -65.3063, -81.9713, -91.9917, -102.377", \
            "-52.2754, -52.8091, -54.3815, -58.6081, -68.4681, -85.1331, -95.1534, -105.539", \
            "-58.3506, -58.8843, -60.4567, -64.6834, -74.5433, -91.2084, -101.06, -111.489", \
            "-67.9686, -68.5023, -70.0747, -74.3013, -84.0363, -100.576, -110.362, -120.732", \
            "-81.5727, -82.1064, -83.6788, -87.9054, -97.5153, -113.805, -123.625, -133.836", \
            "-100.927, -101.461, -103.033, -107.26, -116.62, -132.243, -142.081, -152.106" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-35.7591, -35.2044, -34.6497, -33.6503, -32.2063, -30.0798, -26.3952", \
            "-36.7591, -36.2044, -35.6497, -34.8569, -33.2879, -31.1614, -27.4768", \
            "-38.9378, -38.3831, -37.8284, -36.848, -35.279, -33.1525, -29.7022", \
            "-42.9662, -42.2865, -41.7318, -40.7514, -39.1824, -37.0559, -33.6055", \
            "-49.8922, -49.4966, -48.9419, -47.9615, -46.1724, -44.0459, -40.5955", \
            "-60.2967, -59.7116, -58.9505, -57.7996, -55.8077, -53.6812, -50.2308", \
            "-74.7604, -73.9582, -72.8581, -71.333, -68.9991, -66.3923, -62.9419" \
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
            "19.678, 24.8844, 34.7952, 54.327, 93.246, 170.916, 325.833", \
            "21.0171, 26.2304, 36.1666, 55.7185, 94.6512, 172.371, 327.352", \
            "23.8252, 29.0508, 39.0316, 58.6317, 97.5953, 175.342, 330.392", \
            "28.6016, 33.8805, 43.8916, 63.5316, 102.534, 180.334, 335.53", \
            "34.806, 40.2468, 50.5834, 70.3477, 109.373, 187.202, 342.51", \
            "43.6998, 49.1839, 59.418, 79.3986, 118.782, 196.614, 352.045", \
            "55.9995, 61.8364, 72.2043, 92.1896, 131.613, 209.959, 365.467" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.5383, 27.0383, 48.2979, 91.0789, 176.919, 348.732, 692.378", \
            "16.5806, 27.0769, 48.3175, 91.0969, 176.932, 348.741, 692.381", \
            "16.6518, 27.1335, 48.3501, 91.1153, 176.946, 348.749, 692.388", \
            "17.3504, 27.6398, 48.6151, 91.1916, 176.964, 348.761, 692.414", \
            "18.3062, 28.6476, 49.4522, 91.856, 177.32, 348.765, 692.417", \
            "19.9833, 29.7276, 50.3308, 92.5962, 177.953, 349.364, 692.52", \
            "23.5949, 32.6199, 52.2507, 93.7641, 178.914, 350.108, 693.229" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.1237, 23.2726, 31.0766, 46.3804, 76.8118, 136.869, 253.435", \
            "20.3822, 24.5389, 32.3577, 47.6714, 78.1107, 138.238, 254.997", \
            "23.2033, 27.3798, 35.2289, 50.5706, 81.0311, 141.252, 258.274", \
            "28.4284, 32.6532, 40.5346, 55.9061, 86.3934, 146.712, 264.041", \
            "35.2667, 39.767, 47.9462, 63.4532, 93.9382, 154.385, 272.207", \
            "44.2558, 49.0263, 57.3593, 73.0667, 103.934, 164.504, 283.068", \
            "56.0371, 61.3211, 70.0882, 86.0064, 116.898, 178.061, 297.821" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.4539, 19.9343, 35.0588, 65.59, 126.993, 250.004, 496.083", \
            "12.4684, 19.9476, 35.0654, 65.5936, 126.995, 250.007, 496.081", \
            "12.5172, 19.946, 35.0592, 65.5935, 126.992, 250.002, 496.097", \
            "13.1288, 20.3905, 35.2601, 65.6409, 126.994, 250.006, 496.086", \
            "14.616, 21.8022, 36.3756, 66.3672, 127.339, 250.017, 496.092", \
            "16.6959, 23.5362, 37.8326, 67.5777, 128.159, 250.651, 496.359", \
            "20.1029, 26.6962, 40.3889, 69.3412, 129.502, 251.587, 497.064" \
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
