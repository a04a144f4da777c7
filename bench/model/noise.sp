CHARM model, output noise at the top of the R4 string, 1.2 V setting
.include @HEADER@
.include @NETLIST@
.include @TOP@

* supplies and straps
vdd vdd_src 0 dc {vdd} ac 1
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

* Noise is taken at IOUT and not at VREF. The 1.2 V tap switch is a fully-on
* nfet_g5v0d10v5, whose thermal noise is negative in this kit, and at IOUT it
* is only a load. sqrnoise keeps every term in V^2/Hz, so that a negative one
* shows rather than turning into nan.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise
option numdgt=8
op
let iout = v(xdut.iout)
print iout > noise_op.txt
noise v(xdut.iout) vdd dec 20 0.1 100k
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
noise v(xdut.iout) vdd lin 1 1k 1k 1
setplot noise3
print all > noise_1khz.txt
.endc
.end
