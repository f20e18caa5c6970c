* mini_dice: a four-node DICE latch without a clock for the pair_spacing tests; A and C hold one value, B and D
* the other, and each node's pull-up and pull-down take their gates from its two neighbours
.subckt mini_dice A B C D VDD VSS
XPA A D VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XNA A B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPB B A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XNB B C VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPC C B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XNC C D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPD D C VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XND D A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends mini_dice
