* charm_lvldn: OK level-down, high only with OKH, UVOK and ENA all clearly high
.subckt charm_lvldn VDD VDDL VSS OKH UVOK ENA OK

* AND3 on VDD
xmandp1 okv_n OKH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmandp2 okv_n UVOK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmandp3 okv_n ENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmandn1 okv_n OKH and_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmandn2 and_1 UVOK and_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmandn3 and_2 ENA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmokvn okv okv_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmokvp okv okv_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level detector
* Below about 1 V of VDD its logic is undefined, so okv is read as high only
* where the diode's mirror outpulls the weak pull-up on VDDL, at 1.9 to 2.2 V,
* which is under every falling trip of the lockout.
xmdet VDD okv det VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; 0.4 to 0.6 uA while OK is high
xmdiode det det VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpull ok_n det VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.36 l=4 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  ; eight times the diode

* pull-up on VDDL
* okv is at VDD when high, and VDD is then above VDDL, so xmup is off. The weak
* pull-up is always on, so ok_n rises, and OK falls, once VDD is too low to
* drive the detector, even where every VDD-side gate has lost its supply.
xmup ok_n okv VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmweak ok_n VSS VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; 0.13 to 0.38 uA while OK is high

* output driver
xmdrvn OK ok_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdrvp OK ok_n VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 0.4 V overdrive at VDDL 1.62 V, ss cold
.ends charm_lvldn
