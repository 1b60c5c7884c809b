/* Written by herecov/sim/characterise.py from ngspice runs on the extracted netlists. Do not edit; run make lib-views. */
library (herecov_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (tt) { process : 1; temperature : 25; voltage : 1.2; }
  default_operating_conditions : tt;
  voltage_map (VSS, 0);
  voltage_map (VDC, 0.25);
  voltage_map (PCK, 1.2);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (constraint) { variable_1 : related_pin_transition; variable_2 : constrained_pin_transition; index_1 ("0.1500, 1.5000"); index_2 ("0.1500, 1.5000"); }
  lu_table_template (delay_pfal_buf) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.1500, 0.3000, 0.4500, 0.7500, 1.5000"); index_2 ("0.00201, 0.00302, 0.00403, 0.00504"); }
  lu_table_template (delay_pfal_xor2) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.1500, 0.3000, 0.4500, 0.7500, 1.5000"); index_2 ("0.00505, 0.00910, 0.01314, 0.01719"); }
  lu_table_template (delay_pfal_maj3) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.1500, 0.3000, 0.4500, 0.7500, 1.5000"); index_2 ("0.00507, 0.00914, 0.01321, 0.01728"); }
  lu_table_template (delay_dcdb_xor2) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.1500, 0.3000, 0.4500, 0.7500, 1.5000"); index_2 ("0.00517, 0.00933, 0.01350, 0.01767"); }
  cell (pfal_tap) {
    area : 4.0320;
    pg_pin (PCK) { voltage_name : PCK; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VDC) { voltage_name : VDC; pg_type : primary_power; }
  }
  cell (pfal_fill) {
    area : 2.0160;
    pg_pin (PCK) { voltage_name : PCK; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VDC) { voltage_name : VDC; pg_type : primary_power; }
  }
  cell (pfal_buf) {
    area : 14.1120;
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VDC) { voltage_name : VDC; pg_type : primary_power; }
    ff (IQ, IQN) { clocked_on : "PCK"; next_state : "A"; clear : "!PCK"; }
    pin (PCK) { direction : input; clock : true; capacitance : 0.00678; }
    pin (A) {
      direction : input;
      capacitance : 0.00101;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0116, -0.0230", "-0.1037, 0.1016"); }
        fall_constraint (constraint) { values ("-0.0089, 0.0173", "-0.0979, 0.1092"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0164, 0.0288", "0.2146, -0.0965"); }
        fall_constraint (constraint) { values ("0.0130, -0.0130", "0.2103, -0.1016"); }
      }
    }
    pin (A_b) {
      direction : input;
      capacitance : 0.00099;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.00501;
      function : "IQ";
      timing () {
        related_pin : "PCK";
        timing_type : rising_edge;
        cell_rise (delay_pfal_buf) { values ("0.0586, 0.0721, 0.0836, 0.0936", "0.0752, 0.0926, 0.1083, 0.1225", "0.0862, 0.1048, 0.1222, 0.1382", "0.1013, 0.1197, 0.1375, 0.1547", "0.1154, 0.1306, 0.1470, 0.1642"); }
        rise_transition (delay_pfal_buf) { values ("0.2198, 0.2345, 0.2498, 0.2663", "0.3550, 0.3661, 0.3765, 0.3863", "0.4857, 0.4969, 0.5079, 0.5184", "0.7653, 0.7704, 0.7770, 0.7842", "1.5132, 1.5161, 1.5190, 1.5220"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_pfal_buf) { values ("0.0314, 0.0377, 0.0435, 0.0488", "0.0367, 0.0448, 0.0525, 0.0597", "0.0394, 0.0483, 0.0569, 0.0651", "0.0419, 0.0517, 0.0613, 0.0705", "0.0443, 0.0547, 0.0651, 0.0753"); }
        fall_transition (delay_pfal_buf) { values ("0.1442, 0.1446, 0.1452, 0.1458", "0.2908, 0.2897, 0.2890, 0.2886", "0.4399, 0.4382, 0.4367, 0.4353", "0.7392, 0.7372, 0.7352, 0.7333", "1.4888, 1.4865, 1.4843, 1.4821"); }
      }
    }
    pin (Y_b) {
      direction : output;
      max_capacitance : 0.00499;
      function : "IQN & PCK";
      timing () {
        related_pin : "PCK";
        timing_sense : positive_unate;
        cell_rise (delay_pfal_buf) { values ("0.0599, 0.0737, 0.0854, 0.0956", "0.0767, 0.0944, 0.1105, 0.1248", "0.0879, 0.1069, 0.1245, 0.1408", "0.1033, 0.1221, 0.1401, 0.1577", "0.1178, 0.1334, 0.1503, 0.1672"); }
        rise_transition (delay_pfal_buf) { values ("0.2235, 0.2389, 0.2552, 0.2729", "0.3576, 0.3689, 0.3795, 0.3897", "0.4877, 0.4992, 0.5104, 0.5212", "0.7656, 0.7710, 0.7778, 0.7853", "1.5133, 1.5162, 1.5191, 1.5221"); }
        cell_fall (delay_pfal_buf) { values ("0.0315, 0.0378, 0.0436, 0.0489", "0.0369, 0.0450, 0.0527, 0.0598", "0.0396, 0.0485, 0.0571, 0.0653", "0.0421, 0.0520, 0.0615, 0.0707", "0.0446, 0.0550, 0.0653, 0.0756"); }
        fall_transition (delay_pfal_buf) { values ("0.1441, 0.1445, 0.1451, 0.1457", "0.2907, 0.2896, 0.2889, 0.2885", "0.4398, 0.4381, 0.4366, 0.4352", "0.7391, 0.7371, 0.7351, 0.7332", "1.4886, 1.4864, 1.4842, 1.4820"); }
      }
    }
  }
  cell (pfal_xor2) {
    area : 28.2240;
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VDC) { voltage_name : VDC; pg_type : primary_power; }
    ff (IQ, IQN) { clocked_on : "PCK"; next_state : "A ^ B"; clear : "!PCK"; }
    pin (PCK) { direction : input; clock : true; capacitance : 0.01652; }
    pin (A) {
      direction : input;
      capacitance : 0.00182;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0287, -0.0058", "-0.1556, -0.0051"); }
        fall_constraint (constraint) { values ("-0.0273, 0.0058", "-0.1484, 0.0051"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0349, 0.0403", "0.2622, 0.0203"); }
        fall_constraint (constraint) { values ("0.0335, 0.0230", "0.2665, 0.0203"); }
      }
    }
    pin (A_b) {
      direction : input;
      capacitance : 0.00175;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00405;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0280, 0.0130", "-0.2017, -0.0152"); }
        fall_constraint (constraint) { values ("-0.0280, 0.0259", "-0.1873, -0.0152"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0335, 0.0130", "0.4033, 0.0305"); }
        fall_constraint (constraint) { values ("0.0321, -0.0029", "0.3918, 0.0254"); }
      }
    }
    pin (B_b) {
      direction : input;
      capacitance : 0.00341;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.00582;
      function : "IQ";
      timing () {
        related_pin : "PCK";
        timing_type : rising_edge;
        cell_rise (delay_pfal_xor2) { values ("0.0903, 0.1101, 0.1276, 0.1484", "0.1195, 0.1489, 0.1736, 0.1954", "0.1360, 0.1724, 0.2033, 0.2306", "0.1529, 0.1979, 0.2377, 0.2733", "0.1678, 0.2194, 0.2679, 0.3137"); }
        rise_transition (delay_pfal_xor2) { values ("0.2413, 0.2836, 0.3320, 0.3897", "0.3832, 0.4147, 0.4485, 0.4850", "0.5294, 0.5586, 0.5859, 0.6157", "0.8067, 0.8401, 0.8707, 0.8988", "1.5286, 1.5470, 1.5695, 1.5957"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_pfal_xor2) { values ("0.0605, 0.0745, 0.0862, 0.0964", "0.0765, 0.0969, 0.1145, 0.1300", "0.0857, 0.1098, 0.1314, 0.1507", "0.0957, 0.1245, 0.1512, 0.1758", "0.1056, 0.1399, 0.1724, 0.2039"); }
        fall_transition (delay_pfal_xor2) { values ("0.1461, 0.1457, 0.1457, 0.1475", "0.2883, 0.2868, 0.2862, 0.2858", "0.4339, 0.4298, 0.4277, 0.4267", "0.7306, 0.7228, 0.7169, 0.7128", "1.4788, 1.4688, 1.4593, 1.4505"); }
      }
    }
    pin (Y_b) {
      direction : output;
      max_capacitance : 0.00575;
      function : "IQN & PCK";
      timing () {
        related_pin : "PCK";
        timing_sense : positive_unate;
        cell_rise (delay_pfal_xor2) { values ("0.0933, 0.1132, 0.1314, 0.1540", "0.1242, 0.1536, 0.1783, 0.2003", "0.1416, 0.1781, 0.2092, 0.2366", "0.1596, 0.2052, 0.2449, 0.2811", "0.1750, 0.2271, 0.2760, 0.3220"); }
        rise_transition (delay_pfal_xor2) { values ("0.2475, 0.2923, 0.3441, 0.4072", "0.3877, 0.4208, 0.4561, 0.4945", "0.5335, 0.5631, 0.5917, 0.6226", "0.8100, 0.8438, 0.8751, 0.9034", "1.5290, 1.5479, 1.5710, 1.5976"); }
        cell_fall (delay_pfal_xor2) { values ("0.0616, 0.0754, 0.0870, 0.0971", "0.0783, 0.0983, 0.1156, 0.1310", "0.0879, 0.1117, 0.1329, 0.1520", "0.0988, 0.1271, 0.1534, 0.1777", "0.1093, 0.1432, 0.1754, 0.2066"); }
        fall_transition (delay_pfal_xor2) { values ("0.1465, 0.1460, 0.1460, 0.1478", "0.2887, 0.2872, 0.2866, 0.2862", "0.4342, 0.4302, 0.4282, 0.4272", "0.7308, 0.7231, 0.7172, 0.7132", "1.4789, 1.4690, 1.4595, 1.4507"); }
      }
    }
  }
  cell (pfal_maj3) {
    area : 38.3040;
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VDC) { voltage_name : VDC; pg_type : primary_power; }
    ff (IQ, IQN) { clocked_on : "PCK"; next_state : "(A & B) | (B & C) | (C & A)"; clear : "!PCK"; }
    pin (PCK) { direction : input; clock : true; capacitance : 0.02517; }
    pin (A) {
      direction : input;
      capacitance : 0.00407;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0526, 0.0230", "-0.2161, -0.1066"); }
        fall_constraint (constraint) { values ("-0.0513, 0.0331", "-0.2132, -0.1016"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0731, 0.1268", "0.3918, 0.1676"); }
        fall_constraint (constraint) { values ("0.0718, 0.1095", "0.3875, 0.1625"); }
      }
    }
    pin (A_b) {
      direction : input;
      capacitance : 0.00404;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00376;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0479, 0.1455", "-0.2362, -0.0762"); }
        fall_constraint (constraint) { values ("-0.0465, 0.1584", "-0.2319, -0.0736"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0957, 0.2650", "0.4552, 0.1930"); }
        fall_constraint (constraint) { values ("0.0937, 0.2463", "0.4523, 0.1904"); }
      }
    }
    pin (B_b) {
      direction : input;
      capacitance : 0.00371;
    }
    pin (C) {
      direction : input;
      capacitance : 0.00193;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0479, 0.0922", "-0.2622, -0.0609"); }
        fall_constraint (constraint) { values ("-0.0465, 0.1037", "-0.2578, -0.0559"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0759, 0.1584", "0.4004, 0.1346"); }
        fall_constraint (constraint) { values ("0.0745, 0.1383", "0.3976, 0.1320"); }
      }
    }
    pin (C_b) {
      direction : input;
      capacitance : 0.00190;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.00807;
      function : "IQ";
      timing () {
        related_pin : "PCK";
        timing_type : rising_edge;
        cell_rise (delay_pfal_maj3) { values ("0.1150, 0.1452, 0.1872, 0.2478", "0.1495, 0.1850, 0.2153, 0.2429", "0.1663, 0.2099, 0.2474, 0.2805", "0.1809, 0.2330, 0.2796, 0.3212", "0.1907, 0.2457, 0.2981, 0.3478"); }
        rise_transition (delay_pfal_maj3) { values ("0.3300, 0.4133, 0.5146, 0.6488", "0.4432, 0.5012, 0.5641, 0.6342", "0.5755, 0.6228, 0.6736, 0.7280", "0.8506, 0.8971, 0.9385, 0.9775", "1.5619, 1.6015, 1.6434, 1.6852"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_pfal_maj3) { values ("0.0673, 0.0821, 0.0942, 0.1045", "0.0891, 0.1112, 0.1298, 0.1459", "0.1033, 0.1301, 0.1532, 0.1738", "0.1228, 0.1552, 0.1845, 0.2112", "0.1481, 0.1879, 0.2254, 0.2611"); }
        fall_transition (delay_pfal_maj3) { values ("0.1354, 0.1297, 0.1265, 0.1264", "0.2735, 0.2656, 0.2592, 0.2535", "0.4157, 0.4043, 0.3958, 0.3888", "0.7095, 0.6918, 0.6773, 0.6658", "1.4564, 1.4346, 1.4137, 1.3940"); }
      }
    }
    pin (Y_b) {
      direction : output;
      max_capacitance : 0.00804;
      function : "IQN & PCK";
      timing () {
        related_pin : "PCK";
        timing_sense : positive_unate;
        cell_rise (delay_pfal_maj3) { values ("0.1167, 0.1484, 0.1928, 0.2589", "0.1517, 0.1875, 0.2181, 0.2460", "0.1686, 0.2127, 0.2504, 0.2839", "0.1830, 0.2356, 0.2827, 0.3249", "0.1928, 0.2482, 0.3012, 0.3514"); }
        rise_transition (delay_pfal_maj3) { values ("0.3362, 0.4224, 0.5283, 0.6718", "0.4473, 0.5067, 0.5713, 0.6436", "0.5784, 0.6268, 0.6788, 0.7343", "0.8525, 0.8996, 0.9412, 0.9809", "1.5623, 1.6022, 1.6445, 1.6865"); }
        cell_fall (delay_pfal_maj3) { values ("0.0674, 0.0822, 0.0943, 0.1047", "0.0893, 0.1114, 0.1299, 0.1460", "0.1035, 0.1302, 0.1534, 0.1739", "0.1230, 0.1555, 0.1847, 0.2113", "0.1484, 0.1882, 0.2256, 0.2613"); }
        fall_transition (delay_pfal_maj3) { values ("0.1351, 0.1294, 0.1263, 0.1262", "0.2733, 0.2654, 0.2590, 0.2532", "0.4155, 0.4041, 0.3956, 0.3886", "0.7093, 0.6916, 0.6771, 0.6656", "1.4562, 1.4345, 1.4135, 1.3938"); }
      }
    }
  }
  cell (dcdb_xor2) {
    area : 34.2720;
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VDC) { voltage_name : VDC; pg_type : primary_power; }
    ff (IQ, IQN) { clocked_on : "PCK"; next_state : "A ^ B"; clear : "!PCK"; }
    pin (PCK) { direction : input; clock : true; capacitance : 0.01641; }
    pin (A) {
      direction : input;
      capacitance : 0.00182;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0171, 0.0317", "0.0835, 0.0457"); }
        fall_constraint (constraint) { values ("-0.0140, 0.0490", "0.1124, 0.0660"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0998, 0.1095", "0.8124, 0.2184"); }
        fall_constraint (constraint) { values ("0.0943, 0.0778", "0.8124, 0.2133"); }
      }
    }
    pin (A_b) {
      direction : input;
      capacitance : 0.00175;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00417;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0164, 0.0375", "-0.1124, 0.0254"); }
        fall_constraint (constraint) { values ("-0.0140, 0.0533", "-0.0447, 0.0355"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0998, 0.0547", "0.8959, 0.2031"); }
        fall_constraint (constraint) { values ("0.0991, 0.0432", "0.8959, 0.2133"); }
      }
    }
    pin (B_b) {
      direction : input;
      capacitance : 0.00353;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.00817;
      function : "IQ";
      timing () {
        related_pin : "PCK";
        timing_type : rising_edge;
        cell_rise (delay_dcdb_xor2) { values ("0.0919, 0.1123, 0.1307, 0.1533", "0.1228, 0.1538, 0.1795, 0.2019", "0.1402, 0.1800, 0.2133, 0.2418", "0.1574, 0.2096, 0.2551, 0.2945", "0.1715, 0.2349, 0.2955, 0.3524"); }
        rise_transition (delay_dcdb_xor2) { values ("0.2682, 0.3374, 0.4342, 0.5891", "0.4178, 0.4681, 0.5271, 0.6000", "0.5783, 0.6223, 0.6712, 0.7268", "0.8991, 0.9462, 0.9875, 1.0318", "1.6594, 1.7287, 1.7880, 1.8396"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_dcdb_xor2) { values ("0.0829, 0.0980, 0.1113, 0.1234", "0.1179, 0.1403, 0.1597, 0.1774", "0.1430, 0.1713, 0.1955, 0.2173", "0.1781, 0.2167, 0.2494, 0.2782", "0.2266, 0.2854, 0.3351, 0.3784"); }
        fall_transition (delay_dcdb_xor2) { values ("0.1114, 0.1003, 0.0992, 0.1041", "0.2402, 0.2227, 0.2059, 0.1923", "0.3757, 0.3537, 0.3346, 0.3156", "0.6625, 0.6292, 0.6023, 0.5796", "1.4046, 1.3618, 1.3210, 1.2833"); }
      }
    }
    pin (Y_b) {
      direction : output;
      max_capacitance : 0.00753;
      function : "IQN & PCK";
      timing () {
        related_pin : "PCK";
        timing_sense : positive_unate;
        cell_rise (delay_dcdb_xor2) { values ("0.0965, 0.1169, 0.1369, 0.1626", "0.1298, 0.1611, 0.1869, 0.2096", "0.1486, 0.1891, 0.2227, 0.2517", "0.1669, 0.2207, 0.2672, 0.3079", "0.1810, 0.2463, 0.3091, 0.3683"); }
        rise_transition (delay_dcdb_xor2) { values ("0.2878, 0.3729, 0.5028, 0.7482", "0.4346, 0.4933, 0.5652, 0.6585", "0.5948, 0.6457, 0.7033, 0.7708", "0.9214, 0.9696, 1.0173, 1.0693", "1.6965, 1.7699, 1.8313, 1.8844"); }
        cell_fall (delay_dcdb_xor2) { values ("0.0860, 0.1011, 0.1143, 0.1254", "0.1232, 0.1455, 0.1650, 0.1829", "0.1500, 0.1783, 0.2027, 0.2246", "0.1887, 0.2274, 0.2600, 0.2887", "0.2449, 0.3036, 0.3535, 0.3973"); }
        fall_transition (delay_dcdb_xor2) { values ("0.1031, 0.0938, 0.0953, 0.1036", "0.2273, 0.2065, 0.1888, 0.1788", "0.3597, 0.3335, 0.3107, 0.2889", "0.6426, 0.6035, 0.5719, 0.5445", "1.3819, 1.3306, 1.2819, 1.2371"); }
      }
    }
  }
}
