* inv_x2, written by plaxel build from stages.toml
.subckt inv_x2 a out vdd vss
Xn out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xp out a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends inv_x2
