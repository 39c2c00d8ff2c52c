library (drvhv__ss_100C_3v30_lv1v80) {
  /* DRVHV_SKY130A: sky130 g5v0d10v5 cells, characterised by driverows (ngspice 45 on
     Magic-extracted netlists with parasitic caps), ss models, 100 C, 3.3 V. */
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
  nom_process : 1.5;
  nom_temperature : 100;
  nom_voltage : 3.3;
  voltage_map (VPWR, 3.3);
  voltage_map (LVPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 3.3);
  voltage_map (VNB, 0);
  operating_conditions (ss_100C_3v30_lv1v80) { process : 1.5; temperature : 100; voltage : 3.3; tree_type : balanced_tree; }
  default_operating_conditions : ss_100C_3v30_lv1v80;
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
    cell_leakage_power : 0.2667;
    leakage_power () { when : "!A"; value : 0.188; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0.1855; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 0.01382; related_pg_pin : VPWR; }
    leakage_power () { when : "A"; value : 0.1462; related_pg_pin : LVPWR; }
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
          "0.09124, 0.0961, 0.105, 0.1235, 0.1629, 0.2518, 0.4465", \
          "0.1024, 0.1087, 0.1188, 0.1381, 0.178, 0.2673, 0.4617", \
          "0.1395, 0.146, 0.1552, 0.1734, 0.2132, 0.3015, 0.4942", \
          "0.199, 0.2077, 0.2212, 0.2465, 0.2926, 0.3773, 0.5638", \
          "0.2805, 0.2945, 0.3163, 0.3556, 0.4235, 0.5366, 0.7198", \
          "0.404, 0.4269, 0.461, 0.5211, 0.6225, 0.7842, 1.033", \
          "0.602, 0.6372, 0.6905, 0.7836, 0.9348, 1.167, 1.514");
        }

        rise_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.1295, 0.1396, 0.1577, 0.1999, 0.2994, 0.5202, 0.9941", \
          "0.1247, 0.1341, 0.1516, 0.1936, 0.2938, 0.5186, 0.994", \
          "0.1271, 0.1374, 0.1566, 0.1974, 0.2949, 0.5163, 0.9938", \
          "0.1704, 0.1836, 0.2023, 0.2402, 0.331, 0.5404, 0.9994", \
          "0.2915, 0.314, 0.3444, 0.3938, 0.4722, 0.6538, 1.073", \
          "0.585, 0.6221, 0.6674, 0.7348, 0.8377, 0.9982, 1.342", \
          "1.215, 1.278, 1.348, 1.444, 1.581, 1.789, 2.1");
        }

        cell_fall (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.1061, 0.1222, 0.1424, 0.1755, 0.2338, 0.345, 0.5654", \
          "0.1225, 0.1383, 0.1584, 0.1914, 0.2499, 0.3611, 0.5814", \
          "0.1474, 0.1644, 0.1865, 0.2212, 0.2802, 0.3915, 0.6118", \
          "0.1809, 0.2001, 0.2239, 0.2609, 0.3226, 0.4361, 0.6566", \
          "0.2239, 0.2469, 0.275, 0.3164, 0.3816, 0.4967, 0.7195", \
          "0.2751, 0.3045, 0.34, 0.3906, 0.4645, 0.5862, 0.8112", \
          "0.3317, 0.3704, 0.4167, 0.4819, 0.5728, 0.7089, 0.9476");
        }

        fall_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.1463, 0.1373, 0.08263, 0.1188, 0.1975, 0.3651, 0.7074", \
          "0.1702, 0.06752, 0.08239, 0.1184, 0.1979, 0.3651, 0.7075", \
          "0.2007, 0.07249, 0.08667, 0.1219, 0.1989, 0.3655, 0.7074", \
          "0.07435, 0.07824, 0.0935, 0.128, 0.2053, 0.369, 0.708", \
          "0.08847, 0.09573, 0.1094, 0.1414, 0.2132, 0.3736, 0.7115", \
          "0.113, 0.121, 0.1374, 0.1684, 0.2358, 0.3878, 0.7174", \
          "0.1523, 0.1607, 0.1795, 0.2134, 0.2792, 0.4244, 0.7462");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.0288, 0.02663, 0.0235, 0.01864, 0.01226, 0.005582, -4.911e-05", \
          "0.02662, 0.02457, 0.02163, 0.01704, 0.01095, 0.004383, -0.001307", \
          "0.02915, 0.02728, 0.02459, 0.0203, 0.01435, 0.007519, 0.001242", \
          "0.03956, 0.03802, 0.03573, 0.03188, 0.02606, 0.01866, 0.0111", \
          "0.06781, 0.06643, 0.06434, 0.06069, 0.05478, 0.04635, 0.03652", \
          "0.1295, 0.1282, 0.1262, 0.1226, 0.1165, 0.1069, 0.09387", \
          "0.2551, 0.2538, 0.2519, 0.2483, 0.2419, 0.2312, 0.2148");
        }

        fall_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.1069, 0.1072, 0.1074, 0.1076, 0.1076, 0.1077, 0.1077", \
          "0.106, 0.1062, 0.1063, 0.1064, 0.1065, 0.1065, 0.1066", \
          "0.108, 0.1082, 0.1084, 0.1086, 0.1086, 0.1087, 0.1087", \
          "0.1151, 0.1152, 0.1153, 0.1153, 0.1154, 0.1154, 0.1154", \
          "0.1326, 0.1324, 0.1324, 0.1324, 0.1324, 0.1324, 0.1324", \
          "0.1777, 0.176, 0.1739, 0.1715, 0.1702, 0.1701, 0.1701", \
          "0.2838, 0.2807, 0.2764, 0.2697, 0.26, 0.2508, 0.2494");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (3, 5.5);
      capacitance : 0.009486;
    }
  }
  cell (drvhv_lsdn_4) {
    area : 90.9312;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    cell_leakage_power : 0.828;
    leakage_power () { when : "!A"; value : 0.4012; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0.432; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 0.4012; related_pg_pin : VPWR; }
    leakage_power () { when : "A"; value : 0.4216; related_pg_pin : LVPWR; }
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
          "0.2999, 0.3199, 0.3476, 0.3962, 0.4857, 0.6607, 1.011", \
          "0.3119, 0.3319, 0.36, 0.4085, 0.4978, 0.6728, 1.023", \
          "0.34, 0.36, 0.3879, 0.436, 0.5255, 0.7005, 1.051", \
          "0.3943, 0.4142, 0.4416, 0.4901, 0.5792, 0.7543, 1.105", \
          "0.4667, 0.4869, 0.515, 0.5634, 0.6531, 0.8281, 1.179", \
          "0.5648, 0.5852, 0.6134, 0.6628, 0.7529, 0.9278, 1.278", \
          "0.6949, 0.7147, 0.7424, 0.7916, 0.8819, 1.058, 1.407");
        }

        rise_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.08394, 0.1084, 0.1508, 0.242, 0.4382, 0.8464, 1.674", \
          "0.08405, 0.1083, 0.1507, 0.2421, 0.4382, 0.8464, 1.674", \
          "0.08433, 0.1084, 0.1511, 0.242, 0.4383, 0.8464, 1.674", \
          "0.08553, 0.1104, 0.1527, 0.2435, 0.4387, 0.8467, 1.674", \
          "0.09268, 0.1172, 0.1591, 0.2486, 0.4417, 0.8478, 1.675", \
          "0.1016, 0.1258, 0.1676, 0.2562, 0.4467, 0.8502, 1.675", \
          "0.1193, 0.1418, 0.182, 0.2696, 0.4574, 0.8563, 1.678");
        }

        cell_fall (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.1797, 0.1942, 0.2152, 0.2549, 0.3368, 0.49, 0.7847", \
          "0.1954, 0.21, 0.231, 0.2708, 0.3528, 0.5061, 0.8007", \
          "0.2286, 0.2431, 0.2641, 0.3042, 0.3863, 0.5395, 0.8342", \
          "0.2839, 0.2985, 0.3202, 0.3619, 0.4456, 0.5992, 0.8938", \
          "0.3582, 0.3732, 0.3961, 0.4407, 0.53, 0.688, 0.9834", \
          "0.4623, 0.4779, 0.5023, 0.5509, 0.649, 0.8138, 1.112", \
          "0.6034, 0.6191, 0.6451, 0.6976, 0.8121, 0.9969, 1.305");
        }

        fall_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.08365, 0.08576, 0.09943, 0.1521, 0.2655, 0.4877, 0.9379", \
          "0.08318, 0.08518, 0.09959, 0.1521, 0.2656, 0.4876, 0.9379", \
          "0.08363, 0.08635, 0.09906, 0.1524, 0.2657, 0.4877, 0.9378", \
          "0.09715, 0.09753, 0.1092, 0.1595, 0.2696, 0.4887, 0.938", \
          "0.12, 0.1174, 0.1258, 0.1749, 0.2836, 0.4971, 0.9405", \
          "0.1586, 0.1536, 0.1566, 0.2024, 0.3083, 0.5129, 0.9476", \
          "0.2212, 0.2138, 0.2115, 0.2516, 0.3618, 0.5553, 0.9679");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.1528, 0.1548, 0.1575, 0.1611, 0.1643, 0.1665, 0.1677", \
          "0.1508, 0.1527, 0.1553, 0.1588, 0.162, 0.1642, 0.1655", \
          "0.1507, 0.1525, 0.1548, 0.1579, 0.1611, 0.1635, 0.1649", \
          "0.1611, 0.1625, 0.1644, 0.1672, 0.1704, 0.1732, 0.1751", \
          "0.1939, 0.1946, 0.1958, 0.1978, 0.2006, 0.2034, 0.2056", \
          "0.2735, 0.2732, 0.2734, 0.2744, 0.2764, 0.2788, 0.2812", \
          "0.4524, 0.45, 0.448, 0.4465, 0.4462, 0.4473, 0.4488");
        }

        fall_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.3797, 0.3623, 0.3465, 0.3388, 0.3364, 0.3356, 0.3353", \
          "0.3775, 0.3599, 0.344, 0.3365, 0.3342, 0.3334, 0.3332", \
          "0.3778, 0.3601, 0.3443, 0.3371, 0.3348, 0.3342, 0.3339", \
          "0.3942, 0.375, 0.3575, 0.3489, 0.3462, 0.3453, 0.345", \
          "0.4366, 0.4152, 0.3942, 0.3829, 0.3791, 0.3778, 0.3774", \
          "0.5321, 0.5081, 0.4817, 0.4644, 0.4579, 0.4556, 0.4549", \
          "0.7316, 0.7053, 0.6719, 0.6433, 0.6305, 0.6258, 0.6243");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (3, 5.5);
      capacitance : 0.01079;
    }
  }
  cell (drvhv_lsup_1) {
    area : 56.8320;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 0.5714;
    leakage_power () { when : "!A"; value : 0.6043; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 0.5384; related_pg_pin : VPWR; }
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
          "0.3377, 0.3772, 0.434, 0.5378, 0.7404, 1.143, 1.944", \
          "0.3585, 0.3981, 0.4548, 0.5586, 0.7612, 1.164, 1.965", \
          "0.403, 0.4425, 0.4992, 0.603, 0.8054, 1.208, 2.01", \
          "0.4997, 0.5391, 0.5958, 0.6991, 0.9008, 1.303, 2.104", \
          "0.7034, 0.7421, 0.7972, 0.8983, 1.097, 1.497, 2.297", \
          "1.054, 1.096, 1.153, 1.254, 1.449, 1.843, 2.64", \
          "1.625, 1.667, 1.728, 1.831, 2.023, 2.413, 3.204");
        }

        rise_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.1047, 0.1464, 0.2119, 0.3486, 0.6367, 1.226, 2.411", \
          "0.1046, 0.1463, 0.2118, 0.3486, 0.6367, 1.226, 2.412", \
          "0.1046, 0.1462, 0.2117, 0.3485, 0.6367, 1.226, 2.412", \
          "0.1051, 0.1463, 0.2116, 0.3485, 0.6367, 1.226, 2.412", \
          "0.1069, 0.147, 0.2121, 0.3485, 0.6367, 1.226, 2.412", \
          "0.1223, 0.1639, 0.2268, 0.3567, 0.6387, 1.227, 2.412", \
          "0.1376, 0.1812, 0.2451, 0.3711, 0.645, 1.228, 2.412");
        }

        cell_fall (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.5256, 0.5535, 0.5903, 0.6474, 0.7364, 0.8798, 1.128", \
          "0.5486, 0.5765, 0.6132, 0.6703, 0.7593, 0.9027, 1.151", \
          "0.6004, 0.628, 0.6647, 0.7219, 0.8109, 0.9543, 1.203", \
          "0.7131, 0.741, 0.7775, 0.8347, 0.9237, 1.067, 1.315", \
          "0.9414, 0.9691, 1.006, 1.063, 1.152, 1.295, 1.544", \
          "1.38, 1.407, 1.444, 1.501, 1.59, 1.734, 1.982", \
          "2.174, 2.203, 2.241, 2.301, 2.392, 2.539, 2.79");
        }

        fall_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.09137, 0.1084, 0.1318, 0.1732, 0.2484, 0.3904, 0.6782", \
          "0.09133, 0.1084, 0.1318, 0.1732, 0.2484, 0.3904, 0.6782", \
          "0.09172, 0.108, 0.1321, 0.1735, 0.2485, 0.3904, 0.6782", \
          "0.09123, 0.1083, 0.1319, 0.1734, 0.2483, 0.3903, 0.6782", \
          "0.09177, 0.1081, 0.1322, 0.1736, 0.2485, 0.3904, 0.6782", \
          "0.0932, 0.1099, 0.1334, 0.1744, 0.2493, 0.3908, 0.6783", \
          "0.1022, 0.1197, 0.1428, 0.1839, 0.2584, 0.3988, 0.6837");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.137, 0.1358, 0.1349, 0.1345, 0.1354, 0.1372, 0.1388", \
          "0.1359, 0.1346, 0.1338, 0.1335, 0.1343, 0.1361, 0.1378", \
          "0.1358, 0.1346, 0.1337, 0.1333, 0.1341, 0.1359, 0.1376", \
          "0.1402, 0.1389, 0.138, 0.1375, 0.1379, 0.1393, 0.1411", \
          "0.1586, 0.157, 0.1554, 0.1538, 0.1527, 0.1527, 0.1538", \
          "0.1944, 0.1919, 0.1894, 0.1862, 0.183, 0.1805, 0.1795", \
          "0.2503, 0.2469, 0.2435, 0.2391, 0.2338, 0.2285, 0.2244");
        }

        fall_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.3099, 0.3061, 0.3024, 0.2989, 0.2969, 0.2954, 0.2944", \
          "0.3081, 0.3044, 0.3006, 0.2971, 0.295, 0.2936, 0.2926", \
          "0.3085, 0.3046, 0.3008, 0.2973, 0.2952, 0.2938, 0.2927", \
          "0.3164, 0.3125, 0.3086, 0.3052, 0.3031, 0.3017, 0.3006", \
          "0.3385, 0.3348, 0.3309, 0.3273, 0.3252, 0.3239, 0.3229", \
          "0.3826, 0.3785, 0.3743, 0.3705, 0.3683, 0.367, 0.3661", \
          "0.4599, 0.4552, 0.4503, 0.4454, 0.4424, 0.4407, 0.4396");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : LVPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (1.62, 1.98);
      capacitance : 0.05397;
      rise_capacitance : 0.01556;
      fall_capacitance : 0.05397;
    }
  }
  cell (drvhv_lsup_4) {
    area : 65.3568;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 0.8234;
    leakage_power () { when : "!A"; value : 0.6308; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 1.016; related_pg_pin : VPWR; }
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
          "0.469, 0.5233, 0.5998, 0.7329, 0.99, 1.505, 2.536", \
          "0.49, 0.5443, 0.6208, 0.754, 1.011, 1.526, 2.557", \
          "0.5337, 0.588, 0.6644, 0.7976, 1.055, 1.57, 2.601", \
          "0.6267, 0.681, 0.7574, 0.8904, 1.147, 1.662, 2.693", \
          "0.8259, 0.8799, 0.9557, 1.088, 1.344, 1.858, 2.888", \
          "1.216, 1.27, 1.345, 1.475, 1.726, 2.236, 3.264", \
          "1.846, 1.903, 1.983, 2.117, 2.365, 2.868, 3.89");
        }

        rise_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.1327, 0.1873, 0.2688, 0.4359, 0.7979, 1.549, 3.061", \
          "0.1326, 0.1873, 0.2687, 0.4358, 0.7979, 1.549, 3.061", \
          "0.1326, 0.1872, 0.2687, 0.4358, 0.7979, 1.549, 3.061", \
          "0.1329, 0.1872, 0.2686, 0.4358, 0.7979, 1.549, 3.061", \
          "0.1318, 0.1864, 0.268, 0.4356, 0.798, 1.549, 3.061", \
          "0.1461, 0.1985, 0.2773, 0.4405, 0.7988, 1.549, 3.061", \
          "0.1739, 0.2259, 0.3074, 0.4647, 0.8091, 1.551, 3.061");
        }

        cell_fall (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.7502, 0.7996, 0.8649, 0.9681, 1.132, 1.403, 1.886", \
          "0.7742, 0.8236, 0.8889, 0.9921, 1.156, 1.427, 1.91", \
          "0.8261, 0.8756, 0.9409, 1.044, 1.208, 1.479, 1.962", \
          "0.9381, 0.9875, 1.053, 1.156, 1.32, 1.591, 2.074", \
          "1.165, 1.214, 1.279, 1.382, 1.546, 1.817, 2.3", \
          "1.604, 1.654, 1.719, 1.822, 1.986, 2.257, 2.74", \
          "2.431, 2.481, 2.547, 2.652, 2.817, 3.089, 3.572");
        }

        fall_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.1633, 0.1952, 0.2397, 0.3184, 0.4639, 0.7461, 1.329", \
          "0.1633, 0.1952, 0.24, 0.3184, 0.4639, 0.7461, 1.329", \
          "0.1626, 0.1956, 0.2401, 0.3183, 0.4639, 0.7461, 1.329", \
          "0.1631, 0.1955, 0.2398, 0.3181, 0.4638, 0.7461, 1.329", \
          "0.1626, 0.1955, 0.2402, 0.3184, 0.4639, 0.746, 1.329", \
          "0.1633, 0.1952, 0.2401, 0.3186, 0.464, 0.7462, 1.329", \
          "0.1738, 0.206, 0.2502, 0.3273, 0.4703, 0.7496, 1.331");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.264, 0.2538, 0.2464, 0.2409, 0.2388, 0.2393, 0.2405", \
          "0.2631, 0.2528, 0.2455, 0.24, 0.2379, 0.2385, 0.2397", \
          "0.2626, 0.2524, 0.2451, 0.2396, 0.2374, 0.238, 0.2393", \
          "0.2651, 0.2549, 0.2475, 0.2418, 0.2393, 0.2398, 0.2413", \
          "0.2816, 0.2713, 0.2634, 0.2562, 0.2517, 0.2507, 0.2518", \
          "0.3405, 0.3265, 0.3146, 0.3019, 0.2903, 0.2826, 0.2795", \
          "0.436, 0.4158, 0.399, 0.38, 0.3599, 0.3424, 0.3306");
        }

        fall_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.5193, 0.4961, 0.4716, 0.4486, 0.4349, 0.4265, 0.4211", \
          "0.5184, 0.4951, 0.4706, 0.4476, 0.4339, 0.4255, 0.4201", \
          "0.5191, 0.4957, 0.4711, 0.4482, 0.4345, 0.4261, 0.4208", \
          "0.5267, 0.5033, 0.4787, 0.4558, 0.4421, 0.4337, 0.4284", \
          "0.5487, 0.5252, 0.5007, 0.4776, 0.4639, 0.4557, 0.4503", \
          "0.5938, 0.5702, 0.5454, 0.5222, 0.5084, 0.5003, 0.4952", \
          "0.6856, 0.6605, 0.6336, 0.6075, 0.5913, 0.5817, 0.5762");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : LVPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (1.62, 1.98);
      capacitance : 0.06026;
      rise_capacitance : 0.01558;
      fall_capacitance : 0.06026;
    }
  }
}
