/* Hand-written test case for orvote.views.specify: made-up values, 3x4 delay tables. */
library (specify_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039, 0.0648");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.0186, 2.5074");
  }
  lu_table_template (pulse_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 2.5074");
  }
  cell (or_mux2_x1) {
    area : 19.9584;
    pin (A0) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0044;
    }
    pin (X) {
      direction : output;
      function : "(!S*A0)+(S*A1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("0.11, 0.12, 0.13, 0.14", "0.21, 0.22, 0.234549, 0.24", "0.31, 0.32, 0.33, 0.34");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("0.12, 0.13, 0.14, 0.15", "0.22, 0.23, 0.245651, 0.25", "0.32, 0.33, 0.34, 0.35");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("0.11, 0.12, 0.13, 0.14", "0.21, 0.22, 0.3999, 0.24", "0.31, 0.32, 0.33, 0.34");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("0.12, 0.13, 0.14, 0.15", "0.22, 0.23, 0.3999, 0.25", "0.32, 0.33, 0.34, 0.35");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("0.11, 0.12, 0.13, 0.14", "0.21, 0.22, 0.2871, 0.24", "0.31, 0.32, 0.33, 0.34");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("0.12, 0.13, 0.14, 0.15", "0.22, 0.23, 0.3012, 0.25", "0.32, 0.33, 0.34, 0.35");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("0.11, 0.12, 0.13, 0.14", "0.21, 0.22, 0.1111, 0.24", "0.31, 0.32, 0.33, 0.34");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("0.12, 0.13, 0.14, 0.15", "0.22, 0.23, 0.1111, 0.25", "0.32, 0.33, 0.34, 0.35");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("0.11, 0.12, 0.13, 0.14", "0.21, 0.22, 0.2512, 0.24", "0.31, 0.32, 0.33, 0.34");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("0.12, 0.13, 0.14, 0.15", "0.22, 0.23, 0.2634, 0.25", "0.32, 0.33, 0.34, 0.35");
        }
      }
    }
  }
  cell (or_dfftg_x1) {
    area : 30.8448;
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_2) {
          index_1 ("0.0186, 2.5074");
          values ("0.1523, 0.1800");
        }
        fall_constraint (pulse_2) {
          index_1 ("0.0186, 2.5074");
          values ("0.1377, 0.1500");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ("0.0412, 0.0900", "0.0800, 0.1200");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ("0.0637, 0.0300", "0.0100, 0.0200");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ("-0.0215, 0.0100", "0.0300, 0.0400");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ("-0.0342, 0.0200", "0.0500, 0.0600");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("0.11, 0.12, 0.13, 0.14", "0.21, 0.22, 0.3121, 0.24", "0.31, 0.32, 0.33, 0.34");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("0.12, 0.13, 0.14, 0.15", "0.22, 0.23, 0.2987, 0.25", "0.32, 0.33, 0.34, 0.35");
        }
      }
    }
  }
  cell (or_dfftgr_x1) {
    area : 56.2464;
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
      clear : "!RN";
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
    }
    pin (RN) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ("0.0686, -0.4189", "0.5550, 0.0271");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ("0.0285, 0.5108", "-0.3853, 0.1042");
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : min_pulse_width;
        fall_constraint (pulse_2) {
          index_1 ("0.0186, 2.5074");
          values ("0.1878, 0.7725");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("0.11, 0.12, 0.13, 0.14", "0.21, 0.22, 0.4744, 0.24", "0.31, 0.32, 0.33, 0.34");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("0.12, 0.13, 0.14, 0.15", "0.22, 0.23, 0.5222, 0.25", "0.32, 0.33, 0.34, 0.35");
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("0.12, 0.13, 0.14, 0.15", "0.22, 0.23, 0.4060, 0.25", "0.32, 0.33, 0.34, 0.35");
        }
      }
    }
  }
}
