# napin test case: a substitution row whose w is not valid TOML.
[[substitution]]
reference = "sky130_fd_pr__esd_nfet_g5v0d10v5"
w = 5.4.0
l = 0.6
replacement = "sky130_fd_pr__nfet_g5v0d10v5"
reason = "test row"
