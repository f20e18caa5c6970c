library (uguisu_libdiff_case) {
  comment : "uguisu libdiff case";
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636");
    index_2 ("0.0186, 0.51636");
  }
  cell (uguisu_case_1) {
    area : 50;
    cell_leakage_power : 1000;
    leakage_power () {
      value : 200;
      when : "!CLK & !D";
    }
    leakage_power () {
      value : 1800;
      when : "CLK & D";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      clock : true;
      direction : input;
      capacitance : 0.005;
      rise_capacitance : 0.0049;
      rise_capacitance_range (0.004, 0.006);
      fall_capacitance : 0.0051;
      fall_capacitance_range (0.0042, 0.0058);
      max_transition : 2.5074;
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
          values ("0.15, 0.3", "0.35, 0.45");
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
          values ("-0.07, 0.3", "0.35, 0.45");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      internal_power () {
        related_pin : "CLK";
        rise_power (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("-0.002, 0.001", "0.05, 0.1");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.01, 0.2", "0.25, 0.3");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.02, 0.1", "0.03, 0.12");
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
