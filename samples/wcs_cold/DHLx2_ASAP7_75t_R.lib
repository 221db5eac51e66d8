/* apcorner_wcs_cold_DHLx2_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner wcs_cold */
library (apcorner_wcs_cold_DHLx2_ASAP7_75t_R) {
  comment : "apcorner 0.1.0: ASAP7 sequential cells at wcs_cold (SS, 0.63 V, -40 C)";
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
  nom_temperature : -40;
  nom_voltage : 0.63;
  operating_conditions (PVT_0P63V_M40C_SS) {
    process : 1;
    temperature : -40;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_M40C_SS;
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
      capacitance : 0.434649;
      rise_capacitance : 0.434649;
      fall_capacitance : 0.433737;
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.478432;
      rise_capacitance : 0.476544;
      fall_capacitance : 0.478432;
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
            "54.0404, 57.4013, 63.0191, 72.6373, 89.8597, 122.998, 188.846", \
            "55.7984, 59.1596, 64.776, 74.3956, 91.6198, 124.819, 190.724", \
            "59.3538, 62.7146, 68.332, 77.95, 95.1762, 128.402, 194.375", \
            "66.5713, 69.9324, 75.5493, 85.1691, 102.394, 135.644, 201.732", \
            "79.9357, 83.2969, 88.9169, 98.5379, 115.763, 149.027, 215.127", \
            "101.177, 104.537, 110.158, 119.783, 137.009, 170.26, 236.335", \
            "134.127, 137.493, 143.125, 152.759, 169.986, 203.229, 269.293" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.8856, 17.5661, 26.321, 43.0566, 76.618, 144.725, 282.501", \
            "12.8777, 17.5601, 26.3318, 43.051, 76.6238, 144.719, 282.505", \
            "12.8768, 17.5629, 26.3246, 43.0568, 76.6199, 144.723, 282.489", \
            "12.8742, 17.5587, 26.3313, 43.0513, 76.6189, 144.726, 282.495", \
            "12.8878, 17.566, 26.3173, 43.0537, 76.6219, 144.728, 282.494", \
            "12.8998, 17.5588, 26.3138, 43.039, 76.6137, 144.725, 282.497", \
            "12.9168, 17.5821, 26.3338, 43.0551, 76.6217, 144.728, 282.498" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "52.7167, 56.1473, 61.7148, 70.6307, 85.8098, 113.804, 168.835", \
            "54.497, 57.9292, 63.4956, 72.4121, 87.5926, 115.649, 170.734", \
            "58.0688, 61.4987, 67.0659, 75.9818, 91.164, 119.248, 174.457", \
            "65.2464, 68.6775, 74.2424, 83.1589, 98.3424, 126.438, 181.674", \
            "78.4333, 81.86, 87.4213, 96.3358, 111.522, 139.636, 194.941", \
            "100.213, 103.645, 109.211, 118.132, 133.327, 161.446, 216.742", \
            "134.821, 138.264, 143.837, 152.762, 167.978, 196.115, 251.421" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.4343, 17.3801, 24.4075, 37.4266, 62.9048, 114.712, 220.368", \
            "13.4283, 17.3887, 24.3977, 37.4239, 62.9049, 114.708, 220.361", \
            "13.4342, 17.3782, 24.4077, 37.4261, 62.9029, 114.714, 220.4", \
            "13.4283, 17.3889, 24.3982, 37.4241, 62.9048, 114.703, 220.395", \
            "13.4342, 17.3804, 24.4149, 37.4304, 62.9037, 114.706, 220.413", \
            "13.5394, 17.4931, 24.4952, 37.492, 62.9388, 114.729, 220.426", \
            "13.7254, 17.6953, 24.666, 37.6222, 63.0181, 114.778, 220.438" \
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
            "31.8814, 35.2548, 40.9091, 50.5752, 67.8188, 100.947, 166.734", \
            "33.5676, 36.9416, 42.5961, 52.2659, 69.5136, 102.712, 168.573", \
            "36.5542, 39.9269, 45.5812, 55.252, 72.5088, 105.791, 171.875", \
            "42.3036, 45.6697, 51.3151, 60.9859, 78.2494, 111.532, 177.617", \
            "53.5823, 56.962, 62.616, 72.2974, 89.5792, 122.881, 188.954", \
            "73.378, 76.9663, 82.8465, 92.7198, 110.117, 143.456, 209.573", \
            "105.642, 109.637, 115.955, 126.205, 143.806, 177.25, 243.437" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.8533, 17.5667, 26.3144, 43.0285, 76.6016, 144.69, 282.498", \
            "12.8942, 17.5722, 26.3158, 43.0167, 76.6027, 144.7, 282.495", \
            "12.8927, 17.5782, 26.3125, 43.0253, 76.6013, 144.692, 282.504", \
            "12.9031, 17.5849, 26.3305, 43.0262, 76.6055, 144.7, 282.483", \
            "13.1475, 17.7918, 26.4896, 43.1366, 76.6563, 144.71, 282.512", \
            "14.4988, 19.1379, 27.7129, 44.0951, 77.2803, 145.038, 282.625", \
            "17.3594, 21.881, 30.2344, 46.1712, 78.758, 145.895, 283.049" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "39.6602, 43.0849, 48.6409, 57.553, 72.717, 100.722, 155.763", \
            "41.381, 44.8085, 50.363, 59.2773, 74.4545, 102.511, 157.624", \
            "44.4502, 47.8763, 53.4299, 62.3445, 77.5193, 105.638, 160.911", \
            "50.3421, 53.763, 59.3112, 68.2244, 83.4031, 111.515, 166.797", \
            "62.0697, 65.4861, 71.0277, 79.9456, 95.1371, 123.266, 178.561", \
            "83.5819, 87.1759, 92.9222, 102.019, 117.3, 145.466, 200.772", \
            "118.377, 122.397, 128.678, 138.316, 154.026, 182.394, 237.748" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.3952, 17.3408, 24.3994, 37.4251, 62.9049, 114.707, 220.366", \
            "13.3799, 17.3608, 24.3964, 37.4198, 62.9074, 114.714, 220.379", \
            "13.3699, 17.3594, 24.4048, 37.4248, 62.9087, 114.704, 220.384", \
            "13.3873, 17.3571, 24.4054, 37.4341, 62.9091, 114.711, 220.407", \
            "13.4366, 17.4264, 24.467, 37.4688, 62.9317, 114.72, 220.412", \
            "14.7559, 18.6933, 25.6123, 38.3799, 63.5314, 115.021, 220.535", \
            "17.7236, 21.7087, 28.6194, 41.1344, 65.7269, 116.478, 221.281" \
          );
        }
      }
    }
  }
}
