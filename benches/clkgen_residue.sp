clkgen driving stage1_core, x2 residue at d = 0, three conversions at 0 V, +0.4 V and -0.4 V differential, 20 MHz
* signoff places each corner's .param vddh after this default, and the last one wins
.param vddh=3.3
.param vrefp=2.15 vcm=1.65 vrefn=1.15 step=0.4
* As in the phases bench, the sign-off extracts stage1_core with capacitance only, so every gate port of a phase net
* is one node, and the generator joins each sense input to its phase net.
xclkgen clk dp dn phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi2d_p phi2d_p_b phi2d_z phi2d_z_b phi2d_n phi2d_n_b
+ vdd vddh vss clkgen
xcore vinp vinn vrefp vrefn vcm sump sumn ampinp ampinn voutp voutn
+ phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b phi1d phi1d_b phi2d_z phi2d_z_b phi2d_p phi2d_p_b phi2d_n phi2d_n_b
+ phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b phi1d phi1d_b phi2d_z phi2d_z_b phi2d_p phi2d_p_b phi2d_n phi2d_n_b
+ vddh vss stage1_core
vvss vss 0 0
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvrefp vrefp 0 {vrefp}
vvcm vcm 0 {vcm}
vvrefn vrefn 0 {vrefn}
* clk rises at 25, 75 and 125 ns, and each rise starts a phase 1 after the gap. The half period before the first is
* start-up. dp and dn stay low, so d = 0 and the vcm copy of phi2d drives the reference switches.
vclk clk 0 pulse(0 {vdd} 25n 0.1n 0.1n 24.9n 50n)
vdp dp 0 0
vdn dn 0 0
* The input steps to +0.4 V and then -0.4 V differential between 77.5 and 78 ns and between 127.5 and 128 ns, in the
* gap before phase 1, after phi2 is off (77.3 ns at ss) and before the complement of phi1 falls (80.2 ns at ff).
vvinp vinp 0 pwl(0 {vcm} 77.5n {vcm} 78n {vcm+step/2} 127.5n {vcm+step/2} 128n {vcm-step/2})
vvinn vinn 0 pwl(0 {vcm} 77.5n {vcm} 78n {vcm-step/2} 127.5n {vcm-step/2} 128n {vcm+step/2})
* The switches that hold ampin at vcm and return the amplifier output to vcm during phase 1 stand in for the stage
* that shares the amplifier. They are driven by the generator's own phi1, as the tile's bench will be.
.model hold sw vt={vddh/2} vh=0 ron=10 roff=1e12
* the amplifier inverts from ampinp to voutp with a DC gain of 1e5 and one pole at 1 GHz gain-bandwidth
.param gain=1e5 bandwidth=1e9
sholdp ampinp vcm phi1 0 hold
sholdn ampinn vcm phi1 0 hold
sreset amp 0 phi1 0 hold
gamp amp 0 ampinp ampinn 1
ramp amp 0 {gain}
camp amp 0 {1/(2*3.141592653589793*bandwidth)}
eoutp voutp vcm amp 0 0.5
eoutn voutn vcm amp 0 -0.5
.tran 50p 176n 0 50p
.control
set num_threads=1
run
* Each conversion is read at the end of its phase 2, as clk rises and before the share switches begin to open.
* meas's own lines go to /dev/null, since signoff would read them as figures.
let vin = v(vinp) - v(vinn)
meas tran vin_zero find vin at=75n > /dev/null
meas tran vin_plus find vin at=125n > /dev/null
meas tran vin_minus find vin at=175n > /dev/null
set numdgt=12
print vin_zero vin_plus vin_minus > residue.txt
let vout = v(voutp) - v(voutn)
meas tran vout_zero find vout at=75n > /dev/null
meas tran vout_plus find vout at=125n > /dev/null
meas tran vout_minus find vout at=175n > /dev/null
print vout_zero vout_plus vout_minus >> residue.txt
.endc
.end
