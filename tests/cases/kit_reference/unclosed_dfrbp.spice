* sg13g2_dfrbp_1 that is never closed
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XN0 Q_N D VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
