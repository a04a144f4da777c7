* charm_lvlup: EN level-up shifter, fails safe to power-down without VDDL
.subckt charm_lvlup VDDL VDD VSS EN ENA ENB

* input buffer on VDDL
* Both latch inputs come from this buffer, so with VDDL absent they sit at 0 V even if EN floats.
xmbufn1 en_n EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbufp1 en_n EN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbufn2 en_l en_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbufp2 en_l en_n VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch inputs
xmseton on_n en_l VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 0.7 V overdrive at ss cold against 2.4 V on the PMOS
xmsetoff off_n en_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cross-coupled loads
xmloadon on_n off_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; weak, W/L ratio 32 to the inputs
xmloadoff off_n on_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down keeper
* Only the off state is held by the latch itself, so with VDDL absent it powers up and stays off.
* Losing VDDL while enabled leaves ENA high, because nothing without static current can sense it.
xmkeep off_n on_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrampon on_n VDD sky130_fd_pr__cap_mim_m3_1 w=4 l=4  ; power-up bias towards off
xcrampoff off_n VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* output drivers
xmdrvan ENA on_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdrvap ENA on_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdrvbn ENB off_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdrvbp ENB off_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cwen_n en_n VSS 5f
cwen_l en_l VSS 5f
cwon_n on_n VSS 10f
cwoff_n off_n VSS 10f
.ends charm_lvlup
