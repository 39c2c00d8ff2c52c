library (drvhv__tt_025C_5v00_lv1v80) {
  /* DRVHV_SKY130A: sky130 g5v0d10v5 cells, characterised by driverows (ngspice 45 on
     Magic-extracted netlists with parasitic caps), tt models, 25 C, 5.0 V. */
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
  nom_voltage : 5.0;
  voltage_map (VPWR, 5.0);
  voltage_map (LVPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 5.0);
  voltage_map (VNB, 0);
  operating_conditions (tt_025C_5v00_lv1v80) { process : 1; temperature : 25; voltage : 5.0; tree_type : balanced_tree; }
  default_operating_conditions : tt_025C_5v00_lv1v80;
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
    cell_leakage_power : 0.06761;
    leakage_power () { when : "!A"; value : 0.05516; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0.02064; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 0.02624; related_pg_pin : VPWR; }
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
          "0.0329, 0.0362, 0.04116, 0.05674, 0.07596, 0.1086, 0.1782", \
          "0.05482, 0.058, 0.06334, 0.07238, 0.08957, 0.1214, 0.1899", \
          "0.08338, 0.08611, 0.09087, 0.1011, 0.1178, 0.1495, 0.2154", \
          "0.1177, 0.1211, 0.1269, 0.1384, 0.1574, 0.1942, 0.2686", \
          "0.1623, 0.1667, 0.1735, 0.1866, 0.2091, 0.2526, 0.3414", \
          "0.2204, 0.2257, 0.2345, 0.2496, 0.2765, 0.3272, 0.4315", \
          "0.2981, 0.3047, 0.3145, 0.3326, 0.3646, 0.4228, 0.5422");
        }

        rise_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.08273, 0.08385, 0.08562, 0.09283, 0.1134, 0.1719, 0.3069", \
          "0.09217, 0.09334, 0.0959, 0.1022, 0.1206, 0.1742, 0.3072", \
          "0.1205, 0.1222, 0.1259, 0.1317, 0.1475, 0.1946, 0.3152", \
          "0.1689, 0.1731, 0.1785, 0.1896, 0.2118, 0.2559, 0.3594", \
          "0.2483, 0.2534, 0.2628, 0.2805, 0.3156, 0.3777, 0.4853", \
          "0.3782, 0.3863, 0.3997, 0.4274, 0.4799, 0.5705, 0.7164", \
          "0.6021, 0.6127, 0.6319, 0.6714, 0.7477, 0.8782, 1.084");
        }

        cell_fall (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.05544, 0.06307, 0.0733, 0.08947, 0.1178, 0.1696, 0.2722", \
          "0.06338, 0.07255, 0.08339, 0.1011, 0.13, 0.1825, 0.285", \
          "0.07594, 0.0865, 0.09896, 0.1179, 0.148, 0.2015, 0.3044", \
          "0.08784, 0.1002, 0.1155, 0.1383, 0.172, 0.2278, 0.3313", \
          "0.09593, 0.1109, 0.1301, 0.1584, 0.1993, 0.2611, 0.3699", \
          "0.09534, 0.1124, 0.1359, 0.1722, 0.2239, 0.2972, 0.4153", \
          "0.08425, 0.09811, 0.123, 0.1676, 0.2342, 0.3274, 0.4626");
        }

        fall_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.07624, 0.07785, 0.05102, 0.06648, 0.1038, 0.1866, 0.3592", \
          "0.05235, 0.04602, 0.05464, 0.06903, 0.1052, 0.1872, 0.3594", \
          "0.04746, 0.04914, 0.05686, 0.07195, 0.109, 0.1892, 0.3604", \
          "0.05652, 0.06189, 0.06831, 0.08275, 0.1164, 0.1933, 0.3621", \
          "0.1008, 0.09528, 0.09657, 0.1089, 0.1375, 0.2081, 0.3698", \
          "0.1992, 0.1859, 0.1742, 0.1709, 0.1907, 0.2505, 0.3939", \
          "0.3904, 0.3683, 0.3443, 0.3175, 0.3079, 0.3536, 0.4882");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.02197, 0.01923, 0.0151, 0.008167, -0.001758, -0.01314, -0.02356", \
          "0.03531, 0.03241, 0.02809, 0.02096, 0.01071, -0.001486, -0.01314", \
          "0.07627, 0.07373, 0.06988, 0.06308, 0.0523, 0.03807, 0.02305", \
          "0.1742, 0.1717, 0.1679, 0.1611, 0.1497, 0.1329, 0.1125", \
          "0.3875, 0.3851, 0.3813, 0.3745, 0.3625, 0.3431, 0.3155", \
          "0.8252, 0.8228, 0.819, 0.812, 0.7994, 0.7778, 0.7433", \
          "1.703, 1.7, 1.696, 1.689, 1.676, 1.653, 1.613");
        }

        fall_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.2515, 0.2509, 0.2503, 0.2496, 0.249, 0.2486, 0.2484", \
          "0.2673, 0.2668, 0.2662, 0.2654, 0.2647, 0.2642, 0.2638", \
          "0.3028, 0.3025, 0.302, 0.3012, 0.3002, 0.2993, 0.2986", \
          "0.3868, 0.3841, 0.3807, 0.3783, 0.3775, 0.3765, 0.3755", \
          "0.5832, 0.5781, 0.5712, 0.5603, 0.5454, 0.5376, 0.5366", \
          "0.9976, 0.9916, 0.9825, 0.967, 0.9422, 0.9042, 0.8657", \
          "1.848, 1.841, 1.831, 1.812, 1.78, 1.728, 1.644");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (3, 5.5);
      capacitance : 0.01034;
    }
  }
  cell (drvhv_lsdn_4) {
    area : 90.9312;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    cell_leakage_power : 0.2302;
    leakage_power () { when : "!A"; value : 0.1628; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0.04815; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 0.1628; related_pg_pin : VPWR; }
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
          "0.1619, 0.1708, 0.1837, 0.2048, 0.2414, 0.3093, 0.4426", \
          "0.173, 0.1825, 0.1948, 0.2158, 0.2522, 0.3205, 0.4537", \
          "0.1985, 0.2076, 0.2201, 0.2409, 0.277, 0.3454, 0.4787", \
          "0.238, 0.2467, 0.2588, 0.2795, 0.3158, 0.384, 0.5174", \
          "0.2952, 0.3043, 0.3162, 0.3367, 0.373, 0.4408, 0.574", \
          "0.3734, 0.3824, 0.3947, 0.4157, 0.4519, 0.5189, 0.6512", \
          "0.4744, 0.4835, 0.4963, 0.5186, 0.5571, 0.6246, 0.7543");
        }

        rise_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.0333, 0.03815, 0.05239, 0.0796, 0.139, 0.2614, 0.5119", \
          "0.03172, 0.04115, 0.05321, 0.0811, 0.1392, 0.2614, 0.512", \
          "0.03092, 0.04083, 0.05319, 0.08158, 0.1395, 0.2614, 0.512", \
          "0.03458, 0.0442, 0.05642, 0.08339, 0.1406, 0.2623, 0.5123", \
          "0.04384, 0.05019, 0.06174, 0.08767, 0.1441, 0.264, 0.5129", \
          "0.05893, 0.06553, 0.07609, 0.1, 0.1522, 0.2684, 0.515", \
          "0.08755, 0.09441, 0.1057, 0.1283, 0.174, 0.2815, 0.5202");
        }

        cell_fall (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.1156, 0.1211, 0.1304, 0.1463, 0.1762, 0.2444, 0.3811", \
          "0.1302, 0.1359, 0.1447, 0.1606, 0.1903, 0.2585, 0.3949", \
          "0.1568, 0.1626, 0.1716, 0.1871, 0.2163, 0.2844, 0.4206", \
          "0.1958, 0.2012, 0.2098, 0.2256, 0.2551, 0.3238, 0.4603", \
          "0.2488, 0.2545, 0.2641, 0.2802, 0.3103, 0.3802, 0.5186", \
          "0.3176, 0.3235, 0.3335, 0.3507, 0.3819, 0.454, 0.5992", \
          "0.4026, 0.4091, 0.4197, 0.4384, 0.4711, 0.5444, 0.7");
        }

        fall_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.07191, 0.07211, 0.07368, 0.08616, 0.1355, 0.2471, 0.4777", \
          "0.07198, 0.07179, 0.0747, 0.08716, 0.1355, 0.2473, 0.4776", \
          "0.07903, 0.07852, 0.08055, 0.09179, 0.1382, 0.2481, 0.4779", \
          "0.09165, 0.09142, 0.09214, 0.1021, 0.1459, 0.2533, 0.4803", \
          "0.1155, 0.1144, 0.1151, 0.1224, 0.1635, 0.2651, 0.4876", \
          "0.1521, 0.1513, 0.1512, 0.1561, 0.1926, 0.2905, 0.5095", \
          "0.2087, 0.2077, 0.207, 0.2095, 0.2409, 0.3348, 0.5512");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.3883, 0.3889, 0.3906, 0.3948, 0.4002, 0.4047, 0.4076", \
          "0.393, 0.3941, 0.3967, 0.4006, 0.4054, 0.4098, 0.413", \
          "0.4517, 0.4527, 0.4547, 0.4578, 0.4621, 0.467, 0.4706", \
          "0.6066, 0.6056, 0.6057, 0.6063, 0.608, 0.6111, 0.6146", \
          "0.9598, 0.9546, 0.9498, 0.9459, 0.9441, 0.9444, 0.9466", \
          "1.717, 1.71, 1.701, 1.69, 1.679, 1.671, 1.667", \
          "3.259, 3.25, 3.239, 3.221, 3.198, 3.175, 3.157");
        }

        fall_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.9286, 0.908, 0.8807, 0.8478, 0.8192, 0.8016, 0.7923", \
          "0.9506, 0.9309, 0.905, 0.8722, 0.8438, 0.8251, 0.8141", \
          "1.035, 1.014, 0.9869, 0.9524, 0.9202, 0.8987, 0.8861", \
          "1.227, 1.206, 1.176, 1.137, 1.099, 1.071, 1.054", \
          "1.635, 1.612, 1.58, 1.533, 1.484, 1.444, 1.418", \
          "2.457, 2.433, 2.398, 2.344, 2.28, 2.22, 2.177", \
          "4.073, 4.048, 4.009, 3.947, 3.865, 3.778, 3.705");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (3, 5.5);
      capacitance : 0.01124;
    }
  }
  cell (drvhv_lsup_1) {
    area : 56.8320;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 0.2416;
    leakage_power () { when : "!A"; value : 0.2418; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 0.2414; related_pg_pin : VPWR; }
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
          "0.4374, 0.4575, 0.4873, 0.5417, 0.6464, 0.8622, 1.306", \
          "0.4586, 0.4787, 0.5085, 0.5629, 0.6676, 0.8834, 1.327", \
          "0.5061, 0.5262, 0.5562, 0.6105, 0.7152, 0.9311, 1.375", \
          "0.6141, 0.6342, 0.6642, 0.7185, 0.8233, 1.039, 1.483", \
          "0.8452, 0.8653, 0.8953, 0.9497, 1.055, 1.271, 1.713", \
          "1.304, 1.324, 1.354, 1.408, 1.513, 1.728, 2.168", \
          "2.107, 2.128, 2.158, 2.214, 2.318, 2.532, 2.969");
        }

        rise_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.0753, 0.09573, 0.1306, 0.2024, 0.3574, 0.6835, 1.344", \
          "0.07511, 0.09581, 0.1306, 0.2025, 0.3574, 0.6835, 1.344", \
          "0.0763, 0.09521, 0.1306, 0.2026, 0.3576, 0.6835, 1.344", \
          "0.07631, 0.09513, 0.1304, 0.2026, 0.3576, 0.6835, 1.344", \
          "0.07488, 0.09429, 0.1297, 0.2019, 0.3572, 0.6835, 1.344", \
          "0.07253, 0.09292, 0.1283, 0.2009, 0.3568, 0.6834, 1.344", \
          "0.08024, 0.1008, 0.1361, 0.2074, 0.3602, 0.6841, 1.344");
        }

        cell_fall (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.3851, 0.4012, 0.4228, 0.4572, 0.5114, 0.6003, 0.7582", \
          "0.4101, 0.426, 0.4476, 0.4818, 0.5361, 0.625, 0.7829", \
          "0.4664, 0.4825, 0.504, 0.5384, 0.5924, 0.6815, 0.8393", \
          "0.5898, 0.6059, 0.6274, 0.6616, 0.7156, 0.8047, 0.9625", \
          "0.8446, 0.8606, 0.882, 0.9164, 0.9703, 1.059, 1.217", \
          "1.341, 1.357, 1.378, 1.412, 1.466, 1.555, 1.713", \
          "2.245, 2.262, 2.284, 2.319, 2.374, 2.464, 2.622");
        }

        fall_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.0601, 0.07097, 0.08505, 0.1084, 0.1517, 0.238, 0.4176", \
          "0.06102, 0.07154, 0.08528, 0.1083, 0.1517, 0.2381, 0.4177", \
          "0.06149, 0.07136, 0.08436, 0.1083, 0.1519, 0.2378, 0.4176", \
          "0.06256, 0.07146, 0.0843, 0.1083, 0.1518, 0.2377, 0.4177", \
          "0.0625, 0.07175, 0.08478, 0.1085, 0.1521, 0.2378, 0.4177", \
          "0.06678, 0.07588, 0.08887, 0.1109, 0.1536, 0.2392, 0.4182", \
          "0.08099, 0.08988, 0.1008, 0.1224, 0.1615, 0.2441, 0.4209");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.5923, 0.5798, 0.5674, 0.5518, 0.5318, 0.5096, 0.4905", \
          "0.5913, 0.579, 0.5669, 0.5513, 0.5313, 0.509, 0.49", \
          "0.5977, 0.5851, 0.5729, 0.5572, 0.5373, 0.5151, 0.496", \
          "0.626, 0.6134, 0.6012, 0.5857, 0.5658, 0.5436, 0.524", \
          "0.704, 0.6914, 0.68, 0.6651, 0.6459, 0.6236, 0.6024", \
          "0.8739, 0.8617, 0.8505, 0.8359, 0.8162, 0.7915, 0.7647", \
          "1.16, 1.144, 1.131, 1.114, 1.092, 1.064, 1.031");
        }

        fall_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.8163, 0.8016, 0.7856, 0.7651, 0.7469, 0.7347, 0.7263", \
          "0.8156, 0.8009, 0.7844, 0.7638, 0.7455, 0.7335, 0.7251", \
          "0.8236, 0.81, 0.7931, 0.7731, 0.7545, 0.7423, 0.7339", \
          "0.8612, 0.847, 0.8301, 0.8096, 0.7911, 0.7791, 0.7707", \
          "0.951, 0.937, 0.9201, 0.8994, 0.8806, 0.8684, 0.8602", \
          "1.134, 1.119, 1.1, 1.077, 1.056, 1.043, 1.033", \
          "1.453, 1.435, 1.412, 1.384, 1.356, 1.336, 1.323");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : LVPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (1.62, 1.98);
      capacitance : 0.096;
      rise_capacitance : 0.01656;
      fall_capacitance : 0.096;
    }
  }
  cell (drvhv_lsup_4) {
    area : 65.3568;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 0.3261;
    leakage_power () { when : "!A"; value : 0.295; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 0.3573; related_pg_pin : VPWR; }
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
          "0.6069, 0.6368, 0.6773, 0.7497, 0.8865, 1.169, 1.754", \
          "0.6277, 0.6577, 0.6981, 0.7706, 0.9074, 1.19, 1.775", \
          "0.6728, 0.7027, 0.7431, 0.8156, 0.9524, 1.235, 1.82", \
          "0.7735, 0.8036, 0.8439, 0.9165, 1.053, 1.336, 1.92", \
          "0.9949, 1.025, 1.065, 1.138, 1.275, 1.558, 2.142", \
          "1.45, 1.48, 1.52, 1.593, 1.73, 2.012, 2.595", \
          "2.292, 2.323, 2.365, 2.439, 2.576, 2.855, 3.432");
        }

        rise_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.1119, 0.135, 0.1778, 0.2692, 0.4689, 0.8955, 1.768", \
          "0.1119, 0.135, 0.1778, 0.2692, 0.4689, 0.8955, 1.768", \
          "0.1118, 0.1349, 0.1777, 0.2692, 0.4689, 0.8955, 1.768", \
          "0.1114, 0.1345, 0.1779, 0.2693, 0.469, 0.8955, 1.768", \
          "0.1109, 0.1343, 0.177, 0.269, 0.4688, 0.8955, 1.768", \
          "0.1081, 0.1313, 0.1752, 0.2677, 0.4682, 0.8955, 1.768", \
          "0.1208, 0.1443, 0.1865, 0.2767, 0.4735, 0.8964, 1.768");
        }

        cell_fall (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.5184, 0.5464, 0.5839, 0.6446, 0.7434, 0.9117, 1.22", \
          "0.544, 0.5721, 0.6096, 0.6703, 0.769, 0.9372, 1.246", \
          "0.6008, 0.6286, 0.6662, 0.7269, 0.8256, 0.9939, 1.302", \
          "0.7243, 0.752, 0.7895, 0.8502, 0.9489, 1.117, 1.426", \
          "0.9807, 1.008, 1.046, 1.107, 1.205, 1.374, 1.682", \
          "1.488, 1.516, 1.553, 1.613, 1.712, 1.88, 2.189", \
          "2.436, 2.464, 2.501, 2.561, 2.659, 2.827, 3.135");
        }

        fall_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.1074, 0.126, 0.1515, 0.1959, 0.2811, 0.4548, 0.8206", \
          "0.1073, 0.1263, 0.1514, 0.1962, 0.2813, 0.4548, 0.8205", \
          "0.1071, 0.1259, 0.1515, 0.1959, 0.2809, 0.4548, 0.8206", \
          "0.1069, 0.1257, 0.1514, 0.1961, 0.2811, 0.4547, 0.8206", \
          "0.1071, 0.1259, 0.1515, 0.1959, 0.281, 0.4548, 0.8206", \
          "0.1073, 0.1261, 0.1519, 0.1964, 0.2813, 0.455, 0.8207", \
          "0.1131, 0.1324, 0.1582, 0.2023, 0.2858, 0.4575, 0.8216");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "1.349, 1.265, 1.192, 1.113, 1.021, 0.9269, 0.8487", \
          "1.348, 1.265, 1.19, 1.112, 1.02, 0.9259, 0.8478", \
          "1.351, 1.267, 1.194, 1.115, 1.023, 0.9291, 0.851", \
          "1.37, 1.287, 1.213, 1.134, 1.043, 0.9484, 0.8699", \
          "1.439, 1.356, 1.283, 1.204, 1.114, 1.019, 0.9374", \
          "1.623, 1.542, 1.471, 1.396, 1.307, 1.207, 1.113", \
          "2.059, 1.968, 1.883, 1.796, 1.694, 1.575, 1.451");
        }

        fall_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "1.537, 1.462, 1.375, 1.267, 1.173, 1.114, 1.075", \
          "1.537, 1.463, 1.376, 1.267, 1.174, 1.115, 1.075", \
          "1.547, 1.472, 1.385, 1.277, 1.183, 1.124, 1.085", \
          "1.583, 1.51, 1.422, 1.313, 1.22, 1.161, 1.122", \
          "1.677, 1.602, 1.514, 1.405, 1.312, 1.253, 1.214", \
          "1.868, 1.794, 1.705, 1.594, 1.499, 1.439, 1.399", \
          "2.247, 2.168, 2.073, 1.952, 1.843, 1.773, 1.726");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : LVPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (1.62, 1.98);
      capacitance : 0.1096;
      rise_capacitance : 0.01659;
      fall_capacitance : 0.1096;
    }
  }
}
