stage cores x2 residue at d = 0, three conversions at 0 V, +0.4 V and -0.4 V differential, 20 MHz
* signoff places each corner's .param vddh after this default, and the last one wins
.param vddh=3.3
.param vrefp=2.15 vcm=1.65 vrefn=1.15 step=0.4
vvss vss 0 0
vvddh vddh 0 {vddh}
vvrefp vrefp 0 {vrefp}
vvcm vcm 0 {vcm}
vvrefn vrefn 0 {vrefn}
* the input steps in the gap before each phase 1, to 0 V, +0.4 V and -0.4 V differential
vvinp vinp 0 pwl(0 {vcm} 49.75n {vcm} 50.25n {vcm+step/2} 99.75n {vcm+step/2} 100.25n {vcm-step/2})
vvinn vinn 0 pwl(0 {vcm} 49.75n {vcm} 50.25n {vcm-step/2} 99.75n {vcm-step/2} 100.25n {vcm+step/2})
* phases of a 50 ns period with 0.5 ns edges. phi1 and phi1d fall at 23 and 24 ns, phi2 and phi2d rise at 26 ns and fall
* at 48 and 49 ns, and phase 1 rises again at 51 ns. It is high from the start so that the operating point has the
* top switches closed.
vphi1 phi1 0 pulse({vddh} 0 23n 0.5n 0.5n 27.5n 50n)
vphi1_b phi1_b 0 pulse(0 {vddh} 23n 0.5n 0.5n 27.5n 50n)
vphi1d phi1d 0 pulse({vddh} 0 24n 0.5n 0.5n 26.5n 50n)
vphi1d_b phi1d_b 0 pulse(0 {vddh} 24n 0.5n 0.5n 26.5n 50n)
vphi2 phi2 0 pulse(0 {vddh} 26n 0.5n 0.5n 21.5n 50n)
vphi2_b phi2_b 0 pulse({vddh} 0 26n 0.5n 0.5n 21.5n 50n)
vphi2d phi2d 0 pulse(0 {vddh} 26n 0.5n 0.5n 22.5n 50n)
vphi2d_b phi2d_b 0 pulse({vddh} 0 26n 0.5n 0.5n 22.5n 50n)
* the stand-in for the stage that shares the amplifier holds its inputs at vcm during phase 1 and returns its
* output to vcm, which the one pole alone would hold for some 16 us, so that a capacitor from ampin to vout
* keeps no charge of the previous residue
.model hold sw vt={vddh/2} vh=0 ron=10 roff=1e12
* each amplifier inverts from ampinp to voutp with a DC gain of 1e5 and one pole at 1 GHz gain-bandwidth
.param gain=1e5 bandwidth=1e9
xstage1 vinp vinn vrefp vrefn vcm sump_stage1 sumn_stage1 ampinp_stage1 ampinn_stage1 voutp_stage1 voutn_stage1
+ phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b phi1d phi1d_b phi2d phi2d_b vss vddh vss vddh
+ phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b phi1d phi1d_b phi2d phi2d_b vss vddh vss vddh
+ vddh vss stage1_core
sholdp_stage1 ampinp_stage1 vcm phi1 0 hold
sholdn_stage1 ampinn_stage1 vcm phi1 0 hold
sreset_stage1 amp_stage1 0 phi1 0 hold
gamp_stage1 amp_stage1 0 ampinp_stage1 ampinn_stage1 1
ramp_stage1 amp_stage1 0 {gain}
camp_stage1 amp_stage1 0 {1/(2*3.141592653589793*bandwidth)}
eoutp_stage1 voutp_stage1 vcm amp_stage1 0 0.5
eoutn_stage1 voutn_stage1 vcm amp_stage1 0 -0.5
xstage2 vinp vinn vrefp vrefn vcm sump_stage2 sumn_stage2 ampinp_stage2 ampinn_stage2 voutp_stage2 voutn_stage2
+ phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b phi1d phi1d_b phi2d phi2d_b vss vddh vss vddh
+ phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b phi1d phi1d_b phi2d phi2d_b vss vddh vss vddh
+ vddh vss stage2_core
sholdp_stage2 ampinp_stage2 vcm phi1 0 hold
sholdn_stage2 ampinn_stage2 vcm phi1 0 hold
sreset_stage2 amp_stage2 0 phi1 0 hold
gamp_stage2 amp_stage2 0 ampinp_stage2 ampinn_stage2 1
ramp_stage2 amp_stage2 0 {gain}
camp_stage2 amp_stage2 0 {1/(2*3.141592653589793*bandwidth)}
eoutp_stage2 voutp_stage2 vcm amp_stage2 0 0.5
eoutn_stage2 voutn_stage2 vcm amp_stage2 0 -0.5
xstage3 vinp vinn vrefp vrefn vcm sump_stage3 sumn_stage3 ampinp_stage3 ampinn_stage3 voutp_stage3 voutn_stage3
+ phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b phi1d phi1d_b phi2d phi2d_b vss vddh vss vddh
+ phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b phi1d phi1d_b phi2d phi2d_b vss vddh vss vddh
+ vddh vss stage3_core
sholdp_stage3 ampinp_stage3 vcm phi1 0 hold
sholdn_stage3 ampinn_stage3 vcm phi1 0 hold
sreset_stage3 amp_stage3 0 phi1 0 hold
gamp_stage3 amp_stage3 0 ampinp_stage3 ampinn_stage3 1
ramp_stage3 amp_stage3 0 {gain}
camp_stage3 amp_stage3 0 {1/(2*3.141592653589793*bandwidth)}
eoutp_stage3 voutp_stage3 vcm amp_stage3 0 0.5
eoutn_stage3 voutn_stage3 vcm amp_stage3 0 -0.5
xstage4 vinp vinn vrefp vrefn vcm sump_stage4 sumn_stage4 ampinp_stage4 ampinn_stage4 voutp_stage4 voutn_stage4
+ phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b phi1d phi1d_b phi2d phi2d_b vss vddh vss vddh
+ phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b phi1d phi1d_b phi2d phi2d_b vss vddh vss vddh
+ vddh vss stage4_core
sholdp_stage4 ampinp_stage4 vcm phi1 0 hold
sholdn_stage4 ampinn_stage4 vcm phi1 0 hold
sreset_stage4 amp_stage4 0 phi1 0 hold
gamp_stage4 amp_stage4 0 ampinp_stage4 ampinn_stage4 1
ramp_stage4 amp_stage4 0 {gain}
camp_stage4 amp_stage4 0 {1/(2*3.141592653589793*bandwidth)}
eoutp_stage4 voutp_stage4 vcm amp_stage4 0 0.5
eoutn_stage4 voutn_stage4 vcm amp_stage4 0 -0.5
.tran 50p 150n 0 50p
.control
set num_threads=1
run
* each conversion is read at the end of its phase 2, as the share switches begin to open. meas's own lines go to
* /dev/null, since signoff would read them as figures.
let vin = v(vinp) - v(vinn)
meas tran vin_zero find vin at=48n > /dev/null
meas tran vin_plus find vin at=98n > /dev/null
meas tran vin_minus find vin at=148n > /dev/null
set numdgt=12
print vin_zero vin_plus vin_minus > residue.txt
let vout_stage1 = v(voutp_stage1) - v(voutn_stage1)
meas tran vout_stage1_zero find vout_stage1 at=48n > /dev/null
meas tran vout_stage1_plus find vout_stage1 at=98n > /dev/null
meas tran vout_stage1_minus find vout_stage1 at=148n > /dev/null
print vout_stage1_zero vout_stage1_plus vout_stage1_minus >> residue.txt
let vout_stage2 = v(voutp_stage2) - v(voutn_stage2)
meas tran vout_stage2_zero find vout_stage2 at=48n > /dev/null
meas tran vout_stage2_plus find vout_stage2 at=98n > /dev/null
meas tran vout_stage2_minus find vout_stage2 at=148n > /dev/null
print vout_stage2_zero vout_stage2_plus vout_stage2_minus >> residue.txt
let vout_stage3 = v(voutp_stage3) - v(voutn_stage3)
meas tran vout_stage3_zero find vout_stage3 at=48n > /dev/null
meas tran vout_stage3_plus find vout_stage3 at=98n > /dev/null
meas tran vout_stage3_minus find vout_stage3 at=148n > /dev/null
print vout_stage3_zero vout_stage3_plus vout_stage3_minus >> residue.txt
let vout_stage4 = v(voutp_stage4) - v(voutn_stage4)
meas tran vout_stage4_zero find vout_stage4 at=48n > /dev/null
meas tran vout_stage4_plus find vout_stage4 at=98n > /dev/null
meas tran vout_stage4_minus find vout_stage4 at=148n > /dev/null
print vout_stage4_zero vout_stage4_plus vout_stage4_minus >> residue.txt
.endc
.end
