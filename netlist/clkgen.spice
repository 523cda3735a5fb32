* clkgen, written by plaxel build from stages.toml
.subckt inv_x1 a out vdd vss
Xn out a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp out a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends inv_x1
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
.subckt nand2_x1 a b out vdd vss
Xn_f0 stack_1 a vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
Xn_f1 out b stack_1 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
Xp_f0 vdd a out vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
Xp_f1 out b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends nand2_x1
.subckt nand3_x1 a b c out vdd vss
Xn_f0 stack_1 a vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
Xn_f1 stack_2 b stack_1 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
Xn_f2 out c stack_2 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
Xp_f0 out a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
Xp_f1 vdd b out vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
Xp_f2 out c vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends nand3_x1
.subckt inv_x2 a out vdd vss
Xn out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xp out a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends inv_x2
.subckt nor2_x1 a b out vdd vss
Xn_f0 vss a out vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_f1 out b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp_f0 stack_1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
Xp_f1 out b stack_1 vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
.ends nor2_x1
.subckt sense_inv a out vdd vss
Xn out a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
Xp out a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends sense_inv
.subckt rpoly_s1 a b vss
Xr a b vss sky130_fd_pr__res_high_po_0p35 l=10
.ends rpoly_s1
.subckt rc_load node vdd vss
Xn vss node vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=4.62
.ends rc_load
.subckt clkgen_core clk dp dn phi1 phi1d phi2 phi2d phi2d_p phi2d_z phi2d_n sense_phi1 sense_phi1_b sense_phi1d sense_phi1d_b sense_phi2 sense_phi2_b sense_phi2d sense_phi2d_b sense_phi2d_p sense_phi2d_p_b sense_phi2d_z sense_phi2d_z_b sense_phi2d_n sense_phi2d_n_b vdd vss
Xclock_b clk clk_b vdd vss inv_x1
Xset_1 clk slow_2 release_1 phi2_b set_1 vdd vss nand4_x1
Xhold_1 set_1 phi1_b hold_1 vdd vss nand2_x1
Xphi1_b reset_1 hold_1 phi1_b vdd vss nand2_x1
Xreset_1 clk_b phi1_on slow_1a_b reset_1 vdd vss nand3_x1
Xdrive_phi1 phi1_b phi1 vdd vss inv_x2
Xphi1d_own phi1_b late_1a phi1d_own vdd vss nand2_x1
Xphi1d_b phi1d_own phi1d_b vdd vss inv_x1
Xdrive_phi1d phi1d_b phi1d vdd vss inv_x2
Xset_2 clk_b slow_1 release_2 phi1_b set_2 vdd vss nand4_x1
Xhold_2 set_2 phi2_b hold_2 vdd vss nand2_x1
Xphi2_b reset_2 hold_2 phi1_b phi2_b vdd vss nand3_x1
Xdrive_phi2 phi2_b phi2 vdd vss inv_x2
Xphi1_on off_phi1 high_phi1_b phi1_on vdd vss nor2_x1
Xon_1 off_phi1d high_phi1d_b on_1 vdd vss nand2_x1
Xrelease_1 on_1 release_1 vdd vss inv_x1
Xon_1a off_phi1 high_phi1_b on_1a vdd vss nand2_x1
Xrelease_1a on_1a release_1a vdd vss inv_x1
Xon_2a off_phi2 high_phi2_b on_2a vdd vss nand2_x1
Xrelease_2a on_2a release_2a vdd vss inv_x1
Xhigh_phi1_b low_phi1_b high_phi1_b vdd vss inv_x1
Xhigh_phi1d_b low_phi1d_b high_phi1d_b vdd vss inv_x1
Xhigh_phi2_b low_phi2_b high_phi2_b vdd vss inv_x1
Xsense_phi1 sense_phi1 off_phi1 vdd vss sense_inv
Xsense_phi1_b sense_phi1_b low_phi1_b vdd vss sense_inv
Xsense_phi1d sense_phi1d off_phi1d vdd vss sense_inv
Xsense_phi1d_b sense_phi1d_b low_phi1d_b vdd vss sense_inv
Xsense_phi2 sense_phi2 off_phi2 vdd vss sense_inv
Xsense_phi2_b sense_phi2_b low_phi2_b vdd vss sense_inv
Xreset_2 clk phi2_on slow_2a_b reset_2 vdd vss nand3_x1
Xphi2_on off_phi2 high_phi2_b phi2_on vdd vss nor2_x1
Xphi2d_own phi2_b late_2a phi2d_own vdd vss nand2_x1
Xphi2d_b phi2d_own phi2d_b vdd vss inv_x1
Xdrive_phi2d phi2d_b phi2d vdd vss inv_x2
Xgate_p phi2d_own select_p gate_p vdd vss nand2_x1
Xdrive_phi2d_p gate_p phi2d_p vdd vss inv_x2
Xgate_z phi2d_own select_z gate_z vdd vss nand2_x1
Xdrive_phi2d_z gate_z phi2d_z vdd vss inv_x2
Xgate_n phi2d_own select_n gate_n vdd vss nand2_x1
Xdrive_phi2d_n gate_n phi2d_n vdd vss inv_x2
Xslow_2a_b slow_2a slow_2a_b vdd vss inv_x1
Xlate_2a slow_2a_b late_2a vdd vss inv_x1
Xon_2_true off_phi2d off_phi2d_p off_phi2d_z off_phi2d_n on_2_true vdd vss nand4_x1
Xon_2_complement high_phi2d_b high_phi2d_p_b high_phi2d_z_b high_phi2d_n_b on_2_complement vdd vss nand4_x1
Xrelease_2 on_2_true on_2_complement release_2 vdd vss nor2_x1
Xhigh_phi2d_b low_phi2d_b high_phi2d_b vdd vss inv_x1
Xhigh_phi2d_p_b low_phi2d_p_b high_phi2d_p_b vdd vss inv_x1
Xhigh_phi2d_z_b low_phi2d_z_b high_phi2d_z_b vdd vss inv_x1
Xhigh_phi2d_n_b low_phi2d_n_b high_phi2d_n_b vdd vss inv_x1
Xsense_phi2d sense_phi2d off_phi2d vdd vss sense_inv
Xsense_phi2d_b sense_phi2d_b low_phi2d_b vdd vss sense_inv
Xsense_phi2d_p sense_phi2d_p off_phi2d_p vdd vss sense_inv
Xsense_phi2d_p_b sense_phi2d_p_b low_phi2d_p_b vdd vss sense_inv
Xsense_phi2d_z sense_phi2d_z off_phi2d_z vdd vss sense_inv
Xsense_phi2d_z_b sense_phi2d_z_b low_phi2d_z_b vdd vss sense_inv
Xsense_phi2d_n sense_phi2d_n off_phi2d_n vdd vss sense_inv
Xsense_phi2d_n_b sense_phi2d_n_b low_phi2d_n_b vdd vss sense_inv
Xresistor_1 release_1 slow_1 vss rpoly_s1
Xresistor_1a release_1a slow_1a vss rpoly_s1
Xresistor_2 release_2 slow_2 vss rpoly_s1
Xresistor_2a release_2a slow_2a vss rpoly_s1
Xdp_b dp dp_b vdd vss inv_x1
Xdn_b dn dn_b vdd vss inv_x1
Xselect_p dp_b dn select_p vdd vss nor2_x1
Xselect_n dp dn_b select_n vdd vss nor2_x1
Xboth_n dp dn both_n vdd vss nand2_x1
Xneither dp dn neither vdd vss nor2_x1
Xeither neither either vdd vss inv_x1
Xselect_z both_n either select_z vdd vss nand2_x1
Xload_1 slow_1 vdd vss rc_load
Xload_1a slow_1a vdd vss rc_load
Xslow_1a_b slow_1a slow_1a_b vdd vss inv_x1
Xlate_1a slow_1a_b late_1a vdd vss inv_x1
Xload_2 slow_2 vdd vss rc_load
Xload_2a slow_2a vdd vss rc_load
.ends clkgen_core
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
.subckt clkgen clk dp dn phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi2d_p phi2d_p_b phi2d_z phi2d_z_b phi2d_n phi2d_n_b vdd vddh vss
Xcore clk dp dn drive_phi1 drive_phi1d drive_phi2 drive_phi2d drive_phi2d_p drive_phi2d_z drive_phi2d_n phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi2d_p phi2d_p_b phi2d_z phi2d_z_b phi2d_n phi2d_n_b vdd vss clkgen_core
Xchannel_phi1 drive_phi1 phi1 phi1_b vdd vddh vss ls_channel
Xchannel_phi2d drive_phi2d phi2d phi2d_b vdd vddh vss ls_channel
Xchannel_phi2d_p drive_phi2d_p phi2d_p phi2d_p_b vdd vddh vss ls_channel
Xchannel_phi1d drive_phi1d phi1d phi1d_b vdd vddh vss ls_channel
Xchannel_phi2d_z drive_phi2d_z phi2d_z phi2d_z_b vdd vddh vss ls_channel
Xchannel_phi2 drive_phi2 phi2 phi2_b vdd vddh vss ls_channel
Xchannel_phi2d_n drive_phi2d_n phi2d_n phi2d_n_b vdd vddh vss ls_channel
.ends clkgen
