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
            "59.2604, 59.3854, 60.113, 63.251, 72.1912, 91.0237, 103.371, 117.248", \
            "60.7604, 60.9918, 61.7194, 64.8575, 73.7976, 92.6301, 104.916, 118.855", \
            "63.8301, 64.0615, 64.7892, 67.9272, 76.8673, 95.6998, 107.992, 121.817", \
            "69.7351, 69.9665, 70.6941, 73.7038, 82.7237, 101.406, 113.744, 127.648", \
            "78.6427, 78.8741, 79.6018, 82.7063, 91.7262, 110.145, 122.432, 136.167", \
            "91.3794, 91.6109, 92.3385, 95.443, 104.254, 122.425, 134.838, 148.307", \
            "109.228, 109.46, 110.187, 113.292, 121.94, 139.571, 151.751, 165.224" \
          );
        }
        fall_constraint (constraint_template_8x7_b060c235) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "51.651, 50.2991, 48.6092, 46.9193, 44.3363, 42.2124, 40.2093", \
            "52.5081, 51.1562, 49.4662, 47.7763, 45.1934, 43.0694, 41.0664", \
            "54.7266, 53.3747, 51.6848, 49.9949, 47.4119, 45.2879, 43.2849", \
            "59.7545, 58.4026, 56.7127, 55.0227, 52.4398, 50.3158, 48.4378", \
            "69.4339, 68.082, 66.3921, 64.7021, 61.8734, 59.7494, 57.6934", \
            "83.1018, 81.7499, 79.8781, 77.9623, 75.1336, 72.3885, 70.0327", \
            "91.8594, 90.2576, 88.5404, 86.4839, 83.2743, 80.1621, 77.6981", \
            "101.679, 100.153, 98.281, 96.0717, 92.6798, 89.0548, 86.4791" \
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
            "-46.786, -47.4459, -49.0657, -53.1297, -63.1635, -79.9289, -89.8306, -100.301", \
            "-48.4839, -48.9839, -50.6036, -54.6677, -64.7015, -81.4669, -91.3686, -101.839", \
            "-51.5799, -52.0798, -53.6996, -57.7636, -67.7974, -84.5628, -94.4266, -104.81", \
            "-57.4172, -57.9172, -59.5369, -63.7932, -73.7021, -90.2174, -100.155, -110.464", \
            "-66.3704, -66.8704, -68.4902, -72.7464, -82.5303, -98.9206, -108.828, -119.168", \
            "-78.8639, -79.3639, -80.9837, -85.2399, -95.0238, -111.164, -120.937, -131.161", \
            "-96.8079, -97.3078, -98.8026, -103.059, -112.343, -128.108, -137.717, -147.855" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-34.4813, -33.9089, -33.3366, -32.2594, -30.6773, -28.447, -24.657", \
            "-35.2753, -34.7029, -34.1306, -33.2354, -31.6533, -29.423, -25.508", \
            "-37.6572, -37.0849, -36.5126, -35.4598, -33.8777, -31.6474, -27.7324", \
            "-42.6489, -42.0766, -41.5043, -40.4515, -38.8694, -36.6391, -32.7241", \
            "-52.1868, -51.6145, -50.9163, -49.8635, -47.9228, -45.6925, -42.0407", \
            "-64.93, -64.3577, -63.5345, -62.2826, -60.2038, -57.8485, -54.1967", \
            "-81.7277, -81.1554, -80.2072, -78.759, -76.3543, -73.5763, -69.9245" \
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
            "59.8, 60.1002, 60.8085, 63.9121, 72.8883, 91.5519, 103.954, 117.831", \
            "61.4322, 61.7324, 62.4408, 65.5444, 74.5205, 93.1841, 105.535, 119.463", \
            "64.6947, 64.9949, 65.5148, 68.6184, 77.5945, 96.3831, 108.686, 122.662", \
            "70.7761, 71.0763, 71.5961, 74.6997, 83.6759, 102.464, 114.678, 128.503", \
            "80.2548, 80.555, 81.1998, 84.3034, 93.2796, 111.709, 124.002, 137.747", \
            "93.9662, 94.2664, 94.9113, 98.0149, 106.848, 125.023, 137.252, 151.061", \
            "113.302, 113.602, 114.247, 117.351, 126.184, 143.785, 155.945, 169.399" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "52.2007, 50.7782, 49.1235, 47.4064, 44.9567, 42.8413, 40.8824", \
            "53.295, 51.9975, 50.3428, 48.6257, 45.9331, 44.0128, 41.8733", \
            "55.3003, 54.0028, 52.3482, 50.6311, 47.9384, 46.0181, 43.8787", \
            "59.3736, 58.0761, 56.17, 54.453, 51.8853, 49.965, 47.8255", \
            "66.6691, 65.3716, 63.5905, 61.8734, 59.3058, 56.9662, 54.8268", \
            "77.4759, 76.1784, 74.3973, 72.4155, 69.6338, 66.878, 64.7386", \
            "92.8064, 91.3285, 89.5475, 87.3815, 84.0744, 80.6109, 77.985" \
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
            "-58.3689, -58.8528, -60.4252, -64.5936, -74.4878, -91.2415, -101.097, -111.471", \
            "-67.9705, -68.4545, -70.0268, -74.1952, -84.0895, -100.501, -110.409, -120.731", \
            "-81.5833, -82.0673, -83.6396, -87.808, -97.6125, -113.774, -123.548, -133.754", \
            "-101, -101.484, -103.057, -107.225, -116.53, -132.316, -141.926, -152.046" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-35.102, -34.5212, -33.9404, -32.8882, -31.3646, -29.0507, -25.2281", \
            "-36.102, -35.5212, -34.9404, -33.8882, -32.3646, -30.0507, -26.2281", \
            "-38.2007, -37.6199, -37.0391, -35.9869, -34.3384, -32.0245, -28.2018", \
            "-42.1929, -41.6121, -41.0313, -39.9791, -38.3306, -36.0166, -32.194", \
            "-49.383, -48.8022, -48.2214, -47.0442, -45.2506, -42.9367, -39.3548", \
            "-59.4449, -58.8641, -58.1174, -56.9402, -54.8156, -52.5017, -48.7948", \
            "-73.1752, -72.5944, -71.7227, -70.3275, -67.9828, -65.2301, -61.5232" \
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
