* tg_s1, written by plaxel build from stages.toml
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
