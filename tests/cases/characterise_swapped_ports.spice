* uguisu_half_c_1 with A and B swapped in the port list
.subckt uguisu_half_c_1 B A Y VDD VSS
X0 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends uguisu_half_c_1
