* three inverters in a ring, one of them feeding an output inverter; the ring stores nothing stable but lies on a loop
.subckt ring_of_three A B C Y VDD VSS
XP1 B A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN1 B A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP2 C B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN2 C B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP3 A C VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN3 A C VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP4 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN4 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* an always-on pair whose gates sit on the supplies
XPW A VSS VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
XNW A VDD VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
.ends ring_of_three
