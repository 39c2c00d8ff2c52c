library (drvhv__ss_100C_5v00_lv1v62) {
  /* DRVHV_SKY130A: sky130 g5v0d10v5 cells, characterised by driverows (ngspice 45 on
     Magic-extracted netlists with parasitic caps), ss models, 100 C, 5.0 V. */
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
  nom_voltage : 5.0;
  voltage_map (VPWR, 5.0);
  voltage_map (LVPWR, 1.62);
  voltage_map (VGND, 0);
  voltage_map (VPB, 5.0);
  voltage_map (VNB, 0);
  operating_conditions (ss_100C_5v00_lv1v62) { process : 1.5; temperature : 100; voltage : 5.0; tree_type : balanced_tree; }
  default_operating_conditions : ss_100C_5v00_lv1v62;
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
    cell_leakage_power : 0.3949;
    leakage_power () { when : "!A"; value : 0.4727; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0.1545; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 0.04117; related_pg_pin : VPWR; }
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
          "0.03109, 0.03551, 0.04166, 0.06661, 0.09166, 0.132, 0.2189", \
          "0.05652, 0.06055, 0.06706, 0.07895, 0.1033, 0.1438, 0.2297", \
          "0.08876, 0.0927, 0.09946, 0.1109, 0.132, 0.1696, 0.2534", \
          "0.1293, 0.1344, 0.141, 0.1539, 0.1765, 0.2187, 0.305", \
          "0.1839, 0.1885, 0.1965, 0.2109, 0.2364, 0.2843, 0.385", \
          "0.2579, 0.2635, 0.2731, 0.2897, 0.3194, 0.3733, 0.4866", \
          "0.3637, 0.3703, 0.3814, 0.401, 0.4356, 0.4973, 0.6212");
        }

        rise_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.1055, 0.1071, 0.1098, 0.1182, 0.1461, 0.2231, 0.3953", \
          "0.1153, 0.1171, 0.1198, 0.1277, 0.1519, 0.2228, 0.3959", \
          "0.1448, 0.1463, 0.1495, 0.155, 0.178, 0.2402, 0.4003", \
          "0.2046, 0.208, 0.2128, 0.2233, 0.2463, 0.2983, 0.4382", \
          "0.3032, 0.3085, 0.3168, 0.3336, 0.3679, 0.4342, 0.5588", \
          "0.4696, 0.4768, 0.4888, 0.5136, 0.5636, 0.6567, 0.8172", \
          "0.7592, 0.7687, 0.7844, 0.8175, 0.8861, 1.016, 1.235");
        }

        cell_fall (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.06465, 0.07464, 0.08647, 0.1067, 0.1419, 0.2072, 0.3363", \
          "0.07456, 0.08491, 0.09834, 0.1195, 0.1547, 0.2203, 0.3492", \
          "0.08894, 0.1001, 0.1145, 0.1365, 0.173, 0.2399, 0.369", \
          "0.101, 0.1143, 0.1316, 0.1576, 0.1975, 0.2658, 0.3959", \
          "0.1076, 0.1233, 0.1446, 0.1766, 0.2236, 0.2981, 0.4319", \
          "0.1053, 0.1219, 0.1466, 0.1856, 0.2432, 0.3286, 0.4721", \
          "0.08573, 0.1, 0.1247, 0.17, 0.2412, 0.3455, 0.5048");
        }

        fall_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.09869, 0.104, 0.09728, 0.08514, 0.1345, 0.2421, 0.4664", \
          "0.09146, 0.06395, 0.0675, 0.08861, 0.1354, 0.2425, 0.4666", \
          "0.05563, 0.06029, 0.06878, 0.09177, 0.1396, 0.245, 0.4672", \
          "0.06694, 0.07141, 0.08085, 0.1017, 0.1461, 0.2492, 0.469", \
          "0.1148, 0.1118, 0.1149, 0.129, 0.1675, 0.2627, 0.4757", \
          "0.232, 0.2191, 0.2068, 0.2049, 0.2307, 0.3089, 0.5", \
          "0.4532, 0.434, 0.4113, 0.385, 0.3795, 0.4416, 0.6116");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.009698, 0.007504, 0.004142, -0.001539, -0.009615, -0.01874, -0.02695", \
          "0.01658, 0.01429, 0.01085, 0.00512, -0.003156, -0.01285, -0.02184", \
          "0.0462, 0.04402, 0.04063, 0.03475, 0.0258, 0.01452, 0.003194", \
          "0.1182, 0.1161, 0.1128, 0.1069, 0.09731, 0.08378, 0.06835", \
          "0.2802, 0.2781, 0.2748, 0.2688, 0.2585, 0.2423, 0.2208", \
          "0.6173, 0.6152, 0.6118, 0.6056, 0.5946, 0.5761, 0.5478", \
          "1.296, 1.294, 1.291, 1.284, 1.272, 1.252, 1.218");
        }

        fall_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.2473, 0.2468, 0.2462, 0.2456, 0.2452, 0.245, 0.2449", \
          "0.2581, 0.2576, 0.2569, 0.2561, 0.2554, 0.2549, 0.2546", \
          "0.2844, 0.284, 0.2835, 0.2826, 0.2817, 0.2809, 0.2803", \
          "0.3461, 0.3443, 0.3428, 0.3419, 0.3411, 0.3401, 0.3393", \
          "0.4944, 0.4907, 0.4857, 0.4779, 0.469, 0.4665, 0.4656", \
          "0.8129, 0.8083, 0.8014, 0.7896, 0.7709, 0.7435, 0.7255", \
          "1.469, 1.464, 1.456, 1.442, 1.417, 1.377, 1.314");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (3, 5.5);
      capacitance : 0.01033;
    }
  }
  cell (drvhv_lsdn_4) {
    area : 90.9312;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    cell_leakage_power : 1.379;
    leakage_power () { when : "!A"; value : 1.024; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0.3597; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 1.024; related_pg_pin : VPWR; }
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
          "0.1962, 0.207, 0.2226, 0.2484, 0.2941, 0.3793, 0.5454", \
          "0.2067, 0.2181, 0.2331, 0.2594, 0.305, 0.3899, 0.556", \
          "0.2332, 0.2447, 0.2598, 0.2857, 0.3311, 0.416, 0.5823", \
          "0.2794, 0.29, 0.3051, 0.3305, 0.3761, 0.4611, 0.6274", \
          "0.3481, 0.3584, 0.3735, 0.3987, 0.4438, 0.529, 0.695", \
          "0.4458, 0.4566, 0.4718, 0.4976, 0.5427, 0.6268, 0.7923", \
          "0.5819, 0.5928, 0.6087, 0.636, 0.6833, 0.7673, 0.93");
        }

        rise_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.03743, 0.04709, 0.06533, 0.1016, 0.1781, 0.3359, 0.6579", \
          "0.03804, 0.04792, 0.06546, 0.1021, 0.1781, 0.3359, 0.6579", \
          "0.03651, 0.04831, 0.06503, 0.1025, 0.1784, 0.3359, 0.6579", \
          "0.04012, 0.05064, 0.06749, 0.1049, 0.1798, 0.3366, 0.6581", \
          "0.04863, 0.05869, 0.07474, 0.1091, 0.1832, 0.3386, 0.6588", \
          "0.06648, 0.07567, 0.09108, 0.1223, 0.1917, 0.3434, 0.661", \
          "0.1022, 0.1106, 0.1255, 0.1539, 0.2148, 0.3566, 0.6665");
        }

        cell_fall (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.1386, 0.1454, 0.1565, 0.1765, 0.2126, 0.2978, 0.4692", \
          "0.1528, 0.1594, 0.1706, 0.1903, 0.2267, 0.3113, 0.4828", \
          "0.1813, 0.1876, 0.1983, 0.2176, 0.2533, 0.3377, 0.5089", \
          "0.2206, 0.2271, 0.2379, 0.2573, 0.293, 0.3779, 0.5489", \
          "0.2747, 0.2817, 0.2921, 0.3117, 0.348, 0.4335, 0.6059", \
          "0.3409, 0.3478, 0.3592, 0.3798, 0.4165, 0.5034, 0.6823", \
          "0.4141, 0.4219, 0.4334, 0.4553, 0.4941, 0.5806, 0.7697");
        }

        fall_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.09432, 0.09321, 0.0958, 0.1109, 0.1751, 0.3196, 0.6198", \
          "0.09381, 0.0936, 0.09582, 0.1118, 0.1751, 0.3196, 0.6198", \
          "0.1002, 0.09975, 0.1016, 0.1159, 0.1772, 0.3202, 0.62", \
          "0.1154, 0.1145, 0.1158, 0.1276, 0.1861, 0.3251, 0.6219", \
          "0.1435, 0.1427, 0.1423, 0.1518, 0.205, 0.337, 0.6287", \
          "0.1882, 0.1872, 0.1864, 0.1923, 0.2392, 0.3652, 0.6497", \
          "0.2571, 0.2558, 0.2548, 0.2572, 0.2972, 0.4163, 0.695");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.3887, 0.3895, 0.3917, 0.3955, 0.4, 0.4036, 0.4059", \
          "0.3941, 0.3947, 0.3964, 0.3997, 0.404, 0.4078, 0.4103", \
          "0.4325, 0.4329, 0.4341, 0.4368, 0.4408, 0.4447, 0.4475", \
          "0.5514, 0.55, 0.549, 0.5494, 0.5516, 0.5549, 0.5579", \
          "0.8254, 0.8225, 0.8195, 0.817, 0.8165, 0.8179, 0.82", \
          "1.427, 1.421, 1.415, 1.407, 1.4, 1.395, 1.394", \
          "2.664, 2.657, 2.648, 2.634, 2.617, 2.602, 2.59");
        }

        fall_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.8894, 0.8735, 0.8525, 0.8264, 0.8031, 0.7877, 0.7789", \
          "0.9026, 0.8869, 0.8657, 0.8386, 0.8152, 0.7998, 0.791", \
          "0.9594, 0.9431, 0.9212, 0.893, 0.8672, 0.8499, 0.84", \
          "1.103, 1.086, 1.063, 1.032, 1.001, 0.9788, 0.9658", \
          "1.417, 1.4, 1.375, 1.339, 1.301, 1.27, 1.25", \
          "2.063, 2.045, 2.018, 1.976, 1.925, 1.879, 1.847", \
          "3.344, 3.325, 3.296, 3.248, 3.183, 3.116, 3.062");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (3, 5.5);
      capacitance : 0.01113;
    }
  }
  cell (drvhv_lsup_1) {
    area : 56.8320;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 1.423;
    leakage_power () { when : "!A"; value : 1.514; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 1.332; related_pg_pin : VPWR; }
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
          "0.8708, 0.8972, 0.9348, 1.003, 1.129, 1.384, 1.91", \
          "0.8917, 0.9181, 0.9557, 1.024, 1.15, 1.405, 1.931", \
          "0.9385, 0.9648, 1.002, 1.071, 1.197, 1.452, 1.977", \
          "1.046, 1.072, 1.11, 1.178, 1.305, 1.559, 2.085", \
          "1.287, 1.314, 1.351, 1.42, 1.546, 1.801, 2.327", \
          "1.799, 1.826, 1.863, 1.932, 2.058, 2.314, 2.84", \
          "2.826, 2.852, 2.89, 2.959, 3.086, 3.342, 3.868");
        }

        rise_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.1098, 0.1334, 0.1767, 0.2644, 0.4503, 0.845, 1.657", \
          "0.1098, 0.1335, 0.1768, 0.2644, 0.4503, 0.845, 1.657", \
          "0.1099, 0.1331, 0.1764, 0.2643, 0.4502, 0.845, 1.657", \
          "0.1099, 0.133, 0.1763, 0.2643, 0.4502, 0.845, 1.657", \
          "0.1099, 0.1331, 0.1768, 0.264, 0.4502, 0.845, 1.657", \
          "0.1093, 0.1333, 0.1767, 0.2642, 0.4501, 0.8449, 1.657", \
          "0.1074, 0.1312, 0.1751, 0.2627, 0.4494, 0.8447, 1.657");
        }

        cell_fall (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.7098, 0.7305, 0.7579, 0.8014, 0.8694, 0.9794, 1.173", \
          "0.7326, 0.7533, 0.7806, 0.8241, 0.8921, 1.002, 1.195", \
          "0.7854, 0.806, 0.8338, 0.8773, 0.945, 1.055, 1.248", \
          "0.9081, 0.9287, 0.9561, 0.9996, 1.067, 1.178, 1.371", \
          "1.174, 1.195, 1.222, 1.266, 1.333, 1.444, 1.637", \
          "1.724, 1.745, 1.772, 1.816, 1.883, 1.993, 2.187", \
          "2.827, 2.848, 2.876, 2.919, 2.986, 3.096, 3.289");
        }

        fall_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.09599, 0.1077, 0.123, 0.1493, 0.1997, 0.3035, 0.5249", \
          "0.09594, 0.1078, 0.1229, 0.1493, 0.1997, 0.3034, 0.5249", \
          "0.09728, 0.1083, 0.1233, 0.1493, 0.199, 0.3036, 0.5248", \
          "0.09651, 0.108, 0.1227, 0.1491, 0.1995, 0.3033, 0.5248", \
          "0.09622, 0.1077, 0.1232, 0.1494, 0.1997, 0.3035, 0.5249", \
          "0.09621, 0.1083, 0.123, 0.1496, 0.1999, 0.3034, 0.5249", \
          "0.1007, 0.1113, 0.1264, 0.1521, 0.2009, 0.3046, 0.5253");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.7852, 0.7684, 0.7526, 0.7331, 0.7077, 0.6757, 0.6407", \
          "0.7832, 0.7666, 0.7506, 0.7312, 0.7059, 0.6738, 0.6389", \
          "0.7837, 0.7669, 0.7511, 0.7316, 0.7063, 0.6743, 0.6393", \
          "0.7947, 0.7779, 0.7621, 0.7427, 0.7174, 0.6854, 0.6505", \
          "0.8361, 0.8196, 0.8036, 0.7842, 0.7591, 0.7272, 0.6923", \
          "0.9417, 0.9252, 0.9093, 0.89, 0.8652, 0.834, 0.7996", \
          "1.161, 1.145, 1.13, 1.111, 1.087, 1.058, 1.024");
        }

        fall_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.9794, 0.962, 0.9416, 0.9158, 0.8906, 0.8728, 0.8605", \
          "0.9748, 0.9578, 0.9369, 0.9112, 0.8861, 0.8683, 0.856", \
          "0.9738, 0.9562, 0.9359, 0.9099, 0.8847, 0.8669, 0.8546", \
          "0.9878, 0.9706, 0.9499, 0.924, 0.8988, 0.8809, 0.8686", \
          "1.037, 1.02, 0.9994, 0.9734, 0.9481, 0.9302, 0.918", \
          "1.155, 1.137, 1.117, 1.09, 1.065, 1.047, 1.035", \
          "1.402, 1.384, 1.362, 1.335, 1.307, 1.288, 1.275");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : LVPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (1.62, 1.98);
      capacitance : 0.1089;
      rise_capacitance : 0.01674;
      fall_capacitance : 0.1089;
    }
  }
  cell (drvhv_lsup_4) {
    area : 65.3568;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 2.057;
    leakage_power () { when : "!A"; value : 1.588; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 2.526; related_pg_pin : VPWR; }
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
          "1.162, 1.203, 1.258, 1.35, 1.518, 1.85, 2.54", \
          "1.183, 1.224, 1.279, 1.371, 1.539, 1.871, 2.561", \
          "1.229, 1.269, 1.324, 1.417, 1.584, 1.916, 2.606", \
          "1.329, 1.37, 1.425, 1.517, 1.685, 2.017, 2.707", \
          "1.556, 1.597, 1.652, 1.744, 1.912, 2.244, 2.934", \
          "2.051, 2.092, 2.147, 2.239, 2.407, 2.739, 3.429", \
          "3.067, 3.108, 3.162, 3.255, 3.424, 3.757, 4.447");
        }

        rise_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.1729, 0.2037, 0.2541, 0.3638, 0.5971, 1.103, 2.163", \
          "0.173, 0.2036, 0.2541, 0.3638, 0.5972, 1.103, 2.163", \
          "0.173, 0.2038, 0.2541, 0.3639, 0.5971, 1.103, 2.163", \
          "0.1734, 0.2034, 0.2539, 0.3637, 0.5973, 1.103, 2.163", \
          "0.1731, 0.2039, 0.2538, 0.364, 0.5973, 1.103, 2.163", \
          "0.1731, 0.2032, 0.2539, 0.3636, 0.5971, 1.103, 2.163", \
          "0.1718, 0.2026, 0.2531, 0.363, 0.5965, 1.103, 2.163");
        }

        cell_fall (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.9313, 0.9648, 1.01, 1.084, 1.205, 1.411, 1.787", \
          "0.9562, 0.9899, 1.035, 1.109, 1.23, 1.436, 1.812", \
          "1.011, 1.045, 1.09, 1.164, 1.285, 1.491, 1.867", \
          "1.134, 1.167, 1.213, 1.287, 1.408, 1.613, 1.989", \
          "1.4, 1.434, 1.479, 1.553, 1.674, 1.879, 2.255", \
          "1.953, 1.986, 2.032, 2.106, 2.226, 2.432, 2.808", \
          "3.07, 3.103, 3.149, 3.222, 3.343, 3.548, 3.924");
        }

        fall_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.1431, 0.1661, 0.1976, 0.2525, 0.3569, 0.572, 1.027", \
          "0.1426, 0.1662, 0.1979, 0.2525, 0.357, 0.572, 1.027", \
          "0.1436, 0.1665, 0.1974, 0.2523, 0.3568, 0.572, 1.027", \
          "0.1434, 0.1666, 0.1978, 0.2524, 0.357, 0.572, 1.027", \
          "0.1425, 0.1662, 0.1979, 0.2526, 0.3571, 0.572, 1.027", \
          "0.1434, 0.1666, 0.198, 0.2524, 0.3571, 0.572, 1.027", \
          "0.1441, 0.1671, 0.1982, 0.2529, 0.3574, 0.5722, 1.027");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "1.81, 1.712, 1.604, 1.496, 1.374, 1.235, 1.101", \
          "1.808, 1.71, 1.603, 1.494, 1.372, 1.234, 1.099", \
          "1.808, 1.709, 1.602, 1.493, 1.371, 1.233, 1.098", \
          "1.814, 1.715, 1.608, 1.499, 1.378, 1.239, 1.105", \
          "1.844, 1.745, 1.638, 1.53, 1.408, 1.27, 1.135", \
          "1.938, 1.839, 1.732, 1.624, 1.503, 1.366, 1.231", \
          "2.159, 2.061, 1.954, 1.848, 1.73, 1.597, 1.461");
        }

        fall_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "1.768, 1.691, 1.598, 1.481, 1.372, 1.299, 1.251", \
          "1.765, 1.688, 1.596, 1.479, 1.37, 1.297, 1.249", \
          "1.766, 1.689, 1.596, 1.479, 1.37, 1.298, 1.249", \
          "1.78, 1.703, 1.611, 1.494, 1.385, 1.312, 1.263", \
          "1.83, 1.753, 1.66, 1.543, 1.434, 1.361, 1.312", \
          "1.949, 1.872, 1.78, 1.662, 1.553, 1.48, 1.431", \
          "2.206, 2.128, 2.035, 1.916, 1.805, 1.731, 1.682");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : LVPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (1.62, 1.98);
      capacitance : 0.1275;
      rise_capacitance : 0.01676;
      fall_capacitance : 0.1275;
    }
  }
}
