* nand3_x1, written by plaxel build from stages.toml
.subckt nand3_x1 a b c out vdd vss
Xn_f0 stack_1 a vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
Xn_f1 stack_2 b stack_1 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
Xn_f2 out c stack_2 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
Xp_f0 out a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
Xp_f1 vdd b out vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
Xp_f2 out c vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends nand3_x1
