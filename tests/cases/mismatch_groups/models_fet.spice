* two model cells in the kit's form, one of our kinds and one other
.subckt  sky130_fd_pr__pfet_g5v0d10v5  d g s b  mult=1
.param  l = 1 w = 1
Mp d g s b phv_model l = {l} w = {w}
+ delvto = {0.01+sw_mm*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__pfet_g5v0d10v5
.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
Mp d g s b plv_model
+ delvto = {sw_mm*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)}
.ends sky130_fd_pr__pfet_01v8
