* uguisu_half_c_1 whose subcircuit is never closed
.subckt uguisu_half_c_1 A B Y VDD VSS
X0 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
