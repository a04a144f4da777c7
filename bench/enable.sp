CHARM wake-up from power-down release, every VREF setting
.include ../ip/charm.spice

* supplies and straps
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
vddl vddl 0 {vddl}
vsel1 sel1_src 0 0
vsel0 sel0_src 0 0
rsel1 sel1_src sel1 1k
rsel0 sel0_src sel0 1k

* EN from the logic domain, high at the operating point and released from power-down at 2 us
ven en_src 0 dc {vddl} pwl(0 0 2u 0 2.01u {vddl})
ren en_src en 1k

xdut vdd 0 vddl en sel1 sel0 vref ok charm
cload vref 0 10p
cok ok 0 50f

* every setting, or only the one coded here (2 for 1.2 V, in the start-up campaign)
.param only_code=-1
.csparam vdd_level={vdd}
.csparam only_code={only_code}
.nodeset v(xdut.x)=0.65 v(xdut.y)=0.65 v(xdut.gate)={vdd-1.4} v(xdut.xcore.vm)=1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vref ok en xdut.xcore.vm xdut.xcore.vcmp xdut.x xdut.okh
set codes = ( 0 1 2 )
if only_code ge 0
  set codes = ( $&only_code )
end
foreach code $codes
  let sel1_level = vdd_level*floor($code/2)
  let sel0_level = vdd_level*($code - 2*floor($code/2))
  alter vsel1 dc=$&sel1_level
  alter vsel0 dc=$&sel0_level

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
  tran 20n 102u
  wrdata wave_{$setting}.txt vref ok en xdut.xcore.vm xdut.xcore.vcmp xdut.x xdut.okh
end
.endc
.end
