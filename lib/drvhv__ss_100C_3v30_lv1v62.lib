library (drvhv__ss_100C_3v30_lv1v62) {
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
  voltage_map (LVPWR, 1.62);
  voltage_map (VGND, 0);
  voltage_map (VPB, 3.3);
  voltage_map (VNB, 0);
  operating_conditions (ss_100C_3v30_lv1v62) { process : 1.5; temperature : 100; voltage : 3.3; tree_type : balanced_tree; }
  default_operating_conditions : ss_100C_3v30_lv1v62;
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
    cell_leakage_power : 0.2389;
    leakage_power () { when : "!A"; value : 0.188; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0.1545; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 0.01382; related_pg_pin : VPWR; }
    leakage_power () { when : "A"; value : 0.1215; related_pg_pin : LVPWR; }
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
          "0.08356, 0.08912, 0.09728, 0.1148, 0.1497, 0.2279, 0.3995", \
          "0.09568, 0.1016, 0.1114, 0.1292, 0.1649, 0.2432, 0.4145", \
          "0.1333, 0.1395, 0.1486, 0.165, 0.1998, 0.277, 0.4469", \
          "0.1906, 0.1987, 0.2106, 0.2333, 0.2755, 0.3519, 0.516", \
          "0.2664, 0.2779, 0.2964, 0.3312, 0.3927, 0.4979, 0.6696", \
          "0.3718, 0.3906, 0.4201, 0.4727, 0.5636, 0.7138, 0.9505", \
          "0.5266, 0.5563, 0.6009, 0.6802, 0.8156, 1.032, 1.363");
        }

        rise_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.1241, 0.1317, 0.1457, 0.1781, 0.2587, 0.4384, 0.8291", \
          "0.1213, 0.1286, 0.1418, 0.1735, 0.2523, 0.4363, 0.8289", \
          "0.1262, 0.1348, 0.1488, 0.1802, 0.2561, 0.435, 0.8286", \
          "0.1655, 0.1771, 0.1938, 0.2234, 0.2949, 0.4616, 0.837", \
          "0.2601, 0.2801, 0.3089, 0.3567, 0.4326, 0.5757, 0.9161", \
          "0.4851, 0.5205, 0.5659, 0.635, 0.7408, 0.904, 1.187", \
          "0.9861, 1.048, 1.118, 1.216, 1.358, 1.573, 1.903");
        }

        cell_fall (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.1031, 0.1189, 0.1384, 0.1699, 0.2253, 0.3294, 0.5356", \
          "0.12, 0.1352, 0.1544, 0.1861, 0.2413, 0.3455, 0.5516", \
          "0.1451, 0.1612, 0.1824, 0.2156, 0.2716, 0.3759, 0.5821", \
          "0.179, 0.1971, 0.2197, 0.2549, 0.3135, 0.4203, 0.6267", \
          "0.2218, 0.2437, 0.2705, 0.3102, 0.3723, 0.4806, 0.6891", \
          "0.2729, 0.3008, 0.3345, 0.3832, 0.454, 0.5693, 0.7807", \
          "0.3292, 0.3657, 0.4098, 0.4725, 0.5601, 0.6901, 0.9149");
        }

        fall_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.1463, 0.1478, 0.08275, 0.116, 0.1917, 0.3519, 0.6809", \
          "0.1734, 0.1437, 0.08134, 0.1155, 0.1914, 0.3519, 0.6809", \
          "0.2079, 0.07235, 0.08697, 0.1196, 0.1934, 0.3524, 0.6809", \
          "0.07354, 0.07795, 0.09328, 0.1254, 0.1997, 0.3561, 0.6818", \
          "0.08634, 0.09432, 0.108, 0.1386, 0.2077, 0.3608, 0.6852", \
          "0.1092, 0.1178, 0.135, 0.1662, 0.231, 0.376, 0.6915", \
          "0.1488, 0.1581, 0.1769, 0.2106, 0.2743, 0.4133, 0.7211");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.02215, 0.02027, 0.01754, 0.01327, 0.007646, 0.001732, -0.003259", \
          "0.02015, 0.01836, 0.01578, 0.01173, 0.006342, 0.0005204, -0.004527", \
          "0.02254, 0.0209, 0.01852, 0.01472, 0.009428, 0.003365, -0.002204", \
          "0.0324, 0.03104, 0.02901, 0.02559, 0.02042, 0.01384, 0.007146", \
          "0.05918, 0.05796, 0.05611, 0.05286, 0.04761, 0.04014, 0.03142", \
          "0.118, 0.1168, 0.115, 0.1119, 0.1064, 0.09788, 0.08633", \
          "0.2381, 0.2369, 0.2352, 0.232, 0.2263, 0.2169, 0.2023");
        }

        fall_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.1063, 0.1062, 0.1063, 0.1064, 0.1064, 0.1065, 0.1065", \
          "0.1054, 0.1055, 0.1056, 0.1056, 0.1057, 0.1057, 0.1057", \
          "0.1076, 0.1077, 0.1078, 0.1078, 0.1078, 0.1079, 0.1079", \
          "0.1148, 0.1148, 0.1147, 0.1147, 0.1146, 0.1146, 0.1146", \
          "0.1324, 0.1322, 0.132, 0.1319, 0.1317, 0.1317, 0.1316", \
          "0.1767, 0.1753, 0.1734, 0.1711, 0.1698, 0.1695, 0.1694", \
          "0.28, 0.2773, 0.2736, 0.2678, 0.2593, 0.2506, 0.2487");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (3, 5.5);
      capacitance : 0.00964;
    }
  }
  cell (drvhv_lsdn_4) {
    area : 90.9312;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    cell_leakage_power : 0.7563;
    leakage_power () { when : "!A"; value : 0.4012; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0.3597; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 0.4012; related_pg_pin : VPWR; }
    leakage_power () { when : "A"; value : 0.3505; related_pg_pin : LVPWR; }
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
          "0.2947, 0.3135, 0.3398, 0.3844, 0.4651, 0.6211, 0.9322", \
          "0.307, 0.326, 0.3518, 0.3965, 0.4772, 0.6332, 0.9445", \
          "0.3348, 0.3537, 0.3797, 0.4243, 0.5049, 0.6609, 0.9722", \
          "0.389, 0.4078, 0.4337, 0.478, 0.5586, 0.7147, 1.026", \
          "0.4609, 0.4801, 0.5063, 0.5513, 0.6322, 0.7884, 1.1", \
          "0.5585, 0.5777, 0.6045, 0.6499, 0.7315, 0.8879, 1.199", \
          "0.6876, 0.7063, 0.7327, 0.7778, 0.8598, 1.017, 1.328");
        }

        rise_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.07313, 0.09383, 0.1303, 0.2063, 0.3687, 0.7075, 1.396", \
          "0.07285, 0.09445, 0.1301, 0.2064, 0.3688, 0.7075, 1.396", \
          "0.07257, 0.09432, 0.1304, 0.2064, 0.3688, 0.7076, 1.396", \
          "0.07545, 0.09558, 0.1322, 0.2078, 0.3694, 0.7077, 1.396", \
          "0.0805, 0.1023, 0.1379, 0.2125, 0.3725, 0.709, 1.397", \
          "0.08898, 0.1102, 0.1459, 0.2199, 0.3775, 0.7116, 1.397", \
          "0.1056, 0.125, 0.158, 0.2315, 0.3874, 0.7177, 1.4");
        }

        cell_fall (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.183, 0.1962, 0.2155, 0.2505, 0.3253, 0.4695, 0.7454", \
          "0.1988, 0.2119, 0.2313, 0.2665, 0.3413, 0.4855, 0.7614", \
          "0.232, 0.2451, 0.2644, 0.2997, 0.3746, 0.5189, 0.7949", \
          "0.2883, 0.3014, 0.3211, 0.3575, 0.434, 0.5786, 0.8545", \
          "0.3642, 0.3774, 0.3979, 0.4366, 0.5177, 0.6667, 0.9439", \
          "0.4701, 0.4841, 0.5059, 0.5477, 0.6359, 0.792, 1.072", \
          "0.6137, 0.6285, 0.6519, 0.6972, 0.7979, 0.9731, 1.264");
        }

        fall_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.08842, 0.08984, 0.1004, 0.1462, 0.2557, 0.4705, 0.9032", \
          "0.08836, 0.08967, 0.1005, 0.1465, 0.2555, 0.4705, 0.9033", \
          "0.08787, 0.08996, 0.09999, 0.1466, 0.256, 0.4705, 0.9033", \
          "0.1, 0.1007, 0.1097, 0.1535, 0.2599, 0.4718, 0.9034", \
          "0.1203, 0.1191, 0.1257, 0.1684, 0.2737, 0.4809, 0.9064", \
          "0.1542, 0.1513, 0.1547, 0.1949, 0.2978, 0.4971, 0.9142", \
          "0.2093, 0.205, 0.2054, 0.2413, 0.3483, 0.5404, 0.9364");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.1521, 0.1539, 0.1564, 0.1596, 0.1625, 0.1645, 0.1657", \
          "0.15, 0.1518, 0.1542, 0.1573, 0.1602, 0.1622, 0.1634", \
          "0.1499, 0.1516, 0.1537, 0.1565, 0.1593, 0.1616, 0.1629", \
          "0.1604, 0.1617, 0.1634, 0.1659, 0.1688, 0.1713, 0.1731", \
          "0.1931, 0.1938, 0.1949, 0.1967, 0.1991, 0.2017, 0.2038", \
          "0.2725, 0.2723, 0.2724, 0.2733, 0.2751, 0.2773, 0.2796", \
          "0.4504, 0.4482, 0.4464, 0.445, 0.4448, 0.4457, 0.4474");
        }

        fall_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.3786, 0.3642, 0.3496, 0.3396, 0.3355, 0.3339, 0.3333", \
          "0.3765, 0.362, 0.3472, 0.3375, 0.3335, 0.3318, 0.3311", \
          "0.3769, 0.3623, 0.3476, 0.3379, 0.3341, 0.3325, 0.3319", \
          "0.3926, 0.3771, 0.3611, 0.3502, 0.3456, 0.3438, 0.343", \
          "0.4337, 0.4167, 0.3985, 0.3851, 0.379, 0.3765, 0.3755", \
          "0.5268, 0.508, 0.4862, 0.4681, 0.4588, 0.4548, 0.4531", \
          "0.7225, 0.7019, 0.6755, 0.6492, 0.6334, 0.6259, 0.6227");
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
    cell_leakage_power : 0.5715;
    leakage_power () { when : "!A"; value : 0.6043; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 0.5386; related_pg_pin : VPWR; }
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
          "0.4539, 0.4962, 0.5563, 0.6603, 0.8594, 1.259, 2.059", \
          "0.4757, 0.518, 0.5781, 0.6821, 0.8812, 1.28, 2.081", \
          "0.5222, 0.5645, 0.6247, 0.7286, 0.9277, 1.327, 2.127", \
          "0.6245, 0.6667, 0.7268, 0.8307, 1.03, 1.429, 2.229", \
          "0.8476, 0.8897, 0.9495, 1.053, 1.251, 1.649, 2.448", \
          "1.304, 1.345, 1.403, 1.504, 1.698, 2.092, 2.887", \
          "2.1, 2.143, 2.204, 2.307, 2.499, 2.887, 3.677");
        }

        rise_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.1221, 0.1662, 0.2302, 0.3601, 0.6404, 1.227, 2.412", \
          "0.122, 0.1661, 0.2302, 0.36, 0.6404, 1.227, 2.412", \
          "0.1224, 0.1661, 0.2301, 0.36, 0.6404, 1.227, 2.412", \
          "0.1215, 0.1658, 0.2298, 0.3598, 0.6404, 1.227, 2.412", \
          "0.1214, 0.1647, 0.2289, 0.3591, 0.6403, 1.227, 2.412", \
          "0.1249, 0.1672, 0.2297, 0.359, 0.6401, 1.227, 2.412", \
          "0.1389, 0.183, 0.2467, 0.3726, 0.6456, 1.228, 2.412");
        }

        cell_fall (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.5919, 0.6196, 0.6566, 0.714, 0.8031, 0.9466, 1.195", \
          "0.6162, 0.644, 0.6809, 0.7383, 0.8275, 0.971, 1.219", \
          "0.6703, 0.6983, 0.735, 0.7923, 0.8815, 1.025, 1.273", \
          "0.7901, 0.8179, 0.8547, 0.912, 1.001, 1.145, 1.393", \
          "1.044, 1.072, 1.108, 1.166, 1.255, 1.398, 1.647", \
          "1.552, 1.579, 1.616, 1.673, 1.763, 1.906, 2.155", \
          "2.516, 2.545, 2.582, 2.64, 2.73, 2.874, 3.123");
        }

        fall_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.09206, 0.1092, 0.133, 0.1741, 0.249, 0.3907, 0.6783", \
          "0.09259, 0.109, 0.133, 0.1743, 0.249, 0.3907, 0.6784", \
          "0.09218, 0.1092, 0.1327, 0.174, 0.249, 0.3908, 0.6784", \
          "0.09267, 0.1093, 0.1328, 0.1743, 0.249, 0.3907, 0.6784", \
          "0.09265, 0.1093, 0.1328, 0.1743, 0.249, 0.3907, 0.6784", \
          "0.09258, 0.1094, 0.1329, 0.1744, 0.249, 0.3907, 0.6784", \
          "0.09672, 0.1142, 0.1373, 0.1784, 0.2525, 0.3928, 0.6793");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.1674, 0.1649, 0.1627, 0.1605, 0.1592, 0.1593, 0.1603", \
          "0.1662, 0.1637, 0.1616, 0.1594, 0.1581, 0.1582, 0.1593", \
          "0.1656, 0.1632, 0.161, 0.1588, 0.1575, 0.1576, 0.1587", \
          "0.1684, 0.166, 0.1638, 0.1616, 0.1602, 0.1602, 0.1612", \
          "0.1824, 0.1801, 0.178, 0.1756, 0.1737, 0.1729, 0.1735", \
          "0.2218, 0.2191, 0.2163, 0.2129, 0.2091, 0.206, 0.2044", \
          "0.2879, 0.2843, 0.2807, 0.2761, 0.2705, 0.2646, 0.2598");
        }

        fall_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.3194, 0.3155, 0.3116, 0.3081, 0.306, 0.3046, 0.3035", \
          "0.3176, 0.3137, 0.3098, 0.3062, 0.3041, 0.3027, 0.3017", \
          "0.317, 0.3131, 0.3092, 0.3056, 0.3035, 0.3021, 0.3011", \
          "0.3227, 0.3189, 0.3149, 0.3113, 0.3092, 0.3078, 0.3067", \
          "0.3431, 0.3392, 0.3351, 0.3315, 0.3294, 0.3281, 0.3271", \
          "0.3883, 0.3844, 0.3803, 0.3765, 0.3745, 0.3732, 0.3723", \
          "0.4713, 0.467, 0.4624, 0.4581, 0.4556, 0.4542, 0.4533");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : LVPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (1.62, 1.98);
      capacitance : 0.06019;
      rise_capacitance : 0.01552;
      fall_capacitance : 0.06019;
    }
  }
  cell (drvhv_lsup_4) {
    area : 65.3568;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 0.8235;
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
          "0.6424, 0.6991, 0.7798, 0.9154, 1.169, 1.679, 2.708", \
          "0.6646, 0.7213, 0.802, 0.9376, 1.191, 1.702, 2.73", \
          "0.7106, 0.7673, 0.848, 0.9836, 1.237, 1.748, 2.776", \
          "0.8088, 0.8656, 0.9462, 1.082, 1.335, 1.846, 2.874", \
          "1.022, 1.078, 1.159, 1.294, 1.547, 2.058, 3.086", \
          "1.473, 1.529, 1.609, 1.742, 1.994, 2.502, 3.529", \
          "2.326, 2.383, 2.463, 2.598, 2.845, 3.346, 4.367");
        }

        rise_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.1619, 0.2154, 0.2965, 0.4562, 0.8057, 1.551, 3.063", \
          "0.1619, 0.2153, 0.2964, 0.4562, 0.8056, 1.551, 3.063", \
          "0.1621, 0.215, 0.2963, 0.4561, 0.8056, 1.551, 3.063", \
          "0.161, 0.2152, 0.2965, 0.456, 0.8057, 1.551, 3.063", \
          "0.1606, 0.2147, 0.2961, 0.4557, 0.8056, 1.551, 3.063", \
          "0.1571, 0.2115, 0.2935, 0.4546, 0.8055, 1.551, 3.063", \
          "0.1776, 0.2293, 0.3107, 0.4677, 0.8106, 1.552, 3.063");
        }

        cell_fall (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.8152, 0.8647, 0.9302, 1.033, 1.198, 1.469, 1.952", \
          "0.841, 0.8906, 0.9561, 1.059, 1.224, 1.495, 1.978", \
          "0.8963, 0.9457, 1.011, 1.114, 1.279, 1.55, 2.033", \
          "1.016, 1.065, 1.131, 1.234, 1.398, 1.669, 2.152", \
          "1.268, 1.318, 1.383, 1.486, 1.651, 1.922, 2.405", \
          "1.775, 1.825, 1.89, 1.993, 2.157, 2.428, 2.911", \
          "2.754, 2.803, 2.869, 2.972, 3.136, 3.407, 3.89");
        }

        fall_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.1641, 0.1961, 0.241, 0.3192, 0.4645, 0.7464, 1.33", \
          "0.1637, 0.1965, 0.2411, 0.3191, 0.4644, 0.7464, 1.33", \
          "0.1643, 0.1961, 0.2408, 0.3192, 0.4644, 0.7464, 1.33", \
          "0.1638, 0.1966, 0.2409, 0.3189, 0.4643, 0.7464, 1.33", \
          "0.1637, 0.1966, 0.241, 0.3189, 0.4643, 0.7464, 1.33", \
          "0.1637, 0.1966, 0.241, 0.319, 0.4644, 0.7464, 1.33", \
          "0.1655, 0.1976, 0.2418, 0.3201, 0.465, 0.7468, 1.33");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.3295, 0.312, 0.2987, 0.286, 0.2763, 0.2711, 0.2692", \
          "0.3285, 0.3111, 0.2977, 0.285, 0.2754, 0.2703, 0.2684", \
          "0.3277, 0.3103, 0.297, 0.2843, 0.2746, 0.2696, 0.2677", \
          "0.3288, 0.3115, 0.2982, 0.2855, 0.2757, 0.2706, 0.2688", \
          "0.3384, 0.3212, 0.308, 0.2952, 0.2849, 0.2791, 0.2773", \
          "0.379, 0.3624, 0.3488, 0.3344, 0.3207, 0.311, 0.3062", \
          "0.4827, 0.4617, 0.4441, 0.424, 0.4023, 0.3826, 0.3683");
        }

        fall_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.5287, 0.5052, 0.4804, 0.4572, 0.4433, 0.4348, 0.4293", \
          "0.5279, 0.5043, 0.4796, 0.4563, 0.4424, 0.4339, 0.4285", \
          "0.5281, 0.5044, 0.4797, 0.4564, 0.4425, 0.4341, 0.4286", \
          "0.5338, 0.5102, 0.4854, 0.4621, 0.4482, 0.4398, 0.4343", \
          "0.5537, 0.5301, 0.5052, 0.4819, 0.4681, 0.4597, 0.4543", \
          "0.5993, 0.5756, 0.5507, 0.5273, 0.5134, 0.5052, 0.5", \
          "0.6867, 0.6626, 0.6372, 0.613, 0.5986, 0.5902, 0.5856");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : LVPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (1.62, 1.98);
      capacitance : 0.06704;
      rise_capacitance : 0.01554;
      fall_capacitance : 0.06704;
    }
  }
}
