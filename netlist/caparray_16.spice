* caparray_16, written by plaxel build from stages.toml
.subckt caparray_16 sump sumn csp cfp csn cfn vss
XC0 sump csp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC1 sump cfp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC2 sump csp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC3 sump cfp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC4 sumn cfn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC5 sumn csn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC6 sumn cfn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC7 sumn csn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC8 sumn csn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC9 sumn cfn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC10 sumn csn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC11 sumn cfn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC12 sump cfp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC13 sump csp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC14 sump cfp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC15 sump csp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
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
.ends caparray_16
