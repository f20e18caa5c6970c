library (uguisu_bench_case) {
  nom_voltage : 1.08;
  nom_temperature : 125;
  default_operating_conditions : slow_1p08V_125C;
  cell (uguisu_acff_1) {
    pin (CLK) {
      direction : input;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.6, 0.25, 1.3, 2.6");
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.3, x0.6, 1.3, 2.6");
        }
      }
    }
  }
}
