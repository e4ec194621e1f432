/* Kit reader case with made-up numbers: an input threshold that is not a number */
library (case_units) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1mV";
  current_unit : "1uA";
  pulling_resistance_unit : "1ohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  in_place_swap_mode : match_footprint;
  default_max_transition : 900;
  input_threshold_pct_rise : nan;
  input_threshold_pct_fall : 49;
  output_threshold_pct_rise : 52;
  output_threshold_pct_fall : 48;
  slew_lower_threshold_pct_rise : 21;
  slew_lower_threshold_pct_fall : 19;
  slew_upper_threshold_pct_rise : 81;
  slew_upper_threshold_pct_fall : 79;
  slew_derate_from_library : 0.5;
  nom_process : 1;
  nom_voltage : 1500;
  nom_temperature : -10;
  voltage_map (PWR, 1500);
  voltage_map (GND, 0);
  operating_conditions (case_corner) {
    process : 1;
    voltage : 1500;
    temperature : -10;
  }
  lu_table_template (delay_case) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40");
    index_2 ("1, 3");
  }
  lu_table_template (setup_case) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 50");
    index_2 ("6, 60");
  }
  cell (case_dff) {
    area : 1;
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (setup_case) {
          index_1 ("7, 70");
          index_2 ("8, 80");
          values ("1, 2", "3, 4");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (setup_case) {
          index_1 ("15, 150");
          index_2 ("16, 160");
          values ("1, 2", \
                  "3, 4");
        }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay_case) {
          index_1 ("11, 22, 44");
          index_2 ("2, 4");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_case) {
          values ("1, 2", "3, 4", "5, 6");
        }
        cell_fall (delay_case) {
          index_1 ("12, 24, 48");
          index_2 ("5, 6");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
}
