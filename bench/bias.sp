CHARM bias generator start-up, after enable and after a supply ramp
.include ../ip/charm.spice

* macro released from power-down at 1 us
vdd1 vdd1_src 0 {vdd}
rdd1 vdd1_src vdd1 1
ven1 en1_src 0 dc {vddl} pwl(0 0 1u 0 1.01u {vddl})
ren1 en1_src en1 1k
rcurv1 vdd1 curv1 1k
xenable vdd1 0 vddl en1 sel1 0 curv1 vref1 ok1 charm
cload1 vref1 0 10p

* macro with EN high under a 10 us supply ramp
vdd2 vdd2_src 0 dc {vdd} pwl(0 0 10u {vdd})
rdd2 vdd2_src vdd2 1
ven2 en2_src 0 {vddl}
ren2 en2_src en2 1k
rcurv2 vdd2 curv2 1k
xramp vdd2 0 vddl en2 sel1 0 curv2 vref2 ok2 charm
cload2 vref2 0 10p

vddl vddl 0 {vddl}
vsel1 sel1 0 {vdd}

.nodeset v(xenable.x)=0.65 v(xenable.y)=0.65 v(xenable.gate)={vdd-1.4} v(xenable.xcore.vm)=1.0
.nodeset v(xramp.x)=0.65 v(xramp.y)=0.65 v(xramp.gate)={vdd-1.4} v(xramp.xcore.vm)=1.0

* The bias current is read as the drop across its 17-unit source resistor, so a
* start-up error is the ratio of two drops and needs no resistor value.
.control
set num_threads=1
save xenable.xbias.rs_top xenable.xbias.rs_bot xramp.xbias.rs_top xramp.xbias.rs_bot
op
let drop_op_enable = v(xenable.xbias.rs_top) - v(xenable.xbias.rs_bot)
let drop_op_ramp = v(xramp.xbias.rs_top) - v(xramp.xbias.rs_bot)
let bias_drop_mv = drop_op_enable*1000
set op_enable = $&drop_op_enable
set op_ramp = $&drop_op_ramp
set bias_drop = $&bias_drop_mv

tran 10n 30u
let drop_enable = v(xenable.xbias.rs_top) - v(xenable.xbias.rs_bot)
let drop_ramp = v(xramp.xbias.rs_top) - v(xramp.xbias.rs_bot)
meas tran end_enable avg drop_enable from=28u to=30u
meas tran end_ramp avg drop_ramp from=28u to=30u
let enable_error_pct = abs(end_enable/$op_enable - 1)*100
let ramp_error_pct = abs(end_ramp/$op_ramp - 1)*100

* Two zero states would agree, so the operating point itself must be running: the
* drop is 75 to 191 mV over the corners, and under 30 mV or over 400 mV fails both.
let op_running = $bias_drop gt 30 & $bias_drop lt 400
if op_running = 0
  echo "bias: the operating point's drop of $bias_drop mV is outside 30 to 400 mV"
  let enable_error_pct = 999
  let ramp_error_pct = 999
end
echo "start_error_pct = $&enable_error_pct"
echo "start_error_pct = $&ramp_error_pct"
echo "bias_drop_mv = $bias_drop"
.endc
.end
