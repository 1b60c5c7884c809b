/* Written by herecov/sim/characterise.py from ngspice runs on the extracted netlists. Do not edit; run make lib-views. */
/* The rising output did not settle in these runs, so at their grid points the delay tables
   hold the runs with equal loads on both outputs only:
   pfal_buf delays at ss, PCK slew 150 ps, load 5.00 fF, inputs 0, other output unloaded: no rising crossing of 0.864 V after 1.745e-10 s
   pfal_buf delays at ss, PCK slew 150 ps, load 5.00 fF, inputs 1, other output unloaded: no rising crossing of 0.864 V after 1.744e-10 s
   pfal_xor2 delays at ss, PCK slew 150 ps, load 7.75 fF, inputs 00, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_xor2 delays at ss, PCK slew 150 ps, load 7.75 fF, inputs 01, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_xor2 delays at ss, PCK slew 150 ps, load 7.75 fF, inputs 10, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_xor2 delays at ss, PCK slew 150 ps, load 7.75 fF, inputs 11, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_xor2 delays at ss, PCK slew 150 ps, load 10.00 fF, inputs 00, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_xor2 delays at ss, PCK slew 150 ps, load 10.00 fF, inputs 01, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_xor2 delays at ss, PCK slew 150 ps, load 10.00 fF, inputs 10, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_xor2 delays at ss, PCK slew 150 ps, load 10.00 fF, inputs 11, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_xor2 delays at ss, PCK slew 300 ps, load 10.00 fF, inputs 10, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_xor2 delays at ss, PCK slew 300 ps, load 10.00 fF, inputs 11, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 150 ps, load 3.22 fF, inputs 011, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 150 ps, load 3.22 fF, inputs 100, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 150 ps, load 5.43 fF, inputs 011, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 150 ps, load 5.43 fF, inputs 100, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 150 ps, load 7.65 fF, inputs 001, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 150 ps, load 7.65 fF, inputs 010, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 150 ps, load 7.65 fF, inputs 011, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 150 ps, load 7.65 fF, inputs 100, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 150 ps, load 7.65 fF, inputs 101, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 150 ps, load 9.87 fF, inputs 000, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 150 ps, load 9.87 fF, inputs 001, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 150 ps, load 9.87 fF, inputs 010, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 150 ps, load 9.87 fF, inputs 011, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 150 ps, load 9.87 fF, inputs 100, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 150 ps, load 9.87 fF, inputs 101, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 150 ps, load 9.87 fF, inputs 110, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 300 ps, load 5.43 fF, inputs 100, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 300 ps, load 7.65 fF, inputs 011, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 300 ps, load 7.65 fF, inputs 100, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 300 ps, load 9.87 fF, inputs 010, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 300 ps, load 9.87 fF, inputs 011, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 300 ps, load 9.87 fF, inputs 100, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 300 ps, load 9.87 fF, inputs 101, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 450 ps, load 7.65 fF, inputs 100, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 450 ps, load 9.87 fF, inputs 011, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
   pfal_maj3 delays at ss, PCK slew 450 ps, load 9.87 fF, inputs 100, other output unloaded: no rising crossing of 0.54 V after 1e-10 s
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
  lu_table_template (delay_pfal_buf) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.1500, 0.3000, 0.4500, 0.7500, 1.5000"); index_2 ("0.00200, 0.00300, 0.00400, 0.00500"); }
  lu_table_template (delay_pfal_xor2) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.1500, 0.3000, 0.4500, 0.7500, 1.5000"); index_2 ("0.00325, 0.00550, 0.00775, 0.01000"); }
  lu_table_template (delay_pfal_maj3) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.1500, 0.3000, 0.4500, 0.7500, 1.5000"); index_2 ("0.00322, 0.00543, 0.00765, 0.00987"); }
  lu_table_template (delay_dcdb_xor2) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.1500, 0.3000, 0.4500, 0.7500, 1.5000"); index_2 ("0.00502, 0.00905, 0.01307, 0.01710"); }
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
    pin (PCK) { direction : input; clock : true; capacitance : 0.00741; }
    pin (A) {
      direction : input;
      capacitance : 0.00100;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0130, -0.1642", "-0.1584, 0.1498"); }
        fall_constraint (constraint) { values ("-0.0085, -0.0893", "-0.1498, 0.1625"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0267, 0.2189", "0.2319, -0.1320"); }
        fall_constraint (constraint) { values ("0.0212, 0.1527", "0.2218, -0.1473"); }
      }
    }
    pin (A_b) {
      direction : input;
      capacitance : 0.00098;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.00500;
      function : "IQ";
      timing () {
        related_pin : "PCK";
        timing_type : rising_edge;
        cell_rise (delay_pfal_buf) { values ("0.0776, 0.0965, 0.1123, 0.0900", "0.1071, 0.1349, 0.1598, 0.1815", "0.1279, 0.1608, 0.1911, 0.2182", "0.1592, 0.1977, 0.2340, 0.2675", "0.2136, 0.2564, 0.2971, 0.3355"); }
        rise_transition (delay_pfal_buf) { values ("0.3243, 0.3819, 0.4744, 0.2212", "0.4402, 0.4709, 0.5052, 0.5456", "0.5765, 0.5994, 0.6240, 0.6500", "0.8455, 0.8687, 0.8905, 0.9111", "1.5108, 1.5174, 1.5273, 1.5407"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_pfal_buf) { values ("0.0331, 0.0405, 0.0474, 0.0537", "0.0408, 0.0502, 0.0591, 0.0676", "0.0452, 0.0558, 0.0659, 0.0756", "0.0506, 0.0624, 0.0738, 0.0851", "0.0571, 0.0703, 0.0833, 0.0963"); }
        fall_transition (delay_pfal_buf) { values ("0.1544, 0.1571, 0.1595, 0.1616", "0.3007, 0.3032, 0.3058, 0.3084", "0.4485, 0.4502, 0.4523, 0.4545", "0.7467, 0.7474, 0.7482, 0.7494", "1.4956, 1.4956, 1.4956, 1.4957"); }
      }
    }
    pin (Y_b) {
      direction : output;
      max_capacitance : 0.00498;
      function : "IQN & PCK";
      timing () {
        related_pin : "PCK";
        timing_sense : positive_unate;
        cell_rise (delay_pfal_buf) { values ("0.0793, 0.0986, 0.1148, 0.0910", "0.1093, 0.1377, 0.1632, 0.1853", "0.1305, 0.1639, 0.1949, 0.2226", "0.1623, 0.2014, 0.2382, 0.2724", "0.2176, 0.2610, 0.3024, 0.3414"); }
        rise_transition (delay_pfal_buf) { values ("0.3390, 0.4076, 0.5422, 0.2232", "0.4483, 0.4815, 0.5194, 0.5655", "0.5822, 0.6070, 0.6331, 0.6611", "0.8513, 0.8750, 0.8972, 0.9182", "1.5116, 1.5192, 1.5299, 1.5452"); }
        cell_fall (delay_pfal_buf) { values ("0.0333, 0.0407, 0.0475, 0.0538", "0.0410, 0.0504, 0.0593, 0.0678", "0.0455, 0.0560, 0.0661, 0.0758", "0.0509, 0.0626, 0.0741, 0.0853", "0.0575, 0.0706, 0.0836, 0.0966"); }
        fall_transition (delay_pfal_buf) { values ("0.1543, 0.1570, 0.1594, 0.1616", "0.3007, 0.3032, 0.3057, 0.3083", "0.4485, 0.4502, 0.4522, 0.4545", "0.7467, 0.7473, 0.7482, 0.7494", "1.4955, 1.4955, 1.4956, 1.4956"); }
      }
    }
  }
  cell (pfal_xor2) {
    area : 30.2400;
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VDC) { voltage_name : VDC; pg_type : primary_power; }
    ff (IQ, IQN) { clocked_on : "PCK"; next_state : "A ^ B"; clear : "!PCK"; }
    pin (PCK) { direction : input; clock : true; capacitance : 0.01106; }
    pin (A) {
      direction : input;
      capacitance : 0.00100;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0171, -0.0346", "-0.0375, 0.1422"); }
        fall_constraint (constraint) { values ("-0.0219, -0.1152", "-0.0461, 0.1219"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0191, 0.0605", "0.0720, -0.1270"); }
        fall_constraint (constraint) { values ("0.0260, 0.1354", "0.0864, -0.1066"); }
      }
    }
    pin (A_b) {
      direction : input;
      capacitance : 0.00099;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00225;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0103, 0.0000", "-0.1599, 0.1777"); }
        fall_constraint (constraint) { values ("-0.0075, 0.1138", "-0.1498, 0.1828"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0164, 0.0230", "0.1772, -0.1676"); }
        fall_constraint (constraint) { values ("0.0157, -0.0663", "0.1743, -0.1625"); }
      }
    }
    pin (B_b) {
      direction : input;
      capacitance : 0.00152;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.00500;
      function : "IQ";
      timing () {
        related_pin : "PCK";
        timing_type : rising_edge;
        cell_rise (delay_pfal_xor2) { values ("0.1532, 0.2517, 0.1569, 0.1763", "0.2146, 0.2524, 0.3128, 0.2300", "0.2713, 0.3173, 0.3584, 0.4088", "0.3576, 0.4203, 0.4730, 0.5206", "0.4899, 0.5838, 0.6642, 0.7331"); }
        rise_transition (delay_pfal_xor2) { values ("0.3852, 0.6730, 0.2870, 0.3136", "0.4763, 0.5648, 0.7269, 0.4073", "0.6113, 0.6712, 0.7534, 0.8887", "0.9018, 0.9431, 0.9915, 1.0502", "1.5767, 1.6306, 1.6794, 1.7235"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_pfal_xor2) { values ("0.0782, 0.0963, 0.1111, 0.1238", "0.1017, 0.1290, 0.1516, 0.1711", "0.1154, 0.1489, 0.1772, 0.2020", "0.1324, 0.1732, 0.2093, 0.2415", "0.1555, 0.2037, 0.2488, 0.2910"); }
        fall_transition (delay_pfal_xor2) { values ("0.1937, 0.2144, 0.2372, 0.2614", "0.3445, 0.3579, 0.3739, 0.3920", "0.4972, 0.5125, 0.5253, 0.5388", "0.7960, 0.8153, 0.8325, 0.8477", "1.5371, 1.5568, 1.5772, 1.5973"); }
      }
    }
    pin (Y_b) {
      direction : output;
      max_capacitance : 0.00499;
      function : "IQN & PCK";
      timing () {
        related_pin : "PCK";
        timing_sense : positive_unate;
        cell_rise (delay_pfal_xor2) { values ("0.1493, 0.2403, 0.1565, 0.1758", "0.2109, 0.2476, 0.3025, 0.2296", "0.2656, 0.3112, 0.3514, 0.3968", "0.3487, 0.4112, 0.4633, 0.5101", "0.4754, 0.5696, 0.6487, 0.7182"); }
        rise_transition (delay_pfal_xor2) { values ("0.3656, 0.6211, 0.2863, 0.3129", "0.4655, 0.5445, 0.6842, 0.4080", "0.6028, 0.6578, 0.7306, 0.8420", "0.8952, 0.9342, 0.9788, 1.0320", "1.5709, 1.6225, 1.6709, 1.7136"); }
        cell_fall (delay_pfal_xor2) { values ("0.0771, 0.0954, 0.1103, 0.1231", "0.0999, 0.1273, 0.1502, 0.1699", "0.1132, 0.1467, 0.1753, 0.2004", "0.1292, 0.1698, 0.2063, 0.2390", "0.1504, 0.1983, 0.2437, 0.2864"); }
        fall_transition (delay_pfal_xor2) { values ("0.1926, 0.2135, 0.2364, 0.2607", "0.3434, 0.3567, 0.3728, 0.3909", "0.4959, 0.5112, 0.5240, 0.5375", "0.7945, 0.8137, 0.8310, 0.8463", "1.5352, 1.5547, 1.5753, 1.5954"); }
      }
    }
  }
  cell (pfal_maj3) {
    area : 40.3200;
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VDC) { voltage_name : VDC; pg_type : primary_power; }
    ff (IQ, IQN) { clocked_on : "PCK"; next_state : "(A & B) | (B & C) | (C & A)"; clear : "!PCK"; }
    pin (PCK) { direction : input; clock : true; capacitance : 0.01454; }
    pin (A) {
      direction : input;
      capacitance : 0.00218;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0335, 0.0058", "-0.1383, 0.0559"); }
        fall_constraint (constraint) { values ("-0.0314, 0.0490", "-0.1282, 0.0609"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0588, 0.2564", "0.2189, 0.0355"); }
        fall_constraint (constraint) { values ("0.0472, 0.1801", "0.1527, 0.0000"); }
      }
    }
    pin (A_b) {
      direction : input;
      capacitance : 0.00222;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00168;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0335, 0.0879", "-0.1268, 0.0660"); }
        fall_constraint (constraint) { values ("-0.0273, 0.2017", "-0.1095, 0.0813"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0868, 0.4581", "0.2809, 0.0203"); }
        fall_constraint (constraint) { values ("0.0786, 0.3976", "0.2650, 0.0000"); }
      }
    }
    pin (B_b) {
      direction : input;
      capacitance : 0.00167;
    }
    pin (C) {
      direction : input;
      capacitance : 0.00078;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0280, 0.0562", "-0.1325, 0.1371"); }
        fall_constraint (constraint) { values ("-0.0246, 0.1167", "-0.1210, 0.1473"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0656, 0.3889", "0.2045, -0.0559"); }
        fall_constraint (constraint) { values ("0.0602, 0.3515", "0.1916, -0.0609"); }
      }
    }
    pin (C_b) {
      direction : input;
      capacitance : 0.00078;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.00618;
      function : "IQ";
      timing () {
        related_pin : "PCK";
        timing_type : rising_edge;
        cell_rise (delay_pfal_maj3) { values ("0.1572, 0.1827, 0.2106, 0.2405", "0.2958, 0.2344, 0.2539, 0.2759", "0.3470, 0.4324, 0.3118, 0.3338", "0.4527, 0.5331, 0.6063, 0.7097", "0.6051, 0.7188, 0.8174, 0.9061"); }
        rise_transition (delay_pfal_maj3) { values ("0.3508, 0.3803, 0.4202, 0.4667", "0.7030, 0.4805, 0.5063, 0.5375", "0.7746, 0.9535, 0.6329, 0.6571", "1.0147, 1.1138, 1.2436, 1.4487", "1.6728, 1.7531, 1.8258, 1.8946"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_pfal_maj3) { values ("0.0942, 0.1127, 0.1284, 0.1446", "0.1298, 0.1585, 0.1824, 0.2029", "0.1530, 0.1896, 0.2202, 0.2468", "0.1839, 0.2316, 0.2726, 0.3089", "0.2281, 0.2909, 0.3481, 0.4000"); }
        fall_transition (delay_pfal_maj3) { values ("0.1874, 0.2086, 0.2321, 0.2575", "0.3382, 0.3507, 0.3663, 0.3842", "0.4901, 0.4999, 0.5095, 0.5220", "0.7866, 0.8005, 0.8123, 0.8223", "1.5206, 1.5346, 1.5498, 1.5648"); }
      }
    }
    pin (Y_b) {
      direction : output;
      max_capacitance : 0.00622;
      function : "IQN & PCK";
      timing () {
        related_pin : "PCK";
        timing_sense : positive_unate;
        cell_rise (delay_pfal_maj3) { values ("0.1608, 0.1858, 0.2136, 0.2434", "0.3123, 0.2366, 0.2559, 0.2779", "0.3546, 0.4538, 0.3140, 0.3357", "0.4617, 0.5428, 0.6181, 0.7442", "0.6163, 0.7293, 0.8281, 0.9174"); }
        rise_transition (delay_pfal_maj3) { values ("0.3572, 0.3854, 0.4247, 0.4711", "0.7380, 0.4837, 0.5091, 0.5401", "0.7932, 0.9965, 0.6352, 0.6591", "1.0253, 1.1297, 1.2707, 1.5118", "1.6790, 1.7601, 1.8338, 1.9052"); }
        cell_fall (delay_pfal_maj3) { values ("0.0955, 0.1138, 0.1295, 0.1457", "0.1318, 0.1602, 0.1838, 0.2042", "0.1554, 0.1916, 0.2221, 0.2485", "0.1868, 0.2343, 0.2751, 0.3111", "0.2320, 0.2948, 0.3515, 0.4032"); }
        fall_transition (delay_pfal_maj3) { values ("0.1882, 0.2094, 0.2329, 0.2583", "0.3387, 0.3512, 0.3669, 0.3847", "0.4906, 0.5003, 0.5099, 0.5225", "0.7873, 0.8010, 0.8127, 0.8227", "1.5211, 1.5351, 1.5504, 1.5654"); }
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
      capacitance : 0.00161;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0260, 0.0230", "0.0720, 0.0355"); }
        fall_constraint (constraint) { values ("-0.0280, -0.0202", "0.0778, 0.0254"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.1367, 0.1296", "0.7994, 0.2996"); }
        fall_constraint (constraint) { values ("0.1408, 0.1671", "0.8081, 0.3098"); }
      }
    }
    pin (A_b) {
      direction : input;
      capacitance : 0.00158;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00402;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0270, 0.0086", "-0.1527, 0.0000"); }
        fall_constraint (constraint) { values ("-0.0260, 0.0259", "-0.1354, 0.0000"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.1518, 0.0922", "0.9075, 0.2945"); }
        fall_constraint (constraint) { values ("0.1518, 0.0864", "0.9104, 0.3098"); }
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
        cell_rise (delay_dcdb_xor2) { values ("0.1232, 0.1556, 0.1968, 0.2515", "0.1750, 0.2098, 0.2393, 0.2691", "0.2117, 0.2563, 0.2933, 0.3261", "0.2612, 0.3229, 0.3740, 0.4183", "0.3229, 0.4155, 0.4944, 0.5642"); }
        rise_transition (delay_dcdb_xor2) { values ("0.3515, 0.4859, 0.6978, 1.1232", "0.4812, 0.5725, 0.6876, 0.8439", "0.6332, 0.7108, 0.8012, 0.9115", "0.9542, 1.0199, 1.0924, 1.1739", "1.7440, 1.8272, 1.8960, 1.9584"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_dcdb_xor2) { values ("0.1076, 0.1244, 0.1395, 0.1495", "0.1584, 0.1838, 0.2059, 0.2259", "0.1968, 0.2291, 0.2570, 0.2825", "0.2561, 0.2997, 0.3371, 0.3707", "0.3533, 0.4206, 0.4778, 0.5283"); }
        fall_transition (delay_dcdb_xor2) { values ("0.1151, 0.1127, 0.1252, 0.1466", "0.2388, 0.2162, 0.1997, 0.1985", "0.3706, 0.3454, 0.3199, 0.2961", "0.6422, 0.6114, 0.5831, 0.5542", "1.3634, 1.3102, 1.2658, 1.2296"); }
      }
    }
    pin (Y_b) {
      direction : output;
      max_capacitance : 0.00740;
      function : "IQN & PCK";
      timing () {
        related_pin : "PCK";
        timing_sense : positive_unate;
        cell_rise (delay_dcdb_xor2) { values ("0.1232, 0.1554, 0.1960, 0.2514", "0.1747, 0.2096, 0.2392, 0.2688", "0.2108, 0.2556, 0.2928, 0.3256", "0.2594, 0.3213, 0.3726, 0.4171", "0.3194, 0.4121, 0.4912, 0.5611"); }
        rise_transition (delay_dcdb_xor2) { values ("0.3496, 0.4795, 0.6819, 1.1063", "0.4807, 0.5705, 0.6823, 0.8315", "0.6330, 0.7097, 0.7985, 0.9059", "0.9544, 1.0194, 1.0912, 1.1716", "1.7452, 1.8278, 1.8962, 1.9582"); }
        cell_fall (delay_dcdb_xor2) { values ("0.1070, 0.1240, 0.1393, 0.1474", "0.1576, 0.1831, 0.2051, 0.2251", "0.1958, 0.2283, 0.2562, 0.2816", "0.2546, 0.2987, 0.3363, 0.3699", "0.3510, 0.4192, 0.4769, 0.5276"); }
        fall_transition (delay_dcdb_xor2) { values ("0.1152, 0.1133, 0.1253, 0.1566", "0.2349, 0.2137, 0.1994, 0.2002", "0.3659, 0.3411, 0.3170, 0.2957", "0.6366, 0.6058, 0.5777, 0.5496", "1.3573, 1.3032, 1.2582, 1.2219"); }
      }
    }
  }
}
