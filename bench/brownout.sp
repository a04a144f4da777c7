CHARM OK and VREF through slow supply ramps and short supply dips, 1.2 V setting
.include ../ip/charm.spice

* VDD holds at {vdd}, falls to vdd_low over vdd_edge from vdd_start, stays there for
* vdd_hold and comes back over the same edge
.param vdd_start=2u vdd_edge=100n vdd_low=0 vdd_hold=2u
vdd vdd_src 0 pwl(0 {vdd} {vdd_start} {vdd} {vdd_start+vdd_edge} {vdd_low}
+ {vdd_start+vdd_edge+vdd_hold} {vdd_low} {vdd_start+2*vdd_edge+vdd_hold} {vdd})
rdd vdd_src vdd 1
vddl vddl 0 {vddl}

* straps follow VDD
esel1 sel1_src 0 vdd 0 1
rsel1 sel1_src sel1 1k
rsel0 0 sel0 1k

* EN from the logic domain, high throughout
ven en_src 0 {vddl}
ren en_src en 1k

xdut vdd 0 vddl en sel1 sel0 vref ok charm
cload vref 0 10p
cok ok 0 50f

* every event, or only the 1 ms ramp and the 2 us dip to 0 V (1, in the brown-out campaign)
.param only_campaign=0
.csparam only_campaign={only_campaign}

* Every event runs with the same number of steps. The kernel still takes smaller ones at the
* supply's corners and at the edges of OK and UVOK, so the count mainly sets the cost.
.param steps=2000
.csparam steps={steps}
.nodeset v(xdut.x)=0.65 v(xdut.y)=0.65 v(xdut.gate)={vdd-1.4} v(xdut.xcore.vm)=1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vdd vddl vref ok xdut.uvok xdut.okh

* ramps to 0 V and back, 50 us at 0 V, then 200 us to recover
set ramps = ( ramp_10us ramp_100us ramp_1ms ramp_10ms )
set ramp_edges = ( 10e-6 100e-6 1e-3 10e-3 )
if only_campaign = 1
  set ramps = ( ramp_1ms )
  set ramp_edges = ( 1e-3 )
end
let index = 1
foreach event $ramps
  set edge = $ramp_edges[$&index]
  let stop = 2e-6 + 2*$edge + 50e-6 + 200e-6
  let step = stop/steps
  alterparam vdd_edge=$edge
  alterparam vdd_low=0
  alterparam vdd_hold=50e-6
  reset
  tran $&step $&stop
  wrdata {$event}.txt vdd vddl vref ok xdut.uvok xdut.okh
  let index = index + 1
end

* dips with 100 ns edges, then 200 us to recover
set dips = ( dip_2v2_2us dip_2v2_50us dip_1v8_2us dip_1v8_50us dip_1v0_2us dip_1v0_50us dip_0v0_2us dip_0v0_50us )
set dip_lows = ( 2.2 2.2 1.8 1.8 1.0 1.0 0 0 )
set dip_holds = ( 2e-6 50e-6 2e-6 50e-6 2e-6 50e-6 2e-6 50e-6 )
if only_campaign = 1
  set dips = ( dip_0v0_2us )
  set dip_lows = ( 0 )
  set dip_holds = ( 2e-6 )
end
let index = 1
foreach event $dips
  set low = $dip_lows[$&index]
  set hold = $dip_holds[$&index]
  let stop = 2e-6 + 200e-9 + $hold + 200e-6
  let step = stop/steps
  alterparam vdd_edge=100e-9
  alterparam vdd_low=$low
  alterparam vdd_hold=$hold
  reset
  tran $&step $&stop
  wrdata {$event}.txt vdd vddl vref ok xdut.uvok xdut.okh
  let index = index + 1
end
.endc
.end
