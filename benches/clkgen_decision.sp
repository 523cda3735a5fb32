clkgen_core decision timing, dp and dn stepped while phi2d is high with clk held low
* signoff places each corner's .param vddh after these defaults, and the last one wins
.param vddh=3.3 delay=0.5n lag=0.5n edge=0.5n
xdut clk dp dn drive_phi1 drive_phi1d drive_phi2 drive_phi2d drive_phi2d_p drive_phi2d_z drive_phi2d_n
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi2d_p phi2d_p_b phi2d_z phi2d_z_b phi2d_n phi2d_n_b
+ vdd vss clkgen_core
vvss vss 0 0
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
* phase 2 from 25 ns on, d = 0, then d = +1 at 40 ns, 0 at 50 ns, -1 at 60 ns and 0 at 70 ns
vclk clk 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
vdp dp 0 pwl(0 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0)
vdn dn 0 pwl(0 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0)
* stand-in channels as in the loop bench
* Each stand-in channel turns its drive into a step of 1 V, which an RC of delay over ln 2 brings to
* 0.5 V delay after the drive crosses vdd/2, and then into a step from vss to vddh, which an RC of edge
* over 2.197 gives a 10 to 90 % edge of edge. The complement waits lag. Smooth steps and RC delays in
* place of ideal lines keep the time step from stalling.
bphi1_in phi1_in 0 v = (1 + tanh(10 * (v(drive_phi1) - {vdd} / 2))) / 2
rphi1_wait phi1_in phi1_wait 1.4427
cphi1_wait phi1_wait 0 {delay}
bphi1 phi1_step 0 v = {vddh} * (1 + tanh(200 * (v(phi1_wait) - 0.5))) / 2
rphi1 phi1_step phi1 0.4552
cphi1 phi1 0 {edge}
bphi1_b_in phi1_b_in 0 v = (1 - tanh(10 * (v(drive_phi1) - {vdd} / 2))) / 2
rphi1_b_wait phi1_b_in phi1_b_wait 1.4427
cphi1_b_wait phi1_b_wait 0 {lag}
bphi1_b phi1_b_step 0 v = {vddh} * (1 + tanh(200 * (v(phi1_b_wait) - 0.5))) / 2
rphi1_b phi1_b_step phi1_b 0.4552
cphi1_b phi1_b 0 {edge}
bphi1d_in phi1d_in 0 v = (1 + tanh(10 * (v(drive_phi1d) - {vdd} / 2))) / 2
rphi1d_wait phi1d_in phi1d_wait 1.4427
cphi1d_wait phi1d_wait 0 {delay}
bphi1d phi1d_step 0 v = {vddh} * (1 + tanh(200 * (v(phi1d_wait) - 0.5))) / 2
rphi1d phi1d_step phi1d 0.4552
cphi1d phi1d 0 {edge}
bphi1d_b_in phi1d_b_in 0 v = (1 - tanh(10 * (v(drive_phi1d) - {vdd} / 2))) / 2
rphi1d_b_wait phi1d_b_in phi1d_b_wait 1.4427
cphi1d_b_wait phi1d_b_wait 0 {lag}
bphi1d_b phi1d_b_step 0 v = {vddh} * (1 + tanh(200 * (v(phi1d_b_wait) - 0.5))) / 2
rphi1d_b phi1d_b_step phi1d_b 0.4552
cphi1d_b phi1d_b 0 {edge}
bphi2_in phi2_in 0 v = (1 + tanh(10 * (v(drive_phi2) - {vdd} / 2))) / 2
rphi2_wait phi2_in phi2_wait 1.4427
cphi2_wait phi2_wait 0 {delay}
bphi2 phi2_step 0 v = {vddh} * (1 + tanh(200 * (v(phi2_wait) - 0.5))) / 2
rphi2 phi2_step phi2 0.4552
cphi2 phi2 0 {edge}
bphi2_b_in phi2_b_in 0 v = (1 - tanh(10 * (v(drive_phi2) - {vdd} / 2))) / 2
rphi2_b_wait phi2_b_in phi2_b_wait 1.4427
cphi2_b_wait phi2_b_wait 0 {lag}
bphi2_b phi2_b_step 0 v = {vddh} * (1 + tanh(200 * (v(phi2_b_wait) - 0.5))) / 2
rphi2_b phi2_b_step phi2_b 0.4552
cphi2_b phi2_b 0 {edge}
bphi2d_in phi2d_in 0 v = (1 + tanh(10 * (v(drive_phi2d) - {vdd} / 2))) / 2
rphi2d_wait phi2d_in phi2d_wait 1.4427
cphi2d_wait phi2d_wait 0 {delay}
bphi2d phi2d_step 0 v = {vddh} * (1 + tanh(200 * (v(phi2d_wait) - 0.5))) / 2
rphi2d phi2d_step phi2d 0.4552
cphi2d phi2d 0 {edge}
bphi2d_b_in phi2d_b_in 0 v = (1 - tanh(10 * (v(drive_phi2d) - {vdd} / 2))) / 2
rphi2d_b_wait phi2d_b_in phi2d_b_wait 1.4427
cphi2d_b_wait phi2d_b_wait 0 {lag}
bphi2d_b phi2d_b_step 0 v = {vddh} * (1 + tanh(200 * (v(phi2d_b_wait) - 0.5))) / 2
rphi2d_b phi2d_b_step phi2d_b 0.4552
cphi2d_b phi2d_b 0 {edge}
bphi2d_p_in phi2d_p_in 0 v = (1 + tanh(10 * (v(drive_phi2d_p) - {vdd} / 2))) / 2
rphi2d_p_wait phi2d_p_in phi2d_p_wait 1.4427
cphi2d_p_wait phi2d_p_wait 0 {delay}
bphi2d_p phi2d_p_step 0 v = {vddh} * (1 + tanh(200 * (v(phi2d_p_wait) - 0.5))) / 2
rphi2d_p phi2d_p_step phi2d_p 0.4552
cphi2d_p phi2d_p 0 {edge}
bphi2d_p_b_in phi2d_p_b_in 0 v = (1 - tanh(10 * (v(drive_phi2d_p) - {vdd} / 2))) / 2
rphi2d_p_b_wait phi2d_p_b_in phi2d_p_b_wait 1.4427
cphi2d_p_b_wait phi2d_p_b_wait 0 {lag}
bphi2d_p_b phi2d_p_b_step 0 v = {vddh} * (1 + tanh(200 * (v(phi2d_p_b_wait) - 0.5))) / 2
rphi2d_p_b phi2d_p_b_step phi2d_p_b 0.4552
cphi2d_p_b phi2d_p_b 0 {edge}
bphi2d_z_in phi2d_z_in 0 v = (1 + tanh(10 * (v(drive_phi2d_z) - {vdd} / 2))) / 2
rphi2d_z_wait phi2d_z_in phi2d_z_wait 1.4427
cphi2d_z_wait phi2d_z_wait 0 {delay}
bphi2d_z phi2d_z_step 0 v = {vddh} * (1 + tanh(200 * (v(phi2d_z_wait) - 0.5))) / 2
rphi2d_z phi2d_z_step phi2d_z 0.4552
cphi2d_z phi2d_z 0 {edge}
bphi2d_z_b_in phi2d_z_b_in 0 v = (1 - tanh(10 * (v(drive_phi2d_z) - {vdd} / 2))) / 2
rphi2d_z_b_wait phi2d_z_b_in phi2d_z_b_wait 1.4427
cphi2d_z_b_wait phi2d_z_b_wait 0 {lag}
bphi2d_z_b phi2d_z_b_step 0 v = {vddh} * (1 + tanh(200 * (v(phi2d_z_b_wait) - 0.5))) / 2
rphi2d_z_b phi2d_z_b_step phi2d_z_b 0.4552
cphi2d_z_b phi2d_z_b 0 {edge}
bphi2d_n_in phi2d_n_in 0 v = (1 + tanh(10 * (v(drive_phi2d_n) - {vdd} / 2))) / 2
rphi2d_n_wait phi2d_n_in phi2d_n_wait 1.4427
cphi2d_n_wait phi2d_n_wait 0 {delay}
bphi2d_n phi2d_n_step 0 v = {vddh} * (1 + tanh(200 * (v(phi2d_n_wait) - 0.5))) / 2
rphi2d_n phi2d_n_step phi2d_n 0.4552
cphi2d_n phi2d_n 0 {edge}
bphi2d_n_b_in phi2d_n_b_in 0 v = (1 - tanh(10 * (v(drive_phi2d_n) - {vdd} / 2))) / 2
rphi2d_n_b_wait phi2d_n_b_in phi2d_n_b_wait 1.4427
cphi2d_n_b_wait phi2d_n_b_wait 0 {lag}
bphi2d_n_b phi2d_n_b_step 0 v = {vddh} * (1 + tanh(200 * (v(phi2d_n_b_wait) - 0.5))) / 2
rphi2d_n_b phi2d_n_b_step phi2d_n_b 0.4552
cphi2d_n_b phi2d_n_b 0 {edge}
.options method=gear
.tran 50p 80n 0 50p
.control
set num_threads=1
run
* the decode delay from an input to each gated drive that it moves, at vdd/2
let half = v(vdd)[0] / 2
meas tran p_on trig v(dp) val=$&half rise=1 targ v(drive_phi2d_p) val=$&half rise=1
meas tran z_off trig v(dp) val=$&half rise=1 targ v(drive_phi2d_z) val=$&half fall=1
meas tran p_off trig v(dp) val=$&half fall=1 targ v(drive_phi2d_p) val=$&half fall=1
meas tran z_on trig v(dp) val=$&half fall=1 targ v(drive_phi2d_z) val=$&half rise=2
meas tran n_on trig v(dn) val=$&half rise=1 targ v(drive_phi2d_n) val=$&half rise=1
meas tran z_off2 trig v(dn) val=$&half rise=1 targ v(drive_phi2d_z) val=$&half fall=2
meas tran n_off trig v(dn) val=$&half fall=1 targ v(drive_phi2d_n) val=$&half fall=1
meas tran z_on2 trig v(dn) val=$&half fall=1 targ v(drive_phi2d_z) val=$&half rise=3
* a decision must settle the slowest delay before phi2d rises, and may change the fastest delay before it falls
compose delays values p_on z_off p_off z_on n_on z_off2 n_off z_on2
let setup_ns = vecmax(delays) * 1e9
let hold_ns = -vecmin(delays) * 1e9
echo "setup_ns = $&setup_ns"
echo "hold_ns = $&hold_ns"
.endc
.end
