CHARM EN level-up shifter, EN to ENA and ENB delay on both edges
.include ../ip/charm_lvlup.spice

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* EN from the logic domain, rising at 1 us and falling at 11 us
ven en_src 0 pwl(0 0 1u 0 1.001u {vddl} 11u {vddl} 11.001u 0)
ren en_src en 1k

xdut vddl vdd 0 en ena enb charm_lvlup

* next stage: bias, EA and core power-down switches
cena ena 0 100f
cenb enb 0 100f

.csparam vdd_level={vdd}
.csparam vddl_level={vddl}

.control
set num_threads=1
save en ena enb
tran 0.1n 21u 0 2n

let en_half = vddl_level/2
let out_half = vdd_level/2

* A failed meas keeps the value it had, so each delay starts at 1 ms and a missing crossing prints 1e6 ns.
let ena_rise = 1m
let enb_fall = 1m
let ena_fall = 1m
let enb_rise = 1m
meas tran ena_rise trig v(en) val=$&en_half rise=1 targ v(ena) val=$&out_half rise=1
meas tran enb_fall trig v(en) val=$&en_half rise=1 targ v(enb) val=$&out_half fall=1
meas tran ena_fall trig v(en) val=$&en_half fall=1 targ v(ena) val=$&out_half fall=1
meas tran enb_rise trig v(en) val=$&en_half fall=1 targ v(enb) val=$&out_half rise=1

let delay = ena_rise*1e9
echo "delay_ns = $&delay"
let delay = enb_fall*1e9
echo "delay_ns = $&delay"
let delay = ena_fall*1e9
echo "delay_ns = $&delay"
let delay = enb_rise*1e9
echo "delay_ns = $&delay"
.endc
.end
