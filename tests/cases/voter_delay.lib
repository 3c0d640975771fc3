/* Made-up library for tests/test_voter_delay.py: or_maj3_x1 with B to X only, on a 2 by 2 index that holds
   the kit's reference point (0.0966 ns, 0.039 pF) in its second row and column. */
library (made_up_voter) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.039");
  }
  cell (or_maj3_x1) {
    area : 1;
    pin (B) {
      direction : input;
      capacitance : 0.011;
    }
    pin (X) {
      direction : output;
      function : "(A*B)+(B*C)+(A*C)";
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.20, 0.40", \
            "0.30, 0.587" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.25, 0.50", \
            "0.35, 0.732" \
          );
        }
      }
    }
  }
  cell (or_maj3_shifted) {
    area : 1;
    pin (X) {
      direction : output;
      function : "B";
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.1");
          values ( \
            "0.20, 0.40", \
            "0.30, 0.587" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.25, 0.50", \
            "0.35, 0.732" \
          );
        }
      }
    }
  }
}
