* caparray_32, written by plaxel build from stages.toml
.subckt caparray_32 sump sumn csp cfp csn cfn vss
XC0 sump csp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC1 sump cfp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC2 sump csp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC3 sump cfp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC4 sump csp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC5 sump cfp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC6 sump csp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC7 sump cfp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC8 sumn cfn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC9 sumn csn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC10 sumn cfn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC11 sumn csn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC12 sumn cfn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC13 sumn csn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC14 sumn cfn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC15 sumn csn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC16 sumn csn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC17 sumn cfn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC18 sumn csn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC19 sumn cfn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC20 sumn csn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC21 sumn cfn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC22 sumn csn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC23 sumn cfn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC24 sump cfp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC25 sump csp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC26 sump cfp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC27 sump csp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC28 sump cfp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC29 sump csp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC30 sump cfp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC31 sump csp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD0 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD1 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD2 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD3 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD4 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD5 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD6 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD7 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD8 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD9 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD10 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD11 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD12 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD13 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD14 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD15 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD16 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD17 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD18 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD19 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD20 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD21 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD22 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD23 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD24 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD25 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD26 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XD27 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
.ends caparray_32
