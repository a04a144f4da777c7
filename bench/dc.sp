CHARM VREF at its operating point, 1.2 V setting
.include ../ip/charm.spice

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
op
let vref_error_pct = (v(vref)/1.2 - 1)*100
let ea_offset_mv = (v(xdut.y) - v(xdut.x))*1000
echo "vref_error_pct = $&vref_error_pct"
echo "ea_offset_mv = $&ea_offset_mv"
.endc
.end
