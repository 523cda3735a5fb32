* stage1_core, written by plaxel build from stages.toml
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
.subckt tg_s1 a b g gb vddh vss
Xn_f0 b g a vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
Xn_f1 b g a vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
Xn_f2 b g a vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
Xp_f0 b gb a vddh sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
Xp_f1 b gb a vddh sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
Xp_f2 b gb a vddh sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
Xp_f3 b gb a vddh sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
Xp_f4 b gb a vddh sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
Xp_f5 b gb a vddh sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
.ends tg_s1
.subckt stage1_core vinp vinn vrefp vrefn vcm sump sumn ampinp ampinn voutp voutn top_p_g top_p_gb share_p_g share_p_gb sample_f_p_g sample_f_p_gb flip_p_g flip_p_gb sample_s_p_g sample_s_p_gb dac_z_p_g dac_z_p_gb dac_p_p_g dac_p_p_gb dac_n_p_g dac_n_p_gb top_n_g top_n_gb share_n_g share_n_gb sample_f_n_g sample_f_n_gb flip_n_g flip_n_gb sample_s_n_g sample_s_n_gb dac_z_n_g dac_z_n_gb dac_p_n_g dac_p_n_gb dac_n_n_g dac_n_n_gb vddh vss
Xarray sump sumn csp cfp csn cfn vss caparray_32
Xtop_p vcm sump top_p_g top_p_gb vddh vss tg_s1
Xtop_twin_p vcm sump top_p_g top_p_gb vddh vss tg_s1
Xshare_p ampinp sump share_p_g share_p_gb vddh vss tg_s1
Xsample_f_p vinp cfp sample_f_p_g sample_f_p_gb vddh vss tg_s1
Xflip_p voutp cfp flip_p_g flip_p_gb vddh vss tg_s1
Xsample_s_p vinp csp sample_s_p_g sample_s_p_gb vddh vss tg_s1
Xdac_z_p vcm csp dac_z_p_g dac_z_p_gb vddh vss tg_s1
Xdac_p_p vrefp csp dac_p_p_g dac_p_p_gb vddh vss tg_s1
Xdac_n_p vrefn csp dac_n_p_g dac_n_p_gb vddh vss tg_s1
Xtop_n vcm sumn top_n_g top_n_gb vddh vss tg_s1
Xtop_twin_n vcm sumn top_n_g top_n_gb vddh vss tg_s1
Xshare_n ampinn sumn share_n_g share_n_gb vddh vss tg_s1
Xsample_f_n vinn cfn sample_f_n_g sample_f_n_gb vddh vss tg_s1
Xflip_n voutn cfn flip_n_g flip_n_gb vddh vss tg_s1
Xsample_s_n vinn csn sample_s_n_g sample_s_n_gb vddh vss tg_s1
Xdac_z_n vcm csn dac_z_n_g dac_z_n_gb vddh vss tg_s1
Xdac_p_n vrefn csn dac_p_n_g dac_p_n_gb vddh vss tg_s1
Xdac_n_n vrefp csn dac_n_n_g dac_n_n_gb vddh vss tg_s1
.ends stage1_core
