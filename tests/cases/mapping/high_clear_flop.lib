/* Test input for the mapping check: one made-up flip-flop with an active-high clear */
library (mapping_high_clear) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  cell (test_dffr_high) {
    area : 12.5;
    ff (IQ, IQN) {
      clocked_on : "C";
      next_state : "D";
      clear : "R";
    }
    pin (C) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
    }
    pin (R) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
