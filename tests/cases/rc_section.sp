RC section of clkgen_core, rpoly_s1 into rc_load, driven by an ideal step at tt and 27 C
.include models.spice
.include rpoly_s1.spice
.include rc_load.spice
.temp 27
xr a b 0 rpoly_s1
xc b vdd 0 rc_load
vvdd vdd 0 1.8
va a 0 pwl(0 0 1n 0 1.01n 1.8 6n 1.8 6.01n 0)
.tran 1p 12n
.control
set num_threads=1
run
meas tran rise_s trig v(a) val=0.9 rise=1 targ v(b) val=0.9 rise=1
meas tran fall_s trig v(a) val=0.9 fall=1 targ v(b) val=0.9 fall=1
let rise_ns = rise_s * 1e9
let fall_ns = fall_s * 1e9
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
.endc
.end
