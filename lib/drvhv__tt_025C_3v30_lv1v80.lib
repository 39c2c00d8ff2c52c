library (drvhv__tt_025C_3v30_lv1v80) {
  /* DRVHV_SKY130A: sky130 g5v0d10v5 cells, characterised by driverows (ngspice 45 on
     Magic-extracted netlists with parasitic caps), tt models, 25 C, 3.3 V. */
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;
  voltage_map (VPWR, 3.3);
  voltage_map (LVPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 3.3);
  voltage_map (VNB, 0);
  operating_conditions (tt_025C_3v30_lv1v80) { process : 1; temperature : 25; voltage : 3.3; tree_type : balanced_tree; }
  default_operating_conditions : tt_025C_3v30_lv1v80;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : 3.2;
  lu_table_template (drvhv_constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.1, 0.4, 1.6");
    index_2 ("0.1, 0.4, 1.6");
  }
  power_lut_template (drvhv_power_7) {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
  }
  lu_table_template (drvhv_7x7_x1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
    index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
  }
  power_lut_template (drvhv_power_7x7_x1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
    index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
  }
  lu_table_template (drvhv_7x7_x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
    index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
  }
  power_lut_template (drvhv_power_7x7_x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
    index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
  }
  cell (drvhv_lsdn_1) {
    area : 39.7824;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    cell_leakage_power : 0.04361;
    leakage_power () { when : "!A"; value : 0.02247; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0.02064; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 0.01091; related_pg_pin : VPWR; }
    leakage_power () { when : "A"; value : 0.0332; related_pg_pin : LVPWR; }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : "VPWR"; }
    pg_pin (LVPWR) { pg_type : primary_power; voltage_name : "LVPWR"; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : "VGND"; }
    pg_pin (VPB) { pg_type : nwell; physical_connection : device_layer; voltage_name : "VPB"; }
    pg_pin (VNB) { pg_type : pwell; physical_connection : device_layer; voltage_name : "VNB"; }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : LVPWR;
      related_ground_pin : VGND;
      output_voltage_range (1.62, 1.98);
      max_capacitance : 0.16;
      max_transition : 3.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.07255, 0.07623, 0.08321, 0.09799, 0.1277, 0.194, 0.3399", \
          "0.08466, 0.09033, 0.09838, 0.1131, 0.1433, 0.2096, 0.355", \
          "0.1214, 0.1268, 0.1348, 0.15, 0.1788, 0.2441, 0.3874", \
          "0.1687, 0.1763, 0.1888, 0.2117, 0.2524, 0.322, 0.4579", \
          "0.2345, 0.2474, 0.2676, 0.3029, 0.3634, 0.4624, 0.618", \
          "0.3401, 0.36, 0.3906, 0.4448, 0.5345, 0.6752, 0.8899", \
          "0.5156, 0.5511, 0.6021, 0.6856, 0.815, 1.011, 1.307");
        }

        rise_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.09598, 0.1038, 0.1159, 0.1446, 0.2155, 0.3722, 0.7102", \
          "0.0941, 0.0996, 0.1119, 0.1407, 0.2101, 0.3705, 0.7101", \
          "0.1013, 0.1067, 0.121, 0.1504, 0.2176, 0.3716, 0.71", \
          "0.1524, 0.1635, 0.1803, 0.2089, 0.2675, 0.4095, 0.7266", \
          "0.2907, 0.3102, 0.3352, 0.3748, 0.4376, 0.5509, 0.8266", \
          "0.6193, 0.6498, 0.6846, 0.7368, 0.8159, 0.9416, 1.151", \
          "1.305, 1.357, 1.413, 1.488, 1.594, 1.752, 1.986");
        }

        cell_fall (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.08725, 0.1005, 0.1163, 0.142, 0.1866, 0.2713, 0.4394", \
          "0.1038, 0.1168, 0.1326, 0.1585, 0.2033, 0.2881, 0.456", \
          "0.1277, 0.1416, 0.1591, 0.1869, 0.2329, 0.3179, 0.4859", \
          "0.1612, 0.1773, 0.1968, 0.2263, 0.2743, 0.3613, 0.5298", \
          "0.2082, 0.2277, 0.2512, 0.2852, 0.3368, 0.4253, 0.595", \
          "0.2726, 0.2978, 0.3273, 0.3695, 0.4297, 0.525, 0.6979", \
          "0.3627, 0.3953, 0.4341, 0.4887, 0.5643, 0.6735, 0.8587");
        }

        fall_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.1222, 0.1074, 0.06343, 0.08905, 0.1471, 0.2705, 0.5241", \
          "0.1464, 0.05411, 0.06382, 0.08961, 0.1475, 0.2707, 0.5242", \
          "0.1762, 0.05816, 0.06792, 0.09271, 0.1495, 0.2713, 0.5241", \
          "0.06369, 0.06567, 0.0746, 0.09874, 0.1548, 0.2748, 0.5255", \
          "0.07297, 0.07723, 0.0889, 0.1118, 0.1627, 0.2788, 0.5281", \
          "0.09284, 0.09989, 0.1121, 0.1356, 0.1846, 0.2938, 0.5349", \
          "0.1257, 0.1324, 0.1469, 0.1744, 0.2235, 0.3276, 0.5626");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.02945, 0.02727, 0.02411, 0.01912, 0.0125, 0.00541, -0.0007033", \
          "0.02793, 0.02587, 0.02293, 0.01832, 0.01203, 0.005014, -0.001267", \
          "0.03167, 0.02995, 0.0274, 0.0232, 0.01713, 0.009864, 0.002869", \
          "0.04505, 0.04359, 0.0414, 0.03767, 0.03183, 0.02404, 0.01565", \
          "0.07917, 0.07788, 0.07589, 0.07237, 0.06655, 0.05787, 0.04711", \
          "0.1521, 0.1509, 0.149, 0.1456, 0.1396, 0.13, 0.1163", \
          "0.2994, 0.2982, 0.2964, 0.293, 0.2869, 0.2764, 0.2599");
        }

        fall_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.1064, 0.1067, 0.1069, 0.1071, 0.1072, 0.1073, 0.1073", \
          "0.1059, 0.1062, 0.1063, 0.1064, 0.1065, 0.1065, 0.1066", \
          "0.1094, 0.1095, 0.1097, 0.1099, 0.11, 0.1101, 0.1101", \
          "0.1184, 0.1185, 0.1186, 0.1187, 0.1187, 0.1187, 0.1187", \
          "0.14, 0.1399, 0.1396, 0.1396, 0.1396, 0.1396, 0.1396", \
          "0.1954, 0.1934, 0.191, 0.1877, 0.1852, 0.1849, 0.1849", \
          "0.322, 0.3187, 0.3141, 0.3069, 0.2961, 0.283, 0.279");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (3, 5.5);
      capacitance : 0.009579;
    }
  }
  cell (drvhv_lsdn_4) {
    area : 90.9312;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    cell_leakage_power : 0.1341;
    leakage_power () { when : "!A"; value : 0.06675; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0.04815; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 0.06675; related_pg_pin : VPWR; }
    leakage_power () { when : "A"; value : 0.08663; related_pg_pin : LVPWR; }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : "VPWR"; }
    pg_pin (LVPWR) { pg_type : primary_power; voltage_name : "LVPWR"; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : "VGND"; }
    pg_pin (VPB) { pg_type : nwell; physical_connection : device_layer; voltage_name : "VPB"; }
    pg_pin (VNB) { pg_type : pwell; physical_connection : device_layer; voltage_name : "VNB"; }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : LVPWR;
      related_ground_pin : VGND;
      output_voltage_range (1.62, 1.98);
      max_capacitance : 0.64;
      max_transition : 3.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.2404, 0.2554, 0.2766, 0.3131, 0.3807, 0.5121, 0.7759", \
          "0.2523, 0.2678, 0.289, 0.3257, 0.3928, 0.5246, 0.7883", \
          "0.2798, 0.2948, 0.3158, 0.3526, 0.4198, 0.5515, 0.8152", \
          "0.3245, 0.3394, 0.3606, 0.3974, 0.4644, 0.5962, 0.8599", \
          "0.3785, 0.3942, 0.4156, 0.4525, 0.5198, 0.6513, 0.915", \
          "0.4451, 0.4607, 0.4826, 0.52, 0.5882, 0.7197, 0.9829", \
          "0.518, 0.5332, 0.5545, 0.5916, 0.6597, 0.792, 1.055");
        }

        rise_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.06259, 0.08036, 0.1095, 0.1735, 0.3126, 0.6039, 1.196", \
          "0.06329, 0.07907, 0.1094, 0.1737, 0.3128, 0.604, 1.196", \
          "0.06264, 0.0801, 0.1099, 0.174, 0.3128, 0.604, 1.196", \
          "0.06571, 0.0834, 0.1123, 0.1757, 0.3138, 0.6043, 1.196", \
          "0.07177, 0.08815, 0.1172, 0.1796, 0.3163, 0.6054, 1.196", \
          "0.08013, 0.09572, 0.1249, 0.1869, 0.3211, 0.6075, 1.197", \
          "0.09545, 0.1092, 0.1367, 0.1978, 0.33, 0.6132, 1.199");
        }

        cell_fall (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.1493, 0.1605, 0.1765, 0.2067, 0.2694, 0.3867, 0.6112", \
          "0.1658, 0.177, 0.193, 0.2235, 0.2862, 0.4035, 0.6281", \
          "0.2003, 0.211, 0.2269, 0.2574, 0.3205, 0.4377, 0.6624", \
          "0.2529, 0.2641, 0.2808, 0.3133, 0.3787, 0.4967, 0.7213", \
          "0.3285, 0.3399, 0.3575, 0.3926, 0.4627, 0.5848, 0.811", \
          "0.4408, 0.4525, 0.4714, 0.5099, 0.5891, 0.7183, 0.9463", \
          "0.6061, 0.6182, 0.6379, 0.6789, 0.7728, 0.9225, 1.161");
        }

        fall_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.06585, 0.06688, 0.07642, 0.1141, 0.1987, 0.3626, 0.6953", \
          "0.06511, 0.06697, 0.07575, 0.1143, 0.1987, 0.3624, 0.6953", \
          "0.06648, 0.0683, 0.07775, 0.1155, 0.1989, 0.3627, 0.6952", \
          "0.08007, 0.07979, 0.0865, 0.1232, 0.2047, 0.3645, 0.6955", \
          "0.09866, 0.09611, 0.1007, 0.1368, 0.217, 0.373, 0.6988", \
          "0.13, 0.1268, 0.1288, 0.1632, 0.2419, 0.3886, 0.705", \
          "0.1807, 0.1761, 0.1745, 0.2051, 0.2919, 0.4316, 0.727");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.1499, 0.152, 0.1547, 0.1583, 0.1617, 0.1642, 0.1656", \
          "0.148, 0.1499, 0.1524, 0.1557, 0.159, 0.1615, 0.163", \
          "0.1493, 0.1509, 0.153, 0.156, 0.1593, 0.162, 0.1638", \
          "0.1633, 0.164, 0.1654, 0.1678, 0.1709, 0.1739, 0.1762", \
          "0.2035, 0.2042, 0.2052, 0.207, 0.2096, 0.2125, 0.2152", \
          "0.2976, 0.2972, 0.2973, 0.2982, 0.3001, 0.3026, 0.3053", \
          "0.5078, 0.505, 0.5024, 0.5004, 0.4998, 0.5007, 0.5025");
        }

        fall_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.3853, 0.3667, 0.3493, 0.3404, 0.3378, 0.3369, 0.3366", \
          "0.383, 0.3645, 0.3468, 0.3383, 0.3356, 0.3347, 0.3343", \
          "0.3859, 0.3672, 0.3494, 0.3406, 0.338, 0.3373, 0.3371", \
          "0.4077, 0.387, 0.367, 0.3566, 0.3535, 0.3525, 0.3522", \
          "0.459, 0.4362, 0.4129, 0.3995, 0.3948, 0.3933, 0.3928", \
          "0.5725, 0.5472, 0.5181, 0.4978, 0.4899, 0.4872, 0.4862", \
          "0.8061, 0.7788, 0.7429, 0.7106, 0.6952, 0.6893, 0.6872");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (3, 5.5);
      capacitance : 0.01088;
    }
  }
  cell (drvhv_lsup_1) {
    area : 56.8320;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 0.1009;
    leakage_power () { when : "!A"; value : 0.1002; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 0.1016; related_pg_pin : VPWR; }
    leakage_power () { when : "A"; value : 0; related_pg_pin : LVPWR; }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : "VPWR"; }
    pg_pin (LVPWR) { pg_type : primary_power; voltage_name : "LVPWR"; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : "VGND"; }
    pg_pin (VPB) { pg_type : nwell; physical_connection : device_layer; voltage_name : "VPB"; }
    pg_pin (VNB) { pg_type : pwell; physical_connection : device_layer; voltage_name : "VNB"; }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      output_voltage_range (3, 5.5);
      max_capacitance : 0.16;
      max_transition : 3.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.2593, 0.2903, 0.3349, 0.418, 0.5817, 0.9068, 1.554", \
          "0.2808, 0.3118, 0.3564, 0.4395, 0.6031, 0.9283, 1.576", \
          "0.3267, 0.3577, 0.4023, 0.4853, 0.6487, 0.9737, 1.621", \
          "0.4264, 0.457, 0.5012, 0.5835, 0.7458, 1.07, 1.717", \
          "0.62, 0.6516, 0.6955, 0.7758, 0.9354, 1.257, 1.903", \
          "0.94, 0.9735, 1.02, 1.101, 1.257, 1.575, 2.217", \
          "1.468, 1.502, 1.552, 1.635, 1.789, 2.103, 2.741");
        }

        rise_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.08062, 0.1116, 0.1634, 0.2723, 0.5018, 0.9689, 1.906", \
          "0.08059, 0.1115, 0.1634, 0.2723, 0.5018, 0.9689, 1.906", \
          "0.08056, 0.1113, 0.1632, 0.2724, 0.5018, 0.9689, 1.906", \
          "0.07969, 0.1112, 0.163, 0.2724, 0.5019, 0.9689, 1.906", \
          "0.08663, 0.118, 0.1674, 0.2739, 0.502, 0.9688, 1.906", \
          "0.09893, 0.1317, 0.1804, 0.2817, 0.5043, 0.9694, 1.906", \
          "0.1087, 0.1442, 0.1949, 0.2934, 0.509, 0.9706, 1.907");
        }

        cell_fall (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.4114, 0.4332, 0.462, 0.5072, 0.5776, 0.691, 0.8885", \
          "0.4351, 0.4569, 0.4857, 0.5309, 0.6012, 0.7147, 0.9121", \
          "0.4885, 0.5104, 0.5394, 0.5844, 0.6548, 0.7682, 0.9657", \
          "0.6016, 0.6236, 0.6522, 0.6973, 0.7677, 0.8811, 1.079", \
          "0.8231, 0.8449, 0.8739, 0.919, 0.9893, 1.103, 1.3", \
          "1.239, 1.262, 1.291, 1.337, 1.408, 1.523, 1.72", \
          "1.993, 2.016, 2.047, 2.094, 2.168, 2.285, 2.485");
        }

        fall_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.07105, 0.08379, 0.1024, 0.1343, 0.1924, 0.3025, 0.5268", \
          "0.07111, 0.08357, 0.1021, 0.1342, 0.1924, 0.3025, 0.5268", \
          "0.07149, 0.08461, 0.1028, 0.1347, 0.1926, 0.3022, 0.5268", \
          "0.07108, 0.08404, 0.1026, 0.1343, 0.1925, 0.3025, 0.5268", \
          "0.07088, 0.08424, 0.1023, 0.1348, 0.1926, 0.3024, 0.5268", \
          "0.07508, 0.08896, 0.1065, 0.1385, 0.1956, 0.3043, 0.5276", \
          "0.08169, 0.09447, 0.1132, 0.1453, 0.2023, 0.3111, 0.5333");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.1313, 0.1304, 0.1298, 0.1298, 0.1311, 0.1332, 0.1351", \
          "0.1304, 0.1296, 0.1289, 0.129, 0.1302, 0.1323, 0.1343", \
          "0.1315, 0.1306, 0.13, 0.13, 0.131, 0.133, 0.1351", \
          "0.1399, 0.139, 0.1382, 0.1377, 0.138, 0.1394, 0.1414", \
          "0.1641, 0.1622, 0.1607, 0.1589, 0.1574, 0.157, 0.1579", \
          "0.2044, 0.2019, 0.1993, 0.1962, 0.1927, 0.1898, 0.1885", \
          "0.2676, 0.2642, 0.2609, 0.2566, 0.2514, 0.246, 0.2416");
        }

        fall_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.3029, 0.299, 0.2954, 0.2923, 0.2907, 0.2895, 0.2887", \
          "0.3018, 0.2981, 0.2942, 0.2911, 0.2895, 0.2884, 0.2875", \
          "0.3046, 0.3005, 0.2969, 0.2937, 0.292, 0.2909, 0.2901", \
          "0.3173, 0.3133, 0.3096, 0.3064, 0.3047, 0.3036, 0.3028", \
          "0.3462, 0.3423, 0.3383, 0.3351, 0.3335, 0.3326, 0.3318", \
          "0.4008, 0.3964, 0.392, 0.3882, 0.3861, 0.385, 0.3841", \
          "0.4924, 0.4876, 0.4824, 0.4775, 0.4747, 0.4733, 0.4724");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : LVPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (1.62, 1.98);
      capacitance : 0.05616;
      rise_capacitance : 0.01544;
      fall_capacitance : 0.05616;
    }
  }
  cell (drvhv_lsup_4) {
    area : 65.3568;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 0.1353;
    leakage_power () { when : "!A"; value : 0.122; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 0.1486; related_pg_pin : VPWR; }
    leakage_power () { when : "A"; value : 0; related_pg_pin : LVPWR; }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : "VPWR"; }
    pg_pin (LVPWR) { pg_type : primary_power; voltage_name : "LVPWR"; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : "VGND"; }
    pg_pin (VPB) { pg_type : nwell; physical_connection : device_layer; voltage_name : "VPB"; }
    pg_pin (VNB) { pg_type : pwell; physical_connection : device_layer; voltage_name : "VNB"; }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      output_voltage_range (3, 5.5);
      max_capacitance : 0.64;
      max_transition : 3.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.3606, 0.4043, 0.4649, 0.5722, 0.7828, 1.205, 2.05", \
          "0.3822, 0.4258, 0.4864, 0.5937, 0.8043, 1.226, 2.071", \
          "0.4268, 0.4705, 0.5311, 0.6384, 0.8489, 1.271, 2.116", \
          "0.5224, 0.566, 0.6265, 0.7336, 0.9438, 1.366, 2.211", \
          "0.724, 0.7669, 0.8263, 0.932, 1.14, 1.561, 2.405", \
          "1.084, 1.128, 1.19, 1.295, 1.5, 1.916, 2.757", \
          "1.664, 1.709, 1.775, 1.885, 2.087, 2.497, 3.334");
        }

        rise_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.1006, 0.1442, 0.2089, 0.3452, 0.64, 1.247, 2.465", \
          "0.1006, 0.1442, 0.2089, 0.3452, 0.64, 1.247, 2.465", \
          "0.1002, 0.1443, 0.2089, 0.3452, 0.64, 1.247, 2.465", \
          "0.1014, 0.1444, 0.2089, 0.345, 0.64, 1.247, 2.465", \
          "0.1007, 0.1439, 0.2089, 0.3453, 0.6401, 1.247, 2.465", \
          "0.1184, 0.1616, 0.2242, 0.354, 0.6419, 1.247, 2.465", \
          "0.139, 0.1821, 0.2482, 0.3738, 0.6503, 1.248, 2.465");
        }

        cell_fall (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.5894, 0.6286, 0.6803, 0.7622, 0.8925, 1.107, 1.493", \
          "0.6139, 0.6531, 0.7047, 0.7865, 0.9169, 1.132, 1.517", \
          "0.667, 0.7062, 0.758, 0.8398, 0.9701, 1.185, 1.57", \
          "0.7787, 0.8178, 0.8695, 0.9513, 1.082, 1.297, 1.682", \
          "0.9985, 1.038, 1.089, 1.171, 1.301, 1.516, 1.902", \
          "1.422, 1.461, 1.513, 1.594, 1.725, 1.94, 2.325", \
          "2.202, 2.242, 2.295, 2.379, 2.512, 2.73, 3.116");
        }

        fall_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.1268, 0.1518, 0.1864, 0.2473, 0.36, 0.5788, 1.034", \
          "0.1266, 0.1518, 0.1864, 0.2473, 0.36, 0.5788, 1.034", \
          "0.1263, 0.1516, 0.1862, 0.2474, 0.36, 0.5786, 1.034", \
          "0.1268, 0.1516, 0.1863, 0.2473, 0.3601, 0.5787, 1.034", \
          "0.1265, 0.1517, 0.1864, 0.2473, 0.3599, 0.5788, 1.034", \
          "0.1273, 0.1527, 0.1872, 0.2481, 0.3605, 0.5791, 1.034", \
          "0.1387, 0.1649, 0.1989, 0.2594, 0.3704, 0.5861, 1.037");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.2509, 0.2427, 0.237, 0.2332, 0.2326, 0.2345, 0.2367", \
          "0.25, 0.242, 0.2362, 0.2323, 0.2318, 0.2337, 0.2359", \
          "0.2504, 0.2422, 0.2366, 0.2327, 0.232, 0.2339, 0.2362", \
          "0.2558, 0.2478, 0.242, 0.2377, 0.2363, 0.2379, 0.2405", \
          "0.2845, 0.2757, 0.2682, 0.261, 0.2561, 0.2547, 0.256", \
          "0.3528, 0.3389, 0.3272, 0.3142, 0.3019, 0.2934, 0.2896", \
          "0.4546, 0.4345, 0.4183, 0.3999, 0.38, 0.362, 0.3498");
        }

        fall_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.5056, 0.4821, 0.458, 0.4371, 0.4257, 0.4189, 0.4145", \
          "0.5053, 0.4816, 0.4575, 0.4366, 0.4252, 0.4184, 0.414", \
          "0.5077, 0.4841, 0.46, 0.4391, 0.4277, 0.4209, 0.4165", \
          "0.5199, 0.4963, 0.4721, 0.4512, 0.4398, 0.433, 0.4287", \
          "0.5486, 0.5249, 0.5007, 0.4797, 0.4683, 0.4617, 0.4573", \
          "0.6054, 0.5814, 0.5567, 0.535, 0.5231, 0.5164, 0.5121", \
          "0.7163, 0.6902, 0.6624, 0.6364, 0.6214, 0.6128, 0.6075");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : LVPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (1.62, 1.98);
      capacitance : 0.06235;
      rise_capacitance : 0.01545;
      fall_capacitance : 0.06235;
    }
  }
}
