CHARM lockout trip points on a slow VDD sweep, lockout and bias alone
* VDD rises to 2 V, waits, then sweeps to the corner's supply and back at 1 mV/us.
* At that rate the few microseconds of the rising filter put the rising trip some mV late.

.param sweep={(vdd - 2.0)*1e-3}
.param stop={80u + 2*sweep}
.csparam stop={stop}
vdd vdd_src 0 pwl(0 0 20u 2.0 50u 2.0 {50u + sweep} {vdd} {80u + sweep} {vdd} {stop} 2.0)
rdd vdd_src vdd 1
eena ena 0 vdd 0 1
venb enb 0 0

xbias vdd 0 ena enb vbp vbn charm_bias
xuvlo vdd 0 ena enb vbp uvok charm_uvlo
cuvok uvok 0 20f

.control
set num_threads=1
save vdd uvok
tran 0.2u $&stop 0 0.5u

* UVOK must be low at 2 V, rise once and fall once
let low_at_start = 9
meas tran low_at_start max v(uvok) from=40u to=50u
let above = v(uvok) gt 1.2
let samples = length(above)
let edges = mean(abs(above[1,samples-1] - above[0,samples-2]))*(samples-1)

let rise_v = 9999
let fall_v = 9999
let hysteresis_mv = -999
if low_at_start lt 0.2 & abs(edges - 2) lt 0.5
  meas tran rise_v find v(vdd) when v(uvok)=1.2 rise=1
  meas tran fall_v find v(vdd) when v(uvok)=1.2 fall=1
  let hysteresis_mv = 1e3*(rise_v - fall_v)
else
  echo "uvlo: UVOK $&low_at_start V at 2 V before the sweep, $&edges edges in the sweep"
end
echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
