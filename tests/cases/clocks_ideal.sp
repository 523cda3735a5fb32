ideal phase sources for the clocks bench's gap, three 20 MHz periods with d at +1, 0 and -1
* each gate ramps over 0.5 ns and vddh is 3.3 V. After clk falls at 75 ns, phi1d_b rises 0.3 ns late
* and phi2 0.2 ns after phi2_b, so that the least gap runs from phi1d_b at 90 % to phi2_b at 90 %.
* After clk rises at 100 ns, phi2d_z_b rises 0.1 ns early, so that the least advance runs from phi2 at
* 10 % to phi2d_z_b at 10 %. phi2d_p rises over 1 ns at 29 ns, the slowest edge.
vclk clk 0 pulse(1.8 0 25n 0.1n 0.1n 24.9n 50n)
vvddh vddh 0 3.3
vphi1 phi1 0 pwl(0 3.3 26n 3.3 26.5n 0 53n 0 53.5n 3.3 76n 3.3 76.5n 0 103n 0 103.5n 3.3 126n 3.3
+ 126.5n 0 153n 0 153.5n 3.3)
vphi1_b phi1_b 0 pwl(0 0 26n 0 26.5n 3.3 53n 3.3 53.5n 0 76n 0 76.5n 3.3 103n 3.3 103.5n 0 126n 0
+ 126.5n 3.3 153n 3.3 153.5n 0)
vphi1d phi1d 0 pwl(0 3.3 27n 3.3 27.5n 0 54n 0 54.5n 3.3 77n 3.3 77.5n 0 104n 0 104.5n 3.3 127n 3.3
+ 127.5n 0 154n 0 154.5n 3.3)
vphi1d_b phi1d_b 0 pwl(0 0 27n 0 27.5n 3.3 54n 3.3 54.5n 0 77.3n 0 77.8n 3.3 104n 3.3 104.5n 0
+ 127n 0 127.5n 3.3 154n 3.3 154.5n 0)
vphi2 phi2 0 pwl(0 0 28n 0 28.5n 3.3 51n 3.3 51.5n 0 78.2n 0 78.7n 3.3 101n 3.3 101.5n 0 128n 0
+ 128.5n 3.3 151n 3.3 151.5n 0)
vphi2_b phi2_b 0 pwl(0 3.3 28n 3.3 28.5n 0 51n 0 51.5n 3.3 78n 3.3 78.5n 0 101n 0 101.5n 3.3
+ 128n 3.3 128.5n 0 151n 0 151.5n 3.3)
vphi2d phi2d 0 pwl(0 0 29n 0 29.5n 3.3 52n 3.3 52.5n 0 79n 0 79.5n 3.3 102n 3.3 102.5n 0 129n 0
+ 129.5n 3.3 152n 3.3 152.5n 0)
vphi2d_b phi2d_b 0 pwl(0 3.3 29n 3.3 29.5n 0 52n 0 52.5n 3.3 79n 3.3 79.5n 0 102n 0 102.5n 3.3
+ 129n 3.3 129.5n 0 152n 0 152.5n 3.3)
vphi2d_p phi2d_p 0 pwl(0 0 29n 0 30n 3.3 52n 3.3 52.5n 0)
vphi2d_p_b phi2d_p_b 0 pwl(0 3.3 29n 3.3 29.5n 0 52n 0 52.5n 3.3)
vphi2d_z phi2d_z 0 pwl(0 0 79n 0 79.5n 3.3 102n 3.3 102.5n 0)
vphi2d_z_b phi2d_z_b 0 pwl(0 3.3 79n 3.3 79.5n 0 101.9n 0 102.4n 3.3)
vphi2d_n phi2d_n 0 pwl(0 0 129n 0 129.5n 3.3 152n 3.3 152.5n 0)
vphi2d_n_b phi2d_n_b 0 pwl(0 3.3 129n 3.3 129.5n 0 152n 0 152.5n 3.3)
.tran 10p 160n 0 50p
.control
set num_threads=1
* one time column with a header of vector names, which clocks.py checks
set wr_singlescale
set wr_vecnames
run
wrdata clocks.txt v(clk) v(vddh) v(phi1) v(phi1_b) v(phi1d) v(phi1d_b) v(phi2) v(phi2_b) v(phi2d) v(phi2d_b)
+ v(phi2d_p) v(phi2d_p_b) v(phi2d_z) v(phi2d_z_b) v(phi2d_n) v(phi2d_n_b)
* the second rise of phi1d_b through 90 % and the second fall of phi2_b through 90 %
meas tran gap_meas trig v(phi1d_b) val=2.97 rise=2 targ v(phi2_b) val=2.97 fall=2
meas tran gap_at_meas when v(phi1d_b)=2.97 rise=2
* the second fall of phi2 through 10 % and the first rise of phi2d_z_b through 10 %
meas tran advance_meas trig v(phi2) val=0.33 fall=2 targ v(phi2d_z_b) val=0.33 rise=1
meas tran advance_at_meas when v(phi2)=0.33 fall=2
* the first rise of phi2d_p from 10 % to 90 %
meas tran edge_meas trig v(phi2d_p) val=0.33 rise=1 targ v(phi2d_p) val=2.97 rise=1
echo "gap_meas = $&gap_meas"
echo "gap_at_meas = $&gap_at_meas"
echo "advance_meas = $&advance_meas"
echo "advance_at_meas = $&advance_at_meas"
echo "edge_meas = $&edge_meas"
.endc
.end
