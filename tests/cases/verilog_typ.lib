/* a small typical Liberty for the Verilog writer's tests */
library (uguisu_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636");
    index_2 ("0.0186, 0.51636");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636");
  }
  cell (uguisu_half_c_1) {
    area : 7.2576;
    pin (A) {
      direction : input;
      capacitance : 0.0013;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0013;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      three_state : "A & !B";
      capacitance : 0.0017;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
          "0.02, 0.08", \
          "0.05, 0.114" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
          "0.01, 0.1", \
          "0.1, 0.1" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
          "0.001, 0.001", \
          "-0.027, -0.027" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
          "0.02, 0.02", \
          "0.05, 0.05" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
          "0.016, 0.06", \
          "0.04, 0.101" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
          "0.01, 0.07", \
          "0.07, 0.08" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
          "-0.004, -0.004", \
          "-0.038, -0.038" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
          "0.01, 0.01", \
          "0.05, 0.05" \
          );
        }
      }
    }
  }
  cell (uguisu_clocked_half_c_1) {
    area : 10.8864;
    pin (A) {
      direction : input;
      capacitance : 0.0013;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0013;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.0013;
    }
    pin (CLK_N) {
      direction : input;
      capacitance : 0.0013;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      three_state : "!CLK | (A & !B)";
      capacitance : 0.0022;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
          "0.02, 0.1", \
          "0.15, 0.3" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
          "0.03, 0.2", \
          "0.2, 0.2" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
          "0.02, 0.1", \
          "0.11, 0.142" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
          "0.02, 0.1", \
          "0.14, 0.14" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
          "0, 0", \
          "0.05, 0.1" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
          "0.01, 0.01", \
          "0.05, 0.05" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
          "0, 0", \
          "-0.016, -0.016" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
          "0.01, 0.01", \
          "0.05, 0.05" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
          "0.04, 0.17", \
          "0.17, 0.195" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
          "0.03, 0.2", \
          "0.2, 0.2" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
          "0.015, 0.015", \
          "-0.007, -0.007" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
          "0.01, 0.01", \
          "0.05, 0.05" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
          "0.03, 0.12", \
          "0.12, 0.153" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
          "0.02, 0.14", \
          "0.14, 0.14" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
          "0.001, 0.001", \
          "-0.02, -0.02" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
          "0.02, 0.02", \
          "0.05, 0.05" \
          );
        }
      }
    }
  }
  cell (uguisu_acff_1) {
    area : 50;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      clock : true;
      direction : input;
      capacitance : 0.009;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.134, 0.7");
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.317, 0.9");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.007;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("-0.069, -0.26", "-0.2, -0.4");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("-0.072, -0.16", "-0.2, -0.3");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.484, 0.65", "0.64, 0.8");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("0.319, 0.37", "0.51, 0.55");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.137, 0.2", "0.16, 0.255");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.81, 0.9", "0.85, 0.991");
        }
      }
    }
  }
  cell (uguisu_dice_acff_1) {
    area : 200;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      clock : true;
      direction : input;
      capacitance : 0.009;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.134, 0.7");
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.317, 0.9");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.007;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("-0.069, -0.26", "-0.2, -0.4");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("-0.072, -0.16", "-0.2, -0.3");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.484, 0.65", "0.64, 0.8");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("0.319, 0.37", "0.51, 0.55");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.3, 0.35", "0.33, 0.412");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.5, 0.6", "0.55, 0.667");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.2, 0.25", "0.22, 0.278");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.7, 0.8", "0.75, 0.845");
        }
      }
    }
  }
}
