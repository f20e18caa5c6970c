* a transistor that the schematic multiplies, which the layout cannot tell from its own folding
.subckt broken A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=2
.ends broken
