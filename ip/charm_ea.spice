* CHARM error amplifier, PMOS-input folded cascode with VDD-referred compensation
.subckt charm_ea VDD VSS ENA ENB INP INM GATE VBP VBN

* tail
xtail1 tail VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 1 uA unit
xtail2 tail VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
xina1 fold_a INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16  ; own well on the tail, large area for offset
xina2 fold_a INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xina3 fold_a INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xina4 fold_a INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xina5 fold_a INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xina6 fold_a INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xina7 fold_a INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xina8 fold_a INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xina9 fold_a INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xina10 fold_a INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xina11 fold_a INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xina12 fold_a INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xina13 fold_a INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xina14 fold_a INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xina15 fold_a INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xina16 fold_a INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xina17 fold_a INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xina18 fold_a INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xinb1 fold_b INM tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xinb2 fold_b INM tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xinb3 fold_b INM tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xinb4 fold_b INM tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xinb5 fold_b INM tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xinb6 fold_b INM tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xinb7 fold_b INM tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xinb8 fold_b INM tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xinb9 fold_b INM tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xinb10 fold_b INM tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xinb11 fold_b INM tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xinb12 fold_b INM tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xinb13 fold_b INM tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xinb14 fold_b INM tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xinb15 fold_b INM tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xinb16 fold_b INM tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xinb17 fold_b INM tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xinb18 fold_b INM tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16

* folding sink a, 11 chains of 6 VBN units
xsinka1_1 fold_a VBN sink_a1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; series chains keep the VBN unit and add area for offset
xsinka1_2 sink_a1_1 VBN sink_a1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka1_3 sink_a1_2 VBN sink_a1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka1_4 sink_a1_3 VBN sink_a1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka1_5 sink_a1_4 VBN sink_a1_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka1_6 sink_a1_5 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka2_1 fold_a VBN sink_a2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka2_2 sink_a2_1 VBN sink_a2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka2_3 sink_a2_2 VBN sink_a2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka2_4 sink_a2_3 VBN sink_a2_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka2_5 sink_a2_4 VBN sink_a2_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka2_6 sink_a2_5 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka3_1 fold_a VBN sink_a3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka3_2 sink_a3_1 VBN sink_a3_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka3_3 sink_a3_2 VBN sink_a3_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka3_4 sink_a3_3 VBN sink_a3_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka3_5 sink_a3_4 VBN sink_a3_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka3_6 sink_a3_5 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka4_1 fold_a VBN sink_a4_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka4_2 sink_a4_1 VBN sink_a4_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka4_3 sink_a4_2 VBN sink_a4_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka4_4 sink_a4_3 VBN sink_a4_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka4_5 sink_a4_4 VBN sink_a4_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka4_6 sink_a4_5 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka5_1 fold_a VBN sink_a5_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka5_2 sink_a5_1 VBN sink_a5_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka5_3 sink_a5_2 VBN sink_a5_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka5_4 sink_a5_3 VBN sink_a5_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka5_5 sink_a5_4 VBN sink_a5_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka5_6 sink_a5_5 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka6_1 fold_a VBN sink_a6_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka6_2 sink_a6_1 VBN sink_a6_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka6_3 sink_a6_2 VBN sink_a6_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka6_4 sink_a6_3 VBN sink_a6_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka6_5 sink_a6_4 VBN sink_a6_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka6_6 sink_a6_5 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka7_1 fold_a VBN sink_a7_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka7_2 sink_a7_1 VBN sink_a7_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka7_3 sink_a7_2 VBN sink_a7_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka7_4 sink_a7_3 VBN sink_a7_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka7_5 sink_a7_4 VBN sink_a7_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka7_6 sink_a7_5 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka8_1 fold_a VBN sink_a8_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka8_2 sink_a8_1 VBN sink_a8_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka8_3 sink_a8_2 VBN sink_a8_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka8_4 sink_a8_3 VBN sink_a8_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka8_5 sink_a8_4 VBN sink_a8_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka8_6 sink_a8_5 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka9_1 fold_a VBN sink_a9_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka9_2 sink_a9_1 VBN sink_a9_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka9_3 sink_a9_2 VBN sink_a9_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka9_4 sink_a9_3 VBN sink_a9_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka9_5 sink_a9_4 VBN sink_a9_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka9_6 sink_a9_5 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka10_1 fold_a VBN sink_a10_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka10_2 sink_a10_1 VBN sink_a10_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka10_3 sink_a10_2 VBN sink_a10_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka10_4 sink_a10_3 VBN sink_a10_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka10_5 sink_a10_4 VBN sink_a10_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka10_6 sink_a10_5 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka11_1 fold_a VBN sink_a11_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka11_2 sink_a11_1 VBN sink_a11_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka11_3 sink_a11_2 VBN sink_a11_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka11_4 sink_a11_3 VBN sink_a11_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka11_5 sink_a11_4 VBN sink_a11_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinka11_6 sink_a11_5 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* folding sink b, 11 chains of 6 VBN units
xsinkb1_1 fold_b VBN sink_b1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb1_2 sink_b1_1 VBN sink_b1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb1_3 sink_b1_2 VBN sink_b1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb1_4 sink_b1_3 VBN sink_b1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb1_5 sink_b1_4 VBN sink_b1_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb1_6 sink_b1_5 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb2_1 fold_b VBN sink_b2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb2_2 sink_b2_1 VBN sink_b2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb2_3 sink_b2_2 VBN sink_b2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb2_4 sink_b2_3 VBN sink_b2_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb2_5 sink_b2_4 VBN sink_b2_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb2_6 sink_b2_5 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb3_1 fold_b VBN sink_b3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb3_2 sink_b3_1 VBN sink_b3_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb3_3 sink_b3_2 VBN sink_b3_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb3_4 sink_b3_3 VBN sink_b3_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb3_5 sink_b3_4 VBN sink_b3_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb3_6 sink_b3_5 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb4_1 fold_b VBN sink_b4_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb4_2 sink_b4_1 VBN sink_b4_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb4_3 sink_b4_2 VBN sink_b4_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb4_4 sink_b4_3 VBN sink_b4_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb4_5 sink_b4_4 VBN sink_b4_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb4_6 sink_b4_5 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb5_1 fold_b VBN sink_b5_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb5_2 sink_b5_1 VBN sink_b5_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb5_3 sink_b5_2 VBN sink_b5_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb5_4 sink_b5_3 VBN sink_b5_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb5_5 sink_b5_4 VBN sink_b5_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb5_6 sink_b5_5 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb6_1 fold_b VBN sink_b6_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb6_2 sink_b6_1 VBN sink_b6_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb6_3 sink_b6_2 VBN sink_b6_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb6_4 sink_b6_3 VBN sink_b6_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb6_5 sink_b6_4 VBN sink_b6_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb6_6 sink_b6_5 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb7_1 fold_b VBN sink_b7_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb7_2 sink_b7_1 VBN sink_b7_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb7_3 sink_b7_2 VBN sink_b7_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb7_4 sink_b7_3 VBN sink_b7_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb7_5 sink_b7_4 VBN sink_b7_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb7_6 sink_b7_5 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb8_1 fold_b VBN sink_b8_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb8_2 sink_b8_1 VBN sink_b8_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb8_3 sink_b8_2 VBN sink_b8_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb8_4 sink_b8_3 VBN sink_b8_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb8_5 sink_b8_4 VBN sink_b8_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb8_6 sink_b8_5 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb9_1 fold_b VBN sink_b9_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb9_2 sink_b9_1 VBN sink_b9_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb9_3 sink_b9_2 VBN sink_b9_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb9_4 sink_b9_3 VBN sink_b9_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb9_5 sink_b9_4 VBN sink_b9_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb9_6 sink_b9_5 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb10_1 fold_b VBN sink_b10_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb10_2 sink_b10_1 VBN sink_b10_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb10_3 sink_b10_2 VBN sink_b10_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb10_4 sink_b10_3 VBN sink_b10_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb10_5 sink_b10_4 VBN sink_b10_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb10_6 sink_b10_5 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb11_1 fold_b VBN sink_b11_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb11_2 sink_b11_1 VBN sink_b11_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb11_3 sink_b11_2 VBN sink_b11_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb11_4 sink_b11_3 VBN sink_b11_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb11_5 sink_b11_4 VBN sink_b11_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkb11_6 sink_b11_5 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos cascodes
xnca mirror vcn fold_a VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncb GATE vcn fold_b VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascoded pmos mirror load
xloada1 load_a1 mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; long and weak, so its mismatch barely reaches the input
xloada2 load_a mirror load_a1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xloadb1 load_b1 mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xloadb2 load_b mirror load_b1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpca mirror vcp load_a VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpcb GATE vcp load_b VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* nmos cascode bias
xvcnsrc vcn VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvcntop vcn vcn vcn_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xvcnbot vcn_mid vcn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; sets the folding node

* pmos cascode bias, referred to VDD
xvcpsnk vcp VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcptop vcp vcp vcp_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xvcpbot vcp_mid vcp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; headroom for the load

* compensation to VDD
xcc GATE VDD sky130_fd_pr__cap_mim_m3_1 w=90 l=90

* power-down
xpdgate GATE ENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; turns the core mirror off
xpdvcp vcp ENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdvcn vcn ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cw1 tail VSS 20f
cw2 fold_a VSS 20f
cw3 fold_b VSS 20f
cw4 mirror VSS 10f
cw5 load_a VSS 5f
cw6 load_b VSS 5f
cw7 vcn VSS 10f
cw8 vcp VSS 10f
cw9 vcn_mid VSS 5f
cw10 vcp_mid VSS 5f
cw11 GATE VSS 20f
.ends charm_ea
