clkgen start-up at the stage1_core switch gates with every channel latch holding its phase high
* signoff places each corner's .param vddh after this default, and the last one wins
.param vddh=3.3
.param vrefp=2.15 vcm=1.65 vrefn=1.15
* the core wired as in the phases bench, and each sense input joined to its phase net inside the generator
xdut clk dp dn phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi2d_p phi2d_p_b phi2d_z phi2d_z_b phi2d_n phi2d_n_b
+ vdd vddh vss clkgen
xcore vcm vcm vrefp vrefn vcm sump sumn vcm vcm vcm vcm
+ phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b phi1d phi1d_b phi2d_z phi2d_z_b phi2d_p phi2d_p_b phi2d_n phi2d_n_b
+ phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b phi1d phi1d_b phi2d_z phi2d_z_b phi2d_p phi2d_p_b phi2d_n phi2d_n_b
+ vddh vss stage1_core
vvss vss 0 0
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvrefp vrefp 0 {vrefp}
vvcm vcm 0 {vcm}
vvrefn vrefn 0 {vrefn}
* clk and d = +1 as the phases bench starts, so phase 2 is the first released
vclk clk 0 pulse(0 {vdd} 25n 0.1n 0.1n 24.9n 50n)
vdp dp 0 {vdd}
vdn dn 0 0
* Each latch is held with out high for the operating point and let go at the start, so every phase starts high
* while the core drives phi1, phi2 and the unselected gated copies low. .ic reaches the latch only without uic.
.ic v(xdut.xchannel_phi1.latch_a)=0 v(xdut.xchannel_phi1.latch_b)={vddh}
.ic v(xdut.xchannel_phi1d.latch_a)=0 v(xdut.xchannel_phi1d.latch_b)={vddh}
.ic v(xdut.xchannel_phi2.latch_a)=0 v(xdut.xchannel_phi2.latch_b)={vddh}
.ic v(xdut.xchannel_phi2d.latch_a)=0 v(xdut.xchannel_phi2d.latch_b)={vddh}
.ic v(xdut.xchannel_phi2d_p.latch_a)=0 v(xdut.xchannel_phi2d_p.latch_b)={vddh}
.ic v(xdut.xchannel_phi2d_z.latch_a)=0 v(xdut.xchannel_phi2d_z.latch_b)={vddh}
.ic v(xdut.xchannel_phi2d_n.latch_a)=0 v(xdut.xchannel_phi2d_n.latch_b)={vddh}
* the latches that hold the early phases start low, so that both groups are forced off before one is released
.ic v(xdut.xcore.phi1_b)={vdd} v(xdut.xcore.hold_1)=0 v(xdut.xcore.phi2_b)={vdd} v(xdut.xcore.hold_2)=0
.tran 50p 50n 0 50p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(clk) v(vddh) v(phi1) v(phi1_b) v(phi1d) v(phi1d_b) v(phi2) v(phi2_b) v(phi2d) v(phi2d_b) v(phi2d_p) v(phi2d_p_b) v(phi2d_z) v(phi2d_z_b) v(phi2d_n) v(phi2d_n_b)
.endc
.end
