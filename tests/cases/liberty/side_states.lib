/* A flop whose CK to Q arc, setup and hold are each given for two side states with unequal
   values, for the Verilog writer's choice of the worst; written for the tests. */
library ("side_states") {
  time_unit : "1ns";
  capacitive_load_unit (1.0, "pf");
  default_max_transition : 40;
  lu_table_template ("delay_3x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("0.1, 0.2, 0.3");
  }
  lu_table_template ("constraint_3x3") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template ("width_3") {
    variable_1 : related_pin_transition;
    index_1 ("10, 20, 40");
  }
  cell ("twoside_dff") {
    ff ("IQ", "IQ_N") {
      clocked_on : "CK";
      next_state : "D";
    }
    pin ("CK") {
      direction : "input";
      clock : "true";
      timing () {
        related_pin : "CK";
        timing_type : "min_pulse_width";
        rise_constraint ("width_3") {
          values ("100, 200, 400");
        }
        fall_constraint ("width_3") {
          values ("50, 60, 80");
        }
      }
    }
    pin ("D") {
      direction : "input";
      timing () {
        related_pin : "CK";
        timing_type : "setup_rising";
        when : "Q";
        rise_constraint ("constraint_3x3") {
          values ("0, 0, 0", "0, 5, 0", "0, 0, 0");
        }
        fall_constraint ("constraint_3x3") {
          values ("0, 0, 0", "0, -4, 0", "0, 0, 0");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : "setup_rising";
        when : "!Q";
        rise_constraint ("constraint_3x3") {
          values ("0, 0, 0", "0, 7, 0", "0, 0, 0");
        }
        fall_constraint ("constraint_3x3") {
          values ("0, 0, 0", "0, -6, 0", "0, 0, 0");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : "hold_rising";
        rise_constraint ("constraint_3x3") {
          values ("0, 0, 0", "0, 3, 0", "0, 0, 0");
        }
        fall_constraint ("constraint_3x3") {
          values ("0, 0, 0", "0, 2, 0", "0, 0, 0");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_type : "rising_edge";
        when : "D";
        cell_rise ("delay_3x3") {
          values ("1, 1, 1", "1, 30, 1", "1, 1, 1");
        }
        cell_fall ("delay_3x3") {
          values ("1, 1, 1", "1, 12, 1", "1, 1, 1");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : "rising_edge";
        when : "!D";
        cell_rise ("delay_3x3") {
          values ("1, 1, 1", "1, 20, 1", "1, 1, 1");
        }
        cell_fall ("delay_3x3") {
          values ("1, 1, 1", "1, 15, 1", "1, 1, 1");
        }
      }
    }
  }
}
