* inv_x1, written by plaxel build from stages.toml
.subckt inv_x1 a out vdd vss
Xn out a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp out a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends inv_x1
