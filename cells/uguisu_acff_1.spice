* uguisu_acff_1: single-phase adaptive-coupling flip-flop, captures D on the rising edge of CLK
.subckt uguisu_acff_1 CLK D Q VDD VSS
* input inverter
XDP DN D VDD VDD sg13_lv_pmos w=0.67u l=0.17u ng=1
XDN DN D VSS VSS sg13_lv_nmos w=1.57u l=0.13u ng=1
* master pass, on while CLK = 0
XMP DN CLK M VDD sg13_lv_pmos w=2.875u l=0.13u ng=1
* master forward inverter, leaning to its PMOS
XMFP MN M VDD VDD sg13_lv_pmos w=9.615u l=0.2u ng=1
XMFN MN M VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* master feedback inverter
XMBP M MN MU VDD sg13_lv_pmos w=1.25u l=0.265u ng=1
XMBN M MN MD VSS sg13_lv_nmos w=0.37u l=1.7u ng=1
* master AC pairs, gated by D, each beside an always-on long device
XMUD MU D VDD VDD sg13_lv_pmos w=0.48u l=0.145u ng=1
XMUW MU VSS VDD VDD sg13_lv_pmos w=0.15u l=4.68u ng=1
XMDD MD D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMDW MD VDD VSS VSS sg13_lv_nmos w=0.15u l=0.47u ng=1
* slave pass, on while CLK = 1
XSP MN CLK S VSS sg13_lv_nmos w=1.395u l=0.13u ng=1
* slave forward inverter, leaning to its NMOS
XSFP SN S VDD VDD sg13_lv_pmos w=0.15u l=0.18u ng=1
XSFN SN S VSS VSS sg13_lv_nmos w=4.345u l=0.19u ng=1
* slave feedback inverter
XSBP S SN SU VDD sg13_lv_pmos w=0.18u l=1.6u ng=1
XSBN S SN SD VSS sg13_lv_nmos w=0.485u l=0.2u ng=1
* slave AC pairs, gated by M
XSUD SU M VDD VDD sg13_lv_pmos w=0.22u l=0.145u ng=1
XSUW SU VSS VDD VDD sg13_lv_pmos w=0.15u l=0.93u ng=1
XSDD SD M VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSDW SD VDD VSS VSS sg13_lv_nmos w=0.15u l=6.505u ng=1
* output inverter
XOP Q SN VDD VDD sg13_lv_pmos w=0.72u l=0.175u ng=1
XON Q SN VSS VSS sg13_lv_nmos w=0.94u l=0.14u ng=1
.ends uguisu_acff_1
