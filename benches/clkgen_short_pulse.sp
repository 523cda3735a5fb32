clkgen at the stage1_core switch gates at 20 MHz with one clk high pulse and one low pulse shorter than a channel's delay
* signoff places each corner's .param vddh after this default, and the last one wins
.param vddh=3.3
.param vrefp=2.15 vcm=1.65 vrefn=1.15
* width of each short pulse at vdd/2, against about 2 ns for a channel
.param pulse=1n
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
* Half a period of start-up, then clk rises at 25, 75 and falls at 50 ns. A low pulse comes in the middle of the high
* half and a high pulse in the middle of the low half, each from settled phases and 11.5 ns before the next edge.
vclk clk 0 pwl(0 0 25n 0 25.1n {vdd} 37.5n {vdd} 37.6n 0 {37.5n+pulse} 0 {37.6n+pulse} {vdd} 50n {vdd} 50.1n 0
+ 62.5n 0 62.6n {vdd} {62.5n+pulse} {vdd} {62.6n+pulse} 0 75n 0 75.1n {vdd})
vdp dp 0 {vdd}
vdn dn 0 0
* written from the end of start-up until phase 1 has followed the last rise at ss
.tran 50p 88n 20n 50p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata transition.txt v(clk) v(vddh) v(phi1) v(phi1_b) v(phi1d) v(phi1d_b) v(phi2) v(phi2_b) v(phi2d) v(phi2d_b) v(phi2d_p) v(phi2d_p_b) v(phi2d_z) v(phi2d_z_b) v(phi2d_n) v(phi2d_n_b)
.endc
.end
