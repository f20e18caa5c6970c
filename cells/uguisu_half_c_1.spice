* uguisu_half_c_1: Half-C-element, Y = !A when A = B, floats when A = 1 and B = 0
.subckt uguisu_half_c_1 A B Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends uguisu_half_c_1
