/* Test input for the mapping check: one made-up flip-flop without clear or preset */
library (mapping_plain) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  cell (test_dff) {
    area : 10;
    ff (IQ, IQN) {
      clocked_on : "C";
      next_state : "D";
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
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
