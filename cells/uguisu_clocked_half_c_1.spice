* uguisu_clocked_half_c_1: clocked Half-C-element, enabled while CLK = 1
.subckt uguisu_clocked_half_c_1 A B CLK CLK_N Y VDD VSS
* pull-up, clock device next to Y
XPC Y CLK_N PU VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPA PU A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* pull-down, clock device next to Y
XNC Y CLK PD VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNB PD B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends uguisu_clocked_half_c_1
