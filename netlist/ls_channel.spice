* ls_channel, written by plaxel build from stages.toml
.subckt inv_lv in out vdd vss
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends inv_lv
.subckt ls_channel in out outb vdd vddh vss
Xpull_a latch_a in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
Xload_a latch_a latch_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
Xfirst_a_n stage_a latch_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.22 l=0.5
Xfirst_a_p stage_a latch_a vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1.04 l=0.5
Xlast_a_n_f0 outb stage_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
Xlast_a_n_f1 outb stage_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
Xlast_a_n_f2 outb stage_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
Xlast_a_p_f0 outb stage_a vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=0.5
Xlast_a_p_f1 outb stage_a vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=0.5
Xlast_a_p_f2 outb stage_a vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=0.5
Xpull_b latch_b inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
Xload_b latch_b latch_a vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
Xfirst_b_n stage_b latch_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.13 l=0.5
Xfirst_b_p stage_b latch_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.87 l=0.5
Xlast_b_n_f0 out stage_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
Xlast_b_n_f1 out stage_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
Xlast_b_n_f2 out stage_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
Xlast_b_p_f0 out stage_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=0.5
Xlast_b_p_f1 out stage_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=0.5
Xlast_b_p_f2 out stage_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=0.5
Xinverter in inb vdd vss inv_lv
.ends ls_channel
