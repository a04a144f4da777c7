CHARM VREF and OK under a 200 mV, 10 MHz square wave on VDD, 1.2 V setting
.include ../ip/charm.spice

* supplies and straps
* The square wave rides on {vdd} from ripple_start, 100 ns a period with 1 ns edges,
* and the first edge goes from the centre to the top, so it is only half a step.
.param ripple_start=2u
vdd vdd_dc 0 {vdd}
vripple vdd_src vdd_dc pwl(0 0 {ripple_start} 0 {ripple_start+1n} 0.1 {ripple_start+50n} 0.1
+ {ripple_start+51n} -0.1 {ripple_start+100n} -0.1 {ripple_start+101n} 0.1) r={ripple_start+1n}
rdd vdd_src vdd 1
vddl vddl 0 {vddl}
ven en_src 0 {vddl}
ren en_src en 1k
rsel1 vdd sel1 1k
rsel0 0 sel0 1k

rcurv vdd curv 1k
xdut vdd 0 vddl en sel1 sel0 curv vref ok charm
cload vref 0 10p
cok ok 0 50f

.csparam vddl_level={vddl}
.csparam ripple_start={ripple_start}

.nodeset v(xdut.x)=0.65 v(xdut.y)=0.65 v(xdut.gate)={vdd-1.4} v(xdut.xcore.vm)=1.0

.control
set num_threads=1
save vdd vref ok
tran 1n 14u 0 1n

* state before the square wave
let vref_before = 0
let ok_before = 0
let vref_quiet = 0
let quiet_end = ripple_start - 0.5u
meas tran vref_before avg v(vref) from=$&quiet_end to=$&ripple_start
meas tran ok_before min v(ok) from=0 to=$&ripple_start
meas tran vref_quiet find v(vref) at=0.5u
let normal = vref_before gt 1.1 & vref_before lt 1.3 & ok_before gt 0.9*vddl_level
let settled = abs(vref_before - vref_quiet) lt 1e-3

* Every sample after the start is compared, and OK edges are counted as changes of the
* sign of v(ok) - VDDL/2 between consecutive samples (1 ns apart at most).
let after = time ge ripple_start
let deviation = abs(v(vref) - vref_before)*after
let above = v(ok) gt vddl_level/2
let samples = length(above)
let changes = abs(above[1,samples-1] - above[0,samples-2])*after[1,samples-1]
let peak_mv = 9999
let ok_edges = 9999
if normal & settled
  let peak_mv = 1e3*vecmax(deviation)
  let ok_edges = mean(changes)*length(changes)
else
  echo "ripple: not settled in the normal state before the square wave, VREF $&vref_quiet V then $&vref_before V, least OK $&ok_before V"
end
echo "peak_mv = $&peak_mv"
echo "ok_edges = $&ok_edges"
.endc
.end
