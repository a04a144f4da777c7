* charm_bias: constant-gm beta multiplier with unit-size output diodes
.subckt charm_bias VDD VSS ENA ENB VBP VBN

* beta multiplier
xmp_diode pbias pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_mirror nbias pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_diode nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_wide1 pbias nbias rs_top VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four units against one
xmn_wide2 pbias nbias rs_top VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_wide3 pbias nbias rs_top VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_wide4 pbias nbias rs_top VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source resistor, 17 units
xrs1 rs_top rs1 VSS sky130_fd_pr__res_high_po w=1 l=20
xrs2 rs1 rs2 VSS sky130_fd_pr__res_high_po w=1 l=20
xrs3 rs2 rs3 VSS sky130_fd_pr__res_high_po w=1 l=20
xrs4 rs3 rs4 VSS sky130_fd_pr__res_high_po w=1 l=20
xrs5 rs4 rs5 VSS sky130_fd_pr__res_high_po w=1 l=20
xrs6 rs5 rs6 VSS sky130_fd_pr__res_high_po w=1 l=20
xrs7 rs6 rs7 VSS sky130_fd_pr__res_high_po w=1 l=20
xrs8 rs7 rs8 VSS sky130_fd_pr__res_high_po w=1 l=20
xrs9 rs8 rs9 VSS sky130_fd_pr__res_high_po w=1 l=20
xrs10 rs9 rs10 VSS sky130_fd_pr__res_high_po w=1 l=20
xrs11 rs10 rs11 VSS sky130_fd_pr__res_high_po w=1 l=20
xrs12 rs11 rs12 VSS sky130_fd_pr__res_high_po w=1 l=20
xrs13 rs12 rs13 VSS sky130_fd_pr__res_high_po w=1 l=20
xrs14 rs13 rs14 VSS sky130_fd_pr__res_high_po w=1 l=20
xrs15 rs14 rs15 VSS sky130_fd_pr__res_high_po w=1 l=20
xrs16 rs15 rs16 VSS sky130_fd_pr__res_high_po w=1 l=20
xrs17 rs16 rs_bot VSS sky130_fd_pr__res_high_po w=1 l=20
xmn_foot rs_bot ENA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; under 1.5 mV drop, opens the leg in power-down

* output diodes
* The outputs are buffered so that the 1 pF of user gates stays off the loop nodes.
xmn_copy VBP nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_out VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_copy VBN pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_out VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up leg
* The pull-up is gated by nbias, so it draws about 0.2 uA once running, and mn_kick is then
* held off by about 1 V of negative VGS.
xmp_pullup_switch pullup0 ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_pullup1 pullup1 nbias pullup0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, strongest while nbias is low
xmp_pullup2 pullup2 nbias pullup1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_pullup3 kick nbias pullup2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_sense kick nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_kick pbias kick nbias VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_kick_off kick ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
xmp_clamp_core pbias ENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_clamp_core nbias ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_clamp VBP ENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_clamp VBN ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
c_wire_pbias pbias VSS 10f
c_wire_nbias nbias VSS 10f
c_wire_rs_top rs_top VSS 10f
c_wire_rs_bot rs_bot VSS 5f
c_wire_kick kick VSS 5f
c_wire_vbp VBP VSS 20f
c_wire_vbn VBN VSS 20f
.ends charm_bias
