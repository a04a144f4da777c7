CHARM error-amplifier loop gain, broken at the amplifier output
* The loop is opened between charm_ea and the mirror gates in charm_core with
* a series voltage probe and a shunt current probe (Middlebrook's method),
* so both sides keep their own loading.
.include ../ip/charm.spice

vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
vena ena_src 0 {vdd}
rena ena_src ena 1k
venb enb_src 0 0
renb enb_src enb 1k
vsel1 sel1 0 {vdd}

xbias vdd 0 ena enb vbp vbn charm_bias
xea vdd 0 ena enb y x ea_out vbp vbn charm_ea
vprobe ea_out gate dc 0 ac 1
iprobe 0 gate dc 0 ac 0
xcore vdd 0 ena enb gate vbp vbn x y iout okh charm_core
xout vdd 0 ena enb iout sel1 0 vref charm_out
xcurv vdd 0 ena vdd gate vbp iout charm_curv
cload vref 0 10p

.nodeset v(x)=0.65 v(y)=0.65 v(gate)={vdd-1.4} v(xcore.vm)=1.0

.control
set num_threads=1
op
print v(x) v(y) v(gate) v(okh) v(vref) v(xcore.vm) v(xcore.vcmp)
let vref_op = v(vref)
let copy_margin = v(xcore.vm) - v(xcore.vcmp)

* A loop opened around another state says nothing, so its figures fail.
* So does one whose phase near DC is not that of negative feedback.
set normal_state = 0
if vref_op gt 1.1 & vref_op lt 1.3 & copy_margin gt 0.05
  set normal_state = 1
else
  echo "loop: not in the normal state, VREF $&vref_op V, VM above VCMP by $&copy_margin V"
end

ac dec 20 1 100meg
alter vprobe ac=0
alter iprobe ac=1
ac dec 20 1 100meg
let voltage_gain = -ac1.v(ea_out)/ac1.v(gate)
let current_gain = -ac2.i(vprobe)/(ac2.i(vprobe)+1)
let loop_gain = (voltage_gain*current_gain - 1)/(voltage_gain + current_gain + 2)
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain)*180/pi
meas ac dc_gain_db find loop_db at=1
meas ac phase_1hz find loop_phase at=1
meas ac ugf_hz when loop_db=0 cross=1
meas ac phase_at_ugf find loop_phase when loop_db=0 cross=1
let pm = 180 + phase_at_ugf
let ugf_khz = ugf_hz/1e3
let loop_gain_db = -999
let pm_deg = -999
let negative_feedback = abs(phase_1hz) lt 30
if $normal_state = 1 & negative_feedback
  let loop_gain_db = dc_gain_db
  let pm_deg = pm
else
  echo "loop: phase at 1 Hz $&phase_1hz deg"
  let ugf_khz = -999
end
echo "loop_gain_db = $&loop_gain_db"
echo "ugf_khz = $&ugf_khz"
echo "phase_1hz_deg = $&phase_1hz"
echo "pm_deg = $&pm_deg"
.endc
.end
