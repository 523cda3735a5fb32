* caparray_4, a case for the coupling tests
.subckt caparray_4 sump sumn csp cfp csn cfn vss
X0 vss vss sky130_fd_pr__cap_mim_m3_1 l=5.44 w=5.44
X1 sump csp sky130_fd_pr__cap_mim_m3_1 l=5.44 w=5.44
X2 sump cfp sky130_fd_pr__cap_mim_m3_1 l=5.44 w=5.44
X3 sumn csn sky130_fd_pr__cap_mim_m3_1 l=5.44 w=5.44
X4 sumn cfn sky130_fd_pr__cap_mim_m3_1 l=5.44 w=5.44
Cw0 sump csp 11e-15
Cw1 cfp sump 10.5e-15
Cw2 sumn csn 11e-15
.ends caparray_4
