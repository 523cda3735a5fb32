* nor2_x1, written by plaxel build from stages.toml
.subckt nor2_x1 a b out vdd vss
Xn_f0 vss a out vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_f1 out b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp_f0 stack_1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
Xp_f1 out b stack_1 vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
.ends nor2_x1
