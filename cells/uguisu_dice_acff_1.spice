* uguisu_dice_acff_1: DICE adaptive-coupling flip-flop, two ACFF copies u and l whose latch elements take one
* input from each copy; captures D on the rising edge of CLK, Q from SN_u and Q_N from S_l
.subckt uguisu_dice_acff_1 CLK D Q Q_N VDD VSS
* input inverter
XDP_u DN_u D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XDN_u DN_u D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
* master pass, on while CLK = 0
XMP_u DN_u CLK M_u VDD sg13_lv_pmos w=1.97u l=0.13u ng=1
* master forward element, leaning to its PMOS
XMFP_u MN_u M_u VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=1
XMFN_u MN_u M_l VSS VSS sg13_lv_nmos w=0.15u l=0.16u ng=1
* master feedback element
XMBP_u M_u MN_l MU_u VDD sg13_lv_pmos w=0.15u l=0.48u ng=1
XMBN_u M_u MN_u MD_u VSS sg13_lv_nmos w=0.15u l=4.92u ng=1
* master AC pairs, gated by D, each beside an always-on long device
XMUD_u MU_u D VDD VDD sg13_lv_pmos w=0.51u l=0.13u ng=1
XMUW_u MU_u VSS VDD VDD sg13_lv_pmos w=0.15u l=0.34u ng=1
XMDD_u MD_u D VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XMDW_u MD_u VDD VSS VSS sg13_lv_nmos w=0.15u l=3.71u ng=1
* slave pass, on while CLK = 1
XSP_u MN_u CLK S_u VSS sg13_lv_nmos w=1.1u l=0.13u ng=1
* slave forward element, leaning to its NMOS
XSFP_u SN_u S_u VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XSFN_u SN_u S_l VSS VSS sg13_lv_nmos w=2.81u l=0.13u ng=1
* slave feedback element
XSBP_u S_u SN_l SU_u VDD sg13_lv_pmos w=0.15u l=1.83u ng=1
XSBN_u S_u SN_u SD_u VSS sg13_lv_nmos w=0.53u l=0.13u ng=1
* slave AC pairs, gated by M of this copy
XSUD_u SU_u M_u VDD VDD sg13_lv_pmos w=1.45u l=0.13u ng=1
XSUW_u SU_u VSS VDD VDD sg13_lv_pmos w=0.15u l=1.13u ng=1
XSDD_u SD_u M_u VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1
XSDW_u SD_u VDD VSS VSS sg13_lv_nmos w=0.15u l=1.97u ng=1
* output inverter, Q from SN_u
XOP_u Q SN_u VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XON_u Q SN_u VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
* input inverter
XDP_l DN_l D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XDN_l DN_l D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
* master pass, on while CLK = 0
XMP_l DN_l CLK M_l VDD sg13_lv_pmos w=1.97u l=0.13u ng=1
* master forward element, leaning to its PMOS
XMFP_l MN_l M_l VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=1
XMFN_l MN_l M_u VSS VSS sg13_lv_nmos w=0.15u l=0.16u ng=1
* master feedback element
XMBP_l M_l MN_u MU_l VDD sg13_lv_pmos w=0.15u l=0.48u ng=1
XMBN_l M_l MN_l MD_l VSS sg13_lv_nmos w=0.15u l=4.92u ng=1
* master AC pairs, gated by D, each beside an always-on long device
XMUD_l MU_l D VDD VDD sg13_lv_pmos w=0.51u l=0.13u ng=1
XMUW_l MU_l VSS VDD VDD sg13_lv_pmos w=0.15u l=0.34u ng=1
XMDD_l MD_l D VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XMDW_l MD_l VDD VSS VSS sg13_lv_nmos w=0.15u l=3.71u ng=1
* slave pass, on while CLK = 1
XSP_l MN_l CLK S_l VSS sg13_lv_nmos w=1.1u l=0.13u ng=1
* slave forward element, leaning to its NMOS
XSFP_l SN_l S_l VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XSFN_l SN_l S_u VSS VSS sg13_lv_nmos w=2.81u l=0.13u ng=1
* slave feedback element
XSBP_l S_l SN_u SU_l VDD sg13_lv_pmos w=0.15u l=1.83u ng=1
XSBN_l S_l SN_l SD_l VSS sg13_lv_nmos w=0.53u l=0.13u ng=1
* slave AC pairs, gated by M of this copy
XSUD_l SU_l M_l VDD VDD sg13_lv_pmos w=1.45u l=0.13u ng=1
XSUW_l SU_l VSS VDD VDD sg13_lv_pmos w=0.15u l=1.13u ng=1
XSDD_l SD_l M_l VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1
XSDW_l SD_l VDD VSS VSS sg13_lv_nmos w=0.15u l=1.97u ng=1
* output inverter, Q_N from S_l
XOP_l Q_N S_l VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XON_l Q_N S_l VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends uguisu_dice_acff_1
