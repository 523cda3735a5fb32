tg_s1 on-resistance with 1 mV across the switch, input swept from 0.3 V to 3.0 V
* signoff places each corner's .param vddh after this default, and the last one wins
.param vddh=3.3
xdut a b g gb vddh vss tg_s1
vvss vss 0 0
vvddh vddh 0 {vddh}
vg g 0 {vddh}
vgb gb 0 0
va a 0 0.3
vsense a b 1m
.dc va 0.3 3.0 5m
.control
set num_threads=1
run
* i(vsense) is negative, as the switch's current returns from b to a through vsense
wrdata ron.txt i(vsense)
.endc
.end
