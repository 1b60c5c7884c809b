/* Written by herecov/sim/characterise.py from ngspice runs on the extracted netlists. Do not edit; run make lib-views. */
/* The rising output did not settle in these runs, so at their grid points the delay tables
   hold the runs with equal loads on both outputs only:
   pfal_xor2 delays at tt, PCK slew 150 ps, load 10.19 fF, inputs 00, other output unloaded: no rising crossing of 0.6 V after 1e-10 s
   pfal_xor2 delays at tt, PCK slew 150 ps, load 10.19 fF, inputs 01, other output unloaded: no rising crossing of 0.6 V after 1e-10 s
   pfal_xor2 delays at tt, PCK slew 150 ps, load 10.19 fF, inputs 10, other output unloaded: no rising crossing of 0.6 V after 1e-10 s
   pfal_xor2 delays at tt, PCK slew 150 ps, load 10.19 fF, inputs 11, other output unloaded: no rising crossing of 0.6 V after 1e-10 s
   pfal_maj3 delays at tt, PCK slew 150 ps, load 5.58 fF, inputs 011, other output unloaded: no rising crossing of 0.6 V after 1e-10 s
   pfal_maj3 delays at tt, PCK slew 150 ps, load 5.58 fF, inputs 100, other output unloaded: no rising crossing of 0.6 V after 1e-10 s
   pfal_maj3 delays at tt, PCK slew 150 ps, load 7.87 fF, inputs 011, other output unloaded: no rising crossing of 0.6 V after 1e-10 s
   pfal_maj3 delays at tt, PCK slew 150 ps, load 7.87 fF, inputs 100, other output unloaded: no rising crossing of 0.6 V after 1e-10 s
   pfal_maj3 delays at tt, PCK slew 150 ps, load 10.16 fF, inputs 010, other output unloaded: no rising crossing of 0.6 V after 1e-10 s
   pfal_maj3 delays at tt, PCK slew 150 ps, load 10.16 fF, inputs 011, other output unloaded: no rising crossing of 0.6 V after 1e-10 s
   pfal_maj3 delays at tt, PCK slew 150 ps, load 10.16 fF, inputs 100, other output unloaded: no rising crossing of 0.6 V after 1e-10 s
   pfal_maj3 delays at tt, PCK slew 150 ps, load 10.16 fF, inputs 101, other output unloaded: no rising crossing of 0.6 V after 1e-10 s
   pfal_maj3 delays at tt, PCK slew 300 ps, load 10.16 fF, inputs 011, other output unloaded: no rising crossing of 0.6 V after 1e-10 s
   pfal_maj3 delays at tt, PCK slew 300 ps, load 10.16 fF, inputs 100, other output unloaded: no rising crossing of 0.6 V after 1e-10 s
*/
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
  lu_table_template (delay_pfal_buf) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.1500, 0.3000, 0.4500, 0.7500, 1.5000"); index_2 ("0.00204, 0.00307, 0.00411, 0.00514"); }
  lu_table_template (delay_pfal_xor2) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.1500, 0.3000, 0.4500, 0.7500, 1.5000"); index_2 ("0.00330, 0.00559, 0.00789, 0.01019"); }
  lu_table_template (delay_pfal_maj3) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.1500, 0.3000, 0.4500, 0.7500, 1.5000"); index_2 ("0.00329, 0.00558, 0.00787, 0.01016"); }
  lu_table_template (delay_dcdb_xor2) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.1500, 0.3000, 0.4500, 0.7500, 1.5000"); index_2 ("0.00518, 0.00936, 0.01354, 0.01772"); }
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
    pin (PCK) { direction : input; clock : true; capacitance : 0.00737; }
    pin (A) {
      direction : input;
      capacitance : 0.00104;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0000, -0.0230", "-0.0893, 0.1676"); }
        fall_constraint (constraint) { values ("0.0027, 0.0317", "-0.0864, 0.1727"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0089, 0.0634", "0.1873, -0.1574"); }
        fall_constraint (constraint) { values ("0.0062, 0.0058", "0.1815, -0.1676"); }
      }
    }
    pin (A_b) {
      direction : input;
      capacitance : 0.00102;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.00504;
      function : "IQ";
      timing () {
        related_pin : "PCK";
        timing_type : rising_edge;
        cell_rise (delay_pfal_buf) { values ("0.0536, 0.0679, 0.0808, 0.0916", "0.0702, 0.0882, 0.1053, 0.1208", "0.0823, 0.1017, 0.1204, 0.1378", "0.1010, 0.1207, 0.1398, 0.1582", "0.1237, 0.1407, 0.1591, 0.1749"); }
        rise_transition (delay_pfal_buf) { values ("0.2198, 0.2352, 0.2524, 0.2724", "0.3548, 0.3655, 0.3755, 0.3850", "0.4840, 0.4945, 0.5049, 0.5149", "0.7577, 0.7607, 0.7649, 0.7709", "1.5059, 1.5068, 1.5078, 1.5087"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_pfal_buf) { values ("0.0227, 0.0279, 0.0328, 0.0375", "0.0264, 0.0326, 0.0385, 0.0443", "0.0284, 0.0349, 0.0415, 0.0477", "0.0305, 0.0375, 0.0445, 0.0514", "0.0327, 0.0402, 0.0478, 0.0552"); }
        fall_transition (delay_pfal_buf) { values ("0.1493, 0.1506, 0.1518, 0.1531", "0.2973, 0.2977, 0.2983, 0.2990", "0.4466, 0.4466, 0.4467, 0.4470", "0.7461, 0.7459, 0.7456, 0.7454", "1.4958, 1.4954, 1.4949, 1.4945"); }
      }
    }
    pin (Y_b) {
      direction : output;
      max_capacitance : 0.00502;
      function : "IQN & PCK";
      timing () {
        related_pin : "PCK";
        timing_sense : positive_unate;
        cell_rise (delay_pfal_buf) { values ("0.0547, 0.0694, 0.0825, 0.0936", "0.0715, 0.0898, 0.1072, 0.1230", "0.0837, 0.1034, 0.1224, 0.1400", "0.1027, 0.1227, 0.1421, 0.1606", "0.1261, 0.1436, 0.1623, 0.1778"); }
        rise_transition (delay_pfal_buf) { values ("0.2237, 0.2401, 0.2589, 0.2814", "0.3574, 0.3683, 0.3786, 0.3885", "0.4861, 0.4969, 0.5077, 0.5179", "0.7580, 0.7613, 0.7657, 0.7723", "1.5060, 1.5069, 1.5079, 1.5088"); }
        cell_fall (delay_pfal_buf) { values ("0.0228, 0.0280, 0.0329, 0.0376", "0.0266, 0.0327, 0.0387, 0.0444", "0.0285, 0.0351, 0.0416, 0.0479", "0.0307, 0.0377, 0.0447, 0.0516", "0.0329, 0.0404, 0.0480, 0.0554"); }
        fall_transition (delay_pfal_buf) { values ("0.1493, 0.1505, 0.1518, 0.1531", "0.2972, 0.2977, 0.2983, 0.2990", "0.4466, 0.4466, 0.4467, 0.4469", "0.7461, 0.7458, 0.7456, 0.7454", "1.4957, 1.4953, 1.4949, 1.4944"); }
      }
    }
  }
  cell (pfal_xor2) {
    area : 30.2400;
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VDC) { voltage_name : VDC; pg_type : primary_power; }
    ff (IQ, IQN) { clocked_on : "PCK"; next_state : "A ^ B"; clear : "!PCK"; }
    pin (PCK) { direction : input; clock : true; capacitance : 0.01096; }
    pin (A) {
      direction : input;
      capacitance : 0.00104;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0065, 0.0072", "-0.0879, 0.1422"); }
        fall_constraint (constraint) { values ("-0.0103, -0.0490", "-0.0922, 0.1320"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0082, 0.0115", "0.1008, -0.1346"); }
        fall_constraint (constraint) { values ("0.0123, 0.0605", "0.1095, -0.1168"); }
      }
    }
    pin (A_b) {
      direction : input;
      capacitance : 0.00102;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00230;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0007, 0.0058", "-0.1671, 0.1727"); }
        fall_constraint (constraint) { values ("0.0007, 0.0735", "-0.1556, 0.1727"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0044, 0.0000", "0.1757, -0.1625"); }
        fall_constraint (constraint) { values ("0.0041, -0.0519", "0.1700, -0.1625"); }
      }
    }
    pin (B_b) {
      direction : input;
      capacitance : 0.00156;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.00504;
      function : "IQ";
      timing () {
        related_pin : "PCK";
        timing_type : rising_edge;
        cell_rise (delay_pfal_xor2) { values ("0.1106, 0.1334, 0.1793, 0.1241", "0.1609, 0.1901, 0.2155, 0.2405", "0.1956, 0.2325, 0.2638, 0.2920", "0.2400, 0.2880, 0.3301, 0.3665", "0.2861, 0.3463, 0.4016, 0.4523"); }
        rise_transition (delay_pfal_xor2) { values ("0.2507, 0.3073, 0.4313, 0.2261", "0.3817, 0.4102, 0.4463, 0.4971", "0.5239, 0.5458, 0.5695, 0.5982", "0.7888, 0.8155, 0.8400, 0.8625", "1.4937, 1.4943, 1.5010, 1.5145"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_pfal_xor2) { values ("0.0553, 0.0699, 0.0822, 0.0930", "0.0673, 0.0871, 0.1046, 0.1203", "0.0740, 0.0964, 0.1169, 0.1357", "0.0825, 0.1072, 0.1307, 0.1531", "0.0927, 0.1197, 0.1465, 0.1723"); }
        fall_transition (delay_pfal_xor2) { values ("0.1720, 0.1805, 0.1909, 0.2026", "0.3230, 0.3318, 0.3394, 0.3462", "0.4716, 0.4815, 0.4906, 0.4989", "0.7683, 0.7781, 0.7880, 0.7978", "1.5146, 1.5218, 1.5299, 1.5387"); }
      }
    }
    pin (Y_b) {
      direction : output;
      max_capacitance : 0.00502;
      function : "IQN & PCK";
      timing () {
        related_pin : "PCK";
        timing_sense : positive_unate;
        cell_rise (delay_pfal_xor2) { values ("0.1088, 0.1304, 0.1721, 0.1239", "0.1575, 0.1865, 0.2117, 0.2358", "0.1908, 0.2279, 0.2590, 0.2868", "0.2337, 0.2818, 0.3230, 0.3599", "0.2774, 0.3375, 0.3928, 0.4436"); }
        rise_transition (delay_pfal_xor2) { values ("0.2451, 0.2959, 0.4024, 0.2263", "0.3783, 0.4051, 0.4382, 0.4834", "0.5210, 0.5425, 0.5647, 0.5913", "0.7868, 0.8128, 0.8366, 0.8589", "1.4942, 1.4946, 1.5009, 1.5139"); }
        cell_fall (delay_pfal_xor2) { values ("0.0543, 0.0690, 0.0815, 0.0924", "0.0656, 0.0856, 0.1033, 0.1193", "0.0719, 0.0943, 0.1152, 0.1343", "0.0795, 0.1044, 0.1282, 0.1510", "0.0886, 0.1161, 0.1431, 0.1692"); }
        fall_transition (delay_pfal_xor2) { values ("0.1713, 0.1798, 0.1902, 0.2019", "0.3222, 0.3310, 0.3386, 0.3454", "0.4705, 0.4806, 0.4897, 0.4980", "0.7672, 0.7769, 0.7870, 0.7968", "1.5136, 1.5207, 1.5287, 1.5375"); }
      }
    }
  }
  cell (pfal_maj3) {
    area : 40.3200;
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VDC) { voltage_name : VDC; pg_type : primary_power; }
    ff (IQ, IQN) { clocked_on : "PCK"; next_state : "(A & B) | (B & C) | (C & A)"; clear : "!PCK"; }
    pin (PCK) { direction : input; clock : true; capacitance : 0.01442; }
    pin (A) {
      direction : input;
      capacitance : 0.00226;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0191, 0.0375", "-0.1469, 0.0762"); }
        fall_constraint (constraint) { values ("-0.0178, 0.0720", "-0.1412, 0.0813"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0376, 0.1700", "0.2060, -0.0051"); }
        fall_constraint (constraint) { values ("0.0294, 0.1095", "0.1700, -0.0305"); }
      }
    }
    pin (A_b) {
      direction : input;
      capacitance : 0.00229;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00174;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0191, 0.1124", "-0.1484, 0.0863"); }
        fall_constraint (constraint) { values ("-0.0144, 0.1700", "-0.1354, 0.0939"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0499, 0.2924", "0.2333, -0.0305"); }
        fall_constraint (constraint) { values ("0.0444, 0.2391", "0.2261, -0.0457"); }
      }
    }
    pin (B_b) {
      direction : input;
      capacitance : 0.00173;
    }
    pin (C) {
      direction : input;
      capacitance : 0.00080;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0144, 0.0634", "-0.1527, 0.1422"); }
        fall_constraint (constraint) { values ("-0.0116, 0.0965", "-0.1484, 0.1473"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0332, 0.2103", "0.1786, -0.0914"); }
        fall_constraint (constraint) { values ("0.0308, 0.1801", "0.1743, -0.0965"); }
      }
    }
    pin (C_b) {
      direction : input;
      capacitance : 0.00080;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.00626;
      function : "IQ";
      timing () {
        related_pin : "PCK";
        timing_type : rising_edge;
        cell_rise (delay_pfal_maj3) { values ("0.1515, 0.1220, 0.1353, 0.1502", "0.1985, 0.2372, 0.2892, 0.1995", "0.2370, 0.2835, 0.3245, 0.3650", "0.2827, 0.3401, 0.3908, 0.4370", "0.3203, 0.3880, 0.4519, 0.5117"); }
        rise_transition (delay_pfal_maj3) { values ("0.3611, 0.2567, 0.2769, 0.3002", "0.4423, 0.5073, 0.6089, 0.4140", "0.5664, 0.6107, 0.6642, 0.7350", "0.8270, 0.8661, 0.9018, 0.9364", "1.5127, 1.5292, 1.5535, 1.5824"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_pfal_maj3) { values ("0.0686, 0.0845, 0.0978, 0.1093", "0.0884, 0.1116, 0.1315, 0.1489", "0.1003, 0.1280, 0.1523, 0.1743", "0.1160, 0.1487, 0.1788, 0.2065", "0.1386, 0.1762, 0.2125, 0.2478"); }
        fall_transition (delay_pfal_maj3) { values ("0.1693, 0.1780, 0.1887, 0.2008", "0.3177, 0.3236, 0.3284, 0.3345", "0.4646, 0.4713, 0.4775, 0.4831", "0.7581, 0.7642, 0.7710, 0.7777", "1.5014, 1.5030, 1.5060, 1.5107"); }
      }
    }
    pin (Y_b) {
      direction : output;
      max_capacitance : 0.00629;
      function : "IQN & PCK";
      timing () {
        related_pin : "PCK";
        timing_sense : positive_unate;
        cell_rise (delay_pfal_maj3) { values ("0.1606, 0.1231, 0.1365, 0.1514", "0.2027, 0.2420, 0.3036, 0.2007", "0.2419, 0.2883, 0.3298, 0.3717", "0.2874, 0.3451, 0.3960, 0.4422", "0.3247, 0.3928, 0.4570, 0.5157"); }
        rise_transition (delay_pfal_maj3) { values ("0.3790, 0.2586, 0.2785, 0.3017", "0.4483, 0.5178, 0.6344, 0.4150", "0.5702, 0.6162, 0.6722, 0.7489", "0.8295, 0.8689, 0.9050, 0.9407", "1.5130, 1.5298, 1.5547, 1.5839"); }
        cell_fall (delay_pfal_maj3) { values ("0.0697, 0.0854, 0.0986, 0.1100", "0.0898, 0.1129, 0.1326, 0.1500", "0.1020, 0.1295, 0.1537, 0.1755", "0.1180, 0.1505, 0.1806, 0.2081", "0.1409, 0.1783, 0.2146, 0.2497"); }
        fall_transition (delay_pfal_maj3) { values ("0.1695, 0.1783, 0.1891, 0.2011", "0.3180, 0.3238, 0.3286, 0.3348", "0.4648, 0.4716, 0.4778, 0.4833", "0.7583, 0.7645, 0.7712, 0.7780", "1.5015, 1.5032, 1.5061, 1.5109"); }
      }
    }
  }
  cell (dcdb_xor2) {
    area : 34.2720;
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VDC) { voltage_name : VDC; pg_type : primary_power; }
    ff (IQ, IQN) { clocked_on : "PCK"; next_state : "A ^ B"; clear : "!PCK"; }
    pin (PCK) { direction : input; clock : true; capacitance : 0.01632; }
    pin (A) {
      direction : input;
      capacitance : 0.00170;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0185, 0.0346", "0.0691, 0.0457"); }
        fall_constraint (constraint) { values ("-0.0198, 0.0058", "0.0735, 0.0406"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0964, 0.0720", "0.8081, 0.2133"); }
        fall_constraint (constraint) { values ("0.0991, 0.1037", "0.8167, 0.2184"); }
      }
    }
    pin (A_b) {
      direction : input;
      capacitance : 0.00166;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00418;
      timing () {
        related_pin : "PCK";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0178, 0.0259", "-0.1095, 0.0203"); }
        fall_constraint (constraint) { values ("-0.0171, 0.0360", "-0.0893, 0.0203"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.0998, 0.0432", "0.9031, 0.2082"); }
        fall_constraint (constraint) { values ("0.1005, 0.0360", "0.9089, 0.2133"); }
      }
    }
    pin (B_b) {
      direction : input;
      capacitance : 0.00353;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.00818;
      function : "IQ";
      timing () {
        related_pin : "PCK";
        timing_type : rising_edge;
        cell_rise (delay_dcdb_xor2) { values ("0.0941, 0.1142, 0.1328, 0.1561", "0.1264, 0.1568, 0.1822, 0.2043", "0.1450, 0.1842, 0.2168, 0.2450", "0.1638, 0.2154, 0.2602, 0.2993", "0.1793, 0.2428, 0.3032, 0.3599"); }
        rise_transition (delay_dcdb_xor2) { values ("0.2719, 0.3438, 0.4457, 0.6135", "0.4203, 0.4717, 0.5324, 0.6079", "0.5805, 0.6254, 0.6752, 0.7321", "0.9023, 0.9491, 0.9907, 1.0357", "1.6643, 1.7337, 1.7928, 1.8442"); }
      }
      timing () {
        related_pin : "PCK";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_dcdb_xor2) { values ("0.0850, 0.0998, 0.1130, 0.1250", "0.1210, 0.1431, 0.1623, 0.1798", "0.1469, 0.1749, 0.1986, 0.2203", "0.1838, 0.2216, 0.2539, 0.2823", "0.2357, 0.2935, 0.3424, 0.3851"); }
        fall_transition (delay_dcdb_xor2) { values ("0.1109, 0.0992, 0.0982, 0.1038", "0.2398, 0.2215, 0.2036, 0.1894", "0.3750, 0.3524, 0.3327, 0.3126", "0.6609, 0.6272, 0.6002, 0.5768", "1.4026, 1.3589, 1.3175, 1.2792"); }
      }
    }
    pin (Y_b) {
      direction : output;
      max_capacitance : 0.00753;
      function : "IQN & PCK";
      timing () {
        related_pin : "PCK";
        timing_sense : positive_unate;
        cell_rise (delay_dcdb_xor2) { values ("0.0941, 0.1142, 0.1329, 0.1560", "0.1260, 0.1566, 0.1820, 0.2042", "0.1442, 0.1836, 0.2163, 0.2446", "0.1624, 0.2142, 0.2591, 0.2983", "0.1771, 0.2406, 0.3011, 0.3578"); }
        rise_transition (delay_dcdb_xor2) { values ("0.2720, 0.3429, 0.4417, 0.5993", "0.4209, 0.4721, 0.5323, 0.6065", "0.5813, 0.6261, 0.6758, 0.7323", "0.9037, 0.9503, 0.9919, 1.0369", "1.6677, 1.7371, 1.7960, 1.8474"); }
        cell_fall (delay_dcdb_xor2) { values ("0.0846, 0.0995, 0.1125, 0.1246", "0.1206, 0.1427, 0.1619, 0.1793", "0.1464, 0.1745, 0.1984, 0.2200", "0.1831, 0.2212, 0.2537, 0.2822", "0.2344, 0.2930, 0.3424, 0.3852"); }
        fall_transition (delay_dcdb_xor2) { values ("0.1090, 0.0987, 0.0986, 0.1042", "0.2367, 0.2188, 0.2020, 0.1895", "0.3714, 0.3487, 0.3293, 0.3100", "0.6569, 0.6227, 0.5954, 0.5721", "1.3983, 1.3539, 1.3118, 1.2730"); }
      }
    }
  }
}
