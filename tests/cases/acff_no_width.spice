* a transistor without a width
.subckt broken A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos l=0.13u
.ends broken
