library (drvhv__ff_n40C_3v30_lv1v80) {
  /* DRVHV_SKY130A: sky130 g5v0d10v5 cells, characterised by driverows (ngspice 45 on
     Magic-extracted netlists with parasitic caps), ff models, -40 C, 3.3 V. */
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
  nom_voltage : 3.3;
  voltage_map (VPWR, 3.3);
  voltage_map (LVPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 3.3);
  voltage_map (VNB, 0);
  operating_conditions (ff_n40C_3v30_lv1v80) { process : 0.5; temperature : -40; voltage : 3.3; tree_type : balanced_tree; }
  default_operating_conditions : ff_n40C_3v30_lv1v80;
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
    cell_leakage_power : 0.02908;
    leakage_power () { when : "!A"; value : 0.01119; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0.009984; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 0.01089; related_pg_pin : VPWR; }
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
          "0.05933, 0.06283, 0.06928, 0.08106, 0.1048, 0.1563, 0.27", \
          "0.07467, 0.07851, 0.08489, 0.09633, 0.12, 0.1714, 0.2848", \
          "0.1061, 0.1107, 0.1179, 0.1316, 0.1562, 0.206, 0.3166", \
          "0.144, 0.151, 0.1622, 0.183, 0.2194, 0.2814, 0.3876", \
          "0.1982, 0.2099, 0.2276, 0.2591, 0.313, 0.4007, 0.5384", \
          "0.2909, 0.3083, 0.3351, 0.3825, 0.4603, 0.5823, 0.7699", \
          "0.46, 0.4955, 0.5411, 0.6102, 0.7152, 0.8776, 1.128");
        }

        rise_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.07439, 0.0802, 0.08782, 0.1085, 0.1597, 0.2741, 0.5219", \
          "0.07295, 0.0775, 0.08697, 0.106, 0.1561, 0.2721, 0.5217", \
          "0.08691, 0.09273, 0.1013, 0.1214, 0.168, 0.2788, 0.5224", \
          "0.1414, 0.1519, 0.1667, 0.1905, 0.2314, 0.3275, 0.5508", \
          "0.296, 0.3119, 0.3315, 0.3614, 0.4121, 0.4941, 0.6736", \
          "0.6447, 0.6692, 0.6966, 0.7361, 0.797, 0.895, 1.046", \
          "1.365, 1.407, 1.451, 1.509, 1.59, 1.711, 1.891");
        }

        cell_fall (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.07367, 0.08341, 0.09658, 0.117, 0.1524, 0.22, 0.3538", \
          "0.08772, 0.09893, 0.1121, 0.1331, 0.169, 0.2365, 0.3703", \
          "0.1105, 0.1226, 0.1371, 0.1596, 0.197, 0.2651, 0.3989", \
          "0.1439, 0.1579, 0.1742, 0.1988, 0.2375, 0.3068, 0.4415", \
          "0.1927, 0.2097, 0.2298, 0.2587, 0.3013, 0.3726, 0.5076", \
          "0.265, 0.2864, 0.3119, 0.348, 0.3991, 0.477, 0.6163", \
          "0.3755, 0.4036, 0.4365, 0.4833, 0.5479, 0.6395, 0.7898");
        }

        fall_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.1038, 0.08481, 0.04977, 0.06957, 0.1139, 0.2086, 0.4039", \
          "0.1257, 0.04877, 0.05127, 0.07012, 0.1138, 0.2087, 0.404", \
          "0.1549, 0.04969, 0.05512, 0.07366, 0.1169, 0.2099, 0.404", \
          "0.05249, 0.05578, 0.06265, 0.07929, 0.1209, 0.2126, 0.4056", \
          "0.06203, 0.0661, 0.07391, 0.09155, 0.1299, 0.217, 0.4074", \
          "0.07828, 0.08376, 0.09335, 0.1132, 0.15, 0.2323, 0.4155", \
          "0.1046, 0.1107, 0.1232, 0.1453, 0.185, 0.2635, 0.442");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.03009, 0.02793, 0.02482, 0.01985, 0.01307, 0.005565, -0.001123", \
          "0.02944, 0.02733, 0.02434, 0.01963, 0.01315, 0.005728, -0.001156", \
          "0.03523, 0.03362, 0.03121, 0.02712, 0.02096, 0.01325, 0.005464", \
          "0.05318, 0.0518, 0.0497, 0.04604, 0.04016, 0.03189, 0.02247", \
          "0.09615, 0.0949, 0.09297, 0.08953, 0.0837, 0.07467, 0.06274", \
          "0.1855, 0.1843, 0.1825, 0.1791, 0.1732, 0.1635, 0.1488", \
          "0.3641, 0.363, 0.3612, 0.3578, 0.3518, 0.3414, 0.3243");
        }

        fall_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.1059, 0.1064, 0.1066, 0.1068, 0.1069, 0.1069, 0.107", \
          "0.1064, 0.1067, 0.1069, 0.1071, 0.1071, 0.1072, 0.1072", \
          "0.1117, 0.1119, 0.1119, 0.112, 0.1122, 0.1122, 0.1122", \
          "0.1232, 0.1232, 0.1234, 0.1234, 0.1234, 0.1234, 0.1234", \
          "0.151, 0.1501, 0.1497, 0.1495, 0.1494, 0.1494, 0.1494", \
          "0.2206, 0.2186, 0.2153, 0.2109, 0.206, 0.2048, 0.2048", \
          "0.3768, 0.3731, 0.368, 0.3597, 0.3471, 0.3292, 0.3189");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (3, 5.5);
      capacitance : 0.009705;
    }
  }
  cell (drvhv_lsdn_4) {
    area : 90.9312;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    cell_leakage_power : 0.08846;
    leakage_power () { when : "!A"; value : 0.04415; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0.0233; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 0.04415; related_pg_pin : VPWR; }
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
          "0.1968, 0.2084, 0.2252, 0.2538, 0.3068, 0.4101, 0.6171", \
          "0.2085, 0.2207, 0.2371, 0.266, 0.3187, 0.422, 0.629", \
          "0.2339, 0.2462, 0.2626, 0.2912, 0.3439, 0.4472, 0.6542", \
          "0.2694, 0.2815, 0.2978, 0.3267, 0.3794, 0.4826, 0.6898", \
          "0.3093, 0.3212, 0.3383, 0.3673, 0.4202, 0.5232, 0.7303", \
          "0.3518, 0.3642, 0.3814, 0.411, 0.4646, 0.5679, 0.7743", \
          "0.3842, 0.396, 0.4127, 0.4414, 0.4948, 0.5985, 0.8046");
        }

        rise_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.04831, 0.06083, 0.08067, 0.1277, 0.2296, 0.4433, 0.8784", \
          "0.04785, 0.05916, 0.08197, 0.128, 0.2295, 0.4434, 0.8784", \
          "0.04842, 0.06009, 0.08212, 0.1282, 0.2295, 0.4435, 0.8784", \
          "0.05115, 0.06285, 0.08423, 0.1303, 0.2309, 0.4439, 0.8784", \
          "0.05594, 0.06852, 0.08892, 0.1339, 0.2329, 0.4447, 0.8787", \
          "0.06338, 0.07529, 0.09496, 0.1395, 0.2373, 0.4469, 0.8792", \
          "0.07724, 0.08685, 0.1052, 0.1483, 0.2448, 0.4515, 0.8816");
        }

        cell_fall (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.1253, 0.1342, 0.1464, 0.1701, 0.2196, 0.3129, 0.4919", \
          "0.1425, 0.1511, 0.1635, 0.1874, 0.2369, 0.3303, 0.5092", \
          "0.1765, 0.185, 0.1975, 0.2214, 0.2712, 0.3646, 0.5435", \
          "0.2263, 0.2353, 0.2482, 0.2741, 0.3268, 0.4214, 0.6004", \
          "0.3022, 0.3111, 0.3252, 0.3529, 0.4095, 0.5075, 0.6881", \
          "0.4186, 0.4277, 0.4425, 0.473, 0.5386, 0.6443, 0.8264", \
          "0.5979, 0.6076, 0.6232, 0.6547, 0.7318, 0.858, 1.051");
        }

        fall_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.05197, 0.05451, 0.06079, 0.08861, 0.1533, 0.2795, 0.536", \
          "0.05228, 0.05439, 0.05933, 0.08859, 0.1536, 0.2796, 0.536", \
          "0.0561, 0.05712, 0.06266, 0.09005, 0.1539, 0.28, 0.536", \
          "0.06584, 0.06668, 0.07184, 0.09882, 0.1608, 0.2827, 0.5365", \
          "0.0819, 0.08054, 0.08402, 0.111, 0.1719, 0.2901, 0.5398", \
          "0.1081, 0.1065, 0.1081, 0.1339, 0.1963, 0.3066, 0.5455", \
          "0.1497, 0.1468, 0.1461, 0.1692, 0.2417, 0.3491, 0.5698");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.1469, 0.1487, 0.1512, 0.1546, 0.1581, 0.1607, 0.1623", \
          "0.1463, 0.1482, 0.1506, 0.154, 0.1576, 0.1604, 0.1622", \
          "0.1506, 0.1523, 0.1544, 0.1573, 0.1606, 0.1637, 0.1658", \
          "0.17, 0.1712, 0.1724, 0.1743, 0.177, 0.1801, 0.1827", \
          "0.2198, 0.2201, 0.221, 0.2226, 0.2251, 0.2282, 0.231", \
          "0.3359, 0.335, 0.3348, 0.3352, 0.3367, 0.3391, 0.3419", \
          "0.592, 0.5883, 0.5847, 0.5814, 0.5797, 0.5799, 0.5814");
        }

        fall_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.3931, 0.3737, 0.3541, 0.3439, 0.3403, 0.339, 0.3384", \
          "0.3901, 0.3707, 0.3521, 0.3419, 0.3386, 0.3375, 0.337", \
          "0.3965, 0.3769, 0.3574, 0.3473, 0.3437, 0.3424, 0.342", \
          "0.426, 0.4043, 0.3818, 0.3695, 0.3651, 0.3636, 0.3631", \
          "0.4892, 0.4651, 0.4391, 0.4231, 0.4167, 0.4146, 0.414", \
          "0.6273, 0.601, 0.5688, 0.5447, 0.5342, 0.5303, 0.529", \
          "0.9081, 0.8795, 0.8408, 0.8035, 0.7838, 0.7757, 0.7728");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (3, 5.5);
      capacitance : 0.011;
    }
  }
  cell (drvhv_lsup_1) {
    area : 56.8320;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 0.07149;
    leakage_power () { when : "!A"; value : 0.06623; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 0.07675; related_pg_pin : VPWR; }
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
          "0.2043, 0.2286, 0.2639, 0.3305, 0.4627, 0.7257, 1.249", \
          "0.2261, 0.2504, 0.2856, 0.3522, 0.4844, 0.7474, 1.271", \
          "0.2726, 0.297, 0.3321, 0.3986, 0.5304, 0.7931, 1.317", \
          "0.3718, 0.3957, 0.4304, 0.4958, 0.6263, 0.8878, 1.411", \
          "0.5476, 0.5734, 0.6089, 0.6731, 0.8012, 1.06, 1.581", \
          "0.8358, 0.8629, 0.9008, 0.9653, 1.091, 1.347, 1.865", \
          "1.316, 1.343, 1.383, 1.45, 1.575, 1.827, 2.342");
        }

        rise_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.06156, 0.08517, 0.1257, 0.2127, 0.3945, 0.7627, 1.502", \
          "0.06157, 0.08518, 0.1257, 0.2127, 0.3945, 0.7627, 1.502", \
          "0.0622, 0.08527, 0.1258, 0.2127, 0.3944, 0.7627, 1.502", \
          "0.06102, 0.08587, 0.1264, 0.2129, 0.3945, 0.7627, 1.502", \
          "0.0705, 0.09466, 0.1326, 0.2157, 0.3948, 0.7627, 1.502", \
          "0.07796, 0.1052, 0.1434, 0.2223, 0.3967, 0.7633, 1.502", \
          "0.08591, 0.1135, 0.1539, 0.2312, 0.4004, 0.7641, 1.502");
        }

        cell_fall (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.3258, 0.3433, 0.3666, 0.403, 0.4599, 0.5522, 0.7147", \
          "0.3503, 0.3677, 0.391, 0.4273, 0.4842, 0.5765, 0.7389", \
          "0.4041, 0.4217, 0.4449, 0.4813, 0.5382, 0.6304, 0.7929", \
          "0.5141, 0.5316, 0.5548, 0.5912, 0.6481, 0.7404, 0.9029", \
          "0.7254, 0.7429, 0.766, 0.8024, 0.8594, 0.9517, 1.114", \
          "1.112, 1.13, 1.155, 1.192, 1.251, 1.345, 1.508", \
          "1.82, 1.839, 1.864, 1.903, 1.962, 2.058, 2.223");
        }

        fall_transition (drvhv_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.05576, 0.06675, 0.08193, 0.1066, 0.1528, 0.2414, 0.4247", \
          "0.05657, 0.06703, 0.0817, 0.1068, 0.1531, 0.2413, 0.4247", \
          "0.05702, 0.06725, 0.08157, 0.1071, 0.153, 0.2417, 0.4248", \
          "0.05579, 0.06688, 0.08197, 0.107, 0.153, 0.2416, 0.4248", \
          "0.05668, 0.06745, 0.08209, 0.1074, 0.1531, 0.2418, 0.4248", \
          "0.06171, 0.07337, 0.08744, 0.1129, 0.1583, 0.2453, 0.4268", \
          "0.06604, 0.07768, 0.09175, 0.1175, 0.163, 0.2498, 0.4305");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.1276, 0.1267, 0.1262, 0.1263, 0.1277, 0.13, 0.1321", \
          "0.1269, 0.1263, 0.1258, 0.1259, 0.1272, 0.1295, 0.1317", \
          "0.1301, 0.1291, 0.1287, 0.1287, 0.1297, 0.1317, 0.134", \
          "0.1437, 0.1426, 0.1417, 0.1409, 0.1408, 0.1418, 0.1437", \
          "0.1728, 0.1712, 0.1692, 0.167, 0.1651, 0.1641, 0.1645", \
          "0.2192, 0.2167, 0.214, 0.2107, 0.2068, 0.2033, 0.2012", \
          "0.2922, 0.2887, 0.2854, 0.2811, 0.2758, 0.27, 0.265");
        }

        fall_power (drvhv_power_7x7_x1) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
          "0.299, 0.2947, 0.2908, 0.2878, 0.2864, 0.2855, 0.2848", \
          "0.2989, 0.2945, 0.2907, 0.2876, 0.2861, 0.2852, 0.2845", \
          "0.3044, 0.3005, 0.2962, 0.2933, 0.2919, 0.2909, 0.2902", \
          "0.323, 0.319, 0.3146, 0.3117, 0.3103, 0.3094, 0.3086", \
          "0.3591, 0.355, 0.3506, 0.3476, 0.3462, 0.3453, 0.3447", \
          "0.4254, 0.4207, 0.4157, 0.4114, 0.4092, 0.4082, 0.4073", \
          "0.5353, 0.5302, 0.5244, 0.5192, 0.5164, 0.515, 0.5142");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : LVPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (1.62, 1.98);
      capacitance : 0.05916;
      rise_capacitance : 0.01538;
      fall_capacitance : 0.05916;
    }
  }
  cell (drvhv_lsup_4) {
    area : 65.3568;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 0.09353;
    leakage_power () { when : "!A"; value : 0.08801; related_pg_pin : VPWR; }
    leakage_power () { when : "!A"; value : 0; related_pg_pin : LVPWR; }
    leakage_power () { when : "A"; value : 0.09906; related_pg_pin : VPWR; }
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
          "0.2844, 0.3192, 0.3668, 0.4528, 0.6236, 0.9664, 1.652", \
          "0.3059, 0.3407, 0.3883, 0.4743, 0.6451, 0.9879, 1.674", \
          "0.3509, 0.3857, 0.4333, 0.5193, 0.69, 1.033, 1.718", \
          "0.4474, 0.482, 0.5295, 0.6151, 0.7853, 1.128, 1.813", \
          "0.6424, 0.6766, 0.7234, 0.8074, 0.9753, 1.316, 2", \
          "0.9655, 1.001, 1.051, 1.136, 1.301, 1.637, 2.319", \
          "1.489, 1.526, 1.58, 1.669, 1.831, 2.163, 2.841");
        }

        rise_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.07877, 0.1118, 0.1622, 0.272, 0.5088, 0.9933, 1.965", \
          "0.07878, 0.1118, 0.1622, 0.272, 0.5088, 0.9933, 1.965", \
          "0.07853, 0.1119, 0.1622, 0.272, 0.5088, 0.9933, 1.965", \
          "0.07761, 0.1116, 0.1627, 0.2721, 0.5089, 0.9933, 1.965", \
          "0.08187, 0.1154, 0.1651, 0.2729, 0.509, 0.9933, 1.965", \
          "0.09661, 0.1307, 0.1805, 0.283, 0.5113, 0.9936, 1.965", \
          "0.1116, 0.1458, 0.1995, 0.2986, 0.518, 0.9951, 1.966");
        }

        cell_fall (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.4693, 0.5007, 0.5424, 0.6086, 0.7143, 0.8897, 1.208", \
          "0.4938, 0.5251, 0.5668, 0.633, 0.7387, 0.9141, 1.232", \
          "0.5468, 0.5785, 0.6201, 0.6861, 0.7918, 0.9672, 1.286", \
          "0.6554, 0.6869, 0.7285, 0.7946, 0.9003, 1.076, 1.394", \
          "0.8651, 0.8968, 0.9384, 1.004, 1.11, 1.286, 1.604", \
          "1.264, 1.297, 1.339, 1.405, 1.511, 1.687, 2.005", \
          "1.99, 2.023, 2.066, 2.135, 2.244, 2.422, 2.742");
        }

        fall_transition (drvhv_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.0999, 0.12, 0.1478, 0.1967, 0.2865, 0.4637, 0.836", \
          "0.1005, 0.1204, 0.1477, 0.1967, 0.2864, 0.4637, 0.836", \
          "0.1006, 0.1204, 0.1477, 0.1963, 0.2866, 0.4635, 0.836", \
          "0.1003, 0.1202, 0.1478, 0.1964, 0.2866, 0.4636, 0.836", \
          "0.1008, 0.1205, 0.1477, 0.1963, 0.2866, 0.4636, 0.8359", \
          "0.1058, 0.1253, 0.1522, 0.2, 0.2888, 0.4649, 0.8364", \
          "0.1136, 0.1341, 0.1622, 0.2102, 0.2984, 0.4728, 0.8408");
        }

      }
      internal_power () {
        related_pin : "A";
        rise_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.2443, 0.2375, 0.2322, 0.229, 0.229, 0.2314, 0.2341", \
          "0.2443, 0.2367, 0.2316, 0.2284, 0.2284, 0.2309, 0.2337", \
          "0.2455, 0.2387, 0.2334, 0.23, 0.2298, 0.2322, 0.2351", \
          "0.2566, 0.2494, 0.2438, 0.2396, 0.2382, 0.2397, 0.2427", \
          "0.2993, 0.2895, 0.2815, 0.273, 0.2663, 0.2633, 0.2638", \
          "0.3755, 0.3608, 0.3488, 0.3349, 0.321, 0.3103, 0.3048", \
          "0.4875, 0.4666, 0.4502, 0.4316, 0.4109, 0.3913, 0.3771");
        }

        fall_power (drvhv_power_7x7_x4) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.008, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
          "0.5015, 0.4764, 0.4511, 0.4313, 0.4211, 0.415, 0.4111", \
          "0.5015, 0.4763, 0.4513, 0.4314, 0.4212, 0.4151, 0.4113", \
          "0.5069, 0.4819, 0.4564, 0.4366, 0.4264, 0.4203, 0.4165", \
          "0.5246, 0.4995, 0.4741, 0.4542, 0.444, 0.4379, 0.4341", \
          "0.5606, 0.5354, 0.5098, 0.4898, 0.4796, 0.4737, 0.47", \
          "0.6347, 0.6084, 0.5815, 0.5592, 0.5474, 0.5405, 0.5363", \
          "0.7637, 0.7354, 0.7051, 0.6779, 0.6629, 0.6544, 0.6492");
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : LVPWR;
      related_ground_pin : VGND;
      level_shifter_data_pin : true;
      input_voltage_range (1.62, 1.98);
      capacitance : 0.06542;
      rise_capacitance : 0.01539;
      fall_capacitance : 0.06542;
    }
  }
}
