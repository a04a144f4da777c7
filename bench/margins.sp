CHARM start-up margins, normal and fault copies against the threshold
.include ../ip/charm.spice

* supplies and straps
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
vddl vddl 0 {vddl}
ven en_src 0 {vddl}
ren en_src en 1k
vsel1 sel1_src 0 {vdd}
rsel1 sel1_src sel1 1k
vsel0 sel0 0 0

rcurv vdd curv 1k
xdut vdd 0 vddl en sel1 sel0 curv vref ok charm
cload vref 0 10p

* second core held in its zero state by its mirror gates, for the comparator's
* transfer curve; its VM is ramped from the bench and its X leg left to itself
xprobe vdd 0 xdut.ena xdut.enb gate_off xdut.vbp xdut.vbn x_probe y_probe iout_probe okh_probe charm_core
rgate vdd gate_off 1k
vforce force 0 pwl(0 0 150u 1.5)
rforce force xprobe.vm 10
cload_probe iout_probe 0 10p

* X forced from the bench with the macro powered down, open in the normal state
vxforce xforce 0 dc 0
rxforce xforce xdut.x 1e12

.csparam vdd_level={vdd}
.nodeset v(xdut.x)=0.65 v(xdut.y)=0.65 v(xdut.gate)={vdd-1.4} v(xdut.xcore.vm)=1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let vm = v(xdut.xcore.vm)
let vcmp = v(xdut.xcore.vcmp)
let vx = v(xdut.x)
let vy = v(xdut.y)
let ve2 = v(xdut.xcore.e2)
let cout = v(xdut.xcore.cout)
let vdd = vdd_level
print vdd vm vcmp vx vy ve2 cout > margins_op.txt
set vx_normal = $&vx
* A slow ramp converges where a dc sweep of the whole macro does not.
tran 100n 150u
let vm_forced = v(xprobe.vm)
let cout = v(xprobe.cout)
let buf = v(xprobe.buf)
wrdata comparator.txt vm_forced cout buf

* X leg of this sample, through the X port alone, so that an extracted core
* serves as well: R2 and Q1 together at the normal X, then R2 alone at 0.1 V,
* where the pnp carries under 1e-4 of the R2 current even at 125 C
alter ven dc=0
alter rxforce 1e-3
alter vxforce dc=$vx_normal
op
let vx_leg = v(xdut.x)
let ix_leg = -i(vxforce)
print vx_leg ix_leg > x_leg.txt
alter vxforce dc=0.1
op
let vx_low = v(xdut.x)
let ix_low = -i(vxforce)
print vx_low ix_low > x_low.txt
.endc
.end
