* uguisu_acff_1: single-phase adaptive-coupling flip-flop, captures D on the rising edge of CLK
.subckt uguisu_acff_1 CLK D Q VDD VSS
* input inverter
XDP DN D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XDN DN D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
* master pass, on while CLK = 0
XMP DN CLK M VDD sg13_lv_pmos w=4.8u l=0.13u ng=1
* master forward inverter, leaning to its PMOS
XMFP MN M VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=1
XMFN MN M VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* master feedback inverter
XMBP M MN MU VDD sg13_lv_pmos w=1.4u l=0.13u ng=1
XMBN M MN MD VSS sg13_lv_nmos w=0.15u l=4.0u ng=1
* master AC pairs, gated by D, each beside an always-on long device
XMUD MU D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMUW MU VSS VDD VDD sg13_lv_pmos w=0.15u l=0.6u ng=1
XMDD MD D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMDW MD VDD VSS VSS sg13_lv_nmos w=0.15u l=0.36u ng=1
* slave pass, on while CLK = 1
XSP MN CLK S VSS sg13_lv_nmos w=4.0u l=0.13u ng=1
* slave forward inverter, leaning to its NMOS
XSFP SN S VDD VDD sg13_lv_pmos w=0.15u l=0.4u ng=1
XSFN SN S VSS VSS sg13_lv_nmos w=3.6u l=0.13u ng=1
* slave feedback inverter
XSBP S SN SU VDD sg13_lv_pmos w=0.15u l=2.0u ng=1
XSBN S SN SD VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
* slave AC pairs, gated by M
XSUD SU M VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XSUW SU VSS VDD VDD sg13_lv_pmos w=0.15u l=0.9u ng=1
XSDD SD M VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XSDW SD VDD VSS VSS sg13_lv_nmos w=0.15u l=3.3u ng=1
* output inverter
XOP Q SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XON Q SN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends uguisu_acff_1
