/* Hand-written for tests/test_block_rails.py: two logic cells and a tap at the tt corner, in round figures. */
library (rails_tt) {
  capacitive_load_unit (1, pf);
  operating_conditions (tt) { process : 1; temperature : 25; voltage : 1.2; }
  cell (pfal_tap) {
    area : 1.0;
    pg_pin (PCK) { voltage_name : PCK; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VDC) { voltage_name : VDC; pg_type : primary_power; }
  }
  cell (pfal_buf) {
    area : 1.0;
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VDC) { voltage_name : VDC; pg_type : primary_power; }
    pin (PCK) { direction : input; capacitance : 0.00700; }
    pin (A) { direction : input; capacitance : 0.00100; }
    pin (A_b) { direction : input; capacitance : 0.00100; }
    pin (Y) { direction : output; max_capacitance : 0.00500; }
    pin (Y_b) { direction : output; max_capacitance : 0.00500; }
  }
  cell (pfal_xor2) {
    area : 2.0;
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VDC) { voltage_name : VDC; pg_type : primary_power; }
    pin (PCK) { direction : input; capacitance : 0.01600; }
    pin (A) { direction : input; capacitance : 0.00200; }
    pin (A_b) { direction : input; capacitance : 0.00200; }
    pin (B) { direction : input; capacitance : 0.00400; }
    pin (B_b) { direction : input; capacitance : 0.00400; }
    pin (Y) { direction : output; max_capacitance : 0.00600; }
    pin (Y_b) { direction : output; max_capacitance : 0.00600; }
  }
}
