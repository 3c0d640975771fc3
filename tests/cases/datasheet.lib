/* Made-up library for tests/test_datasheet.py: an index unlike the kit's, a buffer, and an OR whose
   slowest rise is on its first arc and slowest fall on its second. */
library (made_up) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
    index_2 ("0.001, 0.01, 0.02, 0.04, 0.08, 0.16, 0.32");
  }
  cell (made_up_buf) {
    area : 1;
    pin (A) {
      direction : input;
      rise_capacitance : 0.001;
      fall_capacitance : 0.0012;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.11, 0.12, 0.13, 0.14, 0.15, 0.16, 0.17", \
            "0.21, 0.22, 0.23, 0.24, 0.25, 0.26, 0.27", \
            "0.31, 0.32, 0.33, 0.34, 0.35, 0.36, 0.37", \
            "0.41, 0.42, 0.43, 0.44, 0.45, 0.46, 0.47", \
            "0.51, 0.52, 0.53, 0.54, 0.55, 0.56, 0.57", \
            "0.61, 0.62, 0.63, 0.64, 0.65, 0.66, 0.67", \
            "0.71, 0.72, 0.73, 0.74, 0.75, 0.76, 0.77" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "1.11, 1.12, 1.13, 1.14, 1.15, 1.16, 1.17", \
            "1.21, 1.22, 1.23, 1.24, 1.25, 1.26, 1.27", \
            "1.31, 1.32, 1.33, 1.34, 1.35, 1.36, 1.37", \
            "1.41, 1.42, 1.43, 1.44, 1.45, 1.46, 1.47", \
            "1.51, 1.52, 1.53, 1.54, 1.55, 1.56, 1.57", \
            "1.61, 1.62, 1.63, 1.64, 1.65, 1.66, 1.67", \
            "1.71, 1.72, 1.73, 1.74, 1.75, 1.76, 1.77" \
          );
        }
      }
    }
  }
  cell (made_up_or2) {
    area : 1;
    pin (A) {
      direction : input;
      rise_capacitance : 0.001;
      fall_capacitance : 0.001;
    }
    pin (B) {
      direction : input;
      rise_capacitance : 0.001;
      fall_capacitance : 0.001;
    }
    pin (X) {
      direction : output;
      function : "A+B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.5, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.3, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.4, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.6, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1" \
          );
        }
      }
    }
  }
}
