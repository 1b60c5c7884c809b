/* Hand-written for tests/test_block_rails.py: two logic cells and a tap at the ss corner, in round figures. */
library (rails_ss) {
  capacitive_load_unit (1, pf);
  operating_conditions (ss) { process : 1; temperature : 25; voltage : 1.2; }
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
    pin (A) { direction : input; capacitance : 0.00090; }
    pin (A_b) { direction : input; capacitance : 0.00090; }
    pin (Y) { direction : output; max_capacitance : 0.00490; }
    pin (Y_b) { direction : output; max_capacitance : 0.00490; }
  }
  cell (pfal_xor2) {
    area : 2.0;
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VDC) { voltage_name : VDC; pg_type : primary_power; }
    pin (PCK) { direction : input; capacitance : 0.01600; }
    pin (A) { direction : input; capacitance : 0.00200; }
    pin (A_b) { direction : input; capacitance : 0.00200; }
    pin (B) { direction : input; capacitance : 0.00420; }
    pin (B_b) { direction : input; capacitance : 0.00420; }
    pin (Y) { direction : output; max_capacitance : 0.00590; }
    pin (Y_b) { direction : output; max_capacitance : 0.00590; }
  }
}
