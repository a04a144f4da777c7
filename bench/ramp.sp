CHARM start-up under a 10 us supply ramp with EN high, every VREF setting
.include ../ip/charm.spice

* supplies and straps
vdd vdd_src 0 dc {vdd} pwl(0 0 10u {vdd})
rdd vdd_src vdd 1
vddl vddl 0 {vddl}
* straps follow VDD through the ramp
esel1 sel1_src 0 vdd 0 0
esel0 sel0_src 0 vdd 0 0
rsel1 sel1_src sel1 1k
rsel0 sel0_src sel0 1k

* EN from the logic domain, high throughout
ven en_src 0 {vddl}
ren en_src en 1k

xdut vdd 0 vddl en sel1 sel0 vref ok charm
cload vref 0 10p
cok ok 0 50f

* every setting, or only the one coded here (2 for 1.2 V, in the start-up campaign)
.param only_code=-1
.csparam only_code={only_code}
.nodeset v(xdut.x)=0.65 v(xdut.y)=0.65 v(xdut.gate)={vdd-1.4} v(xdut.xcore.vm)=1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vdd vref ok en xdut.xcore.vm xdut.xcore.vcmp xdut.x xdut.okh
set codes = ( 0 1 2 )
if only_code ge 0
  set codes = ( $&only_code )
end
foreach code $codes
  let sel1_gain = floor($code/2)
  let sel0_gain = $code - 2*floor($code/2)
  alter esel1 gain=$&sel1_gain
  alter esel0 gain=$&sel0_gain

  * tags start with a letter, because ngspice reads 0p4 as a number
  if $code = 0
    set setting=v0p4
  end
  if $code = 1
    set setting=v0p8
  end
  if $code = 2
    set setting=v1p2
  end

  op
  print vref xdut.okh > ref_{$setting}.txt
  tran 20n 100u
  wrdata wave_{$setting}.txt vref ok en xdut.xcore.vm xdut.xcore.vcmp xdut.x xdut.okh vdd
end
.endc
.end
