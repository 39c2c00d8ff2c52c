library (drvhv__ff_n40C_5v00_lv1v80) {
  /* DRVHV_SKY130A: sky130 g5v0d10v5 cells, characterised by driverows (ngspice 45 on
     Magic-extracted netlists with parasitic caps), ff models, -40 C, 5.0 V. */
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
  nom_process : 0.5;
  nom_temperature : -40;
  nom_voltage : 5.0;
  voltage_map (VPWR, 5.0);
  voltage_map (LVPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 5.0);
  voltage_map (VNB, 0);
  operating_conditions (ff_n40C_5v00_lv1v80) { process : 0.5; temperature : -40; voltage : 5.0; tree_type : balanced_tree; }
  default_operating_conditions : ff_n40C_5v00_lv1v80;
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
    cell_leakage_power : 0.04395;
    leakage_power () { when : "!A"; value : 0.02588; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0.009984; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 0.02594; related_pg_pin : VPWR; }
    leakage_power () { when : "A"; value : 0.0261; related_pg_pin : LVPWR; }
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
          "0.0309, 0.03361, 0.03782, 0.04771, 0.06333, 0.08958, 0.1442", \
          "0.05025, 0.05252, 0.05647, 0.06475, 0.0777, 0.1025, 0.1558", \
          "0.07339, 0.07662, 0.0821, 0.08943, 0.1042, 0.1303, 0.1822", \
          "0.1038, 0.1072, 0.113, 0.1221, 0.1385, 0.1689, 0.2308", \
          "0.1432, 0.1468, 0.1526, 0.164, 0.1827, 0.2184, 0.2917", \
          "0.1914, 0.1966, 0.2034, 0.2166, 0.2388, 0.2801, 0.3653", \
          "0.2539, 0.2593, 0.2677, 0.2829, 0.3091, 0.3561, 0.4524");
        }

        rise_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.06858, 0.06943, 0.07172, 0.07605, 0.09064, 0.133, 0.2349", \
          "0.07939, 0.08017, 0.08206, 0.08658, 0.1004, 0.1378, 0.2352", \
          "0.1075, 0.11, 0.1134, 0.1184, 0.1306, 0.1624, 0.2484", \
          "0.1525, 0.1565, 0.1612, 0.1708, 0.1893, 0.2255, 0.2996", \
          "0.2251, 0.2302, 0.2369, 0.2526, 0.2819, 0.3339, 0.423", \
          "0.3444, 0.351, 0.3612, 0.3847, 0.4282, 0.5043, 0.6273", \
          "0.5478, 0.5558, 0.5714, 0.6038, 0.6668, 0.7765, 0.9506");
        }

        cell_fall (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.04866, 0.05503, 0.06348, 0.077, 0.09943, 0.1407, 0.2221", \
          "0.05716, 0.06438, 0.07389, 0.0879, 0.1113, 0.1532, 0.2348", \
          "0.07012, 0.07793, 0.08928, 0.1052, 0.1298, 0.1719, 0.2541", \
          "0.08391, 0.09319, 0.1064, 0.1256, 0.1536, 0.1989, 0.2819", \
          "0.09706, 0.1091, 0.1246, 0.1481, 0.1819, 0.2328, 0.3205", \
          "0.108, 0.1213, 0.1401, 0.1692, 0.2114, 0.2719, 0.3675", \
          "0.116, 0.1269, 0.147, 0.1821, 0.2355, 0.3114, 0.4216");
        }

        fall_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.06131, 0.04161, 0.04107, 0.05298, 0.08213, 0.146, 0.281", \
          "0.04245, 0.03659, 0.04349, 0.05631, 0.08422, 0.147, 0.2812", \
          "0.04043, 0.04234, 0.04734, 0.06, 0.08652, 0.1491, 0.2821", \
          "0.0501, 0.05164, 0.05573, 0.06829, 0.09484, 0.1531, 0.2841", \
          "0.08442, 0.08143, 0.08206, 0.09109, 0.1129, 0.1661, 0.2923", \
          "0.164, 0.1544, 0.1451, 0.1424, 0.1596, 0.208, 0.3172", \
          "0.3129, 0.2978, 0.2815, 0.2623, 0.2564, 0.2956, 0.4074");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.02589, 0.02286, 0.01847, 0.01135, 0.00106, -0.01118, -0.02271", \
          "0.04643, 0.0435, 0.03901, 0.03142, 0.02038, 0.006838, -0.006499", \
          "0.102, 0.0992, 0.09514, 0.08824, 0.07702, 0.06127, 0.0436", \
          "0.2266, 0.2241, 0.2203, 0.2133, 0.2015, 0.1832, 0.1593", \
          "0.4848, 0.4823, 0.4785, 0.4714, 0.459, 0.4383, 0.4072", \
          "1.002, 0.9997, 0.9958, 0.9887, 0.9758, 0.9532, 0.9159", \
          "2.032, 2.029, 2.025, 2.018, 2.005, 1.981, 1.939");
        }

        fall_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.2512, 0.2515, 0.2508, 0.2493, 0.2486, 0.2481, 0.2478", \
          "0.2715, 0.2712, 0.2706, 0.2699, 0.2691, 0.2684, 0.2679", \
          "0.3128, 0.3126, 0.3122, 0.3117, 0.3107, 0.3096, 0.3088", \
          "0.4144, 0.411, 0.4069, 0.4012, 0.3996, 0.3986, 0.3975", \
          "0.6456, 0.64, 0.6324, 0.6205, 0.602, 0.583, 0.5815", \
          "1.129, 1.123, 1.113, 1.097, 1.071, 1.028, 0.968", \
          "2.12, 2.113, 2.103, 2.083, 2.05, 1.996, 1.906");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (3, 5.5);
      capacitance : 0.01046;
    }
  }
  cell (drvhv_lsdn_4) {
    area : 90.9312;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    cell_leakage_power : 0.148;
    leakage_power () { when : "!A"; value : 0.1036; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0.0233; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 0.1036; related_pg_pin : VPWR; }
    leakage_power () { when : "A"; value : 0.06533; related_pg_pin : LVPWR; }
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
          "0.1383, 0.1451, 0.1557, 0.1722, 0.2017, 0.2555, 0.3611", \
          "0.1487, 0.1571, 0.1668, 0.1839, 0.213, 0.2668, 0.3724", \
          "0.1725, 0.1796, 0.1899, 0.207, 0.2358, 0.29, 0.3955", \
          "0.2085, 0.216, 0.2261, 0.2428, 0.2716, 0.3255, 0.4311", \
          "0.2605, 0.2681, 0.2775, 0.2942, 0.3227, 0.3767, 0.4819", \
          "0.3289, 0.3366, 0.3467, 0.3639, 0.3928, 0.4458, 0.5502", \
          "0.4147, 0.4223, 0.4329, 0.4513, 0.4824, 0.5368, 0.6389");
        }

        rise_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.02697, 0.03284, 0.04263, 0.06276, 0.1068, 0.1997, 0.3906", \
          "0.02736, 0.03221, 0.04121, 0.06324, 0.1068, 0.1996, 0.3908", \
          "0.02611, 0.03027, 0.04165, 0.06294, 0.1071, 0.1995, 0.3909", \
          "0.03012, 0.03461, 0.04592, 0.06456, 0.1082, 0.2007, 0.3909", \
          "0.03499, 0.04155, 0.04975, 0.0689, 0.1116, 0.2019, 0.3917", \
          "0.04927, 0.0551, 0.06147, 0.08063, 0.1188, 0.2061, 0.3934", \
          "0.07216, 0.07663, 0.08706, 0.1041, 0.1389, 0.2186, 0.3986");
        }

        cell_fall (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.1009, 0.1055, 0.113, 0.1257, 0.1492, 0.203, 0.3114", \
          "0.1166, 0.121, 0.1282, 0.1409, 0.1647, 0.2179, 0.3261", \
          "0.1431, 0.1475, 0.1544, 0.1673, 0.1902, 0.2436, 0.3517", \
          "0.1817, 0.1862, 0.1936, 0.206, 0.2297, 0.2835, 0.392", \
          "0.2351, 0.2404, 0.2479, 0.2612, 0.2851, 0.3402, 0.4509", \
          "0.3059, 0.3114, 0.3198, 0.334, 0.3588, 0.4158, 0.532", \
          "0.3973, 0.4037, 0.412, 0.4277, 0.4539, 0.5119, 0.6371");
        }

        fall_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.05885, 0.05895, 0.06131, 0.07023, 0.1063, 0.1937, 0.374", \
          "0.05923, 0.05907, 0.06113, 0.06962, 0.1076, 0.1938, 0.3739", \
          "0.06492, 0.06525, 0.06657, 0.07459, 0.1093, 0.1947, 0.3744", \
          "0.07567, 0.07571, 0.07776, 0.08423, 0.1165, 0.1995, 0.3766", \
          "0.09539, 0.09495, 0.09506, 0.1002, 0.1317, 0.2107, 0.3842", \
          "0.1243, 0.1237, 0.1239, 0.1277, 0.1553, 0.2321, 0.4043", \
          "0.1678, 0.1673, 0.1671, 0.1693, 0.1931, 0.2677, 0.4377");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.3751, 0.3779, 0.3815, 0.3858, 0.3909, 0.396, 0.3995", \
          "0.3994, 0.3988, 0.3964, 0.4019, 0.4074, 0.4127, 0.4163", \
          "0.4719, 0.4708, 0.468, 0.4716, 0.4768, 0.4819, 0.4861", \
          "0.67, 0.6666, 0.6638, 0.664, 0.6662, 0.6691, 0.6728", \
          "1.086, 1.081, 1.076, 1.071, 1.068, 1.067, 1.069", \
          "1.963, 1.956, 1.946, 1.932, 1.918, 1.907, 1.901", \
          "3.701, 3.693, 3.681, 3.661, 3.635, 3.608, 3.585");
        }

        fall_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.9443, 0.9238, 0.8973, 0.8639, 0.8321, 0.8109, 0.7985", \
          "0.9762, 0.9565, 0.9294, 0.8931, 0.8616, 0.8402, 0.8274", \
          "1.078, 1.057, 1.029, 0.9904, 0.9543, 0.9285, 0.9129", \
          "1.299, 1.277, 1.247, 1.205, 1.161, 1.129, 1.109", \
          "1.762, 1.739, 1.706, 1.657, 1.605, 1.559, 1.528", \
          "2.682, 2.658, 2.621, 2.565, 2.496, 2.43, 2.38", \
          "4.48, 4.454, 4.415, 4.35, 4.263, 4.17, 4.091");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (3, 5.5);
      capacitance : 0.01138;
    }
  }
  cell (drvhv_lsup_1) {
    area : 56.8320;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 0.1654;
    leakage_power () { when : "!A"; value : 0.1537; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 0.177; related_pg_pin : VPWR; }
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
          "0.3415, 0.358, 0.3826, 0.4274, 0.515, 0.6963, 1.068", \
          "0.3633, 0.3799, 0.4045, 0.4492, 0.5369, 0.7181, 1.09", \
          "0.4128, 0.4292, 0.4539, 0.4986, 0.5864, 0.7676, 1.139", \
          "0.5239, 0.5399, 0.5647, 0.6094, 0.6972, 0.8784, 1.25", \
          "0.7539, 0.7701, 0.7949, 0.8398, 0.9278, 1.109, 1.479", \
          "1.189, 1.206, 1.231, 1.276, 1.363, 1.543, 1.911", \
          "1.938, 1.955, 1.98, 2.026, 2.113, 2.292, 2.658");
        }

        rise_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.05753, 0.07531, 0.1027, 0.1619, 0.2892, 0.5556, 1.093", \
          "0.05753, 0.07535, 0.1027, 0.1619, 0.2892, 0.5556, 1.093", \
          "0.05919, 0.07574, 0.1036, 0.1624, 0.2892, 0.5557, 1.093", \
          "0.05969, 0.0745, 0.1034, 0.1622, 0.2892, 0.5557, 1.093", \
          "0.05771, 0.07391, 0.1023, 0.1615, 0.2889, 0.5557, 1.093", \
          "0.05776, 0.07599, 0.1037, 0.1622, 0.2892, 0.5557, 1.093", \
          "0.06466, 0.0811, 0.1092, 0.1674, 0.292, 0.5562, 1.094");
        }

        cell_fall (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.3019, 0.3156, 0.3337, 0.3618, 0.4067, 0.481, 0.6143", \
          "0.3278, 0.3411, 0.3591, 0.3875, 0.4325, 0.5067, 0.64", \
          "0.3858, 0.3996, 0.4175, 0.4456, 0.4904, 0.5648, 0.698", \
          "0.5099, 0.5237, 0.5413, 0.5695, 0.6143, 0.6887, 0.8219", \
          "0.7592, 0.7721, 0.7898, 0.8184, 0.863, 0.9375, 1.071", \
          "1.225, 1.239, 1.257, 1.285, 1.33, 1.405, 1.538", \
          "2.071, 2.085, 2.104, 2.133, 2.179, 2.254, 2.387");
        }

        fall_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.05085, 0.05983, 0.06981, 0.08877, 0.1248, 0.1962, 0.3468", \
          "0.05058, 0.05907, 0.06976, 0.08896, 0.1246, 0.1963, 0.3468", \
          "0.05081, 0.05986, 0.06976, 0.08868, 0.1248, 0.1961, 0.3468", \
          "0.05102, 0.05948, 0.06988, 0.089, 0.1247, 0.1959, 0.3469", \
          "0.05162, 0.0579, 0.07053, 0.08911, 0.1246, 0.1961, 0.347", \
          "0.0575, 0.06554, 0.07569, 0.0936, 0.128, 0.1981, 0.3477", \
          "0.06855, 0.07652, 0.08644, 0.1031, 0.1342, 0.2023, 0.3498");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.5751, 0.5628, 0.5522, 0.5377, 0.519, 0.4981, 0.4802", \
          "0.5759, 0.5643, 0.5529, 0.5386, 0.5199, 0.499, 0.4812", \
          "0.5878, 0.5762, 0.5655, 0.551, 0.5322, 0.5112, 0.4932", \
          "0.6321, 0.6209, 0.6103, 0.5959, 0.5774, 0.5562, 0.5373", \
          "0.7397, 0.7296, 0.719, 0.7058, 0.6881, 0.6666, 0.6447", \
          "0.9545, 0.9428, 0.932, 0.9171, 0.8974, 0.8723, 0.8439", \
          "1.291, 1.275, 1.262, 1.246, 1.224, 1.196, 1.164");
        }

        fall_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.7989, 0.7851, 0.7667, 0.7459, 0.7274, 0.7155, 0.7073", \
          "0.8009, 0.7869, 0.7695, 0.7481, 0.7296, 0.7176, 0.7094", \
          "0.8206, 0.8046, 0.7875, 0.7657, 0.7477, 0.7358, 0.7273", \
          "0.8744, 0.8594, 0.8426, 0.8206, 0.8023, 0.7903, 0.782", \
          "0.994, 0.9785, 0.9598, 0.9378, 0.9188, 0.9069, 0.8985", \
          "1.219, 1.201, 1.182, 1.155, 1.133, 1.118, 1.107", \
          "1.591, 1.572, 1.548, 1.517, 1.486, 1.464, 1.45");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : LVPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (1.62, 1.98);
      capacitance : 0.1024;
      rise_capacitance : 0.01653;
      fall_capacitance : 0.1024;
    }
  }
  cell (drvhv_lsup_4) {
    area : 65.3568;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 0.2172;
    leakage_power () { when : "!A"; value : 0.2057; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 0.2288; related_pg_pin : VPWR; }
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
          "0.4781, 0.5021, 0.5349, 0.594, 0.7071, 0.9427, 1.429", \
          "0.4992, 0.5232, 0.556, 0.6151, 0.7282, 0.9638, 1.45", \
          "0.5452, 0.5693, 0.602, 0.6612, 0.7743, 1.01, 1.496", \
          "0.6488, 0.6729, 0.7056, 0.7648, 0.878, 1.114, 1.6", \
          "0.8719, 0.8962, 0.9287, 0.9881, 1.101, 1.337, 1.822", \
          "1.317, 1.341, 1.374, 1.433, 1.546, 1.78, 2.263", \
          "2.1, 2.127, 2.161, 2.222, 2.335, 2.566, 3.046");
        }

        rise_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.08582, 0.104, 0.1397, 0.2141, 0.3787, 0.7285, 1.44", \
          "0.08567, 0.1042, 0.1398, 0.2141, 0.3787, 0.7285, 1.44", \
          "0.08627, 0.1036, 0.1395, 0.2141, 0.3787, 0.7285, 1.44", \
          "0.08549, 0.1042, 0.1397, 0.2141, 0.3787, 0.7285, 1.44", \
          "0.08569, 0.1037, 0.1383, 0.2141, 0.3783, 0.7285, 1.44", \
          "0.08406, 0.103, 0.138, 0.2131, 0.3783, 0.7285, 1.44", \
          "0.09854, 0.1169, 0.1507, 0.2245, 0.3845, 0.7296, 1.44");
        }

        cell_fall (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.4125, 0.4355, 0.4666, 0.5168, 0.5987, 0.7397, 1.001", \
          "0.4383, 0.4615, 0.4929, 0.5428, 0.6247, 0.7658, 1.027", \
          "0.4966, 0.5196, 0.5506, 0.6008, 0.6827, 0.8237, 1.085", \
          "0.6204, 0.6437, 0.6745, 0.7248, 0.8067, 0.9477, 1.209", \
          "0.8712, 0.8946, 0.9255, 0.9757, 1.058, 1.199, 1.46", \
          "1.352, 1.376, 1.407, 1.456, 1.538, 1.679, 1.94", \
          "2.237, 2.261, 2.291, 2.341, 2.423, 2.564, 2.825");
        }

        fall_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.08824, 0.1042, 0.1249, 0.161, 0.2312, 0.3759, 0.6828", \
          "0.08766, 0.1044, 0.1251, 0.1605, 0.2311, 0.3758, 0.6829", \
          "0.08833, 0.104, 0.1248, 0.1611, 0.2312, 0.3759, 0.6828", \
          "0.08849, 0.1036, 0.1246, 0.1613, 0.2311, 0.376, 0.6829", \
          "0.08843, 0.1034, 0.1246, 0.1614, 0.2313, 0.376, 0.6829", \
          "0.08951, 0.105, 0.1256, 0.162, 0.2321, 0.3762, 0.6831", \
          "0.09503, 0.1113, 0.1325, 0.1681, 0.2369, 0.3795, 0.6844");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "1.313, 1.233, 1.164, 1.091, 1.005, 0.9149, 0.8397", \
          "1.314, 1.232, 1.165, 1.092, 1.005, 0.9151, 0.8399", \
          "1.32, 1.24, 1.172, 1.099, 1.013, 0.9223, 0.847", \
          "1.354, 1.274, 1.205, 1.133, 1.046, 0.9556, 0.8795", \
          "1.457, 1.377, 1.31, 1.238, 1.153, 1.061, 0.9797", \
          "1.724, 1.643, 1.579, 1.507, 1.418, 1.315, 1.214", \
          "2.233, 2.138, 2.05, 1.963, 1.862, 1.741, 1.612");
        }

        fall_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "1.534, 1.455, 1.363, 1.248, 1.155, 1.097, 1.057", \
          "1.536, 1.459, 1.365, 1.251, 1.158, 1.1, 1.06", \
          "1.555, 1.476, 1.383, 1.269, 1.176, 1.117, 1.078", \
          "1.608, 1.531, 1.438, 1.323, 1.231, 1.172, 1.133", \
          "1.732, 1.653, 1.559, 1.444, 1.351, 1.293, 1.254", \
          "1.974, 1.893, 1.798, 1.68, 1.582, 1.521, 1.479", \
          "2.419, 2.337, 2.233, 2.103, 1.989, 1.914, 1.865");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : LVPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (1.62, 1.98);
      capacitance : 0.1163;
      rise_capacitance : 0.01655;
      fall_capacitance : 0.1163;
    }
  }
}
