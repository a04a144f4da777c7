CHARM supply current with VDDL lost, from the enabled state and at power-up, 1.2 V setting
.include ../ip/charm.spice

* Three macros side by side, each with its own supplies, and one event each at the same
* instant: xoff loses VDDL and EN together in 1 us, xstep loses VDDL alone in 1 ns with EN
* driven from it, and xpowerup sees VDD rise in 10 us with VDDL and EN at 0 V.
.param event=2u

* VDDL and EN fall together
vdd1 vdd1_src 0 {vdd}
rdd1 vdd1_src vdd1 1
vddl1 vddl1 0 dc {vddl} pwl(0 {vddl} {event} {vddl} {event+1u} 0)
ven1 en1_src 0 dc {vddl} pwl(0 {vddl} {event} {vddl} {event+1u} 0)
ren1 en1_src en1 1k
rsel1_1 vdd1 sel1_1 1k
rsel0_1 0 sel0_1 1k
rcurv1 vdd1 curv1 1k
xoff vdd1 0 vddl1 en1 sel1_1 sel0_1 curv1 vref1 ok1 charm
cload1 vref1 0 10p
cok1 ok1 0 50f

* VDDL steps to 0, EN follows it
vdd2 vdd2_src 0 {vdd}
rdd2 vdd2_src vdd2 1
vddl2 vddl2 0 dc {vddl} pwl(0 {vddl} {event} {vddl} {event+1n} 0)
ren2 vddl2 en2 1k
rsel1_2 vdd2 sel1_2 1k
rsel0_2 0 sel0_2 1k
rcurv2 vdd2 curv2 1k
xstep vdd2 0 vddl2 en2 sel1_2 sel0_2 curv2 vref2 ok2 charm
cload2 vref2 0 10p
cok2 ok2 0 50f

* VDD rises with VDDL absent
vdd3 vdd3_src 0 dc 0 pwl(0 0 {event} 0 {event+10u} {vdd})
rdd3 vdd3_src vdd3 1
vddl3 vddl3 0 0
ven3 en3_src 0 0
ren3 en3_src en3 1k
rsel1_3 vdd3 sel1_3 1k
rsel0_3 0 sel0_3 1k
rcurv3 vdd3 curv3 1k
xpowerup vdd3 0 vddl3 en3 sel1_3 sel0_3 curv3 vref3 ok3 charm
cload3 vref3 0 10p
cok3 ok3 0 50f

.csparam event={event}
.csparam stop={event+50u}
.csparam vdd_level={vdd}
.csparam vddl_level={vddl}

.nodeset v(xoff.x)=0.65 v(xoff.y)=0.65 v(xoff.gate)={vdd-1.4} v(xoff.xcore.vm)=1.0
.nodeset v(xstep.x)=0.65 v(xstep.y)=0.65 v(xstep.gate)={vdd-1.4} v(xstep.xcore.vm)=1.0

* Gear integration, because the trapezoidal rule rings on the supply currents (13 uA
* from point to point at tt) for as long as the VDD ramp holds the step down.
.option method=gear

.control
set num_threads=1
save vdd1#branch vddl1#branch vdd2#branch vddl2#branch vdd3#branch vddl3#branch
save vref1 ok1 vref2 ok2 vdd3
tran 100n $&stop 0 1u

* enabled state before the events
let vref1_before = 0
let vref2_before = 0
let ok1_before = 0
let ok2_before = 0
meas tran vref1_before find v(vref1) at=$&event
meas tran vref2_before find v(vref2) at=$&event
meas tran ok1_before min v(ok1) from=0 to=$&event
meas tran ok2_before min v(ok2) from=0 to=$&event
let enabled1 = vref1_before gt 1.1 & vref1_before lt 1.3 & ok1_before gt 0.9*vddl_level
let enabled2 = vref2_before gt 1.1 & vref2_before lt 1.3 & ok2_before gt 0.9*vddl_level

* window and flatness
* The window is split in two halves, and a current that still moves between them by more
* than a tenth, or 5 nA, is not yet the settled figure and fails.
let window_start = event + 40u
let window_middle = event + 45u
let window_end = event + 50u
let current1 = -(vdd1#branch + vddl1#branch)
let current2 = -(vdd2#branch + vddl2#branch)
let current3 = -(vdd3#branch + vddl3#branch)

let vdd3_end = 0
meas tran vdd3_end min v(vdd3) from=$&window_start to=$&window_end

let idd_vddl_off_ua = 9999
let first = 1
let second = -1
meas tran first avg current1 from=$&window_start to=$&window_middle
meas tran second avg current1 from=$&window_middle to=$&window_end
if enabled1 & abs(first - second) lt 0.1*abs(second) + 5e-9
  let idd_vddl_off_ua = 1e6*(first + second)/2
else
  echo "vddl_loss: VDDL and EN falling, enabled before $&enabled1 (VREF $&vref1_before V), current $&first A then $&second A"
end

let idd_vddl_step_ua = 9999
let first = 1
let second = -1
meas tran first avg current2 from=$&window_start to=$&window_middle
meas tran second avg current2 from=$&window_middle to=$&window_end
if enabled2 & abs(first - second) lt 0.1*abs(second) + 5e-9
  let idd_vddl_step_ua = 1e6*(first + second)/2
else
  echo "vddl_loss: VDDL step, enabled before $&enabled2 (VREF $&vref2_before V), current $&first A then $&second A"
end

let idd_no_vddl_ua = 9999
let first = 1
let second = -1
meas tran first avg current3 from=$&window_start to=$&window_middle
meas tran second avg current3 from=$&window_middle to=$&window_end
if vdd3_end gt 0.99*vdd_level & abs(first - second) lt 0.1*abs(second) + 5e-9
  let idd_no_vddl_ua = 1e6*(first + second)/2
else
  echo "vddl_loss: VDD rising without VDDL, VDD $&vdd3_end V, current $&first A then $&second A"
end

echo "idd_vddl_off_ua = $&idd_vddl_off_ua"
echo "idd_vddl_step_ua = $&idd_vddl_step_ua"
echo "idd_no_vddl_ua = $&idd_no_vddl_ua"
.endc
.end
