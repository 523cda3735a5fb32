ls_channel delay from 1.8 V to 3.3 V with 200 fF on each output, at 20 MHz
* signoff places each corner's .param vdd and vddh after these defaults, and the last ones win
.param vdd=1.8 vddh=3.3
xdut in out outb vdd vddh vss ls_channel
vvss vss 0 0
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
* the high half of a 20 MHz clock, from 5 ns to 30 ns, alone in the run, as shifter.py takes one edge each way
vin in 0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 100n)
cout out 0 200f
coutb outb 0 200f
.tran 50p 60n 0 50p
.control
set num_threads=1
* one time column with a header of vector names, which shifter.py checks
set wr_singlescale
set wr_vecnames
run
wrdata shifter.txt v(in) v(out) v(outb) v(vdd) v(vddh)
.endc
.end
