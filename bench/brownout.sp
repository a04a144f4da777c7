CHARM OK, READY and VREF through one slow supply ramp or short supply dip, 1.2 V setting
.include ../ip/charm.spice

* VDD holds at {vdd}, falls to vdd_low over vdd_edge from vdd_start, stays there for
* vdd_hold and comes back over the same edge. The event starts once READY is up, 66 us
* after the sequencer's reset. `python3 -m charm.cosim brownout` runs one deck an event.
.param vdd_start=75u vdd_edge=100n vdd_low=0 vdd_hold=2u recover=250u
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

rcurv vdd curv 1k
xdut vdd 0 vddl en sel1 sel0 curv vref ok charm
cload vref 0 10p
cok ok 0 50f

* The sequencer runs as its gate netlist in XSPICE digital primitives, on an event-driven
* 1 MHz clock. In Icarus through d_cosim it stopped with a time reversal whenever the
* analog step behind a clock edge was rejected, which the fast supply edges here cause, and a
* driven analog clock restarts the step control at every edge, over half an hour a corner
* for the 10 ms ramp.
aclock vddl clk_d logic_clock
.model logic_clock d_osc(cntl_array=[0 5] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=180
+ rise_delay=2n fall_delay=2n)
.include logic.inc
.include sequencer_gates.inc

* Every event runs with the same number of steps. The kernel still takes smaller ones at the
* supply's corners, at the clock's edges and at the edges of OK and UVOK, so the count mainly
* sets the cost.
.param steps=2000
.csparam stop={vdd_start+2*vdd_edge+vdd_hold+recover}
.csparam steps={steps}
.nodeset v(xdut.x)=0.65 v(xdut.y)=0.65 v(xdut.gate)={vdd-1.4} v(xdut.xcore.vm)=1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vdd vddl vref ok ready xdut.uvok xdut.okh
let step = stop/steps
tran $&step $&stop
wrdata wave.txt vdd vddl vref ok ready xdut.uvok xdut.okh
.endc
.end
