* a length that is no number
.subckt broken A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=short
.ends broken
