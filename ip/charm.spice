* CHARM bandgap reference macro, top level
.subckt charm VDD VSS VDDL EN SEL1 SEL0 CURV VREF OK
xlvlup VDDL VDD VSS EN ENA ENB charm_lvlup
xbias VDD VSS ENA ENB VBP VBN charm_bias
xea VDD VSS ENA ENB Y X GATE VBP VBN charm_ea
xcore VDD VSS ENA ENB GATE VBP VBN X Y IOUT OKH charm_core
xout VDD VSS ENA ENB IOUT SEL1 SEL0 VREF charm_out
xcurv VDD VSS ENA CURV GATE VBP IOUT charm_curv
xuvlo VDD VSS ENA ENB VBP UVOK charm_uvlo
xlvldn VDD VDDL VSS OKH UVOK ENA OK charm_lvldn
.ends charm
