CHARM wake-up from power-down release, one VREF setting, with the sequencer
.include ../ip/charm.spice

* setting code (0 for 0.4 V, 1 for 0.8 V, 2 for 1.2 V), and the enabled operating point
* alone (reference = 1) or the wake-up (reference = 0). The sequencer's Icarus run serves
* one analysis a process, so `python3 -m charm.cosim enable` runs each as its own deck.
.param code=2 reference=0

* supplies and straps
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
vddl vddl 0 {vddl}
vsel1 sel1_src 0 {vdd*floor(code/2)}
vsel0 sel0_src 0 {vdd*(code-2*floor(code/2))}
rsel1 sel1_src sel1 1k
rsel0 sel0_src sel0 1k

* EN from the logic domain, high at the operating point and released from power-down at 2 us
ven en_src 0 dc {vddl} pwl(0 0 2u 0 2.01u {vddl})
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

* READY comes 66 cycles of the 1 MHz clock after OK, so the window runs to 160 us
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
if reference = 1
  op
  print vref xdut.okh > ref.txt
else
  save vref ok en ready xdut.xcore.vm xdut.xcore.vcmp xdut.x xdut.okh
  tran 100n 160u
  wrdata wave.txt vref ok en ready xdut.xcore.vm xdut.xcore.vcmp xdut.x xdut.okh
end
.endc
.end
