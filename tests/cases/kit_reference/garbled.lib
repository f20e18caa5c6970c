/* the start of flop.lib, cut off inside a group */
library (uguisu_kit_reference_case) {
  cell (uguisu_case_1) {
    area : 50;
    cell_leakage_power : 500;
    leakage_power () {
      value : 300;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 600;
      when : "CLK&D&RESET_B&Q*!Q_N";
    }
    leakage_power () {
      value : 700;
      when : "!CLK&D&RESET_B&!Q*Q_N";
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.003;
