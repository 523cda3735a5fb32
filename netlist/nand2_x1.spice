* nand2_x1, written by plaxel build from stages.toml
.subckt nand2_x1 a b out vdd vss
Xn_f0 stack_1 a vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
Xn_f1 out b stack_1 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
Xp_f0 vdd a out vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
Xp_f1 out b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends nand2_x1
