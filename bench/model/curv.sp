CHARM model, curvature lift current of charm_curv over temperature, driven by the core loop
.include @HEADER@
.include @NETLIST@

* supply, and the level shifter's outputs through its output impedance
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
vena ena_src 0 {vdd}
rena ena_src ena 1k
venb enb_src 0 0
renb enb_src enb 1k
rcurv vdd curv 1k

* core loop for GATE and VBP, its output leg held at the level of the 1.2 V setting
xbias vdd 0 ena enb vbp vbn charm_bias
xea vdd 0 ena enb y x gate vbp vbn charm_ea
xcore vdd 0 ena enb gate vbp vbn x y iout okh charm_core
viout iout 0 1.2

* lift into a source of its own at the same level, which reads its current
xcurv vdd 0 ena curv gate vbp lift charm_curv
vlift lift 0 1.2

.nodeset v(x)=0.65 v(y)=0.65 v(gate)={vdd-1.4} v(xcore.vm)=1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save i(vlift) i(viout)
dc temp -40 125 15
wrdata curv_sweep.txt i(vlift) i(viout)
dc temp 27 27 1
wrdata curv_room.txt i(vlift) i(viout)
.endc
.end
