CHARM supply current, enabled and powered down, 1.2 V setting
.include ../ip/charm.spice

* supplies and straps
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
vddl vddl 0 {vddl}
rsel1 vdd sel1 1k
rsel0 0 sel0 1k

* EN released from power-down at en_release; the power-down run moves it past the end
.param en_release=2u
ven en_src 0 pwl(0 0 {en_release} 0 {en_release+10n} {vddl})
ren en_src en 1k

rcurv vdd curv 1k

* the macro as charm wires it, each block's VDD through an ammeter of its own
vlvlup vdd vdd_lvlup 0
vbias vdd vdd_bias 0
vea vdd vdd_ea 0
vcore vdd vdd_core 0
vout vdd vdd_out 0
vcurv vdd vdd_curv 0
vuvlo vdd vdd_uvlo 0
vlvldn vdd vdd_lvldn 0
xlvlup vddl vdd_lvlup 0 en ena enb charm_lvlup
xbias vdd_bias 0 ena enb vbp vbn charm_bias
xea vdd_ea 0 ena enb y x gate vbp vbn charm_ea
xcore vdd_core 0 ena enb gate vbp vbn x y iout okh charm_core
xout vdd_out 0 ena enb iout sel1 sel0 vref charm_out
xcurv vdd_curv 0 ena curv gate vbp iout charm_curv
xuvlo vdd_uvlo 0 ena enb vbp uvok charm_uvlo
xlvldn vdd_lvldn vddl 0 okh uvok ena ok charm_lvldn
cload vref 0 10p
cok ok 0 50f

.csparam vddl_level={vddl}

.control
set num_threads=1
save vdd#branch vddl#branch vref ok vlvlup#branch vbias#branch vea#branch vcore#branch
+ vout#branch vcurv#branch vuvlo#branch vlvldn#branch

* enabled
tran 10n 100u
let vref_end = 0
let ok_low = 0
meas tran vref_end avg v(vref) from=80u to=100u
meas tran ok_low min v(ok) from=80u to=100u
let supply = vdd#branch + vddl#branch
let idd_run = -999
meas tran idd_run avg supply from=80u to=100u
let idd_ua = 9999
if vref_end gt 1.1 & vref_end lt 1.3 & ok_low gt 0.9*vddl_level
  let idd_ua = -1e6*idd_run
else
  echo "current: not in the normal state from 80 to 100 us, VREF $&vref_end V, least OK $&ok_low V"
end
echo "idd_ua = $&idd_ua"

* each block's share of the VDD current; the core's includes the OUT leg into R4
foreach block lvlup bias ea core out curv uvlo lvldn
  let share_run = 0
  meas tran share_run avg v{$block}#branch from=80u to=100u
  let share_ua = 9999
  if idd_ua lt 9999
    let share_ua = 1e6*share_run
  end
  echo "share_{$block}_ua = $&share_ua"
end

* powered down
* The save list must be given again after reset, because reset clears it.
alterparam en_release=1
reset
save vdd#branch vddl#branch vref en
tran 10n 20u
let supply = vdd#branch + vddl#branch
let en_high = 9
let vref_pd = 9
meas tran en_high max v(en) from=0 to=20u
meas tran vref_pd max v(vref) from=10u to=20u
let ipd_run = -999
meas tran ipd_run avg supply from=10u to=20u
let ipd_ua = 9999
if en_high lt 0.1 & vref_pd lt 0.1
  let ipd_ua = -1e6*ipd_run
else
  echo "current: not powered down, highest EN $&en_high V, highest VREF $&vref_pd V"
end
echo "ipd_ua = $&ipd_ua"
.endc
.end
