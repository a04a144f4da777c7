CHARM start-up under a 10 us supply ramp with EN high, one VREF setting, with the sequencer
.include ../ip/charm.spice

* setting code (0 for 0.4 V, 1 for 0.8 V, 2 for 1.2 V), and the enabled operating point
* alone (reference = 1) or the ramp (reference = 0). The sequencer's Icarus run serves
* one analysis a process, so `python3 -m charm.cosim ramp` runs each as its own deck.
.param code=2 reference=0

* supply, and straps that follow it through the ramp
vdd vdd_src 0 dc {vdd} pwl(0 0 10u {vdd})
rdd vdd_src vdd 1
vddl vddl 0 {vddl}
esel1 sel1_src 0 vdd 0 {floor(code/2)}
esel0 sel0_src 0 vdd 0 {code-2*floor(code/2)}
rsel1 sel1_src sel1 1k
rsel0 sel0_src sel0 1k

* EN from the logic domain, high throughout
ven en_src 0 {vddl}
ren en_src en 1k

rcurv vdd curv 1k
xdut vdd 0 vddl en sel1 sel0 curv vref ok charm
cload vref 0 10p
cok ok 0 50f
.include clock.inc
.include logic.inc
.include sequencer.inc

.csparam reference={reference}
.nodeset v(xdut.x)=0.65 v(xdut.y)=0.65 v(xdut.gate)={vdd-1.4} v(xdut.xcore.vm)=1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
if reference = 1
  op
  print vref xdut.okh > ref.txt
else
  save vdd vref ok en ready xdut.xcore.vm xdut.xcore.vcmp xdut.x xdut.okh
  tran 100n 160u
  wrdata wave.txt vref ok en ready xdut.xcore.vm xdut.xcore.vcmp xdut.x xdut.okh vdd
end
.endc
.end
