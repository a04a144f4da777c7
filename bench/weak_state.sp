CHARM core held in an offset-held weak state, its copy against the fault-copy bound
.include ../ip/charm.spice

* supplies, enable released at 1 us, 1.2 V setting
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
vena ena_src 0 dc {vdd} pwl(0 0 1u 0 1.01u {vdd})
rena ena_src ena 1k
venb enb_src 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
renb enb_src enb 1k
vsel1 sel1 0 {vdd}

* The core's own start-up stays in power-down, so that its injector cannot lift
* the core out of the weak state. Its mirror, VM and VCMP work as usual.
vcore_ena core_ena 0 0
vcore_enb core_enb 0 {vdd}

* The EA sees Y through a gain and an offset, as an EA offset would see it in a
* sample whose R3 side is larger than its R2 side. Together they give the loop a
* stable state at low current, with the pnps still off. The source sits on the
* Y side because X must keep the EA's input capacitance for that state to be stable.
ey y_scaled 0 y 0 1
voffset y_scaled y_seen dc 0

* X forced from the bench with the blocks powered down, open otherwise
vxforce xforce 0 dc 0
rxforce xforce x 1e12

xbias vdd 0 ena enb vbp vbn charm_bias
xea vdd 0 ena enb y_seen x gate vbp vbn charm_ea
xcore vdd 0 core_ena core_enb gate vbp vbn x y iout okh charm_core
xout vdd 0 ena enb iout sel1 0 vref charm_out
cload vref 0 10p

.nodeset v(x)=0.65 v(y)=0.65 v(gate)={vdd-1.4} v(xcore.vm)=1.0
.csparam vdd_level={vdd}

* weak state near 40% of the normal X, from a gain of 1.1 on Y
.csparam imbalance=0.1
.csparam weak_share=0.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* normal state
op
let vx = v(x)
let vm = v(xcore.vm)
let vcmp = v(xcore.vcmp)
let vref = v(vref)
let iq1 = @q.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
print vx vm vcmp vref iq1 > normal_op.txt
let offset = imbalance*weak_share*vx
set offset = $&offset
set vx_normal = $&vx

* X leg for the bound, as the margins bench takes it
alter vena dc=0
alter venb dc=$&vdd_level
alter rxforce 1e-3
alter vxforce dc=$vx_normal
op
let vx_leg = v(x)
let ix_leg = -i(vxforce)
print vx_leg ix_leg > x_leg.txt
alter vxforce dc=0.1
op
let vx_low = v(x)
let ix_low = -i(vxforce)
print vx_low ix_low > x_low.txt
alter rxforce 1e12

* wake-up into the weak state
let gain = 1 + imbalance
alter ey gain=$&gain
alter voffset dc=$offset
save x y gate vref xcore.vm xcore.vcmp @q.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
tran 50n 400u
let iq1 = @q.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
wrdata weak.txt x y gate vref xcore.vm xcore.vcmp iq1
.endc
.end
