clkgen decision timing at the channel outputs, dp and dn stepped while phi2d is high with clk held low
* signoff places each corner's .param vddh after this default, and the last one wins
.param vddh=3.3
.param vrefp=2.15 vcm=1.65 vrefn=1.15
* the core wired as in the phases bench, so that each channel drives its switch gates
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
* phase 2 from 25 ns on, d = 0, then d = +1 at 40 ns, 0 at 50 ns, -1 at 60 ns and 0 at 70 ns
vclk clk 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
vdp dp 0 pwl(0 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0)
vdn dn 0 pwl(0 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0)
.tran 50p 80n 0 50p
.control
set num_threads=1
run
* the delay from an input at vdd/2 to each rail of each gated net that it moves, at vddh/2, with each count
* taken from just before the input's step
let half = v(vdd)[0] / 2
let half_high = v(vddh)[0] / 2
meas tran p_on trig v(dp) val=$&half td=39n rise=1 targ v(phi2d_p) val=$&half_high td=39n rise=1 > /dev/null
meas tran p_on_b trig v(dp) val=$&half td=39n rise=1 targ v(phi2d_p_b) val=$&half_high td=39n fall=1 > /dev/null
meas tran z_off trig v(dp) val=$&half td=39n rise=1 targ v(phi2d_z) val=$&half_high td=39n fall=1 > /dev/null
meas tran z_off_b trig v(dp) val=$&half td=39n rise=1 targ v(phi2d_z_b) val=$&half_high td=39n rise=1 > /dev/null
meas tran p_off trig v(dp) val=$&half td=49n fall=1 targ v(phi2d_p) val=$&half_high td=49n fall=1 > /dev/null
meas tran p_off_b trig v(dp) val=$&half td=49n fall=1 targ v(phi2d_p_b) val=$&half_high td=49n rise=1 > /dev/null
meas tran z_on trig v(dp) val=$&half td=49n fall=1 targ v(phi2d_z) val=$&half_high td=49n rise=1 > /dev/null
meas tran z_on_b trig v(dp) val=$&half td=49n fall=1 targ v(phi2d_z_b) val=$&half_high td=49n fall=1 > /dev/null
meas tran n_on trig v(dn) val=$&half td=59n rise=1 targ v(phi2d_n) val=$&half_high td=59n rise=1 > /dev/null
meas tran n_on_b trig v(dn) val=$&half td=59n rise=1 targ v(phi2d_n_b) val=$&half_high td=59n fall=1 > /dev/null
meas tran z_off2 trig v(dn) val=$&half td=59n rise=1 targ v(phi2d_z) val=$&half_high td=59n fall=1 > /dev/null
meas tran z_off2_b trig v(dn) val=$&half td=59n rise=1 targ v(phi2d_z_b) val=$&half_high td=59n rise=1 > /dev/null
meas tran n_off trig v(dn) val=$&half td=69n fall=1 targ v(phi2d_n) val=$&half_high td=69n fall=1 > /dev/null
meas tran n_off_b trig v(dn) val=$&half td=69n fall=1 targ v(phi2d_n_b) val=$&half_high td=69n rise=1 > /dev/null
meas tran z_on2 trig v(dn) val=$&half td=69n fall=1 targ v(phi2d_z) val=$&half_high td=69n rise=1 > /dev/null
meas tran z_on2_b trig v(dn) val=$&half td=69n fall=1 targ v(phi2d_z_b) val=$&half_high td=69n fall=1 > /dev/null
* phi2d and each gated net follow phi2d_own through a channel of their own, so a decision must settle the slowest
* delay before phi2d rises at the pins, and may change the fastest delay before it falls there
compose delays values p_on p_on_b z_off z_off_b p_off p_off_b z_on z_on_b n_on n_on_b z_off2 z_off2_b n_off n_off_b z_on2 z_on2_b
let setup_ns = vecmax(delays) * 1e9
let hold_ns = -vecmin(delays) * 1e9
echo "setup_ns = $&setup_ns"
echo "hold_ns = $&hold_ns"
.endc
.end
