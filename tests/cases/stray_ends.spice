* ends twice
.subckt broken A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends broken
.ends broken
