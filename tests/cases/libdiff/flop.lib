library (uguisu_libdiff_case) {
  cell (uguisu_case_1) {
    area : 50;
    cell_leakage_power : 1000;
    pin (CLK) {
      direction : input;
      capacitance : 0.005;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636");
          values ("0.2, 0.6");
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636");
          values ("0.5, 0.9");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("0.25, 0.3", "0.35, 0.4");
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("0.15, 0.3", "0.35, 0.4");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("-0.05, 0.3", "0.35, 0.4");
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("-0.07, 0.3", "0.35, 0.4");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      internal_power () {
        related_pin : "CLK";
        rise_power (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("-0.002, 0.001", "0.05, 0.1");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.2", "0.25, 0.3");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.2", "0.35, 0.4");
        }
      }
    }
  }
}
