* nor3_x1, written by plaxel build from stages.toml
.subckt nor3_x1 a b c out vdd vss
Xn_f0 out a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_f1 vss b out vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_f2 out c vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp_f0 stack_1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
Xp_f1 stack_2 b stack_1 vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
Xp_f2 out c stack_2 vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
.ends nor3_x1
