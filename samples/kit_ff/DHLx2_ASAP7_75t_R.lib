/* apcorner_kit_ff_DHLx2_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner kit_ff */
library (apcorner_kit_ff_DHLx2_ASAP7_75t_R) {
  comment : "apcorner 0.1.0: ASAP7 sequential cells at kit_ff (FF, 0.77 V, 0 C)";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.77);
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
  nom_temperature : 0;
  nom_voltage : 0.77;
  operating_conditions (PVT_0P77V_0C_FF) {
    process : 1;
    temperature : 0;
    voltage : 0.77;
  }
  default_operating_conditions : PVT_0P77V_0C_FF;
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
      capacitance : 0.510652;
      rise_capacitance : 0.510652;
      fall_capacitance : 0.509529;
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.604909;
      rise_capacitance : 0.6037;
      fall_capacitance : 0.604909;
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
            "27.3362, 29.0506, 31.872, 36.628, 44.9889, 60.6968, 91.8727", \
            "28.6807, 30.3938, 33.2165, 37.974, 46.3325, 62.106, 93.3359", \
            "31.3098, 33.0213, 35.8432, 40.6032, 48.9633, 64.748, 95.9592", \
            "35.3897, 37.1034, 39.9271, 44.6855, 53.0461, 68.8349, 99.9989", \
            "40.9537, 42.6666, 45.4879, 50.2486, 58.6059, 74.3754, 105.505", \
            "48.1794, 49.8932, 52.7176, 57.4791, 65.8409, 81.5998, 112.743", \
            "57.0433, 58.7503, 61.5691, 66.332, 74.6936, 90.4484, 121.547" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.32175, 9.61759, 14.0111, 22.4281, 39.239, 73.4763, 142.839", \
            "7.32135, 9.62076, 14.0357, 22.4281, 39.2498, 73.4783, 142.836", \
            "7.27523, 9.63392, 14.033, 22.4329, 39.244, 73.4657, 142.841", \
            "7.32178, 9.61957, 14.0299, 22.4266, 39.2481, 73.4708, 142.836", \
            "7.26835, 9.63372, 14.009, 22.4208, 39.2369, 73.4784, 142.835", \
            "7.30018, 9.60211, 13.9948, 22.4195, 39.2479, 73.4645, 142.849", \
            "7.24198, 9.58147, 13.96, 22.3999, 39.2386, 73.4746, 142.859" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "26.2565, 28.0436, 30.9261, 35.5604, 43.3993, 57.591, 85.3113", \
            "27.6093, 29.3934, 32.2754, 36.9107, 44.7494, 58.9757, 86.6156", \
            "30.2186, 32.006, 34.8841, 39.5183, 47.3578, 61.5881, 89.2206", \
            "34.4785, 36.2579, 39.1357, 43.7699, 51.6113, 65.8646, 93.6368", \
            "40.4806, 42.2642, 45.146, 49.7856, 57.6391, 71.888, 99.6438", \
            "48.7291, 50.528, 53.4168, 58.0644, 65.9266, 80.1799, 107.924", \
            "59.5811, 61.4103, 64.3379, 69.0216, 76.9165, 91.1815, 118.91" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.51482, 9.51932, 13.2165, 20.2712, 34.1011, 62.229, 119.518", \
            "7.51412, 9.54244, 13.232, 20.2647, 34.1092, 62.2112, 119.535", \
            "7.51494, 9.53841, 13.2522, 20.2799, 34.0932, 62.2101, 119.523", \
            "7.52806, 9.55658, 13.2603, 20.2787, 34.098, 62.2146, 119.511", \
            "7.6169, 9.65648, 13.3434, 20.3549, 34.1627, 62.2396, 119.505", \
            "7.78389, 9.80995, 13.5034, 20.4802, 34.2424, 62.297, 119.529", \
            "8.32361, 10.3124, 13.9145, 20.8143, 34.4657, 62.4294, 119.584" \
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
            "17.0505, 18.7715, 21.6113, 26.3989, 34.772, 50.4584, 81.5347", \
            "17.9891, 19.7074, 22.5492, 27.3369, 35.7075, 51.4744, 82.4381", \
            "19.7458, 21.4638, 24.2999, 29.0827, 37.4604, 53.2304, 84.3393", \
            "23.0122, 24.7625, 27.6321, 32.4375, 40.8297, 56.6053, 87.6957", \
            "28.0525, 29.8906, 32.8621, 37.7784, 46.2658, 62.1116, 93.2205", \
            "35.0587, 37.0811, 40.2701, 45.3821, 53.9819, 69.8641, 101.032", \
            "43.9428, 46.3, 49.9439, 55.5087, 64.3936, 80.3685, 111.508" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.29235, 9.66195, 14.0207, 22.4182, 39.2344, 73.4648, 142.811", \
            "7.27774, 9.6479, 14.0425, 22.4244, 39.2295, 73.4646, 142.83", \
            "7.33978, 9.64665, 14.0358, 22.4292, 39.242, 73.4569, 142.831", \
            "7.65878, 9.98851, 14.2958, 22.6203, 39.3461, 73.5059, 142.855", \
            "8.39443, 10.7027, 15.054, 23.2667, 39.8332, 73.8298, 143.013", \
            "9.89394, 12.2801, 16.5243, 24.5012, 40.7214, 74.3933, 143.329", \
            "12.4893, 15.061, 19.3817, 27.0612, 42.6472, 75.5641, 143.918" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.8126, 21.5955, 24.4697, 29.1218, 36.9659, 51.1367, 78.8469", \
            "20.8537, 22.6332, 25.5073, 30.1597, 37.9929, 52.2383, 79.8531", \
            "22.8335, 24.6108, 27.4827, 32.1338, 39.9704, 54.2305, 82.0079", \
            "26.7363, 28.5235, 31.3959, 36.0521, 43.8999, 58.1642, 85.8936", \
            "33.0175, 34.9151, 37.9373, 42.7538, 50.7317, 65.0663, 92.8389", \
            "42.5172, 44.5969, 47.8691, 52.9672, 61.1739, 75.6483, 103.5", \
            "56.6464, 59.0113, 62.7094, 68.31, 76.9265, 91.6212, 119.502" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.48298, 9.50705, 13.253, 20.2776, 34.0931, 62.2297, 119.482", \
            "7.48558, 9.50307, 13.2542, 20.274, 34.094, 62.2291, 119.468", \
            "7.47524, 9.51268, 13.24, 20.2732, 34.1042, 62.2302, 119.464", \
            "7.68099, 9.69348, 13.4032, 20.3925, 34.1737, 62.2602, 119.486", \
            "8.56538, 10.6082, 14.3116, 21.2053, 34.7748, 62.6454, 119.727", \
            "10.1286, 12.2125, 15.8922, 22.6836, 35.9997, 63.5136, 120.181", \
            "12.61, 14.7975, 18.6456, 25.2916, 38.1621, 64.9854, 121.037" \
          );
        }
      }
    }
  }
}
