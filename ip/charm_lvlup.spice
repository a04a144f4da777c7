* charm_lvlup: EN level-up shifter, fails safe to power-down without VDDL
.subckt charm_lvlup VDDL VDD VSS EN ENA ENB

* input buffer on VDDL
* Both latch inputs come from this buffer, so with VDDL absent they stay under the NMOS
* threshold (0.25 V at most once settled) even if EN floats.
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
xmkeep off_n on_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrampon on_n VDD sky130_fd_pr__cap_mim_m3_1 w=4 l=4  ; power-up bias towards off
xcrampoff off_n VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* fail-safe pull toward power-down
* Nothing but xmseton holds on_n low, so the always-on stack lifts it, and the latch
* powers down, as soon as VDDL no longer drives en_l. It carries current only while enabled.
xmfail1 on_n VSS fail_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; eight of the longest bin in series, 0.12 to 0.22 uA while enabled
xmfail2 fail_1 VSS fail_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfail3 fail_2 VSS fail_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfail4 fail_3 VSS fail_4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfail5 fail_4 VSS fail_5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfail6 fail_5 VSS fail_6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfail7 fail_6 VSS fail_7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfail8 fail_7 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output drivers
xmdrvan ENA on_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdrvap ENA on_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdrvbn ENB off_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdrvbp ENB off_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cwen_n en_n VSS 5f
cwen_l en_l VSS 5f
cwon_n on_n VSS 15f
cwoff_n off_n VSS 10f
.ends charm_lvlup
