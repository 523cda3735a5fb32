clkgen phases at the stage1_core switch gates, d = +1, 0 and -1 in three periods at 20 MHz
* signoff places each corner's .param vddh after this default, and the last one wins
.param vddh=3.3
.param vrefp=2.15 vcm=1.65 vrefn=1.15
* The sign-off extracts stage1_core with capacitance only, so every gate port of a phase net is one node. The
* generator joins each sense input to its phase net at the channel's output.
xdut clk dp dn phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi2d_p phi2d_p_b phi2d_z phi2d_z_b phi2d_n phi2d_n_b
+ vdd vddh vss clkgen
* The phases see the core only through its gate charge, and every core node keeps a path to a source through a
* switch or its junctions, so ampin and vout sit at vcm in place of the residue bench's amplifier.
xcore vcm vcm vrefp vrefn vcm sump sumn vcm vcm vcm vcm
+ phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b phi1d phi1d_b phi2d_z phi2d_z_b phi2d_p phi2d_p_b phi2d_n phi2d_n_b
+ phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b phi1d phi1d_b phi2d_z phi2d_z_b phi2d_p phi2d_p_b phi2d_n phi2d_n_b
+ vddh vss stage1_core
* The load that each exported phase port is rated for, route included, for the later stage and the comparators.
.param rated=75f
crated_phi1 phi1 0 {rated}
crated_phi1_b phi1_b 0 {rated}
crated_phi1d phi1d 0 {rated}
crated_phi1d_b phi1d_b 0 {rated}
crated_phi2 phi2 0 {rated}
crated_phi2_b phi2_b 0 {rated}
crated_phi2d phi2d 0 {rated}
crated_phi2d_b phi2d_b 0 {rated}
vvss vss 0 0
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvrefp vrefp 0 {vrefp}
vvcm vcm 0 {vcm}
vvrefn vrefn 0 {vrefn}
* three periods after half a period of start-up, clk rising at 25, 75 and 125 ns
vclk clk 0 pulse(0 {vdd} 25n 0.1n 0.1n 24.9n 50n)
vdp dp 0 pwl(0 {vdd} 87.5n {vdd} 88n 0)
vdn dn 0 pwl(0 0 137.5n 0 138n {vdd})
.tran 50p 175n 20n 50p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata clocks.txt v(clk) v(vddh) v(phi1) v(phi1_b) v(phi1d) v(phi1d_b) v(phi2) v(phi2_b) v(phi2d) v(phi2d_b) v(phi2d_p) v(phi2d_p_b) v(phi2d_z) v(phi2d_z_b) v(phi2d_n) v(phi2d_n_b)
* phi2d against the gated net that each period selects, from clk falling at vdd/2 to the rise at vddh/2
let half = v(vdd)[0] / 2
let half_high = v(vddh)[0] / 2
meas tran phi2d_plus trig v(clk) val=$&half td=45n fall=1 targ v(phi2d) val=$&half_high td=45n rise=1 > /dev/null
meas tran phi2d_zero trig v(clk) val=$&half td=95n fall=1 targ v(phi2d) val=$&half_high td=95n rise=1 > /dev/null
meas tran phi2d_minus trig v(clk) val=$&half td=145n fall=1 targ v(phi2d) val=$&half_high td=145n rise=1 > /dev/null
meas tran gated_plus trig v(clk) val=$&half td=45n fall=1 targ v(phi2d_p) val=$&half_high td=45n rise=1 > /dev/null
meas tran gated_zero trig v(clk) val=$&half td=95n fall=1 targ v(phi2d_z) val=$&half_high td=95n rise=1 > /dev/null
meas tran gated_minus trig v(clk) val=$&half td=145n fall=1 targ v(phi2d_n) val=$&half_high td=145n rise=1 > /dev/null
compose phi2d_delays values phi2d_plus phi2d_zero phi2d_minus
compose gated_delays values gated_plus gated_zero gated_minus
let phi2d_delay_ns = vecmax(phi2d_delays) * 1e9
let gated_delay_ns = vecmax(gated_delays) * 1e9
echo "phi2d_delay_ns = $&phi2d_delay_ns"
echo "gated_delay_ns = $&gated_delay_ns"
.endc
.end
