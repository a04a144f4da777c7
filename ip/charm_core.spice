* CHARM core: Banba pnp core, cascoded mirror, dynamic-threshold start-up

.subckt charm_core VDD VSS ENA ENB GATE VBP VBN X Y IOUT OKH

* mirror, two units a leg, two half units for the copy and one for the cascode bias
* unit w=14 l=14 keeps the W/L of the first cut with three times its gate area
* Each leg's sources sit on 0.5 V of res_high_po degeneration, so a unit's VT
* mismatch reaches its current about four times weaker.
xdx sx VDD VSS charm_core_rdeg
xmx1 mx GATE sx VDD sky130_fd_pr__pfet_g5v0d10v5 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmx2 mx GATE sx VDD sky130_fd_pr__pfet_g5v0d10v5 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdy sy VDD VSS charm_core_rdeg
xmy1 my GATE sy VDD sky130_fd_pr__pfet_g5v0d10v5 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmy2 my GATE sy VDD sky130_fd_pr__pfet_g5v0d10v5 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdo so VDD VSS charm_core_rdeg
xmo1 mo GATE so VDD sky130_fd_pr__pfet_g5v0d10v5 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmo2 mo GATE so VDD sky130_fd_pr__pfet_g5v0d10v5 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdc1 sc dc VSS charm_core_rdeg  ; half the current, twice the resistor
xdc2 dc VDD VSS charm_core_rdeg
* The copy is split in two so that its centroid falls on the legs' in the drawn row.
xmc1 mc GATE sc VDD sky130_fd_pr__pfet_g5v0d10v5 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmc2 mc GATE sc VDD sky130_fd_pr__pfet_g5v0d10v5 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58

* mirror cascodes, l=4 to keep impact ionisation off the legs
xcx1 X VBPC mx VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcx2 X VBPC mx VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcy1 Y VBPC my VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcy2 Y VBPC my VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xco1 IOUT VBPC mo VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xco2 IOUT VBPC mo VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcc1 VM VBPC mc VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcc2 VM VBPC mc VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode bias, a replica leg
* The replica unit copies the leg current into an NMOS mirror, which pulls that
* current back through a weak diode on the same degenerated source node, so VBPC
* follows the 0.5 V drop and the mirror's own VSG over process and temperature.
xdb sb VDD VSS charm_core_rdeg
xmb1 nb GATE sb VDD sky130_fd_pr__pfet_g5v0d10v5 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
xnb1 nb nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2 VBPC nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbc2 VBPC VBPC sb VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; VSG above the cascode's by the mirror's saturation voltage and margin
* A small sink from the bias generator opens the cascodes before the EA has pulled GATE down.
xbc1 VBPC VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pnp array, Q1:Q2 = 1:8, Q3 for the threshold
xq1 VSS VSS X sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 VSS VSS E3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1, 5 units (R2/R1 = 9.8 from the tc sweep) and a short trim unit
xr1a Y r1a VSS sky130_fd_pr__res_high_po w=1 l=20
xr1b r1a r1b VSS sky130_fd_pr__res_high_po w=1 l=20
xr1c r1b r1c VSS sky130_fd_pr__res_high_po w=1 l=20
xr1d r1c r1d VSS sky130_fd_pr__res_high_po w=1 l=20
xr1e r1d r1e VSS sky130_fd_pr__res_high_po w=1 l=20
* Only the trim unit's length changes, as R1_TRIM_L in layout/charm_core.py. It
* lowers the PTAT weight by less than one whole unit would.
xr1t r1e E2 VSS sky130_fd_pr__res_high_po w=1 l=0.55

* R2 and R3, 49 units each
xr2a X r2a VSS charm_core_r7
xr2b r2a r2b VSS charm_core_r7
xr2c r2b r2c VSS charm_core_r7
xr2d r2c r2d VSS charm_core_r7
xr2e r2d r2e VSS charm_core_r7
xr2f r2e r2f VSS charm_core_r7
xr2g r2f VSS VSS charm_core_r7
xr3a Y r3a VSS charm_core_r7
xr3b r3a r3b VSS charm_core_r7
xr3c r3b r3c VSS charm_core_r7
xr3d r3c r3d VSS charm_core_r7
xr3e r3d r3e VSS charm_core_r7
xr3f r3e r3f VSS charm_core_r7
xr3g r3f VSS VSS charm_core_r7

* copy resistor RM, 84 units, so VM is near 1.06 V in the normal state
xrma VM rma VSS charm_core_r7
xrmb rma rmb VSS charm_core_r7
xrmc rmb rmc VSS charm_core_r7
xrmd rmc rmd VSS charm_core_r7
xrme rmd rme VSS charm_core_r7
xrmf rme rmf VSS charm_core_r7
xrmg rmf rmg VSS charm_core_r7
xrmh rmg rmh VSS charm_core_r7
xrmi rmh rmi VSS charm_core_r7
xrmj rmi rmj VSS charm_core_r7
xrmk rmj rmk VSS charm_core_r7
xrml rmk VSS VSS charm_core_r7
xcm VM VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32  ; with RM, 1.2 us against supply steps

* threshold VCMP = VBE3 + IB R6
xti VCMP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr6a VCMP r6a VSS sky130_fd_pr__res_high_po w=1 l=20
xr6b r6a r6b VSS sky130_fd_pr__res_high_po w=1 l=20
xr6c r6b r6c VSS sky130_fd_pr__res_high_po w=1 l=20
xr6d r6c r6d VSS sky130_fd_pr__res_high_po w=1 l=20
xr6e r6d r6e VSS sky130_fd_pr__res_high_po w=1 l=20
xr6f r6e r6f VSS sky130_fd_pr__res_high_po w=1 l=20
xr6g r6f r6g VSS sky130_fd_pr__res_high_po w=1 l=20
xr6h r6g r6h VSS sky130_fd_pr__res_high_po w=1 l=20
xr6i r6h r6i VSS sky130_fd_pr__res_high_po w=1 l=20
xr6j r6i r6j VSS sky130_fd_pr__res_high_po w=1 l=20
xr6k r6j r6k VSS sky130_fd_pr__res_high_po w=1 l=20
xr6l r6k E3 VSS sky130_fd_pr__res_high_po w=1 l=20

* comparator, output high while VM is above VCMP
xct ctail VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xca cna VM ctail VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb cout VCMP ctail VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcla cna cna VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclb cout cna VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Hold the output low in power-down so that a late bias still reads as a fault after enable.
xcr cout ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ratioed buffer, trips near VTN + 0.1 V
xbn buf cout VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbp1 bp1 ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; four in series, about 0.3 uA
xbp2 bp2 ENB bp1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp3 bp3 ENB bp2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp4 buf ENB bp3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Hold the buffer high in power-down, so that OKH is already low (fault) at release.
xbr buf ENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OKH, high in the normal state
xon OKH buf VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop OKH buf VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* injector into the Q1 node, series switch open in power-down
xis isw ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xij X OKH isw VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 3 to 10 uA over corners
.ends charm_core

* seven resistor units in series
.subckt charm_core_r7 a b VSS
xu1 a u1 VSS sky130_fd_pr__res_high_po w=1 l=20
xu2 u1 u2 VSS sky130_fd_pr__res_high_po w=1 l=20
xu3 u2 u3 VSS sky130_fd_pr__res_high_po w=1 l=20
xu4 u3 u4 VSS sky130_fd_pr__res_high_po w=1 l=20
xu5 u4 u5 VSS sky130_fd_pr__res_high_po w=1 l=20
xu6 u5 u6 VSS sky130_fd_pr__res_high_po w=1 l=20
xu7 u6 b VSS sky130_fd_pr__res_high_po w=1 l=20
.ends charm_core_r7

* leg degeneration, ten long units in series, about 0.5 V at the leg current
.subckt charm_core_rdeg a b VSS
xu1 a u1 VSS sky130_fd_pr__res_high_po w=1 l=40
xu2 u1 u2 VSS sky130_fd_pr__res_high_po w=1 l=40
xu3 u2 u3 VSS sky130_fd_pr__res_high_po w=1 l=40
xu4 u3 u4 VSS sky130_fd_pr__res_high_po w=1 l=40
xu5 u4 u5 VSS sky130_fd_pr__res_high_po w=1 l=40
xu6 u5 u6 VSS sky130_fd_pr__res_high_po w=1 l=40
xu7 u6 u7 VSS sky130_fd_pr__res_high_po w=1 l=40
xu8 u7 u8 VSS sky130_fd_pr__res_high_po w=1 l=40
xu9 u8 u9 VSS sky130_fd_pr__res_high_po w=1 l=40
xu10 u9 b VSS sky130_fd_pr__res_high_po w=1 l=40
.ends charm_core_rdeg
