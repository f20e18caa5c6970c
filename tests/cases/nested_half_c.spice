* two Half-C-elements in series, to test flattening
.subckt half A B Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends half
.subckt two_half_c A Y VDD VSS
X1 A A MID VDD VSS half
X2 MID MID Y VDD VSS half
.ends two_half_c
