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

.csparam vdd_level={vdd}
.nodeset v(xdut.x)=0.65 v(xdut.y)=0.65 v(xdut.gate)={vdd-1.4} v(xdut.xcore.vm)=1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vref ok en xdut.xcore.vm xdut.xcore.vcmp xdut.x xdut.okh
foreach setting 0p4 0p8 1p2
  if $setting eq 0p4
    alter vsel1 dc=0
    alter vsel0 dc=0
  end
  if $setting eq 0p8
    alter vsel1 dc=0
    alter vsel0 dc=$&vdd_level
  end
  if $setting eq 1p2
    alter vsel1 dc=$&vdd_level
    alter vsel0 dc=0
  end
  op
  print vref xdut.okh > ref_{$setting}.txt
  tran 20n 102u
  wrdata wave_{$setting}.txt vref ok en xdut.xcore.vm xdut.xcore.vcmp xdut.x
end
.endc
.end
