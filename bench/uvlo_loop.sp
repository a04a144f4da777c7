CHARM lockout reference loop gain, broken at the shunt gate, lockout and bias alone
* The shunt loop of charm_uvlo is opened between the amplifier output O1R and the shunt
* gate SG with a series voltage probe and a shunt current probe (Middlebrook's method), so
* both sides keep their own loading. The cut is made in a copy of the block that
* ip/gen_charm_uvlo.py types out below, and the block itself runs beside it from its own
* bias generator, to show that the copy holds the same operating point. Mismatch draws
* differ between the two, so that check holds at the nominal sample only.

vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
eena ena 0 vdd 0 1
venb enb 0 0

xbias vdd 0 ena enb vbp vbn charm_bias
xopen vdd 0 ena enb vbp uvok_open o1r sg charm_uvlo_open
vprobe o1r sg dc 0 ac 1
iprobe 0 sg dc 0 ac 0
cuvok_open uvok_open 0 20f

xbias_block vdd 0 ena enb vbp_block vbn_block charm_bias
xblock vdd 0 ena enb vbp_block uvok charm_uvlo
cuvok uvok 0 20f

* lockout with its shunt gate on a port of its own
.subckt charm_uvlo_open VDD VSS ENA ENB VBP UVOK O1R SG
xra1 D a_1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xra2 a_1 a_2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xra3 a_2 a_3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xra4 a_3 a_4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xra5 a_4 a_5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xra6 a_5 a_6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xra7 a_6 a_7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xra8 a_7 a_8 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xra9 a_8 a_9 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xra10 a_9 a_10 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xra11 a_10 a_11 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xra12 a_11 a_12 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xra13 a_12 a_13 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xra14 a_13 a_14 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xra15 a_14 a_15 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xra16 a_15 a_16 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xra17 a_16 a_17 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xra18 a_17 a_18 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xra19 a_18 a_19 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xra20 a_19 a_20 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xra21 a_20 E1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb1 D b_1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb2 b_1 b_2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb3 b_2 b_3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb4 b_3 b_4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb5 b_4 b_5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb6 b_5 b_6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb7 b_6 b_7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb8 b_7 b_8 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb9 b_8 b_9 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb10 b_9 b_10 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb11 b_10 b_11 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb12 b_11 b_12 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb13 b_12 b_13 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb14 b_13 b_14 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb15 b_14 b_15 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb16 b_15 b_16 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb17 b_16 b_17 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb18 b_17 b_18 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb19 b_18 b_19 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb20 b_19 b_20 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrb21 b_20 E2P VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrc1 E2P c_1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrc2 c_1 E2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xq1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xmrsrc D VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; three bias units, 1 uA over the branches at slow_cold
xmrtail rt VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; one bias unit
xmra1 dar E2P rt rt sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; four units a side
xmra2 dar E2P rt rt sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmra3 dar E2P rt rt sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmra4 dar E2P rt rt sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrb1 o1r E1 rt rt sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrb2 o1r E1 rt rt sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrb3 o1r E1 rt rt sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrb4 o1r E1 rt rt sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrla dar dar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58
xmrlb o1r dar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58
xmrstack D D ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrshunt ns SG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xcc D o1r sky130_fd_pr__cap_mim_m3_1 w=20 l=25
xcd D VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=50  ; 4 pF, D rises at about 0.5 V/us after enable
xmro1off o1r ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrgcopy rgn D ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; a quarter of the stack diode's current
xmrgpull rgn VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; a twentieth of a bias unit
xrt1 D t_1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt2 t_1 t_2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt3 t_2 t_3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt4 t_3 t_4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt5 t_4 t_5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt6 t_5 t_6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt7 t_6 t_7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt8 t_7 t_8 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt9 t_8 t_9 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt10 t_9 t_10 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt11 t_10 t_11 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt12 t_11 t_12 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt13 t_12 t_13 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt14 t_13 t_14 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt15 t_14 t_15 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt16 t_15 t_16 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt17 t_16 VRT VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru1 VRT u_1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru2 u_1 u_2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru3 u_2 u_3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru4 u_3 u_4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru5 u_4 u_5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru6 u_5 u_6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru7 u_6 u_7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru8 u_7 u_8 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru9 u_8 u_9 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru10 u_9 u_10 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru11 u_10 u_11 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru12 u_11 u_12 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru13 u_12 u_13 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru14 u_13 u_14 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru15 u_14 u_15 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru16 u_15 u_16 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru17 u_16 u_17 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru18 u_17 u_18 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru19 u_18 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100
xcrt VRT VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=25  ; filters the tap that the comparator reads
xmhead top_0 ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; opens the divider in power-down
xrtop1 top_0 top_1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrtop2 top_1 top_2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrtop3 top_2 top_3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrtop4 top_3 top_4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrtop5 top_4 top_5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrtop6 top_5 top_6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrtop7 top_6 top_7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrtop8 top_7 top_8 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrtop9 top_8 top_9 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrtop10 top_9 top_10 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrtop11 top_10 top_11 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrtop12 top_11 top_12 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrtop13 top_12 top_13 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrtop14 top_13 top_14 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrtop15 top_14 top_15 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrtop16 top_15 top_16 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrtop17 top_16 top_17 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrtop18 top_17 top_18 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrtop19 top_18 top_19 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrtop20 top_19 top_20 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrtop21 top_20 top_21 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrtop22 top_21 DF VSS sky130_fd_pr__res_high_po w=0.35 l=100
xmhyst top_1 uvok_b top_0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbottom1 DF bottom_1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrbottom2 bottom_1 bottom_2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrbottom3 bottom_2 bottom_3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrbottom4 bottom_3 bottom_4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrbottom5 bottom_4 bottom_5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrbottom6 bottom_5 bottom_6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrbottom7 bottom_6 bottom_7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrbottom8 bottom_7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100
xcftop top_0 DF sky130_fd_pr__cap_mim_m3_1 w=40 l=25
xcfbot DF VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=25
xmtail tail VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; three bias units
xmina1 da VRT tail tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; two units a side
xmina2 da VRT tail tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xminb1 o1 DF tail tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xminb2 o1 DF tail tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmloada da da VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmloadb o1 da VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmclamp VDD da o1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; keeps the load out of triode
xmgain o2 o1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgainload o2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmleak o2 DF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; nA-level pull-down while the bias is missing
xmo2off o2 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; o2 would float in power-down, with the inverter half on
xmo2ref o2 rgn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; o2 low until the reference is in regulation
xminv1n n1 o2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminv1p n1 o2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfref fp da VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; a tenth of the load
xmfdiode fp fp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfsrc fs fp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfsw f n1 fs VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfdis f n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfoff f ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; UVOK low in power-down
xcf f VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=25
xminv2n uvok_b f VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminv2p uvok_b f VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminv3n UVOK uvok_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminv3p UVOK uvok_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends charm_uvlo_open

.control
set num_threads=1
op
print v(xopen.d) v(xopen.e1) v(xopen.e2p) v(o1r) v(xopen.ns) v(xblock.d) v(xblock.o1r)
let level = v(xopen.d)
let balance = v(xopen.e1) - v(xopen.e2p)
let copy_error = max(abs(v(xopen.d) - v(xblock.d)), abs(v(o1r) - v(xblock.o1r)))

* A loop opened around another state says nothing, so its figures fail.
set normal_state = 0
if level gt 1.1 & level lt 1.35 & abs(balance) lt 0.01 & copy_error lt 1e-3
  set normal_state = 1
else
  echo "uvlo_loop: not in the normal state, D $&level V, E1 less E2P $&balance V, copy off the block by $&copy_error V"
end

ac dec 20 1 100meg
alter vprobe ac=0
alter iprobe ac=1
ac dec 20 1 100meg
let voltage_gain = -ac1.v(o1r)/ac1.v(sg)
let current_gain = -ac2.i(vprobe)/(ac2.i(vprobe)+1)
let loop_gain = (voltage_gain*current_gain - 1)/(voltage_gain + current_gain + 2)
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain)*180/pi
meas ac dc_gain_db find loop_db at=1
meas ac dc_phase find loop_phase at=1
meas ac ugf_hz when loop_db=0 cross=1
meas ac phase_at_ugf find loop_phase when loop_db=0 cross=1

* Positive feedback at DC could still give an operating point and a margin over 180, so
* the loop phase at 1 Hz must be near zero.
let loop_gain_db = -999
let ugf_khz = -999
let pm_deg = -999
if $normal_state = 1 & abs(dc_phase) lt 30
  let loop_gain_db = dc_gain_db
  let ugf_khz = ugf_hz/1e3
  let pm_deg = 180 + phase_at_ugf
else
  echo "uvlo_loop: loop phase at 1 Hz $&dc_phase degrees"
end
echo "loop_gain_db = $&loop_gain_db"
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"
.endc
.end
