/* uguisu_acff_1's CLK pulse tables at cold_1p08V_m40C as lib/uguisu_cold_1p08V_m40C.lib held them before
   the pulse pair was confirmed at 2 ps steps and judged 15 ns after its cycle (the file of b9525a1, copied
   here from that file with its other groups left out). The pair 1.57188 ns high and 4.01744 ns low sits at the bare
   edge of writing on the extracted netlist: the write bench loses the capture of 1 over a stored 0. */
library (uguisu_bare_edge_cold) {
  nom_voltage : 1.08;
  nom_temperature : -40;
  default_operating_conditions : cold_1p08V_m40C;
  cell (uguisu_acff_1) {
    pin (CLK) {
      direction : input;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("1.57188, 2.17484, 3.1749, 4.96743");
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("4.01744, 4.10446, 4.63644, 6.06991");
        }
      }
    }
  }
}
