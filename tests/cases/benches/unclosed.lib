library (uguisu_bench_case) {
  nom_voltage : 1.08;
  cell (uguisu_acff_1) {
    pin (CLK) {
      direction : input;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
       