* CHARM error amplifier, PMOS-input folded cascode with VDD-referred compensation
.subckt charm_ea VDD VSS ENA ENB INP INM GATE VBP VBN

* tail
xtail1 tail VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 1 uA unit
xtail2 tail VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* One device a side holds the 36 fingers of the first cut's eighteen w=100 nf=2
* units. The kit scales VT mismatch by 1/sqrt(w l), so the merged device keeps
* their sigma.
xina fold_a INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=1800 l=4 nf=36 ad=261 as=275.5 pd=1810.44 ps=1911.02  ; own well on the tail, large area for offset
xinb fold_b INM tail tail sky130_fd_pr__pfet_g5v0d10v5 w=1800 l=4 nf=36 ad=261 as=275.5 pd=1810.44 ps=1911.02

* folding sink a, a chain of six VBN-sized stages of eleven fingers
xsinka1 fold_a VBN sink_a1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=22 l=8 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48  ; fingers of the w=2 l=8 VBN unit, stacked for area against offset
xsinka2 sink_a1 VBN sink_a2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=22 l=8 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48
xsinka3 sink_a2 VBN sink_a3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=22 l=8 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48
xsinka4 sink_a3 VBN sink_a4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=22 l=8 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48
xsinka5 sink_a4 VBN sink_a5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=22 l=8 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48
xsinka6 sink_a5 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=22 l=8 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48

* folding sink b, a chain of six VBN-sized stages of eleven fingers
xsinkb1 fold_b VBN sink_b1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=22 l=8 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48
xsinkb2 sink_b1 VBN sink_b2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=22 l=8 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48
xsinkb3 sink_b2 VBN sink_b3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=22 l=8 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48
xsinkb4 sink_b3 VBN sink_b4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=22 l=8 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48
xsinkb5 sink_b4 VBN sink_b5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=22 l=8 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48
xsinkb6 sink_b5 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=22 l=8 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48

* nmos cascodes
xnca mirror vcn fold_a VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncb GATE vcn fold_b VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascoded pmos mirror load
xloada1 load_a1 mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; wide for headroom at fast and hot, long so that its offset share stays small
xloada2 load_a mirror load_a1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xloadb1 load_b1 mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xloadb2 load_b mirror load_b1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpca mirror vcp load_a VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpcb GATE vcp load_b VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* nmos cascode bias
xvcnsrc vcn VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvcntop vcn vcn vcn_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xvcnbot vcn_mid vcn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; sets the folding node

* pmos cascode bias, referred to VDD
xvcpsnk vcp VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcptop vcp vcp vcp_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xvcpbot vcp_mid vcp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; sets the load stack at about 0.3 V over its saturation edge

* compensation to VDD
xcc GATE VDD sky130_fd_pr__cap_mim_m3_1 w=45 l=45  ; the degenerated mirror has a quarter of the first cut's gm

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
