/* ------------------------------------------------------------------------------
   tables.lib               constraint tables for the interpolation tests
   ------------------------------------------------------------------------------ */
library (libread_tables) {
  time_unit : "1ns";
  cell (grid) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.10000, 0.30000, 0.70000");
          index_2 ("1.00000, 2.00000, 4.00000");
          values ( \
            "1.00000, 3.00000, 2.00000", \
            "5.00000, 4.00000, 0.50000", \
            "2.00000, 6.00000, 1.00000" );
        }
      }
    }
    pin (garbled_value) {
      direction : input;
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.10000, 0.30000, 0.70000");
          index_2 ("1.00000, 2.00000, 4.00000");
          values ( \
            "1.00000, 3.00000, 2.00000", \
            "5.00000, 4.0O000, 0.50000", \
            "2.00000, 6.00000, 1.00000" );
        }
      }
    }
    pin (nan_value) {
      direction : input;
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.10000, 0.30000, 0.70000");
          index_2 ("1.00000, 2.00000, 4.00000");
          values ( \
            "1.00000, 3.00000, 2.00000", \
            "5.00000, nan, 0.50000", \
            "2.00000, 6.00000, 1.00000" );
        }
      }
    }
    pin (short_row) {
      direction : input;
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.10000, 0.30000, 0.70000");
          index_2 ("1.00000, 2.00000, 4.00000");
          values ( \
            "1.00000, 3.00000, 2.00000", \
            "5.00000, 4.00000", \
            "2.00000, 6.00000, 1.00000" );
        }
      }
    }
    pin (missing_row) {
      direction : input;
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.10000, 0.30000, 0.70000");
          index_2 ("1.00000, 2.00000, 4.00000");
          values ( \
            "1.00000, 3.00000, 2.00000", \
            "5.00000, 4.00000, 0.50000" );
        }
      }
    }
    pin (descending_index) {
      direction : input;
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.10000, 0.70000, 0.30000");
          index_2 ("1.00000, 2.00000, 4.00000");
          values ( \
            "1.00000, 3.00000, 2.00000", \
            "5.00000, 4.00000, 0.50000", \
            "2.00000, 6.00000, 1.00000" );
        }
      }
    }
    pin (text_index) {
      direction : input;
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.10000, 0.30000, 0.70000");
          index_2 ("1.00000, two, 4.00000");
          values ( \
            "1.00000, 3.00000, 2.00000", \
            "5.00000, 4.00000, 0.50000", \
            "2.00000, 6.00000, 1.00000" );
        }
      }
    }
  }
}
