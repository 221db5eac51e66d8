/* apcorner_typ_hot_DHLx2_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner typ_hot */
library (apcorner_typ_hot_DHLx2_ASAP7_75t_R) {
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
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  cell (DHLx2_ASAP7_75t_R) {
    area : 0.23328;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    latch (IQ,IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.47371;
      rise_capacitance : 0.47371;
      fall_capacitance : 0.472781;
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.563934;
      rise_capacitance : 0.560993;
      fall_capacitance : 0.563934;
      max_transition : 320;
    }
    pin (Q) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQ";
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "39.568, 42.3397, 46.9241, 54.6949, 68.4555, 94.5915, 146.361", \
            "40.9409, 43.7112, 48.2962, 56.0678, 69.8271, 95.9916, 147.771", \
            "43.7528, 46.5252, 51.1084, 58.8802, 72.6416, 98.8351, 150.691", \
            "48.9279, 51.6999, 56.2844, 64.0578, 77.8172, 104.027, 155.946", \
            "56.4382, 59.208, 63.793, 71.565, 85.3239, 111.512, 163.387", \
            "66.7693, 69.5389, 74.128, 81.9062, 95.6617, 121.837, 173.705", \
            "80.6423, 83.4036, 87.9875, 95.7644, 109.524, 135.694, 187.524" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.9377, 15.8043, 23.0515, 36.9554, 64.9976, 122.191, 238.065", \
            "11.958, 15.8078, 23.0589, 36.946, 65.0022, 122.181, 238.075", \
            "11.9, 15.7841, 23.0353, 36.961, 64.9977, 122.194, 238.073", \
            "11.9445, 15.7858, 23.0495, 36.9566, 64.998, 122.192, 238.078", \
            "11.9032, 15.7858, 23.0352, 36.9439, 64.9929, 122.194, 238.077", \
            "11.9418, 15.7882, 23.0449, 36.9441, 64.9944, 122.189, 238.074", \
            "11.9027, 15.7545, 23.014, 36.9144, 64.9864, 122.194, 238.055" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "38.814, 41.642, 46.2009, 53.4737, 65.5565, 87.2345, 129.368", \
            "40.1917, 43.0195, 47.5806, 54.8532, 66.9365, 88.6509, 130.76", \
            "42.9764, 45.8001, 50.3602, 57.6331, 69.7182, 91.4421, 133.57", \
            "48.009, 50.834, 55.3918, 62.6627, 74.7487, 96.4885, 138.686", \
            "55.7625, 58.5897, 63.1448, 70.4189, 82.509, 104.254, 146.459", \
            "66.758, 69.5936, 74.1613, 81.4546, 93.5658, 115.33, 157.546", \
            "82.232, 85.1079, 89.7292, 97.0781, 109.244, 131.03, 173.241" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.6274, 15.7579, 21.4459, 32.0475, 52.768, 94.928, 181.076", \
            "12.6537, 15.7406, 21.4496, 32.0374, 52.7659, 94.9349, 181.062", \
            "12.6331, 15.7653, 21.4436, 32.0554, 52.7674, 94.9247, 181.09", \
            "12.6593, 15.7456, 21.46, 32.049, 52.7649, 94.9259, 181.093", \
            "12.7857, 15.8824, 21.573, 32.1323, 52.8171, 94.9422, 181.1", \
            "13.0894, 16.1859, 21.8396, 32.3432, 52.9579, 95.0393, 181.142", \
            "13.9084, 16.9867, 22.5264, 32.902, 53.3367, 95.2679, 181.27" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "24.2116, 27.0016, 31.6246, 39.445, 53.2206, 79.3452, 131.066", \
            "25.2973, 28.0874, 32.7113, 40.5341, 54.3205, 80.5259, 132.19", \
            "27.1457, 29.9314, 34.5541, 42.3749, 56.1663, 82.3747, 134.227", \
            "30.7677, 33.5425, 38.1508, 45.9649, 59.7569, 85.9656, 137.801", \
            "36.8945, 39.7911, 44.5354, 52.4733, 66.3219, 92.5427, 144.401", \
            "45.9803, 49.106, 54.1445, 62.3684, 76.429, 102.767, 154.627", \
            "58.6933, 62.2306, 67.8564, 76.7133, 91.2368, 117.782, 169.752" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.9098, 15.7865, 23.0101, 36.9267, 64.9782, 122.174, 238.063", \
            "11.9178, 15.7875, 23.0157, 36.9276, 64.9787, 122.174, 238.062", \
            "11.9505, 15.8197, 23.0471, 36.9215, 64.9774, 122.173, 238.063", \
            "12.0895, 15.9555, 23.1562, 36.9956, 65.0153, 122.171, 238.068", \
            "13.1456, 17.0373, 24.1547, 37.7692, 65.4994, 122.415, 238.145", \
            "15.3166, 19.2437, 26.3333, 39.6732, 66.9132, 123.251, 238.557", \
            "19.2482, 23.4185, 30.5692, 43.5705, 69.9721, 125.335, 239.714" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.0332, 32.8566, 37.4252, 44.785, 56.8577, 78.5718, 120.73", \
            "31.0026, 33.8254, 38.3922, 45.7527, 57.828, 79.599, 121.718", \
            "32.7073, 35.5265, 40.0924, 47.4507, 59.5291, 81.3119, 123.574", \
            "36.1767, 38.9845, 43.5381, 50.8926, 62.9764, 84.7717, 127.055", \
            "42.571, 45.4754, 50.1462, 57.5991, 69.7354, 91.5544, 133.847", \
            "51.9871, 55.1257, 60.1463, 68.0555, 80.5937, 102.657, 145.001", \
            "65.5757, 69.0507, 74.5943, 83.1892, 96.3632, 118.848, 161.4" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.596, 15.7247, 21.5092, 32.0664, 52.7765, 94.8864, 181.031", \
            "12.5816, 15.7327, 21.5065, 32.0716, 52.7789, 94.887, 181.02", \
            "12.5837, 15.7323, 21.5116, 32.0903, 52.7917, 94.8902, 181.04", \
            "12.6218, 15.7726, 21.564, 32.1266, 52.8078, 94.9131, 181.04", \
            "13.8657, 16.9397, 22.5876, 32.9063, 53.3106, 95.153, 181.158", \
            "16.2223, 19.3891, 25.1041, 35.2876, 55.3001, 96.4997, 181.867", \
            "20.0154, 23.3235, 29.1103, 39.1816, 58.6788, 99.0551, 183.44" \
          );
        }
      }
    }
  }
}
