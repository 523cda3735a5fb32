* caparray_4, written by plaxel build from stages.toml
.subckt caparray_4 sump sumn csp cfp csn cfn vss
XC0 sump csp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC1 sump cfp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC2 sumn csn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC3 sumn cfn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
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
.ends caparray_4
