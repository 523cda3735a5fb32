* rpoly_s1, written by plaxel build from stages.toml
.subckt rpoly_s1 a b vss
Xr a b vss sky130_fd_pr__res_high_po_0p35 l=10
.ends rpoly_s1
