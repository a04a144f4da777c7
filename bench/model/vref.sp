CHARM model, whole macro at the 1.2 V setting over temperature, for comparison with the model
.include @HEADER@
.include @NETLIST@
.include @TOP@

* supplies and straps
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
vddl vddl 0 {vddl}
ven en_src 0 {vddl}
ren en_src en 1k
vsel1 sel1_src 0 {vdd}
rsel1 sel1_src sel1 1k
vsel0 sel0 0 0

rcurv vdd curv 1k
xdut vdd 0 vddl en sel1 sel0 curv vref ok charm
cload vref 0 10p

.nodeset v(xdut.x)=0.65 v(xdut.y)=0.65 v(xdut.gate)={vdd-1.4} v(xdut.xcore.vm)=1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save vref xdut.x xdut.xcore.vm xdut.xcore.vcmp
dc temp -40 125 15
wrdata vref_sweep.txt vref xdut.x xdut.xcore.vm xdut.xcore.vcmp
dc temp 27 27 1
wrdata vref_room.txt vref xdut.x xdut.xcore.vm xdut.xcore.vcmp
.endc
.end
