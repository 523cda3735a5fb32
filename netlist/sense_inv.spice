* sense_inv, written by plaxel build from stages.toml
.subckt sense_inv a out vdd vss
Xn out a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
Xp out a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends sense_inv
