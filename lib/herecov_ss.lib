/* Written by herecov/sim/characterise.py from ngspice runs on the extracted netlists. Do not edit; run make lib-views. */
/* The rising output did not settle in these runs, so at their grid points the delay tables
   hold the runs with equal loads on both outputs only:
   pfal_maj3 delays at ss, PCK slew 150 ps, load 16.52 fF, inputs 011, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 150 ps, load 16.52 fF, inputs 100, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   dcdb_xor2 delays at ss, PCK slew 150 ps, load 17.09 fF, inputs 00, other output unloaded: no rising crossing of 0.864 V after 2.195e-10 s
*/
library (herecov_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (ss) { process : 1; temperature : 125; voltage : 1.08; }
  default_operating_conditions : ss;
  voltage_map (VSS, 0);
  voltage_map (VDC, 0.25);
  voltage_map (PCK, 1.08);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (constraint) { variable_1 : related_pin_transition; variable_2 : constrained_pin_transition; index_1 ("0.1500, 1.5000"); index_2 ("0.1500, 1.5000"); }
  lu_table_template (delay_pfal_buf) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.1500, 0.3000, 0.4500, 0.7500, 1.5000"); index_2 ("0.00197, 0.00295, 0.00392, 0.00497"); }
  lu_table_template (delay_pfal_xor2) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.1500, 0.3000, 0.4500, 0.7500, 1.5000"); index_2 ("0.00491, 0.00881, 0.01272, 0.01662"); }
  lu_table_template (delay_pfal_maj3) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.1500, 0.3000, 0.4500, 0.7500, 1.5000"); index_2 ("0.00488, 0.00876, 0.01264, 0.01652"); }
  lu_table_template (delay_dcdb_xor2) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.1500, 0.3000, 0.4500, 0.7500, 1.5000"); index_2 ("0.00502, 0.00905, 0.01307, 0.01709"); }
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
    pin (PCK) { direction : input; clock : true; capacitance : 0.00681; }
    pin (A) {
      direction : input;
      capacitance : 0.00097;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0260, -0.1556", "-0.1930, 0.0711"); }
        fall_constraint (constraint) { values ("-0.0219, -0.0893", "-0.1844, 0.0863"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0328, 0.1642", "0.2809, -0.0559"); }
        fall_constraint (constraint) { values ("0.0287, 0.1008", "0.2708, -0.0711"); }
      }
    }
    pin (A_b) {
      direction : input;
      capacitance : 0.00095;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.00497;
      function : "IQ";
      timing () {
        related_pin : "PCK";
        timing_type : rising_edge;
        cell_rise (delay_pfal_buf) { values ("0.0866, 0.1038, 0.1179, 0.1359", "0.1189, 0.1453, 0.1676, 0.1883", "0.1405, 0.1723, 0.2001, 0.2263", "0.1711, 0.2086, 0.2422, 0.2753", "0.2184, 0.2593, 0.2970, 0.3353"); }
        rise_transition (delay_pfal_buf) { values ("0.3138, 0.3555, 0.4040, 0.4714", "0.4375, 0.4656, 0.4945, 0.5282", "0.5749, 0.5970, 0.6203, 0.6460", "0.8432, 0.8669, 0.8889, 0.9111", "1.5227, 1.5316, 1.5434, 1.5601"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_pfal_buf) { values ("0.0461, 0.0544, 0.0617, 0.0687", "0.0582, 0.0699, 0.0805, 0.0909", "0.0651, 0.0788, 0.0914, 0.1041", "0.0729, 0.0891, 0.1043, 0.1197", "0.0818, 0.1006, 0.1184, 0.1375"); }
        fall_transition (delay_pfal_buf) { values ("0.1490, 0.1507, 0.1520, 0.1532", "0.2922, 0.2934, 0.2947, 0.2963", "0.4387, 0.4383, 0.4387, 0.4395", "0.7362, 0.7342, 0.7325, 0.7314", "1.4847, 1.4819, 1.4792, 1.4764"); }
      }
    }
    pin (Y_b) {
      direction : output;
      max_capacitance : 0.00495;
      function : "IQN & PCK";
      timing () {
        related_pin : "PCK";
        timing_sense : positive_unate;
        cell_rise (delay_pfal_buf) { values ("0.0886, 0.1063, 0.1207, 0.1425", "0.1217, 0.1486, 0.1714, 0.1925", "0.1437, 0.1761, 0.2043, 0.2311", "0.1747, 0.2128, 0.2472, 0.2810", "0.2230, 0.2647, 0.3031, 0.3420"); }
        rise_transition (delay_pfal_buf) { values ("0.3256, 0.3716, 0.4268, 0.5078", "0.4453, 0.4751, 0.5061, 0.5426", "0.5806, 0.6044, 0.6289, 0.6561", "0.8491, 0.8732, 0.8956, 0.9182", "1.5234, 1.5329, 1.5458, 1.5634"); }
        cell_fall (delay_pfal_buf) { values ("0.0463, 0.0546, 0.0618, 0.0688", "0.0585, 0.0702, 0.0807, 0.0911", "0.0654, 0.0791, 0.0917, 0.1043", "0.0733, 0.0894, 0.1047, 0.1200", "0.0823, 0.1011, 0.1189, 0.1380"); }
        fall_transition (delay_pfal_buf) { values ("0.1489, 0.1505, 0.1519, 0.1531", "0.2921, 0.2932, 0.2946, 0.2961", "0.4385, 0.4382, 0.4386, 0.4394", "0.7360, 0.7340, 0.7324, 0.7313", "1.4845, 1.4818, 1.4791, 1.4762"); }
      }
    }
  }
  cell (pfal_xor2) {
    area : 28.2240;
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VDC) { voltage_name : VDC; pg_type : primary_power; }
    ff (IQ, IQN) { clocked_on : "PCK"; next_state : "A ^ B"; clear : "!PCK"; }
    pin (PCK) { direction : input; clock : true; capacitance : 0.01655; }
    pin (A) {
      direction : input;
      capacitance : 0.00173;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0403, -0.0230", "-0.2161, -0.0305"); }
        fall_constraint (constraint) { values ("-0.0383, -0.0058", "-0.1988, -0.0152"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0506, 0.0691", "0.2550, 0.0559"); }
        fall_constraint (constraint) { values ("0.0485, 0.0461", "0.2650, 0.0508"); }
      }
    }
    pin (A_b) {
      direction : input;
      capacitance : 0.00167;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00391;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0410, 0.0058", "-0.2924, -0.0508"); }
        fall_constraint (constraint) { values ("-0.0410, 0.0230", "-0.2722, -0.0508"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0506, 0.0317", "0.4192, 0.0686"); }
        fall_constraint (constraint) { values ("0.0485, 0.0115", "0.4033, 0.0660"); }
      }
    }
    pin (B_b) {
      direction : input;
      capacitance : 0.00327;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.00573;
      function : "IQ";
      timing () {
        related_pin : "PCK";
        timing_type : rising_edge;
        cell_rise (delay_pfal_xor2) { values ("0.1189, 0.1481, 0.1854, 0.2334", "0.1674, 0.2020, 0.2313, 0.2587", "0.2007, 0.2447, 0.2815, 0.3139", "0.2443, 0.3038, 0.3538, 0.3970", "0.2966, 0.3794, 0.4523, 0.5168"); }
        rise_transition (delay_pfal_xor2) { values ("0.3078, 0.3899, 0.4916, 0.6249", "0.4414, 0.5015, 0.5682, 0.6442", "0.5881, 0.6401, 0.6955, 0.7553", "0.8866, 0.9342, 0.9786, 1.0262", "1.5850, 1.6416, 1.6957, 1.7460"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_pfal_xor2) { values ("0.0832, 0.0993, 0.1126, 0.1241", "0.1130, 0.1376, 0.1583, 0.1762", "0.1321, 0.1631, 0.1896, 0.2125", "0.1572, 0.1968, 0.2320, 0.2629", "0.1892, 0.2414, 0.2894, 0.3334"); }
        fall_transition (delay_pfal_xor2) { values ("0.1532, 0.1561, 0.1621, 0.1702", "0.2965, 0.2967, 0.2964, 0.2968", "0.4395, 0.4396, 0.4400, 0.4400", "0.7296, 0.7262, 0.7254, 0.7256", "1.4719, 1.4606, 1.4517, 1.4458"); }
      }
    }
    pin (Y_b) {
      direction : output;
      max_capacitance : 0.00567;
      function : "IQN & PCK";
      timing () {
        related_pin : "PCK";
        timing_sense : positive_unate;
        cell_rise (delay_pfal_xor2) { values ("0.1227, 0.1545, 0.1955, 0.2504", "0.1736, 0.2081, 0.2376, 0.2668", "0.2088, 0.2528, 0.2898, 0.3223", "0.2555, 0.3148, 0.3649, 0.4087", "0.3117, 0.3949, 0.4685, 0.5330"); }
        rise_transition (delay_pfal_xor2) { values ("0.3216, 0.4110, 0.5247, 0.6800", "0.4521, 0.5161, 0.5878, 0.6707", "0.5974, 0.6524, 0.7112, 0.7750", "0.8955, 0.9437, 0.9907, 1.0408", "1.5915, 1.6499, 1.7057, 1.7567"); }
        cell_fall (delay_pfal_xor2) { values ("0.0846, 0.1004, 0.1136, 0.1250", "0.1152, 0.1394, 0.1598, 0.1775", "0.1351, 0.1655, 0.1915, 0.2143", "0.1614, 0.2004, 0.2349, 0.2654", "0.1962, 0.2470, 0.2943, 0.3376"); }
        fall_transition (delay_pfal_xor2) { values ("0.1538, 0.1568, 0.1627, 0.1707", "0.2973, 0.2974, 0.2969, 0.2974", "0.4403, 0.4404, 0.4407, 0.4406", "0.7303, 0.7271, 0.7263, 0.7265", "1.4722, 1.4610, 1.4523, 1.4466"); }
      }
    }
  }
  cell (pfal_maj3) {
    area : 38.3040;
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VDC) { voltage_name : VDC; pg_type : primary_power; }
    ff (IQ, IQN) { clocked_on : "PCK"; next_state : "(A & B) | (B & C) | (C & A)"; clear : "!PCK"; }
    pin (PCK) { direction : input; clock : true; capacitance : 0.02519; }
    pin (A) {
      direction : input;
      capacitance : 0.00388;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0697, 0.0029", "-0.2953, -0.1523"); }
        fall_constraint (constraint) { values ("-0.0677, 0.0173", "-0.2910, -0.1498"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.1080, 0.1512", "0.4307, 0.2311"); }
        fall_constraint (constraint) { values ("0.1060, 0.1354", "0.4235, 0.2285"); }
      }
    }
    pin (A_b) {
      direction : input;
      capacitance : 0.00388;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00355;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0629, 0.1340", "-0.3183, -0.1143"); }
        fall_constraint (constraint) { values ("-0.0608, 0.1512", "-0.3111, -0.1092"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.1620, 0.4105", "0.5675, 0.2996"); }
        fall_constraint (constraint) { values ("0.1586, 0.3904", "0.5618, 0.2945"); }
      }
    }
    pin (B_b) {
      direction : input;
      capacitance : 0.00355;
    }
    pin (C) {
      direction : input;
      capacitance : 0.00182;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0629, 0.0835", "-0.3543, -0.0939"); }
        fall_constraint (constraint) { values ("-0.0608, 0.1037", "-0.3486, -0.0889"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.1354, 0.2924", "0.4955, 0.2234"); }
        fall_constraint (constraint) { values ("0.1319, 0.2694", "0.4897, 0.2158"); }
      }
    }
    pin (C_b) {
      direction : input;
      capacitance : 0.00182;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.00788;
      function : "IQ";
      timing () {
        related_pin : "PCK";
        timing_type : rising_edge;
        cell_rise (delay_pfal_maj3) { values ("0.1868, 0.2794, 0.4354, 0.2225", "0.2245, 0.2745, 0.3423, 0.4343", "0.2693, 0.3251, 0.3726, 0.4291", "0.3240, 0.4003, 0.4638, 0.5195", "0.3797, 0.4839, 0.5752, 0.6565"); }
        rise_transition (delay_pfal_maj3) { values ("0.5617, 0.7878, 1.1372, 0.5752", "0.6284, 0.7703, 0.9393, 1.1546", "0.7442, 0.8590, 0.9863, 1.1329", "1.0070, 1.0989, 1.1950, 1.2980", "1.6910, 1.7795, 1.8575, 1.9274"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_pfal_maj3) { values ("0.0895, 0.1061, 0.1196, 0.1314", "0.1256, 0.1516, 0.1728, 0.1911", "0.1505, 0.1836, 0.2111, 0.2348", "0.1861, 0.2296, 0.2666, 0.2991", "0.2439, 0.3016, 0.3538, 0.4012"); }
        fall_transition (delay_pfal_maj3) { values ("0.1383, 0.1362, 0.1394, 0.1476", "0.2765, 0.2670, 0.2583, 0.2529", "0.4161, 0.4053, 0.3959, 0.3869", "0.6998, 0.6842, 0.6722, 0.6620", "1.4363, 1.4077, 1.3835, 1.3637"); }
      }
    }
    pin (Y_b) {
      direction : output;
      max_capacitance : 0.00788;
      function : "IQN & PCK";
      timing () {
        related_pin : "PCK";
        timing_sense : positive_unate;
        cell_rise (delay_pfal_maj3) { values ("0.1931, 0.2919, 0.4701, 0.2240", "0.2280, 0.2805, 0.3523, 0.4516", "0.2735, 0.3299, 0.3784, 0.4385", "0.3289, 0.4059, 0.4700, 0.5264", "0.3844, 0.4898, 0.5820, 0.6643"); }
        rise_transition (delay_pfal_maj3) { values ("0.5805, 0.8204, 1.2093, 0.5784", "0.6411, 0.7888, 0.9662, 1.1956", "0.7544, 0.8731, 1.0053, 1.1585", "1.0145, 1.1088, 1.2078, 1.3137", "1.6960, 1.7854, 1.8642, 1.9351"); }
        cell_fall (delay_pfal_maj3) { values ("0.0897, 0.1063, 0.1198, 0.1316", "0.1258, 0.1518, 0.1730, 0.1912", "0.1508, 0.1838, 0.2113, 0.2350", "0.1865, 0.2299, 0.2669, 0.2993", "0.2443, 0.3020, 0.3542, 0.4015"); }
        fall_transition (delay_pfal_maj3) { values ("0.1379, 0.1358, 0.1390, 0.1473", "0.2762, 0.2666, 0.2579, 0.2525", "0.4157, 0.4050, 0.3955, 0.3865", "0.6995, 0.6839, 0.6719, 0.6616", "1.4360, 1.4074, 1.3832, 1.3634"); }
      }
    }
  }
  cell (dcdb_xor2) {
    area : 34.2720;
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VDC) { voltage_name : VDC; pg_type : primary_power; }
    ff (IQ, IQN) { clocked_on : "PCK"; next_state : "A ^ B"; clear : "!PCK"; }
    pin (PCK) { direction : input; clock : true; capacitance : 0.01651; }
    pin (A) {
      direction : input;
      capacitance : 0.00173;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0239, 0.0173", "0.0835, 0.0355"); }
        fall_constraint (constraint) { values ("-0.0198, 0.0432", "0.1239, 0.0609"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.1429, 0.1743", "0.8124, 0.3098"); }
        fall_constraint (constraint) { values ("0.1347, 0.1412", "0.8009, 0.2971"); }
      }
    }
    pin (A_b) {
      direction : input;
      capacitance : 0.00167;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00402;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0239, 0.0259", "-0.1556, 0.0051"); }
        fall_constraint (constraint) { values ("-0.0219, 0.0475", "-0.0864, 0.0203"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.1524, 0.1124", "0.9017, 0.2996"); }
        fall_constraint (constraint) { values ("0.1497, 0.0951", "0.8959, 0.3047"); }
      }
    }
    pin (B_b) {
      direction : input;
      capacitance : 0.00340;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.00802;
      function : "IQ";
      timing () {
        related_pin : "PCK";
        timing_type : rising_edge;
        cell_rise (delay_dcdb_xor2) { values ("0.1206, 0.1519, 0.1919, 0.1751", "0.1709, 0.2064, 0.2363, 0.2656", "0.2060, 0.2517, 0.2895, 0.3226", "0.2530, 0.3162, 0.3683, 0.4132", "0.3104, 0.4044, 0.4848, 0.5553"); }
        rise_transition (delay_dcdb_xor2) { values ("0.3439, 0.4725, 0.6704, 0.4145", "0.4764, 0.5655, 0.6767, 0.8256", "0.6291, 0.7054, 0.7937, 0.9004", "0.9509, 1.0154, 1.0871, 1.1668", "1.7380, 1.8219, 1.8913, 1.9529"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_dcdb_xor2) { values ("0.1050, 0.1222, 0.1375, 0.1376", "0.1545, 0.1805, 0.2030, 0.2231", "0.1918, 0.2248, 0.2532, 0.2789", "0.2484, 0.2936, 0.3319, 0.3657", "0.3415, 0.4107, 0.4690, 0.5201"); }
        fall_transition (delay_dcdb_xor2) { values ("0.1150, 0.1131, 0.1249, 0.1579", "0.2389, 0.2177, 0.2022, 0.2005", "0.3707, 0.3464, 0.3224, 0.3002", "0.6426, 0.6124, 0.5853, 0.5577", "1.3657, 1.3129, 1.2688, 1.2332"); }
      }
    }
    pin (Y_b) {
      direction : output;
      max_capacitance : 0.00740;
      function : "IQN & PCK";
      timing () {
        related_pin : "PCK";
        timing_sense : positive_unate;
        cell_rise (delay_dcdb_xor2) { values ("0.1265, 0.1621, 0.2082, 0.1792", "0.1801, 0.2156, 0.2459, 0.2788", "0.2180, 0.2638, 0.3019, 0.3354", "0.2692, 0.3334, 0.3859, 0.4314", "0.3317, 0.4285, 0.5115, 0.5829"); }
        rise_transition (delay_dcdb_xor2) { values ("0.3803, 0.5452, 0.8351, 0.4263", "0.5049, 0.6119, 0.7527, 0.9570", "0.6557, 0.7454, 0.8526, 0.9885", "0.9763, 1.0519, 1.1363, 1.2323", "1.7804, 1.8667, 1.9380, 2.0103"); }
        cell_fall (delay_dcdb_xor2) { values ("0.1086, 0.1255, 0.1390, 0.1398", "0.1607, 0.1864, 0.2088, 0.2282", "0.2003, 0.2333, 0.2616, 0.2872", "0.2615, 0.3064, 0.3442, 0.3787", "0.3636, 0.4331, 0.4918, 0.5430"); }
        fall_transition (delay_dcdb_xor2) { values ("0.1071, 0.1091, 0.1270, 0.1567", "0.2234, 0.1995, 0.1887, 0.1937", "0.3510, 0.3216, 0.2945, 0.2765", "0.6171, 0.5800, 0.5460, 0.5126", "1.3322, 1.2687, 1.2156, 1.1717"); }
      }
    }
  }
}
