* nand4_x1, written by plaxel build from stages.toml
.subckt nand4_x1 a b c d out vdd vss
Xn_f0 stack_1 a vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
Xn_f1 stack_2 b stack_1 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
Xn_f2 stack_3 c stack_2 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
Xn_f3 out d stack_3 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
Xp_f0 vdd a out vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
Xp_f1 out b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
Xp_f2 vdd c out vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
Xp_f3 out d vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends nand4_x1
