* models_fet.spice  Stand-in device file with the nfet only
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
m1 d g s b case_model l=1 w=1
.ends sky130_fd_pr__nfet_01v8
