CHARM core alone, normal-state margin of the start-up comparator
.include ../ip/charm_bias.spice
.include ../ip/charm_ea.spice
.include ../ip/charm_core.spice

* supply, and the level shifter's outputs through its output impedance
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
vena ena_src 0 {vdd}
rena ena_src ena 1k
venb enb_src 0 0
renb enb_src enb 1k

* bias generator and error amplifier drive VBP, VBN and GATE
xbias vdd 0 ena enb vbp vbn charm_bias
xea vdd 0 ena enb y x gate vbp vbn charm_ea
xdut vdd 0 ena enb gate vbp vbn x y iout okh charm_core

* the R4 string of the output stage (48 units at the 1.2 V setting) as one resistor
xr4 iout 0 0 sky130_fd_pr__res_high_po w=1 l=960
cokh okh 0 20f

.nodeset v(x)=0.65 v(y)=0.65 v(gate)={vdd-1.4} v(xdut.vm)=1.0

.control
set num_threads=1
op
let normal_mv = (v(xdut.vm) - v(xdut.vcmp))*1000
let iout_v = v(iout)
let okh_v = v(okh)
echo "normal_mv = $&normal_mv"
echo "iout_v = $&iout_v"
echo "okh_v = $&okh_v"
.endc
.end
