CHARM supply rejection of VREF, 1.2 V setting
.include ../ip/charm.spice

* supplies and straps
vdd vdd_src 0 dc {vdd} ac 1
rdd vdd_src vdd 1
vddl vddl 0 {vddl}
ven en_src 0 {vddl}
ren en_src en 1k
rsel1 vdd sel1 1k
rsel0 0 sel0 1k

rcurv vdd curv 1k
xdut vdd 0 vddl en sel1 sel0 curv vref ok charm
cload vref 0 10p
cok ok 0 50f

.nodeset v(xdut.x)=0.65 v(xdut.y)=0.65 v(xdut.gate)={vdd-1.4} v(xdut.xcore.vm)=1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vref ok

* operating point in the normal state
op
let vref_op = v(vref)
let ok_op = v(ok)
set normal = 0
if vref_op gt 1.1 & vref_op lt 1.3 & ok_op gt 0.9
  set normal = 1
else
  echo "psrr: not in the normal state at the operating point, VREF $&vref_op V, OK $&ok_op V"
end

ac dec 20 0.1 100meg
let rejection_db = -db(v(vref)/v(vdd))
wrdata psrr.txt rejection_db

* The sentinels stand whenever a measure fails or the macro is not in its normal state.
let rejection_1hz = -999
let rejection_100khz = -999
if $normal = 1
  meas ac rejection_1hz find rejection_db at=1
  meas ac rejection_100khz find rejection_db at=100k
end
let dc_db = rejection_1hz
let f100k_db = rejection_100khz
echo "dc_db = $&dc_db"
echo "f100k_db = $&f100k_db"
.endc
.end
