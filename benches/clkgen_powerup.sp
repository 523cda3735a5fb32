clkgen vddh supply current with vdd at 0 V and every input low, as before vdd comes up
* signoff places each corner's .param vddh after this default, and the last one wins
.param vddh=3.3
* clk, dp and dn at vss, and each sense input on its phase net inside the generator
xdut vss vss vss phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi2d_p phi2d_p_b phi2d_z phi2d_z_b phi2d_n phi2d_n_b
+ vdd vddh vss clkgen
vvss vss 0 0
vvdd vdd 0 0
vvddh vddh 0 {vddh}
* Each latch is steered into a held state. With the pull-downs off its low node rests where the leakages balance,
* from near 0 V at ss to about half of vddh at ff, and its inverters conduct. An operating point left to itself may
* settle with both latch nodes high and draw almost nothing, as the schematic channel of tests/test_leak.py does.
.nodeset v(xdut.xchannel_phi1.latch_a)=0 v(xdut.xchannel_phi1.latch_b)={vddh}
.nodeset v(xdut.xchannel_phi1d.latch_a)=0 v(xdut.xchannel_phi1d.latch_b)={vddh}
.nodeset v(xdut.xchannel_phi2.latch_a)=0 v(xdut.xchannel_phi2.latch_b)={vddh}
.nodeset v(xdut.xchannel_phi2d.latch_a)=0 v(xdut.xchannel_phi2d.latch_b)={vddh}
.nodeset v(xdut.xchannel_phi2d_p.latch_a)=0 v(xdut.xchannel_phi2d_p.latch_b)={vddh}
.nodeset v(xdut.xchannel_phi2d_z.latch_a)=0 v(xdut.xchannel_phi2d_z.latch_b)={vddh}
.nodeset v(xdut.xchannel_phi2d_n.latch_a)=0 v(xdut.xchannel_phi2d_n.latch_b)={vddh}
.control
set num_threads=1
op
* a supply's current is negative, as it leaves the source's + node
let vddh_off_ua = -i(vvddh) * 1e6
echo "vddh_off_ua = $&vddh_off_ua"
.endc
.end
