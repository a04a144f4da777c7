* charm_lvldn: OK level-down, OKH gated by ENA into the VDDL domain
.subckt charm_lvldn VDD VDDL VSS OKH ENA OK

* gate on VDDL
* The VDD-level inputs only drive gates, so the PMOS are held off by a negative VSG and no level shifter is needed.
xmnandp1 ok_n OKH VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnandp2 ok_n ENA VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnandn1 ok_n OKH stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnandn2 stack ENA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output driver
xmdrvn OK ok_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdrvp OK ok_n VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 0.4 V overdrive at VDDL 1.62 V, ss cold

* estimated wire loads
cwok_n ok_n VSS 10f
cwstack stack VSS 5f
.ends charm_lvldn
