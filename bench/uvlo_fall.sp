CHARM lockout falling response on ramps and a shallow dip, lockout and bias alone
* VDD falls from the corner's supply to 0 V in 10 ms and in 1 ms, and in 100 ns to 2.2 V.
* The dip delay runs from VDD crossing the trip found on the slow ramp.

.param edge=10m low=0 hold=0
.csparam supply={vdd}
vdd vdd_src 0 pwl(0 {vdd} 100u {vdd} {100u + edge} {low} {100u + edge + hold} {low})
rdd vdd_src vdd 1
eena ena 0 vdd 0 1
venb enb 0 0

xbias vdd 0 ena enb vbp vbn charm_bias
xuvlo vdd 0 ena enb vbp uvok charm_uvlo
cuvok uvok 0 20f

.control
set num_threads=1
save vdd uvok

* slow and 1 ms ramps
alterparam edge=10m
reset
tran 1u 10.1m 0 1u
meas tran slow_fall_v find v(vdd) when v(uvok)=1.0 fall=1
set slow = "$&slow_fall_v"
alterparam edge=1m
reset
tran 0.2u 1.1m 0 0.2u
meas tran fast_fall_v find v(vdd) when v(uvok)=1.0 fall=1
let ramp_lag_us = 1e6*($slow - fast_fall_v)/(supply/1e-3)
set lag = "$&ramp_lag_us"

* dip to 2.2 V for 50 us
alterparam edge=100n
alterparam low=2.2
alterparam hold=50u
reset
tran 0.05u 160u 0 0.05u
meas tran below when v(vdd)=$slow fall=1
meas tran dropped when v(uvok)=1.0 fall=1
let dip_delay_us = 1e6*(dropped - below)

echo "slow_fall_v = $slow"
echo "ramp_lag_us = $lag"
echo "dip_delay_us = $&dip_delay_us"
.endc
.end
