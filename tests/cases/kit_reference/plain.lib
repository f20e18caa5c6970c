/* the flip-flop of flop.lib without RESET_B in its leakage states and without internal energy of CLK */
library (uguisu_kit_reference_case) {
  cell (uguisu_case_1) {
    area : 50;
    cell_leakage_power : 500;
    leakage_power () {
      value : 300;
      when : "!CLK&!D&!Q&Q_N";
    }
    leakage_power () {
      value : 600;
      when : "CLK&D&Q*!Q_N";
    }
    leakage_power () {
      value : 700;
      when : "!CLK&D&!Q*Q_N";
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.0032;
      fall_capacitance : 0.0028;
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
      capacitance : 0.0015;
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
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.2", "0.25, 0.3");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.01, 0.02", "0.03, 0.11");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.2", "0.35, 0.4");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.01, 0.02", "0.03, 0.09");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.5, 0.5", "0.5, 0.5");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.2", "0.25, 0.45");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.01, 0.02", "0.03, 0.12");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.2", "0.35, 0.55");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.01, 0.02", "0.03, 0.08");
        }
      }
    }
  }
}
