CHARM saturation margins of the mirror, cascode and EA output devices, 1.2 V setting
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

.nodeset v(xdut.x)=0.65 v(xdut.y)=0.65 v(xdut.gate)={vdd-1.4} v(xdut.xcore.vm)=1.0

* The margin is VDS less VDSAT as the kit's BSIM4 reports them, in mV. A device
* list of the stacked EA loads names only the lower one, because the upper one of
* each stack is meant to sit in triode as part of one long composite device.
.control
set num_threads=1
op
let vref_op = v(vref)
let least = 1e6
echo "device vds_v vdsat_v margin_mv" > headroom.txt
foreach dev xcore.xmx1 xcore.xmx2 xcore.xmy1 xcore.xmy2 xcore.xmo1 xcore.xmo2 xcore.xmc1 xcore.xmb1 xcore.xcx1 xcore.xcx2 xcore.xcy1 xcore.xcy2 xcore.xco1 xcore.xco2 xcore.xcc1 xea.xpca xea.xpcb xea.xloada2 xea.xloadb2
  let vds = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin = 1000*(vds - vdsat)
  echo "$dev $&vds $&vdsat $&margin" >> headroom.txt
  if margin lt least
    let least = margin
  end
end
foreach dev xea.xnca xea.xncb
  let vds = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin = 1000*(vds - vdsat)
  echo "$dev $&vds $&vdsat $&margin" >> headroom.txt
  if margin lt least
    let least = margin
  end
end

* a margin taken from the wrong state would mean nothing
let least_margin_mv = -9999
if vref_op gt 1.1 & vref_op lt 1.3
  let least_margin_mv = least
else
  echo "headroom: not in the normal state, VREF $&vref_op V"
end
echo "least_margin_mv = $&least_margin_mv"
.endc
.end
