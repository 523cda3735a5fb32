Fourth review case S12: the phi1 channel on the top switches of a stage1_core built at a 30 um unit side
* models.spice holds the kit's .lib line for the ss corner, as `make review-thirty` writes it, and
* stage1_core.spice is the schematic core of tests/cases/stages_thirty.toml, which holds the switch tg_n436p48
.include models.spice
.include ls_channel.spice
.include stage1_core.spice
.temp 125
.param vdd=1.62 vddh=3.0
xchannel in phi1 phi1_b vdd vddh vss ls_channel
* the four top switches of stage 1, the twin of each half beside it, with both sides at vcm as in phase 1
xtop_p vcm vcm gate phi1_b vddh vss tg_n436p48
xtop_twin_p vcm vcm gate phi1_b vddh vss tg_n436p48
xtop_n vcm vcm gate phi1_b vddh vss tg_n436p48
xtop_twin_n vcm vcm gate phi1_b vddh vss tg_n436p48
* the charge into the nfet gates over the rise, as a load on the channel's 200 fF rating
vgate phi1 gate 0
vvss vss 0 0
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvcm vcm 0 1.65
vin in 0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 100n)
.tran 50p 60n 0 50p
.control
set num_threads=1
run
let half = v(vdd)[0] / 2
let high = v(vddh)[0]
let half_high = high / 2
let low_mark = high * 0.1
let high_mark = high * 0.9
meas tran rise_delay trig v(in) val=$&half rise=1 targ v(phi1) val=$&half_high rise=1
meas tran fall_delay trig v(in) val=$&half fall=1 targ v(phi1) val=$&half_high fall=1
meas tran rise_delay_b trig v(in) val=$&half fall=1 targ v(phi1_b) val=$&half_high rise=1
meas tran fall_delay_b trig v(in) val=$&half rise=1 targ v(phi1_b) val=$&half_high fall=1
meas tran rise_edge trig v(phi1) val=$&low_mark rise=1 targ v(phi1) val=$&high_mark rise=1
meas tran fall_edge trig v(phi1) val=$&high_mark fall=1 targ v(phi1) val=$&low_mark fall=1
meas tran rise_edge_b trig v(phi1_b) val=$&low_mark rise=1 targ v(phi1_b) val=$&high_mark rise=1
meas tran fall_edge_b trig v(phi1_b) val=$&high_mark fall=1 targ v(phi1_b) val=$&low_mark fall=1
compose delays values rise_delay fall_delay rise_delay_b fall_delay_b
compose edges values rise_edge fall_edge rise_edge_b fall_edge_b
let delay_ns = vecmax(delays) * 1e9
let edge_ns = vecmax(edges) * 1e9
meas tran charge integ i(vgate) from=5n to=30n
let load_ff = charge / high * 1e15
echo "delay_ns = $&delay_ns"
echo "edge_ns = $&edge_ns"
echo "load_ff = $&load_ff"
.endc
.end
