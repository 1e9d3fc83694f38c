* models
.subckt sky130_fd_pr__pfet_01v8 d g s b mult=1
.param l = 1 w = 1 nf = 1
msky130_fd_pr__pfet_01v8 d g s b pshort_model l = {l} w = {w} nf = {nf}
+ delvto = {sw_vth0_sky130_fd_pr__pfet_01v8*1.01+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__pfet_01v8
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w}
+ delvto = {sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult)}
.ends sky130_fd_pr__nfet_01v8
