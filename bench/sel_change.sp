CHARM setting change while enabled, 1.2 V to 0.4 V and back
.include ../ip/charm.spice

* supplies and straps
* SEL1 falls at 5 us and rises again at 45 us, through 1 kOhm with 10 ns edges,
* while SEL0 stays low; the run starts from the enabled operating point.
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
vddl vddl 0 {vddl}
ven en_src 0 {vddl}
ren en_src en 1k
vsel1 sel1_src 0 dc {vdd} pwl(0 {vdd} 5u {vdd} 5.01u 0 45u 0 45.01u {vdd})
rsel1 sel1_src sel1 1k
rsel0 0 sel0 1k

rcurv vdd curv 1k
xdut vdd 0 vddl en sel1 sel0 curv vref ok charm
cload vref 0 10p
cok ok 0 50f

.csparam vddl_level={vddl}
.nodeset v(xdut.x)=0.65 v(xdut.y)=0.65 v(xdut.gate)={vdd-1.4} v(xdut.xcore.vm)=1.0

.control
set num_threads=1
save vref ok
tran 20n 85u 0 50n

* final values, the last 2 us before each next change
let low_final = 0
let high_final = 0
let ok_least = 0
meas tran low_final avg v(vref) from=43u to=45u
meas tran high_final avg v(vref) from=83u to=85u
meas tran ok_least min v(ok) from=0 to=85u

* settling: the last exit from the 1% band after each change
* A failed meas keeps its value, so the upper exit starts at 1 s and fails if it is missed.
let low_upper = low_final*1.01
let low_lower = low_final*0.99
let high_upper = high_final*1.01
let high_lower = high_final*0.99
let fall_exit_upper = 1
let fall_exit_lower = 5u
let rise_exit_lower = 1
let rise_exit_upper = 45u
meas tran fall_exit_upper when v(vref)=$&low_upper cross=last from=5u to=45u
meas tran fall_exit_lower when v(vref)=$&low_lower cross=last from=5u to=45u
meas tran rise_exit_lower when v(vref)=$&high_lower cross=last from=45u to=85u
meas tran rise_exit_upper when v(vref)=$&high_upper cross=last from=45u to=85u
let settle_down = (max(fall_exit_upper, fall_exit_lower) - 5u)*1e6
let settle_up = (max(rise_exit_lower, rise_exit_upper) - 45u)*1e6

* OK edges over the whole run, as changes of the sign of v(ok) - VDDL/2
let above = v(ok) gt vddl_level/2
let samples = length(above)
let changes = abs(above[1,samples-1] - above[0,samples-2])
let ok_edges = mean(changes)*length(changes)

* both settings must be reached with OK high at the start
let reached = abs(low_final/0.4 - 1) lt 0.02 & abs(high_final/1.2 - 1) lt 0.02 & ok_least gt 0.9*vddl_level
let settle_us = 9999
if reached
  echo "settle_us = $&settle_down"
  echo "settle_us = $&settle_up"
else
  echo "sel_change: settings not reached, VREF $&low_final V and $&high_final V, least OK $&ok_least V"
  echo "settle_us = $&settle_us"
  echo "settle_us = $&settle_us"
end
echo "ok_edges = $&ok_edges"
echo "vref_low_v = $&low_final"
echo "vref_high_v = $&high_final"
.endc
.end
