* sg13g2_dfrbp_1 with other ports than the kit's, a latch's devices standing in for its body
.subckt sg13g2_dfrbp_1 Q Q_N CLK D VDD VSS
XN0 Q_N D VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP0 Q_N D VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN1 Q Q_N VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP1 Q Q_N VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
.ends
