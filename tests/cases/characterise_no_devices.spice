* uguisu_half_c_1 with its wiring capacitance only
.subckt uguisu_half_c_1 A B Y VDD VSS
Cw0 A B 1e-16
.ends uguisu_half_c_1
