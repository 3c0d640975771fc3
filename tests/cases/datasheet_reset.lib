/* Made-up library for tests/test_datasheet.py: a flip-flop with an active-low clear, whose clear arc is
   slower than its clock-to-Q arc, and checks on the ends of a slew index unlike the kit's. */
library (made_up_reset) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
    index_2 ("0.001, 0.01, 0.02, 0.04, 0.08, 0.16, 0.32");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 1.6");
    index_2 ("0.01, 1.6");
  }
  lu_table_template (pulse_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 1.6");
  }
  cell (made_up_dffr) {
    area : 1;
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
      clear : "!RN";
    }
    pin (CK) {
      direction : input;
      clock : true;
      rise_capacitance : 0.001;
      fall_capacitance : 0.001;
    }
    pin (D) {
      direction : input;
      rise_capacitance : 0.001;
      fall_capacitance : 0.001;
    }
    pin (RN) {
      direction : input;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      timing () {
        related_pin : "CK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.011, 0.012", \
            "0.021, 0.022" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.031, 0.032", \
            "0.041, -0.042" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : min_pulse_width;
        fall_constraint (pulse_2) {
          values ( \
            "0.051, 0.052" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          values ( \
            "0.20, 0.21, 0.22, 0.23, 0.24, 0.25, 0.26", \
            "0.30, 0.31, 0.32, 0.33, 0.34, 0.35, 0.36", \
            "0.40, 0.41, 0.42, 0.43, 0.44, 0.45, 0.46", \
            "0.50, 0.51, 0.52, 0.53, 0.54, 0.55, 0.56", \
            "0.60, 0.61, 0.62, 0.63, 0.64, 0.65, 0.66", \
            "0.70, 0.71, 0.72, 0.73, 0.74, 0.75, 0.76", \
            "0.80, 0.81, 0.82, 0.83, 0.84, 0.85, 0.86" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.20, 0.21, 0.22, 0.23, 0.24, 0.25, 0.26", \
            "0.30, 0.31, 0.32, 0.33, 0.34, 0.35, 0.36", \
            "0.40, 0.41, 0.42, 0.43, 0.44, 0.45, 0.46", \
            "0.50, 0.51, 0.52, 0.53, 0.54, 0.55, 0.56", \
            "0.60, 0.61, 0.62, 0.63, 0.64, 0.65, 0.66", \
            "0.70, 0.71, 0.72, 0.73, 0.74, 0.75, 0.76", \
            "0.80, 0.81, 0.82, 0.83, 0.84, 0.85, 0.86" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_7x7) {
          values ( \
            "1.00, 1.01, 1.02, 1.03, 1.04, 1.05, 1.06", \
            "1.10, 1.11, 1.12, 1.13, 1.14, 1.15, 1.16", \
            "1.20, 1.21, 1.22, 1.23, 1.24, 1.25, 1.26", \
            "1.30, 1.31, 1.32, 1.33, 1.34, 1.35, 1.36", \
            "1.40, 1.41, 1.42, 1.43, 1.44, 1.45, 1.46", \
            "1.50, 1.51, 1.52, 1.53, 1.54, 1.55, 1.56", \
            "1.60, 1.61, 1.62, 1.63, 1.64, 1.65, 1.66" \
          );
        }
      }
    }
  }
}
