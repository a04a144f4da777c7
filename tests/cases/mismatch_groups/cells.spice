* cells
.subckt charm_core VDD VSS X
xmx1 mx g sx VDD sky130_fd_pr__pfet_g5v0d10v5 w=14 l=14
xr1a X r1a VSS sky130_fd_pr__res_high_po w=1 l=20
xdx sx VDD VSS charm_core_rdeg
cw_x X VSS 10f
.ends charm_core

.subckt charm_core_rdeg a b VSS
xu1 a b VSS sky130_fd_pr__res_high_po w=1 l=40
.ends charm_core_rdeg

.subckt charm_out VDD VSS
xrupper1 a b VSS sky130_fd_pr__res_high_po w=1 l=20
.ends charm_out
