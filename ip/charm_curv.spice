* charm_curv: curvature lift into IOUT, from a PMOS in weak inversion
.subckt charm_curv VDD VSS ENA CURV GATE VBP IOUT

* enable, CURV and ENA
xnandp1 offn CURV VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandp2 offn ENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandn1 offn CURV nand1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandn2 nand1 ENA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn on offn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp on offn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, about a fifth of a core leg
* A quarter of the mirror unit's width on about four times its degeneration keeps
* the tail near the leg's VSG, so it follows the core current over process and
* temperature, and the lift with it.
xrt1 VDD rt1 VSS sky130_fd_pr__res_high_po w=1 l=400
xrt2 rt1 rt2 VSS sky130_fd_pr__res_high_po w=1 l=400
xrt3 rt2 rt3 VSS sky130_fd_pr__res_high_po w=1 l=400
xrt4 rt3 st VSS sky130_fd_pr__res_high_po w=1 l=400
xmt tsw GATE st VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=14 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmsw S offn tsw VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference and exponential devices, one well on the common source
xmref E F S S sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; weak inversion at the tail current
xmexp D1 E S S sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; 80 um2, 2 to 3% of lift a mV of offset

* VBE and its divider
* The reference carries the tail and sets the common source. The exponential
* device's gate sits 7/17 of a VBE above the reference's, a step that shrinks as
* the die warms, so its current grows as exp(-B/T) and is negligible below 40 C.
* Seven units over seventeen set the steepness; the width ratio above sets the size.
xq VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40
xrd1 E dv1 VSS sky130_fd_pr__res_high_po w=1 l=400
xrd2 dv1 dv2 VSS sky130_fd_pr__res_high_po w=1 l=400
xrd3 dv2 dv3 VSS sky130_fd_pr__res_high_po w=1 l=400
xrd4 dv3 dv4 VSS sky130_fd_pr__res_high_po w=1 l=400
xrd5 dv4 dv5 VSS sky130_fd_pr__res_high_po w=1 l=400
xrd6 dv5 dv6 VSS sky130_fd_pr__res_high_po w=1 l=400
xrd7 dv6 F VSS sky130_fd_pr__res_high_po w=1 l=400
xrd8 F dv7 VSS sky130_fd_pr__res_high_po w=1 l=400
xrd9 dv7 dv8 VSS sky130_fd_pr__res_high_po w=1 l=400
xrd10 dv8 dv9 VSS sky130_fd_pr__res_high_po w=1 l=400
xrd11 dv9 dv10 VSS sky130_fd_pr__res_high_po w=1 l=400
xrd12 dv10 dv11 VSS sky130_fd_pr__res_high_po w=1 l=400
xrd13 dv11 dv12 VSS sky130_fd_pr__res_high_po w=1 l=400
xrd14 dv12 dv13 VSS sky130_fd_pr__res_high_po w=1 l=400
xrd15 dv13 dv14 VSS sky130_fd_pr__res_high_po w=1 l=400
xrd16 dv14 dv15 VSS sky130_fd_pr__res_high_po w=1 l=400
xrd17 dv15 VSS VSS sky130_fd_pr__res_high_po w=1 l=400

* output mirrors
xmnd D1 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmno P1 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd P1 P1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpo C1 P1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc IOUT VBP C1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; keeps IOUT's swing off the output device
* The output mirror carries nanoamps, so its gate is held to VDD at 10 MHz by this
* capacitor. Without it the supply square wave reaches its VSG and the exponential
* rectifies it.
xcp P1 VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* off with CURV low or in power-down
xmoffp P1 on VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffn D1 offn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cws S VSS 10f
cwe E VSS 10f
cwf F VSS 10f
cwd D1 VSS 5f
cwp P1 VSS 5f
.ends charm_curv
