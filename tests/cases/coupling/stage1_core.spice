* stage1_core, a case for the coupling tests
.subckt stage1_core vinp vinn vrefp vrefn vcm sump sumn ampinp ampinn voutp voutn
+ vddh vss
X0 vss vss sky130_fd_pr__cap_mim_m3_1 l=5.44 w=5.44
X1 sump csp sky130_fd_pr__cap_mim_m3_1 l=5.44 w=5.44
X2 sump cfp sky130_fd_pr__cap_mim_m3_1 l=5.44 w=5.44
X3 sumn csn sky130_fd_pr__cap_mim_m3_1 l=5.44 w=5.44
X4 sumn cfn sky130_fd_pr__cap_mim_m3_1 l=5.44 w=5.44
X5 csp sample_s_p_g vinp vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
X6 cfn sample_f_n_g vinn vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
Cw0 ampinp voutp 2e-15
Cw1 voutp ampinp 0.5f
Cw2 ampinn__1 voutn 1.25e-15
Cw3 voutn__2 ampinn__3 0.25fF
Cw4 sump csp 10e-15
Cw5 csp sump
+ 1.5e-15
Cw6 cfp sump 11e-15
Cw7 sumn csn 11e-15
Cw8 sumn cfn 11e-15
Cw9 sump vinp 5e-18
Cw10 sump vss 4e-15
Cw11 vrefn vrefp 1.5e-15
.ends stage1_core
