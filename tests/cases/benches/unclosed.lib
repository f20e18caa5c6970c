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
       