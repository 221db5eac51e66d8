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
      capacitance : 1.98714;
      rise_capacitance : 1.98637;
      fall_capacitance : 1.98714;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "22.8886, 23.0136, 24.1386, 30.5428, 41.4747, 56.9344, 78.4018" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "45.3365, 46.8365, 49.8087, 57.8144, 73.7314, 82.9023, 92.5597, 102.129, 111.271" \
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
            "59.2604, 59.3854, 60.0346, 63.2057, 72.2917, 90.9298, 103.248, 117.1", \
            "60.7604, 60.8854, 61.6596, 64.8307, 73.7103, 92.4734, 104.793, 118.643", \
            "63.8301, 63.9551, 64.7293, 67.9004, 76.78, 95.5431, 107.869, 121.713", \
            "69.7351, 69.8601, 70.6343, 73.8054, 82.685, 101.448, 113.631, 127.393", \
            "78.5741, 78.8402, 79.6144, 82.7855, 91.6651, 110.082, 122.341, 136.026", \
            "91.4131, 91.6791, 92.2282, 95.3994, 104.279, 122.425, 134.622, 148.369", \
            "109.193, 109.46, 110.009, 113.18, 122.059, 139.565, 151.68, 165.117" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "51.651, 50.2991, 48.6092, 46.9193, 44.3363, 42.2123, 40.2093", \
            "52.5081, 51.1562, 49.4662, 47.7763, 45.1934, 43.0694, 41.0664", \
            "54.7266, 53.3747, 51.6848, 49.9948, 47.4119, 45.2879, 43.2849", \
            "59.7545, 58.4025, 56.7126, 55.0227, 52.4398, 50.3158, 48.4377", \
            "69.4355, 68.0836, 66.3937, 64.7038, 61.8754, 59.62, 57.612", \
            "83.0944, 81.7425, 80.0526, 78.0501, 75.0017, 72.3389, 70.1898", \
            "91.8443, 90.4436, 88.4982, 86.3756, 83.309, 80.1909, 77.7286", \
            "101.653, 100.135, 98.2734, 96.101, 92.7137, 89.0508, 86.5695" \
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
            "-46.786, -47.446, -49.0655, -53.1408, -63.2247, -79.9424, -89.8368, -100.325", \
            "-48.4839, -48.9839, -50.6035, -54.6787, -64.7627, -81.4804, -91.3747, -101.863", \
            "-51.5799, -52.0799, -53.6995, -57.7747, -67.8587, -84.4513, -94.4474, -104.834", \
            "-57.4177, -57.9177, -59.5372, -63.7942, -73.6282, -90.2209, -100.217, -110.604", \
            "-66.3772, -66.8772, -68.4968, -72.7538, -82.4627, -98.8544, -108.765, -119.112", \
            "-79.0528, -79.5527, -81.1723, -85.3043, -95.0133, -111.155, -120.932, -131.163", \
            "-96.7702, -97.2701, -98.8897, -103.022, -112.37, -128.137, -137.749, -147.894" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-35.0891, -34.5434, -33.9978, -33.0264, -31.6294, -29.4257, -25.8323", \
            "-36.0891, -35.4184, -34.8728, -33.9014, -32.5044, -30.3007, -26.7073", \
            "-38.2637, -37.5931, -37.0474, -36.0761, -34.679, -32.4753, -28.882", \
            "-43.3014, -42.6307, -42.0851, -41.1137, -39.7167, -37.513, -33.9196", \
            "-52.8851, -52.2145, -51.6688, -50.5725, -48.7765, -46.7888, -43.1955", \
            "-65.7336, -65.063, -64.3612, -63.1399, -61.15, -58.959, -55.3656", \
            "-82.7878, -82.1171, -81.2082, -79.7672, -77.4091, -74.714, -71.3917" \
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
            "59.8, 60.0115, 60.6724, 63.8564, 72.7661, 91.5475, 103.835, 117.647", \
            "61.3, 61.6365, 62.2974, 65.4814, 74.3911, 93.1725, 105.416, 119.272", \
            "64.6688, 64.7726, 65.4335, 68.6174, 77.5271, 96.3086, 108.566, 122.408", \
            "70.6283, 70.8571, 71.518, 74.702, 83.6117, 102.393, 114.564, 128.493", \
            "80.2199, 80.4486, 81.1095, 84.2935, 93.2032, 111.644, 123.912, 137.744", \
            "93.9105, 94.1393, 94.8002, 97.9842, 106.894, 124.985, 137.151, 150.769", \
            "113.279, 113.633, 114.294, 117.478, 126.142, 143.773, 155.928, 169.325" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "52.2007, 50.7782, 49.1235, 47.4064, 44.9567, 42.8413, 40.8823", \
            "53.295, 51.9975, 50.3428, 48.6257, 45.933, 44.0127, 41.8733", \
            "55.3003, 54.0028, 52.3481, 50.631, 47.9384, 46.0181, 43.8786", \
            "59.3736, 58.0761, 56.17, 54.4529, 51.8852, 49.9649, 47.8254", \
            "66.6696, 65.3721, 63.591, 61.8739, 59.3062, 56.9668, 54.8273", \
            "77.4776, 76.1801, 74.399, 72.4175, 69.6394, 66.8832, 64.7438", \
            "92.8098, 91.333, 89.552, 87.3875, 84.0856, 80.6246, 78.0005" \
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
            "-47.5888, -48.0728, -49.5567, -53.9085, -63.8027, -80.4114, -90.4029, -100.766", \
            "-49.1177, -49.6016, -51.299, -55.4674, -65.3616, -81.9703, -91.9618, -102.325", \
            "-52.3244, -52.8084, -54.3807, -58.5491, -68.4434, -85.1971, -95.0908, -105.551", \
            "-58.3689, -58.8529, -60.4252, -64.5936, -74.4878, -91.2415, -101.097, -111.471", \
            "-67.9705, -68.4545, -70.0268, -74.1952, -84.0895, -100.501, -110.409, -120.731", \
            "-81.5833, -82.0673, -83.6396, -87.808, -97.6126, -113.775, -123.548, -133.754", \
            "-100.909, -101.393, -102.966, -107.134, -116.616, -132.278, -141.857, -152.008" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-35.7333, -35.1781, -34.6229, -33.6589, -32.1474, -30.0882, -26.3711", \
            "-36.7333, -36.1781, -35.6229, -34.6589, -33.1474, -31.0882, -27.6127", \
            "-38.8473, -38.2922, -37.737, -36.773, -35.2614, -33.2023, -29.566", \
            "-42.8341, -42.1539, -41.5987, -40.6348, -39.1232, -37.064, -33.4278", \
            "-50.0535, -49.3733, -48.8182, -47.8542, -46.1307, -44.0716, -40.4353", \
            "-60.1656, -59.4854, -58.9302, -57.7511, -55.7926, -53.5962, -49.9599", \
            "-74.0176, -73.3375, -72.6019, -71.2291, -68.9215, -66.3277, -62.9052" \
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
