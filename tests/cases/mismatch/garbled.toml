device = "sky130_fd_pr__nfet_01v8"

[coefficients
a_vth_mv_um = 3.4
