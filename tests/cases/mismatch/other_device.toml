device = "sky130_fd_pr__pfet_01v8"

[coefficients]
a_vth_mv_um = 3.4
a_beta_pct_um = 0.1
a_lambda_um_per_v = 0.0
